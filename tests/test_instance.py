# Default macro instance

import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from sable import instance, macro, rules
from sable.characterize import liberty, rest
from sable.cli import main
from sable.geometry import Box

ROOT = Path(__file__).resolve().parent.parent
TYPICAL = ROOT / 'lib' / 'sable_tt_025C_1v80.lib'
CASES = ROOT / 'tests' / 'cases' / 'instance'


@pytest.fixture(scope='module')
def spare():
    description = macro.load(ROOT / 'macros' / 'sable_spare.toml')
    return macro.draw(description, rules.load(None))


def library_text(leakage_lines):
    """A one-cell Liberty library whose sable_nand3_x1 has the given leakage groups."""
    groups = '\n'.join(f'leakage_power () {{ value : {value}; when : "{when}"; }}' for when, value in leakage_lines)
    return f'library ("case") {{ cell ("sable_nand3_x1") {{ area : 1; {groups} }} }}'


def nand3_states():
    return [(f'{"" if a else "!"}A&{"" if b else "!"}B&{"" if c else "!"}C', 1.0 + a + 2 * b + 4 * c)
            for a in (0, 1) for b in (0, 1) for c in (0, 1)]


def test_least_state_either_order():
    low, high = ({'A': 1}, 0.5), ({'A': 0}, 2.0)
    for states in ([low, high], [high, low]):
        print(f'least of {[value for _, value in states]}')
        assert rest.least_state(states) == {'A': 1}


def test_least_state_equal_goes_to_lower_state():
    for states in ([({'A': 1}, 1.0), ({'A': 0}, 1.0)], [({'A': 0}, 1.0), ({'A': 1}, 1.0)]):
        print(f'equal leakage, order {[vector["A"] for vector, _ in states]}')
        assert rest.least_state(states) == {'A': 0}


def test_least_state_of_nothing_fails():
    with pytest.raises(rest.RestError, match='no leakage states'):
        rest.least_state([])


def test_nand3_default_is_its_least_state_in_the_liberty(spare):
    # read the typical Liberty's leakage states of the NAND3 and take the least by hand
    states = rest.leaf_states(liberty.read(TYPICAL), 'sable_nand3_x1')
    assert len(states) == 8
    least = min(states, key=lambda item: item[1])
    print(f'sable_nand3_x1 least leakage {least[1]:.4g} nW in state {least[0]}')
    for ordered in (states, list(reversed(states))):
        assert rest.least_state(ordered) == least[0]

    # every NAND3 input of the default macro is tied to that state
    levels = rest.default_levels(spare, TYPICAL)
    nand3 = [pin for pin in spare.pins if pin.leaf == 'sable_nand3_x1' and pin.direction == 'input']
    assert len(nand3) == 30
    for pin in nand3:
        assert levels[pin.name] == least[0][pin.leaf_pin]


def test_inverter_default_is_its_least_state(spare):
    states = rest.leaf_states(liberty.read(TYPICAL), 'sable_inv_x2')
    least = min(states, key=lambda item: item[1])[0]['A']
    levels = rest.default_levels(spare, TYPICAL)
    inputs = [pin for pin in spare.pins if pin.leaf == 'sable_inv_x2']
    print(f'sable_inv_x2 ties A to {least} in {len([p for p in inputs if p.direction == "input"])} instances')
    assert all(levels[pin.name] == least for pin in inputs if pin.direction == 'input')


def test_liberty_state_reading_follows_the_text():
    # a case whose least state is A&B&!C, which no real NAND3 gives, shows the choice reads the values
    lines = [(when, 0.25 if when == 'A&B&!C' else 9.0) for when, _ in nand3_states()]
    states = rest.leaf_states(liberty.parse(library_text(lines)), 'sable_nand3_x1')
    print(f'least state of the case: {rest.least_state(states)}')
    assert rest.least_state(states) == {'A': 1, 'B': 1, 'C': 0}


