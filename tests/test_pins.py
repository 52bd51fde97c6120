# Macro pin stubs on the leaves

import pytest
from magic_drc import magic_drc

from sable import gds, mag, pins
from sable.geometry import Box, Cell, Instance, Transform
from sable.leaves import (sable_aoi21_x1, sable_decap_x4, sable_inv_x2, sable_nand3_x1, sable_nand3_x2, sable_nand3_x4,
                          sable_nor2_x1, sable_tap, sable_tiehi, sable_tielo)
from sable.strategy import StrategyError

# Heights at which each leaf draws; it refuses the others.
LEAVES = {
    sable_tap: [6, 7, 8, 9, 10],
    sable_inv_x2: [6, 7, 8, 9, 10],
    sable_nand3_x1: [8, 9, 10],
    sable_nand3_x2: [8, 9, 10],
    sable_nand3_x4: [8, 9, 10],
    sable_nor2_x1: [7, 8, 9, 10],
    sable_aoi21_x1: [8, 10],
    sable_tiehi: [6, 7, 8, 9, 10],
    sable_tielo: [6, 7, 8, 9, 10],
    sable_decap_x4: [7, 8, 9, 10],
}


def drawn(rules, leaf, height):
    """The leaf at a height, or None where it refuses the height."""
    try:
        return leaf.draw(rules, rules.template(height))
    except (ValueError, StrategyError):
        return None


def stubbed(rules, leaf, height, shift=(0, 0)):
    """A tap slice, then the leaf, with the macro's stub on each of the leaf's signal pins.

    The tap is there because Magic asks every leaf to lie within reach of a tap (LU.2,
    LU.3, nwell.4). shift moves every stub, to show that Magic sees them.
    """
    template = rules.template(height)
    tap = sable_tap.draw(rules, template)
    cell = drawn(rules, leaf, height)
    name = f'{cell.name}_stubbed' + ('_moved' if shift != (0, 0) else '')
    top = Cell(name, tap.width + cell.width, cell.height, site=None)
    top.add(Instance(tap, 'tap'))
    top.add(Instance(cell, 'leaf', Transform(tap.width, 0)))
    for net, box in pins.signal_pins(cell):
        top.add(pins.stub(box.moved(tap.width + shift[0], shift[1]), net))
    return cell, top


def pin_cell(rules, boxes, height=2720):
    """A bare cell of seven columns holding a signal label on each box given."""
    cell = Cell('case', 7 * rules.column_nm, height)
    for index, box in enumerate(boxes):
        cell.port('li1', f'P{index}', box, 'signal', 'input')
    return cell


