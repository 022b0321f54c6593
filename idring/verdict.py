"""What every check returns when it cannot judge: a missing tool, file or report section, an
empty or unparsed input, a crash or an undecided proof is never a pass, a zero or a skip."""


class CannotJudge(RuntimeError):
    """The check's input is missing, empty or garbled, so no verdict can be given."""


def need(cond, what: str):
    """Raise CannotJudge(what) unless `cond` holds; returns `cond`."""
    if not cond:
        raise CannotJudge(what)
    return cond


def field(rec: dict, key: str, where: str = ""):
    """rec[key], or CannotJudge naming the record when it lacks the field or holds None."""
    if not isinstance(rec, dict) or rec.get(key) is None:
        name = where or (f"{rec.get('cell', '?')} {rec.get('corner', '?')} {rec.get('temp_C', '?')} C"
                         if isinstance(rec, dict) else repr(rec)[:60])
        raise CannotJudge(f"{name}: no {key!r} in the record")
    return rec[key]


def read_into(obj, path, what: str):
    """obj.read(path) for a KLayout object (a Layout, a LayoutVsSchematic, ...), or CannotJudge
    naming `what` when the file is missing, empty or does not read; returns obj."""
    from pathlib import Path
    path = Path(path)
    need(path.is_file(), f"{what} {path} is missing")
    need(path.stat().st_size > 0, f"{what} {path} is empty")
    try:
        obj.read(str(path))
    except RuntimeError as e:
        raise CannotJudge(f"{what} {path} does not read: {e}") from None
    return obj


def read_json(path, what: str = "record"):
    """The JSON held in `path`, or CannotJudge when the file is missing or not JSON."""
    import json
    from pathlib import Path
    path = Path(path)
    need(path.exists(), f"{path}: no {what}")
    try:
        return json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as e:
        raise CannotJudge(f"{path}: garbled {what}, not JSON ({e})") from None