@pytest.mark.parametrize('case, message', [
    ('garbled_value', 'is not a number'),
    ('missing_state', 'not each of the 8 input states once'),
    ('partial_when', 'allows 2 input states'),
    ('bad_term', 'cannot read when'),
    ('no_cell', 'has no cell sable_nand3_x1'),
])
def test_bad_liberty_fails(case, message):
    lines = nand3_states()
    text = library_text(lines)
    if case == 'garbled_value':
        text = library_text([(lines[0][0], '1.2.3')] + lines[1:])
    elif case == 'missing_state':
        text = library_text(lines[1:])
    elif case == 'partial_when':
        text = library_text([('!A&!B', 1.0)] + lines[2:])
    elif case == 'bad_term':
        text = library_text([('!A&!B&!D', 1.0)] + lines[1:])
    elif case == 'no_cell':
        text = text.replace('sable_nand3_x1', 'sable_other')
    print(f'{case}: expect {message!r}')
    with pytest.raises(rest.RestError, match=message):
        rest.leaf_states(liberty.parse(text), 'sable_nand3_x1')


def test_missing_liberty_fails(spare, tmp_path):
    with pytest.raises(rest.RestError, match='is missing'):
        rest.default_levels(spare, tmp_path / 'none.lib')


def stand_in(pins):
    """A drawn macro reduced to what the links need."""
    return SimpleNamespace(cell=SimpleNamespace(name='case'), pins=[
        SimpleNamespace(name=name, direction=direction, leaf=leaf, leaf_pin=name.rsplit('_', 1)[1],
                        box=Box(x, 0, x + 10, 10)) for name, direction, leaf, x in pins])


def test_links_take_the_nearest_tie_on_either_side():
    for near, far in ((100, 900), (900, 100)):
        case = stand_in([('a_LO', 'output', 'sable_tielo', near), ('b_LO', 'output', 'sable_tielo', far),
                         ('g_A', 'input', 'sable_inv_x2', 200)])
        joined = instance.links(case, {'g_A': 0})
        print(f'tie pins at {near} and {far}, input at 200: joined to {joined["g_A"]}')
        assert joined['g_A'] == ('a_LO' if near == 100 else 'b_LO')


def test_links_need_a_tie_of_the_level():
    case = stand_in([('a_HI', 'output', 'sable_tiehi', 0), ('g_A', 'input', 'sable_inv_x2', 200)])
    with pytest.raises(instance.InstanceError, match='has no sable_tielo to hold g_A at 0'):
        instance.links(case, {'g_A': 0})


def test_default_instance_ties_every_spare_input_and_leaves_the_diodes_open(spare):
    levels = rest.default_levels(spare, TYPICAL)
    text = instance.verilog(spare, levels, 'sable_spare_inst')
    connections = dict(re.findall(r'^\s+\.(\w+)\((\w*)\)', text, re.M))
    assert len(connections) == len(spare.pins)
    ties = {pin.name: pin.leaf for pin in spare.pins}
    diodes = [pin for pin in spare.pins if pin.leaf in instance.ANTENNA_LEAVES]
    print(f'default instance: {len(diodes)} antenna diode pins left open')
    assert diodes and all(connections[pin.name] == '' for pin in diodes)
    for pin in spare.pins:
        if pin.direction == 'input' and pin.leaf not in instance.ANTENNA_LEAVES:
            tie = connections[pin.name].removeprefix('tie_')
            expected = 'sable_tiehi' if levels[pin.name] else 'sable_tielo'
            assert ties[tie] == expected, f'{pin.name} is on {tie}'
    outputs = re.findall(r'^\s+output wire (\w+)', text, re.M)
    print(f'default instance: {len(outputs)} outputs, {len(set(connections.values()) - {""})} nets')
    assert len(outputs) == 40
    assert not re.findall(r'^\s+input', text, re.M)


def test_driven_input_becomes_a_port(spare):
    levels = rest.default_levels(spare, TYPICAL)
    text = instance.verilog(spare, levels, 'demo', driven=['r01_c000_A'])
    assert re.search(r'^\s+input  wire r01_c000_A,$', text, re.M)
    assert re.search(r'^\s+\.r01_c000_A\(r01_c000_A\)', text, re.M)
    with pytest.raises(instance.InstanceError, match='has no spare input r99_c000_A'):
        instance.verilog(spare, levels, 'demo', driven=['r99_c000_A'])


def test_instance_command_fails_in_one_line(capsys):
    assert main(['instance', 'nokit_macro', '--module', 'm', '--out', 'build']) == 2
    error = capsys.readouterr().err
    print(error.strip())
    assert error.count('\n') == 1 and 'unknown macro nokit_macro' in error
