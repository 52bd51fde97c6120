# Kit comparison bench tests

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from sable import kit_bench, spice
from sable.characterize import liberty, run
from sable.kit_bench import KitBenchError, Pair

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / 'tests' / 'cases' / 'kit_bench'
STUBS = CASES / 'extracted'
EXTRACTED = ROOT / 'build' / 'extracted'
SABLE_TYPICAL = ROOT / 'lib' / 'sable_tt_025C_1v80.lib'
KIT_TYPICAL = Path('sky130A') / 'libs.ref' / 'sky130_fd_sc_hd' / 'lib' / 'sky130_fd_sc_hd__tt_025C_1v80.lib'
TT = {'name': 'tt_025C_1v80', 'process': 'tt', 'vdd': 1.8, 'temp': 25}
INVERTERS = kit_bench.PAIRS['sable_inv_x2']

# A delay on the extracted netlist against the kit's own Liberty, from the kit's extraction and
# characterisation: inv_2 reads 11% slow in its rise and 3% in its fall at tt. A factor of 2 either way fails.
KIT_BAND = 0.2

# SABLE's Liberty comes from the same extracted netlist and the same definitions, so only the
# time step and the bench's pulse stand between the two.
SABLE_BAND = 0.02

# The supply gives the load and the output's own capacitance about one C·V² a cycle, where the mean of
# the output's AC capacitance in the two input states stands for its charge over the swing. inv_2 and
# sable_inv_x2 read within 1.3% of it at tt, and half or twice the energy fails.
ENERGY_BAND = 0.15


# missing inputs
def test_missing_netlists_are_named(tmp_path, capsys):
    assert kit_bench.main(['--extracted', str(tmp_path), '--out', str(tmp_path / 'kit'), 'sable_inv_x2']) == 1
    message = capsys.readouterr().err
    print(message)
    assert 'missing extracted netlists' in message
    assert str(tmp_path / 'sable_inv_x2.spice') in message
    assert str(tmp_path / 'sky130_fd_sc_hd__inv_2.spice') in message


def test_missing_kit_netlist_alone_is_named(tmp_path):
    shutil.copyfile(STUBS / 'sable_inv_x2.spice', tmp_path / 'sable_inv_x2.spice')
    with pytest.raises(KitBenchError, match=r'netlists: [^,]*sky130_fd_sc_hd__inv_2\.spice \('):
        kit_bench.check_netlists([INVERTERS], tmp_path)


def test_default_pairs_name_every_missing_netlist(capsys):
    assert kit_bench.main(['--extracted', str(STUBS)]) == 1
    message = capsys.readouterr().err
    for name in ('sable_nor2_x1', 'sable_aoi21_x1', 'sky130_fd_sc_hd__nor2_1', 'sky130_fd_sc_hd__a21oi_1'):
        assert f'{name}.spice' in message


def test_unknown_pair_fails(capsys):
    assert kit_bench.main(['--extracted', str(STUBS), 'nokit']) == 1
    assert 'no pair for nokit' in capsys.readouterr().err


def test_kit_area_from_the_library_lef():
    lef = kit_bench.kit_lef()
    assert kit_bench.kit_area('sky130_fd_sc_hd__inv_2', lef) == pytest.approx(1.38 * 2.72)
    assert kit_bench.kit_area('sky130_fd_sc_hd__nand3_1', lef) == pytest.approx(1.84 * 2.72)
    with pytest.raises(KitBenchError, match='no SIZE for MACRO nokit'):
        kit_bench.kit_area('nokit', lef)


def test_pair_with_another_function_than_the_characterised_cell_fails():
    wrong = Pair('sable_nand3_x1', 'nokit', ('A', 'B', 'C'), '!(A|B|C)')
    with pytest.raises(KitBenchError, match='not .* and Y = !\\(A\\|B\\|C\\)'):
        wrong.cells()
    for pair in kit_bench.PAIRS.values():
        cells = pair.cells()
        assert cells['sable'].arcs() == cells['kit'].arcs()


