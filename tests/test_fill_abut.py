# Fill abutment array

from pathlib import Path

import pytest

from sable import macro, rules as rule_file

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / 'tests' / 'cases' / 'macro'


@pytest.fixture(scope='module')
def rules():
    return rule_file.load(None)


def planned(path, rules):
    description = macro.load(path)
    template = rules.template(rules.default_height_pitches)
    leaves = macro.draw_leaves(sorted(set(description.leaves) | set(macro.FILLS)), rules, template)
    return macro.plan(description, rules, leaves)


def test_array_holds_every_pair_of_a_fill_and_another_leaf(rules):
    rows = planned(ROOT / 'macros' / 'sable_fill_abut.toml', rules)
    missing = macro.missing_fill_pairs(rows)
    print(f'sable_fill_abut: {len(rows)} rows of {len(rows[0])} slices, pairs missing: {missing or "none"}')
    assert missing == []


def test_array_that_leaves_a_leaf_out_fails(rules):
    rows = planned(CASES / 'fill_abut_missing.toml', rules)
    missing = macro.missing_fill_pairs(rows)
    print(f'fill_abut_missing: {missing}')
    assert ('sable_fill4', 'sable_antdiode', 'R0') in missing and ('sable_antdiode', 'sable_fill4', 'MX') in missing
    assert all('sable_fill4' in pair for pair in missing)
