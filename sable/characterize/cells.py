# Characterised cells

from dataclasses import dataclass, field
from itertools import product

SUPPLIES = ('VPWR', 'VGND', 'VPB', 'VNB')

# A macro joins VPB and VNB to VPWR and VGND inside.
MACRO_SUPPLIES = ('VPWR', 'VGND')

# Input slews in ns, as the 20 to 80% time of a straight ramp, up to the flow's largest transition.
SLEWS = (0.01, 0.025, 0.05, 0.1, 0.25, 0.6, 1.5)

# Output loads in pF for each drive; the last is the pin's max_capacitance.
LOADS_X1 = (0.0005, 0.002, 0.005, 0.01, 0.025, 0.06, 0.15)
LOADS_X2 = (0.0005, 0.002, 0.005, 0.01, 0.03, 0.1, 0.33)
LOADS_X4 = (0.0005, 0.002, 0.005, 0.01, 0.05, 0.2, 0.66)

# The point of the tables that the Verilog delays and the pin capacitance are taken at.
NOMINAL_SLEW = 0.1
NOMINAL_LOAD = 0.01


class CellError(Exception):
    pass


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple = ()
    outputs: dict = field(default_factory=dict)
    supplies: tuple = SUPPLIES
    loads: tuple = ()
    # A generous pull resistance in kohm, used only to size the simulated window.
    pull_kohm: float = 20.0
    # Time in ns beyond the output's RC that the window allows, for the delay of inner stages.
    inner_ns: float = 0.2
    # Loads, pull resistance and inner time of each output where they differ from the cell's, as in a macro.
    drives: dict = field(default_factory=dict)
    # The inputs of each gate of a macro, and the level of each input at rest; a leaf has neither.
    gates: tuple = ()
    rest: dict = field(default_factory=dict)

    def loads_of(self, output):
        return self.drives[output][0] if output in self.drives else self.loads

    def pull_of(self, output):
        return self.drives[output][1] if output in self.drives else self.pull_kohm

    def inner_of(self, output):
        return self.drives[output][2] if output in self.drives else self.inner_ns

    def vectors(self):
        """Every input state, as dicts of pin to 0 or 1, in binary order."""
        return [dict(zip(self.inputs, bits)) for bits in product((0, 1), repeat=len(self.inputs))]

    def full(self, vector):
        """A whole input state, with every pin that the vector leaves out at its rest level."""
        return {pin: vector.get(pin, self.rest.get(pin, 0)) for pin in self.inputs}

    def value(self, output, vector):
        """The output's value, with every input that the vector leaves out at its rest level."""
        return evaluate(self.outputs[output], self.full(vector))

    def leakage_states(self):
        """The whole input states in which leakage is taken.

        A leaf takes every state in binary order. A macro takes its rest state first, then
        each gate in each state of its own inputs, in binary order, with every other input
        at rest. A state that several gates share, the rest state, is listed once, so a
        macro takes 1 + the sum over its gates of (2^k - 1) states for gates of k inputs,
        where every state of the macro would be the product of the gates' 2^k.
        """
        if not self.gates:
            return self.vectors()
        gated = sorted(pin for gate in self.gates for pin in gate)
        if gated != sorted(self.inputs):
            raise CellError(f'{self.name}: its gates do not hold each of its inputs exactly once')
        rest = self.full({})
        states, listed = [rest], {tuple(rest.values())}
        for gate in self.gates:
            for bits in product((0, 1), repeat=len(gate)):
                state = self.full(dict(zip(gate, bits)))
                if tuple(state.values()) not in listed:
                    listed.add(tuple(state.values()))
                    states.append(state)
        return states

    def parts(self):
        """Each gate of a macro as a cell of its own, named after the array and the gate's rRR_cCCC prefix.

        A part takes the gate's inputs, every output whose function reads them, the macro's
        supplies and loads, and the rest level of each of its inputs.
        """
        found = []
        claimed = {}
        for gate in self.gates:
            prefixes = {pin.rsplit('_', 1)[0] for pin in gate}
            if len(prefixes) != 1 or '_' not in gate[0]:
                raise CellError(f'{self.name}: the gate of {", ".join(gate)} has no one instance prefix')
            prefix = prefixes.pop()
            outputs = {}
            for output, function in self.outputs.items():
                read = set(tokenize(function)) & set(self.inputs)
                if not read & set(gate):
                    continue
                if not read <= set(gate):
                    raise CellError(f'{self.name}: output {output} reads inputs of more than one gate')
                if output in claimed:
                    raise CellError(f'{self.name}: output {output} belongs to {claimed[output]} and {prefix}')
                claimed[output] = prefix
                outputs[output] = function
            if not outputs:
                # An antenna diode's input has no arc; the whole array's charge run takes its capacitance.
                if not any(read & set(gate) for read in (set(tokenize(function)) for function in self.outputs.values())):
                    continue
                raise CellError(f'{self.name}: the gate {prefix} drives no output')
            drives = {output: self.drives[output] for output in outputs if output in self.drives}
            found.append(Cell(f'{self.name}__{prefix}', tuple(gate), outputs, supplies=self.supplies,
                              loads=self.loads, pull_kohm=self.pull_kohm, inner_ns=self.inner_ns, drives=drives,
                              gates=(tuple(gate),), rest={pin: self.rest.get(pin, 0) for pin in gate}))
        return found

    def support(self, output):
        """The inputs that the output depends on, in input order."""
        named = set(tokenize(self.outputs[output]))
        pins = [pin for pin in self.inputs if pin in named]
        found = []
        for pin in pins:
            others = [other for other in pins if other != pin]
            for bits in product((0, 1), repeat=len(others)):
                side = dict(zip(others, bits))
                if self.value(output, {**side, pin: 0}) != self.value(output, {**side, pin: 1}):
                    found.append(pin)
                    break
        return found

    def arcs(self):
        """Each (input, output, sense, side states) for which the output follows the input.

        Side states range over the output's support only, so that the other gates
        of a macro add no states.
        """
        arcs = []
        for output in self.outputs:
            support = self.support(output)
            for pin in support:
                others = [other for other in support if other != pin]
                states, senses = [], set()
                for bits in product((0, 1), repeat=len(others)):
                    side = dict(zip(others, bits))
                    low = self.value(output, {**side, pin: 0})
                    high = self.value(output, {**side, pin: 1})
                    if low != high:
                        states.append(side)
                        senses.add('positive_unate' if high > low else 'negative_unate')
                if states:
                    sense = senses.pop() if len(senses) == 1 else 'non_unate'
                    arcs.append((pin, output, sense, states))
        return arcs