# ngspice output
def test_garbled_leakage_line_fails():
    log = (CASES / 'garbled_leakage.txt').read_text()
    with pytest.raises(KitBenchError, match=r'leakage line 1 of sable cannot be read'):
        kit_bench.log_figures(log, 'leakage', range(2), 4, 'case')
    assert kit_bench.log_figures(log, 'output', [0, 1], 1, 'case')[(1, 'kit')] == [7.91708e-06]


def mended_log():
    """The garbled log with its garbled figure written whole."""
    return (CASES / 'garbled_leakage.txt').read_text().replace('-2.94613E- ', '-2.94613E-12 ')


@pytest.mark.parametrize('old, new, message', [
    ('kit_bench leakage 1 sable', 'kit_bench leakage one sable', 'garbled line'),
    ('kit_bench leakage 1 kit', 'kit_bench leakage 1 kot', 'garbled line'),
    ('kit_bench leakage 1 kit', 'kit_bench leakage 0 kit', 'repeated line'),
    ('kit_bench leakage 1 kit -9.14199E-15 ', 'kit_bench leakage 1 kit ', 'has 3 values, not 4'),
    ('kit_bench leakage 1 kit -9.14199E-15', 'kit_bench leakage 1 kit nan', 'not finite'),
    ('kit_bench leakage 1 kit', 'kit_bench', 'garbled line'),
])
def test_other_garbled_lines_fail(old, new, message):
    log = mended_log().replace(old, new)
    with pytest.raises(KitBenchError, match=message):
        kit_bench.log_figures(log, 'leakage', range(2), 4, 'case')


def test_missing_leakage_line_fails():
    assert kit_bench.log_figures(mended_log(), 'leakage', range(2), 4, 'case')[(1, 'sable')][2] == -2.94613e-12
    lines = mended_log().splitlines()
    log = '\n'.join(line for line in lines if not line.startswith('kit_bench leakage 1 kit'))
    with pytest.raises(KitBenchError, match='no leakage line for 1 of kit'):
        kit_bench.log_figures(log, 'leakage', range(2), 4, 'case')


def test_garbled_log_stops_the_pair(tmp_path, monkeypatch):
    class Finished:
        returncode = 0
        stdout = (CASES / 'garbled_leakage.txt').read_text()
        stderr = ''
    monkeypatch.setattr(run.subprocess, 'run', lambda *args, **kwargs: Finished())
    area = {'sable': 3.7536, 'kit': 3.7536}
    with pytest.raises(KitBenchError, match='sable_inv_x2 beside sky130_fd_sc_hd__inv_2 at tt_025C_1v80: '
                                            'leakage line 1 of sable cannot be read'):
        kit_bench.compare(INVERTERS, TT, STUBS, tmp_path, area)


def test_absent_ngspice_fails(tmp_path, monkeypatch):
    def absent(*args, **kwargs):
        raise FileNotFoundError('ngspice')
    monkeypatch.setattr(run.subprocess, 'run', absent)
    with pytest.raises(KitBenchError, match='ngspice not found'):
        kit_bench.compare(INVERTERS, TT, STUBS, tmp_path, {'sable': 1.0, 'kit': 1.0})


# choices
@pytest.mark.parametrize('sable, kit, places, expected', [
    (100.71, 96.49, 1, 'kit'),
    (96.49, 100.71, 1, 'sable'),
    (100.74, 100.71, 1, None),
    (100.71, 100.74, 1, None),
    (17.5168, 17.5168, 4, None),
    (8.7584, 5.0048, 4, 'kit'),
    (5.0048, 8.7584, 4, 'sable'),
])
def test_lesser_figure_in_both_orders_and_on_a_tie(sable, kit, places, expected):
    assert kit_bench.lesser(sable, kit, places) == expected


