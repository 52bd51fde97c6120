# Macro generator

import importlib
import itertools
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from sable import gds, mag, pins
from sable.connect import antenna_areas
from sable.geometry import Box, Cell, Instance, Rect, Transform, compose, contact
from sable.leaves import LEAVES
from sable.lef import DIRECTION, area_um2, library, rect_line, um

TAP = 'sable_tap'
# the fills that pad a short row, widest first, with their columns
FILLS = ('sable_fill4', 'sable_fill2', 'sable_fill1')
FILL_COLUMNS = {'sable_fill4': 4, 'sable_fill2': 2, 'sable_fill1': 1}
DESCRIPTION_KEYS = ('name', 'height_pitches', 'sequence', 'rows')
PROJECT_ROOT = Path(__file__).resolve().parent.parent

# Keep the array one column and one met1 pitch inside the outline, so that rails,
# wells and implants stay inside it and every pin stays on a met2 track.
MARGIN_X = 460
MARGIN_Y = 340

# met4 straps and the via stacks that tie them to the met1 rails. A stack puts its
# via and via3 cuts side by side with its via2 cuts, because Magic keeps one
# contact type in each plane.
STRAP_WIDTH = 1600
STRAP_SPACE = 300
STRAPS_EVERY = 40000
STACK_HALF = 170
VIA_AREA = (50, 800, 130)
VIA2_AREA = (850, 1550, 140)
VIA3_AREA = (50, 800, 160)
POWER_LABEL_HALF = 150


# Leaf pairs, left then right, whose junction Magic streams out with more P+ than the package's GDS
# holds: the left leaf's low pfet row and the right one's high row, bloated and bridged by Magic's
# psdm rule, leave a corner that its close fills. Both views pass DRC; only the .mag and GDS of
# the macro would differ. tests/test_macro.py streams every pair at the default height and
# compares the pairs that differ with this table.
VIEW_CONFLICTS = {('sable_nand3_x1', 'sable_tielo'), ('sable_nand3_x2', 'sable_tielo')}


class MacroError(ValueError):
    """A description that cannot be placed, named by its row and column where it has one."""


@dataclass
class Description:
    name: str
    path: Path
    height_pitches: int | None
    rows: list

    @property
    def leaves(self):
        return sorted({leaf for row in self.rows for leaf in row} | {TAP})


def load(path):
    """Read an array description: named leaf sequences and the rows, bottom row first."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text(encoding='utf-8'))
    except FileNotFoundError:
        raise MacroError(f'{path}: no such file') from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise MacroError(f'{path}: cannot be read: {error}') from None

    # check keys and the name
    unknown = sorted(set(data) - set(DESCRIPTION_KEYS))
    if unknown:
        raise MacroError(f'{path}: unknown key {unknown[0]}')
    name = data.get('name', path.stem)
    if not isinstance(name, str) or not re.fullmatch(r'[a-z][a-z0-9_]*', name) or name in LEAVES:
        raise MacroError(f'{path}: name {name!r} must be a new lower-case cell name')
    height = data.get('height_pitches')
    if height is not None and (isinstance(height, bool) or not isinstance(height, int)):
        raise MacroError(f'{path}: height_pitches must be a whole number of pitches, not {height!r}')

    # check each sequence, then expand the rows
    sequences = data.get('sequence')
    if not isinstance(sequences, dict) or not sequences:
        raise MacroError(f'{path}: [sequence] must name at least one list of leaves')
    for key, leaves in sequences.items():
        if not isinstance(leaves, list) or not leaves:
            raise MacroError(f'{path}: sequence {key} must be a list of at least one leaf')
        for leaf in leaves:
            if leaf == TAP:
                raise MacroError(f'{path}: sequence {key} names {TAP}, which the generator inserts itself')
            if leaf not in LEAVES:
                raise MacroError(f'{path}: sequence {key} names {leaf!r}, which is no leaf')
    rows = data.get('rows')
    if not isinstance(rows, list) or not rows:
        raise MacroError(f'{path}: rows must list at least one sequence name, bottom row first')
    for index, key in enumerate(rows):
        if not isinstance(key, str) or key not in sequences:
            raise MacroError(f'{path}: row {index} names {key!r}, which is no sequence')
    return Description(name, path, height, [list(sequences[key]) for key in rows])


def tap_problems(taps, length, spacing):
    """Where tap columns break the spacing: first and last within half of it, none further apart."""
    reach = (spacing - 1) // 2
    problems = []
    if not taps:
        return [f'no tap in a row of {length} columns']
    if taps[0] > reach:
        problems.append(f'first tap in column {taps[0]}, past column {reach}')
    if length - 1 - taps[-1] > reach:
        problems.append(f'last tap in column {taps[-1]}, more than {reach} columns from the end')
    for left, right in zip(taps, taps[1:]):
        if right - left > spacing:
            problems.append(f'taps in columns {left} and {right} are more than {spacing} columns apart')
    return problems


def place_row(widths, spacing, row=0):
    """Leaf boundaries that take a tap, for leaves of the given widths in columns.

    Each tap starts at the ideal column of an even spread and moves to the nearest
    leaf boundary on whichever side keeps both conditions of the spacing. Where no
    choice keeps them, one more tap is added and the row is placed again.
    """
    column = 0
    for width in widths:
        if width + 1 > spacing:
            raise MacroError(f'row {row}, column {column}: a leaf of {width} columns is wider than the '
                             f'tap spacing of {spacing} columns allows')
        column += width
    starts = list(itertools.accumulate(widths, initial=0))
    total = starts[-1]
    count = 1
    while count <= len(starts):
        length = total + count
        ideal = [(2 * index + 1) * length / (2 * count) for index in range(count)]

        # offer each tap the nearest boundary on either side of its ideal column
        choices = []
        for index, target in enumerate(ideal):
            # A tap after k earlier taps at boundary b sits in column starts[b] + k.
            columns = [starts[b] + index for b in range(len(starts))]
            left = max((b for b in range(len(starts)) if columns[b] <= target), default=None)
            right = min((b for b in range(len(starts)) if columns[b] >= target), default=None)
            choices.append(sorted({b for b in (left, right) if b is not None}))

        # keep the choice with the least movement that meets both conditions
        best = None
        for boundaries in itertools.product(*choices):
            if any(b >= c for b, c in zip(boundaries, boundaries[1:])):
                continue
            taps = [starts[b] + index for index, b in enumerate(boundaries)]
            if tap_problems(taps, length, spacing):
                continue
            moved = sum(abs(tap - target) for tap, target in zip(taps, ideal))
            if best is None or moved < best[0]:
                best = (moved, list(boundaries))
        if best is not None:
            return best[1]
        count += 1
    raise MacroError(f'row {row}: no placement of taps keeps the spacing of {spacing} columns')


def with_taps(leaves, boundaries):
    """The row's leaves with a tap at each chosen boundary."""
    row = []
    for index, leaf in enumerate(leaves + [None]):
        if index in boundaries:
            row.append(TAP)
        if leaf is not None:
            row.append(leaf)
    return row


