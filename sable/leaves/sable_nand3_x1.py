# NAND3_X1 leaf

from sable import pins
from sable.geometry import Box, Transistor, contact
from sable.strategy import Strategy, fitting
from sable.template import (CONTACT_END, CUT, LI_OVERLAP, LI_RAIL_HALF, LI_SPACE, NPC_ENCLOSURE,
                            POLY_CONTACT_TO_NDIFF, POLY_CONTACT_TO_PDIFF, POLY_END, POLY_ENDCAP, POLY_SIDE,
                            POLY_SPACE, body_ports, logic_implants, slice_cell)

NAME = 'sable_nand3_x1'
GATE = 'NAND3_X1'
COLUMNS = 7

# Two mirrored nfet stacks share the Y drain at both ends and VGND in the middle, so only
# three nfet nodes are contacted. Every pfet node is contacted, alternating Y and VPWR.
GATES = ['C', 'B', 'A', 'A', 'B', 'C']
NFET_NODES = ['Y', None, None, 'VGND', None, None, 'Y']
PFET_NODES = ['Y', 'VPWR', 'Y', 'VPWR', 'Y', 'VPWR', 'Y']

# Node pitch of contact 0.17, licon.11 0.055 each side and gate 0.15
NODE_PITCH = 430
GATE_OFFSET = 225
LENGTH = 150
FIRST_NODE = 225
DIFF_ENCLOSURE = 40
# The Y bar is labelled over the fifth node, whose column centre no other pin takes.
Y_NODE = 4


def node_x(index):
    return FIRST_NODE + index * NODE_PITCH


def gate_x(index):
    x = node_x(index) + GATE_OFFSET
    return x, x + LENGTH


def plan(template, nfet_width, pfet_width):
    """y of every level from the bottom rail up, or ValueError where the height holds no such plan."""
    levels = {}
    levels['ndiff'] = (template.ndiff_bottom, template.ndiff_bottom + nfet_width)
    ncut = template.ndiff_bottom + CONTACT_END
    levels['ncut'] = (ncut, ncut + CUT)

    # B join track, then the gap contacts and the Y bar
    track = ncut + CUT + LI_SPACE
    levels['track'] = (track, track + CUT)
    gap_cut = max(track + CUT + LI_SPACE, levels['ndiff'][1] + POLY_CONTACT_TO_NDIFF)
    levels['gap_cut'] = (gap_cut, gap_cut + CUT)
    bar = gap_cut + CUT + LI_SPACE
    levels['y_bar'] = (bar, bar + CUT)

    # pfet row above the Y bar
    pdiff = max(bar + CUT + LI_SPACE - CONTACT_END, template.pdiff_bottom, gap_cut + CUT + POLY_CONTACT_TO_PDIFF)
    levels['pdiff'] = (pdiff, pdiff + pfet_width)
    pcut = pdiff + CONTACT_END
    levels['pcut'] = (pcut, pcut + CUT)
    if pdiff + pfet_width > template.pdiff_top:
        raise ValueError(f'{NAME}: the pfet row ends at {pdiff + pfet_width} nm, above the '
                         f'template\'s {template.pdiff_top} nm')

    # C loop over the pfet row, with its contact below the top rail's li1
    line_top = pdiff + pfet_width + POLY_ENDCAP
    loop = line_top + POLY_SPACE
    levels['loop'] = (loop, loop + LENGTH)
    top_cut = pdiff + pfet_width + POLY_CONTACT_TO_PDIFF
    levels['top_cut'] = (top_cut, top_cut + CUT)
    levels['line_top'] = line_top
    rail_li = template.height_nm - LI_RAIL_HALF
    if top_cut + CUT > rail_li - LI_SPACE or loop + LENGTH > template.height_nm - POLY_SPACE // 2:
        raise ValueError(f'{NAME}: no room for the C loop above a pfet row ending at {pdiff + pfet_width} nm')
    return levels


