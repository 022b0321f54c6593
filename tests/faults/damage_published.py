"""Damaged copies of the figures the project publishes (reports/sim.md, reports/table.md,
docs/cells/<cell>.md): each function writes a copy of one published file into `dest` with one
figure changed the way a writer's mistake would change it, and returns the copy's path. The
independent comparison (tests/indep/published.py) reads the copy in place of the file."""
import shutil
from pathlib import Path

from idring import paths

SIM_MD = paths.REPORTS / "sim.md"
TABLE_MD = paths.REPORTS / "table.md"
CELLS_DOC = paths.ROOT / "docs" / "cells"


def _cells(line: str) -> list:
    return [c.strip() for c in line.strip().strip("|").split("|")]


def _edit_row(src: Path, dest: Path, header_first: str, match: dict, edit) -> Path:
    """Copy `src` to dest/<name>, `edit`({column: text}) applied to the one row of the table
    headed `header_first` whose cells hold `match`; the row written back with the edited cells."""
    dest = Path(dest) / Path(src).name
    shutil.copyfile(src, dest)
    lines = dest.read_text().splitlines()
    cols, hits = None, []
    for k, ln in enumerate(lines):
        if ln.startswith("|") and _cells(ln)[0] == header_first:
            cols = _cells(ln)
        elif cols and ln.startswith("|") and not ln.startswith("|---"):
            row = dict(zip(cols, _cells(ln)))
            if all(row.get(c) == v for c, v in match.items()):
                hits.append((k, row))
        elif not ln.startswith("|"):
            cols = None
    if len(hits) != 1:
        raise ValueError(f"{src}: {len(hits)} rows match {match}")
    k, row = hits[0]
    edit(row)
    lines[k] = "| " + " | ".join(row[c] for c in row) + " |"
    dest.write_text("\n".join(lines) + "\n")
    return dest


def sim_fo1_delay_doubled(dest, cell="cml_and2_x1", corner="typ", temp="27", arc="B->Z") -> Path:
    """Deliberate test bug: reports/sim.md with one arc's FO1 delay written twice as large (the
    sum of the rising and falling output's delays where their mean belongs)."""
    def edit(row):
        row["delay (ps)"] = f"{2 * float(row['delay (ps)']):.2f}"
    return _edit_row(SIM_MD, dest, "cell", {"cell": cell, "corner": corner, "T (C)": temp, "arc": arc}, edit)


def sim_rise_fall_swapped(dest, cell="cml_nor6_x1", corner="typ", temp="27", arc="F->Z") -> Path:
    """Deliberate test bug: reports/sim.md with one arc's Z_P rise and fall exchanged, on the arc
    where they are closest (cml_nor6_x1 F->Z, 17 % apart)."""
    def edit(row):
        row["rise (ps)"], row["fall (ps)"] = row["fall (ps)"], row["rise (ps)"]
    return _edit_row(SIM_MD, dest, "cell", {"cell": cell, "corner": corner, "T (C)": temp, "arc": arc}, edit)


def datasheet_power_halved(dest, cell="cml_and2_x1", corner="slow", temp="125") -> Path:
    """Deliberate test bug: a datasheet whose power is VCC x the current over 2 (a differential
    pair's one side), at slow 125 C."""
    def edit(row):
        row["power (mW)"] = f"{float(row['power (mW)']) / 2:.2f}"
    return _edit_row(CELLS_DOC / f"{cell}.md", dest, "corner", {"corner": corner, "T (C)": temp}, edit)


def datasheet_current_of_one_tail(dest, cell="cml_aoi21_x1", corner="typ", temp="27") -> Path:
    """Deliberate test bug: a datasheet whose VCC current is the logic tail's alone (the emitter
    followers' current left out: 0.5 mA of cml_aoi21_x1's 2.2 mA)."""
    def edit(row):
        row["VCC current, largest (uA)"] = "500"
    return _edit_row(CELLS_DOC / f"{cell}.md", dest, "corner", {"corner": corner, "T (C)": temp}, edit)


def table_swing_of_another_cell(dest, cell="ecl_aoi21_x1", other="cml_buf_x1") -> Path:
    """Deliberate test bug: reports/table.md with one cell's swing taken from another cell's row
    (ecl_aoi21_x1 given cml_buf_x1's 250 mV where it swings 231)."""
    theirs = {}
    _edit_row(TABLE_MD, dest, "cell", {"cell": other}, lambda row: theirs.update(row))

    def edit(row):
        row["swing (mV)"] = theirs["swing (mV)"]
    return _edit_row(TABLE_MD, dest, "cell", {"cell": cell}, edit)


def datasheet_width_one_site_off(dest, cell="cml_buf_x1") -> Path:
    """Deliberate test bug: a datasheet whose size line has the cell one placement site (0.48 um)
    wider than its GDS boundary, its area recomputed to match."""
    dest = Path(dest) / f"{cell}.md"
    shutil.copyfile(CELLS_DOC / f"{cell}.md", dest)
    text = dest.read_text()
    start = text.index("\nSize ") + 1
    end = text.index("\n", start)
    w, h = (float(x) for x in text[start:end].split()[1:4:2])
    text = text[:start] + f"Size {w + 0.48:g} x {h:g} um ({(w + 0.48) * h:.0f} um2)." + text[end:]
    dest.write_text(text)
    return dest
