from madir import netlist

TEXT = """
.subckt inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends
.subckt buffer in out vdd vss
.subckt unused q
.ends unused
x1 in mid vdd vss inv
x2 mid out vdd vss inv
xq c mid 0 0 npn13G2 Nx=1
.ends buffer
"""


def test_lv_devices_follow_the_hierarchy():
    subckts = netlist.parse(TEXT)
    assert set(subckts) == {"inv", "buffer", "unused"}
    devices = netlist.lv_devices(subckts, "buffer", "xtop.", {"in": "a", "out": "b", "vdd": "vdd", "vss": "0"})
    assert devices == [
        ["xtop.mid", "a", "vdd", "vdd"],
        ["xtop.mid", "a", "0", "0"],
        ["b", "xtop.mid", "vdd", "vdd"],
        ["b", "xtop.mid", "0", "0"],
    ]


def test_instances_carry_their_net_maps():
    subckts = netlist.parse(TEXT)
    found = netlist.instances(subckts, "buffer", "xtop.", {"in": "a", "out": "b", "vdd": "vdd", "vss": "0"})
    assert [(prefix, model) for prefix, model, _ in found] == [("xtop.x1.", "inv"), ("xtop.x2.", "inv")]
    assert found[1][2] == {"a": "xtop.mid", "y": "b", "vdd": "vdd", "vss": "0"}


def test_top_level_instances_reach_the_lv_devices():
    deck = TEXT + "xtop a b vdd 0 buffer\nxlone d g 0 0 sg13_lv_nmos w=1u l=0.13u\n"
    subckts = netlist.top_level(deck)
    devices = netlist.lv_devices(subckts, netlist.TOP)
    assert ["d", "g", "0", "0"] in devices
    assert ["xtop.mid", "a", "vdd", "vdd"] in devices
    assert len(devices) == 5


def test_unknown_models_are_named():
    subckts = netlist.top_level(TEXT + "xr a b 0 rppd w=1u l=2u\nxm a b c nosuchcell\n")
    assert netlist.unknown_models(subckts, {"sg13_lv_nmos", "sg13_lv_pmos", "npn13g2", "rppd"}) == ["nosuchcell"]
