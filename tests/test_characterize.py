# Characteriser measurements, tables and views

from pathlib import Path

import pytest

from sable.characterize import cells, deck, liberty, measure, run, verilog
from sable.characterize.cells import CELLS, Cell, CellError

CASES = Path(__file__).parent / 'cases' / 'characterize'
INV = CELLS['sable_inv_x2']
NAND3 = CELLS['sable_nand3_x1']
TT = {'name': 'tt_025C_1v80', 'process': 'tt', 'vdd': 1.8, 'temp': 25}


def ramp(start, length, low, high, end, step):
    """A straight edge sampled every step from 0 to end."""
    times, values = [], []
    t = 0.0
    while t <= end + step / 2:
        share = min(max((t - start) / length, 0.0), 1.0)
        times.append(t)
        values.append(low + share * (high - low))
        t += step
    return times, values


# threshold crossings
def test_crossing_of_a_synthetic_ramp():
    print('crossing: a ramp from 0 to 1.8 V over 1 ns from 1 ns, sampled every 30 ps')
    times, values = ramp(1.0, 1.0, 0.0, 1.8, 3.0, 0.03)
    assert measure.crossing(times, values, 0.9, True) == pytest.approx(1.5, abs=1e-9)
    assert measure.crossing(times, values, 0.36, True) == pytest.approx(1.2, abs=1e-9)
    assert measure.transition(times, values, 0.36, 1.44, True) == pytest.approx(0.6, abs=1e-9)


def test_crossing_of_a_falling_ramp():
    times, values = ramp(0.5, 2.0, 1.8, 0.0, 4.0, 0.07)
    assert measure.crossing(times, values, 0.9, False) == pytest.approx(1.5, abs=1e-9)
    assert measure.transition(times, values, 0.36, 1.44, False) == pytest.approx(1.2, abs=1e-9)


def test_crossing_in_the_wrong_sense_fails():
    times, values = ramp(1.0, 1.0, 0.0, 1.8, 3.0, 0.03)
    with pytest.raises(measure.MeasureError, match='never passes'):
        measure.crossing(times, values, 0.9, False)


def test_crossing_beyond_the_swing_fails():
    times, values = ramp(1.0, 1.0, 0.0, 1.7, 3.0, 0.03)
    with pytest.raises(measure.MeasureError, match='never passes'):
        measure.crossing(times, values, 1.71, True)


def test_crossing_before_the_window_is_ignored():
    times = [0, 1, 2, 3, 4, 5]
    values = [0, 1, 0, 0, 1, 1]
    assert measure.crossing(times, values, 0.5, True) == pytest.approx(0.5)
    assert measure.crossing(times, values, 0.5, True, after=2) == pytest.approx(3.5)


# integrals
def test_integral_of_a_ramp_with_cut_ends():
    times, values = ramp(0.0, 1.0, 0.0, 1.0, 1.0, 0.1)
    assert measure.integral(times, values) == pytest.approx(0.5)
    assert measure.integral(times, values, 0.25, 0.75) == pytest.approx(0.25)


def test_integral_outside_the_data_fails():
    times, values = ramp(0.0, 1.0, 0.0, 1.0, 1.0, 0.1)
    with pytest.raises(measure.MeasureError, match='outside'):
        measure.integral(times, values, 0.5, 1.01)


# slowest side state
def test_slowest_side_state_in_both_orders():
    fast = {'delay': 10e-12, 'slew': 5e-12, 'state': 'fast'}
    slow = {'delay': 12e-12, 'slew': 4e-12, 'state': 'slow'}
    assert measure.slowest([fast, slow])['state'] == 'slow'
    assert measure.slowest([slow, fast])['state'] == 'slow'


def test_slowest_of_nothing_fails():
    with pytest.raises(measure.MeasureError, match='no side state'):
        measure.slowest([])


def test_settled_just_inside_and_past_one_percent():
    assert measure.settled([0.0, 1.7821], 1.8, 1.8)
    assert not measure.settled([0.0, 1.7819], 1.8, 1.8)
    assert measure.settled([1.8, 0.0179], 0.0, 1.8)
    assert not measure.settled([1.8, 0.0181], 0.0, 1.8)


# ngspice output
def test_missing_waveform_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match='missing'):
        measure.read_data(tmp_path / 'point0.txt', ['v(a)'])