def evaluate(function, vector):
    """Value of a Liberty function (! & | ^, parentheses, 0 and 1) for a vector of pins."""
    tokens = tokenize(function)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        if position >= len(tokens):
            raise CellError(f'{function!r} ends too soon')
        position += 1
        return tokens[position - 1]

    def primary():
        token = take()
        if token == '!':
            return 1 - primary()
        if token == '(':
            value = either()
            if take() != ')':
                raise CellError(f'unbalanced parentheses in {function!r}')
            return value
        if token in ('0', '1'):
            return int(token)
        if token in vector:
            return vector[token]
        raise CellError(f'unknown term {token!r} in {function!r}')

    def both():
        value = primary()
        while peek() == '&':
            take()
            value &= primary()
        return value

    def exclusive():
        value = both()
        while peek() == '^':
            take()
            value ^= both()
        return value

    def either():
        value = exclusive()
        while peek() == '|':
            take()
            value |= exclusive()
        return value

    value = either()
    if peek() is not None:
        raise CellError(f'unexpected {peek()!r} in {function!r}')
    return value


def tokenize(function):
    tokens, name = [], ''
    for character in function:
        if character.isalnum() or character == '_':
            name += character
            continue
        if name:
            tokens.append(name)
            name = ''
        if character in '!&|^()':
            tokens.append(character)
        elif not character.isspace():
            raise CellError(f'unknown character {character!r} in {function!r}')
    if name:
        tokens.append(name)
    return tokens


def rename(function, names):
    """A function with its pin names replaced, as a macro pin stands for a leaf pin."""
    return ''.join(names.get(token, token) for token in tokenize(function))


