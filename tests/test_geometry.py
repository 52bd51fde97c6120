# Geometry core and writers

import gdstk
import pytest

from sable import gds, lef, mag
from sable.geometry import (Array, Box, Cell, GeometryError, Instance, Rect, Transform, Transistor,
                            compose, contact, cut_boxes, path)
from sable.layers import LICON, MCON, VIA1


def um(box):
    return tuple(round(v * 1000) for v in (box[0][0], box[0][1], box[1][0], box[1][1]))


def leaf():
    cell = Cell('unit_leaf', 920, 2720)
    cell.rect('nwell', -190, 1305, 1110, 2910, net='VPB')
    cell.rect('ndiff', 135, 235, 785, 655)
    cell.add(Transistor('nmos', Box(400, 235, 550, 655)))
    cell.rect('pdiff', 135, 1645, 785, 2485)
    cell.add(Transistor('pmoshvt', Box(400, 1645, 550, 2485)))
    cell.add(contact('ndiffc', Box(175, 360, 345, 530), net='VGND'))
    cell.add(contact('pdiffc', Box(175, 1810, 345, 2320), net='VPWR'))
    cell.add(contact('ndiffc', Box(605, 360, 775, 530), net='Y'))
    cell.add(path('li1', 170, [(260, 0), (260, 600)], net='VGND'))
    cell.rect('li1', 605, 280, 775, 610, net='Y')
    cell.rect('poly', 400, 105, 550, 235)
    cell.rect('psubdiff', 600, 2800, 800, 3100)
    cell.add(contact('mcon', Box(175, -85, 345, 85), net='VGND'))
    cell.rect('met1', 0, -240, 920, 240, net='VGND')
    cell.add(contact('via', Box(500, -130, 760, 130), net='VGND'))
    cell.rect('met2', 0, -200, 460, 200, net='VGND')
    cell.rect('nsdm', 0, -190, 920, 1015)
    cell.port('met1', 'VGND', Box(175, -85, 345, 85), 'ground', 'inout')
    cell.port('li1', 'Y', Box(605, 360, 775, 530), 'signal', 'output')
    cell.port('nwell', 'VPB', Box(175, 2635, 345, 2805), 'power', 'inout')
    cell.port('pwell', 'VNB', Box(175, 0, 345, 170), 'ground', 'inout')
    cell.rect('pwell', 0, -85, 920, 1015, net='VNB')
    cell.pins.update({'VGND': ['met1'], 'Y': ['li1'], 'VPB': ['nwell'], 'VNB': ['pwell']})
    return cell


def test_leaf_labels_sit_on_their_own_nets():
    # Each label lies on a shape of its own net and on no shape of another, as in a real leaf.
    cell = leaf()
    for label in cell.labels:
        under = [rect for rect in cell.rects if rect.layer == label.layer and rect.box.x1 < label.box.x2
                 and label.box.x1 < rect.box.x2 and rect.box.y1 < label.box.y2 and label.box.y1 < rect.box.y2]
        print(f'label {label.text} on {label.layer}: nets {sorted({rect.net for rect in under})}')
        assert under and {rect.net for rect in under} == {label.text}


def test_off_grid_fails():
    with pytest.raises(GeometryError, match='off the 5 nm grid'):
        Box(0, 0, 462, 100)
    with pytest.raises(GeometryError, match='integer'):
        Box(0, 0, 460.0, 100)
    with pytest.raises(GeometryError, match='empty'):
        Box(10, 0, 10, 100)
    with pytest.raises(GeometryError, match='off the 5 nm grid'):
        Transform(3, 0)


def test_unknown_layer_fails():
    with pytest.raises(KeyError, match='unknown layer'):
        Rect('metal9', Box(0, 0, 10, 10))


def test_path_is_manhattan():
    rects = path('met1', 140, [(0, 0), (1000, 0), (1000, 500)])
    assert [r.box for r in rects] == [Box(-70, -70, 1070, 70), Box(930, -70, 1070, 570)]
    with pytest.raises(GeometryError, match='not Manhattan'):
        path('met1', 140, [(0, 0), (100, 100)])
    with pytest.raises(GeometryError, match='even'):
        path('met1', 145, [(0, 0), (100, 0)])


