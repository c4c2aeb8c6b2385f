# ---------------------------------------------------------------
# test_datasheet.py : datasheet page from Liberty and the kit bench
# ---------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parent.parent
CASES   = ROOT / "tests" / "cases" / "datasheet"
CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
LIBS    = [ROOT / f"build/lib/{corner}/umpirecells__{corner}.lib" for corner in CORNERS]
LEF     = ROOT / "lef" / "ump_c2_1.lef"
CDL     = ROOT / "cdl" / "ump_c2_1.cdl"
BENCH   = ROOT / "benches" / "kit_compare.sp"
KIT     = CASES / "kit_small.lib"
SMALL   = ROOT / "tests" / "cases" / "liberty" / "c2_small.lib"

sys.path.insert(0, str(ROOT))
from umpirecells import datasheet, libread
from umpirecells.datasheet import DatasheetError

import datasheet_steps as steps
from datasheet_steps import printed_numbers, variant


def write(tmp_path, compare=CASES / "compare.csv", libs=LIBS, lef=LEF, cdl=CDL, bench=BENCH, kit=KIT):
    return steps.write(tmp_path, "ump_c2_1", libs, compare, lef, cdl, bench, kit)


@pytest.fixture(autouse=True)
def built():
    missing = [str(path) for path in LIBS if not path.is_file()]
    assert not missing, f"no Liberty {missing}, run make lib"


# ---------------------------------------------------------------
# page
# ---------------------------------------------------------------

def test_page(tmp_path):
    result, out = write(tmp_path)
    text = out.read_text()

    assert result.returncode == 0, result.stderr
    assert text.startswith("# ump_c2_1 : Two-input Muller C-element")
    assert "run datasheet@test" in text
    assert "| Area (um2) | all | 8.758 | 10.010 | 0.88 |" in text
    assert "| A to Y rise (ps) | ss_100C_1v60 | 450.0 | 400.0 | 1.12 |" in text
    assert "| Energy per transition (fJ) | tt_025C_1v80 | 36.0 | 40.0 | 0.90 |" in text
    assert ("It holds 12 transistors: 6 nfet_01v8 with W = 0.60 um and 6 pfet_01v8_hvt with W = 0.64 um, "
            "all with L = 0.15 um.") in text
    assert "at 122.3 ps input slew and 13 fF load with B as the enabling input" in text
    assert "7 sites wide (3.22 by 2.72 um, 8.758 um2)" in text


def test_delays_in_picoseconds(tmp_path):
    result, out = write(tmp_path)
    row = next(line for line in out.read_text().splitlines() if line.startswith("| A to Y | B | rise |"))
    tt_delay = float(row.split("|")[4])

    # the C-element's A to Y rise at 8.9 fF lies in the hundreds of ps
    assert 100 < tt_delay < 1000


@pytest.mark.parametrize("name, message", [
    ("garbled.csv", "unreadable row"),
    ("short.csv",   "no ('kit_energy_fj', 'ss_100C_1v60')"),
    ("absent.csv",  "no kit comparison"),
])
def test_bad_comparison_fails(tmp_path, name, message):
    result, out = write(tmp_path, CASES / name)

    assert result.returncode == 1
    assert message in result.stderr
    assert not out.exists()
    assert not (tmp_path / "ump_c2_1.figures").exists()


def test_small_library_reads(tmp_path):
    result, out = write(tmp_path, libs=[SMALL, SMALL])

    assert result.returncode == 0, result.stderr
    assert "spans the 1 stable states" in out.read_text()


def test_missing_arc_fails(tmp_path):
    broken = variant(tmp_path, SMALL, 'when : "!A";', 'when : "!A&B";')
    result, out = write(tmp_path, libs=[broken, broken])

    assert result.returncode == 1
    assert "!A" in result.stderr
    assert not out.exists()


def test_missing_library_fails(tmp_path):
    result, out = write(tmp_path, libs=[tmp_path / "none.lib"] * 2)

    assert result.returncode == 1
    assert "no Liberty" in result.stderr


def test_missing_description(tmp_path):
    with pytest.raises(DatasheetError, match="no description"):
        datasheet.description(tmp_path / "description.md")


@pytest.mark.parametrize("old, new, message", [
    ("slew_upper_threshold_pct_fall : 80.0;", "slew_upper_threshold_pct_fall : 70.0;", "slew_upper thresholds differ"),
    ("input_threshold_pct_rise : 50.0;",      "",                                       "no input_threshold_pct_rise"),
])
def test_bad_thresholds_fail(tmp_path, old, new, message):
    broken = variant(tmp_path, SMALL, old, new)
    result, out = write(tmp_path, libs=[SMALL, broken])

    assert result.returncode == 1
    assert message in result.stderr