def macro_cell(name, pins, rest=None):
    """The Cell of a macro from its signal pins, each with its name, direction, leaf and leaf pin.

    Inputs and outputs follow the macro's instances, each in its leaf's pin order.
    Every output takes its leaf's function, loads and pull resistance, and every instance
    with inputs is a gate. The rest state gives each input's level, and without one every
    input rests at 0.
    """
    instances = {}
    for pin in pins:
        prefix = pin.name[:-len(pin.leaf_pin) - 1]
        if pin.name != f'{prefix}_{pin.leaf_pin}':
            raise CellError(f'{name}: pin {pin.name} does not end in its leaf pin {pin.leaf_pin}')
        if pin.leaf not in CELLS:
            raise CellError(f'{name}: pin {pin.name} belongs to {pin.leaf}, which is not characterised')
        instances.setdefault(prefix, (pin.leaf, {}))[1][pin.leaf_pin] = pin
    inputs, outputs, drives, gates = [], {}, {}, []
    for prefix, (leaf, found) in instances.items():
        cell = CELLS[leaf]
        names = {leaf_pin: f'{prefix}_{leaf_pin}' for leaf_pin in (*cell.inputs, *cell.outputs)}
        missing = sorted(set(names) - set(found))
        if missing:
            raise CellError(f'{name}: instance {prefix} of {leaf} has no pin for {", ".join(missing)}')
        for leaf_pin in cell.inputs:
            if found[leaf_pin].direction != 'input':
                raise CellError(f'{name}: pin {names[leaf_pin]} is not an input')
            inputs.append(names[leaf_pin])
        if cell.inputs:
            gates.append(tuple(names[leaf_pin] for leaf_pin in cell.inputs))
        for leaf_pin, function in cell.outputs.items():
            if found[leaf_pin].direction != 'output':
                raise CellError(f'{name}: pin {names[leaf_pin]} is not an output')
            outputs[names[leaf_pin]] = rename(function, names)
            drives[names[leaf_pin]] = (cell.loads, cell.pull_kohm, cell.inner_ns)

    # check the rest state
    rest = {pin: 0 for pin in inputs} if rest is None else rest
    missing = [pin for pin in inputs if pin not in rest]
    extra = sorted(set(rest) - set(inputs))
    if missing or extra:
        raise CellError(f'{name}: the rest state leaves out {missing[:3]} and names no input {extra[:3]}')
    wrong = [pin for pin in inputs if rest[pin] not in (0, 1)]
    if wrong:
        raise CellError(f'{name}: the rest level of {wrong[0]} is {rest[wrong[0]]!r}, not 0 or 1')
    return Cell(name, tuple(inputs), outputs, supplies=MACRO_SUPPLIES, drives=drives, gates=tuple(gates),
                rest={pin: rest[pin] for pin in inputs})


CELLS = {
    'sable_tap': Cell('sable_tap', supplies=('VPWR', 'VGND')),
    'sable_inv_x2': Cell('sable_inv_x2', ('A',), {'Y': '!A'}, loads=LOADS_X2, pull_kohm=10.0),
    'sable_nand3_x1': Cell('sable_nand3_x1', ('A', 'B', 'C'), {'Y': '!(A&B&C)'}, loads=LOADS_X1),
    'sable_nand3_x2': Cell('sable_nand3_x2', ('A', 'B', 'C'), {'Y': '!(A&B&C)'}, loads=LOADS_X2, pull_kohm=10.0),
    'sable_nand3_x4': Cell('sable_nand3_x4', ('A', 'B', 'C'), {'Y': '!(A&B&C)'}, loads=LOADS_X4, pull_kohm=5.0,
                           inner_ns=1.0),
    'sable_nor2_x1': Cell('sable_nor2_x1', ('A', 'B'), {'Y': '!(A|B)'}, loads=LOADS_X1),
    'sable_aoi21_x1': Cell('sable_aoi21_x1', ('A1', 'A2', 'B1'), {'Y': '!((A1&A2)|B1)'}, loads=LOADS_X1),
    'sable_tiehi': Cell('sable_tiehi', (), {'HI': '1'}),
    'sable_tielo': Cell('sable_tielo', (), {'LO': '0'}),
    'sable_decap_x4': Cell('sable_decap_x4'),
    'sable_antdiode': Cell('sable_antdiode', ('DIODE',)),
    'sable_fill1': Cell('sable_fill1'),
    'sable_fill2': Cell('sable_fill2'),
    'sable_fill4': Cell('sable_fill4'),
}
