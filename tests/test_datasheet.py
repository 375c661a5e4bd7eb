"""Known-answer tests of tools/datasheet.py on the small synthetic project in tests/cases/datasheet/:
three corners, a drawn reference, a met row, a missed row on the pending list, a row with no value,
a stretch row, a model row, a standby row of a longer run, and garbled or partial run outputs that
must stop the script."""
import importlib.util
import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "datasheet"
SCRIPT = ROOT / "tools" / "datasheet.py"
RUN = "`signoff run signoff/ldo.toml` at abc1234"

spec = importlib.util.spec_from_file_location("datasheet", SCRIPT)
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)



@pytest.fixture
def case(tmp_path):
    """The case's project, with each runs/NAME/ laid out as signoff leaves a run: build/NAME/report.json
    and build/NAME/spec/values.csv, table.md (build/ and spec/ are kept out of git, so the case stores
    them flat)."""
    root = tmp_path / "case"
    shutil.copytree(CASE, root, ignore=shutil.ignore_patterns("runs"))
    for run in (CASE / "runs").iterdir():
        for file in run.iterdir():
            target = root / "build" / run.name / ("" if file.name == "report.json" else "spec") / file.name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(file, target)
    return root


COLUMNS = ["row", "figure", "corners", "min", "typ", "max", "unit", "limit", "status", "netlist", "run"]


def write(build, root, extra=()):
    return datasheet.write(root, "abc1234", root / build, "signoff/ldo.toml", "signoff/pending",
                           "doc/datasheet_head.md", list(extra))


def tables(text):
    """{section title: {row: {column: cell}}} of the datasheet's two tables."""
    found, title = {}, None
    for line in text.splitlines():
        if line.startswith("## "):
            title = line[3:]
            found[title] = {}
        elif title and line.startswith("| ") and not line.startswith("| row |"):
            cells = [cell.strip() for cell in line.strip("|").split(" | ")]
            assert len(cells) == len(COLUMNS), line
            found[title][cells[0]] = dict(zip(COLUMNS, cells))
    return found


def locked_and_project(text):
    found = tables(text)
    assert list(found) == ["Rows of the specification (locked, signoff/case.limits.toml)",
                           "Rows of the project (signoff/ldo.toml)"]
    return found[list(found)[0]], found[list(found)[1]]


def test_head_comes_first_and_every_row_has_a_line(case):
    text = write("build/run", case)
    assert text.startswith("# Known-answer head\n\nThe hand-written part.\n")
    locked, project = locked_and_project(text)
    assert list(locked) == ["function", "iq", "phase_margin", "psr_1k"]
    assert list(project) == ["vref_rdy", "release_peak", "vref_sigma", "model_fit"]
    assert all(row["run"] == RUN for row in [*locked.values(), *project.values()])


def test_met_row(case):
    locked, _ = locked_and_project(write("build/run", case))
    row = locked["function"]
    assert (row["min"], row["typ"], row["max"], row["unit"]) == ("1.1682", "1.1976", "1.2376", "V")
    assert row["limit"] == "1.08 to 1.32 V"
    assert row["status"] == "met"
    assert row["corners"] == "tt, ss_cold, ff_hot"
    assert row["netlist"] == "extracted ldo_vref; schematic ldo_ota, ldo_pass"
    assert locked["iq"]["status"] == "met" and locked["iq"]["limit"] == "<= 3 uA"


def test_missed_pending_row_stands_as_not_met_with_its_figure_and_reason(case):
    _, project = locked_and_project(write("build/run", case))
    row = project["vref_rdy"]
    assert (row["min"], row["typ"], row["max"], row["unit"]) == ("43.2", "-", "43.2", "us")
    assert row["status"] == "not met (pending: 43.2 us at ss_cold: the bias cell takes 14 us to start there)"
    assert row["netlist"] == "extracted ldo_vref"
    assert row["limit"] == "<= 30 us"


def test_missed_row_not_pending(case):
    _, project = locked_and_project(write("build/run", case))
    row = project["release_peak"]
    assert (row["min"], row["typ"], row["max"]) == ("1.2471", "1.3264", "1.3264")
    assert row["status"] == "not met"
    assert row["netlist"] == "schematic"


def test_row_with_no_value(case):
    locked, _ = locked_and_project(write("build/run", case))
    row = locked["phase_margin"]
    assert (row["min"], row["typ"], row["max"]) == ("no value",) * 3
    assert row["status"] == ("not met: no value (bench loop: the operating point fell back to a transient op"
                             " at ff_hot iload=0)")
    assert row["corners"] == "tt, ss_cold, ff_hot; iload 0/0.0001"


