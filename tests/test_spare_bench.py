# Spare macro DC bench

from pathlib import Path

import pytest

from sable import macro, rules, spare_bench, spice
from sable.characterize.cells import CELLS

ROOT = Path(__file__).resolve().parent.parent
SMALL = ROOT / 'tests' / 'cases' / 'macro' / 'small.toml'


@pytest.fixture(scope='module')
def small():
    description = macro.load(SMALL)
    return description, macro.draw(description, rules.load(None))


def test_every_gate_sees_every_state_and_neighbours_differ(small):
    _, drawn = small
    gate_list = spare_bench.gates(drawn)
    points = spare_bench.vectors(gate_list)
    print(f'{len(gate_list)} leaves with pins, {len(points)} vectors')
    assert len(points) == 8
    logic = [gate for gate in gate_list if gate.inputs]
    for gate in logic:
        seen = {tuple(levels[gate.inputs[pin]] for pin in CELLS[gate.leaf].inputs) for levels, _ in points}
        assert len(seen) == 2 ** len(gate.inputs), gate.prefix
    for first, second in zip(logic, logic[1:]):
        if first.leaf == second.leaf:
            same = [all(levels[first.inputs[pin]] == levels[second.inputs[pin]] for pin in first.inputs)
                    for levels, _ in points]
            assert not any(same), (first.prefix, second.prefix)


def test_expected_outputs_follow_the_leaf_functions(small):
    _, drawn = small
    gate_list = spare_bench.gates(drawn)
    for levels, expected in spare_bench.vectors(gate_list):
        for gate in gate_list:
            for output, pin in gate.outputs.items():
                if gate.leaf.startswith('sable_nand3_'):
                    want = 1 - (levels[gate.inputs['A']] & levels[gate.inputs['B']] & levels[gate.inputs['C']])
                elif gate.leaf == 'sable_inv_x2':
                    want = 1 - levels[gate.inputs['A']]
                elif gate.leaf == 'sable_nor2_x1':
                    want = 1 - (levels[gate.inputs['A']] | levels[gate.inputs['B']])
                elif gate.leaf == 'sable_aoi21_x1':
                    want = 1 - ((levels[gate.inputs['A1']] & levels[gate.inputs['A2']]) | levels[gate.inputs['B1']])
                else:
                    want = 1 if gate.leaf == 'sable_tiehi' else 0
                assert expected[pin] == want, pin


def one_point(bit, volts):
    return [({}, {'Y': bit})], [{'Y': volts}]


@pytest.mark.parametrize('bit, volts, wrong', [
    (1, 1.8 * 0.901, 0), (1, 1.8 * 0.899, 1),
    (0, 1.8 * 0.099, 0), (0, 1.8 * 0.101, 1),
])
def test_judge_at_the_rail_limit(bit, volts, wrong):
    points, voltages = one_point(bit, volts)
    figures = spare_bench.judge(points, voltages, 1.8)
    print(f'expected {bit}, {volts:.4f} V: {figures}')
    assert figures['wrong_outputs'] == wrong


def test_one_wrong_output_fails_the_row():
    points = [({}, {'Y1': 1, 'Y2': 0, 'Y3': 1})] * 2
    voltages = [{'Y1': 1.8, 'Y2': 0.0, 'Y3': 1.8}, {'Y1': 1.8, 'Y2': 1.7, 'Y3': 1.8}]
    figures = spare_bench.judge(points, voltages, 1.8)
    print(f'one output wrong: {figures}')
    assert figures['wrong_outputs'] == 1
    assert figures['checked_outputs'] == 6


def test_worst_level_is_the_least_in_either_order():
    points = [({}, {'Y1': 1, 'Y2': 0})]
    for voltages in ({'Y1': 1.5, 'Y2': 0.3}, {'Y1': 1.7, 'Y2': 0.5}):
        figures = spare_bench.judge(points, [voltages], 2.0)
        print(f'{voltages}: worst {figures["worst_level"]}')
        assert figures['worst_level'] == pytest.approx(0.75)