@pytest.mark.parametrize("first, second", [("0.0030", "0.0026"), ("0.0026", "0.0030")])
def test_leakage_least_and_greatest_in_either_order(tmp_path, first, second):
    two = variant(tmp_path, SMALL, '            when : "!A&!B&!Y";\n            value : 0.0026;\n',
                  f'            when : "!A&!B&!Y";\n            value : {first};\n        }}\n'
                  f'        leakage_power () {{\n            when : "A&B&Y";\n            value : {second};\n')
    result, out = write(tmp_path, libs=[two, two])

    assert result.returncode == 0, result.stderr
    assert "| tt_025C_1v80 | 2.60 | 3.30 | 3.00 |" in out.read_text()


def test_leakage_states_differing_between_corners_fail(tmp_path):
    more = variant(tmp_path, SMALL, "        leakage_power () {\n",
                   "        leakage_power () {\n            when : \"A&B&Y\";\n            value : 0.0030;\n"
                   "        }\n        leakage_power () {\n")
    result, out = write(tmp_path, libs=[SMALL, more])

    assert result.returncode == 1
    assert "1 and 2 leakage states" in result.stderr


# ---------------------------------------------------------------
# layout
# ---------------------------------------------------------------

def test_lef_size_of_the_named_macro():
    assert datasheet.lef_size(CASES / "two_macros.lef", "ump_c2_1") == (3.22, 2.72)
    assert datasheet.lef_size(CASES / "two_macros.lef", "ump_other_1") == (1.38, 2.72)
    assert datasheet.lef_size(LEF, "ump_c2_1") == (3.22, 2.72)


@pytest.mark.parametrize("old, new, message", [
    ("MACRO ump_c2_1\n",           "MACRO ump_c2_2\n",                  "0 MACRO ump_c2_1"),
    ("SIZE 3.220 BY 2.720 ;",      "SIZE 3.220 2.720 ;",                "cannot read 'SIZE 3.220 2.720 ;'"),
    ("SIZE 3.220 BY 2.720 ;",      "SIZE wide BY 2.720 ;",              "cannot read"),
    ("SIZE 3.220 BY 2.720 ;",      "",                                  "0 SIZE lines"),
    ("SIZE 3.220 BY 2.720 ;",      "SIZE 0.000 BY 2.720 ;",             "not positive"),
    ("END ump_c2_1\n",             "",                                  "no END ump_c2_1"),
    ("END ump_other_1\n",          "END ump_other_1\nMACRO ump_c2_1\nEND ump_c2_1\n", "2 MACRO ump_c2_1"),
])
def test_bad_lef_fails(tmp_path, old, new, message):
    broken = variant(tmp_path, CASES / "two_macros.lef", old, new)

    with pytest.raises(DatasheetError, match=re.escape(message)):
        datasheet.lef_size(broken, "ump_c2_1")


def test_missing_lef_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no LEF"):
        datasheet.lef_size(tmp_path / "none.lef", "ump_c2_1")


# 3.22 um is exactly 7 sites and 2.72 um one row; 5 nm more is neither
@pytest.mark.parametrize("size, message", [
    ("SIZE 3.220 BY 2.720 ;", None),
    ("SIZE 3.225 BY 2.720 ;", "not a whole number of 0.46 um sites"),
    ("SIZE 3.215 BY 2.720 ;", "not a whole number of 0.46 um sites"),
    ("SIZE 3.220 BY 2.725 ;", "not one 2.72 um row"),
    ("SIZE 3.220 BY 2.715 ;", "not one 2.72 um row"),
])
def test_layout_on_whole_sites(tmp_path, size, message):
    lef = variant(tmp_path, CASES / "two_macros.lef", "SIZE 3.220 BY 2.720 ;", size)
    result, out = write(tmp_path, lef=lef)

    if message is None:
        assert result.returncode == 0, result.stderr
    else:
        assert result.returncode == 1
        assert message in result.stderr


# ---------------------------------------------------------------
# devices
# ---------------------------------------------------------------

def test_devices_of_committed_cdl():
    devices = datasheet.cdl_devices(CDL, "ump_c2_1")

    assert sorted(set(devices)) == [("nfet_01v8", 0.6, 0.15), ("pfet_01v8_hvt", 0.64, 0.15)]
    assert [model for model, _, _ in devices].count("nfet_01v8") == 6
    assert len(devices) == 12


