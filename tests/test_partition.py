# Characterisation arrays partitioned by gate

import os
from pathlib import Path

import pytest

from sable.characterize import compare, liberty, macros, partition, run
from sable.characterize.cells import CELLS, Cell, CellError, macro_cell

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / 'tests' / 'cases' / 'characterize' / 'partition'
EXTRACTED = ROOT / 'build' / 'extracted'
SUPPLIES = ('VPWR', 'VGND')
GATES = [('g1', ('g1_A', 'g1_B', 'g1_Y')), ('g2', ('g2_A', 'g2_Y'))]
TT = {'name': 'tt_025C_1v80', 'process': 'tt', 'vdd': 1.8, 'temp': 25}
AREAS = {'sable_inv_x2': 3.7536, 'sable_nand3_x1': 8.7584, 'sable_aoi21_x1': 12.512}


@pytest.fixture(scope='module')
def two_gates():
    return partition.read(CASES / 'two_gates.spice', 'two_gates')


# cutting a part
def test_part_holds_its_devices_inner_node_and_capacitances(two_gates):
    first, second = partition.partition(two_gates, GATES, SUPPLIES)
    print(f'g1: {[device.name for device in first.devices]}, nets {sorted(first.nets)}')
    assert [device.name for device in first.devices] == ['X0', 'X1', 'X2', 'X3']
    assert first.nets == {'g1_A', 'g1_B', 'g1_Y', 'inner'}
    assert [capacitor.name for capacitor in first.capacitors] == ['Cw1', 'Cw2', 'Cw3', 'Cw5']
    assert [device.name for device in second.devices] == ['X4', 'X5']


def test_coupling_to_another_gate_goes_to_ground(two_gates):
    first, second = partition.partition(two_gates, GATES, SUPPLIES)
    text = partition.subcircuit(first, ('g1_A', 'g1_B', 'g1_Y', 'VPWR', 'VGND'), SUPPLIES)
    print(text)
    assert '.subckt g1 g1_A g1_B g1_Y VPWR VGND' in text
    assert 'Cw3 g1_Y 0 1.5e-17' in text and 'Cw2 inner VGND 1e-17' in text
    assert 'Cw0' not in text and 'X4' not in text
    assert 'Cw3 0 g2_Y 1.5e-17' in partition.subcircuit(second, ('g2_A', 'g2_Y', 'VPWR', 'VGND'), SUPPLIES)


def test_part_that_leaves_out_a_device_fails(two_gates):
    first, _ = partition.partition(two_gates, GATES, SUPPLIES)
    short = partition.Part(first.name, first.pins, first.nets,
                           tuple(device for device in first.devices if device.name != 'X3'), first.capacitors)
    with pytest.raises(partition.PartitionError, match='leaves out X3, whose source or drain is on its net inner'):
        partition.check(short, two_gates, SUPPLIES)


def test_part_that_leaves_out_a_capacitance_fails(two_gates):
    first, _ = partition.partition(two_gates, GATES, SUPPLIES)
    short = partition.Part(first.name, first.pins, first.nets, first.devices, first.capacitors[1:])
    with pytest.raises(partition.PartitionError, match='leaves out Cw1 on its net g1_Y'):
        partition.check(short, two_gates, SUPPLIES)


def test_net_shared_by_two_gates_fails():
    netlist = partition.read(CASES / 'shared_net.spice', 'shared_net')
    gates = [('g1', ('g1_A', 'g1_Y')), ('g2', ('g2_A', 'g2_Y'))]
    with pytest.raises(partition.PartitionError, match='is shared by g1 and g2'):
        partition.partition(netlist, gates, SUPPLIES)


def test_inner_net_shared_by_two_gates_fails():
    # The pins are apart, but the two parts meet on the inner net mid.
    netlist = partition.read(CASES / 'shared_net.spice', 'shared_net')
    gates = [('g1', ('g1_A',)), ('g2', ('g2_A', 'g2_Y'))]
    with pytest.raises(partition.PartitionError, match='is shared by g1 and g2'):
        partition.partition(netlist, gates, SUPPLIES)


@pytest.mark.parametrize('case, message', [
    ('garbled_device.spice', 'line 3: a device needs four nets and a model'),
    ('resistor.spice', 'line 5 cannot be read'),
    ('unended.spice', 'has no .ends'),
    ('absent.spice', 'is missing'),
])
def test_garbled_netlist_fails(case, message):
    with pytest.raises(partition.PartitionError, match=message):
        partition.read(CASES / case, 'two_gates')


