# Macro cells, the characterisation array and the assembled macro models

import argparse
import math
import re
from itertools import product
from pathlib import Path
from types import SimpleNamespace

import pytest

from sable import macro as macro_file, macro_models, spice
from sable.characterize import cells, deck, liberty, macros, rest, run, verilog
from sable.characterize.cells import CELLS, Cell, CellError, macro_cell
from sable.leaves import LEAVES

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / 'tests' / 'cases' / 'macro_models'
TT = {'name': 'tt_025C_1v80', 'process': 'tt', 'vdd': 1.8, 'temp': 25}
SS = {'name': 'ss_100C_1v60', 'process': 'ss', 'vdd': 1.6, 'temp': 100}
SPARE_NETLIST = ROOT / 'build' / 'extracted' / 'sable_spare.spice'
LEAF_TYPICAL = ROOT / 'lib' / 'sable_tt_025C_1v80.lib'

# The default macro's leakage is one operating point of its flat extraction, and the leaf sum
# adds the leaves' own operating points in the same states. Both run the same models on the
# same devices, and the stubs and the joined wells carry no current at DC. 0.6% lies below the
# share of any one gate at ss (an inverter, 0.73% of 0.202 nW), so a gate left out of either side fails.
LEAKAGE_AGREEMENT = 0.006


@pytest.fixture(scope='module')
def char_drawn():
    return macros.draw('sable_char')


@pytest.fixture(scope='module')
def spare_drawn():
    return macros.draw('sable_spare')


@pytest.fixture(scope='module')
def small_drawn():
    """The small test macro, whose gates stand in both orientations, unlike the default macro's."""
    return macros.draw('small', ROOT / 'tests' / 'cases' / 'macro')


@pytest.fixture(scope='module')
def char_cell(char_drawn):
    return macro_cell(char_drawn.cell.name, char_drawn.pins)


# macro cells
def test_char_cell_maps_each_output_to_its_leaf_function(char_cell):
    print(f'{char_cell.name}: inputs {char_cell.inputs}')
    assert char_cell.inputs == ('r00_c000_A', 'r00_c000_B', 'r00_c000_C', 'r00_c008_A',
                                'r01_c000_A', 'r01_c000_B', 'r01_c000_C', 'r01_c008_A')
    assert char_cell.outputs == {
        'r00_c000_Y': '!(r00_c000_A&r00_c000_B&r00_c000_C)', 'r00_c008_Y': '!r00_c008_A',
        'r01_c000_Y': '!(r01_c000_A&r01_c000_B&r01_c000_C)', 'r01_c008_Y': '!r01_c008_A'}
    assert char_cell.supplies == ('VPWR', 'VGND')
    for output, leaf in (('r00_c000_Y', 'sable_nand3_x1'), ('r01_c008_Y', 'sable_inv_x2')):
        print(f'{output}: loads {char_cell.loads_of(output)}, pull {char_cell.pull_of(output)} kohm')
        assert char_cell.loads_of(output) == CELLS[leaf].loads
        assert char_cell.pull_of(output) == CELLS[leaf].pull_kohm
    assert char_cell.loads_of('r00_c000_Y') == cells.LOADS_X1
    assert char_cell.loads_of('r00_c008_Y') == cells.LOADS_X2


def test_char_cell_has_support_only_side_states(char_cell):
    arcs = char_cell.arcs()
    for pin, output, sense, states in arcs:
        print(f'{pin} to {output}: {sense}, side states {states}')
    assert len(arcs) == 8
    sides = {pin: states for pin, _, _, states in arcs}
    assert sides['r00_c000_A'] == [{'r00_c000_B': 1, 'r00_c000_C': 1}]
    assert sides['r01_c000_C'] == [{'r01_c000_A': 1, 'r01_c000_B': 1}]
    assert sides['r00_c008_A'] == [{}]
    assert len(deck.points(char_cell, 1.8)) == 8 * 2 * 7 * 7
    assert len(char_cell.vectors()) == 256
    assert len(char_cell.leakage_states()) == 1 + 7 + 1 + 7 + 1


def test_input_outside_the_function_adds_no_side_state():
    cell = Cell('partial', ('A', 'B', 'C'), {'Y': '!A', 'Z': 'B|(C&!C)'}, loads=cells.LOADS_X1)
    arcs = [(pin, output, states) for pin, output, _, states in cell.arcs()]
    print(f'arcs: {arcs}')
    assert arcs == [('A', 'Y', [{}]), ('B', 'Z', [{}])]
    assert cell.support('Z') == ['B']