def test_garbled_waveform_fails():
    columns = ['v(a)', 'v(y)', 'i(vvpwr)', 'i(vvgnd)', 'i(vvpb)', 'i(vvnb)', 'i(vin_a)']
    with pytest.raises(measure.MeasureError, match='line 4 cannot be read'):
        measure.read_data(CASES / 'garbled_point.txt', columns)
    with pytest.raises(measure.MeasureError, match='line 3 has 5 values'):
        measure.read_data(CASES / 'truncated_point.txt', columns)


def test_waveform_with_other_columns_fails():
    with pytest.raises(measure.MeasureError, match='columns'):
        measure.read_data(CASES / 'garbled_point.txt', ['v(b)', 'v(y)'])


def test_leakage_of_a_missing_state_fails():
    log = (CASES / 'leakage_missing_state.txt').read_text()
    with pytest.raises(CellError, match=r'no leakage for input states \[1, 3, 4, 5, 6, 7\]'):
        deck.leakage(log, NAND3)


def test_garbled_leakage_fails():
    log = (CASES / 'leakage_garbled.txt').read_text()
    with pytest.raises(CellError, match='cannot be read'):
        deck.leakage(log, INV)
    nan = log.replace('nan(ind)', 'nan')
    with pytest.raises(CellError, match='not finite'):
        deck.leakage(nan, INV)


@pytest.mark.parametrize('log, message', [
    ('sable leakage 0 0 0 0 0\n', 'did not run to its end'),
    ('Error: no such vector v(x)\nsable done\n', 'ngspice says'),
    ('doAnalyses: TRAN:  Timestep too small\nrun simulation(s) aborted\nsable done\n', 'ngspice says'),
])
def test_deck_that_failed_fails(tmp_path, monkeypatch, log, message):
    class Finished:
        returncode = 0
        stdout = log
        stderr = ''
    monkeypatch.setattr(run.subprocess, 'run', lambda *args, **kwargs: Finished())
    netlist = tmp_path / 'sable_tiehi.spice'
    netlist.write_text('.subckt sable_tiehi HI VGND VNB VPB VPWR\n.ends\n')
    with pytest.raises(run.CharacterizeError, match=message):
        run.simulate(CELLS['sable_tiehi'], TT, netlist, tmp_path / 'run')


# leakage figures
def test_leakage_just_inside_and_past_the_resolution():
    assert run.leakage_figure(0.99e-16, 'case') == 0.0
    assert run.leakage_figure(-0.99e-16, 'case') == 0.0
    assert run.leakage_figure(1.01e-16, 'case') == 1.01e-16
    with pytest.raises(run.CharacterizeError, match='take back'):
        run.leakage_figure(-1.01e-16, 'case')


def test_power_counts_only_supplies_at_vdd():
    currents = [-2e-12, 1e-12, -1e-12, 2e-12]
    assert run.power(NAND3, currents, 1.8) == pytest.approx(1.8 * 3e-12, abs=0)


# one table point measured on a synthetic waveform
# The synthetic supply pulse is sampled every 1% of the ramp, so its trapezoid integral
# may hold one sample more than the pulse.
PULSE_SAMPLING = 0.011

def synthetic_point(folder, point, delay, out_ramp, energy_current):
    """Write a waveform file for a point: the output follows the input by `delay`."""
    vdd = point['vdd']
    start = deck.EDGE_START
    rising_output = point['output_edge'] == 'rise'
    step = point['ramp'] / 100
    times, vin = ramp(start, point['ramp'], 0.0 if point['rising_input'] else vdd,
                      vdd if point['rising_input'] else 0.0, point['stop'], step)
    out_start = start + point['ramp'] / 2 + delay - out_ramp / 2
    _, vout = ramp(out_start, out_ramp, 0.0 if rising_output else vdd, vdd if rising_output else 0.0,
                   point['stop'], step)
    lines = [' time v(a) v(y) i(vvpwr) i(vvgnd) i(vvpb) i(vvnb) i(vin_a)']
    for t, a, y in zip(times, vin, vout):
        supply = -energy_current if start <= t <= start + point['ramp'] else 0.0
        drive = -1e-6 if point['rising_input'] else 1e-6
        inside = start <= t <= start + point['ramp']
        lines.append(f' {t:.9e} {a:.9e} {y:.9e} {supply:.9e} 0 0 0 {drive if inside else 0.0:.9e}')
    (folder / f'point{point["index"]}.txt').write_text('\n'.join(lines) + '\n')