def test_devices_of_mixed_sizes():
    devices  = datasheet.cdl_devices(CASES / "cells.cdl", "ump_c2_1")
    sentence = datasheet.device_sentence(devices, datasheet.Figures())

    assert sentence == ("It holds 4 transistors: 3 nfet_01v8 with W = 0.42, 0.60 or 0.605 um and "
                        "1 pfet_01v8_hvt with W = 0.64 um, with L = 0.15 or 0.18 um.")


@pytest.mark.parametrize("old, new, message", [
    (".SUBCKT ump_c2_1 ",  ".SUBCKT ump_c2_2 ",  "0 .SUBCKT ump_c2_1"),
    ("w=0.42 l=0.15",      "w=wide l=0.15",      "has w=wide l=0.15"),
    ("w=0.42 l=0.15",      "w=0.42",             "exactly the parameters w and l"),
    ("w=0.42 l=0.15",      "w=0.42 l=0.15 m=2",  "exactly the parameters w and l"),
    ("w=0.42 l=0.15",      "w=0.42 w=0.42",      "exactly the parameters w and l"),
    ("w=0.42 l=0.15",      "w=0 l=0.15",         "not positive"),
    ("XMN0 yb A nu VNB",   "XMN0 yb A VNB",      "is not a transistor"),
    ("XMN0 yb A nu VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15", "R0 yb nu 1k", "is not a transistor"),
    ("sky130_fd_pr__pfet_01v8_hvt w=0.64", "sky130_fd_sc_hd__inv_1 w=0.64", "is not a transistor"),
    (".ENDS\n\n.SUBCKT ump_c2_1", ".SUBCKT ump_c2_1", ".SUBCKT ump_other_1 has no .ENDS before"),
])
def test_bad_cdl_fails(tmp_path, old, new, message):
    broken = variant(tmp_path, CASES / "cells.cdl", old, new)

    with pytest.raises(DatasheetError, match=re.escape(message)):
        datasheet.cdl_devices(broken, "ump_c2_1")


def test_cdl_with_no_ends_or_devices_fails(tmp_path):
    text = (CASES / "cells.cdl").read_text()
    cut  = tmp_path / "cut.cdl"
    cut.write_text(text[:text.rindex(".ENDS")])
    empty = tmp_path / "empty.cdl"
    empty.write_text(".SUBCKT ump_c2_1 A B Y\n* nothing\n.ENDS\n")

    with pytest.raises(DatasheetError, match="no .ENDS for ump_c2_1"):
        datasheet.cdl_devices(cut, "ump_c2_1")
    with pytest.raises(DatasheetError, match="holds no transistors"):
        datasheet.cdl_devices(empty, "ump_c2_1")
    with pytest.raises(DatasheetError, match="no CDL"):
        datasheet.cdl_devices(tmp_path / "none.cdl", "ump_c2_1")


def test_page_takes_devices_from_cdl(tmp_path):
    result, out = write(tmp_path, cdl=CASES / "cells.cdl")

    assert result.returncode == 0, result.stderr
    assert "It holds 4 transistors: 3 nfet_01v8 with W = 0.42, 0.60 or 0.605 um" in out.read_text()


# ---------------------------------------------------------------
# kit point and area
# ---------------------------------------------------------------

def test_bench_point():
    slew, load = datasheet.bench_point(BENCH)
    assert slew == pytest.approx(0.1223e-9, rel=1e-12)
    assert load == pytest.approx(13e-15, rel=1e-12)

    slew, load = datasheet.bench_point(CASES / "bench.sp")
    assert slew == pytest.approx(0.0531e-9, rel=1e-12)
    assert load == pytest.approx(3.4e-15, rel=1e-12)


def test_page_takes_point_from_bench(tmp_path):
    result, out = write(tmp_path, bench=CASES / "bench.sp")

    assert result.returncode == 0, result.stderr
    assert "at 53.1 ps input slew and 3.4 fF load with B" in out.read_text()