def test_leaf_arcs_keep_every_side_state():
    arcs = CELLS['sable_nand3_x1'].arcs()
    assert [(pin, states) for pin, _, _, states in arcs] == [
        ('A', [{'B': 1, 'C': 1}]), ('B', [{'A': 1, 'C': 1}]), ('C', [{'A': 1, 'B': 1}])]
    aoi = Cell('aoi21', ('A1', 'A2', 'B1'), {'Y': '!((A1&A2)|B1)'}, loads=cells.LOADS_X1)
    states = {pin: sides for pin, _, _, sides in aoi.arcs()}
    assert states['B1'] == [{'A1': 0, 'A2': 0}, {'A1': 0, 'A2': 1}, {'A1': 1, 'A2': 0}]


def write_netlist(folder, cell):
    netlist = folder / f'{cell.name}.spice'
    ports = ' '.join((*cell.inputs, *cell.outputs, *cell.supplies))
    netlist.write_text(f'.subckt {cell.name} {ports}\n.ends\n')
    return netlist


def point_blocks(text):
    """The alter lines before each transient of a deck, one list a table point."""
    blocks, current = [], []
    for line in text.split('.control\n')[1].splitlines():
        if line.startswith('alter'):
            current.append(line)
        elif line.startswith('tran '):
            blocks.append(current)
            current = []
        else:
            current = []
    return blocks


def test_deck_sets_every_other_input_at_every_point(tmp_path, char_cell):
    deck.write(char_cell, TT, write_netlist(tmp_path, char_cell), tmp_path)
    blocks = point_blocks((tmp_path / 'deck.sp').read_text())
    points = deck.points(char_cell, 1.8)
    assert len(blocks) == len(points)
    for block, point in zip(blocks, points):
        levels = {}
        for line in block:
            match = re.match(r'alter @vin_(\S+)\[pwl\] = \[ 0 (\S+) 1 \S+ \]', line)
            if match:
                levels[match[1]] = float(match[2])
        expected = {pin.lower(): bit * 1.8 for pin, bit in char_cell.full(point['side']).items()
                    if pin != point['pin']}
        assert levels == expected
        rested = {line.split()[1] for line in block if line.startswith('alter cload_') and line.endswith(' 1f')}
        assert rested == {f'cload_{output.lower()}' for output in char_cell.outputs if output != point['output']}
    print(f'{len(blocks)} points, each setting {len(char_cell.inputs) - 1} inputs and resting '
          f'{len(char_cell.outputs) - 1} loads')


def test_leaf_deck_sets_no_more_than_before(tmp_path):
    nand3 = CELLS['sable_nand3_x1']
    deck.write(nand3, TT, write_netlist(tmp_path, nand3), tmp_path)
    blocks = point_blocks((tmp_path / 'deck.sp').read_text())
    print(f'{nand3.name}: {len(blocks)} points of {len(blocks[0])} alter lines')
    assert all(len(block) == 4 for block in blocks)
    assert not any('cload' in line and line.endswith(' 1f') for block in blocks for line in block)


@pytest.mark.parametrize('change, message', [
    ({'leaf': 'sable_nor2_x7'}, 'not characterised'),
    ({'name': 'r00_c000_AY'}, 'does not end in its leaf pin'),
    ({'direction': 'output'}, 'is not an input'),
])
def test_bad_macro_pin_fails(char_drawn, change, message):
    pins = [copy_pin(pin) for pin in char_drawn.pins]
    target = next(pin for pin in pins if pin.name == 'r00_c000_A')
    for key, value in change.items():
        setattr(target, key, value)
    with pytest.raises(CellError, match=message):
        macro_cell('sable_char', pins)
    print(f'{change}: refused')


def test_macro_instance_missing_a_pin_fails(char_drawn):
    pins = [copy_pin(pin) for pin in char_drawn.pins if pin.name != 'r01_c000_C']
    with pytest.raises(CellError, match='instance r01_c000 of sable_nand3_x1 has no pin for C'):
        macro_cell('sable_char', pins)


def copy_pin(pin):
    return type(pin)(pin.name, pin.direction, pin.box, pin.leaf, pin.leaf_pin, pin.pad)


# leakage states
# The spare gates that are not built yet, with their functions, for these tests only.
UNBUILT = {
    'sable_nand3_x2': Cell('sable_nand3_x2', ('A', 'B', 'C'), {'Y': '!(A&B&C)'}, loads=cells.LOADS_X2),
    'sable_nand3_x4': Cell('sable_nand3_x4', ('A', 'B', 'C'), {'Y': '!(A&B&C)'}, loads=cells.LOADS_X2),
    'sable_nor2_x1': Cell('sable_nor2_x1', ('A', 'B'), {'Y': '!(A|B)'}, loads=cells.LOADS_X1),
    'sable_aoi21_x1': Cell('sable_aoi21_x1', ('A1', 'A2', 'B1'), {'Y': '!((A1&A2)|B1)'}, loads=cells.LOADS_X1),
}


