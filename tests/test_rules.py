# Rule file tests

import dataclasses
import json
import sys
from pathlib import Path

import pytest

from sable import rules
from sable.rules import RuleError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "rules"
SIZING_JSON = ROOT / "benches" / "sizing" / "sizing.json"

UNITHD_EDGES_NM = {
    "ndiff_bottom": 235,
    "ndiff_top": 890,
    "pdiff_bottom": 1485,
    "pdiff_top": 2485,
    "nwell_bottom": 1305,
    "nwell_top": 2910,
    "nsdm_bottom": -190,
    "nsdm_top": 1015,
    "psdm_bottom": 1355,
    "psdm_top": 2910,
    "hvtp_bottom": 1250,
    "hvtp_top": 2720,
    "npc_bottom": 975,
    "npc_top": 1345,
}


@pytest.fixture(scope="module")
def loaded():
    return rules.load()


def test_default_file_loads(loaded):
    print(f"loaded {loaded.path}")
    assert loaded.path == ROOT / "rules" / "sky130_slice.toml"
    assert (loaded.pitch_nm, loaded.column_nm, loaded.met2_offset_nm) == (340, 460, 230)
    assert (loaded.rail_nm, loaded.grid_nm, loaded.min_width_nm) == (480, 5, 420)
    assert loaded.latchup_nm == 15000
    assert not hasattr(loaded, "gate_length_nm")
    assert loaded.default_height_pitches == 8
    assert loaded.heights_pitches == (6, 7, 8, 9, 10)


def test_default_height_is_unithd(loaded):
    template = loaded.template(8)
    print(f"8 pitches: {template}")
    assert template.height_nm == 2720
    for edge, value in UNITHD_EDGES_NM.items():
        assert getattr(template, edge) == value, edge
    assert (template.nfet_finger_max, template.pfet_finger_max) == (655, 1000)


def test_rows_at_other_heights(loaded):
    rows = {
        height: (loaded.template(height).nfet_finger_max, loaded.template(height).pfet_finger_max)
        for height in loaded.heights_pitches
    }
    print(f"finger limits: {rows}")
    assert rows == {6: (420, 555), 7: (520, 795), 8: (655, 1000), 9: (785, 1210), 10: (920, 1415)}


def test_template_keeps_gap_and_margins(loaded):
    for height in loaded.heights_pitches:
        template = loaded.template(height)
        assert template.ndiff_bottom == 235
        assert template.height_nm - template.pdiff_top == 235
        assert template.pdiff_bottom - template.ndiff_top == 595
        assert template.nwell_top == template.psdm_top == template.height_nm + 190


def test_row_floor_takes_remainder():
    # The nfet share at 6 pitches is 385 nm, so the nfet row is raised to 420 nm.
    edges = rules.height_edges(6, 340, 420)
    assert edges["ndiff_top"] - edges["ndiff_bottom"] == 420
    assert edges["pdiff_top"] - edges["pdiff_bottom"] == 555

    # A floor above the pfet share lowers the nfet row instead.
    edges = rules.height_edges(6, 340, 500)
    assert edges["ndiff_top"] - edges["ndiff_bottom"] == 475
    assert edges["pdiff_top"] - edges["pdiff_bottom"] == 500


def test_file_holds_generated_tables():
    text = (ROOT / "rules" / "sky130_slice.toml").read_text()
    assert rules.height_tables_toml() in text


@pytest.mark.parametrize("height", [5, 11])
def test_template_outside_heights(loaded, height):
    with pytest.raises(RuleError, match=f"no slice template at {height} pitches"):
        loaded.template(height)


def test_tap_spacing(loaded):
    print(f"tap spacing {loaded.tap_spacing_nm} nm")
    assert loaded.tap_spacing_columns == 65
    assert loaded.tap_spacing_nm == 65 * 460


def test_sizing_equals_study(loaded):
    if not SIZING_JSON.exists():
        pytest.fail(f"{SIZING_JSON} is missing, so the sizing cannot be compared")
    study = json.loads(SIZING_JSON.read_text())
    print(f"sizing study: {study}")
    assert loaded.sizing.pn_ratio == study["pn_ratio"]
    for name in ("stack_n", "stack_p"):
        assert dict(getattr(loaded.sizing, name)) == {int(depth): value for depth, value in study[name].items()}


def test_template_carries_sizing(loaded):
    template = loaded.template(7)
    assert template.pn_ratio == loaded.sizing.pn_ratio
    assert template.stack_n == loaded.sizing.stack_n
    assert template.stack_p == loaded.sizing.stack_p


def test_rules_are_frozen(loaded):
    with pytest.raises(dataclasses.FrozenInstanceError):
        loaded.max_fingers = 9
    with pytest.raises(TypeError):
        loaded.sizing.stack_n[2] = 1.0


