# ---------------------------------------------------------------
# datasheet_steps.py : steps shared by the datasheet tests
# ---------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
NUMBER = re.compile(r"(?<![\w.@])-?\d+(?:\.\d+)?(?!\.?\w)")


def write(tmp_path, cell, libs, compare, lef, cdl, bench, kit):
    out = tmp_path / f"{cell}.md"
    figures = tmp_path / f"{cell}.figures"
    command = [sys.executable, "-m", "umpirecells.datasheet", cell, "--run", "datasheet@test",
               "--libs", *map(str, libs), "--compare", str(compare), "--lef", str(lef), "--cdl", str(cdl),
               "--bench", str(bench), "--kit-lib", str(kit), "--picture", f"{cell}.png",
               "--out", str(out), "--figures", str(figures)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return result, out


def variant(tmp_path, source, old, new, name=None):
    text = source.read_text()
    assert text.count(old) == 1, f"{old!r} is not in {source.name} exactly once"
    path = tmp_path / (name or source.name)
    path.write_text(text.replace(old, new))
    return path


def printed_numbers(text, skipped=None):
    # headings, the logic levels of section 1's tables and whatever
    # skipped matches are not figures
    kept, section = [], None
    for line in text.splitlines():
        if line.startswith("#"):
            section = line.split()[1] if line.startswith("## ") else section
            continue
        if section == "1." and line.startswith("|"):
            continue
        kept.append(skipped.sub("", line) if skipped else line)
    return NUMBER.findall("\n".join(kept))


def read_figures(path, cell):
    lines = path.read_text().splitlines()
    assert lines[0].startswith(f"# {cell}.figures :") and "generated" in lines[1]
    rows = [line.split() for line in lines if not line.startswith("#")]
    assert all(len(row) == 3 for row in rows), rows
    names = [name for name, _, _ in rows]
    assert len(names) == len(set(names))
    return rows