def stand_in_pins(rows):
    """Signal pins of an array of leaves, named by row and by the leaf's place in it.

    The unbuilt leaves have no width yet, so the place stands for the column.
    """
    pins = []
    for row, leaves in enumerate(rows):
        for place, leaf in enumerate(leaves):
            cell = CELLS[leaf]
            for leaf_pin, direction in [(pin, 'input') for pin in cell.inputs] + [(pin, 'output') for pin in cell.outputs]:
                pins.append(SimpleNamespace(name=f'r{row:02d}_c{place:03d}_{leaf_pin}', direction=direction,
                                            leaf=leaf, leaf_pin=leaf_pin))
    return pins


def changed_gates(cell, state):
    """The gates whose inputs differ from the rest state in a state."""
    return [gate for gate in cell.gates if any(state[pin] != cell.rest[pin] for pin in gate)]


def test_every_spare_gate_adds_its_own_states(monkeypatch):
    # read the array description with the unbuilt gates known
    for leaf, cell in UNBUILT.items():
        monkeypatch.setitem(CELLS, leaf, cell)
    monkeypatch.setattr(macro_file, 'LEAVES', [*LEAVES, *UNBUILT])
    description = macro_file.load(CASES / 'all_gates.toml')
    cell = macro_cell(description.name, stand_in_pins(description.rows))
    states = cell.leakage_states()
    summed = sum(2 ** len(gate) for gate in cell.gates)
    every = math.prod(2 ** len(gate) for gate in cell.gates)
    print(f'{cell.name}: {len(cell.gates)} gates of {len(cell.inputs)} inputs, {summed} states summed over '
          f'the gates, {len(states)} listed, 2^{every.bit_length() - 1} in every state')
    assert len(cell.gates) == 12 and len(cell.inputs) == 30
    assert summed == 76 and every == 2 ** 30
    assert len(states) == 1 + sum(2 ** len(gate) - 1 for gate in cell.gates) == 65

    # each state differs from the rest state within one gate, and each gate takes each of its states
    assert states[0] == cell.rest
    assert len({tuple(state.values()) for state in states}) == len(states)
    for state in states[1:]:
        assert len(changed_gates(cell, state)) == 1
    for gate in cell.gates:
        own = {tuple(state[pin] for pin in gate) for state in states if changed_gates(cell, state) in ([], [gate])}
        assert len(own) == 2 ** len(gate)
    print(f'{cell.name}: every listed state differs from the rest state within one gate')


@pytest.mark.parametrize('order', ['nand3 first', 'inverter first'])
def test_rest_state_with_inputs_high(char_drawn, order):
    pins = [copy_pin(pin) for pin in char_drawn.pins if pin.name.startswith('r00_')]
    if order == 'inverter first':
        pins.sort(key=lambda pin: not pin.name.startswith('r00_c008'))
    rest = {'r00_c000_A': 1, 'r00_c000_B': 1, 'r00_c000_C': 0, 'r00_c008_A': 1}
    cell = macro_cell('sable_char', pins, rest)
    states = cell.leakage_states()
    found = [tuple(state[pin] for pin in rest) for state in states]
    print(f'{order}: gates {cell.gates}, states {found}')
    assert states[0] == rest
    expected = {(a, b, c, 1) for a, b, c in product((0, 1), repeat=3)} | {(1, 1, 0, 0)}
    assert len(found) == len(expected) == 9 and set(found) == expected

    # every point starts from the rest state of the other gate, and passes only through listed states
    table = deck.points(cell, 1.8)
    deck.check_states(cell, table, states)
    for point in table:
        before, after = deck.point_states(cell, point)
        if point['pin'] == 'r00_c008_A':
            assert [before[pin] for pin in ('r00_c000_A', 'r00_c000_B', 'r00_c000_C')] == [1, 1, 0]
        else:
            assert before['r00_c008_A'] == after['r00_c008_A'] == 1


def test_leaf_takes_every_state_in_binary_order():
    for leaf in ('sable_inv_x2', 'sable_nand3_x1'):
        cell = CELLS[leaf]
        states = [tuple(state.values()) for state in cell.leakage_states()]
        print(f'{leaf}: {states}')
        assert cell.gates == () and cell.rest == {}
        assert states == list(product((0, 1), repeat=len(cell.inputs)))


