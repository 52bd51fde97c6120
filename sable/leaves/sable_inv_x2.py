# INV_X2 leaf

from sable.geometry import Box, Rect, contact
from sable.strategy import fitting
from sable.template import (CUT, LI_OVERLAP, LI_RAIL_HALF, POLY_ENDCAP, body_ports, device_row, gate_npc,
                            logic_implants, slice_cell)

NAME = 'sable_inv_x2'
GATE = 'INV_X2'

# Contact columns and gates at the least pitch that the general rules allow
# (contact 0.17, licon.11 0.055 each side, gate 0.15), which just fits three
# columns with diffusion 0.135 um from each slice edge.
CONTACTS = [(175, 345), (605, 775), (1035, 1205)]
GATES = [(400, 550), (830, 980)]
DIFF_X = (135, 1245)


def draw(rules, template):
    decision = fitting(GATE, template, rules)
    nfet = next(d for d in decision.devices if d.kind == 'nfet')
    pfet = next(d for d in decision.devices if d.kind == 'pfet')
    if nfet.fingers != len(GATES) or pfet.fingers != len(GATES):
        raise ValueError(f'{NAME} is drawn with two fingers, the strategy asks for '
                         f'{nfet.fingers} and {pfet.fingers}')
    cell = slice_cell(NAME, 3, template, rules)
    height = template.height_nm

    # draw pull-down and pull-up rows
    n_bottom = template.ndiff_bottom
    n_top = n_bottom + nfet.finger_width_nm
    p_top = template.pdiff_top
    p_bottom = p_top - pfet.finger_width_nm
    nets = ['VGND', 'Y', 'VGND']
    ncuts = device_row(cell, 'n', *DIFF_X, n_bottom, n_top, GATES,
                       [(x1, x2, net) for (x1, x2), net in zip(CONTACTS, nets)])
    nets = ['VPWR', 'Y', 'VPWR']
    pcuts = device_row(cell, 'p', *DIFF_X, p_bottom, p_top, GATES,
                       [(x1, x2, net) for (x1, x2), net in zip(CONTACTS, nets)])

    # strap sources to the rails
    for index in (0, 2):
        x1, x2 = CONTACTS[index]
        cell.rect('li1', x1, -LI_RAIL_HALF, x2, ncuts[index].y2 + LI_OVERLAP, net='VGND')
        cell.rect('li1', x1, pcuts[index].y1 - LI_OVERLAP, x2, height + LI_RAIL_HALF, net='VPWR')

    # strap drains into Y
    x1, x2 = CONTACTS[1]
    y_strap = Box(x1, ncuts[1].y1 - LI_OVERLAP, x2, pcuts[1].y2 + LI_OVERLAP)
    cell.add(Rect('li1', y_strap, 'Y'))

    # run poly gates and join them in the row gap
    cut_bottom = template.npc_bottom + 100
    cut = Box(CONTACTS[0][0], cut_bottom, CONTACTS[0][1], cut_bottom + CUT)
    for gx1, gx2 in GATES:
        cell.rect('poly', gx1, n_bottom - POLY_ENDCAP, gx2, n_bottom)
        cell.rect('poly', gx1, n_top, gx2, p_bottom)
        cell.rect('poly', gx1, p_top, gx2, p_top + POLY_ENDCAP)
    cell.rect('poly', cut.x1 - 50, cut.y1 - 80, GATES[-1][1], cut.y2 + 80)
    cell.add(contact('polycont', cut, net='A'))
    a_pad = Box(cut.x1 - 30, cut.y1 - LI_OVERLAP, cut.x2, cut.y2 + LI_OVERLAP)
    cell.add(Rect('li1', a_pad, 'A'))
    gate_npc(cell, template)

    # label ports
    centre = rules.column_nm // 2
    cell.port('li1', 'A', Box(centre - CUT // 2, cut.y1, centre + CUT // 2, cut.y2), 'signal', 'input')
    cell.port('li1', 'Y', Box(x1, cut.y1, x2, cut.y2), 'signal', 'output')
    body_ports(cell, template)
    logic_implants(cell, template)
    cell.pins.update({'A': ['li1'], 'Y': ['li1']})
    return cell
