# Drawn junctions of a leaf

import importlib
from dataclasses import dataclass

from sable import rules as rule_file
from sable.connect import CHANNELS, Connectivity
from sable.geometry import Box, GeometryError, subtract_all, union_area

# Diffusion layers and the polarity of their junction with the well or substrate below.
DIFFUSIONS = {'ndiff': 'n', 'pdiff': 'p', 'ndiode': 'n'}
CHANNEL_KIND = {'nmos': 'n', 'pmoshvt': 'p'}


class DrawnError(ValueError):
    pass


@dataclass(frozen=True)
class Junction:
    """Drawn diffusion of one polarity on one net: area in um2, field and gate-edge perimeter in um."""
    area: float
    field: float
    gate_edge: float


@dataclass(frozen=True)
class Drawn:
    """A leaf's junctions by (polarity, net) and its n-well area in um2 and perimeter in um."""
    name: str
    junctions: dict
    nwell_area: float
    nwell_perimeter: float


def union_perimeter(boxes):
    """Perimeter of the union of boxes, in the boxes' unit, by a grid of their coordinates."""
    boxes = list(boxes)
    if not boxes:
        return 0
    xs = sorted({x for box in boxes for x in (box.x1, box.x2)})
    ys = sorted({y for box in boxes for y in (box.y1, box.y2)})
    filled = set()
    for box in boxes:
        for i in range(xs.index(box.x1), xs.index(box.x2)):
            for j in range(ys.index(box.y1), ys.index(box.y2)):
                filled.add((i, j))
    perimeter = 0
    for i, j in filled:
        width, height = xs[i + 1] - xs[i], ys[j + 1] - ys[j]
        perimeter += height * ((i - 1, j) not in filled) + height * ((i + 1, j) not in filled)
        perimeter += width * ((i, j - 1) not in filled) + width * ((i, j + 1) not in filled)
    return perimeter


def shared_edge(a, b):
    """Length of edge that two boxes share without overlapping."""
    if a.x2 == b.x1 or b.x2 == a.x1:
        return max(0, min(a.y2, b.y2) - max(a.y1, b.y1))
    if a.y2 == b.y1 or b.y2 == a.y1:
        return max(0, min(a.x2, b.x2) - max(a.x1, b.x1))
    return 0


def net_of_components(name, connectivity, rects):
    """The net of each component that a shape with a net name touches; two names on one component fail."""
    nets = {}
    for rect in rects:
        if rect.net is None or rect.layer != 'li1':
            continue
        for component in connectivity.components_under('li1', rect.box):
            if nets.setdefault(component, rect.net) != rect.net:
                raise DrawnError(f'{name}: one drawn net is named both {nets[component]} and {rect.net}')
    return nets


def junctions(cell):
    """Drawn diffusion of a flat leaf by (polarity, net).

    A contacted piece takes the net of the li1 over it. A piece with no contact, inside a
    series chain, is named by the gate nets of the channels beside it, as ('chain', polarity,
    gates), which the estimate matches with the schematic's inner nets.
    """
    rects = cell.flat_rects()
    connectivity = Connectivity(cell.name, rects)
    nets = net_of_components(cell.name, connectivity, rects)
    channels = [(CHANNEL_KIND[rect.layer], rect.box) for rect in rects if rect.layer in CHANNELS]
    channel_boxes = [box for _, box in channels]

    # gate net of each channel, from its poly
    gate_nets = []
    for _, box in channels:
        found = {nets.get(component) for component in connectivity.components_under('poly', box)}
        found.discard(None)
        if len(found) != 1:
            raise DrawnError(f'{cell.name}: the gate at {box} has {len(found)} named nets')
        gate_nets.append(found.pop())

    # cut diffusion at the channels and name each piece
    pieces = {}
    for rect in rects:
        if rect.layer not in DIFFUSIONS:
            continue
        polarity = DIFFUSIONS[rect.layer]
        for piece in subtract_all([rect.box], channel_boxes):
            named = {nets.get(component) for component in connectivity.components_under('diffusion', piece)}
            named.discard(None)
            if len(named) > 1:
                raise DrawnError(f'{cell.name}: the diffusion at {piece} is on nets {sorted(named)}')
            if named:
                key = (polarity, named.pop())
            else:
                beside = sorted(gate for (kind, box), gate in zip(channels, gate_nets)
                                if kind == polarity and shared_edge(piece, box))
                if not beside:
                    raise DrawnError(f'{cell.name}: the diffusion at {piece} has no contact and no gate beside it')
                key = (polarity, ('chain', tuple(beside)))
            pieces.setdefault(key, []).append(piece)

    # area, field perimeter and gate edge of each net's diffusion
    found = {}
    for key, boxes in pieces.items():
        edge = sum(shared_edge(piece, box) for piece in boxes for kind, box in channels if kind == key[0])
        perimeter = union_perimeter(boxes)
        found[key] = Junction(union_area(boxes) / 1e6, (perimeter - edge) / 1e3, edge / 1e3)
    return found


def nwell(cell):
    """Area in um2 and perimeter in um of a leaf's drawn n-well, inside its outline."""
    outline = Box(0, 0, cell.width, cell.height)
    boxes = []
    for rect in cell.flat_rects():
        if rect.layer != 'nwell':
            continue
        box = rect.box
        clipped = (max(box.x1, outline.x1), max(box.y1, outline.y1), min(box.x2, outline.x2), min(box.y2, outline.y2))
        if clipped[2] > clipped[0] and clipped[3] > clipped[1]:
            boxes.append(Box(*clipped))
    return union_area(boxes) / 1e6, union_perimeter(boxes) / 1e3


def draw_leaf(name, rules=None, height=None):
    """A leaf drawn by its generator at the rule file's default height, or at the given one."""
    try:
        module = importlib.import_module(f'sable.leaves.{name}')
    except ModuleNotFoundError:
        raise DrawnError(f'{name} has no generator in sable/leaves') from None
    rules = rules or rule_file.load(None)
    template = rules.template(height or rules.default_height_pitches)
    return module.draw(rules, template)


def drawn(name, rules=None):
    """The drawn junctions and n-well of a leaf."""
    cell = draw_leaf(name, rules)
    try:
        found = junctions(cell)
    except GeometryError as error:
        raise DrawnError(f'{name}: {error}') from None
    area, perimeter = nwell(cell)
    return Drawn(name, found, area, perimeter)
