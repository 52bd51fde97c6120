# Antenna areas of the leaf pins

import importlib

import pytest

from sable import connect, lef
from sable.cli import LEAVES
from sable.connect import CONDUCTS, Connectivity, antenna_areas
from sable.geometry import Box, Cell, GeometryError, Rect, Transistor, contact, union_area
from sable.layers import LAYERS
from sable.strategy import StrategyError


def draw(name, rules, height=None):
    template = rules.template(height or rules.default_height_pitches)
    return importlib.import_module(f'sable.leaves.{name}').draw(rules, template)


def case_cell(stub=Box(400, 655, 550, 1000), diffusion_contact=True, direction='output', name='A'):
    """One nfet of gate x 400 to 550 nm, its gate reached by a poly stub and its drain labelled Y."""
    cell = Cell('antenna_case', 920, 2720)
    cell.rect('ndiff', 135, 235, 785, 655)
    cell.add(Transistor('nmos', Box(400, 235, 550, 655)))

    # gate: stub, pad, contact and li1 under the input label
    cell.rect('poly', stub.x1, stub.y1, stub.x2, stub.y2)
    cell.rect('poly', 320, 1000, 700, 1330)
    cell.add(contact('polycont', Box(350, 1080, 520, 1250), net=name))
    cell.rect('li1', 270, 1080, 520, 1250, net=name)
    cell.port('li1', name, Box(310, 1080, 480, 1250), 'signal', 'input')

    # drain: contact and li1 under the output label
    if diffusion_contact:
        cell.add(contact('ndiffc', Box(605, 360, 775, 530), net='Y'))
    cell.rect('li1', 605, 280, 775, 1400, net='Y')
    cell.port('li1', 'Y', Box(605, 1200, 775, 1370), 'signal', direction)
    return cell


def test_inv_x2_gate_area(rules):
    # two nfet fingers of 0.42 x 0.15 um and two pfet fingers of 0.865 x 0.15 um:
    # 2 x 0.063 + 2 x 0.12975 = 0.3855 um2 (the kit's inv_2 has 0.495 um2)
    areas = antenna_areas(draw('sable_inv_x2', rules))
    print(f"sable_inv_x2 A: gate {areas['A'].gate_area} nm2")
    assert areas['A'].gate_area == 385500
    assert areas['A'].diffusion_area == 0


def test_inv_x2_diffusion_area(rules):
    # Y is the drain between the gates at x = 0.55 and 0.83 um, so each piece is 0.28 um wide:
    # nfet 0.28 x 0.42 = 0.1176 um2 (y 0.235 to 0.655), pfet 0.28 x 0.865 = 0.2422 um2 (y 1.62 to 2.485),
    # 0.3598 um2 in all (the kit's inv_2 has 0.4455 um2)
    areas = antenna_areas(draw('sable_inv_x2', rules))
    print(f"sable_inv_x2 Y: diffusion {areas['Y'].diffusion_area} nm2")
    assert areas['Y'].diffusion_area == 359800
    assert areas['Y'].gate_area == 0


@pytest.mark.parametrize('pin', ['A', 'B', 'C'])
def test_nand3_x1_gate_areas_equal_schematic(rules, cdl_devices, pin):
    # The C contact sits on the loop above the pull-up row, so the nfet C gates are reached
    # through the pfet channels, which conduct as poly (the kit's nand3_1 has 0.2475 um2 a pin).
    expected = sum(device['w'] * device['l'] for device in cdl_devices('sable_nand3_x1') if device['gate'] == pin)
    areas = antenna_areas(draw('sable_nand3_x1', rules))
    print(f'sable_nand3_x1 {pin}: gate {areas[pin].gate_area} nm2, schematic {expected} nm2')
    assert expected == 279000
    assert areas[pin].gate_area == expected


