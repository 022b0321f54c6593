"""Readers of the figures the project publishes, read as text (never through the code that
wrote them): reports/sim.md (per cell, corner, temperature and arc: swing, tail, FO1 delay,
Z_P rise and fall), reports/table.md (typ 27 C: area, power, swing, FO1 delay), the datasheets
docs/cells/<cell>.md (size and area; per corner and temperature: swing, VCC current largest,
power, FO1 arcs) and the Liberty `area` of a cell. A figure asked for that the file does not
hold, or holds garbled, raises CannotJudge: never a pass, a zero or a skip.

Every figure comes back as a Figure: a float that knows the half step it was printed to
(8.0 -> 0.05), the rounding a comparison allows on top of its tolerance (agree)."""
import re
from pathlib import Path

from idring import paths, spec
from idring.verdict import CannotJudge, need

SIM_MD = paths.REPORTS / "sim.md"
TABLE_MD = paths.REPORTS / "table.md"
CELLS_DOC = paths.ROOT / "docs" / "cells"
LIB_DIR = paths.ROOT / "views" / "lib"
_NUMBER = re.compile(r"[-+]?(\d+)(?:\.(\d+))?")


class Figure(float):
    """A published number and half the step it was printed to."""
    half_step: float

    def __new__(cls, text: str, where: str = "figure"):
        m = _NUMBER.fullmatch(str(text).strip())
        if not m:
            raise CannotJudge(f"{where}: {text!r} is not a number")
        f = super().__new__(cls, float(m.group(0)))
        f.half_step = 0.5 * 10.0 ** -len(m.group(2) or "")
        return f


def allowance(measured: float, published: float, rel: float, absolute: float = 0.0) -> float:
    """How far a published figure may sit from the measured one: `rel` of it or `absolute`, the
    larger, plus the half step the figure was printed to (docs/spec.md section 6.2)."""
    need(measured == measured and published == published, f"not a number: measured {measured}, "
                                                          f"published {published}")
    return max(rel * abs(float(measured)), absolute) + getattr(published, "half_step", 0.0)


def agree(measured: float, published: float, rel: float, absolute: float = 0.0) -> bool:
    """The published figure within the allowance of the measured one, either side."""
    return abs(float(published) - float(measured)) <= allowance(measured, published, rel, absolute)


def at_least(measured: float, published: float, rel: float, absolute: float = 0.0) -> bool:
    """A published largest (over arcs the bench measured one of) not below the measured one by
    more than the allowance."""
    return float(published) >= float(measured) - allowance(measured, published, rel, absolute)


def tolerance(figure: str) -> tuple:
    """(relative, absolute) tolerance of a figure, docs/spec.md section 6.2: the rows
    indep.<figure>_rel and, where stated, indep.<figure>_abs."""
    rel = float(spec.get(f"indep.{figure}_rel"))
    return rel, float(spec.get(f"indep.{figure}_abs")) if f"indep.{figure}_abs" in spec.VALUES else 0.0


# ---------------------------------------------------------------------------------- Markdown
def _read(path: Path, what: str) -> str:
    path = Path(path)
    need(path.is_file(), f"{what} {path} is missing")
    text = path.read_text()
    need(text.strip(), f"{what} {path} is empty")
    return text


def _cells(line: str) -> list:
    return [c.strip() for c in line.strip().strip("|").split("|")]


def md_table(text: str, first: str, heading: str | None = None, where: str = "file") -> list:
    """The rows of the Markdown table whose header's first cell is `first` (under the `heading`
    line, when given), each {header: cell}; a row with another number of cells is garbled."""
    lines = text.splitlines()
    start = 0
    if heading is not None:
        hits = [k for k, ln in enumerate(lines) if ln.strip() == heading]
        need(hits, f"{where}: no section {heading!r}")
        start = hits[0] + 1
    for k in range(start, len(lines)):
        if lines[k].startswith("|") and _cells(lines[k])[0] == first:
            cols = _cells(lines[k])
            rows = []
            for ln in lines[k + 2:]:
                if not ln.startswith("|"):
                    break
                row = _cells(ln)
                need(len(row) == len(cols), f"{where}: garbled row {ln!r} ({len(row)} cells, header {len(cols)})")
                rows.append(dict(zip(cols, row)))
            need(rows, f"{where}: the table headed {first!r} has no rows")
            return rows
        if heading is not None and lines[k].startswith("#") and k > start:
            break
    raise CannotJudge(f"{where}: no table headed {first!r}" + (f" under {heading!r}" if heading else ""))


def _one(rows: list, where: str, **match) -> dict:
    hits = [r for r in rows if all(r.get(k) == v for k, v in match.items())]
    need(len(hits) == 1, f"{where}: {len(hits)} rows for {match}, want exactly one")
    return hits[0]


def _col(row: dict, col: str, where: str) -> str:
    need(col in row, f"{where}: no column {col!r}")
    return row[col]


def _temp(T: float) -> str:
    return f"{float(T):g}"


