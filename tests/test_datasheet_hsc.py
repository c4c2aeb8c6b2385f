# ---------------------------------------------------------------
# test_datasheet_hsc.py : ump_hsc_1 datasheet page from its sources
# ---------------------------------------------------------------

import importlib.util
import os
import re
import shutil
import sys
import tomllib
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parent.parent
CASES     = ROOT / "tests" / "cases" / "datasheet"
CELL      = "ump_hsc_1"
FOLDER    = ROOT / "cells" / CELL
CORNERS   = ("tt_025C_1v80", "ss_100C_1v60")
SHORT     = {"tt_025C_1v80": "tt", "ss_100C_1v60": "ss"}
LIBS      = [CASES / "hsc_tt.lib", CASES / "hsc_ss.lib"]
LEF       = CASES / "ump_hsc_1.lef"
COMPARE   = CASES / "hsc_compare.csv"
BENCH     = CASES / "hsc_bench.sp"
KIT       = CASES / "kit_hsc.lib"
KIT_BENCH = ROOT / "benches" / "hsc_kit_compare.sp"

sys.path.insert(0, str(ROOT))
from umpirecells import datasheet, libread, netlist, protocol
from umpirecells.datasheet import DatasheetError

import datasheet_steps as steps
from datasheet_steps import variant


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


PAGE = load(FOLDER / "page.py", "hsc_page")


@pytest.fixture
def cdl(tmp_path):
    # the plain path's CDL, which the committed cdl/ump_hsc_1.cdl must equal
    path = tmp_path / "ump_hsc_1.cdl"
    path.write_text(netlist.emit(netlist.load_plain(CELL)))
    return path


def write(tmp_path, cdl, compare=COMPARE, libs=LIBS, lef=LEF, bench=BENCH, kit=KIT):
    return steps.write(tmp_path, CELL, libs, compare, lef, cdl, bench, kit)


def page_in(tmp_path, cdl, file=None, old=None, new=None):
    """The page made from a copy of the cell's folder, one of its files edited."""
    root = tmp_path / "root"
    shutil.copytree(FOLDER, root / "cells" / CELL)
    if file is not None:
        variant(root / "cells" / CELL, root / "cells" / CELL / file, old, new)
    libraries = {corner: libread.read_liberty(path) for corner, path in zip(CORNERS, LIBS)}
    return datasheet.page(CELL, "datasheet@test", libraries, datasheet.compare_values(COMPARE), LEF,
                          "ump_hsc_1.png", cdl, BENCH, KIT, root=root)


def sections(text):
    """Tables of each section, each a list of rows keyed by its header, by section number."""
    found, section, header = {}, None, None
    for line in text.splitlines():
        if line.startswith("## "):
            section = int(line.split()[1].rstrip("."))
            found[section] = []
        elif line.startswith("|") and header is None:
            header = [cell.strip() for cell in line.strip("|").split("|")]
            found[section].append([])
        elif line.startswith("|") and not line.startswith("|-"):
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            assert len(cells) == len(header), line
            found[section][-1].append(dict(zip(header, cells)))
        elif not line.startswith("|"):
            header = None
    return found


def close(shown, expected, decimals):
    return abs(float(shown) - expected) <= 0.5 * 10 ** -decimals + 1e-9


# ---------------------------------------------------------------
# page
# ---------------------------------------------------------------

