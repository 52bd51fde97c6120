# Placer at every height

from collections import Counter

import pytest
from magic_drc import magic_drc_boxes

from sable import gds, pins
from sable.connect import Connectivity
from sable.geometry import Cell, Instance, Transform, check_cuts
from sable.leaves import (sable_aoi21_x1, sable_inv_x2, sable_nand3_x1, sable_nand3_x2, sable_nand3_x4, sable_nor2_x1,
                          sable_tap)
from sable.placer import PlacerError
from sable.strategy import Strategy, StrategyError, strategy_for

GATES = [sable_inv_x2, sable_nand3_x1, sable_nand3_x2, sable_nand3_x4, sable_nor2_x1, sable_aoi21_x1]
HEIGHTS = [6, 7, 8, 9, 10]

# Pairs that the strategy rule lets through but the placer cannot draw yet, each a listed miss
MISSES = {
    ('sable_nand3_x1', 6): 'three nfet chains under two pfet fingers for each input: the looped drawing takes '
                           'two chains, the met1 drawing as many pfet as nfet chains',
    ('sable_nand3_x1', 7): 'the loop over the pfet row does not fit under the top rail, and the met1 drawing\'s '
                           'bar over the pfet contacts comes within m1.2 of the VPWR rail',
    ('sable_nand3_x2', 6): 'the output-buffer logic stage has three nfet chains under two pfet fingers for each '
                           'input, as NAND3_X1 at 6 pitches',
    ('sable_nand3_x2', 7): 'four chains take only the met1 drawing, whose output bar over the pfet contacts comes '
                           'within m1.2 of the VPWR rail in 2.38 um',
    ('sable_aoi21_x1', 7): 'the li1 track and the gate contacts do not fit under a pfet row starting at 1.38 um',
    ('sable_aoi21_x1', 9): 'the 0.675 um A1 and A2 nfets leave the gate contacts, over the output bar and the li1 '
                           'track, too little room under a pfet row starting at 1.68 um',
}
PAIRS = [pytest.param(leaf, height, id=f'{leaf.NAME}-{height}',
                      marks=[pytest.mark.xfail(strict=True, raises=PlacerError, reason=MISSES[leaf.NAME, height])]
                      if (leaf.NAME, height) in MISSES else [])
         for leaf in GATES for height in HEIGHTS]


def expected_fingers(decision):
    """(layer, finger width) counts that the strategy's devices give."""
    counts = Counter()
    for device in decision.devices:
        counts['nmos' if device.kind == 'nfet' else 'pmoshvt', device.finger_width_nm] += device.fingers
    return counts


def input_gates(decision):
    """Gates that each input of the logic stage reaches, over both rows."""
    counts = Counter()
    for device in decision.stages[0].devices:
        counts[device.name.split('_', 1)[1]] += device.fingers
    return counts


@pytest.mark.parametrize('leaf, height', PAIRS)
def test_gate_draws_or_does_not_fit(rules, leaf, height):
    template = rules.template(height)
    decision = strategy_for(leaf.GATE, template, rules)
    if decision.strategy == Strategy.NO_FIT:
        with pytest.raises(StrategyError, match=f'{leaf.GATE} does not fit at {height} pitches'):
            leaf.draw(rules, template)
        print(f'{leaf.NAME} at {height} pitches: refused, {leaf.GATE} does not fit (strategy rule)')
        return
    cell = leaf.draw(rules, template)

    # check cuts, pads and fingers
    cuts = check_cuts(cell)
    problems = pins.pad_problems(cell, rules, cell.height)
    drawn = Counter((rect.layer, rect.box.height) for rect in cell.rects if rect.layer in ('nmos', 'pmoshvt'))
    print(f'{leaf.NAME} at {height} pitches: {decision.strategy}, {cell.width // rules.column_nm} columns, '
          f'{cuts} cuts, fingers {dict(drawn)}')
    assert problems == []
    assert drawn == expected_fingers(decision)

    # trace each pin's net: inputs reach their own fingers' gates, the output only diffusion
    connectivity = Connectivity(cell.name, cell.flat_rects())
    nets = {}
    for name, box in pins.signal_pins(cell):
        nets[name] = connectivity.components_under('li1', box)
        gates, diffusion = connectivity.reach(nets[name])
        if name == 'Y':
            assert gates == [] and diffusion
        else:
            assert len(gates) == input_gates(decision)[name]
    names = sorted(nets)
    assert names == sorted(set(input_gates(decision)) | {'Y'})
    for index, name in enumerate(names):
        for other in names[index + 1:]:
            assert not nets[name] & nets[other], f'{name} and {other} share a net'


