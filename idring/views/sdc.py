"""The block's timing constraints (SDC), written from docs/spec.md section 9 (sdc.*) and
section 3 (derate.early, derate.late), and the check that an SDC file states exactly those.

Units are the Liberty files': time in ps, capacitance in fF (views/lib/*.lib: time_unit 1ps,
capacitive_load_unit (1, ff)); OpenSTA takes an SDC's units from the first library it reads.

One table, commands_stated(), says which command carries which value of the specification and on what
objects. The writer fills it in; the check reads every command of a file, matches it to its
row with the value as the only free token, and compares that value with the specification.
A command that no row states, a row with no command or with two, and a value off by any amount
are problems; a text with no command or that does not parse cannot be judged.
"""
import math
import re
from pathlib import Path

from .. import paths, spec
from ..verdict import CannotJudge, need

SDC = paths.ROOT / "views" / "sdc"
BLOCK = "idring_block"
CLOCK = "CK"                        # the clock's name; its port is sdc.clock_port
VALUE = "{v}"                       # the free token of a row


def commands_stated() -> list:
    """[(spec key, command template)]: every command the block's SDC carries, VALUE where the
    key's value goes."""
    port = spec.get("sdc.clock_port")
    return [
        ("sdc.clock_period", f"create_clock -name {CLOCK} -period {VALUE} [get_ports {port}]"),
        ("sdc.clock_uncertainty", f"set_clock_uncertainty {VALUE} [get_clocks {CLOCK}]"),
        ("sdc.input_delay", f"set_input_delay {VALUE} -clock {CLOCK} [all_inputs -no_clocks]"),
        ("sdc.output_delay", f"set_output_delay {VALUE} -clock {CLOCK} [all_outputs]"),
        ("sdc.input_transition", f"set_input_transition {VALUE} [all_inputs]"),
        ("sdc.load", f"set_load {VALUE} [all_outputs]"),
        ("sdc.max_transition", f"set_max_transition {VALUE} [current_design]"),
        ("sdc.max_capacitance", f"set_max_capacitance {VALUE} [current_design]"),
        ("derate.early", f"set_timing_derate -early {VALUE}"),
        ("derate.late", f"set_timing_derate -late {VALUE}"),
    ]


def _number(v) -> str:
    return f"{float(v):g}"


def sdc_text() -> str:
    L = [f"# {BLOCK}: constraints of the idring block, written by idring/views/sdc.py from docs/spec.md",
         "# section 9 (sdc.*) and section 3 (derate.early, derate.late); do not edit.",
         "# Units: ps and fF, the Liberty files' (views/lib/*.lib).",
         f"# Clock {CLOCK} on the true rail {spec.get('sdc.clock_port')}; every other input and every output is",
         "# constrained against it."]
    L += [t.replace(VALUE, _number(spec.get(k))) for k, t in commands_stated()]
    return "\n".join(L) + "\n"


def path() -> Path:
    return SDC / f"{BLOCK}.sdc"


def write() -> Path:
    p = path()
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(sdc_text())
    return p


# --- reading an SDC file ---------------------------------------------------------------------
def _words(cmd: str, where: str) -> list:
    """The words of one Tcl command; a bracketed or braced group is one word (its inner spaces
    collapsed to one)."""
    words, cur, stack = [], "", []
    for ch in cmd:
        if ch in "[{":
            stack.append("]" if ch == "[" else "}")
        elif ch in "]}":
            need(stack and stack[-1] == ch, f"{where}: unbalanced {ch!r} in {cmd.strip()!r}")
            stack.pop()
        if ch.isspace() and not stack:
            if cur:
                words.append(cur)
            cur = ""
        else:
            cur += " " if ch.isspace() else ch
    need(not stack, f"{where}: a bracket is never closed in {cmd.strip()!r}")
    if cur:
        words.append(cur)
    return [re.sub(r"([\[{]) | (?=[\]}])", r"\1", re.sub(r" +", " ", w)) for w in words]


def read(text: str) -> list:
    """[(line number, [words])] of every command of an SDC text (comments and blank lines
    dropped, continued lines joined, `;` separating commands)."""
    out, buf, start = [], "", None
    for n, ln in enumerate(text.splitlines(), 1):
        if start is None:
            if not ln.strip() or ln.lstrip().startswith("#"):
                continue
            start = n
        if ln.rstrip().endswith("\\"):
            buf += ln.rstrip()[:-1] + " "
            continue
        buf += ln
        for cmd in buf.split(";"):
            if cmd.strip() and not cmd.lstrip().startswith("#"):
                out.append((start, _words(cmd, f"SDC line {start}")))
        buf, start = "", None
    need(start is None, "SDC: the text ends inside a continued line")
    need(out, "SDC: no command in the text")
    return out


def problems(text: str, where: str = "SDC") -> list:
    """Every way the SDC text departs from docs/spec.md (commands_stated()): [] when it states each
    command once, with the specification's value, and nothing else."""
    rows = [(k, _words(t, "docs/spec.md")) for k, t in commands_stated()]
    seen = {k: [] for k, _ in rows}
    probs = []
    for n, words in read(text):
        row = next(((k, t) for k, t in rows
                    if len(t) == len(words) and all(a == b for a, b in zip(t, words) if a != VALUE)), None)
        if row is None:
            probs.append(f"{where} line {n}: {' '.join(words)!r} is not a command docs/spec.md section 9 states "
                         "(or not in its stated form)")
            continue
        key, t = row
        seen[key].append(n)
        raw = words[t.index(VALUE)]
        try:
            got = float(raw)
        except ValueError:
            raise CannotJudge(f"{where} line {n}: {raw!r} is not a number ({' '.join(words)!r})") from None
        want = float(spec.get(key))
        if not math.isclose(got, want, rel_tol=1e-12, abs_tol=1e-12):
            probs.append(f"{where} line {n}: {words[0]} {got:g}, docs/spec.md {key} = {want:g}")
    for key, lines in seen.items():
        if not lines:
            probs.append(f"{where}: no command for {key} (docs/spec.md)")
        elif len(lines) > 1:
            probs.append(f"{where}: {key} stated {len(lines)} times (lines {lines}): the last one wins in a tool")
    return probs


if __name__ == "__main__":          # `python -m idring.views.sdc` rewrites views/sdc/
    print(write())