@pytest.mark.parametrize("old, new, message", [
    (".param slew  = 0.0531n",  ".param edge  = 0.0531n",    "no .param slew"),
    ("+ = 3.4fF",               "+ = {2 * lower}",           "'{2 * lower}' is not a number"),
    (".param slew  = 0.0531n",  ".param slew  = fast",       "'fast' is not a number"),
    (".param slew  = 0.0531n",  ".param slew  0.0531n",      "cannot read"),
    (".param slew  = 0.0531n",  ".param slew  = 0.0531n slew = 0.1n", "set twice"),
    ("+ = 3.4fF",               "+ = 0",                     "not positive"),
    ("+ = 3.4fF",               "+ = -3.4f",                 "not positive"),
    ("sky130_fd_sc_hd__maj3_1", "sky130_fd_sc_hd__maj3_2",   "no instance of sky130_fd_sc_hd__maj3_1"),
])
def test_bad_bench_fails(tmp_path, old, new, message):
    broken = variant(tmp_path, CASES / "bench.sp", old, new)

    with pytest.raises(DatasheetError, match=re.escape(message)):
        datasheet.bench_point(broken)


def test_missing_bench_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no bench"):
        datasheet.bench_point(tmp_path / "none.sp")


def test_kit_area_of_the_named_cell():
    assert datasheet.kit_area(KIT) == 10.0096
    assert datasheet.kit_area(KIT, "sky130_fd_sc_hd__maj3_2") == 11.2608


def test_kit_area_from_pdk():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set, the kit's Liberty is needed"
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"

    assert datasheet.kit_area(kit) == 10.0096


@pytest.mark.parametrize("old, new, message", [
    ('cell ("sky130_fd_sc_hd__maj3_1") {\n', 'cell ("sky130_fd_sc_hd__maj3_4") {\n',
     "0 cell groups sky130_fd_sc_hd__maj3_1"),
    ("area : 10.009600000;",   "",                        "sky130_fd_sc_hd__maj3_1 has no area"),
    ("area : 10.009600000;",   "area : wide;",            "area is not a number"),
    ("area : 10.009600000;",   "area : 0.0;",             "area 0.0 is not positive"),
    ("area : 10.009600000;",   "area 10.0096;",           "expected ':' or '('"),
    ('        }\n    }\n}\n',  '        }\n',             "ends inside cell"),
    ('cell ("sky130_fd_sc_hd__maj3_2") {\n', 'cell ("sky130_fd_sc_hd__maj3_1") {\n',
     "2 cell groups sky130_fd_sc_hd__maj3_1"),
])
def test_bad_kit_library_fails(tmp_path, old, new, message):
    broken = variant(tmp_path, KIT, old, new)

    with pytest.raises(DatasheetError, match=re.escape(message)):
        datasheet.kit_area(broken)


def test_missing_kit_library_fails(tmp_path):
    result, out = write(tmp_path, kit=tmp_path / "none.lib")

    assert result.returncode == 1
    assert "no kit Liberty" in result.stderr
    assert not out.exists()


# ---------------------------------------------------------------
# page against its Liberty
# ---------------------------------------------------------------

def tables(text):
    """Rows of each section's table as dicts keyed by the header, by section number."""
    found, section, header = {}, None, None
    for line in text.splitlines():
        if line.startswith("## "):
            section, header = int(line.split()[1].rstrip(".")), None
        elif line.startswith("|") and header is None:
            header = [cell.strip() for cell in line.strip("|").split("|")]
        elif line.startswith("|") and not line.startswith("|-"):
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            assert len(cells) == len(header), line
            found.setdefault(section, []).append(dict(zip(header, cells)))
    return found


def close(shown, expected, decimals):
    return abs(float(shown) - expected) <= 0.5 * 10 ** -decimals + 1e-9


