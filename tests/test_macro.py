# Macro generator tests

import re
from pathlib import Path

import pytest
from magic_drc import magic_drc

from sable import gds, macro, mag, pins, xor
from sable import rules as rule_file
from sable.connect import antenna_areas
from sable.geometry import Cell, Instance, Transform
from sable.leaves import LEAVES

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / 'tests' / 'cases' / 'macro'
SPACING = 65


@pytest.fixture(scope='module')
def small(rules, tmp_path_factory):
    """The small test macro, drawn and written once."""
    description = macro.load(CASES / 'small.toml')
    result = macro.draw(description, rules)
    out = tmp_path_factory.mktemp('small')
    macro.write(result, description, out)
    print(f'small macro: {result.cell.width} x {result.cell.height} nm, {len(result.pins)} pins')
    return description, result, out


# Descriptions that the loader or the generator must refuse, with what the message names
BAD = [
    ('narrow.toml', r'the array is 3\.680 um wide, too narrow for a VPWR and a VGND strap'),
    ('unknown_key.toml', r'unknown key columns'),
    ('unknown_leaf.toml', r"sequence one names 'sable_nor2_x7', which is no leaf"),
    ('tap_listed.toml', r'sequence one names sable_tap, which the generator inserts itself'),
    ('unknown_row.toml', r"row 1 names 'two', which is no sequence"),
    ('no_rows.toml', r'rows must list at least one sequence name'),
    ('garbled.toml', r'cannot be read'),
    ('leaf_name.toml', r"name 'sable_inv_x2' must be a new lower-case cell name"),
    ('bad_height.toml', r'height_pitches must be a whole number of pitches, not 8\.5'),
    ('tall.toml', r'no slice template at 12 pitches'),
]


@pytest.mark.parametrize('name, fault', BAD)
def test_bad_description_fails(rules, name, fault):
    with pytest.raises((ValueError, rule_file.RuleError)) as error:
        macro.draw(macro.load(CASES / name), rules)
    print(f'{name}: {error.value}')
    assert re.search(fault, str(error.value))


def test_missing_description_fails(tmp_path):
    with pytest.raises(macro.MacroError, match='no such file'):
        macro.load(tmp_path / 'absent.toml')


# first tap, last tap and gap, each at its limit and one column past it
@pytest.mark.parametrize('taps, length, fault', [
    ([32], 65, None),
    ([33], 66, 'first tap in column 33'),
    ([32], 66, 'last tap in column 32, more than 32 columns from the end'),
    ([10, 75], 100, None),
    ([10, 76], 100, 'taps in columns 10 and 76 are more than 65 columns apart'),
    ([0, 64], 97, None),
    ([0, 64], 98, 'last tap in column 64'),
    ([], 10, 'no tap in a row of 10 columns'),
])
def test_tap_conditions_at_and_past_limit(taps, length, fault):
    problems = macro.tap_problems(taps, length, SPACING)
    print(f'taps {taps} in {length} columns: {problems or "clean"}')
    if fault is None:
        assert problems == []
    else:
        assert any(fault in problem for problem in problems)


def tap_columns_of(widths, boundaries):
    columns, column = [], 0
    for index, width in enumerate(widths + [0]):
        if index in boundaries:
            columns.append(column)
            column += 1
        column += width
    return columns, column


