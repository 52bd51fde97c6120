# Kit-cell likeness of the tap and the fills

import importlib

import klayout.db as db
import pytest

from sable import gds, rules as rule_file
from sable.kitcompare import CompareError, kit_gds, kit_matches, read
from sable.leaves import sable_tap

KIT_TAP = 'sky130_fd_sc_hd__tapvpwrvgnd_1'


@pytest.fixture(scope='module')
def kit():
    return read(kit_gds())


def copy_of_kit_cell(kit, name, path, transform=db.Trans(), nudge=0):
    layout = db.Layout()
    layout.dbu = kit.dbu
    target = layout.create_cell('copy')
    source = kit.cell(name)
    for index in kit.layer_indexes():
        info = kit.get_info(index)
        region = db.Region(source.begin_shapes_rec(index)).transformed(transform)
        if nudge and (info.layer, info.datatype) == (68, 20):
            region = region.sized(nudge)
        target.shapes(layout.layer(info)).insert(region)
    layout.write(str(path))
    return path


def test_kit_tap_is_found(kit, tmp_path):
    path = copy_of_kit_cell(kit, KIT_TAP, tmp_path / 'copy.gds')
    assert KIT_TAP in kit_matches(path, 'copy', kit)


def test_turned_and_moved_kit_tap_is_found(kit, tmp_path):
    path = copy_of_kit_cell(kit, KIT_TAP, tmp_path / 'copy.gds', db.Trans(2, True, 1000, -3000))
    assert KIT_TAP in kit_matches(path, 'copy', kit)


def test_kit_tap_with_wider_metal_differs(kit, tmp_path):
    path = copy_of_kit_cell(kit, KIT_TAP, tmp_path / 'copy.gds', nudge=5)
    assert KIT_TAP not in kit_matches(path, 'copy', kit)


def test_sable_tap_differs(kit, tmp_path):
    rules = rule_file.load()
    cell = sable_tap.draw(rules, rules.template(rules.default_height_pitches))
    gds.write(cell, tmp_path / 'sable_tap.gds')
    assert kit_matches(tmp_path / 'sable_tap.gds', 'sable_tap', kit) == []


def test_missing_and_garbled_files_fail(kit, tmp_path):
    with pytest.raises(CompareError, match='missing'):
        kit_matches(tmp_path / 'none.gds', 'none', kit)
    (tmp_path / 'bad.gds').write_bytes(b'not a layout')
    with pytest.raises(CompareError, match='cannot be read'):
        kit_matches(tmp_path / 'bad.gds', 'bad', kit)


@pytest.mark.parametrize('name', ['sable_fill1', 'sable_fill2', 'sable_fill4'])
def test_sable_fills_differ_from_every_kit_cell(kit, tmp_path, name):
    rules = rule_file.load()
    module = importlib.import_module(f'sable.leaves.{name}')
    cell = module.draw(rules, rules.template(rules.default_height_pitches))
    gds.write(cell, tmp_path / f'{name}.gds')
    matches = kit_matches(tmp_path / f'{name}.gds', name, kit)
    print(f'{name}: equals {matches or "no kit cell"}')
    assert matches == []


def test_kit_fill_is_found(kit, tmp_path):
    path = copy_of_kit_cell(kit, 'sky130_fd_sc_hd__fill_2', tmp_path / 'copy.gds', db.Trans(2, False, 0, 0))
    assert 'sky130_fd_sc_hd__fill_2' in kit_matches(path, 'copy', kit)
