# Magic writer

from sable.geometry import GRID, Array, Box, GeometryError, check_cuts, subtract_all
from sable.layers import MAGIC_ORDER, PLANE_PRIORITY, layer

# One Magic unit under magscale 1 2 is half a lambda of 10 nm.
UNIT = GRID

PORT_CLASS = {'input': 'input', 'output': 'output', 'inout': 'bidirectional'}


def units(value):
    return value // UNIT


def planes_of(spec):
    return [plane for plane in (spec.plane, spec.upper_plane) if plane]


def magic_tiles(cell):
    """Rectangles for each Magic type, with no two types overlapping in a plane."""
    by_type = {}
    for rect in cell.rects:
        spec = layer(rect.layer)
        if spec.magic is not None:
            by_type.setdefault(spec.magic, []).append(rect.box)

    # clip each type by the types that win over it in any of its planes
    tiles = {}
    for magic_type, boxes in by_type.items():
        # Keep the winners in priority order, so that the tiles do not depend on string hashing.
        winners = {}
        for plane, order in PLANE_PRIORITY.items():
            if magic_type in order:
                winners.update(dict.fromkeys(order[:order.index(magic_type)]))
        cutters = [box for winner in winners for box in by_type.get(winner, [])]
        tiles[magic_type] = subtract_all(boxes, cutters)
    return tiles


def check_contacts(cell):
    """Two kinds of contact may not meet in a plane, because Magic keeps only one."""
    contacts = [(rect, set(planes_of(layer(rect.layer)))) for rect in cell.rects if layer(rect.layer).cuts]
    for index, (first, first_planes) in enumerate(contacts):
        for second, second_planes in contacts[index + 1:]:
            if (first.layer != second.layer and first_planes & second_planes
                    and first.box.overlaps(second.box)):
                raise GeometryError(f'{cell.name}: {first.layer} at {first.box} is stacked on '
                                    f'{second.layer} at {second.box}')


def check_fets(cell):
    """Poly over diffusion must be a drawn transistor."""
    boxes = {}
    for rect in cell.rects:
        boxes.setdefault(rect.layer, []).append(rect.box)
    gates = boxes.get('nmos', []) + boxes.get('pmoshvt', [])
    diffusion = [b for name in ('ndiff', 'pdiff', 'psubdiff', 'nsubdiff') for b in boxes.get(name, [])]
    for poly in boxes.get('poly', []):
        for diff in diffusion:
            if poly.overlaps(diff):
                overlap_x1, overlap_y1 = max(poly.x1, diff.x1), max(poly.y1, diff.y1)
                overlap_x2, overlap_y2 = min(poly.x2, diff.x2), min(poly.y2, diff.y2)
                rest = subtract_all([Box(overlap_x1, overlap_y1, overlap_x2, overlap_y2)], gates)
                if rest:
                    raise GeometryError(f'{cell.name}: poly crosses diffusion outside a transistor at {rest[0]}')


def render(cell, timestamp=0):
    check_fets(cell)
    check_contacts(cell)
    lines = ['magic', 'tech sky130A', 'magscale 1 2', f'timestamp {timestamp}']
    tiles = magic_tiles(cell)
    for magic_type in MAGIC_ORDER:
        boxes = tiles.get(magic_type)
        if not boxes:
            continue
        lines.append(f'<< {magic_type} >>')
        for box in sorted(boxes, key=lambda b: (b.y1, b.x1, b.y2, b.x2)):
            lines.append(f'rect {units(box.x1)} {units(box.y1)} {units(box.x2)} {units(box.y2)}')

    # place subcells
    for instance in cell.instances:
        a, b, c, d = instance.transform.matrix
        sub = instance.cell
        lines.append(f'use {sub.name}  {instance.name}')
        if isinstance(instance, Array):
            lines.append(f'array 0 {instance.columns - 1} {units(instance.pitch_x)} '
                         f'0 {instance.rows - 1} {units(instance.pitch_y)}')
        lines.append('timestamp 0')
        lines.append(f'transform {a} {b} {units(instance.transform.dx)} {c} {d} {units(instance.transform.dy)}')
        lines.append(f'box 0 0 {units(sub.width)} {units(sub.height)}')

    if cell.labels:
        lines.append('<< labels >>')
        for label in cell.labels:
            magic_type = layer(label.layer).magic
            box = label.box
            lines.append(f'flabel {magic_type} s {units(box.x1)} {units(box.y1)} {units(box.x2)} {units(box.y2)} '
                         f'0 FreeSans 200 0 0 0 {label.text}')
            kind = PORT_CLASS[label.direction]
            lines.append(f'port {label.port} nsew {label.use} {kind}')

    # write outline and implants as properties
    lines.append('<< properties >>')
    if cell.site:
        lines.append(f'string LEFclass {cell.lef_class}')
        lines.append(f'string LEFsite {cell.site}')
        lines.append('string LEFsymmetry X Y R90')
    lines.append(f'string FIXED_BBOX 0 0 {units(cell.width)} {units(cell.height)}')
    hints = {}
    for rect in cell.rects:
        spec = layer(rect.layer)
        if spec.hint is not None:
            hints.setdefault(spec.hint, []).append(rect.box)
    for hint in sorted(hints):
        values = ' '.join(f'{units(b.x1)} {units(b.y1)} {units(b.x2)} {units(b.y2)}' for b in hints[hint])
        lines.append(f'string MASKHINTS_{hint} {values}')
    lines.append('<< end >>')
    return '\n'.join(lines) + '\n'


def write(cell, path):
    check_cuts(cell)
    with open(path, 'w') as handle:
        handle.write(render(cell))


def write_tree(cell, folder):
    """Write the cell and every cell below it into one folder, where Magic finds them together."""
    for sub in cell.subcells():
        write(sub, folder / f'{sub.name}.mag')
    write(cell, folder / f'{cell.name}.mag')
