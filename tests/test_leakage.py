# Leakage bench and its estimate

import json
import math
import subprocess
from pathlib import Path

import pytest

from sable import macro_models, spice
from sable.characterize import macros, rest
from sable.leakage import bench, estimate, run
from sable.leakage.drawn import Drawn, Junction, drawn, junctions, union_perimeter
from sable.geometry import Box

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / 'tests' / 'cases' / 'leakage'
REPORTS = ROOT / 'build' / 'leakage'
TT = {'name': 'tt_025C_1v80', 'process': 'tt', 'vdd': 1.8, 'temp': 25}
SS = {'name': 'ss_100C_1v60', 'process': 'ss', 'vdd': 1.6, 'temp': 100}


# drawn junctions
def test_union_perimeter_of_two_boxes_sharing_an_edge():
    boxes = [Box(0, 0, 100, 50), Box(100, 0, 200, 50)]
    assert union_perimeter(boxes) == 2 * (200 + 50)
    # an L of a 100 x 100 square and a 100 x 50 bar beside its lower half
    assert union_perimeter([Box(0, 0, 100, 100), Box(100, 0, 200, 50)]) == 600
    assert union_perimeter([]) == 0


def test_tie_junctions_are_its_drawn_pieces():
    found = drawn('sable_tiehi')
    print({key: (j.area, j.field, j.gate_edge) for key, j in found.junctions.items()})
    # each of the four pieces is 0.42 um wide and 0.265 um from the gate edge to the diffusion's end
    for key in (('n', 'VGND'), ('n', 'nh'), ('p', 'HI'), ('p', 'VPWR')):
        junction = found.junctions[key]
        assert junction.area == pytest.approx(0.42 * 0.265, abs=1e-9)
        assert junction.gate_edge == pytest.approx(0.42, abs=1e-9)
        assert junction.field == pytest.approx(0.42 + 2 * 0.265, abs=1e-9)
    assert found.nwell_area > 0 and found.nwell_perimeter > 0


def test_chain_pieces_are_named_by_the_gates_beside_them():
    found = drawn('sable_nand3_x1')
    assert ('n', ('chain', ('A', 'B'))) in found.junctions
    assert ('n', ('chain', ('B', 'C'))) in found.junctions


# schematic
def test_cdl_of_a_tie_reads():
    name, ports, devices, diodes = estimate.read_cdl(ROOT / 'cells' / 'sable_tiehi.cdl')
    assert name == 'sable_tiehi' and ports == ['HI', 'VGND', 'VNB', 'VPB', 'VPWR']
    assert [(d.name, d.kind, d.w, d.l) for d in devices] == [('XMP0', 'p', 0.42, 0.15), ('XMN0', 'n', 0.42, 0.15)]


@pytest.mark.parametrize('text, message', [
    ('.SUBCKT c A VGND\nXM0 A A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42\n.ENDS\n', 'cannot read the device line'),
    ('.SUBCKT c A VGND\nXM0 A A VGND VGND sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5\n.ENDS\n',
     'cannot read the device line'),
    ('.SUBCKT c A VGND\nXM0 A A VGND VGND sky130_fd_pr__nfet_01v8 w=wide l=0.15\n.ENDS\n', "cannot read 'w=wide'"),
    ('R1 A B 1k\n', 'cannot read the line'),
    ('* nothing\n', 'holds no subcircuit'),
])
def test_garbled_cdl_fails(tmp_path, text, message):
    path = tmp_path / 'c.cdl'
    path.write_text(text)
    with pytest.raises(estimate.EstimateError, match=message):
        estimate.read_cdl(path)


def test_missing_cdl_fails(tmp_path):
    with pytest.raises(estimate.EstimateError, match='is missing'):
        estimate.read_cdl(tmp_path / 'none.cdl')


