"""The specification (docs/spec.md), read once: every limit, condition and constraint value the
project judges or writes lives in that document's tables and nowhere else.

A table whose header row starts `| key | value | unit |` holds one value a row: a number, a
comma-separated list of numbers or words, or a word. The corner table (`| corner | npn13G2 |`)
holds the kit's `.lib` sections per corner. Anything else in the document is prose.

A key asked for that the document does not hold, a row that does not parse, or a key written
twice is an error at import: the project does not run on a half-read specification.
"""
import re
from pathlib import Path

DOC = Path(__file__).resolve().parents[1] / "docs" / "spec.md"


class SpecError(ValueError):
    """The specification is missing, garbled, or lacks what was asked of it."""


def _cells(line: str) -> list:
    """The cells of a Markdown table row; `\\|` is a literal bar inside a cell."""
    return [c.strip().replace("\\|", "|") for c in re.split(r"(?<!\\)\|", line.strip().strip("|"))]


def _number(s: str):
    try:
        return int(s) if re.fullmatch(r"[-+]?\d+", s) else float(s)
    except ValueError:
        return None


def _value(raw: str):
    parts = [p.strip() for p in raw.split(",")]
    vals = [_number(p) for p in parts]
    if len(parts) == 1:
        return vals[0] if vals[0] is not None else parts[0]
    if all(v is not None for v in vals):
        return tuple(vals)
    if any(v is not None for v in vals):
        raise SpecError(f"value {raw!r} mixes numbers and words")
    return tuple(parts)


def tables(text: str) -> list:
    """[(section, columns, [(line number, cells)])] of every Markdown table of a document: its
    header row's cells, its body rows (the |---| row under the header skipped), and the number
    of the numbered heading above it ("4.1", "11"; None before the first)."""
    out, section, lines, k = [], None, text.splitlines(), 0
    while k < len(lines):
        m = re.match(r"#{2,4}\s+(\d+(?:\.\d+)*)\.?\s", lines[k])
        if m:
            section = m.group(1)
        if not lines[k].startswith("|"):
            k += 1
            continue
        cols = _cells(lines[k])
        k += 1
        if k < len(lines) and lines[k].startswith("|") and all(re.fullmatch(r":?-+:?", c) for c in _cells(lines[k])):
            k += 1
        body = []
        while k < len(lines) and lines[k].startswith("|"):
            body.append((k + 1, _cells(lines[k])))
            k += 1
        out.append((section, cols, body))
    return out


def parse(text: str) -> tuple:
    """({key: value}, {key: unit}, {corner: {npn13G2, rppd/rsil, MOS, extraction}}) of a document."""
    values, units, corners = {}, {}, {}
    for _, cols, body in tables(text):
        if cols[:3] == ["key", "value", "unit"]:
            for n, row in body:
                if len(row) != len(cols) or not re.fullmatch(r"[a-z0-9_]+(\.[a-z0-9_]+)+", row[0]) or not row[1]:
                    raise SpecError(f"{DOC.name} line {n}: a row of a key table must be `| key | value | unit | ...` "
                                    f"with a dotted lower-case key and a value, got {row}")
                if row[0] in values:
                    raise SpecError(f"{DOC.name} line {n}: {row[0]} is stated twice")
                values[row[0]] = _value(row[1])
                units[row[0]] = row[2]
        elif cols[:2] == ["corner", "npn13G2"]:
            for n, row in body:
                if len(row) != len(cols):
                    raise SpecError(f"{DOC.name} line {n}: a corner row needs {len(cols)} cells, got {row}")
                corners[row[0]] = dict(zip(cols[1:], row[1:]))
    return values, units, corners


def load(path: Path = DOC) -> tuple:
    path = Path(path)
    if not path.exists():
        raise SpecError(f"the specification {path} is missing")
    values, units, corners = parse(path.read_text())
    if not values or not corners:
        raise SpecError(f"{path}: no key table or no corner table found")
    return values, units, corners


VALUES, UNITS, CORNERS = load()


def get(key: str):
    """The value stated for `key` (a number, a tuple, or a word)."""
    if key not in VALUES:
        raise SpecError(f"docs/spec.md states no {key!r}")
    return VALUES[key]


def floats(key: str) -> tuple:
    """A list value as a tuple of floats."""
    v = get(key)
    v = v if isinstance(v, tuple) else (v,)
    if not all(isinstance(x, (int, float)) for x in v):
        raise SpecError(f"docs/spec.md {key!r} is {v}, not numbers")
    return tuple(float(x) for x in v)


def words(key: str) -> list:
    v = get(key)
    return list(v) if isinstance(v, tuple) else [v]


def corner_sections(corner: str) -> tuple:
    """(hbt, res, mos) `.lib` sections of a corner."""
    if corner not in CORNERS:
        raise SpecError(f"docs/spec.md states no corner {corner!r} (known: {', '.join(CORNERS)})")
    c = CORNERS[corner]
    return c["npn13G2"], c["rppd/rsil"], c["MOS"]
