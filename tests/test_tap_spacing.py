# Tap spacing tests

import dataclasses
import re
from decimal import Decimal
from pathlib import Path

import pytest
from magic_drc import magic_drc

from sable import mag, rules as rule_file
from sable.geometry import Box, Cell, Instance, Rect, Transform, compose
from sable.leaves import sable_inv_x2, sable_tap
from sable.rules import RuleError, TapContact
from sable.template import slice_cell

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / 'tests' / 'cases' / 'rules'
HEIGHTS = [6, 7, 8, 9, 10]
ROWS = [1, 2, 12, 64, 65, 66, 129, 130, 131, 132, 1000]
LU_RULE = re.compile(r'\((LU\.\d)\)')


def templates(rules):
    return [rules.template(height) for height in rules.heights_pitches]


def drawn_contacts(rules, height):
    """Boxes of the p-tap and n-tap contacts that sable_tap draws."""
    cell = sable_tap.draw(rules, rules.template(height))
    boxes = {}
    for rect in cell.rects:
        if rect.layer in ('psubdiffcont', 'nsubdiffcont'):
            boxes.setdefault(rect.layer, []).append(rect.box)
    return boxes


def greedy_tap_count(row, spacing):
    """Fewest taps, counted by pushing each tap as far right as the rules let it go."""
    first = (spacing - 1) // 2
    count, tap = 1, first
    while row - tap - 1 > first:
        tap += spacing
        count += 1
    return count


def unreached(row, taps, contact, grow, column):
    """Parts of a row, in nm, that may hold diffusion and lie beyond every tap contact's reach."""
    # Count every place outside the tap slices, up to the row's ends, as possible diffusion.
    free = [(0, row * column)]
    for tap in taps:
        free = [piece for start, end in free
                for piece in ((start, min(end, tap * column)), (max(start, (tap + 1) * column), end))
                if piece[0] < piece[1]]

    # remove what each contact reaches in x
    for tap in taps:
        low = tap * column + contact.x1 - grow
        high = tap * column + contact.x2 + grow
        free = [piece for start, end in free
                for piece in ((start, min(end, low)), (max(start, high), end))
                if piece[0] < piece[1]]
    return free


@pytest.mark.parametrize('height', HEIGHTS)
def test_contacts_are_where_the_slice_draws_them(rules, height):
    ptap, ntap = rule_file.tap_contacts(rules.template(height), rules.column_nm, rules.tap_contact_nm)
    drawn = drawn_contacts(rules, height)
    print(f'{height} pitches: derivation {ptap} {ntap}, drawn {drawn}')
    assert drawn == {
        'psubdiffcont': [Box(ptap.x1, ptap.y1, ptap.x2, ptap.y2)],
        'nsubdiffcont': [Box(ntap.x1, ntap.y1, ntap.x2, ntap.y2)],
    }


def test_default_spacing(rules):
    print(f'tap spacing {rules.tap_spacing_columns} columns, {rules.tap_spacing_nm} nm')
    assert rules.tap_spacing_columns == 65
    assert rules.tap_spacing_nm == 65 * 460


@pytest.mark.parametrize('height', HEIGHTS)
def test_both_taps_give_the_spacing(rules, height):
    grow = rule_file.latchup_grow_nm(rules.latchup_nm, rules.tap_contact_nm)
    assert grow == 14915
    for contact in rule_file.tap_contacts(rules.template(height), rules.column_nm, rules.tap_contact_nm):
        columns = rule_file.contact_spacing_columns(contact, grow, rules.column_nm)
        print(f'{height} pitches, {contact.name}: {columns} columns, farthest diffusion '
              f'{contact.farthest_y_nm()} nm in y, {contact.farthest_y_nm(mirrored=True)} nm in the mirrored row')
        assert columns == 65
        assert contact.farthest_y_nm(mirrored=True) < grow


