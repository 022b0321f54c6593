"""Damaged copies of a committed Liberty text, each caught by the independent Liberty bench's
comparison (tests/indep/compare.py) against the same measurement as the clean check. Each
function takes the Liberty text and returns the damaged text (the caller writes it where it
wants); ValueError when the text holds nothing to damage."""
import re


def _group(text: str, head: str, start: int = 0, end: int | None = None) -> tuple:
    """(start, end) of the brace group whose header matches regex `head` inside text[start:end]."""
    end = len(text) if end is None else end
    m = re.compile(head).search(text, start, end)
    if not m:
        raise ValueError(f"no group {head!r} in the Liberty text")
    k = text.index("{", m.start()) + 1
    depth = 1
    while depth:
        if k >= end:
            raise ValueError(f"group {head!r}: braces never closed")
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        k += 1
    return m.start(), k


def _pin(text: str, cell: str, pin: str) -> tuple:
    c0, c1 = _group(text, rf"\bcell \({re.escape(cell)}\) \{{")
    return _group(text, rf"\bpin \({re.escape(pin)}\) \{{", c0, c1)


def _timing(text: str, cell: str, pin: str, related: str) -> tuple:
    """(start, end) of the combinational or clock timing group related to `related` on the pin."""
    p0, p1 = _pin(text, cell, pin)
    k = p0
    while True:
        t0, t1 = _group(text, r"\btiming \(\) \{", k, p1)
        body = text[t0:t1]
        if f'related_pin : "{related}";' in body and "setup_" not in body and "hold_" not in body:
            return t0, t1
        k = t1


def _table(text: str, cell: str, pin: str, related: str, table: str) -> tuple:
    """(start, end) of the `values (...)` text of a table."""
    t0, t1 = _timing(text, cell, pin, related)
    m = re.compile(rf"\b{table} \(\w+\) \{{\s*values \((.*?)\);", re.S).search(text, t0, t1)
    if not m:
        raise ValueError(f"{cell}.{pin} ({related}): no {table}")
    return m.start(1), m.end(1)


def _rows(values: str) -> list:
    return [[float(v) for v in r.split(",")] for r in re.findall(r'"([^"]*)"', values)]


def _values(rows: list) -> str:
    return ", ".join('"' + ", ".join(f"{v:.4g}" for v in r) + '"' for r in rows)


def _replace(text: str, span: tuple, new: str) -> str:
    return text[:span[0]] + new + text[span[1]:]


def _swap_tables(text: str, cell: str, pin: str, related: str, one: str, other: str) -> str:
    """The values of two tables of one arc exchanged."""
    a, b = _table(text, cell, pin, related, one), _table(text, cell, pin, related, other)
    va, vb = text[a[0]:a[1]], text[b[0]:b[1]]
    for span, new in sorted([(a, vb), (b, va)], key=lambda s: s[0][0], reverse=True):
        text = _replace(text, span, new)      # the later span first: the earlier one keeps its place
    return text


def swapped_delays(text: str, cell: str, pin: str, related: str) -> str:
    """Deliberate test bug: cell_rise and cell_fall of one arc exchanged (the tables' values)."""
    return _swap_tables(text, cell, pin, related, "cell_rise", "cell_fall")


def flipped_sense(text: str, cell: str, pin: str, related: str) -> str:
    """Deliberate test bug: the timing_sense of one arc flipped (positive_unate <-> negative_unate)."""
    t0, t1 = _timing(text, cell, pin, related)
    body = text[t0:t1]
    m = re.search(r"timing_sense : (positive_unate|negative_unate);", body)
    if not m:
        raise ValueError(f"{cell}.{pin} ({related}): no timing_sense")
    other = "negative_unate" if m.group(1) == "positive_unate" else "positive_unate"
    return text[:t0] + body.replace(m.group(0), f"timing_sense : {other};") + text[t1:]


def doubled_table(text: str, cell: str, pin: str, related: str, table: str) -> str:
    """Deliberate test bug: every value of one table written twice as large."""
    span = _table(text, cell, pin, related, table)
    return _replace(text, span, _values([[2 * v for v in r] for r in _rows(text[span[0]:span[1]])]))


def swapped_transitions(text: str, cell: str, pin: str, related: str) -> str:
    """Deliberate test bug: rise_transition and fall_transition of one arc exchanged (as the old
    generator gave the complementary rail the true rail's tables, rise and fall exchanged)."""
    return _swap_tables(text, cell, pin, related, "rise_transition", "fall_transition")


def transposed_table(text: str, cell: str, pin: str, related: str, table: str) -> str:
    """Deliberate test bug: one 3x3 table written transposed (input transition and load exchanged)."""
    span = _table(text, cell, pin, related, table)
    rows = _rows(text[span[0]:span[1]])
    return _replace(text, span, _values([list(c) for c in zip(*rows)]))


def halved_capacitance(text: str, cell: str, pin: str) -> str:
    """Deliberate test bug: one input pin's capacitance written half as large."""
    p0, p1 = _pin(text, cell, pin)
    body = text[p0:p1]
    m = re.search(r"capacitance : ([0-9.eE+-]+);", body)
    if not m:
        raise ValueError(f"{cell}.{pin}: no capacitance")
    return text[:p0] + body.replace(m.group(0), f"capacitance : {float(m.group(1)) / 2:.4g};", 1) + text[p1:]