def test_verdict_names_the_cell_once_or_at_each_corner():
    results = [{'corner': 'tt_025C_1v80', 'choice': 'sky130_fd_sc_hd__inv_2'},
               {'corner': 'ss_100C_1v60', 'choice': 'sky130_fd_sc_hd__inv_2'}]
    assert kit_bench.verdict(results, lambda result: result['choice']) == 'inv_2'
    results[1]['choice'] = 'sable_inv_x2'
    assert kit_bench.verdict(results, lambda result: result['choice']) == \
        'inv_2 at tt_025C_1v80, sable_inv_x2 at ss_100C_1v60'
    results[0]['choice'] = None
    assert kit_bench.verdict(results, lambda result: result['choice']) == \
        'equal at tt_025C_1v80, sable_inv_x2 at ss_100C_1v60'


@pytest.mark.parametrize('low, high, expected', [(2e-13, 5e-12, 0), (5e-12, 2e-13, 1), (3e-13, 3e-13, 0)])
def test_least_leaking_state_in_both_orders(low, high, expected):
    states = [({'A': 0, 'B': 1}, low), ({'A': 1, 'B': 1}, high)]
    assert kit_bench.least_leaking(states)[0]['A'] == expected
    assert kit_bench.least_leaking(list(reversed(states)))[0]['A'] == expected


# measurement of one pulse
def test_pulse_measured_on_a_synthetic_waveform():
    cell = INVERTERS.cells()['kit']
    times = {'first': 10e-12, 'second': 1010e-12, 'stop': 2010e-12, 'ramp': 100e-12}
    names = kit_bench.columns(cell, 'k', 'A')
    data = {'time': [], **{name: [] for name in names}}

    # Draw an inverter whose output edges start 40 ps after the input's and last 100 ps,
    # 1 uA into the input for each ramp, and 10 uA from VPWR during the output's rise.
    def edge(t, start):
        return min(max((t - start) / 100e-12, 0.0), 1.0)
    for k in range(2011):
        t = k * 1e-12
        up, down = edge(t, 10e-12) - edge(t, 1010e-12), edge(t, 50e-12) - edge(t, 1050e-12)
        ramp_in = 10e-12 <= t < 110e-12 or 1010e-12 <= t < 1110e-12
        sign = -1 if t < 1000e-12 else 1
        data['time'].append(t)
        data[names[0]].append(1.8 * up)
        data[names[1]].append(1.8 * (1 - down))
        data[names[2]].append(-10e-6 if 1050e-12 <= t < 1150e-12 else 0.0)
        for name in names[3:-1]:
            data[name].append(0.0)
        data[names[-1]].append(sign * 1e-6 if ramp_in else 0.0)
    figures = kit_bench.measure_pulse(cell, 'k', 'A', {}, data, times, 1.8, 'case')
    assert figures['fall'] == pytest.approx(40e-12, rel=1e-6)
    assert figures['rise'] == pytest.approx(40e-12, rel=1e-6)
    assert figures['charge_rise'] == pytest.approx(100e-18, rel=0.02)
    assert figures['charge_fall'] == pytest.approx(100e-18, rel=0.02)
    assert figures['energy'] == pytest.approx(1.8 * 10e-6 * 100e-12, rel=0.02)


def test_output_that_has_not_settled_fails():
    cell = INVERTERS.cells()['kit']
    times = {'first': 10e-12, 'second': 1010e-12, 'stop': 2010e-12, 'ramp': 100e-12}
    names = kit_bench.columns(cell, 'k', 'A')
    data = {'time': [k * 1e-12 for k in range(2011)]}
    data[names[0]] = [1.8 if 110e-12 < t < 1010e-12 else 0.0 for t in data['time']]
    data[names[1]] = [1.8 - 1.7 * min(t / 1000e-12, 1.0) for t in data['time']]
    for name in names[2:]:
        data[name] = [0.0] * len(data['time'])
    with pytest.raises(KitBenchError, match='not settled by 1.01e-09'):
        kit_bench.measure_pulse(cell, 'k', 'A', {}, data, times, 1.8, 'case')


