# TIELO leaf

from sable.geometry import Box, Rect, contact
from sable.template import (CUT, LI_RAIL_HALF, POLY_CONTACT_TO_NDIFF, POLY_CONTACT_TO_PDIFF, POLY_ENDCAP,
                            body_ports, device_row, gap_implants, slice_cell)

NAME = 'sable_tielo'
COLUMNS = 3

# One gate line between a rail contact and an inner contact, as sable_inv_x2's
# first finger. The inner contact column covers the met2 track at x = 0.69 um.
RAIL_CONTACT = (175, 345)
GATE = (400, 550)
INNER_CONTACT = (605, 775)
DIFF_X = (135, 815)
LI_OVERLAP = 80
LI_SPACE = 170
# Poly encloses the gate contact by 0.05 um across the line and 0.08 um along it (licon.8, licon.8a).
POLY_SIDE = 50
POLY_END = 80


def draw(rules, template):
    width = rules.min_width_nm
    if template.nfet_finger_max < width or template.pfet_finger_max < width:
        raise ValueError(f'{NAME} needs rows of at least {width} nm, the template at '
                         f'{template.height_pitches} pitches has {template.nfet_finger_max} and '
                         f'{template.pfet_finger_max}')
    cell = slice_cell(NAME, COLUMNS, template, rules)
    height = template.height_nm

    # draw pull-down and pull-up devices
    n_bottom = template.ndiff_bottom
    n_top = n_bottom + width
    p_top = template.pdiff_top
    p_bottom = p_top - width
    ncuts = device_row(cell, 'n', *DIFF_X, n_bottom, n_top, [GATE],
                       [(*RAIL_CONTACT, 'VGND'), (*INNER_CONTACT, 'LO')])
    pcuts = device_row(cell, 'p', *DIFF_X, p_bottom, p_top, [GATE],
                       [(*RAIL_CONTACT, 'VPWR'), (*INNER_CONTACT, 'nl')])

    # Put the gate contact high in the gap, so that LO can reach up past it.
    cut_top = p_bottom - POLY_CONTACT_TO_PDIFF
    cut_x = (sum(GATE) - CUT) // 2
    cut = Box(cut_x, cut_top - CUT, cut_x + CUT, cut_top)
    lo_top = cut.y1 - LI_SPACE
    if cut.y1 < n_top + POLY_CONTACT_TO_NDIFF or lo_top < ncuts[1].y2 + LI_OVERLAP:
        raise ValueError(f'{NAME}: the row gap at {template.height_pitches} pitches holds no gate contact')

    # strap sources to the rails
    x1, x2 = RAIL_CONTACT
    cell.rect('li1', x1, -LI_RAIL_HALF, x2, ncuts[0].y2 + LI_OVERLAP, net='VGND')
    cell.rect('li1', x1, pcuts[0].y1 - LI_OVERLAP, x2, height + LI_RAIL_HALF, net='VPWR')

    # run the gate line and contact it in the gap
    gx1, gx2 = GATE
    cell.rect('poly', gx1, n_bottom - POLY_ENDCAP, gx2, n_bottom)
    cell.rect('poly', gx1, n_top, gx2, p_bottom)
    cell.rect('poly', gx1, p_top, gx2, p_top + POLY_ENDCAP)
    cell.rect('poly', cut.x1 - POLY_SIDE, cut.y1 - POLY_END, cut.x2 + POLY_SIDE, cut.y2 + POLY_END)
    cell.add(contact('polycont', cut, net='nl'))

    # diode-connect the pfet
    x1, x2 = INNER_CONTACT
    cell.rect('li1', cut.x1 - LI_OVERLAP, cut.y1, cut.x2 + LI_OVERLAP, cut.y2, net='nl')
    cell.rect('li1', x1, cut.y1, x2, pcuts[1].y2 + LI_OVERLAP, net='nl')

    # pad LO from the nfet drain up into the gap
    lo_pad = Box(x1, ncuts[1].y1 - LI_OVERLAP, x2, lo_top)
    cell.add(Rect('li1', lo_pad, 'LO'))

    # label ports
    cell.port('li1', 'LO', ncuts[1], 'signal', 'output')
    body_ports(cell, template)
    gap_implants(cell, template, [cut], p_bottom)
    cell.pins.update({'LO': ['li1']})
    return cell