def test_page(tmp_path, cdl):
    result, out = write(tmp_path, cdl)
    assert result.returncode == 0, result.stderr
    text = out.read_text()

    assert text.startswith("# ump_hsc_1 : Handshake controller")
    assert [line for line in text.splitlines() if line.startswith("## ")] == [
        "## 1. Function and Protocol", "## 2. Pins", "## 3. Layout", "## 4. Switching Characteristics",
        "## 5. Leakage", "## 6. Keeper Sizing", "## 7. Timing Assumption", "## 8. Comparison with the Kit Controller"]
    assert "the bench hsc_bench (summary and list of figures in doc/runs/datasheet@test.md)" in text
    assert "double height on the unithddbl site, 14 sites wide (6.44 by 5.44 um, 35.034 um2)" in text
    assert ("It holds 40 transistors: 20 nfet_01v8 with W = 0.60 or 0.65 um and 20 pfet_01v8_hvt with "
            "W = 0.64 or 1.00 um" in text)
    assert ("gives the area of its HSC as 5.25 NAND2 equivalents" in text
            and "sky130_fd_sc_hd__nand2_1 at 3.754 um2" in text and "that is 19.706 um2" in text
            and "ump_hsc_1 takes 1.78 times that area" in text)
    assert "| Area (um2) | all | 35.034 | 43.792 | 0.80 |" in text
    assert "| Write return, WREQ to WACK (ps) | tt_025C_1v80 | 180.0 | 150.0 | 1.20 |" in text
    assert "| sky130_fd_sc_hd__o21a_1 | 2 | 7.507 |" in text
    assert "at 122.3 ps input slew and 10 fF on each acknowledge" in text
    assert ("ump_hsc_1 loses to the kit controller in the write return at both corners and in the read "
            "return at ss_100C_1v60.") in text
    assert "F clears only after both acknowledges have moved, each through its own load" in text
    assert "    W' = WREQ & (W | F)" in text


def test_rows_in_one_place(tmp_path, cdl):
    # every row of the cell's list is printed, at both corners, and is a
    # specification row of a figure that the bench measures
    result, out = write(tmp_path, cdl)
    assert result.returncode == 0, result.stderr
    rows = sections(out.read_text())[8][1]
    measured = set(re.findall(r"^\.meas\s+tran\s+(\w+)", KIT_BENCH.read_text(), re.M | re.I))
    with open(ROOT / "signoff" / "umpirecells.toml", "rb") as handle:
        specs = {row["name"]: row["figure"] for row in tomllib.load(handle)["spec"]}

    assert [(row["Figure"], row["Corner"]) for row in rows[1:]] == [
        (label, corner) for label, *_ in PAGE.KIT_ROWS for corner in CORNERS]
    for _, own, theirs, *_ in PAGE.KIT_ROWS:
        for name in (own, theirs):
            bench, _, figure = specs[name].partition(".")
            assert bench == "hsc_kit_compare" and figure in measured, (name, specs[name])


# ---------------------------------------------------------------
# page against its Liberty
# ---------------------------------------------------------------

def test_tables_match_liberty(tmp_path, cdl):
    result, out = write(tmp_path, cdl)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    found = sections(text)
    libraries = {corner: libread.read_liberty(path) for corner, path in zip(CORNERS, LIBS)}
    for library in libraries.values():
        assert libread.units(library) == (1.0, 1.0)
        assert library.simple["leakage_power_unit"].strip('"') == "1nW"
    cells = {corner: libread.find_cell(library, CELL) for corner, library in libraries.items()}

    # pins
    [pins] = found[2]
    assert [row["Pin"] for row in pins] == ["WREQ", "RREQ", "WACK", "RACK"]
    for row in pins:
        for corner in CORNERS:
            pin = libread.find_pin(cells[corner], row["Pin"])
            assert row["Direction"] == pin.simple["direction"].strip('"')
            shown = row[f"Capacitance {SHORT[corner]} (fF)"]
            if row["Direction"] == "input":
                assert close(shown, float(pin.simple["capacitance"]) * 1e3, 2), (row, corner)
            else:
                assert shown == ""

    # switching, every timing arc of the Liberty once
    slew, load = map(float, re.search(r"Liberty tables at ([\d.]+) ps input slew and ([\d.]+) fF load", text).groups())
    [arcs] = found[4]
    for corner in CORNERS:
        timings = [(pin.name, timing) for pin in cells[corner].children("pin") for timing in pin.children("timing")
                   if timing.children("cell_rise") or timing.children("cell_fall")]
        assert len(timings) == len(arcs) == 6
        for row in arcs:
            related, pin = row["Arc"].split(" to ")
            [timing] = [group for name, group in timings if name == pin and group.simple.get("when") == row["When"]
                        and group.simple.get("related_pin") == related]
            for kind, column in ((f"cell_{row['Edge']}", "delay"), (f"{row['Edge']}_transition", "slew")):
                [values] = timing.children(kind)
                slews, loads, grid = libread.table(libraries[corner], values, kind)
                i = next(i for i, entry in enumerate(slews) if close(f"{slew}", entry * 1e3, 1))
                j = next(j for j, entry in enumerate(loads) if close(f"{load}", entry * 1e3, 1))
                assert close(row[f"{SHORT[corner]} {column} (ps)"], grid[i][j] * 1e3, 1), (row, corner, kind)

    # leakage, over the eight stable states
    summary, by_state = found[5]
    assert "spans the 8 stable states" in text
    for row in summary:
        group  = cells[row["Corner"]]
        states = [float(entry.simple["value"]) * 1e3 for entry in group.children("leakage_power")]
        assert len(states) == 8
        assert close(row["Least (pW)"], min(states), 2), row
        assert close(row["Mean (pW)"], float(group.simple["cell_leakage_power"]) * 1e3, 2), row
        assert close(row["Greatest (pW)"], max(states), 2), row
    assert len(by_state) == 8
    for row in by_state:
        for corner in CORNERS:
            [entry] = [entry for entry in cells[corner].children("leakage_power")
                       if entry.simple["when"].strip('"') == row["State"].strip("`")]
            assert close(row[f"{corner} (pW)"], float(entry.simple["value"]) * 1e3, 2), (row, corner)


