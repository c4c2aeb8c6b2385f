# ---------------------------------------------------------------
# test_datasheet.py : datasheet page from Liberty and the kit bench
# ---------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"
LIBS  = [ROOT / f"build/lib/{corner}/umpirecells__{corner}.lib" for corner in ("tt_025C_1v80", "ss_100C_1v60")]
LEF   = ROOT / "lef" / "ump_c2_1.lef"

sys.path.insert(0, str(ROOT))
from umpirecells import datasheet


def write(tmp_path, compare, libs=LIBS):
    out = tmp_path / "ump_c2_1.md"
    command = [sys.executable, "-m", "umpirecells.datasheet", "ump_c2_1", "--run", "datasheet@test",
               "--libs", *map(str, libs), "--compare", str(compare), "--lef", str(LEF),
               "--picture", "ump_c2_1.png", "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return result, out


@pytest.fixture(autouse=True)
def built():
    missing = [str(path) for path in LIBS if not path.is_file()]
    assert not missing, f"no Liberty {missing}, run make lib"


def test_page(tmp_path):
    result, out = write(tmp_path, CASES / "compare.csv")
    text = out.read_text()

    assert result.returncode == 0, result.stderr
    assert text.startswith("# ump_c2_1 : Two-input Muller C-element")
    assert "run datasheet@test" in text
    assert "| Area (um2) | all | 8.758 | 10.010 | 0.88 |" in text
    assert "| A to Y rise (ps) | ss_100C_1v60 | 450.0 | 400.0 | 1.12 |" in text
    assert "| Energy per transition (fJ) | tt_025C_1v80 | 36.0 | 40.0 | 0.90 |" in text


def test_delays_in_picoseconds(tmp_path):
    result, out = write(tmp_path, CASES / "compare.csv")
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


def test_small_library_reads(tmp_path):
    small = ROOT / "tests" / "cases" / "liberty" / "c2_small.lib"
    result, out = write(tmp_path, CASES / "compare.csv", [small, small])

    assert result.returncode == 0, result.stderr


def test_missing_arc_fails(tmp_path):
    text = (ROOT / "tests" / "cases" / "liberty" / "c2_small.lib").read_text()
    assert text.count('when : "!A";') == 1
    broken = tmp_path / "no_fall.lib"
    broken.write_text(text.replace('when : "!A";', 'when : "!A&B";'))
    result, out = write(tmp_path, CASES / "compare.csv", [broken, broken])

    assert result.returncode == 1
    assert "!A" in result.stderr
    assert not out.exists()


def test_missing_library_fails(tmp_path):
    result, out = write(tmp_path, CASES / "compare.csv", [tmp_path / "none.lib"] * 2)

    assert result.returncode == 1
    assert "no Liberty" in result.stderr


def test_missing_description(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no description"):
        datasheet.description(tmp_path / "description.md")
