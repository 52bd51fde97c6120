# Placer units

import dataclasses

import pytest

from sable import pins, placer
from sable.geometry import Box, Cell
from sable.placer import Drawing, PlacerError, Position, StagePlan, join_to, pin_candidates, place_pins
from sable.strategy import strategy_for
from sable.template import NPC_ENCLOSURE, contact_npc, slice_cell

HEIGHT = 8
# keep the one-column pin boxes clear of both rails
LEVEL = 1275


def nodes(positions):
    return [position for position in positions if position.kind == 'node']


def lines(positions):
    return [position for position in positions if position.kind == 'line']


def decision(rules, gate):
    return strategy_for(gate, rules.template(HEIGHT), rules)


# column plans

def test_nand_plan_mirrors_its_chains():
    positions = placer.nand_positions(2, 2, ('C', 'B', 'A'), 'Y')
    print(f'lines {[line.n for line in lines(positions)]}, nfet nodes {[node.n for node in nodes(positions)]}')
    assert [position.kind for position in positions] == ['node', 'line'] * 6 + ['node']
    assert [line.n for line in lines(positions)] == ['C', 'B', 'A', 'A', 'B', 'C']
    assert [line.p for line in lines(positions)] == ['C', 'B', 'A', 'A', 'B', 'C']
    assert [node.n for node in nodes(positions)] == ['Y', '', '', 'VGND', '', '', 'Y']
    assert [node.p for node in nodes(positions)] == ['Y', 'VPWR', 'Y', 'VPWR', 'Y', 'VPWR', 'Y']


def test_nand_plan_with_fewer_pfet_fingers_leaves_the_last_lines_bare():
    positions = placer.nand_positions(3, 2, ('C', 'B', 'A'), 'Y')
    print(f'pfet lines {[line.p for line in lines(positions)]}, pfet nodes {[node.p for node in nodes(positions)]}')
    assert [line.n for line in lines(positions)] == ['C', 'B', 'A', 'A', 'B', 'C', 'C', 'B', 'A']
    assert [line.p for line in lines(positions)] == ['C', 'B', 'A', 'A', 'B', 'C', None, None, None]
    assert [node.n for node in nodes(positions)] == ['Y', '', '', 'VGND', '', '', 'Y', '', '', 'VGND']
    assert [node.p for node in nodes(positions)] == ['Y', 'VPWR', 'Y', 'VPWR', 'Y', 'VPWR', 'Y', None, None, None]


def test_inverter_plan_with_more_pfet_fingers():
    positions = placer.inverter_positions(2, 4, 'A', 'Y')
    print(f'lines {[(line.n, line.p) for line in lines(positions)]}, '
          f'nodes {[(node.n, node.p) for node in nodes(positions)]}')
    assert [(line.n, line.p) for line in lines(positions)] == [('A', 'A'), ('A', 'A'), (None, 'A'), (None, 'A')]
    assert [node.n for node in nodes(positions)] == ['VGND', 'Y', 'VGND', None, None]
    assert [node.p for node in nodes(positions)] == ['VPWR', 'Y', 'VPWR', 'Y', 'VPWR']


def walk_edges(walk):
    nodes, inputs = walk
    return sorted((net, *sorted((a, b))) for net, a, b in zip(inputs, nodes, nodes[1:]))


def test_walks_use_every_finger_once_and_end_on_no_stack_node():
    # two A1-A2 stacks and a lone B1, as AOI21's nfet row at 8 pitches
    edges = [('A1', 'Y', '~0'), ('A2', '~0', 'VGND'), ('A1', 'Y', '~1'), ('A2', '~1', 'VGND'), ('B1', 'Y', 'VGND')]
    walks = placer.euler_walks(edges)
    print(f'{len(walks)} walks, first {walks[0]}')
    assert walks
    for walk in walks:
        assert walk_edges(walk) == sorted((net, *sorted((a, b))) for net, a, b in edges)
        assert not walk[0][0].startswith('~') and not walk[0][-1].startswith('~')