# ---------------------------------------------------------------
# protocol tables against the model
# ---------------------------------------------------------------

def levels(row):
    f, w, r = map(int, row["F W R"].split())
    return {"F": f, "W": w, "R": r}


def settle(wreq, rreq, state):
    held = protocol.Circuit("held", protocol.hsc_signals("", protocol.pin("WREQ"), protocol.pin("RREQ")),
                            constants={"WREQ": wreq, "RREQ": rreq})
    [end] = protocol.settle(held, state)
    return end


def test_firing_table_follows_the_model(tmp_path, cdl):
    result, out = write(tmp_path, cdl)
    assert result.returncode == 0, result.stderr
    firing = sections(out.read_text())[1][0]
    held = protocol.Circuit("held", protocol.hsc_signals("", protocol.pin("WREQ"), protocol.pin("RREQ")),
                            constants={"WREQ": 1, "RREQ": 1})
    edges = protocol.explore(held, [(0, 0, 0)])

    # the firing of section 2.1 of the architecture, WACK = W and RACK = !R
    assert [row["F W R"] for row in firing] == ["0 0 0", "1 0 0", "1 1 0", "1 0 1", "1 1 1", "0 1 1"]
    assert {tuple(levels(row).values()) for row in firing} == set(edges)
    for row in firing:
        state = levels(row)
        assert (int(row["WACK"]), int(row["RACK"])) == (state["W"], 1 - state["R"]), row
        moves = {(held.names[index], after[index]) for index, after in edges[tuple(state.values())]}
        shown = set() if row["Next move"] == "none, settled" else {
            (name, 1 if edge == "rises" else 0) for name, edge in (move.split() for move in row["Next move"].split(" or "))}
        assert shown == moves, row


