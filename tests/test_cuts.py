# Cut rules of the geometry core: exact licon and mcon squares, licon.11 to gates

import importlib

import pytest

from sable import gds, layers, mag
from sable.cli import LEAVES
from sable.geometry import Box, Cell, GeometryError, Transistor, check_cuts, contact, cut_problems, flat_mask_shapes
from sable.layers import DIFF, LICON, MCON, POLY
from sable.strategy import StrategyError

# the pfet drain cut of sable_inv_x2 and the gate on its left, in nm
DRAIN_CUT = Box(605, 1795, 775, 1965)
WIDENED = Box(565, 1795, 775, 1965)


def draw(name, rules, height=None):
    template = rules.template(height or rules.default_height_pitches)
    return importlib.import_module(f'sable.leaves.{name}').draw(rules, template)


def gate_cell(cut):
    """An nfet of gate x 400 to 550 nm, with one diffusion contact of the given box."""
    cell = Cell('cut_case', 920, 2720)
    cell.rect('ndiff', 100, 235, 785, 655)
    cell.add(Transistor('nmos', Box(400, 235, 550, 655)))
    cell.rect('poly', 400, 105, 550, 235)
    cell.add(contact('ndiffc', cut, net='VGND'))
    return cell


def test_widened_drain_cut_of_inv_x2_fails(rules):
    # the fault of the random draw: the pfet drain cut widened 40 nm toward its gate
    shapes = flat_mask_shapes(draw('sable_inv_x2', rules))
    assert (LICON.gds, DRAIN_CUT) in shapes
    faulty = [(layer, WIDENED if (layer, box) == (LICON.gds, DRAIN_CUT) else box) for layer, box in shapes]

    examined, problems = cut_problems('sable_inv_x2', faulty)
    assert examined == 16
    assert problems == [
        'sable_inv_x2: licon cut (0.565, 1.795)-(0.775, 1.965) um is 0.21 x 0.17 um, not 0.17 x 0.17 um (licon.1)',
        'sable_inv_x2: diffusion licon (0.565, 1.795)-(0.775, 1.965) um is 0.015 um from the gate '
        '(0.4, 1.62)-(0.55, 2.485) um, less than 0.055 um (licon.11)']


@pytest.mark.parametrize('x2, passes', [(345, True), (350, False)])
def test_cut_to_gate_limit(tmp_path, x2, passes):
    # a cut 0.055 um from the gate passes and one 0.050 um from it fails, in both writers
    cell = gate_cell(Box(x2 - 170, 360, x2, 530))
    for write, suffix in ((gds.write, 'gds'), (mag.write, 'mag')):
        if passes:
            write(cell, tmp_path / f'cut_case.{suffix}')
        else:
            with pytest.raises(GeometryError, match=r'cut_case: diffusion licon \(0.18, 0.36\)-\(0.35, 0.53\) um '
                                                    r'is 0.05 um from the gate .* \(licon.11\)'):
                write(cell, tmp_path / f'cut_case.{suffix}')


@pytest.mark.parametrize('step, passes', [(40, True), (35, False)])
def test_cut_to_gate_corner_is_euclidean(step, passes):
    # a cut off the gate's corner by 40 nm each way is 56.6 nm away, by 35 nm 49.5 nm
    gate = Box(400, 235, 550, 655)
    cut = Box(400 - step - 170, 655 + step, 400 - step, 655 + step + 170)
    shapes = [(DIFF, Box(100, 235, 785, 1200)), (POLY, gate), (LICON.gds, cut)]
    examined, problems = cut_problems('corner_case', shapes)
    assert examined == 1
    assert (problems == []) == passes


def test_cut_of_175_nm_fails_in_the_writers(tmp_path, monkeypatch):
    # a layer table that generated 0.175 um licon cuts would be refused
    wrong = layers.Layer('ndiffc', (DIFF, layers.LI1), 'ndiffc', 'active',
                         cuts=layers.Cuts(LICON.gds, 0, 175, 170), upper_plane='locali')
    monkeypatch.setitem(layers.LAYERS, 'ndiffc', wrong)
    cell = gate_cell(Box(0, 360, 175, 535))
    with pytest.raises(GeometryError, match=r'cut_case: licon cut \(0, 0.36\)-\(0.175, 0.535\) um '
                                            r'is 0.175 x 0.175 um, not 0.17 x 0.17 um \(licon.1\)'):
        gds.write(cell, tmp_path / 'cut_case.gds')