BAD_FILES = [
    ("garbled.toml", "not valid TOML"),
    ("missing_key.toml", "missing key rail_um"),
    ("missing_height_table.toml", r"missing key \[height.9\]"),
    ("missing_edge.toml", "missing key height.7.npc_top"),
    ("missing_stack.toml", "missing key sizing.stack_p.4"),
    ("unknown_key.toml", "unknown key row_um"),
    ("unknown_edge.toml", "unknown key height.8.diff_top"),
    ("height_5.toml", "height of 5 pitches is outside 6 to 10"),
    ("height_11.toml", "height of 11 pitches is outside 6 to 10"),
    ("default_height_11.toml", "height of 11 pitches is outside 6 to 10"),
    ("unlisted_height.toml", r"\[height.10\] is not listed"),
    ("off_grid.toml", "column_um = 0.462 um is off the 5 nm grid"),
    ("off_grid_edge.toml", "height.6.pdiff_top = 1.807 um is off the 5 nm grid"),
    ("fine_grid.toml", "grid_um must be the kit's"),
    ("broken_height.toml", "height.9.npc_top is 1.48 um, but the template rule gives 1.475 um"),
    ("moved_row.toml", "height.10.ndiff_top is 1.16 um, but the template rule gives 1.155 um"),
    ("number_spacing.toml", "tap_spacing_um must be \"derived\""),
    ("text_length.toml", "rail_um must be a length in um"),
    ("negative_ratio.toml", "sizing.pn_ratio must be a positive number"),
    ("infinite_ratio.toml", "sizing.pn_ratio must be a positive number, not inf"),
    ("huge_ratio.toml", "sizing.pn_ratio must be a positive number, not 1000"),
    ("listed_sizing.toml", "sizing must be a table"),
    ("listed_height.toml", r"\[height.8\] must be a table"),
    ("text_stack.toml", "sizing.stack_n.3 must be a positive number, not '2.35'"),
    ("table_stack.toml", "sizing.stack_p.3 must be a positive number, not {'factor': 8.4}"),
    ("not_utf8.toml", "not valid TOML .*can't decode byte 0xff"),
    ("long_integer.toml", "not valid TOML .*4300 digits"),
    ("superscript_height.toml", r"\[height.²\] is not a whole number of pitches"),
    ("gate_length.toml", "unknown key gate_length_um"),
    # finite but vast sizing factors, and factors just past what four fingers can draw
    ("vast_pn_ratio.toml", r"sizing.pn_ratio = 1e\+300 asks more than the 5.66 um"),
    ("vast_stack_n2.toml", r"sizing.stack_n.2 = 1e\+300 asks more than the 3.68 um"),
    ("vast_stack_n3.toml", r"sizing.stack_n.3 = 1e\+300 asks more than the 3.68 um"),
    ("vast_stack_n4.toml", r"sizing.stack_n.4 = 1e\+300 asks more than the 3.68 um"),
    ("vast_stack_p2.toml", r"sizing.stack_p.2 = 1e\+300 asks more than the 5.66 um"),
    ("vast_stack_p3.toml", r"sizing.stack_p.3 = 1e\+300 asks more than the 5.66 um"),
    ("vast_stack_p4.toml", r"sizing.stack_p.4 = 1e\+300 asks more than the 5.66 um"),
    ("pn_ratio_past_bound.toml", "sizing.pn_ratio = 13.477 asks more than the 5.66 um that max_fingers = 4"),
    ("stack_n3_past_bound.toml", "sizing.stack_n.3 = 8.762 asks more than the 3.68 um"),
    ("stack_p2_past_bound.toml", "sizing.stack_p.2 = 13.477 asks more than the 5.66 um"),
    ("max_fingers_past_bound.toml", "max_fingers = 70 is more than the 69 contacted poly pitches"),
    # lengths past the slice that they describe
    ("rail_100.toml", "rail_um = 100.0 um is wider than the 0.595 um space between the diffusion rows"),
    ("rail_past_gap.toml", "rail_um = 0.6 um is wider than the 0.595 um space between the diffusion rows"),
    ("rail_past_least.toml", r"rail_um = 0.22 um is narrower than the 0.23 um .* \(m1.4\)"),
    ("rail_off_centre_grid.toml", "rail_um = 0.485 um puts the rail's edges off the grid"),
    ("column_past_pitch.toml", "column_um = 0.425 um is narrower than one contacted poly pitch of 0.43 um"),
    ("met2_offset_right.toml", "met2_offset_um = 0.235 um is not half of column_um"),
    ("met2_offset_left.toml", "met2_offset_um = 0.225 um is not half of column_um"),
    ("min_width_past_least.toml", "min_width_um = 0.415 um is below the least device width of 0.42 um"),
    ("min_width_past_rows.toml", "at 6 pitches of 0.34 um the template rule leaves a 0.485 um nfet row, "
                                 "narrower than min_width_um = 0.49 um"),
    ("pitch_past_rows.toml", "at 6 pitches of 0.315 um the template rule leaves a 0.405 um nfet row"),
    ("min_width_past_tap.toml", "at 6 pitches the tap slice's n-tap strip is 0.405 um .* shorter than the 0.41 um"),
    ("pitch_past_tap.toml", "at 6 pitches the tap slice's n-tap strip is 0.38 um .* shorter than the 0.41 um"),
    ("edge_past_slice.toml", "height.6.pdiff_top = 2.045 um lies outside the 2.04 um slice"),
    ("tap_contact_past.toml", r"tap_contact_um = 0.175 um is not the 0.17 um licon cut \(licon.1\)"),
    ("tap_contact_short.toml", r"tap_contact_um = 0.165 um is not the 0.17 um licon cut \(licon.1\)"),
]

