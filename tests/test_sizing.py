# Sizing study tests

import json

import pytest

from sable import sizing

PN_OUTPUT = """\
Circuit: * sable p/n ratio by fo4 delay
sizing pn 1.9 tphl 6.37356E-11 tplh 9.09508E-11
sizing pn 2 tphl 6.40041E-11 tplh 9.05356E-11
sizing pn 2.1 tphl 6.43182E-11 tplh 9.02482E-11
sizing idsat_nfet 0.000185374 idsat_pfet 5.54418E-05
"""


def ramp(start, stop, count, low, high):
    times = [start + (stop - start) * k / (count - 1) for k in range(count)]
    values = [low + (high - low) * k / (count - 1) for k in range(count)]
    return times, values


# crossing time

def test_crossing_rising_ramp():
    times, values = ramp(0.0, 10e-12, 11, 0.0, 1.8)
    assert sizing.crossing_time(times, values, 0.9, rising=True) == pytest.approx(5e-12)


def test_crossing_falling_between_samples():
    times, values = ramp(0.0, 9e-12, 4, 1.8, 0.0)
    assert sizing.crossing_time(times, values, 1.0, rising=False) == pytest.approx(9e-12 * 0.8 / 1.8)


def test_crossing_skips_wrong_direction():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [1.8, 0.0, 0.0, 1.8, 1.8]
    assert sizing.crossing_time(times, values, 0.9, rising=True) == pytest.approx(2.5)
    assert sizing.crossing_time(times, values, 0.9, rising=False) == pytest.approx(0.5)


def test_crossing_missing_fails():
    times, values = ramp(0.0, 1.0, 5, 0.0, 0.89)
    with pytest.raises(sizing.SizingError, match="never crosses"):
        sizing.crossing_time(times, values, 0.9, rising=True)


def test_crossing_mismatched_lists_fail():
    with pytest.raises(sizing.SizingError, match="matching"):
        sizing.crossing_time([0.0, 1.0, 2.0], [0.0, 1.8], 0.9, rising=True)


# least mean delay

def test_least_mean_both_orders():
    points = [(1.0, 10.0, 30.0), (1.5, 15.0, 20.0), (2.0, 16.0, 20.0), (2.5, 20.0, 21.0)]
    assert sizing.least_mean(points) == 1.5
    assert sizing.least_mean(list(reversed(points))) == 1.5
    swapped = [(1.0, 10.0, 30.0), (1.5, 16.0, 20.0), (2.0, 15.0, 20.0), (2.5, 20.0, 21.0)]
    assert sizing.least_mean(swapped) == 2.0
    assert sizing.least_mean(list(reversed(swapped))) == 2.0


def test_least_mean_next_to_end_passes():
    points = [(1.0, 10.0, 12.0), (1.1, 10.0, 11.9), (1.2, 10.0, 12.0)]
    assert sizing.least_mean(points) == 1.1


def test_least_mean_at_end_fails():
    low_end = [(1.0, 10.0, 11.9), (1.1, 10.0, 12.0), (1.2, 10.0, 12.1)]
    high_end = [(1.0, 10.0, 12.1), (1.1, 10.0, 12.0), (1.2, 10.0, 11.9)]
    for points in (low_end, high_end):
        with pytest.raises(sizing.SizingError, match="end of the sweep"):
            sizing.least_mean(points)


def test_least_mean_empty_fails():
    with pytest.raises(sizing.SizingError):
        sizing.least_mean([])


# stack factor

def geometric(count):
    return [1.1 ** k for k in range(count)]


def test_stack_factor_recovers_hyperbola():
    factors = geometric(15)
    delays = [20.0 + 80.0 / factor for factor in factors]
    assert sizing.stack_factor(factors, delays, 60.0) == pytest.approx(2.0)


def test_stack_factor_on_a_sample():
    assert sizing.stack_factor([1.0, 2.0, 3.0], [90.0, 60.0, 50.0], 60.0) == pytest.approx(2.0)


def test_stack_factor_unreached_is_none():
    factors = geometric(10)
    assert sizing.stack_factor(factors, [120.0 + 10.0 / factor for factor in factors], 90.0) is None


def test_stack_factor_already_fast_fails():
    with pytest.raises(sizing.SizingError, match="already as fast"):
        sizing.stack_factor([1.0, 1.1], [60.0, 55.0], 60.0)


def test_stack_factor_just_slower_at_start():
    assert sizing.stack_factor([1.0, 1.1], [60.001, 55.0], 60.0) == pytest.approx(1.0, abs=1e-3)


def test_stack_factor_unsorted_fails():
    with pytest.raises(sizing.SizingError, match="not increasing"):
        sizing.stack_factor([1.0, 1.2, 1.1], [90.0, 80.0, 70.0], 60.0)


def test_round_step_either_side_of_half():
    assert sizing.round_step(2.374) == 2.35
    assert sizing.round_step(2.376) == 2.4