@pytest.mark.parametrize('size', [165, 175])
def test_mcon_just_off_size_fails(size):
    examined, problems = cut_problems('mcon_case', [(MCON.gds, Box(0, 0, size, 170))])
    assert examined == 1
    assert problems == [f'mcon_case: mcon cut (0, 0)-({size / 1000:g}, 0.17) um is {size / 1000:g} x 0.17 um, '
                        'not 0.17 x 0.17 um (ct.1)']


@pytest.mark.parametrize('gap, passes', [(0, False), (5, True)])
def test_touching_cuts_fail(gap, passes):
    # two cuts that touch merge into one 0.34 um cut on the mask
    shapes = [(MCON.gds, Box(0, 0, 170, 170)), (MCON.gds, Box(170 + gap, 0, 340 + gap, 170))]
    examined, problems = cut_problems('touch_case', shapes)
    assert examined == 2
    assert (problems == []) == passes
    if not passes:
        assert problems == ['touch_case: mcon cuts (0, 0)-(0.17, 0.17) um and (0.17, 0)-(0.34, 0.17) um touch, '
                            'which makes one cut larger than 0.17 um (ct.1)']


@pytest.mark.parametrize('order', [1, -1])
def test_nearest_gate_is_named_in_either_order(order):
    # a cut between two gates, 0.03 and 0.04 um away, is reported against the nearer
    cut = Box(600, 300, 770, 470)
    gates = [Box(420, 235, 570, 655), Box(810, 235, 960, 655)][::order]
    shapes = [(DIFF, Box(100, 235, 1200, 655))] + [(POLY, gate) for gate in gates] + [(LICON.gds, cut)]
    examined, problems = cut_problems('between_case', shapes)
    assert problems == ['between_case: diffusion licon (0.6, 0.3)-(0.77, 0.47) um is 0.03 um from the gate '
                        '(0.42, 0.235)-(0.57, 0.655) um, less than 0.055 um (licon.11)']


def test_gate_contact_is_not_held_to_licon_11():
    # a licon on poly off the diffusion is a gate contact, not a diffusion contact
    shapes = [(DIFF, Box(100, 235, 785, 655)), (POLY, Box(400, 105, 550, 1000)), (LICON.gds, Box(390, 700, 560, 870))]
    assert cut_problems('poly_case', shapes) == (1, [])


@pytest.mark.parametrize('shape', [((66,), Box(0, 0, 170, 170)), (LICON.gds, (0, 0, 170, 170)), 'licon'])
def test_garbled_shape_fails(shape):
    with pytest.raises(GeometryError, match='garbled_case: garbled mask shape'):
        cut_problems('garbled_case', [shape])


# leaves that their generators refuse to draw at a height, each with its own error
UNDRAWN = {(6, 'sable_nand3_x1'), (7, 'sable_nand3_x1'), (6, 'sable_nand3_x2'), (7, 'sable_nand3_x2'),
           (6, 'sable_nand3_x4'), (7, 'sable_nand3_x4'), (6, 'sable_nor2_x1'), (6, 'sable_aoi21_x1'),
           (7, 'sable_aoi21_x1'), (9, 'sable_aoi21_x1'), (6, 'sable_decap_x4')}


def test_every_landed_leaf_passes_at_every_height(rules):
    # every cut of every leaf that draws at a height of the rule file is examined and clean
    undrawn = set()
    examined = 0
    for height in rules.heights_pitches:
        for name in LEAVES:
            try:
                cell = draw(name, rules, height)
            except GeometryError:
                raise
            except (ValueError, StrategyError):
                undrawn.add((height, name))
                continue
            examined += check_cuts(cell)
    print(f'cut check of the landed leaves at {rules.heights_pitches} pitches: {examined} cuts')
    assert undrawn == UNDRAWN
    assert examined > 0