@pytest.mark.parametrize("table, case, code", [(1, "write", "0 1 0"), (2, "read", "0 0 1")])
def test_blocked_tables_replay_on_the_model(tmp_path, cdl, table, case, code):
    result, out = write(tmp_path, cdl)
    assert result.returncode == 0, result.stderr
    rows = sections(out.read_text())[1][table]

    assert rows[0] == {"Request edge": "reset", "WREQ": "0", "RREQ": "0", "F W R": "0 0 0", "WACK": "0", "RACK": "1",
                       "Result": "rests"}
    assert (rows[-1]["WREQ"], rows[-1]["RREQ"], rows[-1]["F W R"]) == ("0", "0", "0 0 0")
    [blocked] = [row for row in rows if row["Result"] == f"held by the {case} keeper"]
    assert (blocked["WREQ"], blocked["RREQ"], blocked["F W R"]) == ("1", "1", code)

    for before, row in zip(rows, rows[1:]):
        pin, edge = row["Request edge"].split()
        level = 1 if edge == "rises" else 0
        # four-phase: WREQ moves against WACK, RREQ with RACK
        assert level == (1 - int(before["WACK"]) if pin == "WREQ" else int(before["RACK"])), row
        requests = {"WREQ": int(before["WREQ"]), "RREQ": int(before["RREQ"]), pin: level}
        assert (int(row["WREQ"]), int(row["RREQ"])) == (requests["WREQ"], requests["RREQ"]), row
        state = settle(requests["WREQ"], requests["RREQ"], tuple(levels(before).values()))
        assert row["F W R"] == " ".join(map(str, state)), row
        assert (int(row["WACK"]), int(row["RACK"])) == (state[1], 1 - state[2]), row
        fired = (before["WACK"], before["RACK"], row["WACK"], row["RACK"]) == ("0", "1", "1", "0")
        assert fired == (row["Result"] == "fires"), row


@pytest.mark.parametrize("old, new, message", [
    ("    W' = WREQ & (W | F)", "    W' = WREQ & W",             "W' differs from the protocol model"),
    ("    R' = RREQ & (R | F)", "    R' = RREQ & (R | F) & WREQ", "R' differs from the protocol model"),
    ("    R' = RREQ & (R | F)", "",                               "gives equations of F, W, the protocol model has F, W, R"),
    ("    R' = RREQ & (R | F)", "    R' = RREQ & (R | G)",        "names G, which is neither a pin nor a stored node"),
    ("    R' = RREQ & (R | F)", "    R' = RREQ & (R + F)",        "cannot read"),
    ("    W' = WREQ & (W | F)", "    W' = WREQ & (W | F)\n    W' = WREQ & (W | F)", "gives W' twice"),
])
def test_equations_against_the_model(tmp_path, cdl, old, new, message):
    with pytest.raises(DatasheetError, match=re.escape(message)):
        page_in(tmp_path, cdl, "description.md", old, new)


def test_outputs_against_the_model(tmp_path, cdl):
    with pytest.raises(DatasheetError, match="differ from the protocol model"):
        page_in(tmp_path, cdl, "function.py", 'OUTPUTS = {"WACK": "W", "RACK": "!R"}',
                'OUTPUTS = {"WACK": "W", "RACK": "R"}')


# ---------------------------------------------------------------
# figures for the run summary
# ---------------------------------------------------------------

# the section numbers of citations are not figures either
CITATION = re.compile(r"\bsections? \d+(?:\.\d+)*(?:(?:, | and )\d+(?:\.\d+)*)*")


def printed_numbers(text):
    return steps.printed_numbers(text, CITATION)


def read_figures(path):
    return steps.read_figures(path, CELL)


def test_every_printed_number_is_a_figure(tmp_path, cdl):
    result, out = write(tmp_path, cdl)
    assert result.returncode == 0, result.stderr
    numbers = printed_numbers(out.read_text())
    values  = {value for _, value, _ in read_figures(tmp_path / "ump_hsc_1.figures")}

    assert len(numbers) > 100
    assert set(numbers) - values == set()
    assert values - set(numbers) == set()


def test_printed_numbers_pattern():
    text = ('## 1. Function\n\n| 0 1 0 | 1 |\nF is 0 here.\n## 3. Layout\n\n'
            '(Shimizu and Abe), sections 2 and 3.1, and section 4 give 5.25 NAND2.')
    assert printed_numbers(text) == ["0", "5.25"]


@pytest.mark.parametrize("file, old, new, message", [
    ("description.md", "inner loads only", "inner loads of 10 fF only", "section Sizing prints 10"),
    ("description.md", "through a single kit gate", "through 1 kit gate",
     "section Timing Assumption prints 1"),
    ("description.md", "sections 2 and 3.1.", "sections 2 and 3.1 at 1.8 V.", "opening prints 1.8"),
])
def test_typed_number_in_copied_prose_fails(tmp_path, cdl, file, old, new, message):
    with pytest.raises(DatasheetError, match=re.escape(message)):
        page_in(tmp_path, cdl, file, old, new)


