"""Flattening of SPICE subcircuits, to list the lv MOS devices of the lane with their nets."""

import re
from pathlib import Path

LV_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
KIT_DEVICES = {*LV_MODELS, "npn13g2", "rppd", "rsil", "rhigh", "cap_cmim", "dantenna", "dpantenna"}
GLOBAL_NETS = {"0", "gnd"}


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def parse(text, base=None):
    """Subcircuit definitions: name -> (pins, instance lines). Follows .include lines."""
    subckts = {}
    stack = []
    for line in _logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".include" and base is not None:
            path = Path(words[1].strip("'\""))
            if not path.is_absolute():
                path = Path(base) / path
            if path.exists():
                subckts.update(parse(path.read_text(), path.parent))
        elif keyword == ".subckt":
            pins = [w.lower() for w in words[2:] if "=" not in w and w.lower() != "params:"]
            stack.append((words[1].lower(), pins, []))
        elif keyword == ".ends":
            if stack:
                name, pins, body = stack.pop()
                subckts[name] = (pins, body)
        elif stack and keyword.startswith("x"):
            stack[-1][2].append([w.lower() for w in words])
    return subckts


def lv_devices(subckts, top, prefix="", nets=None):
    """Terminal net names (as ngspice saves them) of every lv MOS under subcircuit top."""
    nets = nets or {pin: pin for pin in subckts[top][0]}
    found = []
    for scope, model, mapping in [(prefix, top, nets)] + instances(subckts, top, prefix, nets):
        for words in subckts[model][1]:
            args = [w for w in words[1:] if "=" not in w]
            if args[-1] in LV_MODELS:
                found.append([resolve(scope, mapping, c) for c in args[:4]])
    return found


def instances(subckts, top, prefix="", nets=None):
    """(ngspice prefix, subcircuit name, net map) for every instance under top, depth first."""
    nets = nets or {pin: pin for pin in subckts[top][0]}
    found = []
    for words in subckts[top][1]:
        args = [w for w in words[1:] if "=" not in w]
        model = args[-1]
        if model in subckts:
            mapping = {pin: resolve(prefix, nets, c) for pin, c in zip(subckts[model][0], args[:-1])}
            child_prefix = f"{prefix}{words[0]}."
            found.append((child_prefix, model, mapping))
            found.extend(instances(subckts, model, child_prefix, mapping))
    return found


def resolve(prefix, mapping, name):
    """ngspice name of a net seen from inside an instance."""
    if name in mapping:
        return mapping[name]
    if name in GLOBAL_NETS:
        return "0"
    return f"{prefix}{name}"


TOP = "top"


def top_level(text, base=None):
    """Subcircuit definitions of a whole deck, with its instances outside any subcircuit as TOP."""
    subckts = parse(text, base)
    depth = 0
    lines = []
    for line in _logical_lines(text):
        keyword = line.split()[0].lower()
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        elif depth == 0 and keyword.startswith("x"):
            lines.append([w.lower() for w in line.split()])
    subckts[TOP] = ([], lines)
    return subckts


def unknown_models(subckts, known):
    """Models that instances under any subcircuit name but that neither subckts nor known holds."""
    missing = set()
    for _, body in subckts.values():
        for words in body:
            args = [w for w in words[1:] if "=" not in w]
            if args and args[-1] not in subckts and args[-1] not in known:
                missing.add(args[-1])
    return sorted(missing)