def test_spacing_at_and_past_limit(rules):
    # A latch-up distance of 14.95 um reaches exactly halfway between taps 65 columns apart.
    assert rule_file.derive_tap_spacing(460, 14950, 170, templates(rules)) == 65 * 460
    assert rule_file.derive_tap_spacing(460, 14945, 170, templates(rules)) == 64 * 460


def test_changed_latchup_changes_spacing():
    changed = rule_file.load(CASES / 'latchup_14_9.toml')
    print(f'latch-up 14.9 um: {changed.tap_spacing_columns} columns')
    assert changed.tap_spacing_columns == 64
    assert changed.tap_spacing_nm == 64 * 460


def test_changed_contact_changes_spacing(rules):
    ptap, _ = rule_file.tap_contacts(rules.template(8), rules.column_nm, rules.tap_contact_nm)

    # A wider cut in the rule shrinks Magic's grow around the drawn contact.
    grow = rule_file.latchup_grow_nm(15000, 370)
    assert rule_file.contact_spacing_columns(ptap, grow, 460) == 64

    # A contact area three cuts wide reaches 0.68 um farther.
    wide = dataclasses.replace(ptap, x2=ptap.x1 + 850)
    assert rule_file.contact_spacing_columns(wide, Decimal(14915), 460) == 66

    # A single cut of another size, centred on the column, cancels out.
    assert rule_file.derive_tap_spacing(460, 15000, 190, templates(rules)) == 65 * 460


def test_y_distance_within_grow_keeps_spacing():
    # Magic's grow is square, so diffusion as far away in y as the grow still counts as reached.
    contact = TapContact('p-tap', 'LU.2', 145, 0, 315, 170, 0, -14915, 14915 + 170)
    assert rule_file.contact_spacing_columns(contact, Decimal(14915), 460) == 65


def test_y_distance_past_grow_fails():
    contact = TapContact('p-tap', 'LU.2', 145, 0, 315, 170, 0, -14920, 170)
    with pytest.raises(RuleError, match='cannot reach diffusion 14.92 um from it in y'):
        rule_file.contact_spacing_columns(contact, Decimal(14915), 460)


def test_no_template_fails():
    with pytest.raises(RuleError, match='no slice template'):
        rule_file.derive_tap_spacing(460, 15000, 170, [])


BAD_FILES = [
    ('missing_latchup.toml', 'missing key latchup_um'),
    ('missing_tap_contact.toml', 'missing key tap_contact_um'),
    ('text_latchup.toml', 'latchup_um must be a length in um'),
    ('no_reach_latchup.toml', 'no tap spacing of whole 0.46 um columns'),
    ('short_latchup.toml', 'p-tap contact cannot reach diffusion 0.145 um from it in y'),
    # The loader now refuses any contact but a licon cut before it tries to centre one.
    ('off_centre_contact.toml', 'tap_contact_um = 0.175 um is not the 0.17 um licon cut'),
]


def test_contact_that_cannot_be_centred_fails(rules):
    with pytest.raises(RuleError, match='tap contact of 0.175 um cannot be centred'):
        rule_file.tap_contacts(rules.template(8), rules.column_nm, 175)


@pytest.mark.parametrize('name, message', BAD_FILES)
def test_bad_file_fails(name, message):
    print(f'loading {name}')
    with pytest.raises(RuleError, match=message):
        rule_file.load(CASES / name)


@pytest.mark.parametrize('row', ROWS)
def test_taps_of_a_row(rules, row):
    spacing = rules.tap_spacing_columns
    column = rules.column_nm
    taps = rule_file.tap_columns(row, spacing)
    print(f'row of {row} columns: taps in columns {taps}')
    assert len(taps) == greedy_tap_count(row, spacing)

    # keep the end taps within half the spacing of the row ends
    assert (2 * taps[0] + 1) * column <= rules.tap_spacing_nm
    assert (2 * (row - taps[-1]) - 1) * column <= rules.tap_spacing_nm

    # keep neighbouring taps within the spacing
    assert all(0 < right - left <= spacing for left, right in zip(taps, taps[1:]))

    # check the reach of the drawn contact over the whole row
    ptap, ntap = rule_file.tap_contacts(rules.template(8), column, rules.tap_contact_nm)
    grow = rule_file.latchup_grow_nm(rules.latchup_nm, rules.tap_contact_nm)
    for contact in (ptap, ntap):
        assert unreached(row, taps, contact, grow, column) == []