# ---------------------------------------------------------------
# kit comparison
# ---------------------------------------------------------------

@pytest.mark.parametrize("row", ["hsc_fire_w_ps,tt_025C_1v80,250.0,ps,layout\n",
                                 "kitctl_energy_fj,ss_100C_1v60,70.0,fJ,layout\n"])
def test_missing_bench_value_fails(tmp_path, cdl, row):
    short = variant(tmp_path, COMPARE, row, "")
    result, out = write(tmp_path, cdl, compare=short)
    name, corner = row.split(",")[:2]

    assert result.returncode == 1
    assert f"the kit comparison has no ('{name}', '{corner}')" in result.stderr
    assert not out.exists()
    assert not (tmp_path / "ump_hsc_1.figures").exists()


@pytest.mark.parametrize("old, new", [("kitctl_fire_r_ps,ss_100C_1v60,560.0", "kitctl_fire_r_ps,ss_100C_1v60,0.0"),
                                      ("hsc_energy_fj,tt_025C_1v80,60.0", "hsc_energy_fj,tt_025C_1v80,-60.0")])
def test_bench_value_not_positive_fails(tmp_path, cdl, old, new):
    broken = variant(tmp_path, COMPARE, old, new)
    result, out = write(tmp_path, cdl, compare=broken)

    assert result.returncode == 1
    assert "is not positive" in result.stderr
    assert not out.exists()


@pytest.mark.parametrize("cell", ["sky130_fd_sc_hd__o21a_1", "sky130_fd_sc_hd__nand2_1"])
def test_missing_kit_cell_area_fails(tmp_path, cdl, cell):
    short = variant(tmp_path, KIT, f'cell ("{cell}")', f'cell ("{cell}x")')
    result, out = write(tmp_path, cdl, kit=short)

    assert result.returncode == 1
    assert f"0 cell groups {cell}, not one" in result.stderr
    assert not out.exists()


def test_kit_areas_from_pdk():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set, the kit's Liberty is needed"
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
    areas = datasheet.kit_areas(kit, [*PAGE.KIT_BUILD, PAGE.REFERENCE[0]])

    assert areas == datasheet.kit_areas(KIT, [*PAGE.KIT_BUILD, PAGE.REFERENCE[0]])
    assert sum(areas[cell] * count for cell, count in PAGE.KIT_BUILD.items()) == pytest.approx(43.792)


@pytest.mark.parametrize("old, new, message", [
    ("Xkit_i R_KIT VGND VNB VPB VPWR RACK_KIT sky130_fd_sc_hd__inv_1\n", "",
     "no instance of sky130_fd_sc_hd__inv_1"),
    ("Xkit_q R_KIT RREQ VGND VNB VPB VPWR Q_KIT sky130_fd_sc_hd__and2b_1\n", "",
     "has 1 instances of sky130_fd_sc_hd__and2b_1, the kit build 2"),
    ("Xkit_i R_KIT VGND VNB VPB VPWR RACK_KIT sky130_fd_sc_hd__inv_1\n",
     "Xkit_i R_KIT VGND VNB VPB VPWR RACK_KIT sky130_fd_sc_hd__inv_1\nXbuf A VGND VNB VPB VPWR B sky130_fd_sc_hd__buf_1\n",
     "instances of sky130_fd_sc_hd__buf_1, which the kit build does not list"),
])
def test_bench_holds_the_kit_build(tmp_path, old, new, message):
    broken = variant(tmp_path, BENCH, old, new)

    with pytest.raises(DatasheetError, match=re.escape(message)):
        datasheet.bench_point(broken, PAGE.KIT_BUILD)


def test_committed_bench_holds_the_kit_build():
    slew, load = datasheet.bench_point(KIT_BENCH, PAGE.KIT_BUILD)
    assert slew > 0 and load > 0


