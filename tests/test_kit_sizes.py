import json
import os
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python" / \
    "sg13g2_pycell_lib" / "sg13g2_tech.json"

# Kit device name and the technology keys of its least width and length
MINIMA = {
    "rppd": ("rppd_minW", "rppd_minL"),
    "rsil": ("rsil_minW", "rsil_minL"),
    "cap_cmim": ("cmim_minLW", "cmim_minLW"),
}
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
NUMBER = re.compile(r"(?<![\w.])(\d+(?:\.\d*)?(?:e[-+]?\d+)?)(meg|[fpnumk])?(?![\w])", re.IGNORECASE)


def spice_number(text):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)


def evaluate(text, params):
    """A size as written: a number, or a brace expression over the subcircuit's parameters."""
    text = text.strip()
    if not text.startswith("{"):
        return spice_number(text)
    body = NUMBER.sub(lambda m: repr(spice_number(m.group(0))), text.strip("{}"))
    return float(eval(body, {"__builtins__": {}}, dict(params)))


def kit_minima(path=TECH):
    """Least width and length of each kit device, in metres, from the kit's technology file."""
    if not path.is_file():
        raise FileNotFoundError(f"kit technology file missing: {path}")
    tech = json.loads(path.read_text())["techParams"]
    minima = {}
    for device, keys in MINIMA.items():
        missing = [key for key in keys if key not in tech]
        if missing:
            raise KeyError(f"{path.name} has no {', '.join(missing)}")
        minima[device] = tuple(spice_number(tech[key]) for key in keys)
    return minima


def words(path):
    for line in path.read_text().splitlines():
        line = line.split("$")[0].strip()
        if line and not line.startswith("*"):
            yield line.split()


def subcircuits(paths):
    """Each subcircuit's default parameters, .param lines and device lines."""
    blocks = {}
    current = None
    for path in paths:
        for tokens in words(path):
            head = tokens[0].lower()
            if head == ".subckt":
                current = {"defaults": dict(t.split("=", 1) for t in tokens[2:] if "=" in t),
                           "params": [], "devices": [], "file": path.name}
                blocks[tokens[1]] = current
            elif head == ".ends":
                current = None
            elif current is not None and head == ".param":
                current["params"].append(" ".join(tokens[1:]).split("=", 1))
            elif current is not None and head.startswith("x"):
                current["devices"].append(tokens)
    return blocks


def instance_settings(blocks, name):
    """Every parameter set that an instance of a subcircuit is given, and its defaults alone."""
    settings = [{}]
    for block in blocks.values():
        for tokens in block["devices"]:
            plain = [t for t in tokens if "=" not in t]
            if plain[-1] == name:
                settings.append(dict(t.split("=", 1) for t in tokens if "=" in t))
    return settings


def device_sizes(blocks):
    """(file, subcircuit, device, kit name, w, l) of every rppd, rsil and cap_cmim, for every instance setting."""
    out = []
    for name, block in blocks.items():
        for setting in instance_settings(blocks, name):
            params = {}
            # A value passed down from a parent's own parameter, and the ternaries of MOS sizes, are
            # left out: a resistor or capacitor that needs one fails below with a NameError.
            for key, value in [*block["defaults"].items(), *setting.items(), *block["params"]]:
                try:
                    params[key.strip()] = evaluate(value, params)
                except (SyntaxError, NameError):
                    pass
            for tokens in block["devices"]:
                plain = [t for t in tokens if "=" not in t]
                if plain[-1] not in MINIMA:
                    continue
                sizes = dict(t.split("=", 1) for t in tokens if "=" in t)
                out.append((block["file"], name, tokens[0], plain[-1],
                            evaluate(sizes["w"], params), evaluate(sizes["l"], params)))
    return out


def test_every_resistor_and_capacitor_at_or_above_the_kit_minimum():
    minima = kit_minima()
    sizes = device_sizes(subcircuits(sorted((ROOT / "circuits").glob("*.sp"))))
    assert {row[3] for row in sizes} == set(MINIMA)
    small = [row for row in sizes
             if row[4] < minima[row[3]][0] * (1 - 1e-9) or row[5] < minima[row[3]][1] * (1 - 1e-9)]
    assert not small, small


def test_emitter_resistors_drawn_at_least_length():
    sizes = device_sizes(subcircuits([ROOT / "circuits" / "summing_node.sp"]))
    emitters = {row[2]: row[4:] for row in sizes if row[2] in ("xr_emitter", "xr_rep_emitter")}
    assert emitters == {"xr_emitter": (pytest.approx(9.2e-6), pytest.approx(0.5e-6)),
                        "xr_rep_emitter": (pytest.approx(9.2e-6), pytest.approx(0.5e-6))}


def test_short_resistor_is_found(tmp_path):
    deck = tmp_path / "short.sp"
    deck.write_text(".subckt short a b vss tail=1\n.param load={3900/tail}\n"
                    "xr a b vss rppd w=1u l={(load-70)/255*1u}\nxc a vss cap_cmim w=1u l=2u\n.ends short\n"
                    ".subckt top a b vss\nx1 a b vss short tail=40\n.ends top\n")
    sizes = {(row[2], round(row[5] * 1e9)) for row in device_sizes(subcircuits([deck]))}
    assert sizes == {("xr", 15020), ("xr", 108), ("xc", 2000)}
    minima = {"rppd": (0.5e-6, 0.5e-6), "cap_cmim": (1.14e-6, 1.14e-6)}
    small = sorted(row[2] for row in device_sizes(subcircuits([deck]))
                   if row[4] < minima[row[3]][0] or row[5] < minima[row[3]][1])
    assert small == ["xc", "xc", "xr"]


def test_kit_minima_read_and_missing_key_fails(tmp_path):
    minima = kit_minima()
    assert minima["rppd"] == (pytest.approx(0.5e-6), pytest.approx(0.5e-6))
    assert minima["cap_cmim"][0] == pytest.approx(1.14e-6)
    broken = tmp_path / "tech.json"
    broken.write_text(json.dumps({"techParams": {"rppd_minW": "0.5u", "rppd_minL": "0.5u"}}))
    with pytest.raises(KeyError):
        kit_minima(broken)
    with pytest.raises(FileNotFoundError):
        kit_minima(tmp_path / "absent.json")
    with pytest.raises(ValueError):
        spice_number("half a micron")
