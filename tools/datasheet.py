#!/usr/bin/env python3
"""Writes the macro's datasheet from one sign-off run: the hand-written head, then a table of every
locked row of the specification and one of every row of the project.

Usage: python3 tools/datasheet.py --commit HASH --build build/signoff/ldo > doc/datasheet.md

Reads, from the project's root (--root):
- BUILD/report.json, the verdict of `signoff run signoff/ldo.toml`: its checks.spec.items judge each
  binding row (name, status, text); stretch rows stand in its notes;
- BUILD/spec/values.csv and BUILD/spec/table.md, if present: every value of every row, and where;
- the rows: the locked ones in the file that signoff/ldo.toml includes, the project's own in
  signoff/ldo.toml itself, and the benches and drawn cells there, which name each figure's netlist;
- signoff/pending: a row named there stands as not met, with its figure and the reason given;
- doc/datasheet_head.md, printed first.
--extra TOML=FOLDER adds the rows that only TOML defines (a configuration that includes the sign-off's,
such as the sweeps') with the values of `signoff sim` in FOLDER/spec/values.csv: the wake and the
current in standby have no row in the sign-off run.

A file that is missing where it is needed, or that this script can't read as the format it knows,
stops it with an error: no row is ever skipped or guessed.
"""
import argparse
import csv
import fnmatch
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

RUN = "signoff run signoff/ldo.toml"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
ITEM_STATUSES = ("pass", "fail", "error")
NETLIST_WORDS = ("schematic", "configured", "layout")
# A judged row's text in report.json: signoff's Result.__str__ when the row has values.
RESULT_TEXT = re.compile(
    r"(?P<value>[-+]?(?:\d+\.?\d*(?:e[-+]?\d+)?|inf|nan))(?: (?P<unit>\S+))?"
    r" \((?P<limits>(?:at (?:least|most) [^)]*)|no limit)\) at (?P<where>.+?)"
    r"(?:; (?P<count>\d+) values from (?P<lo>\S+) to (?P<hi>[^,\s]+)(?:, (?P<outside>\d+) outside)?)?",
    re.I)
# Units of figures whose row names none, from the figure's suffix (the benches name figures so).
SUFFIX_UNITS = {"v": "V", "mv": "mV", "us": "us", "ms": "ms", "ns": "ns", "pct": "%", "ua": "uA",
                "na": "nA", "hz": "Hz", "khz": "kHz", "db": "dB", "deg": "deg"}


class Unreadable(Exception):
    """An input is missing or not in a format this script knows."""


@dataclass
class Row:
    name: str
    figure: str
    locked: bool
    min: float = None
    max: float = None
    unit: str = ""
    about: str = ""
    stretch: bool = False
    corners: list = field(default_factory=list)
    samples: int = 0
    statistic: str = "worst"
    at: dict = field(default_factory=dict)
    run: str = RUN
    values: list = field(default_factory=list)  # (value, corner, where)
    netlist: str = ""
    status: str = ""

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]

    @property
    def shown_unit(self):
        return self.unit or SUFFIX_UNITS.get(self.figure.rpartition("_")[2].lower(), "")

    def margin(self, value):
        return min([sign * (value - bar) for sign, bar in ((1, self.min), (-1, self.max)) if bar is not None],
                   default=0)

    def within(self, value):
        return self.margin(value) >= 0


def fail(text):
    raise Unreadable(text)


def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        fail(f"{what}: {text!r} is not a number")
    if math.isnan(value):
        fail(f"{what}: the value is NaN")
    return value


def read_toml(path):
    if not path.is_file():
        fail(f"{path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        fail(f"{path} is not TOML: {error}")


def configuration(root, path):
    """(own table, the tables it includes, in order): signoff's include chain."""
    own = read_toml(root / path)
    included = []
    names = own.get("include", [])
    for name in [names] if isinstance(names, str) else names:
        first, rest = configuration(root, name)
        included += rest + [(name, first)]
    return own, included


def rows_of(table, locked, source):
    rows = []
    for entry in table.get("spec", []):
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str) or not isinstance(entry.get("figure", ""), str):
            fail(f"{source}: a [[spec]] entry without a name or figure: {entry!r}")
        row = Row(entry["name"], entry.get("figure", ""), locked,
                  *(entry.get(key) for key in ("min", "max")),
                  entry.get("unit", ""), entry.get("about", ""), bool(entry.get("stretch", False)),
                  list(entry.get("corners", [])), int(entry.get("samples", 0)), entry.get("statistic", "worst"),
                  dict(entry.get("at", {})))
        if row.min is None and row.max is None and not row.stretch:
            fail(f"{source}: row {row.name} has neither min nor max")
        rows.append(row)
    return rows