@pytest.mark.parametrize('case, message', [
    ('short', r"leaves out \['r00_c000_B'"),
    ('extra', r"names no input \['r09_c000_A'\]"),
    ('level', 'rest level of r00_c008_A is 2'),
])
def test_bad_rest_state_fails(char_drawn, case, message):
    inputs = [pin.name for pin in char_drawn.pins if pin.direction == 'input']
    rest = {pin: 0 for pin in inputs}
    if case == 'short':
        rest = {'r00_c000_A': 0}
    elif case == 'extra':
        rest['r09_c000_A'] = 0
    elif case == 'level':
        rest['r00_c008_A'] = 2
    with pytest.raises(CellError, match=message):
        macro_cell('sable_char', char_drawn.pins, rest)
    print(f'rest state {case}: refused')


def test_array_rests_in_its_default_tie_state(char_drawn):
    cell = macros.cell('sable_char')
    levels = rest.default_levels(char_drawn, LEAF_TYPICAL)
    print(f'sable_char rests at {cell.rest}')
    assert cell.rest == levels
    assert cell.full({}) == levels and cell.leakage_states()[0] == levels


@pytest.mark.parametrize('case, message', [
    ('none.lib', 'none.lib is missing'),
    ('garbled.lib', 'not closed'),
])
def test_array_without_a_readable_leaf_liberty_fails(tmp_path, case, message):
    (tmp_path / 'garbled.lib').write_text('library ("case") { cell ("sable_nand3_x1") {\n')
    with pytest.raises(CellError, match=f'macro sable_char: no default tie state: .*{message}'):
        macros.cell('sable_char', library=tmp_path / case)
    print(f'{case}: refused')


def test_leakage_log_of_the_array_gives_each_listed_state(char_cell):
    log = (CASES / 'leakage_char_states.txt').read_text()
    currents = deck.leakage(log, char_cell)
    print(f'sable_char: {len(currents)} leakage lines read')
    assert sorted(currents) == list(range(17))
    assert currents[16] == [-6.019e-13, 6.019e-13]


@pytest.mark.parametrize('index, named', [
    (0, '!r00_c000_A&!r00_c000_B&!r00_c000_C&!r00_c008_A&!r01_c000_A&!r01_c000_B&!r01_c000_C&!r01_c008_A'),
    (9, '!r00_c000_A&!r00_c000_B&!r00_c000_C&!r00_c008_A&!r01_c000_A&!r01_c000_B&r01_c000_C&!r01_c008_A'),
    (16, '!r00_c000_A&!r00_c000_B&!r00_c000_C&!r00_c008_A&!r01_c000_A&!r01_c000_B&!r01_c000_C&r01_c008_A'),
])
def test_leakage_log_lacking_a_listed_state_fails(char_cell, index, named):
    lines = (CASES / 'leakage_char_states.txt').read_text().splitlines()
    log = '\n'.join(line for line in lines if not line.startswith(f'sable leakage {index} '))
    with pytest.raises(CellError, match=re.escape(f'no leakage for input states [{index}] ({named})')):
        deck.leakage(log, char_cell)
    print(f'state {index}: refused, named {named}')


def test_point_outside_the_leakage_states_fails(tmp_path):
    # Y spans two gates, so its points pass through states that differ from rest in both
    cell = Cell('split', ('A', 'B', 'C'), {'Y': '!(A&B)', 'Z': '!C'}, loads=cells.LOADS_X1,
                gates=(('A',), ('B', 'C')), rest={'A': 0, 'B': 0, 'C': 0})
    with pytest.raises(CellError, match='split: the point of A to Y rise passes through state A&B&!C'):
        deck.write(cell, TT, write_netlist(tmp_path, cell), tmp_path)
    assert not (tmp_path / 'deck.sp').exists()
    print('split: refused before the deck is written')


def test_gates_that_leave_out_an_input_fail():
    cell = Cell('short', ('A', 'B'), {'Y': '!A', 'Z': '!B'}, gates=(('A',),), rest={'A': 0, 'B': 0})
    with pytest.raises(CellError, match='do not hold each of its inputs exactly once'):
        cell.leakage_states()


# assembly from a characterisation array with unequal orientations
def grid(base):
    return [[round(base + i * 0.01 + j * 0.001, 6) for j in range(7)] for i in range(7)]