# a ratio printed above 1.00 loses; 1.00 does not, whichever way it rounds
@pytest.mark.parametrize("hsc, kit, sentence", [
    ("90.5", "90.0", "in energy at tt_025C_1v80"),
    ("90.4", "90.0", None),
    ("89.6", "90.0", None),
    ("90.0", "89.5", "in energy at tt_025C_1v80"),
])
def test_losses_just_past_a_ratio_of_one(tmp_path, cdl, hsc, kit, sentence):
    values = variant(tmp_path, COMPARE, "hsc_energy_fj,tt_025C_1v80,60.0", f"hsc_energy_fj,tt_025C_1v80,{hsc}")
    values = variant(tmp_path, values, "kitctl_energy_fj,tt_025C_1v80,90.0", f"kitctl_energy_fj,tt_025C_1v80,{kit}")
    result, out = write(tmp_path, cdl, compare=values)
    assert result.returncode == 0, result.stderr
    line = next(line for line in out.read_text().splitlines() if line.startswith("ump_hsc_1 loses"))

    assert ("energy" in line) == (sentence is not None), line
    if sentence:
        assert sentence in line


def test_losses_in_area_and_in_none(tmp_path, cdl):
    wide = variant(tmp_path, LEF, "SIZE 6.440 BY 5.440 ;", "SIZE 9.200 BY 5.440 ;")
    result, out = write(tmp_path, cdl, lef=wide)
    assert result.returncode == 0, result.stderr
    assert "ump_hsc_1 loses to the kit controller in area, in the write return" in out.read_text()

    faster = tmp_path / "faster.csv"
    faster.write_text("row,where,value,unit,netlist\n" + "".join(
        f"{name},{corner},{value},ps,layout\n" for _, own, theirs, *_ in PAGE.KIT_ROWS for corner in CORNERS
        for name, value in ((own, 100.0), (theirs, 200.0))))
    result, out = write(tmp_path, cdl, compare=faster)
    assert result.returncode == 0, result.stderr
    assert "ump_hsc_1 loses to the kit controller in no figure of the table." in out.read_text()


# ---------------------------------------------------------------
# layout
# ---------------------------------------------------------------

@pytest.mark.parametrize("old, new, message", [
    ("SIZE 6.440 BY 5.440 ;", "SIZE 6.440 BY 2.720 ;", "not two 2.72 um rows of site unithddbl"),
    ("SIZE 6.440 BY 5.440 ;", "SIZE 6.440 BY 5.445 ;", "not two 2.72 um rows"),
    ("SIZE 6.440 BY 5.440 ;", "SIZE 6.445 BY 5.440 ;", "not a whole number of 0.46 um sites"),
    ("SITE unithddbl ;",      "SITE unithd ;",         "not one 2.72 um row of site unithd"),
    ("SITE unithddbl ;",      "SITE unithdtall ;",     "neither unithd nor unithddbl"),
    ("SITE unithddbl ;",      "SITE unithddbl",        "cannot read 'SITE unithddbl'"),
    ("SITE unithddbl ;",      "",                      "0 SITE lines"),
])
def test_bad_layout_fails(tmp_path, cdl, old, new, message):
    broken = variant(tmp_path, LEF, old, new)
    result, out = write(tmp_path, cdl, lef=broken)

    assert result.returncode == 1
    assert message in result.stderr
    assert not out.exists()


def test_site_of_committed_lef():
    assert datasheet.lef_site(ROOT / "lef" / "ump_c2_1.lef", "ump_c2_1") == "unithd"
    assert datasheet.lef_site(LEF, CELL) == "unithddbl"


# ---------------------------------------------------------------
# keeper sizing
# ---------------------------------------------------------------

def test_sizing_widths_from_cdl(tmp_path, cdl):
    wider = variant(tmp_path, cdl, "XMP13 WACK Wb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15",
                    "XMP13 WACK Wb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.2 l=0.15", "wider.cdl")
    result, out = write(tmp_path, wider)
    assert result.returncode == 0, result.stderr
    rows = {row["Stage"]: row for row in sections(out.read_text())[6][0]}

    assert rows["Acknowledge inverters"]["pfet W (um)"] == "1.00 (R), 1.20 (Wb)"
    assert rows["Acknowledge inverters"]["nfet W (um)"] == "0.65"