def pin_at(x, y, width=170, height=170):
    return Box(x - width // 2, y - height // 2, x + width // 2, y + height // 2)


@pytest.mark.parametrize('leaf', LEAVES, ids=lambda leaf: leaf.NAME)
def test_pads_admit_a_stub_at_every_height(rules, leaf):
    heights = []
    for height in rules.heights_pitches:
        cell = drawn(rules, leaf, height)
        if cell is None:
            print(f'{leaf.NAME} at {height} pitches: refused')
            continue
        heights.append(height)
        problems = pins.pad_problems(cell, rules, cell.height)
        places = ', '.join(f'{name} at ({pins.centre(box)[0]}, {pins.centre(box)[1]})'
                           for name, box in pins.signal_pins(cell))
        print(f'{leaf.NAME} at {height} pitches: {places or "no signal pin"}; '
              f'{len(problems)} problems {problems}')
        assert problems == []
    assert heights == LEAVES[leaf]


@pytest.mark.parametrize('leaf', LEAVES, ids=lambda leaf: leaf.NAME)
def test_stubbed_leaves_pass_the_cut_check(rules, leaf, tmp_path):
    for height in LEAVES[leaf]:
        cell, top = stubbed(rules, leaf, height)
        gds.write(top, tmp_path / f'{top.name}_{height}.gds')
        folder = tmp_path / str(height)
        folder.mkdir()
        mag.write_tree(top, folder)
        stubs = len(pins.signal_pins(cell))
        print(f'{leaf.NAME} at {height} pitches: {stubs} stubs written with the leaf to GDS and .mag')


def test_magic_finds_no_error_in_the_stubbed_leaves(rules, tmp_path):
    names = []
    for leaf in LEAVES:
        _, top = stubbed(rules, leaf, 8)
        gds.write(top, tmp_path / f'{top.name}.gds')
        names.append(top.name)

    # Move the nand3's stubs up until its highest landing is 135 nm from the VPWR rail, which Magic
    # must see (the mcons then also stick out of their pads, which gives li.3 as well).
    cell = drawn(rules, sable_nand3_x1, 8)
    top = max(pins.landing(box).y2 for _, box in pins.signal_pins(cell))
    shift = cell.height - rules.rail_nm // 2 - pins.MET1_SPACE + 5 - top
    _, moved = stubbed(rules, sable_nand3_x1, 8, shift=(0, shift))
    gds.write(moved, tmp_path / f'{moved.name}.gds')
    found = magic_drc(tmp_path, names + [moved.name], from_gds=True)
    for name in names + [moved.name]:
        print(f'{name} at 8 pitches: Magic reports {found[name] or "no error"}')
    assert all(found[name] == {} for name in names)
    assert any('(met1.2)' in why for why in found[moved.name])


# pins.pad_problems at and past each limit

def test_rail_gap(rules):
    cases = {
        'bottom 135 nm': (pin_at(230, 505), True),
        'bottom 140 nm': (pin_at(230, 510), False),
        'top 135 nm': (pin_at(230, 2720 - 505), True),
        'top 140 nm': (pin_at(230, 2720 - 510), False),
    }
    for case, (box, fails) in cases.items():
        problems = pins.pad_problems(pin_cell(rules, [box]), rules, 2720)
        print(f'landing to rail {case}: {problems or "passes"}')
        assert bool(problems) == fails
        assert all('from a rail' in problem for problem in problems)


def test_landing_gap(rules):
    # Landings of two columns are always 140 nm apart, so only one column can bring them nearer.
    shared = 'case pins P0 and P1 share column 0'
    for gap, spacing in ((135, ['case pins P0 and P1: landings are 135 nm apart, less than 140 nm (m1.2)']),
                         (140, [])):
        step = 2 * pins.LANDING_HALF_Y + gap
        problems = pins.pad_problems(pin_cell(rules, [pin_at(230, 800), pin_at(230, 800 + step)]), rules, 2720)
        print(f'two landings {gap} nm apart in one column: {problems}')
        assert problems == [shared] + spacing
    problems = pins.pad_problems(pin_cell(rules, [pin_at(230, 800), pin_at(690, 800)]), rules, 2720)
    print(f'two landings side by side in adjacent columns, 140 nm apart: {problems or "passes"}')
    assert problems == []


def test_shared_column(rules):
    for x, fails in ((230, True), (690, False)):
        problems = pins.pad_problems(pin_cell(rules, [pin_at(230, 600), pin_at(x, 2000)]), rules, 2720)
        print(f'pins at x = 230 and {x} nm, far apart in y: {problems or "passes"}')
        assert problems == (['case pins P0 and P1 share column 0'] if fails else [])


def test_column_centre(rules):
    for x, fails in ((235, True), (230, False), (1145, True), (1150, False)):
        problems = pins.pad_problems(pin_cell(rules, [pin_at(x, 1000)]), rules, 2720)
        print(f'pin at x = {x} nm: {problems or "passes"}')
        assert bool(problems) == fails
        assert all('off the column centres' in problem for problem in problems)


def test_pin_box_size(rules):
    for width, height, fails in ((180, 170, True), (160, 170, True), (170, 180, True), (170, 160, True),
                                 (170, 170, False)):
        problems = pins.pad_problems(pin_cell(rules, [pin_at(230, 1000, width, height)]), rules, 2720)
        print(f'pin box {width} x {height} nm: {problems or "passes"}')
        assert bool(problems) == fails
        assert all('is not a 170 nm square' in problem for problem in problems)