def test_point_measured_on_a_synthetic_waveform(tmp_path):
    points = deck.points(INV, 1.8)
    point = next(p for p in points if p['output_edge'] == 'fall' and p['i'] == 3 and p['j'] == 3)
    print(f'point: {INV.name} slew {point["slew"]} ns, load {point["load"]} pF, ramp {point["ramp"]:.4g} s')
    synthetic_point(tmp_path, point, 40e-12, 50e-12 / 0.6, 1e-4)
    leakages = {(0,): 0.0, (1,): 0.0}
    figures = run.measure_point(INV, point, tmp_path, leakages)
    assert figures['delay'] == pytest.approx(40e-12, rel=1e-6, abs=0)
    assert figures['slew'] == pytest.approx(50e-12, rel=1e-6, abs=0)
    assert figures['energy'] == pytest.approx(1.8 * 1e-4 * point['ramp'], rel=PULSE_SAMPLING, abs=0)
    assert figures['capacitance'] == pytest.approx(1e-6 * point['ramp'] / 1.8, rel=1e-3, abs=0)


def test_rising_output_loses_the_load_charge(tmp_path):
    points = deck.points(INV, 1.8)
    point = next(p for p in points if p['output_edge'] == 'rise' and p['i'] == 3 and p['j'] == 3)
    synthetic_point(tmp_path, point, 60e-12, 70e-12 / 0.6, 1e-4)
    figures = run.measure_point(INV, point, tmp_path, {(0,): 0.0, (1,): 0.0})
    load_energy = point['load'] * 1e-12 * 1.8 ** 2
    assert figures['delay'] == pytest.approx(60e-12, rel=1e-6, abs=0)
    assert figures['energy'] + load_energy == pytest.approx(1.8 * 1e-4 * point['ramp'], rel=PULSE_SAMPLING, abs=0)
    assert not point['rising_input']
    assert figures['capacitance'] == pytest.approx(1e-6 * point['ramp'] / 1.8, rel=1e-3, abs=0)


def test_point_without_the_leakage_of_its_state_fails(tmp_path):
    points = deck.points(INV, 1.8)
    point = next(p for p in points if p['output_edge'] == 'fall' and p['i'] == 3 and p['j'] == 3)
    synthetic_point(tmp_path, point, 40e-12, 50e-12 / 0.6, 1e-4)
    with pytest.raises(run.CharacterizeError, match='no leakage was taken in state A$'):
        run.measure_point(INV, point, tmp_path, {(0,): 0.0})
    print(f'{INV.name}: a falling output without the leakage of A high is refused')


def test_waveform_that_ends_early_fails(tmp_path):
    points = deck.points(INV, 1.8)
    point = next(p for p in points if p['output_edge'] == 'fall' and p['i'] == 3 and p['j'] == 3)
    synthetic_point(tmp_path, {**point, 'stop': point['stop'] * 0.99}, 40e-12, 50e-12 / 0.6, 1e-4)
    with pytest.raises(run.CharacterizeError, match='ends at'):
        run.measure_point(INV, point, tmp_path, {(0,): 0.0, (1,): 0.0})


def test_output_that_has_not_settled_fails(tmp_path):
    points = deck.points(INV, 1.8)
    point = next(p for p in points if p['output_edge'] == 'fall' and p['i'] == 3 and p['j'] == 3)
    synthetic_point(tmp_path, point, 40e-12, 2 * point['stop'], 1e-4)
    with pytest.raises(run.CharacterizeError, match='never passes|not settled'):
        run.measure_point(INV, point, tmp_path, {(0,): 0.0, (1,): 0.0})


# functions and arcs
def test_nand3_arcs():
    arcs = NAND3.arcs()
    assert [(pin, output, sense) for pin, output, sense, _ in arcs] == [
        ('A', 'Y', 'negative_unate'), ('B', 'Y', 'negative_unate'), ('C', 'Y', 'negative_unate')]
    assert arcs[0][3] == [{'B': 1, 'C': 1}]


def test_side_states_of_an_and_or_invert():
    aoi = Cell('aoi21', ('A1', 'A2', 'B1'), {'Y': '!((A1&A2)|B1)'}, loads=cells.LOADS_X1)
    states = {pin: sides for pin, _, _, sides in aoi.arcs()}
    assert states['A1'] == [{'A2': 1, 'B1': 0}]
    assert states['B1'] == [{'A1': 0, 'A2': 0}, {'A1': 0, 'A2': 1}, {'A1': 1, 'A2': 0}]


