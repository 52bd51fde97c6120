# Decap bench

import math
from pathlib import Path

import pytest

from sable import decap_bench, spice
from sable.leaves import sable_decap_x4
from sable import rules as rule_file

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / 'tests' / 'cases' / 'decap'
EXTRACTED = ROOT / 'build' / 'extracted'
TT = {'name': 'tt_025C_1v80', 'process': 'tt', 'vdd': 1.8, 'temp': 25}


def step_data(charge, swing=decap_bench.STEP_V, tail=0.0):
    """A step's waveform: the supply gives the charge in a 100 ps pulse after the step."""
    clock = [k * 1e-12 for k in range(3001)]
    start = decap_bench.STEP_AT_S
    current = [-(charge / 100e-12) if start <= t < start + 100e-12 else 0.0 for t in clock]
    current[-1] = -tail
    volts = [1.79 if t < start else 1.79 + swing for t in clock]
    return {'time': clock, 'v(cs)': volts, 'i(vcs)': current}


def test_step_capacitance_by_hand_from_its_charge():
    # 0.4 fC over 20 mV is 20 fF
    assert decap_bench.step_capacitance(step_data(0.4e-15), 1.8) == pytest.approx(20e-15, rel=1e-3)


def test_step_whose_charge_has_the_wrong_sign_fails():
    with pytest.raises(decap_bench.DecapError, match='wrong sign'):
        decap_bench.step_capacitance(step_data(-0.4e-15), 1.8)


def test_unsettled_step_and_a_wrong_swing_fail():
    with pytest.raises(decap_bench.DecapError, match='has not settled'):
        decap_bench.step_capacitance(step_data(0.4e-15, tail=1e-6), 1.8)
    with pytest.raises(decap_bench.DecapError, match='stepped by'):
        decap_bench.step_capacitance(step_data(0.4e-15, swing=0.01), 1.8)


@pytest.mark.parametrize('share', [0.099, 0.101])
def test_transient_just_inside_and_past_its_band(share):
    error = decap_bench.relative(20e-15 * (1 + share), 20e-15)
    assert error == pytest.approx(share)
    assert (abs(error) <= decap_bench.BAND) == (share < decap_bench.BAND)


def test_clean_log_reads_and_a_garbled_one_fails():
    log = (CASES / 'log_clean.txt').read_text()
    assert decap_bench.log_value(log, 'ac') == pytest.approx(1.3e-7)
    assert decap_bench.log_value(log, 'leakage') == pytest.approx(5.2e-17)
    with pytest.raises(decap_bench.DecapError, match='garbled line'):
        decap_bench.log_value((CASES / 'log_garbled.txt').read_text(), 'ac')
    with pytest.raises(decap_bench.DecapError, match='holds 0 ac lines'):
        decap_bench.log_value((CASES / 'log_no_ac.txt').read_text(), 'ac')


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(decap_bench.DecapError, match='none.spice is missing'):
        decap_bench.write_deck(tmp_path, 'sable_decap_x4', tmp_path / 'none.spice', [], 1.8, (1.0, 4.0))


def test_decap_capacitance_by_hand_from_its_step_and_its_gate_area(tmp_path):
    netlist = EXTRACTED / 'sable_decap_x4.spice'
    assert netlist.is_file(), f'{netlist} is missing: run make extract first'
    header = spice.header(tmp_path, TT) + [f'.include {path}' for path in decap_bench.leakage_includes()]
    result = decap_bench.measure_cell('sable_decap_x4', netlist, header, tmp_path, 1.8)

    # the step's charge by hand, a plain trapezoid sum from the step on
    rows = [[float(word) for word in line.split()] for line in (tmp_path / 'step.txt').read_text().splitlines()[1:]]
    charge = sum((b[0] - a[0]) * -(a[2] + b[2]) / 2 for a, b in zip(rows, rows[1:]) if a[0] >= decap_bench.STEP_AT_S)
    by_hand = charge / (rows[-1][1] - rows[0][1])

    # the plates' oxide: 4.1 nm of SiO2 over the drawn gate area
    rules = rule_file.load(None)
    cell = sable_decap_x4.draw(rules, rules.template(rules.default_height_pitches))
    oxide = 3.9 * 8.854e-12 / 4.1e-9 * sable_decap_x4.gate_area_um2(cell) * 1e-12
    print(f'sable_decap_x4 at tt: {result["capacitance_ff"]:.3f} fF from the step, {by_hand * 1e15:.3f} fF by hand '
          f'from its charge, {result["capacitance_ac_ff"]:.3f} fF from the AC run, {oxide * 1e15:.2f} fF of plate oxide')
    assert result['capacitance_ff'] == pytest.approx(by_hand * 1e15, rel=2e-3)
    assert result['capacitance_ff'] == pytest.approx(oxide * 1e15, rel=0.25)
    assert math.isfinite(result['leakage_pw']) and result['leakage_pw'] > 0
