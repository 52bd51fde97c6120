# Rest state of a macro

from itertools import product
from pathlib import Path

from . import liberty
from .cells import CELLS, CellError, evaluate

# The committed typical Liberty of the leaves, whose leakage sets every default tie
TYPICAL = Path(__file__).resolve().parent.parent.parent / 'lib' / 'sable_tt_025C_1v80.lib'


class RestError(ValueError):
    pass


def leaf_states(library, leaf):
    """Every input state of a leaf with its leakage in nW, from a parsed Liberty library."""
    cells = [group for group in liberty.children(library, 'cell') if group['args'] == [leaf]]
    if not cells:
        raise RestError(f'the Liberty has no cell {leaf}')
    inputs = CELLS[leaf].inputs
    states = []
    for group in liberty.children(cells[0], 'leakage_power'):
        attributes = group['attributes']
        if 'when' not in attributes or 'value' not in attributes:
            raise RestError(f'{leaf}: a leakage_power group has no when or no value')
        try:
            value = float(attributes['value'])
        except ValueError:
            raise RestError(f'{leaf}: leakage value {attributes["value"]!r} is not a number') from None
        vector = state_of(attributes['when'], inputs, leaf)
        states.append((vector, value))
    expected = {bits for bits in product((0, 1), repeat=len(inputs))}
    found = {tuple(vector[pin] for pin in inputs) for vector, _ in states}
    if found != expected or len(states) != len(expected):
        raise RestError(f'{leaf}: the Liberty gives {len(states)} leakage states, '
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
            raise RestError(f'{leaf}: cannot read when {when!r}: {error}') from None
    if len(allowed) != 1:
        raise RestError(f'{leaf}: when {when!r} allows {len(allowed)} input states, not one')
    return allowed[0]


def least_state(states):
    """The input vector of least leakage; an equal leakage goes to the lower state in binary order."""
    if not states:
        raise RestError('no leakage states to choose from')
    return min(states, key=lambda item: (item[1], tuple(item[0].values())))[0]


def default_levels(macro, library_path):
    """Tie level of every spare input: its gate's state of least leakage in the leaf's Liberty."""
    try:
        library = liberty.read(library_path)
    except liberty.LibertyError as error:
        raise RestError(f'{library_path}: {error}') from None
    chosen = {}
    levels = {}
    for pin in macro.pins:
        if pin.direction != 'input':
            continue
        if pin.leaf not in chosen:
            chosen[pin.leaf] = least_state(leaf_states(library, pin.leaf))
        levels[pin.name] = chosen[pin.leaf][pin.leaf_pin]
    return levels