def test_walks_of_a_star_are_none():
    # three devices from one net to three others cannot lie in one diffusion strip
    walks = placer.euler_walks([('A', 'Y', 'P'), ('B', 'Y', 'Q'), ('C', 'Y', 'R')])
    print(f'star: {len(walks)} walks')
    assert walks == []


def test_walk_limit_stops_the_search():
    edges = [('A', 'M', 'VPWR')] * 3 + [('B', 'M', 'VPWR')] * 3 + [('C', 'Y', 'M')] * 3
    assert len(placer.euler_walks(edges, limit=5)) == 5
    print(f'limit 5 of {len(placer.euler_walks(edges))} walks')


def test_nfet_walk_goes_only_under_lines_of_its_inputs():
    p_walk = (('Y', 'MID', 'Y', 'MID', 'VPWR', 'MID', 'VPWR'), ('B', 'B', 'B', 'A', 'A', 'A'))
    n_walk = (('VGND', 'Y', 'VGND'), ('B', 'A'))
    rows = placer.merged_rows(p_walk, n_walk, 'Y')
    print(f'{len(rows)} places for B A under B B B A A A')
    assert len(rows) == 1
    assert [(position.n, position.p) for position in rows[0] if position.kind == 'node'] == [
        (None, 'Y'), (None, 'MID'), ('VGND', 'Y'), ('Y', 'MID'), ('VGND', 'VPWR'), (None, 'MID'), (None, 'VPWR')]
    assert placer.merged_rows(p_walk, (('VGND', 'Y', 'VGND'), ('A', 'C')), 'Y') == []


def walked(nodes, inputs):
    """Positions of one row's walk, with the nfet row empty."""
    positions = []
    for k, net in enumerate(nodes):
        positions.append(Position('node', None, net))
        if k < len(inputs):
            positions.append(Position('line', None, inputs[k]))
    return positions


def test_run_around_an_output_strap_is_contacted_line_by_line():
    # the B lines stand either side of the pfet output node, whose strap takes its column
    positions = walked(('MID', 'Y', 'MID', 'VPWR', 'MID'), ('B', 'B', 'A', 'A'))
    layout = placer.bridged_contacts(positions, 'Y')
    print(f'contacts {layout["contacts"]}, tracked {layout["tracked"]}, lifted {layout["lifted"]}')
    assert layout['contacts'] == [('B', [1], 1), ('B', [3], 3), ('A', [5, 7], 6)]
    assert layout['singles'] == [1, 3] and layout['blocked'] == {2}
    assert layout['tracked'] == [] and layout['lifted'] == ['B']


def test_joined_inputs_take_the_track_then_met1_and_refuse_a_third():
    positions = walked(('VPWR', 'MID', 'VPWR', 'MID', 'VPWR', 'MID', 'VPWR'), ('A', 'B', 'A', 'B', 'C', 'C'))
    layout = placer.bridged_contacts(positions, 'Y')
    print(f'two joined inputs: tracked {layout["tracked"]}, lifted {layout["lifted"]}')
    assert layout['tracked'] == ['A'] and layout['lifted'] == ['B']
    positions = walked(('VPWR', 'MID', 'VPWR', 'MID', 'VPWR', 'MID', 'VPWR'), ('A', 'B', 'C', 'A', 'B', 'C'))
    with pytest.raises(PlacerError, match='inputs A, B, C need joining') as error:
        placer.bridged_contacts(positions, 'Y')
    print(f'three joined inputs: {error.value}')