def test_stretch_model_and_seed_rows(case):
    locked, project = locked_and_project(write("build/run", case))
    assert locked["psr_1k"]["status"] == "met (stretch, not binding)"
    assert (locked["psr_1k"]["min"], locked["psr_1k"]["typ"]) == ("38.2", "44.5")
    assert project["model_fit"]["netlist"] == "model"
    assert project["vref_sigma"]["corners"] == "tt; 3 seeds (sigma)"
    assert project["vref_sigma"]["typ"] == "0.0065"


def test_standby_rows_of_a_longer_run_join_the_project_table(case):
    _, project = locked_and_project(write("build/run", case, extra=["signoff/sweeps.toml=build/sweep"]))
    row = project["wakeup_standby"]
    assert (row["min"], row["typ"], row["max"], row["status"]) == ("55.3", "58.1", "58.1", "met")
    assert row["corners"].endswith("(values at tt)")
    assert row["run"] == "`signoff sim signoff/sweeps.toml` at abc1234"
    row = project["standby_current"]
    assert (row["min"], row["typ"], row["max"], row["unit"]) == ("212.5", "212.5", "612", "nA")
    assert row["status"] == "not met"
    assert row["netlist"] == "extracted ldo_vref"  # its bench is the longer run's own
    assert "startup_slow" not in project  # no value in that run: not present, so not shown
    assert "function" not in project  # a row of the sign-off run stays the sign-off run's


def test_figures_from_the_report_alone_when_there_is_no_values_table(case):
    locked, project = locked_and_project(write("build/novalues", case))
    assert (locked["function"]["min"], locked["function"]["typ"], locked["function"]["max"]) == ("1.1682", "-", "1.2376")
    assert locked["function"]["status"] == "met"
    assert project["vref_rdy"]["status"].startswith("not met (pending: ")
    assert locked["phase_margin"]["status"].startswith("not met: no value")


@pytest.mark.parametrize("build, words", [
    ("build/garbled_report", "is not JSON"),
    ("build/garbled_values", "'2.2x5' is not a number"),
    ("build/partial", "holds no spec check (the run left out spec, faults)"),
    ("build/absent", "report.json is missing"),
])
def test_garbled_or_partial_outputs_fail(case, build, words):
    with pytest.raises(datasheet.Unreadable, match=words.replace("(", r"\(").replace(")", r"\)")):
        write(build, case)


@pytest.mark.parametrize("old, new, words", [
    ("iq,tt,2.25,uA", "iq,tt,2.35,uA", "report.json's worst 2.25 is not values.csv's 2.35"),
    ("iq,tt,2.25,uA", "iq,tt,2.25,nA", "unit 'nA', but row iq has 'uA'"),
    ("iq,tt,2.25,uA", "iq,typ,2.25,uA", "names no corner"),
    ("iq,tt,2.25,uA", "iq_x,tt,2.25,uA", "row 'iq_x' is not in the configuration"),
    ("row,where,value,unit,netlist", "row,where,value,unit", "the header is"),
    ("vref_rdy,ss_cold,43.2,,configured", "vref_rdy,ss_cold,43.2,,schematic", "values.csv says schematic for row vref_rdy"),
    ("iq,tt,2.25,uA,schematic\n", "", "report.json gives a value, but values.csv has none"),
])
def test_inputs_that_disagree_fail(case, old, new, words):
    root = case
    values = root / "build" / "run" / "spec" / "values.csv"
    text = values.read_text()
    assert old in text
    values.write_text(text.replace(old, new, 1))
    with pytest.raises(datasheet.Unreadable, match=words.replace("(", r"\(")):
        write("build/run", case)


def test_a_pass_whose_value_misses_its_limit_fails(case):
    root = case
    report = root / "build" / "run" / "report.json"
    run = json.loads(report.read_text())
    for item in run["checks"]["spec"]["items"]:
        if item["name"] == "release_peak":
            item["status"] = "pass"
    report.write_text(json.dumps(run))
    with pytest.raises(datasheet.Unreadable, match="passes it, but its worst value misses the limit"):
        write("build/run", case)


def test_table_md_that_disagrees_fails(case):
    root = case
    table = root / "build" / "run" / "spec" / "table.md"
    table.write_text(table.read_text().replace("| 2.25 | 2.25 | met on the schematic |", "| 2.25 | 2.25 | missed |"))
    with pytest.raises(datasheet.Unreadable, match="table.md says 'missed'"):
        write("build/run", case)


def test_command_line_writes_to_stdout_and_exits_non_zero_on_a_garbled_file(case):
    good = subprocess.run([sys.executable, str(SCRIPT), "--commit", "abc1234", "--build", "build/run",
                           "--root", str(case)], capture_output=True, text=True)
    assert good.returncode == 0, good.stderr
    assert tables(good.stdout)
    bad = subprocess.run([sys.executable, str(SCRIPT), "--commit", "abc1234", "--build", "build/garbled_report",
                          "--root", str(case)], capture_output=True, text=True)
    assert bad.returncode != 0 and "is not JSON" in bad.stderr and not bad.stdout