def test_netlist_of_another_subcircuit_fails():
    with pytest.raises(partition.PartitionError, match='a subcircuit other than sable_char'):
        partition.read(CASES / 'two_gates.spice', 'sable_char')


def test_gate_without_its_port_fails(two_gates):
    with pytest.raises(partition.PartitionError, match='has no port g3_A'):
        partition.partition(two_gates, [*GATES, ('g3', ('g3_A',))], SUPPLIES)


# parts that are the same circuit
TWINS = [('a', ('a_A', 'a_B', 'a_Y')), ('b', ('b_A', 'b_B', 'b_Y')), ('c', ('c_A', 'c_B', 'c_Y'))]


def circuits(case, gates):
    netlist = partition.read(CASES / f'{case}.spice', case)
    parts = partition.partition(netlist, gates, SUPPLIES)
    return [partition.signature(part, name, SUPPLIES) for part, (name, _) in zip(parts, gates)]


def test_mirrored_part_with_its_ends_swapped_is_the_same_circuit():
    first, second, third = circuits('twins', TWINS)
    print(first)
    assert first == second
    assert 'sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 g=A b=VGND' in first and 'net_1' not in first


def test_part_with_one_capacitance_more_is_another_circuit():
    first, _, third = circuits('twins', TWINS)
    assert third is not None and third != first


def test_inner_nets_that_cannot_be_told_apart_give_no_circuit():
    assert circuits('parallel_chains', [('g', ('g_A', 'g_B', 'g_Y'))]) == [None]


def test_every_mirrored_gate_of_the_arrays_is_its_upright_twin(tmp_path):
    for name in ('sable_char', 'sable_char_x2', 'sable_char_x4', 'sable_char_nor'):
        found = run.cut_parts(macros.cell(name), EXTRACTED / f'{name}.spice', tmp_path / name)
        texts = {run.instance_of(piece): circuit for piece, _, circuit in found}
        print(name, {prefix: circuit is not None for prefix, circuit in texts.items()})
        for prefix, circuit in texts.items():
            if prefix.startswith('r01_'):
                assert circuit is not None and circuit == texts[f'r00_{prefix[4:]}']


def test_equal_circuits_share_one_deck_and_none_shares_nothing():
    pieces = macros.cell('sable_char').parts()
    found = run.twins([(pieces[0], 'a', 'nand'), (pieces[1], 'b', None), (pieces[2], 'c', 'nand'), (pieces[3], 'd', None)])
    assert [(piece.name, path, [twin.name for twin in others]) for piece, path, others in found] == [
        ('sable_char__r00_c000', 'a', ['sable_char__r01_c000']), ('sable_char__r00_c008', 'b', []),
        ('sable_char__r01_c008', 'd', [])]


def test_twin_takes_the_tables_under_its_own_pins():
    cell = macros.cell('sable_char')
    upright, mirrored = cell.parts()[1], cell.parts()[3]
    result = {'pins': {'r00_c008_A': {'rise': 1}}, 'max_capacitance': {'r00_c008_Y': 0.2},
              'arcs': [{'pin': 'r00_c008_A', 'output': 'r00_c008_Y', 'sense': 'negative_unate', 'tables': {}}]}
    twin = run.renamed(result, upright, mirrored)
    assert twin == {'pins': {'r01_c008_A': {'rise': 1}}, 'max_capacitance': {'r01_c008_Y': 0.2},
                    'arcs': [{'pin': 'r01_c008_A', 'output': 'r01_c008_Y', 'sense': 'negative_unate', 'tables': {}}]}
    with pytest.raises(run.CharacterizeError, match='lies outside its instance'):
        run.renamed({**result, 'pins': {'r01_c000_A': {}}}, upright, mirrored)


# the gates of an array
def test_array_parts_take_their_gate_and_output():
    cell = macros.cell('sable_char')
    parts = cell.parts()
    print([(part.name, part.inputs, list(part.outputs)) for part in parts])
    assert [part.name for part in parts] == ['sable_char__r00_c000', 'sable_char__r00_c008',
                                             'sable_char__r01_c000', 'sable_char__r01_c008']
    assert parts[1].inputs == ('r00_c008_A',) and parts[1].outputs == {'r00_c008_Y': '!r00_c008_A'}
    assert parts[0].drives['r00_c000_Y'] == (CELLS['sable_nand3_x1'].loads, 20.0, 0.2)
    assert len(parts[0].leakage_states()) == 8


