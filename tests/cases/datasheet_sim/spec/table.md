| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 100 MHz transfer from the decided data to the sampler input through the LP path at mid code, sign turned: a decided one must pull the input down, against the TIA's tail | at least 0.05 | 0.083978 | V/V | slow | 0.083978 | 0.083978 | met on the schematic |
| V_CE of the LP pair, lowest of the corner and the other end of both supplies, so its collector junction stays off the TIA input (design review R19) | at least 0.3 | 0.43138 | V | slow | 0.43138 | 0.43138 | met on the schematic |
| the LP transfer of lp_feedback_sign with both supplies at the other end of their range | at least 0.05 | 0.08286 | V/V | slow | 0.08286 | 0.08286 | met on the schematic |
| change of the LP transfer from the corner's supplies to the other end of both | at most 10 | 1.3311 | % | slow | 1.3311 | 1.3311 | met on the schematic |
| TIA bandwidth with both supplies at the other end of their range, lowest end | at least 2.4 | 2.5909 | GHz | slow | 2.5909 | 2.5909 | met on the schematic |
| TIA bandwidth with both supplies at the other end of their range, highest end | at most 3 | 2.5909 | GHz | slow | 2.5909 | 2.5909 | met on the schematic |