# ngspice output

def test_parse_pn_output():
    records = sizing.parse_records("pn", PN_OUTPUT, ("pn", "tphl", "tplh"))
    assert [record["pn"] for record in records] == [1.9, 2.0, 2.1]
    currents = sizing.parse_records("pn", PN_OUTPUT, ("idsat_nfet", "idsat_pfet"))
    assert currents[0]["idsat_nfet"] / currents[0]["idsat_pfet"] == pytest.approx(3.344, abs=1e-3)


def test_parse_missing_value_fails():
    text = PN_OUTPUT.replace("tplh 9.05356E-11", "tplh ")
    with pytest.raises(sizing.SizingError, match="garbled"):
        sizing.parse_records("pn", text, ("pn", "tphl", "tplh"))


def test_parse_repeated_key_fails():
    text = PN_OUTPUT.replace("tplh 9.05356E-11", "tphl 9.05356E-11")
    with pytest.raises(sizing.SizingError, match="garbled"):
        sizing.parse_records("pn", text, ("pn", "tphl", "tplh"))


def test_parse_garbled_value_fails():
    text = PN_OUTPUT.replace("9.05356E-11", "9.05356E-1l")
    with pytest.raises(sizing.SizingError, match="not a number"):
        sizing.parse_records("pn", text, ("pn", "tphl", "tplh"))


def test_parse_wrong_key_fails():
    text = PN_OUTPUT.replace("tplh 9.05356E-11", "tpxx 9.05356E-11")
    with pytest.raises(sizing.SizingError, match="expected keys"):
        sizing.parse_records("pn", text, ("pn", "tphl", "tplh"))


def test_parse_negative_value_fails():
    text = PN_OUTPUT.replace("9.05356E-11", "-9.05356E-11")
    with pytest.raises(sizing.SizingError, match="positive"):
        sizing.parse_records("pn", text, ("pn", "tphl", "tplh"))


def test_parse_no_lines_fails():
    with pytest.raises(sizing.SizingError, match="no line"):
        sizing.parse_records("pn", "Circuit: * empty\n", ("pn", "tphl", "tplh"))


def test_check_output_passes_clean_run():
    sizing.check_output("pn", 0, PN_OUTPUT)


def test_check_output_nonzero_exit_fails():
    with pytest.raises(sizing.SizingError, match="exited with 1"):
        sizing.check_output("pn", 1, PN_OUTPUT)


def test_check_output_error_line_fails():
    text = PN_OUTPUT + "Error: measure  tphl  trig(TRIG) : out of interval\n"
    with pytest.raises(sizing.SizingError, match="out of interval"):
        sizing.check_output("pn", 0, text)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(sizing.SizingError, match="ngspice not found"):
        sizing.run_deck(tmp_path, "pn_ratio.sp")


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(sizing.SizingError, match="not found"):
        sizing.write_models(tmp_path)


# recorded figures

def read_result():
    return json.loads(sizing.RESULT_PATH.read_text())


def test_result_names_its_run():
    result = read_result()
    assert next(iter(result)) == "generated_by"
    assert result["generated_by"] == sizing.COMMAND
    assert result["tool"].startswith("ngspice-")
    assert result["date"]


def test_result_figures_on_step():
    result = read_result()
    assert 1.0 < result["pn_ratio"] < 4.0
    assert result["pn_ratio"] == sizing.round_step(result["pn_ratio"])
    for name in ("stack_n", "stack_p"):
        assert set(result[name]) == {"2", "3", "4"}
        found = [value for value in result[name].values() if value is not None]
        assert found == sorted(found)
        assert all(value == sizing.round_step(value) for value in found)


def test_stack_factor_cross_check(tmp_path):
    result = read_result()
    check = sizing.stack_cross_check(tmp_path, result["pn_ratio"], result["stack_n"]["2"])

    # The found factor must match the inverter, and twice it must be clearly faster.
    assert 0.9 < check["ratio"] < 1.1, check
    assert check["ratio_at_double"] < 0.85, check


def test_rebuilt_study_matches_committed():
    # make runs the study again into build/sizing; its figures must agree with the committed ones
    rebuilt_path = sizing.RUN_FOLDER / "sizing.json"
    assert rebuilt_path.is_file(), "run make (or python3 -m sable.sizing build/sizing/sizing.json) first"
    committed = json.loads(sizing.RESULT_PATH.read_text())
    rebuilt = json.loads(rebuilt_path.read_text())
    assert rebuilt["pn_ratio"] == committed["pn_ratio"]
    for table in ("stack_n", "stack_p"):
        for depth, factor in committed[table].items():
            again = rebuilt[table][depth]
            if factor is None:
                assert again is None
            else:
                # one rounding step either way; the 3-pfet curve is nearly flat
                assert abs(again - factor) <= sizing.STEP + 1e-9, f"{table}[{depth}]"