def fake_char_result(cell, bases):
    """A characterisation result whose figures are bases[orientation] plus the table position."""
    result = {'cell': cell, 'area': 53.4888, 'leakage': [({}, 1.0)], 'pins': {}, 'arcs': [],
              'max_capacitance': {}}
    for pin in cell.inputs:
        base = bases[macros.orientation(pin)]
        result['pins'][pin] = {'rise': base * 0.002, 'fall': base * 0.001, 'capacitance': base * 0.0015}
    for pin, output, sense, _ in cell.arcs():
        base = bases[macros.orientation(pin)]
        tables = {kind: grid(base + k) for k, kind in enumerate(macro_models.TABLES)}
        result['arcs'].append({'pin': pin, 'output': output, 'sense': sense, 'tables': tables})
        result['max_capacitance'][output] = base * 0.1
    return result


def write_char_library(folder, cell, bases, corner=TT):
    name = f'{cell.name}_{corner["name"]}'
    path = folder / f'{name}.lib'
    path.write_text(liberty.render(name, corner, [fake_char_result(cell, bases)]))
    return path


@pytest.fixture(scope='module')
def arrays():
    """Every characterisation array, drawn, with its macro cell."""
    found = {}
    for char in macro_models.CHARS:
        drawn = macros.draw(char)
        found[char] = (drawn, macro_cell(drawn.cell.name, drawn.pins))
    return found


def all_models(folder, arrays, bases):
    """The models of every array from fake libraries with the given bases."""
    models = {}
    for drawn, cell in arrays.values():
        models.update(macro_models.char_models(write_char_library(folder, cell, bases), drawn))
    return models


@pytest.mark.parametrize('bases', [{'R0': 1.0, 'MX': 2.0}, {'R0': 2.0, 'MX': 1.0}])
def test_assembly_takes_each_orientation_from_its_own_instance(tmp_path, arrays, small_drawn, bases):
    models = all_models(tmp_path, arrays, bases)
    result = macro_models.assemble(small_drawn, models, 'sable_char', 100.0, 5.0)
    checked = {'R0': 0, 'MX': 0}
    for arc in result['arcs']:
        orientation = macros.orientation(arc['pin'])
        base = bases[orientation]
        assert arc['tables']['cell_rise'] == grid(base)
        assert arc['tables']['fall_power'] == grid(base + 5)
        assert result['max_capacitance'][arc['output']] == pytest.approx(base * 0.1)
        assert result['pins'][arc['pin']]['rise'] == pytest.approx(base * 0.002)
        checked[orientation] += 1
    print(f'bases {bases}: {checked["R0"]} arcs upright and {checked["MX"]} mirrored, each from its own orientation')
    assert checked['R0'] and checked['MX']


def test_assembled_library_has_an_arc_per_input_of_every_gate(tmp_path, arrays, spare_drawn):
    result = macro_models.assemble(spare_drawn, all_models(tmp_path, arrays, {'R0': 1.0, 'MX': 2.0}), 'sable_char',
                                   942.1, 5.0)
    text = liberty.render('sable_spare_tt_025C_1v80', TT, [result], macro_models.ASSEMBLED)
    cell_group = liberty.children(liberty.parse(text), 'cell')[0]
    leaves = dict(spare_drawn.instances)
    counts = {}
    for pin in liberty.children(cell_group, 'pin'):
        name = pin['args'][0]
        if pin['attributes']['direction'] != 'output':
            continue
        prefix = name.rsplit('_', 1)[0]
        counts.setdefault(leaves[prefix], []).append(len(liberty.children(pin, 'timing')))
        if leaves[prefix] in ('sable_tiehi', 'sable_tielo'):
            assert pin['attributes']['function'] == ('1' if leaves[prefix] == 'sable_tiehi' else '0')
    print(f'timing groups per output by leaf: { {leaf: sorted(set(found)) for leaf, found in counts.items()} }')
    assert set(counts['sable_nand3_x1']) == {3} and len(counts['sable_nand3_x1']) == 10
    assert set(counts['sable_inv_x2']) == {1} and len(counts['sable_inv_x2']) == 10
    assert set(counts['sable_nand3_x2']) == {3} and len(counts['sable_nand3_x2']) == 5
    assert set(counts['sable_nand3_x4']) == {3} and len(counts['sable_nand3_x4']) == 5
    assert set(counts['sable_nor2_x1']) == {2} and len(counts['sable_nor2_x1']) == 5
    assert set(counts['sable_aoi21_x1']) == {3} and len(counts['sable_aoi21_x1']) == 5
    assert set(counts['sable_tiehi'] + counts['sable_tielo']) == {0}
    assert cell_group['attributes']['cell_leakage_power'] == '5'
    assert not liberty.children(cell_group, 'leakage_power')

    # the model holds one assign per output and one specify line per arc
    model = verilog.render_cell(result['cell'], liberty.parse(text), macro_models.GENERATOR)
    assert model.count('  assign ') == 10 + 10 + 5 + 5 + 5 + 5 + 10
    assert model.count(' => ') == 3 * 10 + 10 + 3 * 5 + 3 * 5 + 2 * 5 + 3 * 5
    assert "assign r01_c000_Y = ~(r01_c000_A&r01_c000_B&r01_c000_C);" in model