# ---------------------------------------------------------------------------------- reports/sim.md
SIM_COLUMNS = {"swing_mV": "swing (mV)", "tail_uA": "tail (uA)", "delay_ps": "delay (ps)", "rise_ps": "rise (ps)",
               "fall_ps": "fall (ps)"}


def sim_row(cell: str, corner: str, T: float, arc: str, path: Path = SIM_MD) -> dict:
    """{swing_mV, tail_uA, delay_ps, rise_ps, fall_ps} of one row of reports/sim.md (arc "B->Z")."""
    where = f"{Path(path).name} {cell} {corner} {_temp(T)} C {arc}"
    rows = md_table(_read(path, "report"), "cell", where=Path(path).name)
    row = _one(rows, where, cell=cell, corner=corner, **{"T (C)": _temp(T), "arc": arc})
    out = {}
    for key, col in SIM_COLUMNS.items():
        text = _col(row, col, where)
        if key == "swing_mV":
            text = text.removesuffix(" OUT")     # the report flags a swing out of its band
        out[key] = Figure(text, f"{where} {col}")
    return out


# ---------------------------------------------------------------------------------- reports/table.md
TABLE_COLUMNS = {"area_um2": "area (um2)", "power_mW": "power (mW)", "swing_mV": "swing (mV)",
                 "fo1_ps": "FO1 delay (ps)"}


def table_row(cell: str, path: Path = TABLE_MD) -> dict:
    """{area_um2, power_mW, swing_mV, fo1_ps} of the cell's row of reports/table.md (typ 27 C)."""
    where = f"{Path(path).name} {cell}"
    rows = md_table(_read(path, "report"), "cell", heading="## typ 27 C", where=Path(path).name)
    row = _one(rows, where, cell=cell)
    return {k: Figure(_col(row, c, where), f"{where} {c}") for k, c in TABLE_COLUMNS.items()}


# ---------------------------------------------------------------------------------- datasheets
_SIZE = re.compile(r"^Size (\S+) x (\S+) um \((\S+) um2\)\.$", re.M)
_ARC = re.compile(r"^(\w+)>(\w+) (\S+)$")


def datasheet_size(cell: str, path: Path | None = None) -> dict:
    """{width_um, height_um, area_um2} from the datasheet's `Size W x H um (A um2).` line."""
    path = Path(path or CELLS_DOC / f"{cell}.md")
    m = _SIZE.findall(_read(path, "datasheet"))
    need(len(m) == 1, f"{path.name}: {len(m)} size lines, want exactly one")
    w, h, a = m[0]
    where = f"{path.name} size"
    return {"width_um": Figure(w, where), "height_um": Figure(h, where), "area_um2": Figure(a, where)}


def datasheet_row(cell: str, corner: str, T: float, path: Path | None = None) -> dict:
    """{swing_mV, tail_uA_max, power_mW, fo1: {arc: ps}} of the characterisation row."""
    path = Path(path or CELLS_DOC / f"{cell}.md")
    where = f"{path.name} {corner} {_temp(T)} C"
    rows = md_table(_read(path, "datasheet"), "corner", heading="## Characterisation", where=path.name)
    row = _one(rows, where, corner=corner, **{"T (C)": _temp(T)})
    out = {"swing_mV": Figure(_col(row, "swing (mV)", where), f"{where} swing"),
           "tail_uA_max": Figure(_col(row, "VCC current, largest (uA)", where), f"{where} current"),
           "power_mW": Figure(_col(row, "power (mW)", where), f"{where} power"), "fo1": {}}
    for item in _col(row, "FO1 arcs (ps)", where).split(","):
        m = _ARC.fullmatch(item.strip())
        need(m, f"{where}: garbled FO1 arc {item.strip()!r}")
        out["fo1"][f"{m.group(1)}->{m.group(2)}"] = Figure(m.group(3), f"{where} FO1 {item.strip()}")
    return out


# ---------------------------------------------------------------------------------- Liberty
def liberty_path(corner: str, T: float) -> Path:
    return LIB_DIR / f"idring_{corner}_3p30V_{'m' if T < 0 else ''}{abs(float(T)):g}C.lib"


def liberty_area(cell: str, path: Path) -> Figure:
    """The `area` attribute of `cell (<cell>)` in a Liberty file, read as text."""
    path = Path(path)
    text = _read(path, "Liberty file")
    heads = [m.end() for m in re.finditer(rf'\bcell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*\{{', text)]
    need(len(heads) == 1, f"{path.name}: {len(heads)} groups cell ({cell}), want exactly one")
    nxt = re.search(r"\bcell\s*\(", text[heads[0]:])
    body = text[heads[0]:heads[0] + nxt.start()] if nxt else text[heads[0]:]
    m = re.findall(r"(?m)^\s*area\s*:\s*([^;]*);", body)
    need(len(m) == 1, f"{path.name} cell ({cell}): {len(m)} area attributes, want exactly one")
    return Figure(m[0], f"{path.name} cell ({cell}) area")


