# Strategy rule tests

import dataclasses
from types import MappingProxyType

import pytest

from sable import rules, strategy
from sable.strategy import Strategy, StrategyError


@pytest.fixture(scope="module")
def loaded():
    return rules.load()


def decide(loaded, gate, height, max_fingers=None):
    trial = loaded if max_fingers is None else dataclasses.replace(loaded, max_fingers=max_fingers)
    decision = strategy.strategy_for(gate, loaded.template(height), trial)
    print(f"{gate} at {height} pitches, max_fingers {trial.max_fingers}: {decision.strategy}, {decision.fingers} fingers")
    return decision


def test_finger_at_least_width():
    assert strategy.fingers_for(840, 655, 420) == (2, 420)
    assert strategy.fingers_for(830, 655, 420) is None


def test_finger_width_rounds_up():
    # 835 nm in two fingers is 417.5 nm, which rounds up to a finger of 420 nm.
    assert strategy.fingers_for(835, 655, 420) == (2, 420)


def test_finger_at_row_limit():
    assert strategy.fingers_for(655, 655, 420) == (1, 655)
    assert strategy.fingers_for(660, 655, 420) is None
    assert strategy.fingers_for(1310, 655, 420) == (2, 655)
    assert strategy.fingers_for(1315, 655, 420) == (3, 440)


def test_fewest_fingers_win():
    assert strategy.fingers_for(1975, 655, 420) == (4, 495)
    assert strategy.fingers_for(1975, 660, 420) == (3, 660)


def test_device_widened_to_next_width():
    assert strategy.fit_device(830, 655, 420) == (835, 2, 420)
    assert strategy.fit_device(660, 655, 420) == (835, 2, 420)
    assert strategy.fit_device(655, 655, 420) == (655, 1, 655)


def search_fingers(width_nm, limit_nm, min_width_nm):
    """The finger search that the direct count replaced, one finger a step, as a reference."""
    fingers = 1
    while True:
        width = strategy.finger_width(width_nm, fingers)
        if width < min_width_nm:
            return None
        if width <= limit_nm:
            return fingers, width
        fingers += 1


def search_device(width_nm, limit_nm, min_width_nm):
    width = width_nm
    while (fit := search_fingers(width, limit_nm, min_width_nm)) is None:
        width += strategy.GRID_NM
    return (width,) + fit


def test_direct_count_equals_the_search():
    # every grid width up to 6 um in every row limit from 420 to 1415 nm, and one limit off the grid
    checked = 0
    for limit in (420, 425, 555, 655, 658, 795, 1000, 1415):
        for width in range(420, 6000, 5):
            assert strategy.fingers_for(width, limit, 420) == search_fingers(width, limit, 420), (width, limit)
            assert strategy.fit_device(width, limit, 420) == search_device(width, limit, 420), (width, limit)
            checked += 1
    print(f"{checked} widths and limits agree with the search")


