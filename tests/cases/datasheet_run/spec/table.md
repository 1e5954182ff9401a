| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PRBS7 at 16 Gb/s from photocurrent to the 16 demux lines, 50 uApp | at most 0 | 0 | bits | typical | 0 | 0 | met on the schematic |
| PRBS7 at 16 Gb/s from photocurrent to the 16 demux lines, 50 uApp | at most 0 | 0 | bits | typical | 0 | 0 | met on the schematic |
| equalised eye at the data sampler input, differential | at least 40 | 87.9 | mV | slow | 87.9 | 87.9 | met on the schematic |
| summed magnitude of postcursors 2 to 8 at the data sampler input over the main cursor, after adaptation | at most 10 | 5 | % | typical | 5 | 5 | met on the schematic |
| both supplies, including clock buffers, demux and tree | at most 8 | 7.44 | pJ/b | typical | 7.44 | 7.44 | met on the schematic |
| energy_stretch | at most 4 | 7.44 | pJ/b | typical | 7.44 | 7.44 | missed on the schematic (stretch) |
| model eye height against the transistor eye height, same bits and codes | at most 20 | 6.4 | % | slow | 1.6 | 6.4 | met on the schematic |
| eye height of the BIST margin map against the transistor eye height | at most 20 |  | % |  |  |  | not measured |
| sign-sign LMS of the RTL on the model, from the start of adaptation | at most 20000 | 5379 | word clocks | slow | 2819 | 5379 | met on the schematic |
| estimated from the model at 30 uApp, with its stated noise and jitter | at most 1e-12 | 6.1e-11 |  | slow | 1.8e-14 | 6.1e-11 | missed on the schematic (stretch) |
| input-referred monitor slicer offset after trim, worst sample | at most 10 | 4.1 | mV | typical sample 7 | 0.3 | 4.1 | met on the schematic |
| largest input-referred step between adjacent codes | at most 4 | 3.79 | mV | slow temp=85 | 3.54 | 3.79 | met on the schematic |
| smaller of the two excursions at codes 0 and 63 | at least 100 | 109.1 | mV | slow temp=0 | 109.1 | 112.7 | met on the schematic |
| self-checking bench closing its loops around the model | at most 0 | 0 |  | typical | 0 | 0 | met |
| closed-loop -3 dB bandwidth of the TIA from photocurrent, schematic, with the 250 fF input and the lane's loads (design review R14) | at least 2.4, at most 3 | 2.809 | GHz | fast | 2.6111 | 2.809 | met on the schematic |
| main cursor of a 1 UI light pulse at the sampler input, schematic, with both samplers and the monitor slicer as load | at least 50, at most 80 | 61.503 | mV | slow | 61.503 | 65.703 | met on the schematic |
| the monitor's input-referred h1 step per code against the data sampler's, same mirrored current (design review C3) | at most 5 | 2.8 | % | slow | 0.45 | 2.8 | met on the schematic |