def test_cut_arrays():
    # exact fits place cuts at the area's edges
    assert cut_boxes(Box(0, 0, 170, 510), LICON) == [Box(0, 0, 170, 170), Box(0, 340, 170, 510)]
    assert cut_boxes(Box(0, 0, 170, 170), MCON) == [Box(0, 0, 170, 170)]
    assert cut_boxes(Box(0, 0, 260, 260), VIA1) == [Box(55, 55, 205, 205)]
    # one step short of two cuts leaves one, centred
    assert cut_boxes(Box(0, 0, 170, 505), LICON) == [Box(0, 165, 170, 335)]
    with pytest.raises(GeometryError, match='holds no'):
        contact('ndiffc', Box(0, 0, 165, 170))
    with pytest.raises(GeometryError, match='not a contact'):
        contact('met1', Box(0, 0, 170, 170))


def test_transforms_compose():
    mirror = Transform(0, 100, 'MX')
    assert mirror.apply(10, 20) == (10, 80)
    assert compose(Transform(50, 0, 'MY'), mirror).apply(10, 20) == (40, 80)
    assert Box(0, 0, 100, 50).transformed(Transform(0, 0, 'R180')) == Box(-100, -50, 0, 0)
    with pytest.raises(GeometryError):
        Transform(0, 0, 'R90')


def test_stacked_contacts_fail():
    cell = Cell('stacked', 920, 2720)
    cell.add(contact('mcon', Box(0, 0, 170, 170)))
    cell.add(contact('via', Box(0, 0, 260, 260)))
    with pytest.raises(GeometryError, match='stacked'):
        mag.render(cell)


def test_poly_on_diffusion_must_be_a_transistor():
    cell = Cell('bad', 920, 2720)
    cell.rect('ndiff', 0, 235, 500, 655)
    cell.rect('poly', 200, 100, 350, 800)
    with pytest.raises(GeometryError, match='outside a transistor'):
        mag.render(cell)


def test_gds_round_trip(tmp_path):
    cell = leaf()
    gds.write(cell, tmp_path / 'leaf.gds')
    library = gdstk.read_gds(tmp_path / 'leaf.gds', unit=1e-6)
    top = {c.name: c for c in library.cells}['unit_leaf']
    shapes = {}
    for polygon in top.polygons:
        shapes.setdefault((polygon.layer, polygon.datatype), set()).add(um(polygon.bounding_box()))
    assert (-190, 1305, 1110, 2910) in shapes[(64, 20)]
    assert (400, 235, 550, 655) in shapes[(66, 20)] and (400, 235, 550, 655) in shapes[(65, 20)]
    assert shapes[(66, 44)] == {(175, 360, 345, 530), (175, 1810, 345, 1980), (175, 2150, 345, 2320),
                                (605, 360, 775, 530)}
    assert shapes[(67, 44)] == {(175, -85, 345, 85)}
    assert shapes[(68, 44)] == {(555, -75, 705, 75)}
    assert (600, 2800, 800, 3100) in shapes[(65, 44)]
    assert shapes[(93, 44)] == {(0, -190, 920, 1015)}
    assert shapes[(235, 4)] == {(0, 0, 920, 2720)}
    assert (175, -85, 345, 85) in shapes[(68, 16)] and (175, 0, 345, 170) in shapes[(122, 16)]
    texts = {(label.layer, label.texttype, label.text, tuple(round(v * 1000) for v in label.origin))
             for label in top.labels}
    assert texts == {(68, 5, 'VGND', (260, 0)), (67, 5, 'Y', (690, 445)),
                     (64, 5, 'VPB', (260, 2720)), (64, 59, 'VNB', (260, 85))}


def test_gds_references(tmp_path):
    child = leaf()
    parent = Cell('unit_parent', 4000, 6000, site=None)
    parent.add(Instance(child, 'x0', Transform(0, 5440, 'MX')))
    parent.add(Array(child, 'row', 3, 2, 920, 2720, Transform(920, 0)))
    gds.write(parent, tmp_path / 'parent.gds')
    library = gdstk.read_gds(tmp_path / 'parent.gds', unit=1e-6)
    top = {c.name: c for c in library.cells}['unit_parent']
    single, array = sorted(top.references, key=lambda r: r.repetition.size if r.repetition else 0)
    assert single.x_reflection and single.rotation == 0 and tuple(single.origin) == (0, 5.44)
    assert tuple(array.origin) == (0.92, 0) and array.repetition.columns == 3 and array.repetition.rows == 2
    assert tuple(round(v, 3) for v in array.repetition.spacing) == (0.92, 2.72)
    assert len(parent.flat_rects()) == 7 * len(child.rects)