def draw(rules, template):
    decision = fitting(GATE, template, rules)
    fingers = {device.fingers for device in decision.devices}
    if decision.strategy != Strategy.FOLDED or fingers != {2}:
        raise ValueError(f'{NAME} is drawn with two fingers in each row, the strategy gives '
                         f'{decision.strategy} with {sorted(fingers)} fingers')
    nfet_width = {d.finger_width_nm for d in decision.devices if d.kind == 'nfet'}.pop()
    pfet_width = {d.finger_width_nm for d in decision.devices if d.kind == 'pfet'}.pop()
    levels = plan(template, nfet_width, pfet_width)
    cell = slice_cell(NAME, COLUMNS, template, rules)
    height = template.height_nm
    left = node_x(0) - DIFF_ENCLOSURE
    right = node_x(len(GATES)) + CUT + DIFF_ENCLOSURE

    # draw both diffusion rows and their transistors
    n_bottom, n_top = levels['ndiff']
    p_bottom, p_top = levels['pdiff']
    cell.rect('ndiff', left, n_bottom, right, n_top)
    cell.rect('pdiff', left, p_bottom, right, p_top)
    for index in range(len(GATES)):
        x1, x2 = gate_x(index)
        cell.add(Transistor('nmos', Box(x1, n_bottom, x2, n_top)))
        cell.add(Transistor('pmoshvt', Box(x1, p_bottom, x2, p_top)))

    # contact nodes, widening li1 sideways where a neighbour lies above or below
    for index, net in enumerate(NFET_NODES):
        if net is None:
            continue
        box = Box(node_x(index), levels['ncut'][0], node_x(index) + CUT, levels['ncut'][1])
        cell.add(contact('ndiffc', box, net=net))
        cell.rect('li1', box.x1 - LI_OVERLAP, box.y1, box.x2 + LI_OVERLAP, box.y2, net=net)
    for index, net in enumerate(PFET_NODES):
        box = Box(node_x(index), levels['pcut'][0], node_x(index) + CUT, levels['pcut'][1])
        cell.add(contact('pdiffc', box, net=net))
        if net == 'VPWR':
            cell.rect('li1', box.x1 - LI_OVERLAP, box.y1, box.x2 + LI_OVERLAP, box.y2, net=net)
            cell.rect('li1', box.x1, box.y1, box.x2, height + LI_RAIL_HALF, net=net)
        else:
            cell.rect('li1', box.x1, levels['y_bar'][0], box.x2, box.y2 + LI_OVERLAP, net=net)

    # strap VGND down, and both nfet Y nodes up to the Y bar
    for index, net in enumerate(NFET_NODES):
        x = node_x(index)
        if net == 'VGND':
            cell.rect('li1', x - LI_OVERLAP, -LI_RAIL_HALF, x + CUT + LI_OVERLAP, levels['ncut'][1], net=net)
        elif net == 'Y':
            cell.rect('li1', x, levels['ncut'][0], x + CUT, levels['y_bar'][1], net=net)
    cell.rect('li1', node_x(0), levels['y_bar'][0], node_x(len(GATES)) + CUT, levels['y_bar'][1], net='Y')

    # run poly lines, the outer pair up into the C loop
    line_bottom = n_bottom - POLY_ENDCAP
    for index, name in enumerate(GATES):
        x1, x2 = gate_x(index)
        top = levels['loop'][1] if index in (0, len(GATES) - 1) else levels['line_top']
        cell.rect('poly', x1, line_bottom, x2, n_bottom)
        cell.rect('poly', x1, n_top, x2, p_bottom)
        cell.rect('poly', x1, p_top, x2, top)
    cell.rect('poly', gate_x(0)[0], levels['loop'][0], gate_x(len(GATES) - 1)[1], levels['loop'][1])

    # contact B on both lines and join them over the nfet row
    gap_y1, gap_y2 = levels['gap_cut']
    b_cuts = []
    for index in (1, len(GATES) - 2):
        x1, x2 = gate_x(index)
        cut = Box((x1 + x2 - CUT) // 2, gap_y1, (x1 + x2 + CUT) // 2, gap_y2)
        gate_contact(cell, cut, 'B')
        cell.rect('li1', cut.x1, levels['track'][0], cut.x2, cut.y2, net='B')
        cell.rect('li1', cut.x1 - LI_OVERLAP, cut.y1, cut.x2 + LI_OVERLAP, cut.y2, net='B')
        b_cuts.append(cut)
    cell.rect('li1', b_cuts[0].x1, levels['track'][0], b_cuts[-1].x2, levels['track'][1], net='B')
    pads = {'B': b_cuts[0]}

    # bridge the two A lines in the gap and contact the bridge over the VGND node
    middle = NFET_NODES.index('VGND')
    bridge = Box(gate_x(middle - 1)[0], gap_y1 - POLY_END, gate_x(middle)[1], gap_y2 + POLY_END)
    cell.rect('poly', bridge.x1, bridge.y1, bridge.x2, bridge.y2)
    cut = Box(node_x(middle), gap_y1, node_x(middle) + CUT, gap_y2)
    gate_contact(cell, cut, 'A', poly=False)
    pads['A'] = cut

    # contact the C loop beside the left end
    top_y1, top_y2 = levels['top_cut']
    cut = Box(node_x(0) + 10, top_y1, node_x(0) + 10 + CUT, top_y2)
    cell.rect('poly', cut.x1 - POLY_SIDE, top_y1 - POLY_END, gate_x(0)[1], top_y2 + POLY_END)
    gate_contact(cell, cut, 'C', poly=False)
    pads['C'] = cut

    # label pins on li1 pads that cover a column centre, each in a column of its own
    column = rules.column_nm
    for name, cut in pads.items():
        pin = pin_box(cut, column)
        if name == 'C':
            pin = below_landing_limit(pin, rules, height)
            if pin.y1 < levels['pcut'][1] + LI_OVERLAP + LI_SPACE:
                raise ValueError(f'{NAME}: the C pad cannot reach down to {pin.y1} nm, within li1 space '
                                 f'of the Y contacts at {levels["pcut"][1]} nm')
        cell.rect('li1', min(pin.x1, cut.x1 - LI_OVERLAP), min(pin.y1, cut.y1), max(pin.x2, cut.x2 + LI_OVERLAP),
                  max(pin.y2, cut.y2), net=name)
        cell.port('li1', name, pin, 'signal', 'input')

    # label Y on the drain bar beside A
    bar = levels['y_bar']
    pin = pin_box(Box(node_x(Y_NODE), bar[0], node_x(Y_NODE) + CUT, bar[1]), column)
    cell.port('li1', 'Y', pin, 'signal', 'output')
    cell.pins.update({'A': ['li1'], 'B': ['li1'], 'C': ['li1'], 'Y': ['li1']})

    body_ports(cell, template)
    logic_implants(cell, template)
    return cell


def gate_contact(cell, cut, net, poly=True):
    """Poly contact with its poly pad, npc and li1."""
    if poly:
        cell.rect('poly', cut.x1 - POLY_SIDE, cut.y1 - POLY_END, cut.x2 + POLY_SIDE,
                  cut.y2 + POLY_END)
    cell.add(contact('polycont', cut, net=net))
    cell.rect('npc', cut.x1 - NPC_ENCLOSURE, cut.y1 - NPC_ENCLOSURE, cut.x2 + NPC_ENCLOSURE,
              cut.y2 + NPC_ENCLOSURE)


def below_landing_limit(pin, rules, height):
    """The pin box moved down, where needed, until the macro's met1 landing on it keeps m1.2 from the top rail."""
    highest = height - rules.rail_nm // 2 - pins.MET1_SPACE - pins.LANDING_HALF_Y - CUT // 2
    if pin.y1 <= highest:
        return pin
    return pin.moved(0, highest - pin.y1)


def pin_box(cut, column):
    """A cut-sized box on the column centre nearest to the cut."""
    centre = (cut.x1 + cut.x2) // 2
    index = round((centre - column // 2) / column)
    x = index * column + column // 2
    return Box(x - CUT // 2, cut.y1, x + CUT // 2, cut.y2)
