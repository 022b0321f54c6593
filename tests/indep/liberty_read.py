"""A small Liberty reader of the independent bench's own (no code from idring/views): groups
`name (args) { ... }`, simple attributes `name : value ;`, complex attributes `name (args) ;`.
Anything it cannot find raises CannotJudge: an entry missing from the Liberty is a failed
comparison, never a skip."""
import re
from dataclasses import dataclass, field

from idring.verdict import CannotJudge, need

_TOKEN = re.compile(r'\s*(?:"((?:[^"\\]|\\.)*)"|([{}();:,])|([^\s{}();:,"]+))', re.S)


@dataclass
class Group:
    kind: str
    args: list
    attrs: dict = field(default_factory=dict)        # simple: name -> value (last wins)
    complex: dict = field(default_factory=dict)      # complex: name -> [args of each occurrence]
    groups: list = field(default_factory=list)

    def children(self, kind: str, *args) -> list:
        return [g for g in self.groups if g.kind == kind and (not args or list(args) == g.args[:len(args)])]

    def child(self, kind: str, *args, where: str = "") -> "Group":
        found = self.children(kind, *args)
        need(len(found) == 1, f"{where or self.kind}: {len(found)} {kind} ({', '.join(args)}) groups, want one")
        return found[0]

    def attr(self, name: str, where: str = ""):
        need(name in self.attrs, f"{where or self.kind}: no {name}")
        return self.attrs[name]


def _tokens(text: str) -> list:
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\\\n", " ", text)
    out, k = [], 0
    while k < len(text):
        m = _TOKEN.match(text, k)
        if not m or m.end() == k:
            if text[k:].strip() == "":
                break
            raise CannotJudge(f"Liberty: unreadable text at {text[k:k + 40]!r}")
        k = m.end()
        if m.group(1) is not None:
            out.append(("str", m.group(1)))
        elif m.group(2):
            out.append(("sym", m.group(2)))
        elif m.group(3):
            out.append(("word", m.group(3)))
    return out


def _value(tok) -> str:
    return tok[1]


def _group_body(toks, k, grp: Group) -> int:
    """Read statements into grp until its closing brace; returns the index after it."""
    while True:
        need(k < len(toks), f"Liberty {grp.kind} ({', '.join(grp.args)}): braces never closed")
        if toks[k] == ("sym", "}"):
            return k + 1
        need(toks[k][0] == "word", f"Liberty: a statement starts with {toks[k][1]!r}")
        name = toks[k][1]
        k += 1
        if toks[k] == ("sym", ":"):
            vals = []
            k += 1
            while toks[k] != ("sym", ";"):
                vals.append(_value(toks[k]))
                k += 1
                need(k < len(toks), f"Liberty {name}: no closing ;")
            grp.attrs[name] = " ".join(vals)
            k += 1
        elif toks[k] == ("sym", "("):
            args = []
            k += 1
            while toks[k] != ("sym", ")"):
                if toks[k] != ("sym", ","):
                    args.append(_value(toks[k]))
                k += 1
                need(k < len(toks), f"Liberty {name}: no closing )")
            k += 1
            if k < len(toks) and toks[k] == ("sym", "{"):
                sub = Group(name, args)
                k = _group_body(toks, k + 1, sub)
                grp.groups.append(sub)
            else:
                grp.complex.setdefault(name, []).append(args)
                if k < len(toks) and toks[k] == ("sym", ";"):
                    k += 1
        else:
            raise CannotJudge(f"Liberty: {name} followed by {toks[k][1]!r}")


def parse(text: str) -> Group:
    """The library group of a Liberty text."""
    need(text.strip(), "Liberty: the text is empty")
    toks = _tokens(text)
    need(len(toks) > 3 and toks[0] == ("word", "library") and toks[1] == ("sym", "("),
         "Liberty: no `library (name) {` at the start")
    root = Group("file", [])
    _group_body(toks + [("sym", "}")], 0, root)
    return root.child("library")


def cell(lib: Group, name: str) -> Group:
    return lib.child("cell", name, where=f"Liberty {lib.args}")


def pin(cel: Group, name: str) -> Group:
    return cel.child("pin", name, where=f"cell {cel.args[0]}")


def timing(p: Group, related: str, timing_type: str | None = None) -> Group:
    """The one timing group of pin p related to `related` (of timing_type, when given; without,
    the one with no timing_type: a combinational arc)."""
    found = [t for t in p.children("timing") if t.attrs.get("related_pin") == related
             and t.attrs.get("timing_type") == timing_type]
    need(len(found) == 1, f"pin {p.args[0]}: {len(found)} timing groups related to {related}"
                          f"{' of type ' + timing_type if timing_type else ''}, want one")
    return found[0]


def table(t: Group, name: str, where: str = "") -> list:
    """The values of table `name` in timing group t, as rows of floats."""
    tb = t.children(name)
    need(len(tb) == 1, f"{where}: {len(tb)} {name} tables, want one")
    rows = tb[0].complex.get("values")
    need(rows and len(rows) == 1, f"{where}: {name} without one values (...)")
    try:
        return [[float(v) for v in row.split(",")] for row in rows[0]]
    except ValueError:
        raise CannotJudge(f"{where}: {name} holds a value that is not a number: {rows[0]}") from None


def number(g: Group, name: str, where: str = "") -> float:
    v = g.attr(name, where)
    try:
        return float(v)
    except ValueError:
        raise CannotJudge(f"{where}: {name} = {v!r} is not a number") from None
