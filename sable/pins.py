# Macro pin stubs

from sable.geometry import Box, Cell, GeometryError, Instance, Rect, Transform, contact
from sable.template import CUT

# met1 landing and met2 stub as the flow's M1M2_PR via, with one 0.15 um via cut
# in a 0.26 um contact area (0.055 um border) stacked on the mcon.
LANDING_HALF_X = 160
LANDING_HALF_Y = 130
VIA_HALF = 130
STUB_HALF_X = 130
STUB_HALF_Y = 160
# m1.2, between a landing and a rail or another landing
MET1_SPACE = 140


def centre(label_box):
    """Centre of a pin's cut-sized label box, which is where the macro drops its mcon."""
    if label_box.width != CUT or label_box.height != CUT:
        raise GeometryError(f'pin box {label_box} is not a {CUT} nm square')
    return (label_box.x1 + label_box.x2) // 2, (label_box.y1 + label_box.y2) // 2


def landing(label_box):
    x, y = centre(label_box)
    return Box(x - LANDING_HALF_X, y - LANDING_HALF_Y, x + LANDING_HALF_X, y + LANDING_HALF_Y)


def stub_box(label_box):
    x, y = centre(label_box)
    return Box(x - STUB_HALF_X, y - STUB_HALF_Y, x + STUB_HALF_X, y + STUB_HALF_Y)


VIA_CELL = Cell('sable_pin_via', 2 * VIA_HALF, 2 * VIA_HALF, site=None)
VIA_CELL.add(contact('via', Box(0, 0, 2 * VIA_HALF, 2 * VIA_HALF)))


def stub(label_box, net):
    """mcon, met1 landing, via and met2 stub over a leaf's li1 pin box.

    The via sits on the mcon in a cell of its own, because a Magic plane holds one
    contact type at a point and the .mag writer paints each cell flat.
    """
    x, y = centre(label_box)
    return [contact('mcon', label_box, net=net),
            Rect('met1', landing(label_box), net),
            Instance(VIA_CELL, f'{net}_via', Transform(x - VIA_HALF, y - VIA_HALF)),
            Rect('met2', stub_box(label_box), net)]


def signal_pins(cell):
    """(name, label box) of each signal port of a leaf, in label order."""
    pins = []
    for label in cell.labels:
        if label.use == 'signal' and label.text not in [name for name, _ in pins]:
            pins.append((label.text, label.box))
    return pins


def pad_problems(cell, rules, height):
    """Every way in which a leaf's signal pins keep the macro from dropping a stub on each.

    Each pin needs a cut-sized box on a column centre, a column of its own, and a
    met1 landing that keeps m1.2 from both rails and from every other landing.
    """
    problems = []
    column = rules.column_nm
    half_rail = rules.rail_nm // 2
    rails = [Box(0, -half_rail, cell.width, half_rail), Box(0, height - half_rail, cell.width, height + half_rail)]
    landings = []
    columns = {}
    for name, box in signal_pins(cell):
        try:
            x, _ = centre(box)
        except GeometryError as error:
            problems.append(f'{cell.name} pin {name}: {error}')
            continue
        if (x - column // 2) % column:
            problems.append(f'{cell.name} pin {name} at x = {x} nm is off the column centres')
        index = x // column
        if index in columns:
            problems.append(f'{cell.name} pins {columns[index]} and {name} share column {index}')
        columns.setdefault(index, name)
        pad = landing(box)
        for rail in rails:
            gap = max(rail.y1 - pad.y2, pad.y1 - rail.y2)
            if gap < MET1_SPACE:
                problems.append(f'{cell.name} pin {name}: landing {pad} is {gap} nm from a rail, '
                                f'less than {MET1_SPACE} nm (m1.2)')
        for other_name, other in landings:
            gap = max(other.x1 - pad.x2, pad.x1 - other.x2, other.y1 - pad.y2, pad.y1 - other.y2)
            if gap < MET1_SPACE:
                problems.append(f'{cell.name} pins {other_name} and {name}: landings are {gap} nm apart, '
                                f'less than {MET1_SPACE} nm (m1.2)')
        landings.append((name, pad))
    return problems
