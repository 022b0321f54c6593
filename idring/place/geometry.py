"""The router's output as plain data: rectangles per net and layer, in integer nanometres.

The router writes it, the layout draws it, the z3 proof reads it; the networkx trace never
does (it reads the GDS). One DBU of the kit's GDS is 1 nm, so these are DBU too.
"""
import json
from dataclasses import asdict, dataclass, field
from pathlib import Path

from ..tech import DBU, RULES

# the kit's spacing rules the routes are proved against (nm, from tech.RULES): Metal1 M1.b,
# Metal2..5 Mn.b, Via1..4 Vn.b
SPACING = {"Metal1": round(RULES.m1_space / DBU),
           **{f"Metal{n}": round(RULES.mx_space / DBU) for n in range(2, 6)},
           **{f"Via{n}": round(RULES.via_space / DBU) for n in range(1, 5)}}
# what each cut joins
VIA_LAYERS = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"),
              "Via3": ("Metal3", "Metal4"), "Via4": ("Metal4", "Metal5")}
OBSTACLE = "<cell>"          # net name of a cell's own metal that is no terminal


@dataclass(frozen=True)
class _Span:
    net: str
    layer: str
    x1: int
    y1: int
    x2: int
    y2: int


@dataclass(frozen=True)
class Rect(_Span):
    """A drawn rectangle."""

    def __post_init__(self):
        if not (self.x1 < self.x2 and self.y1 < self.y2):
            raise ValueError(f"empty rectangle {self}")

    @property
    def width(self) -> int:
        return min(self.x2 - self.x1, self.y2 - self.y1)


@dataclass(frozen=True)
class Wire(_Span):
    """A centre-line segment of a routed wire (horizontal or vertical), for lengths and pairs."""

    @property
    def length(self) -> int:
        return abs(self.x2 - self.x1) + abs(self.y2 - self.y1)


@dataclass(frozen=True)
class Pair:
    """A differential pair: P and N trunks side by side at `spacing` (edge to edge) on `layer`,
    total lengths (every Wire of the net) equal within `tolerance`."""
    name: str
    p: str
    n: str
    layer: str
    spacing: int
    width: int
    tolerance: int


@dataclass
class Routes:
    shapes: list = field(default_factory=list)      # Rect: what the router draws
    wires: list = field(default_factory=list)       # Wire: the centre lines of those shapes
    terminals: list = field(default_factory=list)   # Rect: cell pin shapes each net must join
    obstacles: list = field(default_factory=list)   # Rect: cells' own metal near the routes (net OBSTACLE)
    pairs: list = field(default_factory=list)       # Pair
    nets: list = field(default_factory=list)        # every net the routes must connect

    def to_json(self) -> str:
        return json.dumps({k: [asdict(v) if not isinstance(v, str) else v for v in getattr(self, k)]
                           for k in ("nets", "pairs", "terminals", "shapes", "wires", "obstacles")},
                          indent=0, sort_keys=True)

    @classmethod
    def from_json(cls, text: str) -> "Routes":
        d = json.loads(text)
        return cls(shapes=[Rect(**r) for r in d["shapes"]], wires=[Wire(**w) for w in d["wires"]],
                   terminals=[Rect(**r) for r in d["terminals"]], obstacles=[Rect(**r) for r in d["obstacles"]],
                   pairs=[Pair(**p) for p in d["pairs"]], nets=list(d["nets"]))

    def save(self, path: Path) -> Path:
        from ..paths import write_text
        return write_text(path, self.to_json())

    @classmethod
    def load(cls, path: Path) -> "Routes":
        return cls.from_json(Path(path).read_text())