def test_exclusive_or_is_not_unate():
    xor = Cell('xor2', ('A', 'B'), {'X': 'A^B'})
    assert {sense for _, _, sense, _ in xor.arcs()} == {'non_unate'}


def test_garbled_function_fails():
    for function in ('!(A&B', 'A&D', 'A+B', 'A B'):
        with pytest.raises(CellError):
            cells.evaluate(function, {'A': 1, 'B': 0})


def test_netlist_with_other_ports_fails(tmp_path):
    netlist = tmp_path / 'sable_inv_x2.spice'
    netlist.write_text('.subckt sable_inv_x2 A VGND VPB VPWR Y\n.ends\n')
    with pytest.raises(CellError, match='ports'):
        deck.write(INV, TT, netlist, tmp_path)
    with pytest.raises(CellError, match='missing'):
        deck.write(INV, TT, tmp_path / 'none.spice', tmp_path)


def test_window_holds_the_slowest_point():
    points = deck.points(NAND3, 1.6)
    print(f'points: {len(points)} for {NAND3.name}')
    assert len(points) == 3 * 2 * 7 * 7
    last = max(points, key=lambda p: p['stop'])
    assert last['stop'] > 10 * NAND3.pull_kohm * 1e3 * cells.LOADS_X1[-1] * 1e-12


# load limit
def test_load_limit_between_indices():
    loads = (0.01, 0.02, 0.04)
    assert measure.load_at_slew([[[0.5, 1.0, 2.0]]], loads, 1.5) == pytest.approx(0.03)
    assert measure.load_at_slew([[[0.5, 1.0, 1.5]]], loads, 1.5) == pytest.approx(0.04)
    assert measure.load_at_slew([[[0.5, 1.0, 1.4999]]], loads, 1.5) == 0.04


def test_load_limit_keeps_the_least_in_both_orders():
    loads = (0.01, 0.02, 0.04)
    early, late = [[0.5, 1.5, 2.0]], [[0.5, 1.0, 2.0]]
    assert measure.load_at_slew([early, late], loads, 1.5) == pytest.approx(0.02)
    assert measure.load_at_slew([late, early], loads, 1.5) == pytest.approx(0.02)
    rows = [[0.5, 1.0, 2.0], [0.5, 1.5, 2.0]]
    assert measure.load_at_slew([rows], loads, 1.5) == pytest.approx(0.02)
    assert measure.load_at_slew([rows[::-1]], loads, 1.5) == pytest.approx(0.02)


def test_load_limit_past_the_least_load_fails():
    with pytest.raises(measure.MeasureError, match='least load'):
        measure.load_at_slew([[[1.5, 2.0, 3.0]]], (0.01, 0.02, 0.04), 1.5)
    with pytest.raises(measure.MeasureError, match='2 values for 3 loads'):
        measure.load_at_slew([[[0.5, 2.0]]], (0.01, 0.02, 0.04), 1.5)


# tables
def test_lookup_at_the_corners_and_between():
    table = ([0.1, 0.2], [1.0, 3.0], [[1.0, 3.0], [2.0, 6.0]])
    assert liberty.lookup(table, 0.1, 1.0) == 1.0
    assert liberty.lookup(table, 0.2, 3.0) == 6.0
    assert liberty.lookup(table, 0.15, 2.0) == pytest.approx(3.0)


def test_lookup_just_past_the_range_fails():
    table = ([0.1, 0.2], [1.0, 3.0], [[1.0, 3.0], [2.0, 6.0]])
    with pytest.raises(liberty.LibertyError, match='load 3.001 lies outside'):
        liberty.lookup(table, 0.2, 3.001)
    with pytest.raises(liberty.LibertyError, match='slew 0.201 lies outside'):
        liberty.lookup(table, 0.201, 2.0)
    with pytest.raises(liberty.LibertyError, match='slew 0.099 lies outside'):
        liberty.lookup(table, 0.099, 2.0)


def fake_result():
    grid = [[(i + 1) * 0.01 + j * 0.001 for j in range(7)] for i in range(7)]
    tables = {kind: grid for kind in ('cell_rise', 'rise_transition', 'cell_fall', 'fall_transition',
                                      'rise_power', 'fall_power')}
    tables['cell_fall'] = [[value / 3 for value in line] for line in grid]
    return {'cell': INV, 'area': 3.7536, 'leakage': [({'A': 0}, 0.0001), ({'A': 1}, 0.005)],
            'pins': {'A': {'rise': 0.0035, 'fall': 0.0033, 'capacitance': 0.0034}},
            'arcs': [{'pin': 'A', 'output': 'Y', 'sense': 'negative_unate', 'tables': tables}],
            'max_capacitance': {'Y': 0.2}}


