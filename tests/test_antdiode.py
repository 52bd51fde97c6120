# Antenna diode bench

import math
from pathlib import Path

import pytest

from sable import antdiode_bench, spice
from sable.leakage.drawn import drawn

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / 'tests' / 'cases' / 'antdiode'
EXTRACTED = ROOT / 'build' / 'extracted'
TT = {'name': 'tt_025C_1v80', 'process': 'tt', 'vdd': 1.8, 'temp': 25}


def test_forward_and_reverse_figures_read_in_either_order():
    clean = antdiode_bench.read_log((CASES / 'log_clean.txt').read_text())
    reordered = antdiode_bench.read_log((CASES / 'log_reordered.txt').read_text())
    print(clean)
    assert clean == reordered == {'forward_060': 1e-7, 'forward_070': 2e-6, 'reverse_180': 1.5e-15}


@pytest.mark.parametrize('case, message', [
    ('log_garbled.txt', 'garbled or repeated line'),
    ('log_short.txt', 'no reverse_180 line'),
])
def test_broken_log_fails(case, message):
    with pytest.raises(antdiode_bench.DiodeError, match=message):
        antdiode_bench.read_log((CASES / case).read_text())


@pytest.mark.parametrize('share', [0.099, 0.101])
def test_figure_just_inside_and_past_its_band(share):
    found = {'forward_060': 1e-7, 'forward_070': 2e-6, 'reverse_180': 1.5e-15}
    figures = {**found, 'reverse_180': 1.5e-15 * (1 + share)}
    errors = antdiode_bench.errors(figures, found)
    assert errors['reverse_180'] == pytest.approx(share)
    assert (abs(errors['reverse_180']) <= antdiode_bench.BAND) == (share < antdiode_bench.BAND)


def test_card_without_a_parameter_and_a_missing_netlist_fail(tmp_path):
    with pytest.raises(antdiode_bench.DiodeError, match='no number for js'):
        antdiode_bench.card(CASES / 'card_no_js.spice')
    with pytest.raises(antdiode_bench.DiodeError, match='none.spice is missing'):
        antdiode_bench.write_deck(tmp_path, tmp_path / 'none.spice', [])


def test_reverse_estimate_at_tt_by_hand_from_the_card():
    card = antdiode_bench.kit_card()
    junction = drawn('sable_antdiode').junctions[('n', 'DIODE')]
    # js, jsw, n, eg and xti of the kit's card, tref 30 C, at 25 C: the area's saturation
    # current with n, the perimeter's with the sidewall's coefficient of 1
    t, tnom = 298.15, 303.15
    vt = 8.617333262e-5 * t
    area = 2.75e-15 * math.exp((t / tnom - 1) * 1.05 / (1.2928 * vt) + 2 / 1.2928 * math.log(t / tnom))
    side = 6e-16 * math.exp((t / tnom - 1) * 1.05 / vt + 2 * math.log(t / tnom))
    by_hand = area * 0.42575 + side * 2.61
    found = antdiode_bench.estimates(card, junction.area, junction.field, 25)
    print(f'reverse current at tt: {found["reverse_180"]:.4g} A estimated, {by_hand:.4g} A by hand')
    assert (junction.area, junction.field) == pytest.approx((0.42575, 2.61))
    assert found['reverse_180'] == pytest.approx(by_hand, rel=0.01)


def test_reversed_diode_is_refused_by_the_sign_of_its_forward_current(tmp_path):
    header = spice.header(tmp_path, TT)
    with pytest.raises(antdiode_bench.DiodeError, match='does not conduct from VNB to DIODE'):
        antdiode_bench.measure_leaf(CASES / 'reversed.spice', header, tmp_path, 25)


def test_bench_at_the_default_gmin_leaves_the_band(tmp_path, monkeypatch):
    netlist = EXTRACTED / 'sable_antdiode.spice'
    assert netlist.is_file(), f'{netlist} is missing: run make extract first'
    result = antdiode_bench.measure_leaf(netlist, spice.header(tmp_path / 'bench', TT), tmp_path / 'bench', 25)
    monkeypatch.setattr(antdiode_bench, 'GMIN', 1e-12)
    default = antdiode_bench.measure_leaf(netlist, spice.header(tmp_path / 'default', TT),
                                          tmp_path / 'default', 25)
    print(f'reverse current at tt: {result["figures"]["reverse_180"]:.4g} A at gmin 1e-19, '
          f'{default["figures"]["reverse_180"]:.4g} A at 1e-12, estimate {result["estimates"]["reverse_180"]:.4g} A')
    assert abs(result['errors']['reverse_180']) <= antdiode_bench.BAND
    assert abs(default['errors']['reverse_180']) > antdiode_bench.BAND