def test_no_vector_fails():
    with pytest.raises(spare_bench.BenchError, match='no vector'):
        spare_bench.judge([], [], 1.8)


def test_log_reading():
    points = [({}, {'r00_c000_Y': 1})]
    good = 'spare 0 r00_c000_y 1.79\nsable done\n'
    assert spare_bench.levels_from_log(good, points) == [{'r00_c000_Y': 1.79}]
    cases = {
        'missing line': ('sable done\n', 'no level of r00_c000_Y at vector 0'),
        'garbled value': ('spare 0 r00_c000_y 1.7.9\nsable done\n', 'cannot read the bench line'),
        'cut short': ('spare 0 r00_c000_y 1.79\n', 'did not run to its end'),
    }
    for case, (log, message) in cases.items():
        print(f'{case}: expect {message!r}')
        with pytest.raises(spare_bench.BenchError, match=message):
            spare_bench.levels_from_log(log, points)


def test_netlist_faults(tmp_path):
    with pytest.raises(spare_bench.BenchError, match='is missing'):
        spare_bench.ports(tmp_path / 'none.spice', 'sable_small')
    other = tmp_path / 'other.spice'
    other.write_text('.subckt sable_other A Y\n.ends\n')
    with pytest.raises(spare_bench.BenchError, match='has no subcircuit sable_small'):
        spare_bench.ports(other, 'sable_small')
    with pytest.raises(spare_bench.BenchError, match='has no port VPWR'):
        spare_bench.deck('sable_small', ['A', 'Y', 'VGND'], [({'A': 0}, {'Y': 1})], 1.8, 'h', 'n')


def test_main_without_the_sign_off_fails(monkeypatch, capsys):
    for key in ('NETLIST', 'HEADER', 'DIR', 'VDD'):
        monkeypatch.delenv(f'SIGNOFF_{key}', raising=False)
    assert spare_bench.main([str(SMALL)]) == 1
    assert 'SIGNOFF_NETLIST is not set' in capsys.readouterr().err


def schematic(drawn, description, folder, fault=None):
    """The small macro's CDL with its leaves' CDL, and a header with the typical models."""
    text = macro.cdl(drawn, description)
    if fault:
        text = fault(text)
    folder.mkdir(parents=True)
    netlist = folder / 'netlist.spice'
    leaves = ''.join((ROOT / 'cells' / f'{name}.cdl').read_text() for name in description.leaves)
    netlist.write_text(text + leaves)
    spice.prepare(folder, 'tt')
    header = folder / 'header.spice'
    header.write_text('.include models.spice\n.include options.spice\n.temp 25\n.param vdd=1.8\n')
    return netlist, header


def test_small_macro_schematic_passes_and_a_stuck_input_fails(small, tmp_path):
    description, drawn = small
    netlist, header = schematic(drawn, description, tmp_path / 'good')
    figures, count = spare_bench.run(description, netlist, header.resolve(), tmp_path / 'good', 1.8)
    print(f'small macro schematic: {figures} over {count} vectors')
    assert figures['wrong_outputs'] == 0 and figures['worst_level'] > 0.99

    # Tie one inverter's input to VPWR in a copy, so its output is wrong in half the vectors.
    inverter = next(pin for pin in drawn.pins if pin.leaf == 'sable_inv_x2' and pin.direction == 'input')
    prefix = inverter.name[:-2]

    def stuck(text):
        lines = []
        for line in text.splitlines():
            if line.startswith(f'X{prefix} '):
                line = line.replace(f' {inverter.name} ', ' VPWR ')
            lines.append(line)
        return '\n'.join(lines) + '\n'

    netlist, header = schematic(drawn, description, tmp_path / 'stuck', stuck)
    figures, _ = spare_bench.run(description, netlist, header.resolve(), tmp_path / 'stuck', 1.8)
    print(f'{inverter.name} stuck at 1: {figures}')
    assert figures['wrong_outputs'] == 4
