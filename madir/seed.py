"""Operating-point seeds for the lane.

The whole lane does not reach an operating point from zero: ngspice's gmin and source stepping end
in NaN from the HBT self-heating once the divider, the demux latches and the CMOS tree are added to
the analog core. The lane is therefore solved in stages. Each stage adds blocks to a lane whose
other nodes are seeded (.nodeset) from the stage before, and each added block is seeded from an
operating point of that block alone, with its inputs held at the levels the previous stage found.
The seeds only guide Newton's method; the final operating point is that of the whole lane.
"""

from madir import lane, spice
from madir.lane import BenchError

CORE_DROP = ("xdiv", "xdemux", "xc2c", "xtclk", "xtree")
DEMUX_PINS = ("qe_p", "qe_n", "qo_p", "qo_n", "ckd_p", "ckd_n", "ck4_p", "ck4_n", "ck2_p", "ck2_n",
              "ck1_p", "ck1_n")


def lane_without(prefixes):
    """The lane subcircuit with the instances whose names start with any prefix left out."""
    kept, skipping = [], False
    for line in (spice.ROOT / "circuits" / "lane.sp").read_text().splitlines():
        if line.startswith("x") and line.split()[0].startswith(tuple(prefixes)):
            skipping = True
            continue
        if skipping and line.startswith("+"):
            continue
        skipping = False
        kept.append(line)
    return "\n".join(kept) + "\n"


def node_values(raw_path):
    """Node voltages of the last point of a raw file, device-internal nodes left out."""
    values = {}
    for key, wave in spice.read_raw(raw_path).items():
        name = key[2:-1] if key.startswith("v(") else key
        if name == "time" or "#" in name or "(" in name or name.startswith("n."):
            continue
        values[name] = float(wave[-1])
    return values


def nodeset(values):
    items = [f"v({name})={value:.5g}" for name, value in sorted(values.items())]
    return "".join(".nodeset " + " ".join(items[i:i + 20]) + "\n" for i in range(0, len(items), 20))


def operating_point(title, header, netlist, body, workdir, name):
    control = "\n.control\nset num_threads=1\nop\nwrite op.raw\n.endc\n"
    spice.run(f"* {title}\n{header}\n{netlist}\n{body}{control}.end\n", workdir / name, name="op")
    return node_values(workdir / name / "op.raw")


def rename(values, old, new):
    return {new + name[len(old):]: value for name, value in values.items() if name.startswith(old)}


# BLOCKS ALONE

def bias_alone(header, netlist, workdir, prefix=""):
    """Seeds for the bias block and its outputs, named as under an instance path such as xlane."""
    body = f"{lane.supplies()}\nxbias iref vbn vgn vcas vcc vdd 0 bias\nrload vbn 0 1meg\n"
    values = operating_point("bias seed", header, netlist, body, workdir, "seed_bias")
    seeds = rename(values, "xbias.", f"{prefix}xbias.")
    for net in ("vbn", "vgn", "vcas"):
        seeds[f"{prefix}{net}"] = values[net]
    seeds["iref"] = values["iref"]
    return seeds


def stand_in_vbn():
    """A diode-connected tail unit fed 100 uA: the bias block's definition of vbn, for seeds only."""
    return "ibn vcc vbn 100u\nxqref vbn vbn eref 0 npn13G2 Nx=1\nxreref eref 0 0 rppd w=1u l=5.5u\n"


def divider_alone(header, netlist, workdir, levels):
    body = "\n".join([
        "vvcc vcc 0 {vcc}", "vvdd vdd 0 {vdd}", stand_in_vbn(),
        f"vckp ckd_p 0 {levels['xlane.ckd_p']:.5f}", f"vckn ckd_n 0 {levels['xlane.ckd_n']:.5f}",
        "vrst rst_div 0 0",
        "xdiv ckd_p ckd_n rst_div ck4_p ck4_n ck2_p ck2_n ck1_p ck1_n vbn vdd vcc 0 divider",
    ]) + "\n"
    values = operating_point("divider seed", header, netlist, body, workdir, "seed_divider")
    seeds = rename(values, "xdiv.", "xlane.xdiv.")
    for net in DEMUX_PINS[6:]:
        seeds[f"xlane.{net}"] = values[net]
    return seeds