def test_rows_one_column_shorter_and_longer(rules):
    spacing = rules.tap_spacing_columns
    shorter = rule_file.tap_columns(spacing - 1, spacing)
    longer = rule_file.tap_columns(spacing + 1, spacing)
    print(f'{spacing - 1} columns: {shorter}, {spacing + 1} columns: {longer}')
    assert shorter == [32]
    assert longer == [16, 49]


def test_one_tap_in_a_longer_row_leaves_diffusion_unreached(rules):
    # The longer row needs two taps, and its one tap cannot reach its far end.
    spacing = rules.tap_spacing_columns
    ptap, _ = rule_file.tap_contacts(rules.template(8), rules.column_nm, rules.tap_contact_nm)
    grow = rule_file.latchup_grow_nm(rules.latchup_nm, rules.tap_contact_nm)
    assert unreached(spacing, [32], ptap, grow, 460) == []
    assert unreached(spacing + 1, [32], ptap, grow, 460) == [(29950, 30360)]


def test_taps_one_column_too_far_apart_leave_diffusion_unreached(rules):
    ptap, _ = rule_file.tap_contacts(rules.template(8), rules.column_nm, rules.tap_contact_nm)
    grow = rule_file.latchup_grow_nm(rules.latchup_nm, rules.tap_contact_nm)
    spacing = rules.tap_spacing_columns
    assert unreached(spacing + 1, [0, spacing], ptap, grow, 460) == []
    assert unreached(spacing + 2, [0, spacing + 1], ptap, grow, 460) == [(15230, 15590)]


@pytest.mark.parametrize('spacing', [1, 2, 3, 4, 64, 65, 66])
def test_placement_of_every_row_length(spacing):
    for row in range(1, 700):
        taps = rule_file.tap_columns(row, spacing)
        assert len(taps) == greedy_tap_count(row, spacing), row
        assert 0 <= taps[0] and taps[-1] < row, row
        assert 2 * taps[0] + 1 <= spacing, row
        assert 2 * (row - taps[-1]) - 1 <= spacing, row
        assert all(0 < right - left <= spacing for left, right in zip(taps, taps[1:])), row
    print(f'spacing {spacing}: rows of 1 to 699 columns placed')


@pytest.mark.parametrize('row, spacing', [(0, 65), (-3, 65), (10, 0), (10, 2.5), (True, 65), ('10', 65)])
def test_bad_row_fails(row, spacing):
    with pytest.raises(ValueError, match='must be a whole number of columns'):
        rule_file.tap_columns(row, spacing)


def fill(row_cells, start, end, inverter, to_right=False):
    """Inverters over the free columns start..end, packed against one side."""
    count = (end - start) // 3
    first = end - 3 * count if to_right else start
    for index in range(count):
        row_cells[first + 3 * index] = inverter