def test_tables_match_liberty(tmp_path):
    result, out = write(tmp_path)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    rows = tables(text)
    libraries = {corner: libread.read_liberty(path) for corner, path in zip(CORNERS, LIBS)}
    short = {"tt_025C_1v80": "tt", "ss_100C_1v60": "ss"}

    # the scales below hold for these units only
    for library in libraries.values():
        assert libread.units(library) == (1.0, 1.0)
        assert library.simple["leakage_power_unit"].strip('"') == "1nW"
    cells = {corner: libread.find_cell(library, "ump_c2_1") for corner, library in libraries.items()}

    # pins
    pins = {pin.name: pin for pin in cells["tt_025C_1v80"].children("pin")}
    assert {row["Pin"]: row["Direction"] for row in rows[2]} == {name: pin.simple["direction"].strip('"')
                                                                 for name, pin in pins.items()}
    for row in rows[2]:
        for corner in CORNERS:
            shown = row[f"Capacitance {short[corner]} (fF)"]
            pin = libread.find_pin(cells[corner], row["Pin"])
            if row["Direction"] == "input":
                assert close(shown, float(pin.simple["capacitance"]) * 1e3, 2), (row, corner)
            else:
                assert shown == ""

    # switching, at the point the page names
    slew, load = map(float, re.search(r"Liberty tables at ([\d.]+) ps input slew and ([\d.]+) fF load", text).groups())
    arcs = 0
    for corner in CORNERS:
        for pin in cells[corner].children("pin"):
            for timing in pin.children("timing"):
                arcs += sum(1 for kind in ("cell_rise", "cell_fall") if timing.children(kind))
    assert len(rows[4]) * len(CORNERS) == arcs
    for row in rows[4]:
        related, pin = row["Arc"].split(" to ")
        for corner in CORNERS:
            timing = [group for group in libread.find_pin(cells[corner], pin).children("timing")
                      if group.simple.get("related_pin") == related and group.simple.get("when") == row["When"]]
            assert len(timing) == 1, (row, corner)
            for kind, column in ((f"cell_{row['Edge']}", "delay"), (f"{row['Edge']}_transition", "slew")):
                [values] = timing[0].children(kind)
                slews, loads, grid = libread.table(libraries[corner], values, kind)
                i = next(i for i, entry in enumerate(slews) if close(f"{slew}", entry * 1e3, 1))
                j = next(j for j, entry in enumerate(loads) if close(f"{load}", entry * 1e3, 1))
                assert close(row[f"{short[corner]} {column} (ps)"], grid[i][j] * 1e3, 1), (row, corner, kind)

    # leakage
    assert [row["Corner"] for row in rows[5]] == list(CORNERS)
    for row in rows[5]:
        group  = cells[row["Corner"]]
        states = [float(entry.simple["value"]) * 1e3 for entry in group.children("leakage_power")]
        assert close(row["Least (pW)"], min(states), 2), row
        assert close(row["Mean (pW)"], float(group.simple["cell_leakage_power"]) * 1e3, 2), row
        assert close(row["Greatest (pW)"], max(states), 2), row
        assert f"spans the {len(states)} stable states" in text


# ---------------------------------------------------------------
# figures for the run summary
# ---------------------------------------------------------------

def read_figures(path):
    return steps.read_figures(path, "ump_c2_1")


@pytest.mark.parametrize("cdl", [CDL, CASES / "cells.cdl"])
def test_every_printed_number_is_a_figure(tmp_path, cdl):
    result, out = write(tmp_path, cdl=cdl)
    assert result.returncode == 0, result.stderr
    numbers = printed_numbers(out.read_text())
    values  = {value for _, value, _ in read_figures(tmp_path / "ump_c2_1.figures")}

    assert len(numbers) > 60
    assert set(numbers) - values == set()
    assert values - set(numbers) == set()


def test_printed_numbers_pattern():
    text = "## 3. Layout\n\nIt is 7 sites (3.22 by 2.72 um, 8.758 um2) on li1, 50% to 12.\n| ump_c2_1 | tt_025C_1v80 | -0.5 |"
    assert printed_numbers(text) == ["7", "3.22", "2.72", "8.758", "50", "12", "-0.5"]


def test_summary_lists_figures(tmp_path):
    result, out = write(tmp_path)
    assert result.returncode == 0, result.stderr
    work = tmp_path / "work"
    work.mkdir()
    (work / "Makefile").write_text("fake:\n\t@echo PASS fake\n")
    git = ["git", "-c", "user.name=test", "-c", "user.email=test@example.com"]
    subprocess.run([*git, "init", "-q"], cwd=work, check=True)
    subprocess.run([*git, "commit", "-q", "--allow-empty", "-m", "start"], cwd=work, check=True)
    commit = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], cwd=work, check=True,
                            capture_output=True, text=True).stdout.strip()
    script = ROOT / "tools" / "run-summary.sh"

    done = subprocess.run(["bash", str(script), "fake", str(tmp_path / "ump_c2_1.figures")], cwd=work,
                          capture_output=True, text=True)
    summary = (work / "doc" / "runs" / f"fake@{commit}.md").read_text()
    assert done.returncode == 0, done.stderr
    assert "## Figures of ump_c2_1" in summary
    for name, value, unit in read_figures(tmp_path / "ump_c2_1.figures"):
        assert re.search(rf"^{re.escape(name)} +{re.escape(value)} +{re.escape(unit)}$", summary, re.M), name

    done = subprocess.run(["bash", str(script), "fake", str(tmp_path / "none.figures")], cwd=work,
                          capture_output=True, text=True)
    summary = (work / "doc" / "runs" / f"fake@{commit}.md").read_text()
    assert done.returncode == 1
    assert "Exit status 1" in summary
    assert "run-summary: no figures file" in summary