# ---------------------------------------------------------------------------------- comparisons
class Check:
    """One published figure against the independent measurement of it."""

    def __init__(self, what: str, measured: float, published: float, figure: str, one_sided: bool = False):
        self.what, self.measured, self.published, self.figure = what, float(measured), published, figure
        self.rel, self.abs = tolerance(figure)
        # one-sided: the published figure is a largest over arcs the bench measures one of
        self.ok = (at_least if one_sided else agree)(measured, published, self.rel, self.abs)

    def __repr__(self):
        d = float(self.published) / self.measured - 1 if self.measured else float("inf")
        return (f"{self.what}: published {float(self.published):g}, measured {self.measured:.4g} "
                f"({d:+.1%}; {self.figure} within {self.rel:g}) {'ok' if self.ok else 'DISAGREES'}")


SIM_FIGURES = {"swing_mV": "published_swing", "tail_uA": "published_current", "delay_ps": "published_delay",
               "rise_ps": "published_transition", "fall_ps": "published_transition"}


def sim_checks(rec: dict, path: Path = SIM_MD) -> list:
    """reports/sim.md's row of each arc the bench measured: swing, tail (mean), FO1 delay, Z_P
    rise and fall."""
    out = []
    for arc, a in rec["arcs"].items():
        row = sim_row(rec["cell"], rec["corner"], rec["temp_C"], arc, path)
        measured = {"swing_mV": rec["swing_mV"], "tail_uA": rec["tail_uA"], **a}
        out += [Check(f"sim.md {rec['cell']} {rec['corner']} {rec['temp_C']:g} C {arc} {k}", measured[k], row[k], f)
                for k, f in SIM_FIGURES.items()]
    return out


def datasheet_checks(rec: dict, path: Path | None = None) -> list:
    """The datasheet's characterisation row: swing, VCC current largest, power, each measured
    arc's FO1 delay."""
    row = datasheet_row(rec["cell"], rec["corner"], rec["temp_C"], path)
    where = f"{rec['cell']}.md {rec['corner']} {rec['temp_C']:g} C"
    out = [Check(f"{where} swing", rec["swing_mV"], row["swing_mV"], "published_swing"),
           Check(f"{where} VCC current largest", rec["tail_uA_max"], row["tail_uA_max"], "published_current"),
           Check(f"{where} power", rec["power_mW"], row["power_mW"], "published_power")]
    for arc, a in rec["arcs"].items():
        need(arc in row["fo1"], f"{where}: no FO1 arc {arc} (has {', '.join(row['fo1'])})")
        out.append(Check(f"{where} FO1 {arc}", a["delay_ps"], row["fo1"][arc], "published_delay"))
    return out


def table_checks(rec: dict, path: Path = TABLE_MD, datasheet: Path | None = None) -> list:
    """reports/table.md's row (typ 27 C): power, swing, and the FO1 delay, the cell's largest FO1
    arc: against the measured arc where the datasheet names that arc the largest, otherwise a
    lower bound (the largest of the arcs is at least the measured one)."""
    need((rec["corner"], float(rec["temp_C"])) == ("typ", 27.0), "reports/table.md holds typ 27 C only")
    row = table_row(rec["cell"], path)
    where = f"table.md {rec['cell']}"
    fo1 = datasheet_row(rec["cell"], "typ", 27.0, datasheet)["fo1"]
    largest = max(fo1, key=lambda a: float(fo1[a]))
    slowest = max(rec["arcs"], key=lambda a: rec["arcs"][a]["delay_ps"])
    return [Check(f"{where} power", rec["power_mW"], row["power_mW"], "published_power"),
            Check(f"{where} swing", rec["swing_mV"], row["swing_mV"], "published_swing"),
            Check(f"{where} FO1 delay ({slowest}{'' if largest in rec['arcs'] else f'; largest {largest}, a bound'})",
                  rec["arcs"][slowest]["delay_ps"], row["fo1_ps"], "published_delay", one_sided=largest not in rec["arcs"])]


def area_checks(cell: str, measured: dict, datasheet: Path | None = None, table: Path = TABLE_MD,
                libs: list | None = None) -> list:
    """The GDS boundary's width, height and area against the datasheet's size line, the area in
    reports/table.md and each Liberty file's `area`."""
    size = datasheet_size(cell, datasheet)
    out = [Check(f"{cell}.md {k}", measured[k], size[k], "published_area") for k in ("width_um", "height_um", "area_um2")]
    out.append(Check(f"table.md {cell} area", measured["area_um2"], table_row(cell, table)["area_um2"], "published_area"))
    for lib in libs if libs is not None else [liberty_path("typ", 27), liberty_path("slow", 125)]:
        # the Liberty area is a Liberty entry: its tolerance is the Liberty bench's (indep.area)
        out.append(Check(f"{Path(lib).name} {cell} area", measured["area_um2"], liberty_area(cell, lib), "area"))
    return out
