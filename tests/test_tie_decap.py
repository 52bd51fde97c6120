# Tie and decap leaves against their schematics

import dataclasses
import random

import pytest

from sable import lef, mag
from sable.geometry import Box, Cell, Transistor
from sable.leaves import sable_decap_x4, sable_tiehi, sable_tielo
from sable.template import gap_implants, slice_cell

LEAVES = {'sable_tiehi': sable_tiehi, 'sable_tielo': sable_tielo, 'sable_decap_x4': sable_decap_x4}
MODELS = {'nmos': 'sky130_fd_pr__nfet_01v8', 'pmoshvt': 'sky130_fd_pr__pfet_01v8_hvt'}
RAILS = {'VPWR', 'VGND'}


def drawn_devices(cell):
    """(model, W, L) of every drawn transistor, in nm."""
    return sorted((MODELS[rect.layer], rect.box.height, rect.box.width)
                  for rect in cell.rects if rect.layer in MODELS)


def squeezed(template, rows):
    """The template with the distance between its diffusion edges set to rows nm, the pfet row taking the change."""
    pdiff_top = template.ndiff_bottom + rows
    return dataclasses.replace(template, pdiff_top=pdiff_top,
                               pfet_finger_max=pdiff_top - template.pdiff_bottom)


@pytest.mark.parametrize('name', LEAVES)
def test_leaf_draws_at_eight_pitches(rules, name):
    template = rules.template(8)
    cell = LEAVES[name].draw(rules, template)
    columns = cell.width // rules.column_nm
    assert cell.height == template.height_nm and cell.width == columns * rules.column_nm
    assert 'pmoshvt' in mag.render(cell) and f'MACRO {name}' in lef.render(cell)
    print(f'{name}: {columns} columns, {cell.width / 1000:.2f} x {cell.height / 1000:.2f} um')


@pytest.mark.parametrize('name', LEAVES)
def test_schematic_devices_match_the_drawing(rules, cdl_devices, name):
    cell = LEAVES[name].draw(rules, rules.template(8))
    schematic = sorted((device['model'], device['w'], device['l']) for device in cdl_devices(name))
    assert schematic == drawn_devices(cell)
    print(f'{name}: {len(schematic)} devices match in model, W and L')


@pytest.mark.parametrize('name, pin', [('sable_tiehi', 'HI'), ('sable_tielo', 'LO')])
@pytest.mark.parametrize('height', [6, 7, 8, 9, 10])
def test_tie_pad_covers_a_met2_track(rules, name, pin, height):
    cell = LEAVES[name].draw(rules, rules.template(height))
    tracks = range(rules.met2_offset_nm, cell.width, rules.column_nm)
    pads = [rect.box for rect in cell.rects if rect.layer == 'li1' and rect.net == pin]
    covered = [x for x in tracks for pad in pads if pad.x1 < x < pad.x2]
    assert covered
    print(f'{name} at {height} pitches: {pin} pad over the met2 track at x = {covered[0] / 1000:.2f} um')


def test_decap_gate_area_equals_the_schematic(rules, cdl_devices):
    cell = sable_decap_x4.draw(rules, rules.template(8))
    capacitors = [device for device in cdl_devices('sable_decap_x4') if device['drain'] == device['source']]
    schematic = sum(device['w'] * device['l'] for device in capacitors) / 1e6
    assert len(capacitors) == 2
    assert sable_decap_x4.gate_area_um2(cell) == pytest.approx(schematic, abs=1e-9)
    print(f'sable_decap_x4: {schematic:.4f} um2 of capacitor gate in both views')


def test_decap_gates_hang_on_whole_tie_circuits(cdl_devices):
    devices = cdl_devices('sable_decap_x4')
    capacitors = [device for device in devices if device['drain'] == device['source']]
    assert {device['gate'] for device in capacitors} == {'HI', 'LO'}
    for net in ('HI', 'LO'):
        drivers = [device for device in devices if net in (device['drain'], device['source'])
                   and device['drain'] != device['source']]
        assert len(drivers) == 1 and drivers[0]['source'] in RAILS
        control = drivers[0]['gate']
        assert control not in RAILS | {'HI', 'LO'}
        holders = [device for device in devices if control in (device['drain'], device['source'])
                   and device is not drivers[0]]
        assert len(holders) == 1 and holders[0]['gate'] == holders[0]['drain'] == control
        print(f'sable_decap_x4: {net} is driven from {drivers[0]["source"]} through a gate on {control}, '
              f'which a diode-connected device holds')


def test_gate_area_does_not_depend_on_drawing_order(rules):
    cell = sable_decap_x4.draw(rules, rules.template(8))
    shuffled = dataclasses.replace(cell, rects=list(cell.rects))
    random.Random(1).shuffle(shuffled.rects)
    shuffled.rects.reverse()
    assert sable_decap_x4.gate_area_um2(shuffled) == sable_decap_x4.gate_area_um2(cell)


@pytest.mark.parametrize('name', ['sable_tiehi', 'sable_tielo'])
def test_gate_area_refuses_a_cell_without_capacitors(rules, name):
    cell = LEAVES[name].draw(rules, rules.template(8))
    with pytest.raises(ValueError, match='a capacitor between them'):
        sable_decap_x4.gate_area_um2(cell)


def test_gate_area_refuses_an_empty_cell():
    with pytest.raises(ValueError, match='has 0 transistors'):
        sable_decap_x4.gate_area_um2(Cell('empty', 460, 2720))