# Each at the limit that its past case above breaks; the default file sits at the least width and tap contact.
AT_LIMIT_FILES = [
    "pn_ratio_at_bound.toml",
    "stack_n3_at_bound.toml",
    "stack_p2_at_bound.toml",
    "max_fingers_at_bound.toml",
    "rail_at_gap.toml",
    "rail_at_least.toml",
    "column_at_pitch.toml",
    "min_width_at_tap.toml",
    "pitch_at_tap.toml",
]


@pytest.mark.parametrize("name, message", BAD_FILES)
def test_bad_file_fails(name, message):
    print(f"loading {name}")
    with pytest.raises(RuleError, match=message):
        rules.load(CASES / name)


def test_missing_file_fails(tmp_path):
    with pytest.raises(RuleError, match="rule file not found"):
        rules.load(tmp_path / "nothing.toml")


def test_folder_as_rule_file_fails(tmp_path):
    with pytest.raises(RuleError, match="rule file cannot be read"):
        rules.load(tmp_path)


def test_factor_at_the_float_limit():
    # the largest float passes, and the next whole number past it fails
    largest = sys.float_info.max
    print(f"largest factor {largest}")
    assert rules.to_factor(CASES, "sizing.pn_ratio", largest) == largest
    with pytest.raises(RuleError, match="sizing.pn_ratio must be a positive number"):
        rules.to_factor(CASES, "sizing.pn_ratio", int(largest) + 1)
    with pytest.raises(RuleError, match="sizing.pn_ratio must be a positive number"):
        rules.to_factor(CASES, "sizing.pn_ratio", float("inf"))


@pytest.mark.parametrize("name", AT_LIMIT_FILES)
def test_file_at_a_limit_loads(name):
    loaded = rules.load(CASES / name)
    print(f"loaded {name}: max_fingers {loaded.max_fingers}, rail {loaded.rail_nm} nm, "
          f"column {loaded.column_nm} nm, tap spacing {loaded.tap_spacing_columns} columns")


def test_default_file_sits_at_the_kit_limits(loaded):
    assert loaded.min_width_nm == rules.LEAST_DEVICE_WIDTH_NM == 420
    assert loaded.tap_contact_nm == rules.LICON_NM == 170
    assert rules.CONTACTED_POLY_PITCH_NM == 430 and rules.LEAST_RAIL_NM == 230


def test_edge_on_the_slice_top_passes_the_slice_check():
    # The edge check passes it, and the template rule then refuses it.
    with pytest.raises(RuleError, match="height.6.pdiff_top is 2.04 um, but the template rule gives 1.805 um"):
        rules.load(CASES / "edge_at_slice.toml")


def test_rows_at_and_past_the_least_width():
    # The tap slice binds before the row check in a whole file, so the check is tested on its own.
    edges = rules.height_edges(6, 340, 420)
    edges["ndiff_top"] = edges["ndiff_bottom"] + 420
    rules.check_rows(CASES, 6, edges, 340, 420)
    edges["ndiff_top"] -= 5
    with pytest.raises(RuleError, match="leaves a 0.415 um nfet row, narrower than min_width_um = 0.42 um"):
        rules.check_rows(CASES, 6, edges, 340, 420)
    edges = rules.height_edges(6, 340, 420)
    edges["pdiff_bottom"] = edges["pdiff_top"] - 415
    with pytest.raises(RuleError, match="leaves a 0.415 um pfet row"):
        rules.check_rows(CASES, 6, edges, 340, 420)


def test_factor_bound_takes_the_widest_row_in_either_order(loaded):
    # The bound follows the widest row whichever template comes first.
    templates = [loaded.template(height) for height in loaded.heights_pitches]
    sizing = rules.Sizing(pn_ratio=13.476, stack_n=loaded.sizing.stack_n, stack_p=loaded.sizing.stack_p)
    for order in (templates, templates[::-1]):
        rules.check_sizing(CASES, sizing, order, 4, 420)
        with pytest.raises(RuleError, match="5.66 um"):
            rules.check_sizing(CASES, dataclasses.replace(sizing, pn_ratio=13.477), order, 4, 420)
