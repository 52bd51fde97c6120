# Tie circuit shared by sable_tiehi and sable_tielo

from sable import pins
from sable.geometry import Box, Rect, contact
from sable.template import (CUT, LI_OVERLAP, LI_RAIL_HALF, LI_SPACE, POLY_CONTACT_TO_NDIFF,
                            POLY_CONTACT_TO_PDIFF, POLY_END, POLY_ENDCAP, POLY_SIDE, body_ports, device_row,
                            gap_implants, slice_cell)

COLUMNS = 3

# One gate line between a rail contact and an inner contact, as sable_inv_x2's
# first finger. The inner contact column covers the met2 track at x = 0.69 um.
RAIL_CONTACT = (175, 345)
GATE = (400, 550)
INNER_CONTACT = (605, 775)
DIFF_X = (135, 815)


def draw_tie(name, output, rules, template):
    """Tie cell driving output HI (pfet, inner node nh) or LO (nfet, inner node nl)."""
    high = output == 'HI'
    inner = 'nh' if high else 'nl'
    width = rules.min_width_nm
    if template.nfet_finger_max < width or template.pfet_finger_max < width:
        raise ValueError(f'{name} needs rows of at least {width} nm, the template at '
                         f'{template.height_pitches} pitches has {template.nfet_finger_max} and '
                         f'{template.pfet_finger_max}')
    cell = slice_cell(name, COLUMNS, template, rules)
    height = template.height_nm

    # draw pull-down and pull-up devices
    n_bottom = template.ndiff_bottom
    n_top = n_bottom + width
    p_top = template.pdiff_top
    p_bottom = p_top - width
    ncuts = device_row(cell, 'n', *DIFF_X, n_bottom, n_top, [GATE],
                       [(*RAIL_CONTACT, 'VGND'), (*INNER_CONTACT, inner if high else output)])
    pcuts = device_row(cell, 'p', *DIFF_X, p_bottom, p_top, [GATE],
                       [(*RAIL_CONTACT, 'VPWR'), (*INNER_CONTACT, output if high else inner)])

    # Put the gate contact at the gap's far side from the output's drain, so that the output pad reaches past it.
    cut_x = (sum(GATE) - CUT) // 2
    if high:
        cut_bottom = n_top + POLY_CONTACT_TO_NDIFF
        cut = Box(cut_x, cut_bottom, cut_x + CUT, cut_bottom + CUT)
        pad = Box(INNER_CONTACT[0], cut.y2 + LI_SPACE, INNER_CONTACT[1], pcuts[1].y2 + LI_OVERLAP)
        fits = cut.y2 <= p_bottom - POLY_CONTACT_TO_PDIFF and pad.y1 <= pcuts[1].y1 - LI_OVERLAP
    else:
        cut_top = p_bottom - POLY_CONTACT_TO_PDIFF
        cut = Box(cut_x, cut_top - CUT, cut_x + CUT, cut_top)
        pad = Box(INNER_CONTACT[0], ncuts[1].y1 - LI_OVERLAP, INNER_CONTACT[1], cut.y1 - LI_SPACE)
        fits = cut.y1 >= n_top + POLY_CONTACT_TO_NDIFF and pad.y2 >= ncuts[1].y2 + LI_OVERLAP
    if not fits:
        raise ValueError(f'{name}: the row gap at {template.height_pitches} pitches holds no gate contact')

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
    cell.add(contact('polycont', cut, net=inner))

    # diode-connect the control device
    x1, x2 = INNER_CONTACT
    cell.rect('li1', cut.x1 - LI_OVERLAP, cut.y1, cut.x2 + LI_OVERLAP, cut.y2, net=inner)
    if high:
        cell.rect('li1', x1, ncuts[1].y1 - LI_OVERLAP, x2, cut.y2, net=inner)
    else:
        cell.rect('li1', x1, cut.y1, x2, pcuts[1].y2 + LI_OVERLAP, net=inner)

    # pad the output from its drain into the gap
    cell.add(Rect('li1', pad, output))

    # label the output on its pad, as near the drain as the macro's met1 landing lets it be
    drain = pcuts[1] if high else ncuts[1]
    centre = (drain.y1 + drain.y2) // 2
    reach = rules.rail_nm // 2 + pins.MET1_SPACE + pins.LANDING_HALF_Y
    centre = min(centre, height - reach) if high else max(centre, reach)
    pin = Box(drain.x1, centre - CUT // 2, drain.x2, centre + CUT // 2)
    if not pad.contains(pin):
        raise ValueError(f'{name}: the {output} pad at {template.height_pitches} pitches holds no pin '
                         f'whose met1 landing keeps m1.2 from the rails')
    cell.port('li1', output, pin, 'signal', 'output')
    body_ports(cell, template)
    gap_implants(cell, template, [cut], p_bottom)
    cell.pins.update({output: ['li1']})
    return cell