def test_output_of_two_gates_fails():
    cell = Cell('case', ('g1_A', 'g2_A'), {'g1_Y': '!(g1_A&g2_A)'}, supplies=SUPPLIES,
                gates=(('g1_A',), ('g2_A',)), rest={'g1_A': 0, 'g2_A': 0})
    with pytest.raises(CellError, match='output g1_Y reads inputs of more than one gate'):
        cell.parts()


# the comparison's judgement
def figures(delay=100e-12, slew=50e-12, rise_energy=20e-15, fall_energy=5e-15, capacitance=3e-15):
    arcs = {('A', 'Y', 'rise'): {'delay': delay, 'slew': slew, 'energy': rise_energy},
            ('A', 'Y', 'fall'): {'delay': delay, 'slew': slew, 'energy': fall_energy}}
    return arcs, {('A', 'rise'): capacitance, ('A', 'fall'): capacitance}


@pytest.mark.parametrize('changes, passed', [
    ({'delay': 100.49e-12}, True), ({'delay': 100.51e-12}, False), ({'delay': 99.49e-12}, False),
    ({'slew': 50.24e-12}, True), ({'slew': 50.26e-12}, False),
    ({'capacitance': 3.0149e-15}, True), ({'capacitance': 3.0151e-15}, False),
])
def test_delay_slew_and_capacitance_just_inside_and_past_half_a_percent(changes, passed):
    rows, verdict = compare.judge(figures(), figures(**changes))
    print([row for row in rows if not row[-1]])
    assert verdict is passed


@pytest.mark.parametrize('rise, fall, passed', [
    (20.12e-15, 5e-15, True),      # pair +0.48%, rise edge 0.12 fJ apart
    (20.13e-15, 5e-15, False),     # pair +0.52%, rise edge 0.13 fJ apart
    (21.0e-15, 4.09e-15, True),    # pair +0.36%, but each edge about 1 fJ apart
    (20.09e-15, 5.09e-15, True),   # pair +0.72%, each edge 0.09 fJ apart
    (20.11e-15, 5.09e-15, False),  # pair +0.8%, the rise edge 0.11 fJ apart
])
def test_energy_pair_or_each_edge(rise, fall, passed):
    rows, verdict = compare.judge(figures(), figures(rise_energy=rise, fall_energy=fall))
    print(rows[-1])
    assert verdict is passed


def test_figures_take_the_slowest_side_and_the_largest_charge_in_both_orders():
    slow = {'delay': 12e-12, 'slew': 1e-12, 'energy': 1e-15, 'capacitance': 2e-15}
    fast = {'delay': 10e-12, 'slew': 2e-12, 'energy': 2e-15, 'capacitance': 3e-15}
    point = {'pin': 'A', 'output': 'Y', 'output_edge': 'fall', 'rising_input': True}
    for order in ([slow, fast], [fast, slow]):
        arcs, pins = compare.figures([(point, found) for found in order])
        assert arcs[('A', 'Y', 'fall')] is slow
        assert pins[('A', 'rise')] == 3e-15


def test_different_arcs_fail():
    arcs, pins = figures()
    with pytest.raises(CellError, match='different arcs or pins'):
        compare.judge((arcs, pins), ({key: value for key, value in arcs.items() if key[2] == 'rise'}, pins))


# workers and order
def test_workers_are_the_cores_that_the_process_may_use():
    assert run.workers() == len(os.sched_getaffinity(0))


def test_largest_decks_start_first(tmp_path):
    cell = macros.cell('sable_char_nor')
    jobs = run.plan(['sable_inv_x2', 'sable_aoi21_x1'], [cell], [TT], EXTRACTED, AREAS, tmp_path)
    names = [job.label for job in jobs]
    print(names)
    sizes = [job.size() for job in jobs]
    assert sizes == sorted(sizes, reverse=True)
    assert names == ['sable_aoi21_x1 at tt_025C_1v80', 'sable_char_nor__r00_c008 (and r01_c008) at tt_025C_1v80',
                     'sable_char_nor__r00_c000 (and r01_c000) at tt_025C_1v80', 'sable_inv_x2 at tt_025C_1v80',
                     'sable_char_nor leakage at tt_025C_1v80']


def quick(job, config):
    return job.cell.name, 0.01


