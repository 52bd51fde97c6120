# Connectivity of drawn shapes

from dataclasses import dataclass

from sable.geometry import Box, GeometryError, Rect, _where, subtract_all, union_area

# Conducting layers that each drawn layer puts its box on. A contact joins the
# layers it lists. Wells, implants and markers join nothing here.
CONDUCTS = {
    'nwell': (), 'pwell': (), 'nsdm': (), 'psdm': (), 'hvtp': (), 'npc': (),
    'ndiff': ('diffusion',), 'pdiff': ('diffusion',),
    'psubdiff': ('tap',), 'nsubdiff': ('tap',), 'ndiode': ('diffusion',),
    'poly': ('poly',), 'nmos': ('poly',), 'pmoshvt': ('poly',),
    'ndiffc': ('diffusion', 'li1'), 'pdiffc': ('diffusion', 'li1'),
    'psubdiffcont': ('tap', 'li1'), 'nsubdiffcont': ('tap', 'li1'), 'ndiodec': ('diffusion', 'li1'),
    'polycont': ('poly', 'li1'),
    'li1': ('li1',), 'mcon': ('li1', 'met1'),
    'met1': ('met1',), 'via': ('met1', 'met2'),
    'met2': ('met2',), 'via2': ('met2', 'met3'),
    'met3': ('met3',), 'via3': ('met3', 'met4'),
    'met4': ('met4',),
}
CONDUCTORS = {conductor for conductors in CONDUCTS.values() for conductor in conductors}
# A channel conducts as poly, and cuts its diffusion into pieces.
CHANNELS = ('nmos', 'pmoshvt')


@dataclass(frozen=True)
class Antenna:
    """Gate and diffusion area in nm2 that one pin's net reaches."""
    gate_area: int
    diffusion_area: int


def touching(boxes):
    """Index pairs of boxes that overlap or share a length of edge; a shared corner alone does not join."""
    order = sorted(range(len(boxes)), key=lambda i: boxes[i].x1)
    active = []
    for i in order:
        box = boxes[i]
        active = [j for j in active if boxes[j].x2 >= box.x1]
        for j in active:
            other = boxes[j]
            dx = min(box.x2, other.x2) - max(box.x1, other.x1)
            dy = min(box.y2, other.y2) - max(box.y1, other.y1)
            if dx >= 0 and dy >= 0 and (dx > 0 or dy > 0):
                yield j, i
        active.append(i)


class Connectivity:
    """Components of the drawn shapes of one flat cell, joined by contact and by touch on each layer."""

    def __init__(self, name, rects):
        self.name = name
        rects = list(rects)
        for rect in rects:
            if not isinstance(rect, Rect) or not isinstance(rect.box, Box):
                raise GeometryError(f'{name}: garbled shape {rect!r}')
            if rect.layer not in CONDUCTS:
                raise GeometryError(f'{name}: no connectivity is known for layer {rect.layer!r}')
        channels = [rect.box for rect in rects if rect.layer in CHANNELS]

        # place each rect on its conducting layers, cutting diffusion at the channels
        self.shapes = []
        self.gates = set()
        joins = []
        for rect in rects:
            first = len(self.shapes)
            for conductor in CONDUCTS[rect.layer]:
                boxes = subtract_all([rect.box], channels) if conductor == 'diffusion' else [rect.box]
                self.shapes.extend((conductor, box) for box in boxes)
            if rect.layer in CHANNELS:
                self.gates.add(first)

            # Join a contact's layers, but not the pieces of a diffusion that its channels cut apart.
            if len(CONDUCTS[rect.layer]) > 1:
                joins.extend((first, index) for index in range(first + 1, len(self.shapes)))

        # Refuse poly over diffusion that no channel covers, because its gate would go uncounted.
        crossing = [shape for shape in self.shapes if shape[0] in ('poly', 'diffusion')]
        for i, j in touching([box for _, box in crossing]):
            (layer_a, a), (layer_b, b) = crossing[i], crossing[j]
            if layer_a != layer_b and a.overlaps(b):
                poly, piece = (a, b) if layer_a == 'poly' else (b, a)
                raise GeometryError(f'{name}: poly {_where(poly)} crosses diffusion {_where(piece)} '
                                    f'outside any transistor')

        # join contacts, and touching shapes on each layer
        self.parent = list(range(len(self.shapes)))
        for a, b in joins:
            self.join(a, b)
        by_layer = {}
        for index, (conductor, _) in enumerate(self.shapes):
            by_layer.setdefault(conductor, []).append(index)
        for indices in by_layer.values():
            boxes = [self.shapes[index][1] for index in indices]
            for i, j in touching(boxes):
                self.join(indices[i], indices[j])

    def root(self, index):
        while self.parent[index] != index:
            self.parent[index] = self.parent[self.parent[index]]
            index = self.parent[index]
        return index

    def join(self, a, b):
        self.parent[self.root(a)] = self.root(b)

    def components_under(self, layer_name, box):
        """Components with a shape on the layer that overlaps the box."""
        if layer_name not in CONDUCTORS:
            raise GeometryError(f'{self.name}: {layer_name} conducts nothing, so no net can be found under it')
        return {self.root(index) for index, (conductor, shape) in enumerate(self.shapes)
                if conductor == layer_name and shape.overlaps(box)}

    def reach(self, components):
        """Channel boxes and diffusion pieces that the components hold."""
        gates, diffusion = [], []
        for index, (conductor, box) in enumerate(self.shapes):
            if self.root(index) not in components:
                continue
            if index in self.gates:
                gates.append(box)
            elif conductor == 'diffusion':
                diffusion.append(box)
        return gates, diffusion


def antenna_areas(cell):
    """Antenna of every signal pin of a cell, from the flattened shapes, by pin name."""
    connectivity = Connectivity(cell.name, cell.flat_rects())
    labels = {}
    for label in cell.labels:
        if label.use == 'signal':
            labels.setdefault(label.text, []).append(label)

    # find each pin's net and the devices it reaches
    areas = {}
    for name, pin_labels in sorted(labels.items()):
        components = set()
        for label in pin_labels:
            held = connectivity.components_under(label.layer, label.box)
            if not held:
                raise GeometryError(f'{cell.name}: pin {name} is labelled at {_where(label.box)}, '
                                    f'where no {label.layer} is drawn')
            components |= held
        gates, diffusion = connectivity.reach(components)
        direction = pin_labels[0].direction
        if direction not in ('input', 'output', 'inout'):
            raise GeometryError(f'{cell.name}: pin {name} has the unknown direction {direction!r}')

        # Refuse a pin that reaches no device of its kind, because the flow's antenna check would see none behind it.
        # An antenna cell's input reaches its diode's diffusion instead of a gate.
        antenna_cell = cell.lef_class.endswith('ANTENNACELL')
        if direction == 'input' and not gates and not (antenna_cell and diffusion):
            raise GeometryError(f'{cell.name}: input pin {name} reaches no gate')
        if direction == 'output' and not diffusion:
            raise GeometryError(f'{cell.name}: output pin {name} reaches no diffusion')
        if direction == 'inout' and not gates and not diffusion:
            raise GeometryError(f'{cell.name}: inout pin {name} reaches neither a gate nor diffusion')
        areas[name] = Antenna(union_area(gates), union_area(diffusion))
    return areas