def test_sizing_table_matches_cdl(tmp_path, cdl):
    result, out = write(tmp_path, cdl)
    assert result.returncode == 0, result.stderr
    rows = sections(out.read_text())[6][0]
    devices = datasheet.cdl_records(cdl, CELL)

    assert [row["Stage"] for row in rows] == ["NAND gates", "C-element", "F inverter", "Keeper gates",
                                              "Acknowledge inverters", "Inner inverters"]
    # each stage's widths are those of the devices whose drain is a node it drives or an inner net of it
    for row in rows:
        nodes = row["Drives"].split(", ")
        for kind in ("nfet", "pfet"):
            drains = {device["w"] for device in devices if device["drain"] in nodes and kind in device["model"]}
            shown  = {float(part.split()[0]) for part in re.split(r",\s*(?![^()]*\))", row[f"{kind} W (um)"])}
            assert drains <= shown, (row, kind)
    assert rows[0]["nfet W (um)"] == "0.60" and rows[0]["pfet W (um)"] == "0.64"


@pytest.mark.parametrize("old, new, message", [
    ("| Inner inverters       | Wbb, R     | inner loads only |\n", "", "XMN14, XMN18, XMP14, XMP18 in no stage"),
    ("| Inner inverters       | Wbb, R     |", "| Inner inverters       | Wbb, Rx    |",
     "Inner inverters drives Rx, which no transistor's drain or source is on"),
    ("| Inner inverters       | Wbb, R     |", "| Inner inverters       | Wbb, R, Pb |",
     "is in both NAND gates and Inner inverters"),
    ("| Stage                 | Drives     | Reason |", "| Stage                 | Nodes      | Reason |",
     "needs the columns Stage, Drives and Reason"),
    ("## 4. Timing Assumption", "## 4. Timing", "has no section Timing Assumption"),
])
def test_bad_description_fails(tmp_path, cdl, old, new, message):
    with pytest.raises(DatasheetError, match=re.escape(message)):
        page_in(tmp_path, cdl, "description.md", old, new)


# ---------------------------------------------------------------
# leakage and the page's own table
# ---------------------------------------------------------------

@pytest.mark.parametrize("old, new, message", [
    ('when : "WREQ&RREQ&WACK&!RACK";', 'when : "!WREQ&!RREQ&WACK&RACK";', "leakage states of ss_100C_1v60 differ"),
    ('when : "WREQ&RREQ&WACK&!RACK";', 'when : "WREQ&RREQ&WACK&RACK";',   "two leakage states WREQ&RREQ&WACK&RACK"),
])
def test_bad_leakage_states_fail(tmp_path, cdl, old, new, message):
    broken = variant(tmp_path, LIBS[1], old, new)
    result, out = write(tmp_path, cdl, libs=[LIBS[0], broken])

    assert result.returncode == 1
    assert message in result.stderr


@pytest.mark.parametrize("old, new, message", [
    ('("sizing",    "Keeper Sizing"', '("sizes",     "Keeper Sizing"', "uses sizes, which is none of"),
    ("{parts}", "{kit}", "the text names one kit cell, the kit build has several"),
    ("{losses}", "{gains}", "asks for {gains}, which the section does not make"),
    ('("text",      "Timing Assumption",                  "{description[Timing Assumption]}")',
     '("text",      "Timing Assumption",                  None)', "section Timing Assumption needs its own text"),
])
def test_bad_page_settings_fail(tmp_path, cdl, old, new, message):
    with pytest.raises(DatasheetError, match=re.escape(message)):
        page_in(tmp_path, cdl, "page.py", old, new)


def test_page_in_matches_cli(tmp_path, cdl):
    text, figures = page_in(tmp_path, cdl)
    result, out = write(tmp_path, cdl)
    assert result.returncode == 0, result.stderr

    assert text == out.read_text()
    assert figures.text(CELL, "datasheet@test") == (tmp_path / "ump_hsc_1.figures").read_text()