def stubbed(rules, leaf, height):
    """A tap slice, then the leaf with the macro's stub on each signal pin, named for its height."""
    template = rules.template(height)
    tap = sable_tap.draw(rules, template)
    cell = leaf.draw(rules, template)
    tap.name += f'_h{height}'
    cell.name += f'_h{height}'
    top = Cell(f'{cell.name}_stubbed', tap.width + cell.width, cell.height, site=None)
    top.add(Instance(tap, 'tap'))
    top.add(Instance(cell, 'leaf', Transform(tap.width, 0)))
    for net, box in pins.signal_pins(cell):
        top.add(pins.stub(box.moved(tap.width, 0), net))
    return tap, top


def test_magic_finds_no_error_in_any_drawing(rules, tmp_path):
    # The tap slice is there because Magic asks every leaf to lie within reach of a tap. Its own
    # errors at 6 and 7 pitches are the open item of its p-tap, so errors wholly inside it are
    # reported apart and not held against the leaf.
    names, taps = [], {}
    for leaf in GATES:
        for height in HEIGHTS:
            try:
                tap, top = stubbed(rules, leaf, height)
            except (PlacerError, StrategyError) as error:
                print(f'{leaf.NAME} at {height} pitches: not drawn ({str(error)[:80]})')
                continue
            gds.write(top, tmp_path / f'{top.name}.gds')
            names.append(top.name)
            taps[top.name] = tap.width

    # plant a control: a 0.1 um wide li1 bar in the middle of a leaf beside the faulty tap at 6 pitches
    tap, control = stubbed(rules, sable_inv_x2, 6)
    control.name = 'control_stubbed'
    control.rect('li1', tap.width + 600, 1000, tap.width + 700, 1300)
    gds.write(control, tmp_path / f'{control.name}.gds')
    taps[control.name] = tap.width
    found = magic_drc_boxes(tmp_path, names + [control.name], from_gds=True)
    leaf_errors = {}
    for name in names:
        in_tap = [why for why, box in found[name] if box[2] <= taps[name]]
        rest = [(why, box) for why, box in found[name] if box[2] > taps[name]]
        print(f'{name}: {len(rest)} errors in the leaf, {len(in_tap)} in the tap {sorted(set(in_tap))}')
        leaf_errors[name] = rest
    refused = sum(strategy_for(leaf.GATE, rules.template(height), rules).strategy == Strategy.NO_FIT
                  for leaf in GATES for height in HEIGHTS)
    assert len(names) == len(GATES) * len(HEIGHTS) - len(MISSES) - refused
    control = [why for why, box in found['control_stubbed'] if box[2] > taps['control_stubbed']]
    print(f'control: {len(control)} errors in the leaf {sorted(set(control))}')
    assert any('(li.1)' in why for why in control)
    assert all(errors == [] for errors in leaf_errors.values()), leaf_errors


def test_placer_refuses_with_its_reason(rules):
    # the placer names the gate, the height and each drawing's reason
    with pytest.raises(PlacerError, match=r'sable_nand3_x1: the placer cannot draw NAND3_X1 at 6 pitches: .*two chains'):
        sable_nand3_x1.draw(rules, rules.template(6))
    print('sable_nand3_x1 at 6 pitches: refused by the placer with its reasons')