def test_terminal_geometry_shares_a_net_among_its_terminals():
    _, ports, devices, _ = estimate.read_cdl(ROOT / 'cells' / 'sable_nand3_x1.cdl')
    found = drawn('sable_nand3_x1')
    geometry = estimate.terminal_geometry(devices, ports, found)
    y = found.junctions[('p', 'Y')]
    # six pfet drains share Y's p diffusion, and each perimeter adds the terminal's own gate edge
    area, perimeter = geometry[('XMP0', 'd')]
    assert area == pytest.approx(y.area / 6) and perimeter == pytest.approx(y.field / 6 + 0.435)
    total = sum(geometry[(d.name, side)][0] for d in devices for side in 'ds')
    assert total == pytest.approx(sum(j.area for j in found.junctions.values()))


def test_drawing_with_a_net_the_schematic_lacks_fails():
    _, ports, devices, _ = estimate.read_cdl(ROOT / 'cells' / 'sable_tiehi.cdl')
    found = drawn('sable_tiehi')
    extra = Drawn(found.name, {**found.junctions, ('n', 'X9'): Junction(0.1, 1.0, 0.42)},
                  found.nwell_area, found.nwell_perimeter)
    with pytest.raises(estimate.EstimateError, match="diffusion on \\[\"\\('n', 'X9'\\)\"\\]"):
        estimate.terminal_geometry(devices, ports, extra)


def test_drawn_gate_edge_unlike_the_schematic_fails():
    _, ports, devices, _ = estimate.read_cdl(ROOT / 'cells' / 'sable_tiehi.cdl')
    found = drawn('sable_tiehi')
    wrong = dict(found.junctions)
    wrong[('p', 'HI')] = Junction(wrong[('p', 'HI')].area, wrong[('p', 'HI')].field, 0.84)
    with pytest.raises(estimate.EstimateError, match='drawn gate edge'):
        estimate.terminal_geometry(devices, ports, Drawn(found.name, wrong, 1.0, 1.0))


# interpolated sweeps
def table_of(function, vdd=1.8):
    volts = estimate.grid(vdd)
    drain = [[function(vd, vs) for vs in volts] for vd in volts]
    source = [[-function(vd, vs) for vs in volts] for vd in volts]
    return estimate.Table(volts, drain, source, [[0.0] * len(volts) for _ in volts])


def test_table_takes_an_exponential_exactly_between_grid_points():
    table = table_of(lambda vd, vs: 1e-15 * math.exp((vd - 2 * vs) / 0.04))
    value = table.current('d', 0.437, 0.123)
    assert value == pytest.approx(1e-15 * math.exp((0.437 - 0.246) / 0.04), rel=1e-9)
    # the body carries the rest, so that the device keeps Kirchhoff's law
    assert table.current('b', 0.437, 0.123) == pytest.approx(0.0, abs=1e-30)


def test_table_on_its_diagonal_mixes_in_no_channel():
    table = table_of(lambda vd, vs: 1e-4 * (vd - vs) + 1e-18 * vd)
    assert table.current('d', 0.91, 0.91) == pytest.approx(1e-18 * 0.91, rel=1e-9)


def test_table_outside_its_sweep_fails():
    table = table_of(lambda vd, vs: vd - vs)
    with pytest.raises(estimate.EstimateError, match='outside the sweep'):
        table.current('d', 1.95, 0.0)


def test_sweep_file_garbled_short_or_missing_fails(tmp_path):
    key = estimate.SweepKey('n', 0.42, 0.15, 0.1, 0.1, 1.0, 1.0, '0')
    with pytest.raises(estimate.EstimateError, match='is missing'):
        estimate.read_sweeps(tmp_path / 'none.txt', [key], 1.8)
    with pytest.raises(estimate.EstimateError, match='cannot read line 3'):
        estimate.read_sweeps(CASES / 'sweeps_garbled.txt', [key], 1.8)
    short = tmp_path / 'short.txt'
    short.write_text('v-sweep i(vd0) i(vs0) i(vb0)\n0 1 -1 0\n')
    with pytest.raises(estimate.EstimateError, match='1 rows, not the 10201 points'):
        estimate.read_sweeps(short, [key], 1.8)
    with pytest.raises(estimate.EstimateError, match='names 4 columns, not 7'):
        estimate.read_sweeps(short, [key, key], 1.8)