def pending_rows(root, path, name):
    """{row: reason} for the keys NAME:spec:ROW of the pending file (NAME and ROW may hold *)."""
    file = root / path
    if not file.is_file():
        fail(f"{file} is missing")
    found = []
    for number_, line in enumerate(file.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        parts = key.split(":")
        if len(parts) < 2 or not reason.strip():
            fail(f"{file}:{number_}: not 'KEY  reason': {line!r}")
        if len(parts) >= 3 and parts[1] == "spec" and fnmatch.fnmatch(name, parts[0]):
            found.append((":".join(parts[2:]), reason.strip()))
    return found


def pending_reason(pending, row):
    reasons = [reason for pattern, reason in pending
               if fnmatch.fnmatch(row, pattern) or fnmatch.fnmatch(row, pattern.split("/")[0])]
    return "; ".join(reasons)


# ---- Netlists: the cells each bench holds, and which of them are drawn ------------------------------

def instances(text):
    """Model names of the subcircuit instances in a SPICE text, by subcircuit ('' for the top level)."""
    lines, found, inside = [], {"": []}, ""
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1:
            inside = words[1].lower()
            found.setdefault(inside, [])
        elif head == ".ends":
            inside = ""
        elif head.startswith("x"):
            names = [word for word in words[1:] if "=" not in word]
            if names:
                found[inside].append(names[-1].lower())
    return found


def held_cells(root, config, bench):
    cells = [name.lower() for name in config.get("library", {}).get("cells", [])]
    entries = {entry.get("name"): entry for entry in config.get("bench", [])}
    if bench not in entries:
        fail(f"signoff/ldo.toml has no [[bench]] {bench!r}")
    entry = entries[bench]
    if "cell" in entry:
        given = entry["cell"]
        return [name.lower() for name in ([given] if isinstance(given, str) else given)]
    if "deck" not in entry:
        fail(f"bench {bench} has neither deck nor cell")
    deck = root / entry["deck"]
    if not deck.is_file():
        fail(f"the deck {deck} of bench {bench} is missing")
    pattern = config.get("library", {}).get("schematic", "ip/{cell}.spice")
    defined = {}
    for file in sorted((root / pattern).parent.glob("*" + Path(pattern).suffix)):
        defined.update({name: names for name, names in instances(file.read_text()).items() if name})
    reached, todo = [], list(instances(deck.read_text())[""])
    while todo:
        name = todo.pop(0)
        if name in reached:
            continue
        reached.append(name)
        if name not in cells:
            todo += defined.get(name, [])
    return [name for name in cells if name in reached]


def netlist_of(root, config, row, words):
    """The netlist a row's figures came from, checked against what signoff wrote for it."""
    if row.bench == "model":
        return "model"
    drawn = [entry["name"].lower() for entry in config.get("cell", []) if "layout" in entry]
    held = held_cells(root, config, row.bench)
    extracted = [name for name in held if name in drawn]
    plain = [name for name in held if name not in drawn]
    for word in words:
        if word == "schematic" and not plain or word in ("configured", "layout") and plain:
            fail(f"values.csv says {word} for row {row.name}, but bench {row.bench} holds "
                 f"drawn {extracted or 'none'} and not drawn {plain or 'none'}")
    if not extracted:
        return "schematic"
    return "extracted " + ", ".join(extracted) + ("; schematic " + ", ".join(plain) if plain else "")


# ---- The run's outputs -----------------------------------------------------------------------------

def read_values(path, rows, corners):
    """{row: [(value, corner, where, netlist)]} from a values.csv; every line must name a known row."""
    by_name = {row.name: row for row in rows}
    found = {}
    with path.open(newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header != VALUES_HEADER:
            fail(f"{path}: the header is {header!r}, not {VALUES_HEADER!r}")
        for line, cells in enumerate(reader, 2):
            if len(cells) != len(VALUES_HEADER):
                fail(f"{path}:{line}: {len(cells)} fields, not {len(VALUES_HEADER)}")
            name, where, value, unit, netlist = cells
            if name not in by_name:
                fail(f"{path}:{line}: row {name!r} is not in the configuration")
            corner = re.match(r"[\w+-]*", where).group()
            if corner not in corners:
                fail(f"{path}:{line}: {where!r} names no corner of {', '.join(corners)}")
            if unit != by_name[name].unit:
                fail(f"{path}:{line}: unit {unit!r}, but row {name} has {by_name[name].unit!r}")
            if netlist not in NETLIST_WORDS:
                fail(f"{path}:{line}: netlist {netlist!r} is none of {', '.join(NETLIST_WORDS)}")
            found.setdefault(name, []).append((number(value, f"{path}:{line}"), corner, where, netlist))
    return found


def read_report(path):
    """(items by name, stretch notes by row) of the spec check of a whole run's report.json."""
    if not path.is_file():
        fail(f"{path} is missing: no sign-off run to write from")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        fail(f"{path} is not JSON: {error}")
    checks = report.get("checks") if isinstance(report, dict) else None
    if not isinstance(checks, dict):
        fail(f"{path} has no table of checks")
    spec = checks.get("spec")
    if not isinstance(spec, dict):
        left = report.get("not_run", [])
        fail(f"{path} holds no spec check" + (f" (the run left out {', '.join(map(str, left))})" if left else ""))
    items, notes = spec.get("items"), spec.get("notes", [])
    if not isinstance(items, list) or not isinstance(notes, list):
        fail(f"{path}: checks.spec has no list of items or notes")
    found = {}
    for item in items:
        if not isinstance(item, dict) or not all(isinstance(item.get(key), str) for key in ("name", "status", "text")):
            fail(f"{path}: a spec item without name, status and text: {item!r}")
        if item["status"] not in ITEM_STATUSES:
            fail(f"{path}: item {item['name']} has status {item['status']!r}")
        found[item["name"]] = item
    stretch = {}
    for note in notes:
        if not isinstance(note, str):
            fail(f"{path}: a spec note that is not text: {note!r}")
        if hit := re.fullmatch(r"stretch row (\S+), ([^:]+): (.*)", note, re.S):
            stretch[hit[1]] = {"name": hit[1], "status": "note", "text": hit[3]}
    return found, stretch


def read_table(path, rows):
    """Status words of table.md by row (its first cell is the row's about, or its name)."""
    lines = path.read_text().splitlines()
    if len(lines) < 2 or lines[0] != TABLE_HEADER or lines[1] != "|---" * 8 + "|":
        fail(f"{path}: not signoff's table of rows (header {lines[:1]!r})")
    keys = {}
    for row in rows:
        keys.setdefault(row.about or row.name, []).append(row.name)
    found = {}
    for number_, line in enumerate(lines[2:], 3):
        cells = [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line)[1:-1]]
        if len(cells) != 8 or not line.startswith("|"):
            fail(f"{path}:{number_}: not a row of 8 cells")
        names = keys.get(cells[0])
        if not names:
            fail(f"{path}:{number_}: {cells[0][:60]!r} is no row of the configuration")
        found[names.pop(0)] = cells[7]
    return found


def parse_text(text):
    hit = RESULT_TEXT.fullmatch(text.strip())
    return hit and {"value": float(hit["value"]), "where": hit["where"],
                    "lo": float(hit["lo"] or hit["value"]), "hi": float(hit["hi"] or hit["value"])}


def judge(root, config, rows, items, stretch, values, tables, pending):
    """Fill each row's values, netlist and status; stop on any disagreement between the inputs."""
    names = {row.name for row in rows}
    if strays := [name for name in items if name != "corners" and name.split("/")[0] not in names]:
        fail(f"report.json judges rows that the configuration does not have: {', '.join(strays)}")
    for row in rows:
        judged = stretch.get(row.name) if row.stretch else items.get(row.name)
        own = [item for name, item in items.items() if name.startswith(row.name + "/")]
        if judged is None and not own:
            fail(f"report.json judges no row {row.name}: the run is not of this configuration")
        texts = [item for item in [judged, *own] if item]
        figures = [parse_text(item["text"]) for item in texts]
        figure = next((one for one in figures if one), None)
        found = values.get(row.name) if values is not None else None
        if values is not None and figure and not found:
            fail(f"row {row.name}: report.json gives a value, but values.csv has none")
        if found and not figure and judged and judged["status"] == "pass":
            fail(f"row {row.name}: report.json passes it with a text that is no figure: {judged['text']!r}")
        if values is None and not figure and judged and judged["status"] == "pass":
            fail(f"row {row.name}: report.json passes it with a text that is no figure, and there is no values.csv")
        if found:
            worst = min(found, key=lambda one: row.margin(one[0]))
            if figure and not math.isclose(worst[0], figure["value"], rel_tol=2e-6, abs_tol=1e-12):
                fail(f"row {row.name}: report.json's worst {figure['value']} is not values.csv's {worst[0]}")
            row.values = [(value, corner, where) for value, corner, where, _ in found]
        elif figure:
            corner = re.match(r"[\w+-]*", figure["where"]).group()
            row.values = [(figure["lo"], "", ""), (figure["hi"], "", ""), (figure["value"], corner, figure["where"])]
        row.netlist = netlist_of(root, config, row, {one[3] for one in found or []})
        if found:
            within = all(row.within(value) for value, _, _ in row.values)
        else:
            within = bool(figure) and row.within(figure["value"])
        if not row.stretch and judged and judged["status"] == "pass" and not within:
            fail(f"row {row.name}: report.json passes it, but its worst value misses the limit")
        if row.name in tables:
            word = "not measured" if not row.values else "met" if within or row.min is None and row.max is None else "missed"
            if not tables[row.name].startswith(word) and not (word == "met" and tables[row.name].startswith("measured")):
                fail(f"row {row.name}: table.md says {tables[row.name]!r}, the values say {word}")
        reason = pending_reason(pending, row.name)
        fault = "" if row.values else next((item["text"] for item in texts if item["text"]), "no value")
        if not row.values:
            row.status = f"not met: no value ({fault})"
        elif row.stretch:
            row.status = ("met" if within else "missed") + " (stretch, not binding)"
        elif judged and judged["status"] == "pass" and not reason:
            row.status = "met"
        else:
            why = judged["text"] if judged and judged["status"] != "pass" and within else ""
            row.status = "not met" + (f" ({why})" if why and not reason else "")
        if reason:
            row.status = ("not met" if row.values else row.status) + f" (pending: {reason})"


def judge_extra(root, config, rows, values, pending):
    """Rows of a `signoff sim` (no report): judged from their values against their limits alone."""
    for row in rows:
        found = values.get(row.name, [])
        row.values = [(value, corner, where) for value, corner, where, _ in found]
        row.netlist = netlist_of(root, config, row, {one[3] for one in found})
        within = bool(found) and all(row.within(value) for value, _, _ in row.values)
        row.status = "not met: no value" if not found else "met" if within else "not met"
        if reason := pending_reason(pending, row.name):
            row.status += f" (pending: {reason})"


# ---- The tables -------------------------------------------------------------------------------------

def show(value):
    return f"{value:.5g}"


def cell(text):
    return str(text).replace("|", r"\|").replace("\n", " ")


def limit_of(row):
    unit = f" {row.shown_unit}" if row.shown_unit else ""
    if row.min is not None and row.max is not None:
        return f"{show(row.min)} to {show(row.max)}{unit}"
    if row.min is not None:
        return f">= {show(row.min)}{unit}"
    if row.max is not None:
        return f"<= {show(row.max)}{unit}"
    return "none"


def where_of(row, corners):
    names = row.corners or ([corners[0]] if row.samples else corners)
    words = ", ".join(names)
    if row.samples:
        words += f"; {row.samples} seeds" + (f" ({row.statistic})" if row.statistic != "worst" else "")
    if row.at:
        words += "; " + ", ".join(f"{name} {'/'.join(map(str, value if isinstance(value, list) else [value]))}"
                                  for name, value in row.at.items())
    return words


def corners_of(row, corners):
    """The row's corners, and where its values were read when that is fewer."""
    names = row.corners or ([corners[0]] if row.samples else corners)
    read = [name for name in names if any(corner == name for _, corner, _ in row.values)]
    given = {corner for _, corner, _ in row.values}
    if row.values and "" not in given and read != names:
        return f" (values at {', '.join(read) or 'none of them'})"
    return ""


def min_typ_max(row):
    numbers = [value for value, _, _ in row.values]
    if not numbers:
        return "no value", "no value", "no value"
    typical = [value for value, corner, _ in row.values if corner == "tt"]
    typ = show(min(typical, key=row.margin)) if typical else "-"
    return show(min(numbers)), typ, show(max(numbers))


def table(rows, corners, commit):
    lines = ["| row | figure | corners | min | typ | max | unit | limit | status | netlist | run |",
             "|---" * 11 + "|"]
    for row in rows:
        low, typ, high = min_typ_max(row)
        lines.append("| " + " | ".join(cell(one) for one in (
            row.name, row.about or row.figure, where_of(row, corners) + corners_of(row, corners), low, typ, high, row.shown_unit,
            limit_of(row), row.status, row.netlist, f"`{row.run}` at {commit}")) + " |")
    return lines


def write(root, commit, build, config_path, pending_path, head_path, extras):
    config, included = configuration(root, config_path)
    locked = [row for name, table_ in included for row in rows_of(table_, True, name)]
    project = rows_of(config, False, config_path)
    rows = locked + project
    corners = [corner["name"] for _, table_ in included for corner in table_.get("corner", [])] + \
              [corner["name"] for corner in config.get("corner", [])]
    if not corners:
        fail(f"{config_path} and its includes define no [[corner]]")
    if len({row.name for row in rows}) != len(rows):
        fail(f"{config_path}: two rows share a name")
    name = config.get("name", Path(config_path).stem)
    pending = pending_rows(root, pending_path, name)
    items, stretch = read_report(build / "report.json")
    values_path, table_path = build / "spec" / "values.csv", build / "spec" / "table.md"
    values = read_values(values_path, rows, corners) if values_path.is_file() else None
    tables = read_table(table_path, rows) if table_path.is_file() else {}
    judge(root, config, rows, items, stretch, values, tables, pending)
    for extra in extras:
        toml, _, folder = extra.partition("=")
        if not folder:
            fail(f"--extra takes TOML=FOLDER, not {extra!r}")
        own, more = configuration(root, toml)
        extra_rows = [row for row in rows_of(own, False, toml) if row.name not in {one.name for one in rows}]
        path = (Path(folder) if Path(folder).is_absolute() else root / folder) / "spec" / "values.csv"
        if not path.is_file():
            fail(f"{path} is missing: that run made no table")
        found = read_values(path, extra_rows + [row for _, t in more for row in rows_of(t, False, toml)], corners)
        chosen = [row for row in extra_rows if row.name in found]
        for row in chosen:
            row.run = f"signoff sim {toml}"
        benches = config.get("bench", []) + own.get("bench", [])
        judge_extra(root, config | {"bench": benches}, chosen, found, pending)
        project += chosen
    head = root / head_path
    if not head.is_file():
        fail(f"{head} is missing")
    out = [head.read_text().rstrip("\n"), "",
           f"## Rows of the specification (locked, {', '.join(name for name, _ in included)})", "",
           *table(locked, corners, commit), "",
           f"## Rows of the project ({config_path})", "",
           *table(project, corners, commit), ""]
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--commit", required=True, help="the commit that the run was made at")
    parser.add_argument("--build", required=True, help="the run's folder, build/signoff/ldo")
    parser.add_argument("--root", default=".", help="the project's root")
    parser.add_argument("--config", default="signoff/ldo.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--head", default="doc/datasheet_head.md")
    parser.add_argument("--extra", action="append", default=[], metavar="TOML=FOLDER")
    args = parser.parse_args(argv)
    root = Path(args.root)
    build = Path(args.build)
    try:
        text = write(root, args.commit, build if build.is_absolute() else root / build, args.config,
                     args.pending, args.head, args.extra)
    except Unreadable as error:
        sys.exit(f"datasheet: {error}")
    sys.stdout.write(text)


if __name__ == "__main__":
    main()
