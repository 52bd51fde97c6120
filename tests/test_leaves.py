# Leaves against their schematics and the strategy rule

from pathlib import Path

import pytest

from sable import lef, mag
from sable.leaves import (sable_aoi21_x1, sable_inv_x2, sable_nand3_x1, sable_nand3_x2, sable_nand3_x4, sable_nor2_x1,
                          sable_tap)
from sable.strategy import strategy_for

ROOT = Path(__file__).resolve().parent.parent


def cdl_fingers(cdl_devices, name):
    """(model, width in nm) of every device line of a hand-written CDL."""
    return [(device['model'], device['w']) for device in cdl_devices(name)]


def test_inv_x2_schematic_has_the_strategy_fingers(rules, cdl_devices):
    decision = strategy_for('INV_X2', rules.template(8), rules)
    expected = []
    for device in decision.devices:
        model = 'sky130_fd_pr__nfet_01v8' if device.kind == 'nfet' else 'sky130_fd_pr__pfet_01v8_hvt'
        expected += [(model, device.finger_width_nm)] * device.fingers
    assert sorted(cdl_fingers(cdl_devices, 'sable_inv_x2')) == sorted(expected)


def test_inv_x2_layout_has_the_strategy_fingers(rules):
    template = rules.template(8)
    cell = sable_inv_x2.draw(rules, template)
    gates = {'nmos': [], 'pmoshvt': []}
    for rect in cell.rects:
        if rect.layer in gates:
            gates[rect.layer].append(rect.box.height)
    decision = strategy_for('INV_X2', template, rules)
    nfet = next(d for d in decision.devices if d.kind == 'nfet')
    pfet = next(d for d in decision.devices if d.kind == 'pfet')
    assert gates['nmos'] == [nfet.finger_width_nm] * nfet.fingers
    assert gates['pmoshvt'] == [pfet.finger_width_nm] * pfet.fingers


def test_inv_x2_draws_the_fingers_of_every_height(rules):
    # at 6 pitches the pfet takes four fingers and the leaf grows to five columns
    cell = sable_inv_x2.draw(rules, rules.template(6))
    gates = drawn_gates(cell)
    print(f'sable_inv_x2 at 6 pitches: {cell.width // rules.column_nm} columns, {gates}')
    assert gates == {'nmos': [420, 420], 'pmoshvt': [435] * 4}


@pytest.mark.parametrize('height', [6, 7, 8, 9, 10])
def test_tap_draws_at_every_height(rules, height):
    template = rules.template(height)
    cell = sable_tap.draw(rules, template)
    assert cell.height == template.height_nm
    text = mag.render(cell)
    assert 'psubdiffcont' in text and 'nsubdiffcont' in text
    assert 'CLASS CORE WELLTAP' in lef.render(cell)


def test_tap_schematic_has_only_rails(cdl_devices):
    text = (ROOT / 'cells' / 'sable_tap.cdl').read_text()
    assert '.SUBCKT sable_tap VGND VPWR' in text
    assert cdl_devices('sable_tap') == []



def drawn_gates(cell):
    """Heights of the drawn nmos and pmoshvt gates, which are the finger widths."""
    gates = {'nmos': [], 'pmoshvt': []}
    for rect in cell.rects:
        if rect.layer in gates:
            assert rect.box.width == 150
            gates[rect.layer].append(rect.box.height)
    return gates


def strategy_fingers(gate, template, rules, kind):
    decision = strategy_for(gate, template, rules)
    return sorted(d.finger_width_nm for d in decision.devices if d.kind == kind for _ in range(d.fingers))


@pytest.mark.parametrize('name, gate', [('sable_nand3_x1', 'NAND3_X1'), ('sable_nand3_x2', 'NAND3_X2'),
                                        ('sable_nand3_x4', 'NAND3_X4'), ('sable_nor2_x1', 'NOR2_X1'),
                                        ('sable_aoi21_x1', 'AOI21_X1')])
def test_gate_schematic_has_the_strategy_fingers(rules, cdl_devices, name, gate):
    template = rules.template(8)
    expected = [('sky130_fd_pr__nfet_01v8', w) for w in strategy_fingers(gate, template, rules, 'nfet')]
    expected += [('sky130_fd_pr__pfet_01v8_hvt', w) for w in strategy_fingers(gate, template, rules, 'pfet')]
    print(f'{name} schematic: {len(expected)} devices')
    assert sorted(cdl_fingers(cdl_devices, name)) == sorted(expected)


@pytest.mark.parametrize('height', [8, 9, 10])
def test_nand3_x1_layout_has_the_strategy_fingers(rules, height):
    template = rules.template(height)
    gates = drawn_gates(sable_nand3_x1.draw(rules, template))
    print(f'sable_nand3_x1 at {height} pitches: nmos {gates["nmos"]}, pmoshvt {gates["pmoshvt"]}')
    assert sorted(gates['nmos']) == strategy_fingers('NAND3_X1', template, rules, 'nfet')
    assert sorted(gates['pmoshvt']) == strategy_fingers('NAND3_X1', template, rules, 'pfet')


def test_nand3_x1_refuses_other_fingering(rules):
    # at 6 pitches the nfets take three chains under two pfet fingers for each input
    with pytest.raises(ValueError, match='takes two chains in each row, the logic stage has 3 and 2'):
        sable_nand3_x1.draw(rules, rules.template(6))


def test_nand3_x1_refuses_a_short_pfet_row(rules):
    # at 7 pitches the C loop over the pfet row does not fit under the top rail
    with pytest.raises(ValueError, match='no room for the loop over a pfet row'):
        sable_nand3_x1.draw(rules, rules.template(7))


@pytest.mark.parametrize('leaf, pins', [(sable_inv_x2, 'A Y'), (sable_nand3_x1, 'A B C Y'),
                                        (sable_nand3_x2, 'A B C Y'), (sable_nand3_x4, 'A B C Y'),
                                        (sable_nor2_x1, 'A B Y'), (sable_aoi21_x1, 'A1 A2 B1 Y')])
def test_pins_on_column_centres(rules, leaf, pins):
    cell = leaf.draw(rules, rules.template(8))
    centres = {}
    for label in cell.labels:
        if label.text in pins.split():
            centres[label.text] = (label.box.x1 + label.box.x2) // 2
    print(f'{leaf.NAME} pin centres {centres}')
    assert sorted(centres) == pins.split()
    for x in centres.values():
        assert (x - rules.column_nm // 2) % rules.column_nm == 0


def test_mag_does_not_depend_on_string_hashing():
    # Seeds 0 and 5 gave two different tilings of sable_nand3_x1 before the winners were ordered.
    import os
    import subprocess
    import sys
    script = ('from sable import rules, mag\n'
              'from sable.leaves import sable_nand3_x1\n'
              'r = rules.load()\n'
              'print(mag.render(sable_nand3_x1.draw(r, r.template(8))))\n')
    texts = set()
    for seed in ('0', '5', '6', '7'):
        result = subprocess.run([sys.executable, '-c', script], capture_output=True, text=True, check=True,
                                env=dict(os.environ, PYTHONHASHSEED=seed))
        texts.add(result.stdout)
    print(f'sable_nand3_x1 .mag under four hash seeds: {len(texts)} distinct')
    assert len(texts) == 1
