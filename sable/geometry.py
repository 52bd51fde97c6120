# Geometry core

from dataclasses import dataclass, field

from sable.layers import DIFF, LAYERS, LABEL_LAYERS, LICON, MCON, POLY, TAP, layer

GRID = 5

# Cut rules of the kit's general set, in nm, which the core holds every drawn cell
# to, whatever the layer table generates: licon.1 and ct.1 ask a cut of exactly
# 0.17 x 0.17 um, and licon.11 0.055 um from a licon on diffusion or tap to a gate.
EXACT_CUTS = {LICON.gds: ('licon', 170, 'licon.1'), MCON.gds: ('mcon', 170, 'ct.1')}
LICON_TO_GATE = 55


class GeometryError(ValueError):
    pass


def snap_check(value, what='coordinate'):
    if not isinstance(value, int) or isinstance(value, bool):
        raise GeometryError(f'{what} {value!r} is not an integer number of nanometres')
    if value % GRID:
        raise GeometryError(f'{what} {value} nm is off the {GRID} nm grid')
    return value


@dataclass(frozen=True)
class Box:
    x1: int
    y1: int
    x2: int
    y2: int

    def __post_init__(self):
        for value in (self.x1, self.y1, self.x2, self.y2):
            snap_check(value)
        if self.x2 <= self.x1 or self.y2 <= self.y1:
            raise GeometryError(f'empty box {self.x1} {self.y1} {self.x2} {self.y2}')

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1

    def moved(self, dx, dy):
        return Box(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    def grown(self, d):
        return Box(self.x1 - d, self.y1 - d, self.x2 + d, self.y2 + d)

    def overlaps(self, other):
        return (self.x1 < other.x2 and other.x1 < self.x2
                and self.y1 < other.y2 and other.y1 < self.y2)

    def contains(self, other):
        return (self.x1 <= other.x1 and self.y1 <= other.y1
                and other.x2 <= self.x2 and other.y2 <= self.y2)

    def transformed(self, transform):
        xa, ya = transform.apply(self.x1, self.y1)
        xb, yb = transform.apply(self.x2, self.y2)
        return Box(min(xa, xb), min(ya, yb), max(xa, xb), max(ya, yb))

    def subtract(self, other):
        if not self.overlaps(other):
            return [self]
        pieces = []
        if other.y1 > self.y1:
            pieces.append(Box(self.x1, self.y1, self.x2, other.y1))
        if other.y2 < self.y2:
            pieces.append(Box(self.x1, other.y2, self.x2, self.y2))
        low, high = max(self.y1, other.y1), min(self.y2, other.y2)
        if other.x1 > self.x1:
            pieces.append(Box(self.x1, low, other.x1, high))
        if other.x2 < self.x2:
            pieces.append(Box(other.x2, low, self.x2, high))
        return pieces


def subtract_all(boxes, cutters):
    result = list(boxes)
    for cutter in cutters:
        result = [piece for box in result for piece in box.subtract(cutter)]
    return result


def union_area(boxes):
    """Area in nm2 that the boxes cover, where they overlap counted once."""
    boxes = set(boxes)
    edges = sorted({x for box in boxes for x in (box.x1, box.x2)})
    area = 0
    for left, right in zip(edges, edges[1:]):
        spans = sorted((box.y1, box.y2) for box in boxes if box.x1 <= left and right <= box.x2)
        covered, top = 0, None
        for y1, y2 in spans:
            if top is None or y1 >= top:
                covered += y2 - y1
                top = y2
            elif y2 > top:
                covered += y2 - top
                top = y2
        area += covered * (right - left)
    return area


@dataclass(frozen=True)
class Transform:
    """Orientation, then offset. Orientations: R0, MX (y mirrored), MY, R180."""
    dx: int = 0
    dy: int = 0
    orientation: str = 'R0'

    def __post_init__(self):
        if self.orientation not in ('R0', 'MX', 'MY', 'R180'):
            raise GeometryError(f'unknown orientation {self.orientation}')
        snap_check(self.dx)
        snap_check(self.dy)

    @property
    def matrix(self):
        return {'R0': (1, 0, 0, 1), 'MX': (1, 0, 0, -1),
                'MY': (-1, 0, 0, 1), 'R180': (-1, 0, 0, -1)}[self.orientation]

    def apply(self, x, y):
        a, b, c, d = self.matrix
        return a * x + b * y + self.dx, c * x + d * y + self.dy


@dataclass(frozen=True)
class Rect:
    layer: str
    box: Box
    net: str | None = None

    def __post_init__(self):
        layer(self.layer)


@dataclass(frozen=True)
class Label:
    layer: str
    text: str
    box: Box
    port: int
    use: str = 'signal'
    direction: str = 'input'

    def __post_init__(self):
        if self.layer not in LABEL_LAYERS:
            raise GeometryError(f'labels are not allowed on {self.layer}')
        # Magic puts the text at the box centre, which must stay on the grid.
        if (self.box.x1 + self.box.x2) % (2 * GRID) or (self.box.y1 + self.box.y2) % (2 * GRID):
            raise GeometryError(f'label {self.text} has its centre off the grid')

    @property
    def centre(self):
        return (self.box.x1 + self.box.x2) // 2, (self.box.y1 + self.box.y2) // 2


def path(layer_name, width, points, net=None):
    """Manhattan path as rectangles, each segment extended by half the width."""
    if width % (2 * GRID):
        raise GeometryError(f'path width {width} must be an even number of grid steps')
    half = width // 2
    rects = []
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        if xa != xb and ya != yb:
            raise GeometryError(f'path segment {xa},{ya} to {xb},{yb} is not Manhattan')
        box = Box(min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)
        rects.append(Rect(layer_name, box, net))
    return rects


def cut_positions(length, cuts):
    """Cuts along one side of a contact area: (first offset, count, pitch).

    Cuts are centred in the area less its border, and an odd leftover is split
    with the smaller part first, on the grid.
    """
    usable = length - 2 * cuts.border
    pitch = cuts.size + cuts.separation
    count = (usable + cuts.separation) // pitch
    if count < 1:
        raise GeometryError(f'contact area of {length} nm holds no {cuts.size} nm cut')
    leftover = usable - (count * pitch - cuts.separation)
    first = cuts.border + (leftover // (2 * GRID)) * GRID
    return first, count, pitch


def cut_boxes(box, cuts):
    x0, nx, px = cut_positions(box.width, cuts)
    y0, ny, py = cut_positions(box.height, cuts)
    return [Box(box.x1 + x0 + i * px, box.y1 + y0 + j * py,
                box.x1 + x0 + i * px + cuts.size, box.y1 + y0 + j * py + cuts.size)
            for j in range(ny) for i in range(nx)]


def contact(layer_name, box, net=None):
    """Cut array: one contact area whose cuts both writers generate the same way."""
    spec = layer(layer_name)
    if spec.cuts is None:
        raise GeometryError(f'{layer_name} is not a contact layer')
    cut_boxes(box, spec.cuts)
    return Rect(layer_name, box, net)


@dataclass(frozen=True)
class Transistor:
    """A gate: poly crossing diffusion. The channel box is length along x, width along y."""
    kind: str
    channel: Box
    name: str = ''

    def __post_init__(self):
        if self.kind not in ('nmos', 'pmoshvt'):
            raise GeometryError(f'unknown transistor kind {self.kind}')

    @property
    def length(self):
        return self.channel.width

    @property
    def width(self):
        return self.channel.height

    def rects(self):
        return [Rect(self.kind, self.channel)]


@dataclass
class Instance:
    cell: 'Cell'
    name: str
    transform: Transform = field(default_factory=Transform)


@dataclass
class Array:
    """Columns by rows of one cell, stepped by the pitches from the transform's origin."""
    cell: 'Cell'
    name: str
    columns: int
    rows: int
    pitch_x: int
    pitch_y: int
    transform: Transform = field(default_factory=Transform)

    def __post_init__(self):
        if self.columns < 1 or self.rows < 1:
            raise GeometryError(f'array {self.name} must have at least one column and one row')
        snap_check(self.pitch_x, 'array pitch')
        snap_check(self.pitch_y, 'array pitch')

    def members(self):
        for row in range(self.rows):
            for column in range(self.columns):
                yield Transform(self.transform.dx + column * self.pitch_x,
                                self.transform.dy + row * self.pitch_y, self.transform.orientation)


@dataclass
class Cell:
    name: str
    width: int
    height: int
    rects: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    pins: dict = field(default_factory=dict)
    lef_class: str = 'CORE'
    site: str | None = 'unithd'

    def __post_init__(self):
        snap_check(self.width, 'cell width')
        snap_check(self.height, 'cell height')

    @property
    def bbox(self):
        return Box(0, 0, self.width, self.height)

    def add(self, *shapes):
        for shape in shapes:
            if isinstance(shape, (list, tuple)):
                self.add(*shape)
            elif isinstance(shape, Transistor):
                self.rects.extend(shape.rects())
            elif isinstance(shape, Rect):
                self.rects.append(shape)
            elif isinstance(shape, Label):
                self.labels.append(shape)
            elif isinstance(shape, (Instance, Array)):
                self.instances.append(shape)
            else:
                raise GeometryError(f'cannot add {shape!r} to a cell')
        return self

    def rect(self, layer_name, x1, y1, x2, y2, net=None):
        shape = Rect(layer_name, Box(x1, y1, x2, y2), net)
        self.rects.append(shape)
        return shape

    def port(self, layer_name, text, box, use='signal', direction='input'):
        index = len({label.text for label in self.labels} | {text})
        existing = [label.port for label in self.labels if label.text == text]
        if existing:
            index = existing[0]
        label = Label(layer_name, text, box, index, use, direction)
        self.labels.append(label)
        return label

    def flat_rects(self, transform=None):
        """Every rectangle of the cell and its instances, in this cell's coordinates."""
        outer = transform or Transform()
        shapes = [Rect(r.layer, r.box.transformed(outer), r.net) for r in self.rects]
        for instance in self.instances:
            placements = instance.members() if isinstance(instance, Array) else [instance.transform]
            for placement in placements:
                shapes.extend(instance.cell.flat_rects(compose(outer, placement)))
        return shapes

    def subcells(self):
        seen = {}
        for instance in self.instances:
            for sub in instance.cell.subcells():
                seen.setdefault(sub.name, sub)
            seen.setdefault(instance.cell.name, instance.cell)
        return list(seen.values())


def compose(outer, inner):
    """The transform that applies inner, then outer."""
    a, b, c, d = outer.matrix
    e, f, g, h = inner.matrix
    matrix = (a * e + b * g, a * f + b * h, c * e + d * g, c * f + d * h)
    names = {(1, 0, 0, 1): 'R0', (1, 0, 0, -1): 'MX', (-1, 0, 0, 1): 'MY', (-1, 0, 0, -1): 'R180'}
    dx, dy = outer.apply(inner.dx, inner.dy)
    return Transform(dx, dy, names[matrix])


def mask_shapes(cell):
    """(gds layer, box) pairs of the cell's own shapes, cuts generated."""
    shapes = []
    for rect in cell.rects:
        spec = layer(rect.layer)
        for gds_layer in spec.gds:
            shapes.append((gds_layer, rect.box))
        if spec.cuts is not None:
            shapes.extend((spec.cuts.gds, cut) for cut in cut_boxes(rect.box, spec.cuts))
    return shapes


def flat_mask_shapes(cell, transform=None):
    """Mask shapes of the cell and its instances in this cell's coordinates.

    Each instance's cuts are generated in its own cell and then moved, as they are
    in the GDS, so that a mirrored instance keeps its cuts where the file has them.
    """
    outer = transform or Transform()
    shapes = [(gds_layer, box.transformed(outer)) for gds_layer, box in mask_shapes(cell)]
    for instance in cell.instances:
        placements = instance.members() if isinstance(instance, Array) else [instance.transform]
        for placement in placements:
            shapes.extend(flat_mask_shapes(instance.cell, compose(outer, placement)))
    return shapes


def _um(value):
    return f'{value / 1000:.3f}'.rstrip('0').rstrip('.')


def _where(box):
    return f'({_um(box.x1)}, {_um(box.y1)})-({_um(box.x2)}, {_um(box.y2)}) um'


def _distance(a, b):
    """Euclidean distance between two boxes in nm, 0 where they touch or overlap."""
    dx = max(0, b.x1 - a.x2, a.x1 - b.x2)
    dy = max(0, b.y1 - a.y2, a.y1 - b.y2)
    return (dx * dx + dy * dy) ** 0.5


def _near(boxes, others, reach, bucket=2000):
    """Pairs (box, other) closer than or at reach, found through x buckets of the others."""
    buckets = {}
    for other in others:
        for key in range((other.x1 - reach) // bucket, (other.x2 + reach) // bucket + 1):
            buckets.setdefault(key, []).append(other)
    for box in boxes:
        seen = set()
        for key in range(box.x1 // bucket, box.x2 // bucket + 1):
            for other in buckets.get(key, ()):
                if id(other) not in seen and _distance(box, other) <= reach:
                    seen.add(id(other))
                    yield box, other


def cut_problems(name, shapes):
    """Every licon and mcon cut among the mask shapes that breaks the cut rules.

    A cut must be exactly the rule's square and stand apart from every other cut of
    its layer, because cuts that touch merge into one larger cut on the mask. A
    licon on diffusion or tap must stand licon.11 from every gate, a gate being
    poly over diffusion. Returns (number of cuts examined, problems).
    """
    by_layer = {}
    for shape in shapes:
        if (not isinstance(shape, tuple) or len(shape) != 2 or not isinstance(shape[1], Box)
                or not isinstance(shape[0], tuple) or len(shape[0]) != 2):
            raise GeometryError(f'{name}: garbled mask shape {shape!r}')
        by_layer.setdefault(shape[0], []).append(shape[1])

    def ordered(boxes):
        return sorted(set(boxes), key=lambda box: (box.x1, box.y1, box.x2, box.y2))

    problems = []
    examined = 0
    for gds_layer, (what, size, rule) in EXACT_CUTS.items():
        cuts = ordered(by_layer.get(gds_layer, []))
        examined += len(cuts)
        for cut in cuts:
            if cut.width != size or cut.height != size:
                problems.append(f'{name}: {what} cut {_where(cut)} is {_um(cut.width)} x {_um(cut.height)} um, '
                                f'not {_um(size)} x {_um(size)} um ({rule})')
        for cut, other in _near(cuts, cuts, 0):
            if (cut.x1, cut.y1, cut.x2, cut.y2) < (other.x1, other.y1, other.x2, other.y2):
                problems.append(f'{name}: {what} cuts {_where(cut)} and {_where(other)} touch, '
                                f'which makes one cut larger than {_um(size)} um ({rule})')

    # licon on diffusion or tap against gates
    diffusion = by_layer.get(DIFF, []) + by_layer.get(TAP, [])
    gates = []
    for poly in by_layer.get(POLY, []):
        for diff in by_layer.get(DIFF, []):
            if poly.overlaps(diff):
                gates.append(Box(max(poly.x1, diff.x1), max(poly.y1, diff.y1),
                                 min(poly.x2, diff.x2), min(poly.y2, diff.y2)))
    licons = ordered(by_layer.get(LICON.gds, []))
    on_diffusion = [cut for cut in licons if any(cut.overlaps(diff) for diff in diffusion)]
    closest = {}
    for cut, gate in _near(on_diffusion, ordered(gates), LICON_TO_GATE):
        distance = _distance(cut, gate)
        if distance < LICON_TO_GATE and (cut not in closest or distance < closest[cut][0]):
            closest[cut] = (distance, gate)
    for cut in on_diffusion:
        if cut in closest:
            distance, gate = closest[cut]
            problems.append(f'{name}: diffusion licon {_where(cut)} is {_um(round(distance))} um from the gate '
                            f'{_where(gate)}, less than {_um(LICON_TO_GATE)} um (licon.11)')
    return examined, problems


def check_cuts(cell):
    """Refuse a cell, with every fault named, whose cuts break the cut rules. Returns the cuts examined."""
    examined, problems = cut_problems(cell.name, flat_mask_shapes(cell))
    if problems:
        raise GeometryError('; '.join(problems))
    return examined


def check_layers():
    for name, spec in LAYERS.items():
        if spec.magic is None and spec.hint is None:
            raise GeometryError(f'layer {name} has neither a Magic type nor a mask hint')
