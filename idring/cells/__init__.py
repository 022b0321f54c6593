"""The idring cell registry: every cell by name, in library order."""
from . import cml2cmos, cmos2cml, cml_bias, cml_buf, cml_logic, cml_seq, ecl_logic, support, tie

_ALL = [*cml_buf.SPECS, *cml_logic.SPECS, *ecl_logic.SPECS, *cml_seq.SPECS, *cml2cmos.SPECS, *cmos2cml.SPECS, *tie.SPECS, *cml_bias.SPECS,
        *support.SPECS]
REGISTRY = {s.name: s for s in _ALL}


class UnknownCell(KeyError):
    def __str__(self):
        return f"unknown cell {self.args[0]!r}; known: {', '.join(REGISTRY)}"


def get(name: str):
    try:
        return REGISTRY[name]
    except KeyError:
        raise UnknownCell(name) from None


def names() -> list:
    return list(REGISTRY)