# solving the inner nets
def test_linear_solve_and_a_singular_matrix():
    assert estimate.linear_solve([[2.0, 1.0], [1.0, 3.0]], [3.0, 5.0]) == pytest.approx([0.8, 1.4])
    with pytest.raises(estimate.EstimateError, match='singular'):
        estimate.linear_solve([[1.0, 2.0], [2.0, 4.0]], [1.0, 1.0])


def exponential_stack(scales, slope=0.05):
    """Two off devices in series from Y (high) to VGND, each passing I0 exp((vd - vs) / slope) in its sweep,
    which the sweeps' logarithmic interpolation takes exactly."""
    devices = [estimate.Device('X0', 'n', 'n1', 'A', 'VGND', 'VNB', 0.42, 0.15),
               estimate.Device('X1', 'n', 'Y', 'A', 'n1', 'VNB', 0.42, 0.15)]
    tables = {device.name: table_of(lambda vd, vs, i0=i0: i0 * math.exp((vd - vs) / slope))
              for device, i0 in zip(devices, scales)}
    return devices, tables


@pytest.mark.parametrize('scales', [(1e-15, 3e-15), (3e-15, 1e-15)])
def test_a_stack_of_unequal_devices_settles_where_their_currents_agree(scales):
    devices, tables = exponential_stack(scales)
    levels = {'VGND': 0, 'VNB': 0, 'Y': 1, 'A': 0}
    voltages, _ = estimate.settle('stack', devices, levels, 1.8, lambda device, mode, swapped: tables[device.name])
    # i0 exp(n1 / s) = i1 exp((1.8 - n1) / s) gives n1 = (1.8 + s ln(i1 / i0)) / 2
    expected = (1.8 + 0.05 * math.log(scales[1] / scales[0])) / 2
    print(f'{scales}: n1 at {voltages["n1"]:.6f} V, {expected:.6f} V by hand')
    assert voltages['n1'] == pytest.approx(expected, abs=1e-6)


def test_a_net_with_no_root_fails():
    # both devices push current into n1 whatever its voltage
    devices = [estimate.Device('X0', 'n', 'n1', 'A', 'VGND', 'VNB', 0.42, 0.15)]
    table = table_of(lambda vd, vs: -1e-15)
    with pytest.raises(estimate.EstimateError, match="the nets \\['n1'\\] have no root"):
        estimate.settle('pushed', devices, {'VGND': 0, 'VNB': 0, 'A': 0}, 1.8, lambda *args: table)


def test_rails_joined_by_conducting_devices_fail():
    devices = [estimate.Device('X0', 'n', 'VPWR', 'A', 'VGND', 'VNB', 0.42, 0.15),
               estimate.Device('X1', 'p', 'VGND', 'B', 'VPWR', 'VPB', 0.42, 0.15)]
    levels = {'VGND': 0, 'VNB': 0, 'VPWR': 1, 'VPB': 1, 'A': 1, 'B': 0}
    with pytest.raises(estimate.EstimateError, match='to both rails'):
        estimate.settle('short', devices, levels, 1.8, lambda *args: table_of(lambda vd, vs: 0.0))


def test_an_output_off_its_function_fails():
    # sable_inv_x2's devices with their kinds swapped pass neither rail to Y, which settles midway
    _, ports, devices, _ = estimate.read_cdl(ROOT / 'cells' / 'sable_inv_x2.cdl')
    swapped = [estimate.Device(d.name, 'p' if d.kind == 'n' else 'n', d.drain, d.gate, d.source,
                               'VPB' if d.kind == 'n' else 'VNB', d.w, d.l) for d in devices]
    geometry = {(d.name, side): (0.1, 1.0) for d in swapped for side in 'ds'}
    leaf = estimate.Leaf('sable_inv_x2', ports, swapped, geometry, drawn('sable_inv_x2'))
    tables = {key: table_of(lambda vd, vs: 1e-15 * (vd - vs)) for key in estimate.sweep_keys([leaf])}
    with pytest.raises(estimate.EstimateError, match='Y settles at 0.900 V, where its function gives 0'):
        estimate.figure(leaf, {'A': 1}, 1.8, 25, tables, run.diode_model())