def test_contacted_line_keeps_its_pad_off_a_strap():
    plan = StagePlan('probe', 'NOR2', ('A',), 'Y', 0, 0, 0, 0, walked(('MID', 'Y', 'MID'), ('A', 'A')))
    plain = placer.node_xs(plan, 0, (), {2})
    spaced = placer.node_xs(plan, 0, (1, 3), {2})
    print(f'plain {plain}, spaced {spaced}')
    assert plain == [0, 215, 430, 645, 860]
    assert spaced[2] - spaced[1] == placer.STRAP_TO_PAD == 420 and spaced[3] - spaced[2] == 420
    # a pad 420 nm from a strap's centre keeps li.3: half a cut, 0.17 um and half a wide pad
    assert placer.STRAP_TO_PAD - placer.HALF_CUT - (placer.HALF_CUT + placer.LI_OVERLAP) == placer.LI_SPACE


def test_walked_plans_give_every_device_its_fingers(rules):
    for gate, order in (('NOR2_X1', ('B', 'A')), ('AOI21_X1', ('A1', 'A2', 'B1'))):
        plan = placer.column_plan(decision(rules, gate), order)[0]
        counts = {}
        for line in lines(plan.positions):
            for kind, net in (('nfet', line.n), ('pfet', line.p)):
                if net:
                    counts[kind, net] = counts.get((kind, net), 0) + 1
        expected = {(device.kind, device.name.split('_', 1)[1]): device.fingers
                    for device in decision(rules, gate).stages[0].devices}
        print(f'{gate}: {len(plan.alternatives) + 1} walks, fingers {counts}')
        assert counts == expected


def test_walked_plan_refuses_a_wrong_order(rules):
    with pytest.raises(PlacerError, match='a AOI21 stage takes 3 inputs, the order names 2'):
        placer.column_plan(decision(rules, 'AOI21_X1'), ('A1', 'B1'))


def test_buffered_nand_plan_chains_its_stages(rules):
    plans = placer.column_plan(decision(rules, 'NAND3_X4'), ('C', 'B', 'A'))
    for plan in plans:
        print(f'{plan.name} {plan.function}: inputs {plan.input_names}, output {plan.output}, '
              f'{plan.n_fingers} nfet and {plan.p_fingers} pfet fingers')
    assert [(plan.function, plan.input_names, plan.output) for plan in plans] == [
        ('NAND3', ('C', 'B', 'A'), 'X0'), ('INV', ('X0',), 'X1'), ('INV', ('X1',), 'Y')]
    assert [line.n for line in plans[0].lines] == ['C', 'B', 'A', 'A', 'B', 'C']
    assert {line.n for line in plans[1].lines} == {'X0'}
    assert {line.n for line in plans[2].lines} == {'X1'}
    assert nodes(plans[2].positions)[1].n == 'Y'


def test_column_plan_refuses_other_functions(rules):
    real = decision(rules, 'INV_X1')
    stage = dataclasses.replace(real.stages[0], function='XOR2')
    with pytest.raises(PlacerError, match='does not draw XOR2 stages') as error:
        placer.column_plan(dataclasses.replace(real, stages=(stage,)), ('A', 'B'))
    print(f'XOR2 stage: {error.value}')


def test_column_plan_refuses_more_pfet_than_nfet_fingers(rules):
    real = decision(rules, 'NAND3_X1')
    stage = real.stages[0]
    nfet_fingers = {device.fingers for device in stage.devices if device.kind == 'nfet'}.pop()
    devices = tuple(dataclasses.replace(device, fingers=nfet_fingers + 1) if device.kind == 'pfet' else device
                    for device in stage.devices)
    widened = dataclasses.replace(real, stages=(dataclasses.replace(stage, devices=devices),))
    with pytest.raises(PlacerError, match='more pfet than nfet fingers') as error:
        placer.column_plan(widened, ('C', 'B', 'A'))
    print(f'{nfet_fingers} nfet and {nfet_fingers + 1} pfet fingers: {error.value}')


# node positions

def test_pitch_constants():
    pitches = (placer.NODE_TO_LINE, placer.PITCH, placer.CLOSE_PITCH, placer.PADS_PITCH, placer.PAD_LINE_PITCH)
    print(f'node to line, contacted, uncontacted, two pads, one pad: {pitches}')
    assert pitches == (215, 430, 360, 500, 420)


