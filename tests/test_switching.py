# Switching energy bench

import math
from pathlib import Path

import pytest

from sable import spice, switching

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / 'tests' / 'cases' / 'switching'
EXTRACTED = ROOT / 'build' / 'extracted'
TT = {'name': 'tt_025C_1v80', 'process': 'tt', 'vdd': 1.8, 'temp': 25}


def test_arcs_of_every_logic_leaf():
    found = {leaf: len(switching.arcs(leaf)) for leaf in switching.LOGIC}
    print(found)
    assert found == {'sable_inv_x2': 1, 'sable_nand3_x1': 3, 'sable_nand3_x2': 3, 'sable_nand3_x4': 3,
                     'sable_nor2_x1': 2, 'sable_aoi21_x1': 5}
    with pytest.raises(switching.SwitchingError, match='no logic leaf'):
        switching.arcs('sable_tiehi')


def test_mean_of_two_unequal_capacitances_in_either_order():
    assert switching.mean_capacitance(2e-15, 4e-15) == pytest.approx(3e-15)
    assert switching.mean_capacitance(4e-15, 2e-15) == pytest.approx(3e-15)
    # 10 fF of load and 3 fF of output at 1.8 V
    assert switching.cv2(10e-15, 4e-15, 2e-15, 1.8) == pytest.approx(13e-15 * 3.24)
    with pytest.raises(switching.SwitchingError, match='must both be positive'):
        switching.mean_capacitance(-1e-15, 4e-15)


@pytest.mark.parametrize('share', [0.099, 0.101])
def test_pair_just_inside_and_past_its_band(share):
    results = {'A_10f': {'error': share}, 'A_fo4': {'error': 0.01}}
    missed = switching.outside(results)
    print(f'{share:.1%}: outside {sorted(missed)}')
    assert (list(missed) == ['A_10f']) == (share > switching.BAND)
    assert switching.judge(results) == (share, 'A_10f')


def test_worst_arc_is_picked_in_either_order():
    first = {'A_10f': {'error': 0.02}, 'B_10f': {'error': -0.07}, 'C_10f': {'error': 0.05}}
    second = dict(reversed(list(first.items())))
    assert switching.judge(first) == switching.judge(second) == (-0.07, 'B_10f')
    assert switching.judge({'a': {'error': -0.05}, 'b': {'error': 0.05}})[1] == 'b'
    assert switching.judge({'b': {'error': 0.05}, 'a': {'error': -0.05}})[1] == 'b'
    with pytest.raises(switching.SwitchingError, match='no point'):
        switching.judge({})


def test_clean_log_gives_the_output_capacitances():
    found = switching.ac_figures((CASES / 'log_clean.txt').read_text(), 1)
    assert found[(0, 0)] == pytest.approx(1.5e-6 / (2 * math.pi * switching.AC_HZ) - switching.AC_LOAD_F)
    assert found[(0, 1)] == pytest.approx(2.0e-6 / (2 * math.pi * switching.AC_HZ) - switching.AC_LOAD_F)


@pytest.mark.parametrize('case, message', [
    ('log_garbled.txt', 'cannot be read'),
    ('log_short.txt', 'no AC line for arc 0/1'),
    ('log_negative.txt', 'not a positive capacitance'),
])
def test_broken_log_fails(case, message):
    with pytest.raises(switching.SwitchingError, match=message):
        switching.ac_figures((CASES / case).read_text(), 1)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(switching.SwitchingError, match='none.spice is missing'):
        switching.write_deck(tmp_path, 'sable_inv_x2', tmp_path / 'none.spice', [], [], 1.8)


def test_edges_of_a_pulse_are_taken_in_their_own_halves():
    # an inverter's pulse: the input rises first, so the output falls in the first half
    times = {'first': 1e-9, 'second': 2e-9, 'stop': 3e-9}
    clock = [k * 1e-11 for k in range(301)]
    output = [1.8 if t < 1.05e-9 or t > 2.05e-9 else 0.0 for t in clock]
    # VPWR gives 10 uA for 1 ns in the second half, and takes back 1 uA for 1 ns in the first
    vpwr = [-1e-5 if 2e-9 <= t < 3e-9 else (1e-6 if 1e-9 <= t < 2e-9 else 0.0) for t in clock]
    data = {'time': clock, 'v(y)': output, 'i(vvpwr)': vpwr, 'i(vvgnd)': [0.0] * len(clock),
            'i(vvpb)': [0.0] * len(clock), 'i(vvnb)': [0.0] * len(clock)}
    found = switching.pulse_energy('sable_inv_x2', 'A', {}, data, times, 1.8, 'case')
    print(found)
    assert found['rise'] == pytest.approx(1.8 * 1e-5 * 1e-9, rel=0.02)
    assert found['fall'] == pytest.approx(-1.8 * 1e-6 * 1e-9, rel=0.02)


def test_inverter_pair_by_hand_from_its_ac_figures(tmp_path):
    netlist = EXTRACTED / 'sable_inv_x2.spice'
    assert netlist.is_file(), f'{netlist} is missing: run make extract first'
    header = spice.header(tmp_path, TT)
    results = switching.measure_leaf('sable_inv_x2', netlist, header, tmp_path, 1.8, {'A': 3.4e-15})
    log = (tmp_path / 'ngspice.log').read_text()
    susceptances = [float(line.split()[4]) for line in log.splitlines() if line.startswith('switching ac')]
    # C·V² by hand: the load and the mean of the two AC capacitances, each its susceptance over 2 pi f
    output = sum(value / (2 * math.pi * 1e8) for value in susceptances) / 2
    by_hand = (10e-15 + output) * 1.8 ** 2
    result = results['A_10f']
    print(f'sable_inv_x2 at 10 fF: rise {result["rise_j"] * 1e15:.2f} fJ, fall {result["fall_j"] * 1e15:.2f} fJ, '
          f'C·V² by hand {by_hand * 1e15:.2f} fJ')
    assert result['cv2_j'] == pytest.approx(by_hand, rel=1e-3)
    assert result['pair_j'] == pytest.approx(by_hand, rel=0.1)
    # the rising output edge draws the charge; the falling one gives some back to VPWR
    assert result['rise_j'] > 0.9 * by_hand and result['fall_j'] < 0