def lay_row(rules, template, row, taps, inverters=()):
    """Leaves of one row: the taps, any inverters given, and inverters packed towards the row ends."""
    tap = sable_tap.draw(rules, template)
    inverter = sable_inv_x2.draw(rules, template)
    cells = {column: tap for column in taps}
    cells.update({column: inverter for column in inverters})
    taken = sorted((column, column + cell.width // rules.column_nm) for column, cell in cells.items())
    start = 0
    for begin, end in taken + [(row, row)]:
        if begin > start:
            fill(cells, start, begin, inverter, to_right=(begin == row))
        start = max(start, end)
    return cells


def flat_array(name, rules, template, row, rows):
    """A flat array of mirrored rows, with bare slices over every column that no leaf takes."""
    column = rules.column_nm
    height = template.height_nm
    array = Cell(name, row * column, len(rows) * height, site=None)
    for index, cells in enumerate(rows):
        place = Transform(0, index * height) if index % 2 == 0 else Transform(0, (index + 1) * height, 'MX')
        used = set()
        for start, cell in cells.items():
            array.add(Instance(cell, f'{cell.name}_{index}_{start}', compose(place, Transform(start * column, 0))))
            used.update(range(start, start + cell.width // column))
        for start in range(row):
            if start not in used:
                spacer = slice_cell('spacer', 1, template, rules)
                array.add(Instance(spacer, f'spacer_{index}_{start}', compose(place, Transform(start * column, 0))))
    flat = Cell(name, array.width, array.height, site=None)
    flat.rects = array.flat_rects()
    return flat


def square_reach(name, past):
    """A p-tap and an n-tap contact, each with diffusion at the corner of Magic's square reach."""
    cell = Cell(name, 100000, 40000, site=None)
    edge = 170 + 14915 + past
    cell.add(Rect('psubdiffcont', Box(0, 0, 170, 170)))
    cell.add(Rect('ndiff', Box(14500, 14500, edge, edge)))
    cell.rect('nwell', 40000, -20000, 80000, 20000)
    cell.add(Rect('nsubdiffcont', Box(50000, 0, 50170, 170)))
    cell.add(Rect('pdiff', Box(50000 + 14500, 14500, 50000 + edge, edge)))
    return cell


def magic_lu_errors(folder, names):
    """Latch-up rules that Magic's full rule set reports for each cell."""
    found = magic_drc(folder, names)
    return {name: {rule for why in errors for rule in LU_RULE.findall(why)} for name, errors in found.items()}


def test_magic_latchup_rules(rules, tmp_path):
    template = rules.template(8)
    spacing = rules.tap_spacing_columns
    end_reach = (spacing - 1) // 2
    shorter, longer = spacing - 1, spacing + 1

    def between(gap):
        # inverter over the midpoint of two taps gap columns apart
        return lay_row(rules, template, gap + 1, [0, gap], [(gap + 1) // 2 - 1])

    placed = lay_row(rules, template, longer, rule_file.tap_columns(longer, spacing))
    missing = lay_row(rules, template, longer, rule_file.tap_columns(longer, spacing)[:1])
    cases = {
        'between_fit': (spacing + 1, [between(spacing)], set()),
        'between_past': (spacing + 2, [between(spacing + 1)], {'LU.2', 'LU.3'}),
        'one_tap_fit': (spacing, [lay_row(rules, template, spacing, [end_reach])], set()),
        'one_tap_past': (longer, [lay_row(rules, template, longer, [end_reach])], {'LU.2', 'LU.3'}),
        'placed_shorter': (shorter, [lay_row(rules, template, shorter, rule_file.tap_columns(shorter, spacing))],
                           set()),
        'placed_longer': (longer, [placed], set()),
        'inner_removed': (longer, [placed, missing, placed], set()),
        'bottom_removed': (longer, [missing, placed, placed], {'LU.2'}),
        'top_removed': (longer, [placed, placed, missing], {'LU.3'}),
        'short_bottom_row': (12, [lay_row(rules, template, 12, []), lay_row(rules, template, 12, [5])], set()),
    }

    # write every case as a flat .mag
    expected = {}
    for name, (row, rows, rules_expected) in cases.items():
        mag.write(flat_array(name, rules, template, row, rows), tmp_path / f'{name}.mag')
        expected[name] = rules_expected
    for name, past, rules_expected in (('square_fit', 0, set()), ('square_past', 5, {'LU.2', 'LU.3'})):
        mag.write(square_reach(name, past), tmp_path / f'{name}.mag')
        expected[name] = rules_expected

    # check all cases in one Magic run
    found = magic_lu_errors(tmp_path, list(expected))
    for name, rules_expected in expected.items():
        print(f'{name}: Magic reports {sorted(found[name]) or "no latch-up error"}, '
              f'expected {sorted(rules_expected) or "none"}')
    assert found == expected