def test_node_xs_keeps_each_pitch_exactly():
    # put gate contacts on lines 5, 7 and 11
    positions = [
        Position('node', 'Y', 'Y'),
        Position('line', 'A', 'A'),
        Position('node', '', None),
        Position('line', 'B', 'B'),
        Position('node', 'VGND', None),
        Position('line', 'C', 'C'),
        Position('node', 'Y', None),
        Position('line', 'A', 'A'),
        Position('node', '', None),
        Position('line', 'B', 'B'),
        Position('node', None, 'VPWR'),
        Position('line', 'C', 'C'),
        Position('node', 'VGND', None),
    ]
    plan = StagePlan('hand', 'NAND3', ('A', 'B', 'C'), 'Y', 420, 420, 1, 1, positions)
    xs = placer.node_xs(plan, 1000, contacts_on_lines={5, 7, 11})
    line_xs = xs[1::2]
    steps = [b - a for a, b in zip(line_xs, line_xs[1:])]
    print(f'x {xs}, line steps {steps}')

    # check the line pitches
    assert steps == [360, 430, 500, 420, 430]
    assert steps[2] not in (495, 505)

    # check the nodes
    assert xs[0] == 1000 and xs[1] == 1215
    assert all(xs[index] == (xs[index - 1] + xs[index + 1]) // 2 for index in range(2, len(xs) - 1, 2))
    assert xs[-1] == xs[-2] + 215


def test_node_xs_keeps_pads_apart_across_an_uncontacted_node():
    positions = [Position('node', 'Y', None), Position('line', 'A', None), Position('node', '', None),
                 Position('line', 'B', None), Position('node', 'VGND', None)]
    plan = StagePlan('hand', 'NAND3', ('A', 'B'), 'Y', 420, 420, 1, 0, positions)
    bare = placer.node_xs(plan, 0)
    padded = placer.node_xs(plan, 0, contacts_on_lines={1, 3})
    print(f'bare {bare}, both lines padded {padded}')
    assert bare == [0, 215, 395, 575, 790]
    assert padded == [0, 215, 465, 715, 930]


# joins

SQUARE = Box(145, 1000, 315, 1170)


def test_join_sideways_reaches_into_the_shape():
    right = join_to(SQUARE, Box(600, 500, 800, 1700))
    left = join_to(Box(605, 1000, 775, 1170), Box(100, 500, 320, 1700))
    print(f'to the right {right}, to the left {left}')
    assert right == Box(145, 1000, 605, 1170)
    assert left == Box(315, 1000, 775, 1170)


def test_join_up_and_down_runs_through_the_shape():
    above = join_to(Box(400, 1000, 570, 1170), Box(0, 1500, 1000, 1700))
    below = join_to(Box(400, 1000, 570, 1170), Box(0, 300, 1000, 500))
    narrow = join_to(SQUARE, Box(200, 1500, 260, 1700))
    print(f'shape above {above}, below {below}, narrower than the box {narrow}')
    assert above == Box(400, 1000, 570, 1700)
    assert below == Box(400, 300, 570, 1170)
    assert narrow == Box(145, 1000, 315, 1700)


def test_join_widens_a_side_close_to_the_shape_side():
    # widen sideways joins to shape sides under 170 nm off
    kept = join_to(SQUARE, Box(600, 830, 800, 1340))
    widened = join_to(SQUARE, Box(600, 835, 800, 1335))
    print(f'shape 170 nm below and above {kept}, 165 nm below and above {widened}')
    assert kept == Box(145, 1000, 605, 1170)
    assert widened == Box(145, 835, 605, 1335)

    # widen up and down joins the same way in x
    kept = join_to(SQUARE, Box(-25, 1500, 485, 1700))
    widened = join_to(SQUARE, Box(-20, 1500, 480, 1700))
    print(f'shape sides 170 nm out {kept}, 165 nm out {widened}')
    assert kept == Box(145, 1000, 315, 1700)
    assert widened == Box(-20, 1000, 480, 1700)


def test_join_is_none_without_a_shared_height_or_overlap():
    apart = join_to(SQUARE, Box(600, 1500, 800, 1700))
    partial = join_to(SQUARE, Box(600, 1050, 800, 1700))
    abutting = join_to(SQUARE, Box(315, 1500, 500, 1700))
    print(f'apart {apart}, shape short of the box height {partial}, abutting in x {abutting}')
    assert apart is None and partial is None and abutting is None


# pin search

def one_column(rules, level=LEVEL, below=170, above=170):
    """A cell of one column whose net A square at level admits one pin box, fenced by net B li1 at the gaps."""
    cell = Cell('pin_case', rules.column_nm, rules.template(HEIGHT).height_nm, site=None)
    cell.rect('li1', 145, level, 315, level + 170, net='A')
    cell.rect('li1', 145, level - below - 170, 315, level - below, net='B')
    cell.rect('li1', 145, level + 170 + above, 315, level + 340 + above, net='B')
    return cell


def pin_boxes(cell, rules, net='A'):
    taken = [(rect.box, rect.net) for rect in cell.rects if rect.layer == 'li1']
    return [box for _, _, box, _ in pin_candidates(cell, rules, net, taken)]


def kept(level=LEVEL):
    return [Box(145, level, 315, level + 170)]


def test_the_fenced_square_admits_one_box(rules):
    cell = one_column(rules)
    shifted = Box(145, LEVEL + 10, 315, LEVEL + 180)
    print(f'candidates {pin_boxes(cell, rules)}, landing {pins.landing(kept()[0])}')
    assert pin_boxes(cell, rules) == kept()
    assert placer.clearance(join_to(shifted, kept()[0]), cell.rects[2].box) == 160


@pytest.mark.parametrize('gap, boxes', [(170, kept()), (165, [])])
def test_pin_keeps_li_spacing_from_other_nets(rules, gap, boxes):
    cell = one_column(rules, above=gap)
    print(f'net B li1 {gap} nm above the box: candidates {pin_boxes(cell, rules)}')
    assert pin_boxes(cell, rules) == boxes


@pytest.mark.parametrize('gap, boxes', [(140, kept()), (135, [])])
def test_landing_keeps_met1_spacing_from_other_nets(rules, gap, boxes):
    cell = one_column(rules)
    landing = pins.landing(kept()[0])
    cell.rect('met1', landing.x1, landing.y2 + gap, landing.x2, landing.y2 + gap + 200, net='B')
    print(f'net B met1 {gap} nm above the landing: candidates {pin_boxes(cell, rules)}')
    assert pin_boxes(cell, rules) == boxes


# The LEF gives a leaf's met1 as an obstruction, so a router reaching the pin must clear its own net's too.
@pytest.mark.parametrize('gap, boxes', [(140, kept()), (135, []), (-50, [])])
def test_landing_keeps_met1_spacing_from_its_own_net(rules, gap, boxes):
    cell = one_column(rules)
    landing = pins.landing(kept()[0])
    cell.rect('met1', landing.x1, landing.y1 - gap - 200, landing.x2, landing.y1 - gap, net='A')
    where = 'overlapping' if gap < 0 else f'{gap} nm below'
    print(f'net A met1 {where} the landing: candidates {pin_boxes(cell, rules)}')
    assert pin_boxes(cell, rules) == boxes


@pytest.mark.parametrize('gap, boxes', [(190, kept()), (185, [])])
def test_box_keeps_mcon_spacing(rules, gap, boxes):
    cell = one_column(rules)
    cell.rect('mcon', 145, LEVEL + 170 + gap, 315, LEVEL + 340 + gap, net='B')
    print(f'mcon {gap} nm above the box: candidates {pin_boxes(cell, rules)}')
    assert pin_boxes(cell, rules) == boxes


def test_box_may_be_an_mcon(rules):
    cell = one_column(rules)
    cell.rect('mcon', 145, LEVEL, 315, LEVEL + 170, net='A')
    print(f'mcon on the box: candidates {pin_boxes(cell, rules)}')
    assert pin_boxes(cell, rules) == kept()


@pytest.mark.parametrize('level, gap, boxes', [
    (425, 140, kept(425)), (420, 135, []), (2125, 140, kept(2125)), (2130, 135, [])])
def test_landing_keeps_met1_spacing_from_the_rails(rules, level, gap, boxes):
    cell = one_column(rules, level=level)
    landing = pins.landing(kept(level)[0])
    half_rail = rules.rail_nm // 2
    assert min(landing.y1 - half_rail, cell.height - half_rail - landing.y2) == gap
    print(f'landing {gap} nm from a rail: candidates {pin_boxes(cell, rules)}')
    assert pin_boxes(cell, rules) == boxes


# pin placement

def two_columns(rules):
    """Net A can take either column and prefers the first; net B can take only the first."""
    cell = Cell('pins_case', 2 * rules.column_nm, rules.template(HEIGHT).height_nm, site=None)
    cell.rect('li1', 145, 1000, 775, 1170, net='A')
    cell.rect('li1', 145, 1600, 315, 1770, net='B')
    # block net B's landing in the second column
    cell.rect('met1', 530, 1500, 850, 1900, net='Z')
    return cell


def columns_of(cell, rules):
    return {label.text: (label.box.x1 + label.box.x2) // 2 // rules.column_nm for label in cell.labels}


def test_pin_candidates_of_the_two_column_case(rules):
    cell = two_columns(rules)
    taken = [(rect.box, rect.net) for rect in cell.rects if rect.layer == 'li1']
    options = {net: [index for _, index, _, _ in pin_candidates(cell, rules, net, taken)] for net in 'AB'}
    print(f'columns that take each net: {options}')
    assert options == {'A': [0, 1], 'B': [0]}


@pytest.mark.parametrize('wanted', [[('A', 'input'), ('B', 'output')], [('B', 'output'), ('A', 'input')]])
def test_place_pins_gives_each_net_a_column(rules, wanted):
    cell = two_columns(rules)
    place_pins(Drawing(cell, rules, rules.template(HEIGHT)), wanted)
    print(f'wanted {[net for net, _ in wanted]}: columns {columns_of(cell, rules)}')
    assert columns_of(cell, rules) == {'A': 1, 'B': 0}
    assert {label.text: label.direction for label in cell.labels} == dict(wanted)


def test_place_pins_names_the_net_without_a_candidate(rules):
    cell = one_column(rules)
    # put net C's only li1 165 nm above the upper fence
    fence = cell.rects[2].box
    cell.rect('li1', 145, fence.y2 + 165, 315, fence.y2 + 335, net='C')
    with pytest.raises(PlacerError, match=r'\(C at 8 pitches\)') as error:
        place_pins(Drawing(cell, rules, rules.template(HEIGHT)), [('A', 'input'), ('C', 'output')])
    print(f'net C without a candidate: {error.value}')


@pytest.mark.parametrize('gap, apart', [(265, False), (270, True)])
def test_contact_npc_joins_the_band_within_npc_2(rules, gap, apart):
    # a gate contact whose npc stands gap nm above the band: apart at npc.2's 0.27 um, joined below it
    template = rules.template(8)
    cell = slice_cell('npc_case', 3, template, rules)
    y1 = template.npc_top + gap + NPC_ENCLOSURE
    contact_npc(cell, template, [Box(605, y1, 775, y1 + 170)])
    boxes = sorted((rect.box for rect in cell.rects if rect.layer == 'npc'), key=lambda box: (box.x1, box.y1))
    print(f'npc {gap} nm above the band: {boxes}')
    local = [box for box in boxes if box.x1 == 505]
    assert len(local) == 1
    assert (local[0].y1 > template.npc_top) == apart
