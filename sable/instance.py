# Default macro instance

from itertools import product
from pathlib import Path

from sable.characterize import liberty
from sable.characterize.cells import CELLS, CellError, evaluate

TIE_LEVELS = {'sable_tiehi': 1, 'sable_tielo': 0}

# The committed typical Liberty of the leaves, whose leakage sets every default tie
TYPICAL = Path(__file__).resolve().parent.parent / 'lib' / 'sable_tt_025C_1v80.lib'


class InstanceError(ValueError):
    pass


def leaf_states(library, leaf):
    """Every input state of a leaf with its leakage in nW, from a parsed Liberty library."""
    cells = [group for group in liberty.children(library, 'cell') if group['args'] == [leaf]]
    if not cells:
        raise InstanceError(f'the Liberty has no cell {leaf}')
    inputs = CELLS[leaf].inputs
    states = []
    for group in liberty.children(cells[0], 'leakage_power'):
        attributes = group['attributes']
        if 'when' not in attributes or 'value' not in attributes:
            raise InstanceError(f'{leaf}: a leakage_power group has no when or no value')
        try:
            value = float(attributes['value'])
        except ValueError:
            raise InstanceError(f'{leaf}: leakage value {attributes["value"]!r} is not a number') from None
        vector = state_of(attributes['when'], inputs, leaf)
        states.append((vector, value))
    expected = {bits for bits in product((0, 1), repeat=len(inputs))}
    found = {tuple(vector[pin] for pin in inputs) for vector, _ in states}
    if found != expected or len(states) != len(expected):
        raise InstanceError(f'{leaf}: the Liberty gives {len(states)} leakage states, '
                            f'not each of the {len(expected)} input states once')
    return states


def state_of(when, inputs, leaf):
    """The one input vector that a full when condition allows."""
    allowed = []
    for bits in product((0, 1), repeat=len(inputs)):
        vector = dict(zip(inputs, bits))
        try:
            if evaluate(when, vector):
                allowed.append(vector)
        except CellError as error:
            raise InstanceError(f'{leaf}: cannot read when {when!r}: {error}') from None
    if len(allowed) != 1:
        raise InstanceError(f'{leaf}: when {when!r} allows {len(allowed)} input states, not one')
    return allowed[0]


def least_state(states):
    """The input vector of least leakage; an equal leakage goes to the lower state in binary order."""
    if not states:
        raise InstanceError('no leakage states to choose from')
    return min(states, key=lambda item: (item[1], tuple(item[0].values())))[0]


def default_levels(macro, library_path):
    """Tie level of every spare input: its gate's state of least leakage in the leaf's Liberty."""
    try:
        library = liberty.read(library_path)
    except liberty.LibertyError as error:
        raise InstanceError(f'{library_path}: {error}') from None
    chosen = {}
    levels = {}
    for pin in macro.pins:
        if pin.direction != 'input':
            continue
        if pin.leaf not in chosen:
            chosen[pin.leaf] = least_state(leaf_states(library, pin.leaf))
        levels[pin.name] = chosen[pin.leaf][pin.leaf_pin]
    return levels


def has_ties(macro):
    """Whether a macro holds a tie cell; one with none has no default instance."""
    return any(pin.leaf in TIE_LEVELS for pin in macro.pins)


def centre(box):
    return (box.x1 + box.x2) / 2, (box.y1 + box.y2) / 2


def links(macro, levels):
    """The tie pin that each spare input is joined to: the nearest one of its level."""
    ties = {0: [], 1: []}
    for pin in macro.pins:
        if pin.leaf in TIE_LEVELS:
            ties[TIE_LEVELS[pin.leaf]].append(pin)
    joined = {}
    for pin in macro.pins:
        if pin.name not in levels:
            continue
        candidates = ties[levels[pin.name]]
        if not candidates:
            raise InstanceError(f'{macro.cell.name} has no {"sable_tiehi" if levels[pin.name] else "sable_tielo"} '
                                f'to hold {pin.name} at {levels[pin.name]}')
        x, y = centre(pin.box)

        def distance(tie):
            tie_x, tie_y = centre(tie.box)
            return abs(tie_x - x) + abs(tie_y - y), tie.name

        joined[pin.name] = min(candidates, key=distance).name
    return joined


def verilog(macro, levels, module, driven=(), source='sable build'):
    """A module that holds the macro with every spare input on a tie pin, or on a port where driven."""
    name = macro.cell.name
    known = {pin.name for pin in macro.pins if pin.direction == 'input'}
    unknown = sorted(set(driven) - known)
    if unknown:
        raise InstanceError(f'{name} has no spare input {", ".join(unknown)}')
    joined = {pin: tie for pin, tie in links(macro, levels).items() if pin not in driven}
    used = sorted(set(joined.values()))
    outputs = [pin.name for pin in macro.pins if pin.direction == 'output' and pin.leaf not in TIE_LEVELS]
    ports = [f'    input  wire {pin.name}' for pin in macro.pins if pin.name in driven]
    ports += [f'    output wire {pin}' for pin in outputs]
    lines = [f'// {module}: generated by {source} from {name}\'s description and the typical Liberty; do not edit',
             f'// Every spare input of {name} is joined to one of the macro\'s own tie pins, in its gate\'s',
             '// input state of least leakage, so a metal-only fix can cut each link on its own.',
             f'module {module} (']
    lines.append(',\n'.join(ports))
    lines += [');']
    lines += [f'    wire tie_{tie};' for tie in used]
    connections = []
    for pin in macro.pins:
        if pin.name in joined:
            net = f'tie_{joined[pin.name]}'
        elif pin.name in used:
            net = f'tie_{pin.name}'
        elif pin.leaf in TIE_LEVELS:
            net = ''
        else:
            net = pin.name
        connections.append(f'        .{pin.name}({net})')
    lines += [f'    (* keep *) {name} u_{name} (', ',\n'.join(connections), '    );', 'endmodule']
    return '\n'.join(lines) + '\n'


def write(macro, library_path, out, driven=(), module=None, source='sable build'):
    """Write the default instance of a drawn macro; return its path."""
    levels = default_levels(macro, library_path)
    module = module or f'{macro.cell.name}_inst'
    path = Path(out) / f'{module}.v'
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(verilog(macro, levels, module, driven, source))
    return path