# runs of the inverters at tt
@pytest.fixture(scope='module')
def inverters(tmp_path_factory):
    """Both inverters measured at tt, the kit's extracted here and SABLE's from the build."""
    folder = tmp_path_factory.mktemp('kit_bench')
    netlist = EXTRACTED / 'sable_inv_x2.spice'
    assert netlist.is_file(), f'{netlist} is missing: run make first'
    shutil.copyfile(netlist, folder / netlist.name)
    subprocess.run(['signoff', 'extract', str(spice.CONFIG), INVERTERS.kit, '--out', str(folder / 'signoff'),
                    '--to', str(folder)], cwd=ROOT, check=True)
    area = kit_bench.areas(INVERTERS, ROOT / 'lef', kit_bench.kit_lef())
    return kit_bench.compare(INVERTERS, TT, folder, folder / 'run', area)


def liberty_delays(path, cell, slew, load):
    """Each edge's delay in ps of the cell's only arc, looked up at slew in ns and load in pF."""
    library = liberty.read(path)
    found = [group for group in liberty.children(library, 'cell') if group['args'] == [cell]]
    assert found, f'{path} has no cell {cell}'
    output = next(pin for pin in liberty.children(found[0], 'pin') if liberty.children(pin, 'timing'))
    (timing,) = liberty.children(output, 'timing')
    tables = {group['name']: liberty.read_table(group) for group in timing['groups']}
    return {edge: liberty.lookup(tables[f'cell_{edge}'], slew, load) * 1e3 for edge in ('rise', 'fall')}


def compare_delays(measured, expected, band):
    for edge, other in (('rise', 'fall'), ('fall', 'rise')):
        print(f'{edge}: {measured[edge]["ps"]:.2f} ps measured, {expected[edge]:.2f} ps in the Liberty '
              f'({(measured[edge]["ps"] / expected[edge] - 1) * 100:+.1f}%), {expected[other]:.2f} ps for {other}')
        assert abs(measured[edge]['ps'] - expected[edge]) < abs(measured[edge]['ps'] - expected[other])
        assert measured[edge]['ps'] == pytest.approx(expected[edge], rel=band)


@pytest.mark.slow
def test_kit_delay_beside_the_kit_liberty(inverters):
    root = os.environ.get('PDK_ROOT')
    assert root, 'PDK_ROOT is not set'
    expected = liberty_delays(Path(root) / KIT_TYPICAL, INVERTERS.kit, kit_bench.NOMINAL_SLEW, kit_bench.NOMINAL_LOAD)
    compare_delays(inverters['cells']['kit']['delays_ps']['nominal'], expected, KIT_BAND)


@pytest.mark.slow
def test_sable_delay_beside_its_liberty(inverters):
    expected = liberty_delays(SABLE_TYPICAL, INVERTERS.sable, kit_bench.NOMINAL_SLEW, kit_bench.NOMINAL_LOAD)
    compare_delays(inverters['cells']['sable']['delays_ps']['nominal'], expected, SABLE_BAND)


@pytest.mark.slow
@pytest.mark.parametrize('side', ['sable', 'kit'])
def test_energy_beside_the_charge_of_load_and_output(inverters, side):
    figures = inverters['cells'][side]
    load = kit_bench.NOMINAL_LOAD * 1e3 + figures['output_capacitance_ff']
    expected = load * TT['vdd'] ** 2
    print(f'{figures["cell"]}: {figures["energy_fj"]:.2f} fJ a cycle, (10 fF + {figures["output_capacitance_ff"]:.3f} '
          f'fF) x {TT["vdd"]} V squared = {expected:.2f} fJ ({(figures["energy_fj"] / expected - 1) * 100:+.1f}%)')
    assert figures['energy_fj'] == pytest.approx(expected, rel=ENERGY_BAND)


@pytest.mark.slow
def test_table_names_the_faster_inverter(inverters):
    table = kit_bench.render([inverters], 'heading')
    row = next(row for row in table.split('   * - ') if row.startswith('Rise delay at 10 fF'))
    delays = {side: inverters['cells'][side]['delays_ps']['nominal']['rise']['ps'] for side in ('sable', 'kit')}
    print(f'rise at 10 fF: {delays}, row {row.split()}')
    faster = 'inv_2' if delays['kit'] < delays['sable'] else 'sable_inv_x2'
    assert row.split()[-1] == faster
