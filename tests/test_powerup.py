# Power-up bench

from pathlib import Path

import pytest

from sable import powerup, rules as rule_file
from sable.leaves import sable_decap_x4

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / 'tests' / 'cases' / 'powerup'
EXTRACTED = ROOT / 'build' / 'extracted'
TT = {'name': 'tt_025C_1v80', 'process': 'tt', 'vdd': 1.8, 'temp': 25}


def edge(cross):
    """A tie output that rises through 90% of 1.8 V at the given time, on a 1 ns grid."""
    times = [k * 1e-9 for k in range(3001)]
    return times, [1.8 if t >= cross else 1.0 for t in times]


@pytest.mark.parametrize('offset', [-1e-9, 1e-9])
def test_output_one_ns_either_side_of_its_deadline(offset):
    t90 = 1e-6
    times, values = edge(t90 + powerup.DEADLINE + offset)
    settled = powerup.settle_time(times, values, 0.9 * 1.8, True, t90)
    print(f'crossing {offset * 1e9:+.0f} ns from the deadline: settles {settled * 1e6:.4f} us after VPWR reached 90%')
    assert (settled <= powerup.DEADLINE) == (offset < 0)


def test_output_that_never_settles_takes_forever():
    times, values = edge(10.0)
    assert powerup.settle_time(times, values, 0.9 * 1.8, True, 0.0) == float('inf')
    assert powerup.print_lines({'hi_settle_10u_us': float('inf')}) == ['hi_settle_10u_us = 1000']


def test_later_of_two_settling_times_in_either_order():
    assert powerup.later(2e-9, 9e-9) == powerup.later(9e-9, 2e-9) == 9e-9


@pytest.mark.parametrize('share', [0.099, 0.101])
def test_capacitance_just_inside_and_past_its_band(share):
    error = powerup.relative(20e-15 * (1 - share), 20e-15)
    assert error == pytest.approx(-share)
    assert (abs(error) <= powerup.BAND) == (share < powerup.BAND)


def test_ramp_that_never_reaches_90_percent_fails():
    times = [k * 1e-9 for k in range(100)]
    with pytest.raises(powerup.PowerupError, match='never reaches 90%'):
        powerup.supply_t90(times, [0.8 * 1.8 * k / 99 for k in range(100)], 1.8)


def test_garbled_log_and_missing_netlist_fail(tmp_path):
    with pytest.raises(powerup.PowerupError, match='garbled line'):
        powerup.read_log((CASES / 'log_garbled.txt').read_text())
    with pytest.raises(powerup.PowerupError, match='none.spice is missing'):
        powerup.own_run(TT, [tmp_path / 'none.spice'], tmp_path)


def test_committed_deck_is_the_generated_one():
    assert powerup.DECK.read_text() == powerup.deck(), 'benches/powerup/powerup.sp is stale: run python3 -m sable.powerup deck'


@pytest.fixture(scope='module')
def load():
    _, count, gates = powerup.tie_load()
    assert count == sum(len(pins) for _, pins in gates) == 19
    return gates


def test_ties_and_decap_settle_at_tt(tmp_path, load):
    found = powerup.own_run(TT, powerup.netlists(EXTRACTED, load), tmp_path)
    print(found)
    for ramp in powerup.RAMPS:
        assert found[f'ties_settle_{ramp}_us'] <= 1
        assert abs(found[f'decap_error_{ramp}']) <= powerup.BAND
    assert found['settled_error_outputs'] <= powerup.SETTLED_SHARE

    # the settled capacitance by hand: the plates' 4.1 nm of oxide over the drawn gate area
    rules = rule_file.load(None)
    cell = sable_decap_x4.draw(rules, rules.template(rules.default_height_pitches))
    oxide = 3.9 * 8.854e-12 / 4.1e-9 * sable_decap_x4.gate_area_um2(cell) * 1e-12 * 1e15
    print(f'settled decap {found["decap_settled_ff"]:.2f} fF, plate oxide by hand {oxide:.2f} fF')
    assert found['decap_settled_ff'] == pytest.approx(oxide, rel=0.25)


def test_cross_coupled_pair_fails_its_row(tmp_path, load):
    netlists = [path for path in powerup.netlists(EXTRACTED, load) if path.name != 'sable_decap_x4.spice']
    found = powerup.own_run(TT, netlists + [CASES / 'pair_decap.spice'], tmp_path)
    print(f'cross-coupled pair: decap {found["decap_error_100n"]:+.1%} at 100 ns, {found["decap_error_10u"]:+.1%} at 10 us')
    assert any(abs(found[f'decap_error_{ramp}']) > powerup.BAND for ramp in powerup.RAMPS)
