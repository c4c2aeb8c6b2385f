# ---------------------------------------------------------------
# test_datasheet_figures.py : bench figure tables and value files
# ---------------------------------------------------------------

import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent

sys.path.insert(0, str(ROOT))
from umpirecells import datasheet
from umpirecells.datasheet import DatasheetError

TT, SS = datasheet.CORNERS

TABLES = {
    "decision": [("Time constant (ps)", "mutex_tau", "ps", 1), ("Resolved", "mutex_resolved", "-", 0)],
    "tie":      [("Lower grant (%)", "mutex_tie_pct", "%", 2)],
}

VALUES = {
    ("mutex_tau", TT): 55.04, ("mutex_tau", SS): 119.64,
    ("mutex_resolved", TT): 9.0, ("mutex_resolved", SS): 8.0,
    ("mutex_tie_pct", TT): 0.0093, ("mutex_tie_pct", SS): 0.0142,
}


def sheet(values=VALUES, tables=TABLES):
    made = {}

    def once(name, make):
        if name not in made:
            made[name] = make()
        return made[name]

    return SimpleNamespace(figures=datasheet.Figures(), values=dict(values), where="cells/ump_mutex_1/page.py",
                           setting=lambda name: tables, once=once)


def fill(text, page):
    return text.format_map(datasheet.Fragments(datasheet.figures_section(page), "a test section"))


# ---------------------------------------------------------------
# figure tables
# ---------------------------------------------------------------

def test_table_by_corner():
    page = sheet()
    text = fill("{table[decision]}", page)
    assert text.splitlines() == [
        f"| Figure | {TT} | {SS} |",
        "|--------|--------------|--------------|",
        "| Time constant (ps) | 55.0 | 119.6 |",
        "| Resolved | 9 | 8 |",
    ]
    assert [row[:2] for row in page.figures.rows] == [
        (f"bench.mutex_tau.{TT}", "55.0"), (f"bench.mutex_tau.{SS}", "119.6"),
        (f"bench.mutex_resolved.{TT}", "9"), (f"bench.mutex_resolved.{SS}", "8"),
    ]


def test_two_tables_in_one_text_and_a_table_twice():
    page = sheet()
    text = fill("{table[decision]}\n\n{table[tie]}\n\n{table[decision]}", page)
    assert text.count("| Time constant (ps) |") == 2
    assert "| Lower grant (%) | 0.01 | 0.01 |" in text
    assert len(page.figures.rows) == 6


def test_corners_are_not_swapped():
    # unequal values in both orders land under their own corner
    for first, second in ((1.0, 2.0), (2.0, 1.0)):
        page = sheet({**VALUES, ("mutex_tie_pct", TT): first, ("mutex_tie_pct", SS): second})
        assert f"| Lower grant (%) | {first:.2f} | {second:.2f} |" in fill("{table[tie]}", page)


def test_missing_figure_fails():
    values = dict(VALUES)
    del values["mutex_tau", SS]
    with pytest.raises(DatasheetError, match=f"no figure mutex_tau at {SS}"):
        fill("{table[decision]}", sheet(values))


def test_unknown_table_fails():
    with pytest.raises(DatasheetError, match="has no figure table filter"):
        fill("{table[filter]}", sheet())


# ---------------------------------------------------------------
# several value files
# ---------------------------------------------------------------

def write_values(path, rows):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},ps,layout\n"
                                                              for row, where, value in rows))
    return path


def test_value_files_merge(tmp_path):
    first  = write_values(tmp_path / "a.csv", [("mutex_tau", TT, 55.0)])
    second = write_values(tmp_path / "b.csv", [("mutex_tau", SS, 119.6), ("mutex_glitch", TT, 0.1)])
    assert datasheet.merged_values([first, second]) == {
        ("mutex_tau", TT): 55.0, ("mutex_tau", SS): 119.6, ("mutex_glitch", TT): 0.1}


def test_a_row_in_two_files_fails(tmp_path):
    first  = write_values(tmp_path / "a.csv", [("mutex_tau", TT, 55.0)])
    second = write_values(tmp_path / "b.csv", [("mutex_tau", TT, 55.1)])
    with pytest.raises(DatasheetError, match=f"repeats mutex_tau at {TT}"):
        datasheet.merged_values([first, second])


def test_missing_or_garbled_value_file_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no kit comparison"):
        datasheet.merged_values([tmp_path / "none.csv"])
    for number, value in enumerate(("55,0", "5x5")):
        garbled = write_values(tmp_path / f"g{number}.csv", [("mutex_tau", TT, value)])
        with pytest.raises(DatasheetError, match="unreadable row"):
            datasheet.merged_values([garbled])
    short = tmp_path / "short.csv"
    short.write_text("row,where,value,unit,netlist\nmutex_tau,tt_025C_1v80,55.0\n")
    with pytest.raises(DatasheetError, match="unreadable row"):
        datasheet.merged_values([short])


# ---------------------------------------------------------------
# function table of a cell with two outputs
# ---------------------------------------------------------------

def test_function_table_shows_every_output():
    function = SimpleNamespace(
        INPUTS=["R1", "R2"], STATES=["Q1", "Q2"], OUTPUTS={"G1": "Q1", "G2": "!Q2"},
        STATETABLE=["L L : - - : L L", "H L : - - : H L", "H - : - - : N H"])
    assert datasheet.function_table(function).splitlines() == [
        "| R1 | R2 | G1 | G2 |",
        "|---|---|---|---|",
        "| 0 | 0 | 0 | 1 |",
        "| 1 | 0 | 1 | 1 |",
        "| 1 | any | no change | 0 |",
    ]
