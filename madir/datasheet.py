import argparse
import csv
import datetime
import hashlib
import json
import math
import re
import subprocess
import sys
import textwrap
import tomllib
from dataclasses import dataclass, field
from fnmatch import fnmatchcase
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIGURATIONS = {"madir": "signoff/madir.toml", "summing_node": "signoff/summing_node.toml"}
PENDING = "signoff/pending"
OUTPUT = "doc/datasheet.md"
PLOTS = "doc/plots"
GENERATOR = "madir/datasheet.py"
TABLE_HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("schematic", "configured", "layout")
STATUS = re.compile(r"(met|missed|measured|not measured)( on the schematic)?( \(stretch\))?")
VERDICTS = ("PASS", "OPEN", "FAIL", "PARTIAL")
# Inputs under build/ are made by the run or by other targets and are never committed.
UNCOMMITTED = "build/"
COMMITS_SEARCHED = 200
CHECKED_OUT = "checked_out"  # make check writes the commit it runs on beside the run folders

# MODEL FIGURES
# The lane and model benches print the bit-by-bit model's figures and those of the RTL trained on
# it beside the transistor figures, and neither the names nor the configuration tell them apart.
MODEL_FIGURES = {
    "model": ("settle_word_clocks", "model_eye_height_mv", "stat_eye_height_mv", "stat_eye_width_ui", "ber_estimate",
              "ber_30uapp", "eye_30uapp_mv"),
    "lane": ("model_eye_same_bits_mv",),
}
COMPARED_FIGURES = {"lane": ("model_eye_error_pct", "bist_eye_error_pct")}

# The flow bench holds no analog cell, but its slack and violations come from the routed logic with
# the parasitics of its own routing.
ROUTED_BENCHES = ("flow",)
STATED_NOISE = ("noise_sigma_mv", "jitter_sigma_ps")

# BLOCK GROUPS
# The lane bench prints power_GROUP_SUPPLY_mw for each group behind its own supply sense.
GROUP_NAMES = {
    "front": "front end", "decide": "decisions", "clock": "clock path", "demux": "demux", "level": "level shift",
    "bias": "bias", "monitor": "monitor", "dac": "DACs and their bias", "divider": "divider", "cmos": "CMOS",
}
LANE_TOTALS = (("power_vcc_mw", "lane on vcc", "mW"), ("power_vdd_mw", "lane on vdd", "mW"),
               ("power_tree_mw", "CMOS tree on vdd", "mW"), ("energy_pj_per_bit", "energy per bit", "pJ/b"))

TITLE_WIDTH = 64
OTHER_PLOTS = (("bist_typical.png", "BIST margin map at typical", "make bist"),
               ("summing_node_layout.png", "summing node layout", "make layout"))

LANE = """MADIR is one 16 Gb/s NRZ optical receiver lane for the electronic die of a co-packaged optical
engine, in IHP SG13G2 with npn13G2 HBTs on 2.5 V and sg13_lv CMOS on 1.2 V. The photodiode current
enters a shunt-feedback HBT TIA held near 2.7 GHz, about 0.17 of the bit rate, and a second-order IIR
decision-feedback equaliser cancels the TIA's tail from the second postcursor on by injecting the
decided data back into the TIA input through a cap_cmim coupler and a transconductance pair. Two
half-rate CML samplers carry a direct one-tap DFE for the first postcursor, a clock-less 2:1 mux
rebuilds the full-rate decisions for the IIR loop, and a CML 1:8 demux and a CMOS 1:4 tree deliver
64 lines at 250 MHz to the logic, which trains the codes and builds the 128-bit word at 125 MHz. A
monitor slicer with its own offset DAC and scan delay serves the eye scan."""


class DatasheetError(Exception):
    pass


# CONFIGURATION