def parse_mag(text):
    types, current, labels, properties, uses = {}, None, [], {}, []
    for line in text.splitlines():
        if line.startswith('<< '):
            current = line[3:-3]
        elif line.startswith('rect ') and current not in ('labels', 'properties'):
            types.setdefault(current, []).append(tuple(int(v) for v in line.split()[1:]))
        elif line.startswith('flabel '):
            labels.append(line.split())
        elif line.startswith('string '):
            key, _, value = line[7:].partition(' ')
            properties[key] = value
        elif line.startswith(('use ', 'array ', 'transform ')):
            uses.append(line)
    return types, labels, properties, uses


def test_mag_round_trip():
    types, labels, properties, uses = parse_mag(mag.render(leaf()))
    assert types['nmos'] == [(80, 47, 110, 131)]
    assert types['pmoshvt'] == [(80, 329, 110, 497)]
    assert (35, 72, 69, 106) in types['ndiffc']
    # diffusion stops at the gate and at the contact
    assert all(not (x1 < 110 and 80 < x2) for x1, y1, x2, y2 in types['ndiff'])
    assert types['viali'] == [(35, -17, 69, 17)]
    assert types['via1'] == [(100, -26, 152, 26)]
    assert properties['FIXED_BBOX'] == '0 0 184 544'
    assert properties['MASKHINTS_NSDM'] == '0 -38 184 203'
    assert [label[-1] for label in labels] == ['VGND', 'Y', 'VPB', 'VNB']
    assert labels[0][1:7] == ['metal1', 's', '35', '-17', '69', '17']


def test_mag_array_and_instance():
    child = leaf()
    parent = Cell('unit_parent', 4000, 6000, site=None)
    parent.add(Instance(child, 'x0', Transform(0, 5440, 'MX')))
    parent.add(Array(child, 'row', 3, 2, 920, 2720, Transform(920, 0)))
    _, _, _, uses = parse_mag(mag.render(parent))
    assert uses == ['use unit_leaf  x0', 'transform 1 0 0 0 -1 1088',
                    'use unit_leaf  row', 'array 0 2 184 0 1 544', 'transform 1 0 184 0 1 0']


def test_lef_pins_and_obstructions():
    text = lef.render(leaf())
    assert 'PIN VGND' in text and 'SHAPE ABUTMENT' in text
    pin_y = text.split('PIN Y')[1].split('END Y')[0]
    assert 'LAYER li1' in pin_y and 'RECT 0.605 0.280 0.775 0.610' in pin_y
    obstruction = text.split('  OBS')[1]
    assert 'LAYER li1' in obstruction and 'RECT 0.175 -0.085 0.345 0.085' in obstruction
    assert 'LAYER met2' in obstruction


def test_lef_pin_without_shape_fails():
    cell = leaf()
    cell.pins['Y'] = ['met2']
    with pytest.raises(GeometryError, match='pin Y has no shape on met2'):
        lef.render(cell)


def test_hierarchy_through_magic(tmp_path):
    # Magic reads the package's .mag of an instance and an array and streams out the package's own GDS
    from sable import rules as rule_file, xor
    from sable.leaves import sable_tap
    rules = rule_file.load()
    tap = sable_tap.draw(rules, rules.template(8))
    parent = Cell('unit_tiles', 4 * 460, 3 * 2720, site=None)
    parent.add(Instance(tap, 'flipped', Transform(0, 2 * 2720, 'MX')))
    parent.add(Array(tap, 'row', 4, 1, 460, 2720, Transform(0, 2 * 2720)))
    parent.add(Instance(tap, 'turned', Transform(460, 2720, 'R180')))
    for folder in ('mag', 'gds'):
        (tmp_path / folder).mkdir()
    for cell in (tap, parent):
        mag.write(cell, tmp_path / 'mag' / f'{cell.name}.mag')
    gds.write(parent, tmp_path / 'gds' / 'unit_tiles.gds')
    assert xor.xor_cell('unit_tiles', tmp_path / 'mag', tmp_path / 'gds', tmp_path / 'work') == []