def test_vast_width_is_counted_at_once():
    width = 420 * 10 ** 300
    fingers, finger = strategy.fingers_for(width, 655, 420)
    assert finger <= 655 and fingers == -(-width // 655)
    assert strategy.fit_device(width, 655, 420)[1] == fingers


def test_fitting_refuses_what_does_not_fit(loaded):
    assert strategy.fitting("NAND3_X2", loaded.template(8), loaded).strategy == Strategy.FOLDED
    with pytest.raises(StrategyError, match=r"NAND3_X4 does not fit at 6 pitches \(strategy rule\)"):
        strategy.fitting("NAND3_X4", loaded.template(6), loaded)


def test_row_narrower_than_minimum():
    with pytest.raises(StrategyError, match="holds no finger"):
        strategy.fit_device(420, 415, 420)


def test_widening_recorded(loaded):
    devices = {device.name: device for device in decide(loaded, "AOI21_X1", 8).devices}
    assert devices["nfet_A1"].sized_width_nm == 675
    assert devices["nfet_A1"].width_nm == 835
    assert devices["nfet_A1"].widened
    assert (devices["nfet_A1"].fingers, devices["nfet_A1"].finger_width_nm) == (2, 420)
    assert not devices["nfet_B1"].widened


def test_sized_widths(loaded):
    template = loaded.template(8)
    assert strategy.sized_width("nfet", 1, 1, template, loaded) == 420
    assert strategy.sized_width("nfet", 3, 1, template, loaded) == 990
    assert strategy.sized_width("pfet", 1, 1, template, loaded) == 865
    assert strategy.sized_width("pfet", 2, 1, template, loaded) == 2285
    assert strategy.sized_width("nfet", 3, 2, template, loaded) == 1975
    assert strategy.sized_width("pfet", 1, 4, template, loaded) == 3445


def test_missing_stack_factor_fails(loaded):
    template = dataclasses.replace(loaded.template(8), stack_p=MappingProxyType({2: None, 3: None, 4: None}))
    with pytest.raises(StrategyError, match="no width for a stack of 2 pfets"):
        strategy.strategy_for("NOR2_X1", template, loaded)


def test_unknown_gate_fails(loaded):
    with pytest.raises(StrategyError, match="unknown gate"):
        strategy.strategy_for("NAND3_X3", loaded.template(8), loaded)
    with pytest.raises(StrategyError, match="unknown gate"):
        strategy.strategy_for("XOR2_X1", loaded.template(8), loaded)


def test_inverter_x2_at_default_height(loaded):
    decision = decide(loaded, "INV_X2", 8)
    assert decision.strategy == Strategy.FOLDED
    fingers = {device.kind: (device.fingers, device.finger_width_nm) for device in decision.devices}
    assert fingers == {"nfet": (2, 420), "pfet": (2, 865)}


def test_nand3_x2_folds_at_default_height(loaded):
    decision = decide(loaded, "NAND3_X2", 8)
    assert decision.strategy == Strategy.FOLDED
    assert [stage.name for stage in decision.stages] == ["logic"]
    for device in decision.devices:
        expected = (4, 495) if device.kind == "nfet" else (4, 435)
        assert (device.fingers, device.finger_width_nm) == expected, device.name


def test_nand3_x4_buffered_at_default_height(loaded):
    decision = decide(loaded, "NAND3_X4", 8)
    assert decision.strategy == Strategy.OUTPUT_BUFFER
    stages = [(stage.name, stage.function, stage.drive, stage.fingers) for stage in decision.stages]
    assert stages == [("logic", "NAND3", 1, 2), ("inner", "INV", 1, 1), ("output", "INV", 4, 4)]
    output = {device.kind: (device.fingers, device.finger_width_nm) for device in decision.stages[2].devices}
    assert output == {"nfet": (4, 420), "pfet": (4, 865)}


def test_nand3_x1_rows_equalised(loaded):
    # The pfets need one finger of 0.865 um, but two of 0.435 um match the two nfet fingers.
    decision = decide(loaded, "NAND3_X1", 8)
    assert decision.strategy == Strategy.FOLDED
    for device in decision.devices:
        expected = (2, 495) if device.kind == "nfet" else (2, 435)
        assert (device.fingers, device.finger_width_nm) == expected, device.name
        assert device.width_nm == (990 if device.kind == "nfet" else 865)


def test_equalise_stops_at_minimum_width(loaded):
    # NOR2_X1 keeps one nfet finger of 0.42 um against three pfet fingers.
    fingers = {device.name: device.fingers for device in decide(loaded, "NOR2_X1", 8).devices}
    assert fingers == {"nfet_A": 1, "nfet_B": 1, "pfet_A": 3, "pfet_B": 3}


def test_equalise_just_past_minimum():
    def device(width, fingers):
        return strategy.Device("d", "pfet", "logic", width, width, fingers, width // fingers, False)

    # 835 nm rounds up to two fingers of 420 nm, 830 nm would give two of 415 nm
    at_limit = strategy.equalise([device(835, 1), device(990, 2)], 420)
    past_limit = strategy.equalise([device(830, 1), device(990, 2)], 420)
    assert (at_limit[0].fingers, at_limit[0].finger_width_nm) == (2, 420)
    assert (past_limit[0].fingers, past_limit[0].finger_width_nm) == (1, 830)


def test_equalise_takes_most_in_either_order():
    def device(width, fingers):
        return strategy.Device("d", "nfet", "logic", width, width, fingers, width // fingers, False)

    for order in ([device(1320, 3), device(900, 1)], [device(900, 1), device(1320, 3)]):
        assert sorted(d.fingers for d in strategy.equalise(order, 300)) == [3, 3]


def test_plain_inverter(loaded):
    assert decide(loaded, "INV_X1", 8).strategy == Strategy.PLAIN
    assert decide(loaded, "INV_X1", 7).strategy == Strategy.FOLDED


def test_most_fingers_from_either_row(loaded):
    # NAND3_X2 has more nfet than pfet fingers, and INV_X4 more pfet than nfet fingers.
    nand = decide(loaded, "NAND3_X2", 8)
    inverter = decide(loaded, "INV_X4", 8)
    assert nand.fingers == max(device.fingers for device in nand.devices if device.kind == "nfet") == 4
    assert inverter.fingers == max(device.fingers for device in inverter.devices if device.kind == "pfet") == 4


def test_folded_at_and_past_max_fingers(loaded):
    assert decide(loaded, "NAND3_X2", 8, max_fingers=4).strategy == Strategy.FOLDED
    assert decide(loaded, "NAND3_X2", 8, max_fingers=3).strategy == Strategy.OUTPUT_BUFFER


def test_output_inverter_counts(loaded):
    # The X4 output inverter needs four pfet fingers, so three leave no strategy.
    assert decide(loaded, "NAND3_X4", 8, max_fingers=4).strategy == Strategy.OUTPUT_BUFFER
    assert decide(loaded, "NAND3_X4", 8, max_fingers=3).strategy == Strategy.NO_FIT


def test_single_stage_beats_buffer(loaded):
    assert decide(loaded, "NAND3_X4", 8, max_fingers=7).strategy == Strategy.FOLDED
    assert decide(loaded, "NAND3_X4", 8, max_fingers=6).strategy == Strategy.OUTPUT_BUFFER


def test_does_not_fit(loaded):
    assert decide(loaded, "NAND3_X4", 6).strategy == Strategy.NO_FIT
    assert decide(loaded, "INV_X4", 7).strategy == Strategy.NO_FIT


def test_choose_max_fingers(loaded):
    chosen = strategy.choose_max_fingers(loaded)
    print(f"max_fingers chosen {chosen}, rule file {loaded.max_fingers}")
    assert chosen == loaded.max_fingers == 4


def test_choose_max_fingers_fails_clearly(loaded):
    # Rows of 2 um let NAND3_X2 stay plain, so no max_fingers gives the required outcome.
    edges = dict(loaded.edges[8])
    edges["pdiff_top"] = edges["pdiff_bottom"] + 2000
    edges["ndiff_bottom"] = edges["ndiff_top"] - 2000
    wide = dataclasses.replace(loaded, edges=MappingProxyType({8: MappingProxyType(edges)}))
    with pytest.raises(StrategyError, match="no max_fingers makes NAND3_X2 fold"):
        strategy.choose_max_fingers(wide)


def test_fingers_within_rows(loaded):
    for height in loaded.heights_pitches:
        template = loaded.template(height)
        limits = {"nfet": template.nfet_finger_max, "pfet": template.pfet_finger_max}
        for gate in strategy.GATES:
            decision = strategy.strategy_for(gate, template, loaded)
            print(f"{height} pitches {gate}: {decision.strategy}, {decision.fingers} fingers")
            for device in decision.devices:
                assert 420 <= device.finger_width_nm <= limits[device.kind]
                assert device.drawn_width_nm >= device.width_nm >= device.sized_width_nm
                if decision.strategy != Strategy.NO_FIT:
                    assert device.fingers <= loaded.max_fingers


def test_printed_table(capsys):
    strategy.main()
    printed = capsys.readouterr().out
    assert "max_fingers 4" in printed
    assert "NAND3_X4  output buffer  logic NAND3 X1" in printed
    assert printed.count("pitches: finger limits") == 5