@pytest.mark.parametrize('name', LEAVES)
def test_every_signal_pin_reaches_its_device(rules, name):
    drawn = []
    for height in rules.heights_pitches:
        try:
            cell = draw(name, rules, height)
        except (ValueError, StrategyError) as error:
            print(f'{name} at {height} pitches: not drawn ({error})')
            continue
        areas = antenna_areas(cell)
        print(f'{name} at {height} pitches: {areas}')
        signals = {label.text: label.direction for label in cell.labels if label.use == 'signal'}
        assert set(areas) == set(signals)
        # an antenna cell's input reaches its diode's diffusion, any other input a gate
        for pin, direction in signals.items():
            reaches_gate = direction == 'input' and not cell.lef_class.endswith('ANTENNACELL')
            assert (areas[pin].gate_area if reaches_gate else areas[pin].diffusion_area) > 0
        drawn.append(height)
    assert rules.default_height_pitches in drawn


def test_lef_puts_antenna_first_in_pin(rules):
    text = lef.render(draw('sable_inv_x2', rules))
    print(text)
    assert '  PIN A\n    ANTENNAGATEAREA 0.385500 ;\n    DIRECTION INPUT ;\n' in text
    assert '  PIN Y\n    ANTENNADIFFAREA 0.359800 ;\n    DIRECTION OUTPUT ;\n' in text
    assert text.count('ANTENNA') == 2


@pytest.mark.parametrize('name, pin', [('sable_tiehi', 'HI'), ('sable_tielo', 'LO')])
def test_tie_output_has_diffusion_area(rules, name, pin):
    # the inner drain, x 0.55 to 0.815 um in a 0.42 um row: 0.265 x 0.42 = 0.1113 um2
    text = lef.render(draw(name, rules))
    print(f'{name} {pin}: {text.split(f"PIN {pin}")[1].splitlines()[1].strip()}')
    assert f'  PIN {pin}\n    ANTENNADIFFAREA 0.111300 ;\n    DIRECTION OUTPUT ;\n' in text
    assert 'ANTENNAGATEAREA' not in text


@pytest.mark.parametrize('name', ['sable_tap', 'sable_decap_x4'])
def test_leaf_without_signal_pins_has_no_antenna(rules, name):
    text = lef.render(draw(name, rules))
    print(f'{name}: {text.count("ANTENNA")} antenna lines')
    assert 'ANTENNA' not in text


def test_case_cell_areas():
    # gate 0.15 x 0.42 um; drain x 0.55 to 0.785 um, 0.235 x 0.42 um
    areas = antenna_areas(case_cell())
    print(f'case cell: {areas}')
    assert areas == {'A': connect.Antenna(63000, 0), 'Y': connect.Antenna(0, 98700)}


def test_input_just_off_its_gate_fails():
    # The stub ends one grid step above the channel.
    with pytest.raises(GeometryError, match='antenna_case: input pin A reaches no gate'):
        antenna_areas(case_cell(stub=Box(400, 660, 550, 1000)))


def test_poly_meeting_a_gate_at_a_corner_fails():
    # A shared corner joins nothing, as in Magic.
    with pytest.raises(GeometryError, match='antenna_case: input pin A reaches no gate'):
        antenna_areas(case_cell(stub=Box(550, 655, 700, 1000)))


def test_output_without_diffusion_contact_fails():
    with pytest.raises(GeometryError, match='antenna_case: output pin Y reaches no diffusion'):
        antenna_areas(case_cell(diffusion_contact=False))


def test_inout_pin_takes_what_it_reaches():
    areas = antenna_areas(case_cell(direction='inout'))
    print(f'inout Y: {areas["Y"]}')
    assert areas['Y'] == connect.Antenna(0, 98700)
    with pytest.raises(GeometryError, match='antenna_case: inout pin Y reaches neither a gate nor diffusion'):
        antenna_areas(case_cell(diffusion_contact=False, direction='inout'))


def test_unknown_direction_fails():
    with pytest.raises(GeometryError, match="pin Y has the unknown direction 'both'"):
        antenna_areas(case_cell(direction='both'))