@dataclass
class Row:
    name: str
    figure: str
    minimum: float = None
    maximum: float = None
    unit: str = ""
    about: str = ""
    stretch: bool = False
    corners: tuple = ()
    at: dict = field(default_factory=dict)
    samples: int = 0
    statistic: str = "worst"
    locked: bool = False

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def quantity(self):
        return self.figure.split(".", 1)[1] if "." in self.figure else ""

    def margin(self, value):
        bounds = [sign * (value - bar) for sign, bar in ((1, self.minimum), (-1, self.maximum)) if bar is not None]
        return min(bounds, default=0.0)

    def limit(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.minimum is not None and self.maximum is not None:
            return f"{number(self.minimum)} to {number(self.maximum)}{unit}"
        if self.minimum is not None:
            return f"at least {number(self.minimum)}{unit}"
        if self.maximum is not None:
            return f"at most {number(self.maximum)}{unit}"
        return "none"


@dataclass
class Configuration:
    name: str
    path: str
    kind: str
    corners: list
    rows: list
    benches: dict
    cells: dict

    def corner_names(self):
        return [corner["name"] for corner in self.corners]

    def row(self, name):
        for row in self.rows:
            if row.name == name:
                return row
        return None

    def bench_cells(self, bench):
        cells = self.benches.get(bench, {}).get("cell", [])
        return [cells] if isinstance(cells, str) else list(cells)

    def drawn(self, cell):
        return bool(self.cells.get(cell, {}).get("layout"))


def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{path} is missing") from None
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None


def load_configuration(name, path, root=ROOT, locked=False):
    top = read_toml(root / path)
    includes = top.get("include", [])
    parts = [(True, read_toml(root / include)) for include in ([includes] if isinstance(includes, str) else includes)]
    parts.append((locked, top))
    merged = {"corner": [], "spec": [], "bench": [], "cell": []}
    kind = ""
    library = {}
    for locked, part in parts:
        kind = part.get("kind", kind)
        library |= part.get("library", {})
        for key in merged:
            merged[key] += [(locked, entry) for entry in part.get(key, [])]
    rows = []
    for locked, entry in merged["spec"]:
        if "name" not in entry or "figure" not in entry:
            raise DatasheetError(f"{path}: a [[spec]] row lacks its name or figure")
        rows.append(Row(name=entry["name"], figure=entry["figure"], minimum=entry.get("min"),
                        maximum=entry.get("max"), unit=entry.get("unit", ""), about=entry.get("about", ""),
                        stretch=entry.get("stretch", False), corners=tuple(entry.get("corners", ())),
                        at=entry.get("at", {}), samples=entry.get("samples", 0),
                        statistic=entry.get("statistic", "worst"), locked=locked))
    cells = {}
    for _, entry in merged["cell"]:
        cell = dict(entry)
        layout = cell.get("layout", library.get("layout", ""))
        cell["layout"] = layout.replace("{cell}", entry["name"])
        cells[entry["name"]] = cell
    return Configuration(name=top.get("name", name), path=CONFIGURATIONS.get(name, path), kind=kind,
                         corners=[entry for _, entry in merged["corner"]], rows=rows,
                         benches={entry["name"]: entry for _, entry in merged["bench"]}, cells=cells)


# RUN OUTPUT

@dataclass
class Value:
    where: str
    corner: str
    conditions: str
    value: float
    netlist: str


@dataclass
class Run:
    configuration: Configuration
    folder: Path
    sim: bool
    label: str = ""
    verdict: str = ""
    commit: str = ""
    date: str = ""
    values: dict = field(default_factory=dict)
    statuses: dict = field(default_factory=dict)
    faults: dict = field(default_factory=dict)

    def benches(self):
        folder = self.folder / "spec"
        return sorted(path.name for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []

    def point_folder(self, bench, where):
        return self.folder / "spec" / bench / re.sub(r"[^\w.+-]", "_", where)

    def ran(self, bench, corner):
        folder = self.folder / "spec" / bench
        if not folder.is_dir():
            return False
        return any(path.name == corner or path.name.startswith(f"{corner}_") for path in folder.iterdir())

    def printed(self, bench, corner):
        """Every 'name = number' line that the bench printed at the corner, or None without a log."""
        for log in ("command.log", "run.log"):
            path = self.point_folder(bench, corner) / log
            if path.is_file():
                return printed_figures(path.read_text(errors="replace"))
        return None


def read_text(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{path} is missing: the run is absent or incomplete") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None


def number_or_fail(text, path, line):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{path}, line {line}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{path}, line {line}: {text!r} is not a finite number")
    return value


def read_values(path, configuration):
    lines = list(csv.reader(read_text(path).splitlines()))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the first line is not {','.join(VALUES_HEADER)}")
    corners = configuration.corner_names()
    values = {}
    for line, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}, line {line}: {len(fields)} fields, not {len(VALUES_HEADER)}")
        name, where, text, unit, netlist = fields
        row = configuration.row(name)
        if row is None:
            raise DatasheetError(f"{path}, line {line}: {configuration.path} has no row {name!r}")
        found = re.fullmatch(r"([\w.+-]+)(?:,? (.+))?", where)
        if not found or found[1] not in corners:
            raise DatasheetError(f"{path}, line {line}: {where!r} names no corner of {configuration.path}")
        if unit != row.unit:
            raise DatasheetError(f"{path}, line {line}: unit {unit!r}, but the row {name} is in {row.unit!r}")
        if netlist not in NETLISTS:
            raise DatasheetError(f"{path}, line {line}: unknown netlist {netlist!r}")
        value = number_or_fail(text, path, line)
        values.setdefault(name, []).append(Value(where, found[1], found[2] or "", value, netlist))
    return values


def table_cells(line):
    if not (line.startswith("| ") and line.endswith(" |")):
        return None
    return [cell.replace(r"\|", "|") for cell in re.split(r" (?<!\\)\| ", line[2:-2])]


def read_table(path, configuration):
    lines = read_text(path).splitlines()
    if len(lines) < 2 or lines[0] != TABLE_HEADER or lines[1] != "|---" * 8 + "|":
        raise DatasheetError(f"{path}: the header is not the sign-off's specification table")
    by_text = {}
    for row in configuration.rows:
        by_text.setdefault(row.about or row.name, []).append(row)
    statuses = {}
    for line, text in enumerate(lines[2:], start=3):
        cells = table_cells(text)
        if cells is None or len(cells) != 8:
            raise DatasheetError(f"{path}, line {line}: not a row of eight cells")
        status = STATUS.fullmatch(cells[7])
        if not status:
            raise DatasheetError(f"{path}, line {line}: unknown status {cells[7]!r}")
        # Rows are listed by their about text, which two rows may share; those are taken in order.
        candidates = [row for row in by_text.get(cells[0], []) if row.name not in statuses]
        if not candidates:
            raise DatasheetError(f"{path}, line {line}: {cells[0][:60]!r} is no row of {configuration.path}")
        statuses[candidates[0].name] = status[1]
    return statuses


def read_report(path, configuration):
    try:
        report = json.loads(read_text(path))
    except ValueError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if not isinstance(report, dict) or not {"name", "verdict", "checks", "inputs"} <= set(report):
        raise DatasheetError(f"{path}: not a sign-off report (name, verdict, checks and inputs)")
    if report["name"] != configuration.name:
        raise DatasheetError(f"{path}: a report of {report['name']!r}, not of {configuration.name!r}")
    if report["verdict"] not in VERDICTS:
        raise DatasheetError(f"{path}: unknown verdict {report['verdict']!r}")
    if not isinstance(report["inputs"], dict) or not isinstance(report["checks"], dict):
        raise DatasheetError(f"{path}: inputs and checks must be tables")
    return report


def printed_figures(text):
    figures = {}
    for line in text.splitlines():
        found = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if found:
            try:
                figures[found[1]] = float(found[2])
            except ValueError:
                continue
    return figures


def read_run(folder, configuration, sim=False, root=ROOT):
    folder = Path(folder)
    run = Run(configuration, folder, sim)
    run.values = read_values(folder / "spec" / "values.csv", configuration)
    run.statuses = read_table(folder / "spec" / "table.md", configuration)
    for name in run.values:
        if name not in run.statuses:
            raise DatasheetError(f"{folder / 'spec' / 'values.csv'} gives the row {name}, which table.md does not list")
    if sim:
        run.label = f"{configuration.name} sim {', '.join(run.benches())}"
        run.verdict = "not a sign-off"
        run.commit = working_tree(root)
        run.date = utc_date(folder / "spec" / "values.csv")
        return run
    report = read_report(folder / "report.json", configuration)
    run.label = f"{configuration.name} run"
    run.verdict = report["verdict"]
    recorded = folder.parent / CHECKED_OUT
    run.commit = commit_of(report["inputs"], root,
                           checked_out=recorded.read_text().strip() if recorded.is_file() else None)
    run.date = utc_date(folder / "report.json")
    items = report["checks"].get("spec", {}).get("items", [])
    for item in items if isinstance(items, list) else []:
        name = str(item.get("name", "")).split("/")[0]
        if item.get("status") != "pass" and configuration.row(name):
            run.faults.setdefault(name, item.get("text", ""))
    return run


def utc_date(path):
    stamp = datetime.datetime.fromtimestamp(Path(path).stat().st_mtime, datetime.timezone.utc)
    return stamp.strftime("%Y-%m-%d %H:%M UTC")


# COMMIT OF A RUN

def git(root, *arguments):
    try:
        done = subprocess.run(["git", *arguments], cwd=root, capture_output=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"git {' '.join(arguments)} failed: {error}") from None
    return done.stdout


def commit_of(inputs, root=ROOT, depth=COMMITS_SEARCHED, checked_out=None):
    """The commit that make check recorded, if its files equal the run's inputs by the SHA-256 that
    the report gives; else the newest commit whose files do."""
    wanted = {path: digest for path, digest in inputs.items() if not path.startswith(UNCOMMITTED)}
    digests = {}

    def matches(commit):
        blobs = {}
        for entry in git(root, "ls-tree", "-r", "-z", commit).decode().split("\0"):
            if "\t" in entry:
                meta, path = entry.split("\t", 1)
                blobs[path] = meta.split()[2]

        def same(path, digest):
            if path not in blobs:
                return False
            if blobs[path] not in digests:
                digests[blobs[path]] = hashlib.sha256(git(root, "cat-file", "blob", blobs[path])).hexdigest()
            return digests[blobs[path]] == digest

        return all(same(path, digest) for path, digest in wanted.items())

    if checked_out:
        try:
            if matches(checked_out):
                return git(root, "rev-parse", "--short", checked_out).decode().strip()
        except DatasheetError:
            pass
    head = git(root, "rev-parse", "--short", "HEAD").decode().strip()
    for commit in git(root, "rev-list", f"--max-count={depth}", "HEAD").decode().split():
        if matches(commit):
            return git(root, "rev-parse", "--short", commit).decode().strip()
    return f"files of no commit among the last {depth} (HEAD {head})"


def working_tree(root=ROOT):
    head = git(root, "rev-parse", "--short", "HEAD").decode().strip()
    changed = git(root, "status", "--porcelain", "--untracked-files=no").decode().strip()
    return f"{head} working tree" + " with local changes" * bool(changed)


# SOURCES

def view_of(run, row, values):
    """schematic or extracted, from the run's netlist column and the cells that the bench holds."""
    netlists = {value.netlist for value in values}
    if len(netlists) > 1:
        raise DatasheetError(f"{run.folder}: the row {row.name} mixes the netlists {sorted(netlists)}")
    if netlists.pop() in ("layout", "configured"):
        return "extracted"
    return bench_view(run, row.bench, [value.where for value in values])


def bench_view(run, bench, wheres):
    configuration = run.configuration
    drawn = [cell for cell in configuration.bench_cells(bench) if configuration.drawn(cell)]
    if configuration.kind != "models" or not drawn:
        return "schematic"

    # Kind models marks a bench schematic while any of its cells is, so the bench's own netlist
    # tells whether a drawn cell went in from its layout (signoff sim --schematic takes every schematic).
    for where in wheres:
        cells = run.point_folder(bench, where) / "cells.spice"
        if not cells.is_file():
            continue
        text = cells.read_text(errors="replace")
        for cell in drawn:
            schematic = run.folder / "netlists" / f"{cell}.schematic.spice"
            if schematic.is_file() and schematic.read_text(errors="replace") in text:
                return "schematic"
    return "extracted"


def source_of(run, row, values):
    if not values:
        return ""
    configuration = run.configuration
    if row.bench not in configuration.benches:
        raise DatasheetError(f"{run.folder}: the row {row.name} has values but there is no bench {row.bench}")

    if row.bench in ROUTED_BENCHES:
        return "extracted (routed logic)"

    # A bench with no cells simulates no netlist, and signoff calls its values configured.
    if not configuration.bench_cells(row.bench) or row.quantity in MODEL_FIGURES.get(row.bench, ()):
        return "model"
    view = view_of(run, row, values)
    if row.quantity in COMPARED_FIGURES.get(row.bench, ()):
        return f"model against {view}"
    return view


# FORMATTING

def number(value):
    if value == 0:
        return "0"
    if float(value).is_integer() and abs(value) < 1e6:
        return str(int(value))
    if abs(value) < 1e-3 or abs(value) >= 1e6:
        return f"{value:.2g}".replace("e-0", "e-").replace("e+0", "e")
    return f"{value:.4g}"


def conditions_text(conditions):
    return conditions.replace("=", " ")


def corner_cell(row, values):
    """The figure at one corner: each condition's worst, with its mismatch samples folded in."""
    if not values:
        return ""
    groups = {}
    for value in values:
        plain = re.sub(r"(?:^| )sample \d+$", "", value.conditions)
        groups.setdefault(plain, []).append(value)
    parts = []
    for conditions, members in groups.items():
        worst = min(members, key=lambda value: row.margin(value.value))
        words = [conditions_text(conditions)] if conditions else []
        if len(members) > 1:
            words.append(f"worst of {len(members)} samples" if row.samples else f"worst of {len(members)}")
        parts.append(number(worst.value) + (f" ({', '.join(words)})" if words else ""))
    return "; ".join(parts)


def cell_text(text):
    return str(text).replace("|", r"\|").replace("\n", " ")


def markdown_table(header, lines):
    output = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    output += ["| " + " | ".join(cell_text(cell) for cell in line) + " |" for line in lines]
    return "\n".join(output)


# PENDING

def read_pending(path):
    rows = []
    for line in read_text(path).splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        rows.append((key, reason.strip()))
    return rows


def pending_of(pending, configuration, row):
    for key, reason in pending:
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec" and fnmatchcase(configuration.name, parts[0]) \
                and fnmatchcase(row.name, parts[2].split("/")[0]):
            return reason
    return None


# DATASHEET

@dataclass
class Sheet:
    configurations: list
    runs: dict
    absent: dict
    pending: list
    plots: list = field(default_factory=list)
    plot_notes: list = field(default_factory=list)


def figures_of(sheet, configuration, row):
    """(run, values) of the run that measured the row, or the run that lists it unmeasured."""
    measured = [run for run in sheet.runs.get(configuration.name, []) if row.name in run.values]
    if len(measured) > 1:
        raise DatasheetError(f"the row {row.name} has values in {measured[0].folder} and {measured[1].folder}")
    if measured:
        return measured[0], measured[0].values[row.name]
    listed = [run for run in sheet.runs.get(configuration.name, []) if row.name in run.statuses]
    return (listed[0] if listed else None), []


def row_line(sheet, configuration, row, corners):
    run, values = figures_of(sheet, configuration, row)
    stated = row.corners or tuple(corners)
    line = [f"`{row.name}`", row.about, row.limit()]
    for corner in corners:
        at_corner = [value for value in values if value.corner == corner]
        if at_corner:
            line.append(corner_cell(row, at_corner))
        elif corner in stated:
            line.append("not measured" if run and run.ran(row.bench, corner) else "not run")
        else:
            line.append("")
    status = run.statuses.get(row.name, "") if run else "not run"
    measured = [corner for corner in corners if any(value.corner == corner for value in values)]
    if measured and not set(stated) <= set(measured):
        status += f" at {' and '.join(measured)} only"
    if pending_of(sheet.pending, configuration, row) is not None:
        status += ", open"
    line += [source_of(run, row, values) if run else "", status, run.label if run else ""]
    return line


def stated_noise(sheet, configuration, row, corner):
    run, values = figures_of(sheet, configuration, row)
    if not run or not any(value.corner == corner for value in values):
        return ""
    printed = run.printed(row.bench, corner)
    if printed is None:
        return f"no log of bench {row.bench} at {corner}"
    noise, jitter = (printed.get(name) for name in STATED_NOISE)
    if noise is None or jitter is None:
        return f"bench {row.bench} printed no {' or '.join(STATED_NOISE)}"
    return f"{number(noise)} mV rms noise, {number(jitter)} ps rms jitter"


def power_section(sheet):
    runs = [run for run in sheet.runs.get("madir", []) if "lane" in run.benches()]
    if not runs:
        return ["No run of the lane bench was read, so the power of the block groups is absent."]
    run = runs[0]
    configuration = run.configuration
    corners = [corner for corner in configuration.corner_names() if run.printed("lane", corner) is not None]
    printed = {corner: run.printed("lane", corner) for corner in corners}
    groups = []
    for corner in corners:
        for name in printed[corner]:
            found = re.fullmatch(r"power_(\w+)_(vcc|vdd)_mw", name)
            if found and (found[1], found[2]) not in groups:
                groups.append((found[1], found[2]))
    if not groups:
        return [f"The lane bench of the {run.label} printed no power per block group."]
    lines = []
    for group, supply in sorted(groups, key=lambda pair: pair[1]):
        key = f"power_{group}_{supply}_mw"
        lines.append([GROUP_NAMES.get(group, group), supply, "mW"]
                     + [number(printed[corner][key]) if key in printed[corner] else "" for corner in corners])
    for key, words, unit in LANE_TOTALS:
        if any(key in printed[corner] for corner in corners):
            lines.append([words, "", unit] + [number(printed[corner][key]) if key in printed[corner] else ""
                                              for corner in corners])
    text = [f"Each block group of the lane sits behind its own supply sense in the lane bench "
            f"(schematic, {run.label}). The tree is run at typical alone, for the energy row.", "",
            markdown_table(["block group", "supply", "unit", *corners], lines)]
    return text


def plot_section(sheet):
    text = []
    for name, caption in sheet.plots:
        text += [f"![{caption}](plots/{name})", "", f"*{caption}*", ""]
    text += [f"- {note}" for note in sheet.plot_notes]
    return text


def render(sheet):
    corners = sheet.configurations[0].corner_names()
    out = ["# MADIR datasheet", "",
           f"This file is generated by `make datasheet` ({GENERATOR}) from the sign-off runs named below. "
           "Change the generator or the runs, not this file.", "",
           LANE.replace("\n", " "), ""]

    # OPERATING CONDITIONS
    out += ["## Operating conditions", "",
            "Every figure is taken at the three corners of process, supply and temperature below, at 50 µApp "
            "photocurrent unless its row says otherwise. Where a bench holds the bias block, as the lane does, "
            "its iref pin is fed from 1.2 V through a kit rppd of w = 1 µm, l = 78 µm (Block interfaces, "
            "Bias nets).", ""]
    lines = []
    for corner in sheet.configurations[0].corners:
        params = corner.get("params", {})
        devices = ", ".join(f"{part} {corner[part]}" for part in ("res", "cap", "hbt") if part in corner)
        lines.append([corner["name"], corner.get("process", ""), devices or "typical",
                      number(params["vcc"]) + " V" if "vcc" in params else "", number(corner["vdd"]) + " V",
                      number(corner["temp"]) + " °C"])
    out += [markdown_table(["corner", "MOS process", "passives and HBT", "vcc", "vdd", "temperature"], lines), ""]

    # RUNS
    out += ["## Runs", "",
            "Each figure names the run that made it. The commit of a sign-off run is the one that make check "
            "recorded when it ran, where its files equal the inputs that the run's report lists (the "
            "configuration and the files it names), and otherwise the newest commit whose files do. A "
            "signoff sim folder has no report, so it names the commit checked out when the datasheet was made, "
            "and it is no sign-off.", ""]
    lines = []
    for configuration in sheet.configurations:
        for run in sheet.runs.get(configuration.name, []):
            command = (f"signoff sim {configuration.path} {' '.join(run.benches())}" if run.sim
                       else f"signoff run {configuration.path}")
            lines.append([run.label, f"`{command}`", run.commit, run.date, run.verdict])
        if configuration.name in sheet.absent:
            lines.append([f"{configuration.name} run", f"`signoff run {configuration.path}`", "", "",
                          sheet.absent[configuration.name]])
    out += [markdown_table(["run", "command", "commit", "date", "verdict"], lines), ""]
    out += ["The source column says where a figure comes from. Schematic figures simulate the transistor "
            "netlists of circuits/ with estimated wire loads, and extracted ones take every drawn cell of the "
            "bench from its layout with its extracted capacitance. Model figures come from the bit-by-bit model "
            "built from the bench's own block runs, or from the RTL trained on it. A blank corner is one where "
            "the row is not stated and nothing was measured. A status marked open stands in the pending list.", ""]

    # SPECIFICATION
    header = ["row", "about", "limit", *corners, "source", "status", "run"]
    binding, stretch, project = [], [], []
    for configuration in sheet.configurations:
        for row in configuration.rows:
            line = row_line(sheet, configuration, row, corners)
            if row.stretch:
                stretch.append((configuration, row, line))
            elif row.locked:
                binding.append(line)
            else:
                project.append(line)
    out += ["## Specification", "", markdown_table(header, binding), ""]
    out += ["## Stretch rows", "", "These rows are printed and gate nothing. A rate from the model is an estimate, "
            "with the noise at the sampler input from the bench's `.noise` run and the sampling jitter that the "
            "bench assumes.", ""]
    lines = []
    for configuration, row, line in stretch:
        if row.bench == "model" and row.quantity.startswith("ber"):
            for index, corner in enumerate(corners):
                noise = stated_noise(sheet, configuration, row, corner)
                if noise and line[3 + index]:
                    line[3 + index] += f" ({noise})"
        lines.append(line)
    out += [markdown_table(header, lines), ""]
    out += ["## Further rows of the sign-off", "",
            "The configuration adds these rows of its own to the specification's.", "",
            markdown_table(header, project), ""]

    # POWER
    out += ["## Power", ""] + power_section(sheet) + [""]

    # OPEN ITEMS
    out += ["## Open items", "",
            "Each row of the pending list is something not met or not built yet, with its reason.", ""]
    out += [markdown_table(["item", "reason"], [[f"`{key}`", reason] for key, reason in sheet.pending]), ""]
    lines = []
    for configuration in sheet.configurations:
        for run in sheet.runs.get(configuration.name, []):
            for row in configuration.rows:
                if row.name in run.faults:
                    reason = pending_of(sheet.pending, configuration, row)
                    lines.append([f"`{row.name}`", run.label, run.faults[row.name],
                                  "open" if reason is not None else "not on the pending list"])
    if lines:
        out += ["The sign-off's own words for each row that did not pass in its run:", "",
                markdown_table(["row", "run", "sign-off", "pending"], lines), ""]

    # PLOTS
    out += ["## Plots", ""] + plot_section(sheet)
    return "\n".join(out).rstrip() + "\n"


# PLOTS

def draw_plots(sheet, folder):
    folder.mkdir(parents=True, exist_ok=True)
    runs = [run for run in sheet.runs.get("madir", []) if {"lane", "model"} & set(run.benches())]
    if not runs:
        sheet.plot_notes.append("No run of the lane or model bench was read, so no front-end, eye, bathtub or "
                                "training plot is drawn.")
    for run in runs:
        for corner in run.configuration.corner_names():
            if run.ran("lane", corner):
                lane_plots(sheet, run, corner, folder)
            model_plots(sheet, run, corner, folder)
    for name, caption, target in OTHER_PLOTS:
        if (folder / name).is_file():
            sheet.plots.append((name, f"The {caption}, drawn by {target} and not from the runs above"))
        else:
            sheet.plot_notes.append(f"The {caption} is absent: `{target}` has not drawn {PLOTS}/{name}.")


def lane_plots(sheet, run, corner, folder):
    from madir import plots

    lane = run.point_folder("lane", corner)
    view = bench_view(run, "lane", [corner])
    made = f"{run.label}, {run.commit}"
    drawn = (
        ("pulse.npz", f"frontend_{corner}.png", plots.pulse_plot,
         f"Front-end pulse response and loss at the sampler input, {corner}, {view} ({made})",
         f"no pulse response at {corner}, so its front-end plot is absent"),
        ("eye.npz", f"eye_{corner}.png", plots.eye_plot,
         f"Eye at the data sampler input, h1 term removed, {corner}, {view} lane ({made})",
         f"no eye traces at {corner}, so its eye is absent"),
    )
    for data, name, draw, caption, missing in drawn:
        if (lane / data).is_file():
            draw(load_npz(lane / data), folder / name, textwrap.fill(caption, TITLE_WIDTH))
            sheet.plots.append((name, caption))
        else:
            sheet.plot_notes.append(f"The lane bench left {missing}.")


def model_plots(sheet, run, corner, folder):
    """Bathtub and training trace from the model bench's training, or the lane bench's where it ran alone."""
    from madir import model, plots

    benches = [bench for bench in ("model", "lane") if run.ran(bench, corner)]
    if not benches:
        return
    found = None
    for bench in benches:
        found = read_training(run.point_folder(bench, corner) / "training")
        if found is not None:
            break
    if found is None:
        sheet.plot_notes.append(f"The {' and '.join(benches)} bench left no training record at {corner}, so its "
                                f"bathtub and training trace are absent.")
        return
    parameters, result = found
    made = f"{bench} bench, {run.label}, {run.commit}"
    try:
        eye = model.statistical_eye(parameters, result["codes"])
    except model.ModelError as error:
        raise DatasheetError(f"the training record of the {made} at {corner}: {error}") from None
    name = f"bathtub_{corner}.png"
    caption = (f"Bathtub at the trained codes, {corner}, model with {1e3 * eye.noise_sigma:.2f} mV rms noise "
               f"and {1e12 * eye.jitter_sigma:.2g} ps rms jitter ({made})")
    plots.bathtub_plot(eye, parameters.ui, folder / name, textwrap.fill(caption, TITLE_WIDTH))
    sheet.plots.append((name, caption))
    name = f"training_{corner}.png"
    caption = f"Training of the RTL on the model, {corner} ({made})"
    try:
        plots.training_plot(result["trace"], folder / name, textwrap.fill(caption, TITLE_WIDTH))
    except (KeyError, TypeError, ValueError) as error:
        raise DatasheetError(f"the training trace of the {made} at {corner}: {error!r}") from None
    sheet.plots.append((name, caption))


def load_npz(path):
    import numpy as np

    try:
        with np.load(path) as data:
            return {key: data[key] for key in data.files}
    except (OSError, ValueError) as error:
        raise DatasheetError(f"{path}: {error}") from None


def read_training(folder):
    from madir import model

    parameters_path, result_path = folder / "parameters.json", folder / "training.json"
    if not parameters_path.is_file() or not result_path.is_file():
        return None
    try:
        parameters = model.Parameters.load(parameters_path)
        result = json.loads(result_path.read_text())
    except (model.ModelError, ValueError) as error:
        raise DatasheetError(f"{folder}: {error}") from None
    if "codes" not in result or "trace" not in result:
        raise DatasheetError(f"{result_path}: no codes or trace")
    return parameters, result


# COMMAND LINE

def parse_folders(items, option):
    found = {}
    for item in items:
        name, _, folder = item.partition("=")
        if name not in CONFIGURATIONS or not folder:
            raise DatasheetError(f"{option} takes CONFIGURATION=FOLDER with one of {', '.join(CONFIGURATIONS)}")
        found.setdefault(name, []).append(Path(folder))
    return found


def build(runs, sims, absent, out, plots_folder, root=ROOT, draw=True):
    configurations = []
    for name, path in CONFIGURATIONS.items():
        if name in absent and not (root / path).is_file():
            # A configuration not written yet still has its locked rows.
            configurations.append(load_configuration(name, f"signoff/{name}.limits.toml", root, locked=True))
        else:
            configurations.append(load_configuration(name, path, root))
    sheet = Sheet(configurations, {}, {name: "no run read" for name in absent}, read_pending(root / PENDING))
    for configuration in configurations:
        if configuration.name in absent:
            continue
        folders = [(folder, False) for folder in runs.get(configuration.name, [])]
        folders += [(folder, True) for folder in sims.get(configuration.name, [])]
        if not folders:
            folders = [(root / "build" / "signoff" / configuration.name, False)]
        sheet.runs[configuration.name] = [read_run(folder, configuration, sim, root) for folder, sim in folders]
    if draw:
        draw_plots(sheet, plots_folder)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(render(sheet))
    return sheet


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m madir.datasheet",
                                     description="Write the datasheet from the last sign-off run of each "
                                                 "configuration.")
    parser.add_argument("--run", action="append", default=[], metavar="CONFIGURATION=FOLDER",
                        help="a signoff run folder (default build/signoff/CONFIGURATION)")
    parser.add_argument("--sim", action="append", default=[], metavar="CONFIGURATION=FOLDER",
                        help="a signoff sim folder, for a trial; it has no report and is no sign-off")
    parser.add_argument("--absent", action="append", default=[], choices=list(CONFIGURATIONS),
                        help="a configuration with no run yet, said so in the datasheet")
    parser.add_argument("--out", default=str(ROOT / OUTPUT))
    parser.add_argument("--plots", default=str(ROOT / PLOTS))
    arguments = parser.parse_args(argv)
    try:
        build(parse_folders(arguments.run, "--run"), parse_folders(arguments.sim, "--sim"), arguments.absent,
              Path(arguments.out), Path(arguments.plots))
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