def draw_leaves(names, rules, template):
    cells = {}
    for name in names:
        module = importlib.import_module(f'sable.leaves.{name}')
        cells[name] = module.draw(rules, template)
    return cells


def padding(columns):
    """Fills that make up a number of columns, widest first."""
    found = []
    for fill in FILLS:
        count, columns = divmod(columns, FILL_COLUMNS[fill])
        found += [fill] * count
    return found


def plan(description, rules, leaves):
    """Every row as its leaves with taps inserted, bottom row first.

    A row that ends short of the longest is padded at its right end with fills, and its taps
    are placed again over the padded row. A tap that the padding adds lengthens the row by a
    column, so the rows are padded again until all end together.
    """
    column = rules.column_nm
    spacing = rules.tap_spacing_columns
    names = [list(row) for row in description.rows]
    for _ in range(2 * len(names) + 2):
        rows = []
        for index, row in enumerate(names):
            widths = [leaves[name].width // column for name in row]
            try:
                rows.append(with_taps(row, place_row(widths, spacing, index)))
            except MacroError as error:
                raise MacroError(f'{description.path}: {error}') from None
        lengths = [sum(leaves[name].width // column for name in row) for row in rows]
        if len(set(lengths)) == 1:
            break
        for index, length in enumerate(lengths):
            names[index] += padding(max(lengths) - length)

    # refuse a junction whose .mag and GDS differ
    for index, row in enumerate(rows):
        at = 0
        for left, right in zip(row, row[1:]):
            at += leaves[left].width // rules.column_nm
            if (left, right) in VIEW_CONFLICTS:
                raise MacroError(f'{description.path}: row {index}, column {at}: {right} right of {left} '
                                 f'is streamed out by Magic with P+ that the GDS does not hold')

    # refuse rows that padding could not bring to one length
    lengths = [sum(leaves[name].width // column for name in row) for row in rows]
    for index, length in enumerate(lengths):
        if length != lengths[0]:
            raise MacroError(f'{description.path}: row {index} is {length} columns long with its taps, '
                             f'row 0 is {lengths[0]}, and fills do not bring them to one length')
    return rows


def missing_fill_pairs(rows, leaves=None):
    """Each (left, right, orientation) of a fill and another leaf that no row of a plan holds.

    Rows alternate upright (R0) and mirrored (MX) from the bottom, as the generator lays them.
    Every fill must stand left and right of every other leaf in both orientations; taps are
    the generator's and count as no leaf.
    """
    leaves = [leaf for leaf in (leaves or LEAVES) if leaf != TAP]
    held = set()
    for index, row in enumerate(rows):
        orientation = 'MX' if index % 2 else 'R0'
        held |= {(left, right, orientation) for left, right in zip(row, row[1:])}
    wanted = {(fill, other, orientation) for fill in FILLS for other in leaves if other != fill
              for orientation in ('R0', 'MX')}
    wanted |= {(other, fill, orientation) for fill, other, orientation in wanted}
    return sorted(wanted - held)


def strap_centres(width):
    """x centres of the VPWR and VGND straps, in pairs spread evenly over the array."""
    pairs = max(1, math.ceil(width / STRAPS_EVERY))
    if width < 2 * (STRAP_WIDTH + STRAP_SPACE) + 20:
        raise MacroError(f'the array is {um(width)} um wide, too narrow for a VPWR and a VGND strap '
                         f'{um(STRAP_WIDTH)} um wide and {um(STRAP_SPACE)} um apart (met4.2)')
    centres = []
    for index in range(pairs):
        for net, quarter in (('VPWR', 1), ('VGND', 3)):
            x = (4 * index + quarter) * width // (4 * pairs)
            centres.append((net, x - x % 10))
    return centres


def via_stack(x1, y, net):
    """via, via2 and via3 from a met1 rail at height y up to a strap starting at x1."""
    shapes = [Rect('met2', Box(x1, y - STACK_HALF, x1 + STRAP_WIDTH, y + STACK_HALF), net),
              Rect('met3', Box(x1, y - STACK_HALF, x1 + STRAP_WIDTH, y + STACK_HALF), net)]
    for name, (left, right, half) in (('via', VIA_AREA), ('via2', VIA2_AREA), ('via3', VIA3_AREA)):
        shapes.append(contact(name, Box(x1 + left, y - half, x1 + right, y + half), net=net))
    return shapes


@dataclass
class Pin:
    name: str
    direction: str
    box: Box
    leaf: str
    leaf_pin: str
    pad: Box


@dataclass
class Macro:
    cell: Cell
    rows: list
    pins: list
    straps: list
    stacks: list
    instances: list
    leaves: dict


def draw(description, rules, leaves=None):
    """Place the rows, mirror every second one, and add pin stubs and supplies."""
    height_pitches = description.height_pitches or rules.default_height_pitches
    template = rules.template(height_pitches)
    leaves = leaves or draw_leaves(sorted(set(description.leaves) | set(FILLS)), rules, template)
    rows = plan(description, rules, leaves)
    column = rules.column_nm
    height = template.height_nm
    length = max(sum(leaves[name].width for name in row) for row in rows)
    width = length + 2 * MARGIN_X
    top = len(rows) * height + 2 * MARGIN_Y
    cell = Cell(description.name, width, top, lef_class='BLOCK', site=None)

    # place leaves, mirroring every second row about its bottom edge
    pins_found = []
    instances = []
    for index, row in enumerate(rows):
        if index % 2:
            place = Transform(MARGIN_X, MARGIN_Y + (index + 1) * height, 'MX')
        else:
            place = Transform(MARGIN_X, MARGIN_Y + index * height)
        x = 0
        for name in row:
            leaf = leaves[name]
            prefix = f'r{index:02d}_c{x // column:03d}'
            transform = compose(place, Transform(x, 0))
            cell.add(Instance(leaf, prefix, transform))
            instances.append((prefix, name))

            # drop a stub on every signal pin
            for pin, box in pins.signal_pins(leaf):
                label = next(label for label in leaf.labels if label.text == pin)
                placed = box.transformed(transform)
                net = f'{prefix}_{pin}'
                cell.add(pins.stub(placed, net))
                pins_found.append(Pin(net, label.direction, pins.stub_box(placed), name, pin, placed))
            x += leaf.width

    # label pins on their met2 stubs
    for pin in pins_found:
        cell.port('met2', pin.name, pin.box, 'signal', pin.direction)
        cell.pins[pin.name] = ['met2']

    # run met4 straps with a via stack on every rail of their net
    straps, stacks = [], []
    try:
        centres = strap_centres(length)
    except MacroError as error:
        raise MacroError(f'{description.path}: {error}') from None
    for net, centre in centres:
        x1 = MARGIN_X + centre - STRAP_WIDTH // 2
        strap = Rect('met4', Box(x1, 0, x1 + STRAP_WIDTH, top), net)
        cell.add(strap)
        straps.append(strap)
        for rail in range(len(rows) + 1):
            if (rail % 2 == 1) == (net == 'VPWR'):
                y = MARGIN_Y + rail * height
                cell.add(via_stack(x1, y, net))
                stacks.append((net, Box(x1, y - STACK_HALF, x1 + STRAP_WIDTH, y + STACK_HALF)))
        middle = x1 + STRAP_WIDTH // 2
        label = Box(middle - POWER_LABEL_HALF, top // 2 - top // 2 % 10 - POWER_LABEL_HALF,
                    middle + POWER_LABEL_HALF, top // 2 - top // 2 % 10 + POWER_LABEL_HALF)
        use = 'power' if net == 'VPWR' else 'ground'
        cell.port('met4', net, label, use, 'inout')
    cell.pins.update({'VPWR': ['met4'], 'VGND': ['met4']})
    return Macro(cell, rows, pins_found, straps, stacks, instances, leaves)


def leaf_ports(name):
    """Port order of a leaf's hand-written CDL."""
    path = PROJECT_ROOT / 'cells' / f'{name}.cdl'
    try:
        text = path.read_text()
    except OSError as error:
        raise MacroError(f'{path}: cannot be read: {error.strerror}') from None
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].upper() == '.SUBCKT' and words[1] == name:
            return words[2:]
    raise MacroError(f'{path}: no .SUBCKT {name}')


def cdl(macro, description):
    """Netlist of leaf instances, written from the array description."""
    supplies = {'VPWR': 'VPWR', 'VGND': 'VGND', 'VPB': 'VPWR', 'VNB': 'VGND'}
    ports = [pin.name for pin in macro.pins] + ['VGND', 'VPWR']
    lines = [f'* {description.name}: generated by sable build from {description.path.name}; do not edit.',
             f'* {len(macro.rows)} rows, taps inserted, every second row mirrored',
             f'.SUBCKT {description.name}']
    lines += [f'+ {" ".join(ports[i:i + 8])}' for i in range(0, len(ports), 8)]
    orders = {}
    for prefix, name in macro.instances:
        order = orders.setdefault(name, leaf_ports(name))
        nets = [supplies.get(port, f'{prefix}_{port}') for port in order]
        lines.append(f'X{prefix} {" ".join(nets)} {name}')
    lines.append('.ENDS')
    return '\n'.join(lines) + '\n'


def lef_text(macro, generator):
    """Abstract of the macro: met2 pins, met4 supplies, li1 and met1 obstructed whole."""
    cell = macro.cell
    antennas = {name: antenna_areas(leaf) for name, leaf in macro.leaves.items() if pins.signal_pins(leaf)}
    lines = [f'MACRO {cell.name}', '  CLASS BLOCK ;', f'  FOREIGN {cell.name} ;',
             '  ORIGIN 0.000 0.000 ;', f'  SIZE {um(cell.width)} BY {um(cell.height)} ;']
    for pin in macro.pins:
        antenna = antennas[pin.leaf][pin.leaf_pin]
        lines.append(f'  PIN {pin.name}')
        if antenna.diffusion_area:
            lines.append(f'    ANTENNADIFFAREA {area_um2(antenna.diffusion_area)} ;')
        if antenna.gate_area:
            lines.append(f'    ANTENNAGATEAREA {area_um2(antenna.gate_area)} ;')
        lines += [f'    DIRECTION {DIRECTION[pin.direction]} ;', '    USE SIGNAL ;', '    PORT',
                  '      LAYER met2 ;', rect_line(pin.box), '    END', f'  END {pin.name}']
    for net, use in (('VGND', 'GROUND'), ('VPWR', 'POWER')):
        lines += [f'  PIN {net}', '    DIRECTION INOUT ;', f'    USE {use} ;', '    PORT', '      LAYER met4 ;']
        lines += [rect_line(strap.box) for strap in macro.straps if strap.net == net]
        lines += ['    END', f'  END {net}']

    # obstruct li1 and met1 whole, met2 and met3 over the stacks
    whole = Box(0, 0, cell.width, cell.height)
    lines += ['  OBS', '      LAYER li1 ;', rect_line(whole), '      LAYER met1 ;', rect_line(whole)]
    for layer_name in ('met2', 'met3'):
        lines.append(f'      LAYER {layer_name} ;')
        lines += [rect_line(box) for _, box in sorted(macro.stacks, key=lambda item: (item[1].y1, item[1].x1))]
    lines += ['  END', f'END {cell.name}']
    return library('\n'.join(lines) + '\n', generator)


def write(macro, description, out, generator='sable build'):
    """GDS, .mag, LEF and CDL of the macro in out, with the leaves' .mag beside it for Magic."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    name = description.name
    gds.write(macro.cell, out / f'{name}.gds')
    mag.write_tree(macro.cell, out)
    (out / f'{name}.lef').write_text(lef_text(macro, generator))
    (out / f'{name}.cdl').write_text(cdl(macro, description))