# the n-well junction against a simulation of the kit's card
def test_nwell_diode_by_hand_agrees_with_ngspice(tmp_path):
    card = run.diode_model()
    area, perimeter = 1.9527, 5.59
    by_hand = -estimate.diode_current(card, area, perimeter, -1.8, 25)
    spice.prepare(tmp_path, 'tt')
    files = ' '.join(f'\n.include {path}' for path in run.includes())
    (tmp_path / 'deck.sp').write_text(
        f'* n-well diode\n.include models.spice{files}\n.option gmin=1e-22\n.temp 25\n'
        f'd1 0 nw {bench.DIODE} area={area} pj={perimeter}\nv1 nw 0 1.8\n'
        '.control\nop\necho "diode = $&i(v1)"\n.endc\n.end\n')
    log = subprocess.run(['ngspice', '-b', 'deck.sp'], cwd=tmp_path, capture_output=True, text=True).stdout
    simulated = -float(next(line.split('=')[1] for line in log.splitlines() if line.startswith('diode =')))
    print(f'n-well junction of a tie at tt: {by_hand:.5g} A by hand, {simulated:.5g} A in ngspice')
    assert by_hand == pytest.approx(simulated, rel=0.01)


def test_diode_card_without_saturation_current_fails(tmp_path):
    path = tmp_path / 'd.spice'
    path.write_text(f'.model {bench.DIODE} d\n+ n = 1.0\n+ jsw = 1e-18\n')
    with pytest.raises(estimate.EstimateError, match='no number for js'):
        estimate.diode_card(path, bench.DIODE)


# figures of the deck
def chosen_two():
    return [bench.Point('sable_tap', {}, ('VGND', 'VPWR')),
            bench.Point('sable_inv_x2', {'A': 0}, ('A', 'VGND', 'VNB', 'VPB', 'VPWR', 'Y'))]


def test_clean_log_reads():
    figures = bench.read_log((CASES / 'log_clean.txt').read_text(), chosen_two())
    assert figures == {'tap': {'leak': 1.5e-05, 'imbalance': 0.0},
                       'inv_x2_0': {'leak': 0.1, 'imbalance': 2e-17, 'ties': 5e-05}}