# the characteriser's command
def test_macro_option_writes_one_library_per_corner(tmp_path, monkeypatch, capsys):
    def cut_parts(cell, netlist, folder):
        assert netlist == tmp_path / 'sable_char.spice'
        return [(piece, Path(folder) / f'{piece.name}.spice', None) for piece in cell.parts()]

    def run_all(jobs, count, config):
        results = {}
        for job in jobs:
            fake = fake_char_result(job.cell, {'R0': 1.0, 'MX': 2.0})
            if job.kind == 'leakage':
                results[job] = {'leakage': [({pin: 0 for pin in job.cell.inputs}, 5.0)], 'pins': {}}
            else:
                results[job] = {kind: fake[kind] for kind in ('pins', 'arcs', 'max_capacitance')}
            print(f'characterize {job.label}: 0.0 s')
        return results

    monkeypatch.setattr(run, 'cut_parts', cut_parts)
    monkeypatch.setattr(run, 'run_all', run_all)
    (tmp_path / 'macro').mkdir()
    (tmp_path / 'macro' / 'sable_char.lef').write_text('MACRO sable_char\n  SIZE 5.980 BY 6.120 ;\nEND sable_char\n')
    code = run.main(['--macro', 'sable_char', '--macro-dir', str(tmp_path / 'macro'), '--out', str(tmp_path / 'lib'),
                     '--runs', str(tmp_path / 'runs'), '--extracted', str(tmp_path), '--jobs', '1'])
    printed = capsys.readouterr().out
    print(printed)
    assert code == 0
    written = sorted(path.name for path in (tmp_path / 'macro').iterdir() if path.suffix == '.lib')
    assert written == ['sable_char_ss_100C_1v60.lib', 'sable_char_tt_025C_1v80.lib']
    assert not (tmp_path / 'lib').exists()
    for corner in ('tt_025C_1v80', 'ss_100C_1v60'):
        assert f'characterize sable_char leakage at {corner}:' in printed
        for prefix in ('r00_c000', 'r00_c008', 'r01_c000', 'r01_c008'):
            assert f'characterize sable_char__{prefix} at {corner}:' in printed

    # the array's Liberty holds every part's pins and arcs, and the whole array's leakage
    cell_group = macro_models.library_cell(tmp_path / 'macro' / 'sable_char_tt_025C_1v80.lib', 'sable_char')
    assert cell_group['attributes']['area'] == '36.5976'
    assert cell_group['attributes']['cell_leakage_power'] == '5'
    pins = {group['args'][0]: group for group in liberty.children(cell_group, 'pin')}
    assert len(pins) == 12
    assert pins['r01_c008_A']['attributes']['capacitance'] == '0.003'
    assert len(liberty.children(pins['r00_c000_Y'], 'timing')) == 3


def test_unknown_macro_fails(tmp_path, capsys):
    code = run.main(['--macro', 'sable_absent', '--macro-dir', str(tmp_path)])
    error = capsys.readouterr().err
    print(error.strip())
    assert code == 1 and 'sable_absent.toml: no such file' in error