def test_label_on_nothing_fails():
    cell = case_cell()
    cell.port('li1', 'B', Box(0, 2000, 170, 2170), 'signal', 'input')
    with pytest.raises(GeometryError, match=r'pin B is labelled at \(0, 2\)-\(0.17, 2.17\) um, where no li1'):
        antenna_areas(cell)


@pytest.mark.parametrize('names', [('A', 'B'), ('B', 'A')])
def test_each_pin_keeps_its_own_gates(names):
    # The first name labels two gates, the second one gate, so a swap of figures would show.
    wide, narrow = names
    cell = case_cell(name=wide)
    cell.rect('ndiff', 135, 1645, 785, 2065)
    cell.add(Transistor('nmos', Box(400, 1645, 550, 2065)))
    cell.rect('poly', 400, 1330, 550, 1645)
    cell.rect('poly', 800, 1400, 900, 1600)
    cell.add(Transistor('nmos', Box(800, 1600, 900, 1800)))
    cell.rect('ndiff', 800, 1600, 900, 1800)
    cell.add(contact('polycont', Box(725, 1405, 895, 1575), net=narrow))
    cell.rect('li1', 725, 1405, 895, 1575, net=narrow)
    cell.port('li1', narrow, Box(725, 1405, 895, 1575), 'signal', 'input')
    areas = antenna_areas(cell)
    print(f'{wide} with two gates, {narrow} with one: {areas}')
    assert areas[wide].gate_area == 2 * 63000
    assert areas[narrow].gate_area == 100 * 200


def test_poly_over_diffusion_outside_a_transistor_fails():
    cell = case_cell()
    cell.rect('poly', 250, 100, 300, 700)
    with pytest.raises(GeometryError, match=r'poly \(0.25, 0.1\)-\(0.3, 0.7\) um crosses diffusion'):
        antenna_areas(cell)


def test_garbled_shape_fails():
    with pytest.raises(GeometryError, match='case: garbled shape'):
        Connectivity('case', [Rect('li1', Box(0, 0, 170, 170)), ('li1', Box(0, 0, 170, 170))])
    shape = Rect('li1', Box(0, 0, 170, 170))
    object.__setattr__(shape, 'box', (0, 0, 170, 170))
    with pytest.raises(GeometryError, match='case: garbled shape'):
        Connectivity('case', [shape])


def test_unknown_layer_fails():
    shape = Rect('li1', Box(0, 0, 170, 170))
    object.__setattr__(shape, 'layer', 'metal9')
    with pytest.raises(GeometryError, match="case: no connectivity is known for layer 'metal9'"):
        Connectivity('case', [shape])


def test_layer_left_out_of_connectivity_fails(rules, monkeypatch):
    monkeypatch.delitem(CONDUCTS, 'npc')
    with pytest.raises(GeometryError, match="sable_inv_x2: no connectivity is known for layer 'npc'"):
        antenna_areas(draw('sable_inv_x2', rules))


def test_every_layer_is_classified():
    print(f'{len(CONDUCTS)} layers classified')
    assert set(CONDUCTS) == set(LAYERS)


def test_label_on_a_layer_that_conducts_nothing_fails():
    connectivity = Connectivity('case', [Rect('nwell', Box(0, 0, 500, 500))])
    with pytest.raises(GeometryError, match='case: nwell conducts nothing'):
        connectivity.components_under('nwell', Box(0, 0, 170, 170))


def test_union_area_counts_overlap_once():
    first, second = Box(0, 0, 100, 100), Box(50, 50, 150, 150)
    print(f'union of two overlapping squares: {union_area([first, second])} nm2')
    assert union_area([first, second]) == union_area([second, first]) == 17500
    assert union_area([first, first]) == 10000
    assert union_area([first, Box(100, 0, 200, 100)]) == 20000
    assert union_area([]) == 0
