"""Magic .mag writer"""

from dataclasses import dataclass, field

# Magic's internal unit under "magscale 1 2" is 5 nm
GRID_NM = 5

# Types that share a plane, highest first; a contact also cuts the routing layer above it
PLANES = {
    "well": ["nwell", "pwell"],
    "active": ["ndiffc", "pdiffc", "polycont", "nmos", "nmoslvt", "pmos", "pmoshvt",
               "ndiff", "pdiff", "poly"],
    "locali": ["viali", "ndiffc", "pdiffc", "polycont", "locali"],
    "metal1": ["viali", "metal1"],
}
HOME = {"ndiffc": "active", "pdiffc": "active", "polycont": "active", "viali": "locali"}
LAYERS = {name for names in PLANES.values() for name in names}
ORDER = ["nwell", "pwell", "nmos", "nmoslvt", "pmos", "pmoshvt", "ndiff", "pdiff",
         "ndiffc", "pdiffc", "poly", "polycont", "locali", "viali", "metal1"]

PORT_KINDS = {
    "input": ("signal", "input"),
    "output": ("signal", "output"),
    "power": ("power", "bidirectional"),
    "ground": ("ground", "bidirectional"),
}


def units(value_um):
    """Convert microns to internal units, refusing any value off the 5 nm grid."""
    scaled = value_um * 1000 / GRID_NM
    whole = round(scaled)
    if abs(scaled - whole) > 1e-6:
        raise ValueError(f"{value_um} um is off the {GRID_NM} nm grid")
    return whole


@dataclass(frozen=True)
class Rect:
    x1: int
    y1: int
    x2: int
    y2: int

    def __post_init__(self):
        if self.x2 <= self.x1 or self.y2 <= self.y1:
            raise ValueError(f"empty rectangle {self}")

    @classmethod
    def um(cls, x1, y1, x2, y2):
        return cls(units(x1), units(y1), units(x2), units(y2))


@dataclass
class Label:
    layer: str
    rect: Rect
    text: str
    port: int
    kind: str
    abutment: bool = False


@dataclass
class Layout:
    name: str
    rects: dict = field(default_factory=dict)
    labels: list = field(default_factory=list)
    properties: dict = field(default_factory=dict)

    def add(self, layer, rect):
        if layer not in LAYERS:
            raise ValueError(f"unknown Magic layer {layer!r}")
        self.rects.setdefault(layer, []).append(rect)

    def add_um(self, layer, x1, y1, x2, y2):
        self.add(layer, Rect.um(x1, y1, x2, y2))

    def label(self, layer, rect, text, port, kind, abutment=False):
        if kind not in PORT_KINDS:
            raise ValueError(f"unknown port kind {kind!r}")
        if layer not in LAYERS:
            raise ValueError(f"unknown Magic layer {layer!r}")
        self.labels.append(Label(layer, rect, text, port, kind, abutment))

    def bbox(self):
        return [int(value) for value in self.properties["FIXED_BBOX"].split()]

    def regions(self):
        """Resolve overlaps plane by plane and return non-overlapping rectangles per layer."""
        result = {}
        for plane, names in PLANES.items():
            drawn = [(rank, rect) for rank, name in enumerate(names)
                     for rect in self.rects.get(name, [])]
            if not drawn:
                continue
            xs = sorted({edge for _, r in drawn for edge in (r.x1, r.x2)})
            ys = sorted({edge for _, r in drawn for edge in (r.y1, r.y2)})
            x_index = {x: i for i, x in enumerate(xs)}
            y_index = {y: i for i, y in enumerate(ys)}
            owner = {}
            for rank, r in drawn:
                for i in range(x_index[r.x1], x_index[r.x2]):
                    for j in range(y_index[r.y1], y_index[r.y2]):
                        if owner.get((i, j), len(names)) > rank:
                            owner[(i, j)] = rank
            for rank, name in enumerate(names):
                if HOME.get(name, plane) != plane:
                    continue
                cells = {key for key, value in owner.items() if value == rank}
                if cells:
                    result.setdefault(name, []).extend(_merge(cells, xs, ys))
        return result

    def text(self):
        lines = ["magic", "tech sky130A", "magscale 1 2", "timestamp 0"]
        regions = self.regions()
        for name in ORDER:
            if name in regions:
                lines.append(f"<< {name} >>")
                for r in sorted(regions[name], key=lambda r: (r.y1, r.x1)):
                    lines.append(f"rect {r.x1} {r.y1} {r.x2} {r.y2}")
        if self.labels:
            lines.append("<< labels >>")
            for label in self.labels:
                r = label.rect
                use, direction = PORT_KINDS[label.kind]
                lines.append(f"flabel {label.layer} s {r.x1} {r.y1} {r.x2} {r.y2} 0 "
                             f"FreeSans 200 0 0 0 {label.text}")
                extra = " abutment" if label.abutment else ""
                lines.append(f"port {label.port} nsew {use} {direction}{extra}")
        if self.properties:
            lines.append("<< properties >>")
            for key, value in self.properties.items():
                lines.append(f"string {key} {value}")
        lines.append("<< end >>")
        return "\n".join(lines) + "\n"

    def write(self, path):
        with open(path, "w") as handle:
            handle.write(self.text())


def _merge(cells, xs, ys):
    """Turn a set of grid cells into few rectangles: row runs, then stacked alike runs."""
    runs_by_row = {}
    for j in sorted({j for _, j in cells}):
        row = sorted(i for i, jj in cells if jj == j)
        runs = []
        start = previous = row[0]
        for i in row[1:]:
            if i != previous + 1:
                runs.append((start, previous + 1))
                start = i
            previous = i
        runs.append((start, previous + 1))
        runs_by_row[j] = runs
    rects = []
    open_runs = {}
    for j in sorted(runs_by_row):
        next_open = {}
        for run in runs_by_row[j]:
            if run in open_runs and open_runs[run][1] == j:
                next_open[run] = (open_runs[run][0], j + 1)
            else:
                next_open[run] = (j, j + 1)
        for run, (j1, j2) in open_runs.items():
            if run not in next_open or next_open[run][0] != j1:
                rects.append(Rect(xs[run[0]], ys[j1], xs[run[1]], ys[j2]))
        open_runs = next_open
    for run, (j1, j2) in open_runs.items():
        rects.append(Rect(xs[run[0]], ys[j1], xs[run[1]], ys[j2]))
    return rects