def test_assembly_writes_each_corner_and_the_model(tmp_path, monkeypatch, arrays):
    folder = tmp_path / 'macro'
    folder.mkdir()
    for corner in (TT, SS):
        for _, cell in arrays.values():
            write_char_library(folder, cell, {'R0': 1.0, 'MX': 2.0}, corner)
    (folder / 'sable_spare.lef').write_text('MACRO sable_spare\n  SIZE 30.820 BY 30.600 ;\nEND sable_spare\n')
    monkeypatch.setattr(macro_models, 'leakage', lambda cell, levels, corner, netlist, runs, config: (2.5e-12, 1e-16))
    monkeypatch.setattr(macro_models, 'bench_figures', lambda path: {})
    monkeypatch.setattr(macro_models, 'bench_sum', lambda drawn, levels, figures, where: 2.5e-12)
    monkeypatch.setattr(macro_models, 'nwell_correction', lambda drawn, corner, card: (-0.5e-12, 0.5e-12, 1e-12))
    args = argparse.Namespace(macro_dir=str(folder), char=list(macro_models.CHARS), leaf_liberty=str(ROOT / 'lib'),
                              extracted=str(tmp_path), runs=str(tmp_path / 'runs'), config=str(spice.CONFIG),
                              leakage=str(tmp_path))
    macro_models.build('sable_spare', args, [TT, SS])
    written = sorted(path.name for path in folder.iterdir() if path.name.startswith('sable_spare'))
    print(f'wrote {written}')
    assert written == ['sable_spare.lef', 'sable_spare.v', 'sable_spare_ss_100C_1v60.lib', 'sable_spare_tt_025C_1v80.lib']
    for corner in (TT, SS):
        cell_group = macro_models.library_cell(folder / f'sable_spare_{corner["name"]}.lib', 'sable_spare')
        assert cell_group['attributes']['cell_leakage_power'] == '0.002'
        assert cell_group['attributes']['area'] == '943.092'
    assert (folder / 'sable_spare.v').read_text().startswith('// sable_spare: generated by sable.macro_models')


def test_missing_char_library_fails(tmp_path, char_drawn):
    with pytest.raises(macro_models.ModelError, match='sable_char_tt_025C_1v80.lib is missing'):
        macro_models.char_models(tmp_path / 'sable_char_tt_025C_1v80.lib', char_drawn)


def test_char_library_lacking_an_instance_fails(tmp_path, char_drawn, char_cell):
    upright = [pin for pin in char_drawn.pins if pin.name.startswith('r00_')]
    cell = macro_cell('sable_char', upright)
    path = write_char_library(tmp_path, cell, {'R0': 1.0, 'MX': 2.0})
    with pytest.raises(macro_models.ModelError, match='sable_char has no pin r01_c000_A for the sable_nand3_x1'):
        macro_models.char_models(path, char_drawn)


def test_char_array_lacking_an_instance_leaf_fails(tmp_path, char_drawn, char_cell, spare_drawn):
    path = write_char_library(tmp_path, char_cell, {'R0': 1.0, 'MX': 2.0})
    models = macro_models.char_models(path, char_drawn)
    # the antenna diodes, which end the decap rows before the first gate row, come from another array
    diode = {'pins': {'DIODE': {'capacitance': 0.001, 'rise': 0.001, 'fall': 0.001}}, 'arcs': {}, 'max_capacitance': {}}
    models.update({('sable_antdiode', orientation): diode for orientation in ('R0', 'MX')})
    del models[('sable_inv_x2', 'MX')]
    with pytest.raises(macro_models.ModelError, match=r'sable_char has no sable_inv_x2 in orientation MX, '
                                                      r'which r01_c007 needs'):
        macro_models.assemble(spare_drawn, models, 'sable_char', 942.1, 5.0)


def test_char_library_with_other_loads_fails(tmp_path, char_drawn, char_cell):
    path = write_char_library(tmp_path, char_cell, {'R0': 1.0, 'MX': 2.0})
    text = path.read_text().replace('0.0005, 0.002, 0.005, 0.01, 0.025, 0.06, 0.15',
                                    '0.0005, 0.002, 0.005, 0.01, 0.025, 0.06, 0.2')
    path.write_text(text)
    with pytest.raises(macro_models.ModelError, match='other indices'):
        macro_models.char_models(path, char_drawn)


# leakage of the default state
@pytest.mark.parametrize('case, message', [
    ('leakage_garbled.txt', 'cannot be read'),
    ('leakage_short.txt', 'has 1 values, not 2'),
    ('leakage_absent.txt', r'no leakage for input states \[0\]'),
    ('leakage_negative.txt', 'take back'),
])
def test_garbled_leakage_fails(char_cell, case, message):
    log = (CASES / case).read_text()
    with pytest.raises(macro_models.ModelError, match=message):
        macro_models.leakage_of_log(log, char_cell, 1.8, 'case')
    print(f'{case}: refused')


def test_leakage_of_a_clean_log(char_cell):
    log = (CASES / 'leakage_clean.txt').read_text()
    watts, imbalance = macro_models.leakage_of_log(log, char_cell, 1.8, 'case')
    print(f'leakage_clean.txt: {watts:.4g} W, {imbalance:.3g} A unbalanced')
    assert watts == pytest.approx(1.8 * 2.5e-11, rel=1e-9, abs=0)