def test_liberty_reads_back():
    text = liberty.render('sable_tt_025C_1v80', TT, [fake_result()])
    library = liberty.parse(text)
    cell = liberty.children(library, 'cell')[0]
    assert cell['args'] == ['sable_inv_x2'] and cell['attributes']['area'] == '3.7536'
    output = [pin for pin in liberty.children(cell, 'pin') if pin['args'] == ['Y']][0]
    timing = liberty.children(output, 'timing')[0]
    first, second, values = liberty.read_table(liberty.children(timing, 'cell_fall')[0])
    assert first == list(cells.SLEWS) and second == list(INV.loads)
    assert values[6][6] == pytest.approx(0.076 / 3, rel=1e-5)


def test_garbled_liberty_fails():
    with pytest.raises(liberty.LibertyError, match='not closed'):
        liberty.parse((CASES / 'unclosed.lib').read_text())
    with pytest.raises(liberty.LibertyError, match='not a Liberty'):
        liberty.parse('cell ("x") { }')
    with pytest.raises(liberty.LibertyError, match='missing'):
        liberty.read(CASES / 'none.lib')


def test_verilog_delays_come_from_the_nominal_point():
    library = liberty.parse(liberty.render('sable_tt_025C_1v80', TT, [fake_result()]))
    text = verilog.render('sable_inv_x2', library)
    rise = (cells.SLEWS.index(0.1) + 1) * 0.01 + INV.loads.index(0.01) * 0.001
    print(f'verilog: expecting rise {rise:.3f} ns and fall {rise / 3:.3f} ns')
    assert f'(A => Y) = ({rise:.3f}, {rise / 3:.3f});' in text
    assert "assign Y = ~A;" in text


def test_verilog_of_a_cell_missing_from_liberty_fails():
    library = liberty.parse(liberty.render('sable_tt_025C_1v80', TT, [fake_result()]))
    with pytest.raises(liberty.LibertyError, match='no cell sable_nand3_x1'):
        verilog.render('sable_nand3_x1', library)


def test_tie_has_no_specify():
    library = liberty.parse(liberty.render('sable_tt_025C_1v80', TT, [fake_result()]))
    text = verilog.render('sable_tiehi', library)
    assert "assign HI = 1'b1;" in text and 'specify' not in text


# corners and areas
def test_corners_come_from_the_locked_limits():
    names = [corner['name'] for corner in run.corners()]
    assert names == ['tt_025C_1v80', 'ss_100C_1v60']


def test_configuration_without_include_fails(tmp_path):
    path = tmp_path / 'signoff' / 'none.toml'
    path.parent.mkdir()
    path.write_text('name = "none"\n')
    with pytest.raises(run.CharacterizeError, match='no readable include'):
        run.corners(path)
    path.write_text('include = "signoff/missing.toml"\n')
    with pytest.raises(run.CharacterizeError, match='missing'):
        run.corners(path)


def test_area_without_size_fails(tmp_path):
    (tmp_path / 'sable_inv_x2.lef').write_text('MACRO sable_inv_x2\nEND sable_inv_x2\n')
    with pytest.raises(run.CharacterizeError, match='no SIZE'):
        run.area(tmp_path, 'sable_inv_x2')


@pytest.mark.parametrize('name, inner', [('sable_nand3_x1', 0.2), ('sable_nand3_x4', 1.0)])
def test_window_allows_the_inner_stages(name, inner):
    # each point's window is its ramp, the cell's inner time and ten time constants past the edge
    cell = CELLS[name]
    point = deck.points(cell, 1.8)[0]
    tau = cell.pull_kohm * 1e3 * (point['load'] * 1e-12 + 2e-15)
    expected = deck.EDGE_START + point['ramp'] + inner * 1e-9 + 10 * tau
    print(f'{name}: window {point["stop"]:.4g} s, inner {inner} ns')
    assert point['stop'] == pytest.approx(expected, rel=1e-12)


def test_macro_outputs_keep_their_leaf_inner_time():
    from sable.characterize import macros
    cell = macros.cell('sable_char_x4')
    inner = {output: cell.inner_of(output) for output in cell.outputs}
    print(f'sable_char_x4 inner times: {inner}')
    assert set(inner.values()) == {CELLS['sable_nand3_x4'].inner_ns}