def demux_alone(header, netlist, workdir, levels):
    outputs = " ".join(f"dl{i}_p dl{i}_n" for i in range(16))
    lines = ["vvcc vcc 0 {vcc}", "vvdd vdd 0 {vdd}", stand_in_vbn()]
    for net in DEMUX_PINS:
        lines.append(f"v{net} {net} 0 {levels['xlane.' + net]:.5f}")
    lines.append(f"xdemux {' '.join(DEMUX_PINS)} {outputs} vbn vcc 0 demux")
    text = netlist + (spice.ROOT / "circuits" / "demux.sp").read_text()
    values = operating_point("demux seed", header, text, "\n".join(lines) + "\n", workdir, "seed_demux")
    seeds = rename(values, "xdemux.", "xlane.xdemux.")
    seeds.update(rename(values, "dl", "xlane.dl"))
    return seeds


def cmos_alone(header, netlist, workdir, levels):
    lines = ["vvcc vcc 0 {vcc}", "vvdd vdd 0 {vdd}"]
    for i in range(16):
        for side in "pn":
            lines.append(f"vdl{i}{side} dl{i}_{side} 0 {levels[f'xlane.dl{i}_{side}']:.5f}")
        lines.append(f"xc2c_{i} dl{i}_p dl{i}_n d1g_{i} 0 vcc vdd 0 cml2cmos")
    for side in "pn":
        lines.append(f"vck1{side} ck1_{side} 0 {levels[f'xlane.ck1_{side}']:.5f}")
    lines.append("xc2c_ck1 ck1_p ck1_n ck1c 0 vcc vdd 0 cml2cmos")
    lines.append("xtclk ck1c ck500 ck250 ck125 vdd 0 tree_clock")
    for i in range(16):
        outputs = " ".join(f"d250_{4 * i + k}" for k in range(4))
        lines.append(f"xtree_{i} d1g_{i} ck1c ck500 ck250 {outputs} vdd 0 tree")
    values = operating_point("cmos seed", header, netlist, "\n".join(lines) + "\n", workdir, "seed_cmos")
    seeds = {}
    for name, value in values.items():
        if name.startswith(("xc2c_", "xtclk.", "xtree_", "ck1c", "ck500", "ck250", "ck125")):
            seeds[f"xlane.{name}"] = value
        elif name.startswith(("d1g_", "d250_")):
            seeds[name] = value
    return seeds


# STAGES

def staged_nodeset(header, netlist, workdir, lane_body):
    """Seeds for the whole lane. lane_body is the bench around the lane instance, without .end."""

    def stage(name, dropped, seeds):
        body = lane_body + lane_without(dropped) + nodeset(seeds)
        text = netlist + (spice.ROOT / "circuits" / "demux.sp").read_text()
        return operating_point(f"lane stage {name}", header, text, body, workdir, f"stage_{name}")

    seeds = bias_alone(header, netlist, workdir, "xlane.")
    core = stage("core", CORE_DROP, seeds)
    seeds = dict(core)
    seeds.update(divider_alone(header, netlist, workdir, core))
    clocks = stage("clocks", CORE_DROP[1:], seeds)
    seeds = dict(clocks)
    seeds.update(demux_alone(header, netlist, workdir, clocks))
    demuxed = stage("demux", CORE_DROP[2:], seeds)
    seeds = dict(demuxed)
    seeds.update(cmos_alone(header, netlist, workdir, demuxed))
    if not seeds:
        raise BenchError("no seeds were found for the lane")
    return nodeset(seeds)