def test_levels_that_leave_out_an_input_fail(tmp_path, char_cell):
    levels = {pin: 0 for pin in char_cell.inputs[1:]}
    with pytest.raises(macro_models.ModelError, match="leave out \\['r00_c000_A'\\]"):
        macro_models.leakage(char_cell, levels, TT, tmp_path / 'none.spice', tmp_path)
    levels = {pin: 0 for pin in char_cell.inputs} | {'r00_c000_A': 2}
    with pytest.raises(macro_models.ModelError, match='0 or 1'):
        macro_models.leakage(char_cell, levels, TT, tmp_path / 'none.spice', tmp_path)


def test_leaf_sum_of_a_state_the_library_lacks_fails(tmp_path, spare_drawn):
    path = tmp_path / 'leaves.lib'
    text = LEAF_TYPICAL.read_text()
    path.write_text(text.replace('when : "!A";', 'when : "!B";'))
    levels = {pin.name: 0 for pin in spare_drawn.pins if pin.direction == 'input'}
    with pytest.raises(macro_models.ModelError, match='sable_inv_x2 has no leakage in state'):
        macro_models.leaf_sum(spare_drawn, levels, path)


@pytest.mark.parametrize('corner', [
    pytest.param(TT, marks=pytest.mark.xfail(strict=True, reason=(
        'at tt the flat operating point reads 18.25 pW against a leaf sum of 17.02 pW (7.2% high); in '
        'the earlier macro without NAND3_X2 and NAND3_X4 it read 29% high, and there VPWR gave 0.42 pA '
        'more than VGND took back, whatever gmin, abstol, reltol or vntol, while VGND alone agreed '
        'within 0.1%'))),
    SS,
], ids=['tt', 'ss'])
def test_default_state_leakage_agrees_with_the_leaf_sum(tmp_path, spare_drawn, corner):
    assert SPARE_NETLIST.is_file(), f'{SPARE_NETLIST} is missing: run make first'
    cell = macro_cell(spare_drawn.cell.name, spare_drawn.pins)
    levels = rest.default_levels(spare_drawn, LEAF_TYPICAL)
    measured, _ = macro_models.leakage(cell, levels, corner, SPARE_NETLIST, tmp_path)
    estimate = macro_models.leaf_sum(spare_drawn, levels, ROOT / 'lib' / f'sable_{corner["name"]}.lib')
    print(f'sable_spare at {corner["name"]}: {measured * 1e9:.4g} nW measured, {estimate * 1e9:.4g} nW leaf sum, '
          f'{(measured / estimate - 1) * 100:+.2f}%')
    assert measured == pytest.approx(estimate, rel=LEAKAGE_AGREEMENT, abs=0)


def test_an_orientation_held_by_two_arrays_fails(tmp_path, monkeypatch, arrays):
    # stand a second array, sable_char_again, in for sable_char, so that each of its leaves stands in two arrays
    folder = tmp_path / 'macro'
    folder.mkdir()
    for corner in (TT, SS):
        for _, cell in arrays.values():
            write_char_library(folder, cell, {'R0': 1.0, 'MX': 2.0}, corner)
        text = (folder / f'sable_char_{corner["name"]}.lib').read_text()
        (folder / f'sable_char_again_{corner["name"]}.lib').write_text(text)
    (folder / 'sable_spare.lef').write_text('MACRO sable_spare\n  SIZE 34.040 BY 30.600 ;\nEND sable_spare\n')
    monkeypatch.setattr(macro_models, 'leakage', lambda cell, levels, corner, netlist, runs, config: (2.5e-12, 1e-16))
    monkeypatch.setattr(macro_models, 'bench_figures', lambda path: {})
    monkeypatch.setattr(macro_models, 'bench_sum', lambda drawn, levels, figures, where: 2.5e-12)
    monkeypatch.setattr(macro_models, 'nwell_correction', lambda drawn, corner, card: (-0.5e-12, 0.5e-12, 1e-12))
    draw = macros.draw
    monkeypatch.setattr(macros, 'draw', lambda name, *rest: draw('sable_char' if name == 'sable_char_again' else name,
                                                                   *rest))
    args = argparse.Namespace(macro_dir=str(folder), char=list(macro_models.CHARS) + ['sable_char_again'],
                              leaf_liberty=str(ROOT / 'lib'), extracted=str(tmp_path), runs=str(tmp_path / 'runs'),
                              config=str(spice.CONFIG), leakage=str(tmp_path))
    with pytest.raises(macro_models.ModelError, match='sable_char_again holds sable_inv_x2 in orientation MX, which '
                                                      'another array holds'):
        macro_models.build('sable_spare', args, [TT, SS])
    print('sable_char_again beside sable_char: refused')