@pytest.mark.parametrize('case, message', [
    ('log_no_ties.txt', 'no ties figure of inv_x2_0'),
    ('log_garbled.txt', 'cannot read the figure line'),
    ('log_nan.txt', 'not a finite number'),
    ('log_cut.txt', 'did not run to its end'),
])
def test_broken_log_fails(case, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.read_log((CASES / case).read_text(), chosen_two())


@pytest.mark.parametrize('figure_pw, imbalance, expected', [
    # the floor of 1e-16 A rules below 1.8e-2 pW at 1.8 V
    (0.001, 0.99e-16, 0.99), (0.001, 1.01e-16, 1.01),
    # above it, 1% of the figure's current: 18 pW at 1.8 V is 1e-11 A, so 1e-13 A
    (18.0, 0.99e-13, 0.99), (18.0, -1.01e-13, 1.01),
])
def test_imbalance_ratio_just_inside_and_past_its_limit(figure_pw, imbalance, expected):
    assert bench.imbalance_ratio(figure_pw, imbalance, 1.8) == pytest.approx(expected)


def test_worst_error_is_picked_in_either_order():
    assert bench.worst([0.02, -0.05, 0.04]) == -0.05
    assert bench.worst([0.04, -0.05, 0.02]) == -0.05
    assert bench.worst([-0.05, 0.05]) == 0.05 and bench.worst([0.05, -0.05]) == 0.05
    with pytest.raises(bench.BenchError, match='no error'):
        bench.worst([])


@pytest.mark.parametrize('share', [0.099, 0.101])
def test_error_just_inside_and_past_the_band(share):
    chosen = chosen_two()
    figures = {'tap': {'leak': 1.0 * (1 + share), 'imbalance': 0.0},
               'inv_x2_0': {'leak': 2.0, 'imbalance': 0.0, 'ties': 0.0}}
    judged = bench.judge(chosen, figures, {'tap': 1.0, 'inv_x2_0': 2.0}, 1.8)
    print(f'{share:.1%}: {judged}')
    assert judged['error_tap'] == pytest.approx(share)
    assert (abs(judged['error_tap']) <= bench.BAND) == (share < bench.BAND)
    assert judged['points'] == 2


def test_judge_without_an_estimate_fails():
    figures = bench.read_log((CASES / 'log_clean.txt').read_text(), chosen_two())
    with pytest.raises(bench.BenchError, match='no estimate of inv_x2_0'):
        bench.judge(chosen_two(), figures, {'tap': 1.5e-5}, 1.8)


@pytest.mark.parametrize('move', [0.0099, 0.0101])
def test_sensitivity_move_just_inside_and_past_its_limit(move):
    base = {'a': {'leak': 1.0}, 'b': {'leak': 2.0}}
    other = {'a': {'leak': 1.0 * (1 - move)}, 'b': {'leak': 2.0}}
    largest, point = bench.moves(base, other)
    assert point == 'a' and largest == pytest.approx(move)
    assert (largest > bench.SENSITIVITY_SHARE) == (move > bench.SENSITIVITY_SHARE)
    assert bench.moves(other, base)[1] == 'a'


def test_sensitivity_runs_of_other_points_fail():
    with pytest.raises(bench.BenchError, match='different points'):
        bench.moves({'a': {'leak': 1.0}}, {'b': {'leak': 1.0}})


def test_committed_deck_is_the_generated_one():
    assert (ROOT / 'benches' / 'leakage.sp').read_text() == bench.deck(), \
        'benches/leakage.sp is stale: run python3 -m sable.leakage deck'


def test_deck_holds_every_point_with_its_ties():
    text = bench.deck()
    chosen = bench.points()
    print(f'{len(chosen)} points')
    assert len(chosen) == 47
    for point in chosen:
        assert f'echo "leak_{point.tag} = $&fig"' in text
    instances = [line.split()[-1] for line in text.splitlines() if line.startswith('x')]
    # 40 points with inputs take a tie of each kind, and the ties are measured once on their own
    assert instances.count('sable_tiehi') == instances.count('sable_tielo') == 40 + 1


def test_post_without_the_sign_off_fails(tmp_path):
    with pytest.raises(run.RunError, match='SIGNOFF_DIR is not set'):
        run.post({})
    environment = {'SIGNOFF_DIR': str(tmp_path), 'SIGNOFF_CORNER': 'tt_025C_1v80', 'SIGNOFF_PROCESS': 'tt',
                   'SIGNOFF_VDD': '1.8', 'SIGNOFF_TEMP': '25'}
    with pytest.raises(run.RunError, match='run.log is missing'):
        run.post(environment)
    with pytest.raises(run.RunError, match='not a number'):
        run.post({**environment, 'SIGNOFF_VDD': 'high'})


# a real estimate: the tie's devices carry no current, so its figure is its n-well junction
def test_estimate_of_the_tie_is_its_nwell_junction(tmp_path):
    chosen = [bench.Point('sable_tiehi', {}, ('HI', 'VGND', 'VNB', 'VPB', 'VPWR'))]
    found = run.estimates(chosen, TT, tmp_path, bench.GMIN)
    by_hand = estimate.nwell_figure(run.diode_model(), drawn('sable_tiehi'), 1.8, 25) * 1e12
    print(f'sable_tiehi at tt: estimate {found["tiehi"]:.5g} pW, n-well junction by hand {by_hand:.5g} pW')
    assert found['tiehi'] == pytest.approx(by_hand, rel=0.01)


# the project's own run
@pytest.mark.parametrize('corner', [TT, SS], ids=['tt', 'ss'])
def test_sensitivity_run_moves_no_figure_by_more_than_1_percent(corner):
    path = REPORTS / f'{corner["name"]}.json'
    assert path.is_file(), f'{path} is missing: run make leakage first'
    report = json.loads(path.read_text())
    sensitivity = report['sensitivity']
    print(f'{corner["name"]}: largest move {sensitivity["largest_move"]:.4%} at {sensitivity["point"]}, '
          f'gmin {sensitivity["gmin"]:g} S and abstol {sensitivity["abstol"]:g} A')
    assert sensitivity['gmin'] == bench.GMIN / 10
    assert sensitivity['largest_move'] <= bench.SENSITIVITY_SHARE


# the default macro's leakage from the bench's leaves
def test_bench_figures_sum_over_the_leaves():
    figures = macro_models.bench_figures(CASES / 'report.json')
    assert figures[('sable_inv_x2', (('A', 1),))] == pytest.approx(5e-12)

    class Drawn2:
        instances = [('r00_c000', 'sable_tap'), ('r00_c001', 'sable_inv_x2'), ('r00_c004', 'sable_inv_x2')]
    levels = {'r00_c001_A': 1, 'r00_c004_A': 0}
    assert macro_models.bench_sum(Drawn2, levels, figures, 'case') == pytest.approx(2e-12 + 5e-12 + 3e-12)
    with pytest.raises(macro_models.ModelError, match='no figure of sable_nand3_x1'):
        Drawn2.instances = [('r00_c000', 'sable_nand3_x1')]
        macro_models.bench_sum(Drawn2, {f'r00_c000_{pin}': 0 for pin in 'ABC'}, figures, 'case')


@pytest.mark.parametrize('case, message', [('report_garbled.json', 'cannot be read'), ('none.json', 'is missing')])
def test_bench_report_garbled_or_missing_fails(case, message):
    with pytest.raises(macro_models.ModelError, match=message):
        macro_models.bench_figures(CASES / case)


@pytest.mark.parametrize('corner', [TT, SS], ids=['tt', 'ss'])
def test_default_macro_leakage_is_its_leaves_bench_sum(corner):
    path = REPORTS / f'{corner["name"]}.json'
    assert path.is_file(), f'{path} is missing: run make leakage first'
    drawn_macro = macros.draw('sable_spare')
    levels = rest.default_levels(drawn_macro, rest.TYPICAL)
    leaves = macro_models.bench_sum(drawn_macro, levels, macro_models.bench_figures(path), corner['name'])
    correction, merged, alone = macro_models.nwell_correction(drawn_macro, corner, run.diode_model())
    cell = macro_models.library_cell(ROOT / 'macros' / f'sable_spare_{corner["name"]}.lib', 'sable_spare')
    committed = float(cell['attributes']['cell_leakage_power'])
    print(f'sable_spare at {corner["name"]}: leaves {leaves * 1e12:.5g} pW, n-wells alone {alone * 1e12:.4g} pW '
          f'and merged {merged * 1e12:.4g} pW, {committed * 1e3:.5g} pW committed')
    assert merged < alone
    assert committed == pytest.approx((leaves + correction) * 1e9, rel=1e-3)


def test_nwell_correction_of_two_leaves_by_hand():
    class Pair:
        instances = [('r00_c000', 'sable_tiehi'), ('r00_c003', 'sable_tielo')]
        cell = macros.draw('sable_spare').cell
    card = run.diode_model()
    correction, merged, alone = macro_models.nwell_correction(Pair, SS, card)
    tie = drawn('sable_tiehi')
    assert alone == pytest.approx(2 * estimate.nwell_figure(card, tie, 1.6, 100))
    assert correction == pytest.approx(merged - alone)