@pytest.mark.parametrize('width', [1, 3, 7, 30, 64])
def test_every_row_keeps_both_conditions(width):
    worst = 0
    for count in range(1, 200 // width + 2):
        widths = [width] * count
        boundaries = macro.place_row(widths, SPACING)
        taps, length = tap_columns_of(widths, boundaries)
        assert macro.tap_problems(taps, length, SPACING) == []
        worst = max(worst, len(taps))
    print(f'leaves of {width} columns: up to {worst} taps in rows of up to {200 // width + 1} leaves')


# Review of the macro plan, row 19: at 130 columns both taps sit at the limit of both
# conditions (columns 32 and 97), so a 7-column leaf across column 32 needs a third tap.
@pytest.mark.parametrize('side, widths', [
    ('left', [3] * 9 + [7, 7] + [3] * 29),
    ('right', [7] + [3] * 8 + [7] + [3] * 30),
])
def test_wide_leaf_over_an_ideal_tap_column(side, widths):
    assert sum(widths) == 128
    start = sum(widths[:widths.index(7, 1 if side == 'right' else 0)])
    assert start < 32 < start + 7
    boundaries = macro.place_row(widths, SPACING)
    taps, length = tap_columns_of(widths, boundaries)
    print(f'7-column leaf in columns {start} to {start + 6}, {side} of column 32: taps {taps} in {length} columns')
    assert macro.tap_problems(taps, length, SPACING) == []
    assert len(taps) == 3 and length == 131


def test_row_of_two_spacings_with_boundaries_at_the_limits_takes_two_taps():
    widths = [4] * 32
    boundaries = macro.place_row(widths, SPACING)
    taps, length = tap_columns_of(widths, boundaries)
    print(f'taps {taps} in {length} columns')
    assert taps == [32, 97] and length == 130


# The ideal tap of a 41-column row is column 20.5; the nearer boundary wins, on either side.
@pytest.mark.parametrize('widths, expected', [([19, 4, 17], 19), ([18, 4, 18], 22)])
def test_tap_goes_to_the_nearer_boundary(widths, expected):
    taps, length = tap_columns_of(widths, macro.place_row(widths, SPACING))
    print(f'leaves {widths}: tap in column {taps} of {length}')
    assert taps == [expected]


@pytest.mark.parametrize('width, refused', [(64, False), (65, True)])
def test_leaf_wider_than_the_spacing_is_refused(width, refused):
    widths = [3, 3, width, 3]
    if not refused:
        boundaries = macro.place_row(widths, SPACING, row=4)
        taps, length = tap_columns_of(widths, boundaries)
        print(f'leaf of {width} columns: taps {taps}')
        assert macro.tap_problems(taps, length, SPACING) == []
        return
    with pytest.raises(macro.MacroError) as error:
        macro.place_row(widths, SPACING, row=4)
    print(f'leaf of {width} columns: {error.value}')
    assert str(error.value).startswith('row 4, column 6: a leaf of 65 columns')
    assert len(str(error.value).splitlines()) == 1


@pytest.mark.parametrize('width, refused', [(3815, True), (3820, False)])
def test_straps_need_room(width, refused):
    if refused:
        with pytest.raises(macro.MacroError, match='too narrow'):
            macro.strap_centres(width)
        return
    centres = macro.strap_centres(width)
    print(f'{width} nm: straps at {centres}')
    assert [net for net, _ in centres] == ['VPWR', 'VGND']
    assert centres[1][1] - centres[0][1] - macro.STRAP_WIDTH >= macro.STRAP_SPACE


def test_wide_array_gets_strap_pairs():
    centres = macro.strap_centres(100000)
    print(f'100 um: straps at {centres}')
    assert [net for net, _ in centres] == ['VPWR', 'VGND'] * 3


def test_rows_are_mirrored_in_turn(small, rules):
    _, result, _ = small
    height = rules.template(8).height_nm
    for instance in result.cell.instances:
        match = re.fullmatch(r'r(\d\d)_c(\d\d\d)', instance.name)
        if not match:
            continue
        row, column = int(match[1]), int(match[2])
        transform = instance.transform
        expected = 'MX' if row % 2 else 'R0'
        assert transform.orientation == expected
        assert transform.dx == macro.MARGIN_X + column * rules.column_nm
        assert transform.dy == macro.MARGIN_Y + (row + row % 2) * height
    print(f'{len(result.instances)} leaves in {len(result.rows)} rows, odd rows mirrored')


def test_every_spare_pin_has_a_stub_on_a_met2_track(small, rules):
    _, result, _ = small
    expected = sum(len(pins.signal_pins(result.leaves[name])) for _, name in result.instances)
    assert len(result.pins) == expected
    assert len({pin.name for pin in result.pins}) == expected
    for pin in result.pins:
        assert re.fullmatch(r'r\d\d_c\d\d\d_(A|B|C|A1|A2|B1|Y|HI|LO)', pin.name)
        x = (pin.box.x1 + pin.box.x2) // 2
        assert (x - rules.met2_offset_nm) % rules.column_nm == 0, pin.name
        assert pin.box.width == 2 * pins.STUB_HALF_X
    print(f'{expected} pins, each on a met2 track')


def test_pins_are_named_by_row_column_and_leaf_pin(small, rules):
    _, result, _ = small
    # The first leaf of the second row is a mirrored inverter at column 0.
    names = {pin.name: pin for pin in result.pins}
    inverter = [pin for pin in result.pins if pin.name.startswith('r01_c000_')]
    print(f'r01_c000: {sorted(pin.name for pin in inverter)}')
    assert sorted(pin.name for pin in inverter) == ['r01_c000_A', 'r01_c000_Y']
    assert names['r01_c000_A'].leaf == 'sable_inv_x2' and names['r01_c000_A'].direction == 'input'
    assert names['r01_c000_Y'].direction == 'output'


def test_landings_keep_clear_of_rails_and_each_other(small, rules):
    _, result, _ = small
    height = rules.template(8).height_nm
    half_rail = rules.rail_nm // 2
    rails = [macro.MARGIN_Y + index * height for index in range(len(result.rows) + 1)]
    landings = [pins.landing(pin.pad) for pin in result.pins]
    closest = min(max(y - half_rail - box.y2, box.y1 - y - half_rail) for box in landings for y in rails)
    print(f'closest landing to a rail: {closest} nm')
    assert closest >= pins.MET1_SPACE
    for index, box in enumerate(landings):
        for other in landings[index + 1:]:
            gap = max(other.x1 - box.x2, box.x1 - other.x2, other.y1 - box.y2, box.y1 - other.y2)
            assert gap >= pins.MET1_SPACE


def test_straps_reach_every_rail_of_their_net(small, rules):
    _, result, _ = small
    height = rules.template(8).height_nm
    for strap in result.straps:
        assert strap.box.width >= 1600
        stacks = sorted(box.y1 + macro.STACK_HALF for net, box in result.stacks
                        if net == strap.net and strap.box.contains(box))
        first = 1 if strap.net == 'VPWR' else 0
        expected = [macro.MARGIN_Y + rail * height for rail in range(first, len(result.rows) + 1, 2)]
        print(f'{strap.net} strap at x {strap.box.x1}: stacks at {stacks}')
        assert stacks == expected


def test_cdl_lists_every_leaf_with_its_pins(small):
    description, result, out = small
    text = (out / 'sable_small.cdl').read_text()
    lines = [line for line in text.splitlines() if line.startswith('X')]
    assert len(lines) == len(result.instances)
    ports = ' '.join(line[2:] for line in text.splitlines() if line.startswith('+ ')).split()
    assert ports == [pin.name for pin in result.pins] + ['VGND', 'VPWR']
    assert 'Xr01_c000 r01_c000_A VGND VGND VPWR VPWR r01_c000_Y sable_inv_x2' in lines
    tap = next(prefix for prefix, name in result.instances if name == 'sable_tap')
    assert f'X{tap} VGND VPWR sable_tap' in lines
    print(f'{len(lines)} leaf instances, {len(ports)} ports')


def test_lef_is_a_block_with_met2_pins_and_met4_supplies(small):
    _, result, out = small
    text = (out / 'sable_small.lef').read_text()
    assert '  CLASS BLOCK ;' in text and 'SITE' not in text
    blocks = dict(re.findall(r'\n  PIN (\S+)\n(.*?)\n  END \1', text, re.S))
    assert len(blocks) == len(result.pins) + 2
    for pin in result.pins:
        assert 'LAYER met2 ;' in blocks[pin.name] and 'met1' not in blocks[pin.name]
    for net in ('VPWR', 'VGND'):
        assert 'LAYER met4 ;' in blocks[net]
        assert blocks[net].count(' RECT ') == sum(1 for strap in result.straps if strap.net == net)
    obstruction = text.split('\n  OBS\n')[1].split('\n  END')[0]
    layers = re.split(r'\s+LAYER (\S+) ;\n', obstruction)[1:]
    rects = {layers[i]: layers[i + 1].count(' RECT ') for i in range(0, len(layers), 2)}
    print(f'OBS rectangles by layer: {rects}')
    assert rects == {'li1': 1, 'met1': 1, 'met2': len(result.stacks), 'met3': len(result.stacks)}
    assert f'RECT 0.000 0.000 {result.cell.width / 1000:.3f} {result.cell.height / 1000:.3f}' in obstruction


def test_lef_pins_carry_the_leaf_antenna_areas(small):
    _, result, out = small
    text = (out / 'sable_small.lef').read_text()
    inverter = antenna_areas(result.leaves['sable_inv_x2'])
    block = text.split('PIN r01_c000_A\n')[1].split('END r01_c000_A')[0]
    gate = inverter['A'].gate_area / 1e6
    print(f'r01_c000_A: {block.split(";")[0].strip()}, leaf A gate area {gate} um2')
    assert f'ANTENNAGATEAREA {gate:.6f} ;' in block


def test_small_macro_mag_matches_its_gds(small, tmp_path):
    _, _, out = small
    problems = xor.xor_cell('sable_small', out, out, tmp_path)
    print(f'xor sable_small: {problems or "clean"}')
    assert problems == []


# arrays whose .mag view Magic streams out with shapes that the GDS does not hold, each a listed miss
VIEW_TABS = [
    pytest.param('view_tab', marks=pytest.mark.xfail(strict=True, reason=(
        'Magic streams out a 10 nm P+ tab, and the same of N+ in the next row, at the decap-to-tap junction over '
        'the pfet rows of sable_nand3_x4, which its bridge rule joins across the shared VPWR rail; the GDS holds '
        'neither tab'))),
    pytest.param('view_tab_x2', marks=pytest.mark.xfail(strict=True, reason=(
        'Magic streams out P+ across the shared VGND rail where sable_nand3_x2 meets a decap in the mirrored row '
        'under the tap and the tie-high of the row above; the GDS does not hold it'))),
]


@pytest.mark.parametrize('case', VIEW_TABS)
def test_view_tab_macro_mag_matches_its_gds(rules, tmp_path, case):
    description = macro.load(CASES / f'{case}.toml')
    macro.write(macro.draw(description, rules), description, tmp_path)
    problems = xor.xor_cell(description.name, tmp_path, tmp_path, tmp_path / 'runs')
    print(f'xor {description.name}: {problems or "clean"}')
    assert problems == []


def test_rows_of_unequal_length_are_padded_with_fills_and_pass_magic_drc(rules, tmp_path):
    description = macro.load(CASES / 'unequal.toml')
    result = macro.draw(description, rules)
    lengths = [sum(result.leaves[name].width for name in row) for row in result.rows]
    print(f'sable_unequal: rows {result.rows}')
    assert len(set(lengths)) == 1
    assert result.rows[1][:3] == ['sable_decap_x4', 'sable_tap', 'sable_inv_x2']
    assert set(result.rows[1][3:]) <= set(macro.FILLS)
    macro.write(result, description, tmp_path)
    found = magic_drc(tmp_path, ['sable_unequal'])
    print(f'sable_unequal: {found["sable_unequal"] or "no DRC error"}')
    assert found['sable_unequal'] == {}


def test_small_macro_passes_magic_drc(small):
    _, _, out = small
    found = magic_drc(out, ['sable_small'])
    print(f'sable_small: {found["sable_small"] or "no DRC error"}')
    assert found['sable_small'] == {}


def test_tap_missing_from_a_mirrored_row_of_the_mag_fails_xor(small, tmp_path):
    _, result, out = small
    for path in out.glob('*.mag'):
        (tmp_path / path.name).write_text(path.read_text())
    mag_path = tmp_path / 'sable_small.mag'
    lines = mag_path.read_text().splitlines()
    tap = next(prefix for prefix, name in result.instances if name == 'sable_tap' and prefix.startswith('r01_'))
    index = lines.index(f'use sable_tap  {tap}')
    assert lines[index + 2].split()[4:6] == ['0', '-1']

    # drop the use, timestamp, transform and box lines
    del lines[index:index + 4]
    mag_path.write_text('\n'.join(lines) + '\n')
    problems = xor.xor_cell('sable_small', tmp_path, out, tmp_path / 'run')
    print(f'xor with {tap} gone from the .mag: {problems[:3]}')
    assert any('only in the package' in problem for problem in problems)


def test_view_conflict_is_refused(rules):
    with pytest.raises(macro.MacroError, match='row 0, column 7: sable_tielo right of sable_nand3_x1 is streamed '
                                               'out by Magic with P'):
        macro.draw(macro.load(CASES / 'view_conflict.toml'), rules)
    print('view_conflict.toml: refused at its junction')


def test_view_conflicts_are_the_pairs_that_differ(rules, tmp_path):
    # stream every ordered pair of leaves out of Magic at the default height and XOR it with the GDS
    template = rules.template(rules.default_height_pitches)
    cells = macro.draw_leaves(LEAVES, rules, template)
    differ = set()
    for left in LEAVES:
        for right in LEAVES:
            a, b = cells[left], cells[right]
            name = f'pair_{left[6:]}__{right[6:]}'
            pair = Cell(name, a.width + b.width, a.height, site=None)
            pair.add(Instance(a, 'left'))
            pair.add(Instance(b, 'right', Transform(a.width, 0)))
            gds.write(pair, tmp_path / f'{name}.gds')
            mag.write_tree(pair, tmp_path)
    for left in LEAVES:
        for right in LEAVES:
            name = f'pair_{left[6:]}__{right[6:]}'
            problems = xor.xor_cell(name, tmp_path, tmp_path, tmp_path / 'runs')
            if problems:
                print(f'{left} then {right}: {problems[0]}')
                differ.add((left, right))
    print(f'{len(LEAVES) ** 2} pairs streamed, {len(differ)} differ')
    assert differ == macro.VIEW_CONFLICTS