def test_gate_area_counts_only_inner_transistors():
    cell = Cell('three', 2300, 2720)
    for x1, x2 in ((400, 550), (800, 1800), (2000, 2150)):
        cell.add(Transistor('nmos', Box(x1, 235, x2, 655)))
        cell.add(Transistor('pmoshvt', Box(x1, 1485, x2, 2485)))
    assert sable_decap_x4.gate_area_um2(cell) == pytest.approx(1.0 * 0.42 + 1.0 * 1.0)


@pytest.mark.parametrize('height', [7, 8, 9, 10])
def test_decap_draws_where_its_gap_fits(rules, height):
    cell = sable_decap_x4.draw(rules, rules.template(height))
    nfet, pfet = sable_decap_x4.row_widths(rules, rules.template(height))
    assert min(nfet, pfet) >= rules.min_width_nm
    print(f'sable_decap_x4 at {height} pitches: rows {nfet} and {pfet} nm, '
          f'{sable_decap_x4.gate_area_um2(cell):.4f} um2 of gate')


def test_decap_refuses_six_pitches(rules):
    with pytest.raises(ValueError, match='needs 1645 nm between its diffusion edges'):
        sable_decap_x4.draw(rules, rules.template(6))
    print('sable_decap_x4 at 6 pitches: refused')


def test_decap_at_its_least_height_and_just_below(rules):
    least = sable_decap_x4.least_rows(rules)
    template = squeezed(rules.template(7), least)
    nfet, pfet = sable_decap_x4.row_widths(rules, template)
    assert min(nfet, pfet) == rules.min_width_nm and nfet + pfet + sable_decap_x4.GAP == least
    sable_decap_x4.draw(rules, template)
    with pytest.raises(ValueError, match='needs'):
        sable_decap_x4.draw(rules, squeezed(rules.template(7), least - rules.grid_nm))
    print(f'sable_decap_x4: draws with {least} nm between its diffusion edges, refuses 5 nm less')


@pytest.mark.parametrize('name', ['sable_tiehi', 'sable_tielo'])
@pytest.mark.parametrize('height', [6, 7, 8, 9, 10])
def test_tie_draws_at_every_height(rules, name, height):
    cell = LEAVES[name].draw(rules, rules.template(height))
    assert drawn_devices(cell) == drawn_devices(LEAVES[name].draw(rules, rules.template(8)))
    print(f'{name} at {height} pitches: drawn')


@pytest.mark.parametrize('name', ['sable_tiehi', 'sable_tielo'])
def test_tie_at_the_least_row_and_just_below(rules, name):
    template = rules.template(6)
    LEAVES[name].draw(rules, dataclasses.replace(template, nfet_finger_max=rules.min_width_nm))
    narrow = dataclasses.replace(template, nfet_finger_max=rules.min_width_nm - rules.grid_nm)
    with pytest.raises(ValueError, match='needs rows of at least 420 nm'):
        LEAVES[name].draw(rules, narrow)
    print(f'{name}: draws with a 420 nm nfet row, refuses 415 nm')


def test_implants_clear_a_gate_contact_up_to_the_pull_up_row(rules):
    template = rules.template(8)
    cut = Box(390, 1300, 560, 1470)
    least = cut.y2 + 110 + 125
    cell = slice_cell('implants', 3, template, rules)
    gap_implants(cell, template, [cut], least)
    psdm = [rect.box for rect in cell.rects if rect.layer == 'psdm']
    npc = [rect.box for rect in cell.rects if rect.layer == 'npc']
    assert psdm[0].y1 == cut.y2 + 110
    assert (npc[0].y1, npc[0].y2) == (template.npc_bottom, template.npc_top)
    assert (npc[1].x1, npc[1].y1, npc[1].x2, npc[1].y2) == (cut.x1 - 100, template.npc_bottom, cut.x2 + 100, cut.y2 + 100)
    with pytest.raises(ValueError, match='P\\+ cannot clear'):
        gap_implants(slice_cell('implants', 3, template, rules), template, [cut], least - rules.grid_nm)
    print(f'gap implants: P+ from {psdm[0].y1} nm clears the contact, a pull-up row 5 nm lower is refused')


def test_npc_of_a_contact_near_the_edge_is_refused(rules):
    template = rules.template(8)
    inside = Box(235, 1300, 405, 1470)
    past = Box(230, 1300, 400, 1470)
    gap_implants(slice_cell('implants', 3, template, rules), template, [inside], 1900)
    with pytest.raises(ValueError, match='reaches the slice edge'):
        gap_implants(slice_cell('implants', 3, template, rules), template, [past], 1900)
    print('gap implants: npc 0.135 um from the edge is drawn, 0.13 um is refused')


def test_npc_of_near_contacts_is_merged(rules):
    template = rules.template(8)

    def npcs(second_x):
        cell = slice_cell('implants', 4, template, rules)
        cuts = [Box(second_x, 1500, second_x + 170, 1670), Box(300, 1500, 470, 1670)]
        gap_implants(cell, template, cuts, 2000)
        return [rect.box for rect in cell.rects if rect.layer == 'npc'][1:]

    # npc of cuts 0.465 and 0.47 um apart stand 0.265 and 0.27 um apart
    merged = npcs(300 + 170 + 465)
    apart = npcs(300 + 170 + 470)
    print(f'gap implants: {len(merged)} npc at 0.265 um, {len(apart)} at 0.27 um')
    assert len(merged) == 1 and (merged[0].x1, merged[0].x2) == (200, 1205)
    assert len(apart) == 2