def test_each_deck_prints_as_it_ends(tmp_path, capsys):
    jobs = run.plan(['sable_inv_x2', 'sable_nand3_x1'], [], [TT], EXTRACTED, AREAS, tmp_path)
    results = run.run_all(jobs, 2, work=quick)
    printed = capsys.readouterr().out.splitlines()
    print('\n'.join(printed))
    assert sorted(results.values()) == ['sable_inv_x2', 'sable_nand3_x1']
    assert len(printed) == 2
    assert printed[-1].endswith('2 of 2 done, 0 running, 0 waiting')
    assert printed[0].endswith('1 of 2 done, 1 running, 0 waiting')


# the partitioned against the whole arrays, at the nominal point of every arc
@pytest.mark.parametrize('name', ['sable_char', 'sable_char_x2', 'sable_char_x4', 'sable_char_nor'])
def test_partitioned_array_agrees_with_the_whole(name, tmp_path):
    assert (EXTRACTED / f'{name}.spice').is_file(), f'{EXTRACTED / name}.spice is missing: run make first'
    rows, passed = compare.compare(name, TT, EXTRACTED, tmp_path)
    for figure, whole, part, difference, ok in rows:
        print(f'{name} {figure}: whole {whole:.5g}, part {part:.5g}, {difference}{"" if ok else " past the limit"}')
    assert passed


# tables moved between two Liberty files
def inverter(delay=0.1, rise_energy=0.02, fall_energy=0.005, capacitance=0.003, first=None):
    """A one-cell library of sable_inv_x2 whose tables hold one value, or another in their first entry."""
    cell = CELLS['sable_inv_x2']

    def grid(value, corner=None):
        rows = [[value] * 7 for _ in range(7)]
        if corner is not None:
            rows[0][0] = corner
        return rows

    tables = {'cell_rise': grid(delay, first), 'cell_fall': grid(delay), 'rise_transition': grid(0.05),
              'fall_transition': grid(0.05), 'rise_power': grid(rise_energy), 'fall_power': grid(fall_energy)}
    result = {'cell': cell, 'area': 3.7536, 'leakage': [({'A': 0}, 1e-4), ({'A': 1}, 2e-4)],
              'pins': {'A': {'rise': capacitance, 'fall': capacitance, 'capacitance': capacitance}},
              'arcs': [{'pin': 'A', 'output': 'Y', 'sense': 'negative_unate', 'tables': tables}],
              'max_capacitance': {'Y': 0.2}}
    return liberty.render('case', TT, [result])


def moved(tmp_path, old, new):
    (tmp_path / 'old.lib').write_text(old)
    (tmp_path / 'new.lib').write_text(new)
    rows = compare.moves(tmp_path / 'old.lib', tmp_path / 'new.lib')
    print(rows)
    return {kind: (move, where, ok) for kind, move, where, ok in rows}


@pytest.mark.parametrize('delay, passed', [(0.10049, True), (0.10051, False), (0.09949, False)])
def test_delay_just_inside_and_past_half_a_percent(tmp_path, delay, passed):
    assert moved(tmp_path, inverter(), inverter(delay=delay))['delay'][2] is passed


def test_largest_move_in_both_orders(tmp_path):
    for first, rest in ((0.1003, 0.1004), (0.1004, 0.1003)):
        found = moved(tmp_path, inverter(), inverter(delay=rest, first=first))['delay']
        assert found[0] == pytest.approx(0.004)


@pytest.mark.parametrize('rise, fall, passed', [
    (0.02012, 0.005, True),     # pair +0.48%, rise edge 0.12 fJ apart
    (0.02013, 0.005, False),    # pair +0.52%
    (0.02009, 0.00509, True),   # pair +0.72%, each edge 0.09 fJ apart
])
def test_energy_moves_by_pair_or_edge(tmp_path, rise, fall, passed):
    assert moved(tmp_path, inverter(), inverter(rise_energy=rise, fall_energy=fall))['energy'][2] is passed


def test_capacitance_past_half_a_percent_fails(tmp_path):
    assert not moved(tmp_path, inverter(), inverter(capacitance=0.003016))['capacitance'][2]


def test_library_of_other_cells_or_garbled_fails(tmp_path):
    with pytest.raises(CellError, match='hold other cells'):
        moved(tmp_path, inverter(), inverter().replace('sable_inv_x2', 'sable_inv_x4'))
    with pytest.raises(CellError, match='is not closed'):
        moved(tmp_path, inverter(), inverter()[:-40])
