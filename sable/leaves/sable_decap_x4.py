# DECAP_X4 leaf

from sable.geometry import Box, Rect, Transistor, contact
from sable.template import (CONTACT_END, CUT, LI_OVERLAP, LI_RAIL_HALF, LI_SPACE, POLY_CONTACT_TO_NDIFF,
                            POLY_CONTACT_TO_PDIFF, POLY_END, POLY_ENDCAP, POLY_SIDE, POLY_SPACE, body_ports,
                            contact_span, gap_implants, slice_cell)

NAME = 'sable_decap_x4'
# Four columns of gate capacitors between the centres of the shared rail
# contacts, and a column and a half on each side for a tie circuit.
COLUMNS = 7

# Each row is one diffusion: an outer contact, a tie gate, a rail contact, the
# capacitor plate, a rail contact, a tie gate and an outer contact, at the
# least pitch that the general rules allow (as in sable_inv_x2).
OUTER_LEFT = (175, 345)
NL_GATE = (400, 550)
RAIL_LEFT = (605, 775)
PLATE_MARGIN = 830
EDGE_DIFF = 135
LI_WIDTH = 170

# The HI tab rising from the nfet plate and the LO tab falling from the pfet
# plate each pass under or over the other plate's end, so the gap must hold a
# plate end, a poly space, a tab end, a gate contact and the contact's space to
# pdiff. The rows give up the rest of the template's gap to it.
GAP = POLY_ENDCAP + POLY_SPACE + POLY_SIDE + CUT + POLY_CONTACT_TO_PDIFF
# LO runs from the nfet row's outer contact over the left rail contact's strap
# and under the nl contact, so the nfet row and the gap together must hold a
# rail contact and its strap, the route, and the nl contact with its spaces.
NFET_LEAST = (CONTACT_END + CUT + LI_OVERLAP + LI_SPACE + LI_WIDTH + LI_SPACE + CUT + POLY_CONTACT_TO_PDIFF
              - GAP)
# The LO contact and its riser keep 0.175 um from the left rail straps, and
# the LO tab a poly space from the nl contact's poly. HI mirrors it.
LO_CUT_X = (950, 1120)


def least_rows(rules):
    """Least distance between the diffusion edges of the two rows at which the leaf draws."""
    return max(rules.min_width_nm, NFET_LEAST) + rules.min_width_nm + GAP


def row_widths(rules, template):
    """nfet and pfet row widths: the template's rows less the taller gap, split in the template's ratio."""
    rows = template.pdiff_top - template.ndiff_bottom - GAP
    nfet = rows * template.nfet_finger_max // (template.nfet_finger_max + template.pfet_finger_max)
    nfet -= nfet % rules.grid_nm
    nfet = max(nfet, rules.min_width_nm, NFET_LEAST)
    pfet = rows - nfet
    if pfet < rules.min_width_nm:
        raise ValueError(f'{NAME} needs {least_rows(rules)} nm between its diffusion edges, the '
                         f'template at {template.height_pitches} pitches has '
                         f'{template.pdiff_top - template.ndiff_bottom} nm')
    return nfet, pfet


def capacitor_channels(cell):
    """(kind, channel box) of every gate capacitor: all transistors but the outer one at each row end."""
    rows = {'nmos': [], 'pmoshvt': []}
    for rect in cell.rects:
        if rect.layer in rows:
            rows[rect.layer].append(rect.box)
    channels = []
    for kind, boxes in rows.items():
        if len(boxes) < 3:
            raise ValueError(f'{cell.name}: the {kind} row has {len(boxes)} transistors, '
                             f'a tie gate at each end and a capacitor between them')
        boxes.sort(key=lambda box: box.x1)
        channels += [(kind, box) for box in boxes[1:-1]]
    return channels


def gate_area_um2(cell):
    """Drawn gate area of the nfet and pfet capacitors, W x L summed, in um2."""
    return sum(box.width * box.height for _, box in capacitor_channels(cell)) / 1e6


def draw(rules, template):
    nfet, pfet = row_widths(rules, template)
    cell = slice_cell(NAME, COLUMNS, template, rules)
    width = cell.width
    height = template.height_nm

    # mirror the left-hand columns for the right-hand tie
    def mirrored(span):
        return width - span[1], width - span[0]
    outer_right = mirrored(OUTER_LEFT)
    nh_gate = mirrored(NL_GATE)
    rail_right = mirrored(RAIL_LEFT)
    hi_cut_x = mirrored(LO_CUT_X)
    plate = (PLATE_MARGIN, width - PLATE_MARGIN)
    gates = [NL_GATE, plate, nh_gate]

    # place rows around the taller gap
    n_bottom = template.ndiff_bottom
    n_top = n_bottom + nfet
    p_top = template.pdiff_top
    p_bottom = p_top - pfet

    # place gate contacts: nl and LO high in the gap, nh and HI low
    high = p_bottom - POLY_CONTACT_TO_PDIFF - CUT
    low = n_top + POLY_CONTACT_TO_NDIFF
    nl_x = (sum(NL_GATE) - CUT) // 2
    nh_x = (sum(nh_gate) - CUT) // 2
    nl_cut = Box(nl_x, high, nl_x + CUT, high + CUT)
    lo_cut = Box(LO_CUT_X[0], high, LO_CUT_X[1], high + CUT)
    nh_cut = Box(nh_x, low, nh_x + CUT, low + CUT)
    hi_cut = Box(hi_cut_x[0], low, hi_cut_x[1], low + CUT)

    # LO runs under the nl pad, HI over the nh pad
    lo_route = Box(OUTER_LEFT[0], nl_cut.y1 - LI_SPACE - LI_WIDTH, lo_cut.x2, nl_cut.y1 - LI_SPACE)
    hi_route = Box(hi_cut.x1, nh_cut.y2 + LI_SPACE, outer_right[1], nh_cut.y2 + LI_SPACE + LI_WIDTH)

    # Size contacts, keeping the inner straps a li1 space from the rails, and
    # the rail straps under LO and over HI a li1 space from the routes.
    n_span = contact_span(n_bottom, n_top)
    p_span = contact_span(p_bottom, p_top)
    n_outer_span = n_span
    if n_span[0] - LI_OVERLAP < LI_RAIL_HALF + LI_SPACE:
        n_outer_span = contact_span(LI_RAIL_HALF + LI_SPACE + LI_OVERLAP - CONTACT_END, n_top)
    p_outer_span = p_span
    if p_span[1] + LI_OVERLAP > height - LI_RAIL_HALF - LI_SPACE:
        p_outer_span = contact_span(p_bottom, height - LI_RAIL_HALF - LI_SPACE - LI_OVERLAP + CONTACT_END)
    n_rail_span = n_span
    if n_span[1] + LI_OVERLAP + LI_SPACE > lo_route.y1:
        n_rail_span = contact_span(n_bottom, lo_route.y1 - LI_SPACE - LI_OVERLAP + CONTACT_END)
    p_rail_span = p_span
    if p_span[0] - LI_OVERLAP - LI_SPACE < hi_route.y2:
        p_rail_span = contact_span(hi_route.y2 + LI_SPACE + LI_OVERLAP - CONTACT_END, p_top)

    # draw both diffusion rows with their contacts
    cuts = {}
    rows = [('n', 'ndiff', 'nmos', 'ndiffc', n_bottom, n_top,
             [(OUTER_LEFT, 'LO', n_outer_span), (RAIL_LEFT, 'VGND', n_rail_span),
              (rail_right, 'VGND', n_span), (outer_right, 'nh', n_outer_span)]),
            ('p', 'pdiff', 'pmoshvt', 'pdiffc', p_bottom, p_top,
             [(OUTER_LEFT, 'nl', p_outer_span), (RAIL_LEFT, 'VPWR', p_span),
              (rail_right, 'VPWR', p_rail_span), (outer_right, 'HI', p_outer_span)])]
    for polarity, diffusion, fet, cut_type, y1, y2, contacts in rows:
        cell.rect(diffusion, EDGE_DIFF, y1, width - EDGE_DIFF, y2)
        for gx1, gx2 in gates:
            cell.add(Transistor(fet, Box(gx1, y1, gx2, y2)))
        for (x1, x2), net, (bottom, top) in contacts:
            box = Box(x1, bottom, x2, top)
            cell.add(contact(cut_type, box, net=net))
            cuts[polarity, net, x1] = box

    # strap rail contacts to the rails
    for x1, x2 in (RAIL_LEFT, rail_right):
        cell.rect('li1', x1, -LI_RAIL_HALF, x2, cuts['n', 'VGND', x1].y2 + LI_OVERLAP, net='VGND')
        cell.rect('li1', x1, cuts['p', 'VPWR', x1].y1 - LI_OVERLAP, x2, height + LI_RAIL_HALF, net='VPWR')

    # check the routes clear the rail straps
    lo_riser_top = lo_cut.y2 + LI_OVERLAP
    hi_riser_bottom = hi_cut.y1 - LI_OVERLAP
    if (lo_route.y1 < cuts['n', 'VGND', RAIL_LEFT[0]].y2 + LI_OVERLAP + LI_SPACE
            or hi_route.y2 > cuts['p', 'VPWR', rail_right[0]].y1 - LI_OVERLAP - LI_SPACE):
        raise ValueError(f'{NAME}: the LO and HI routes do not fit at {template.height_pitches} pitches')

    # run poly: tie lines through both rows, plates with their end caps
    for gx1, gx2 in (NL_GATE, nh_gate):
        cell.rect('poly', gx1, n_bottom - POLY_ENDCAP, gx2, n_bottom)
        cell.rect('poly', gx1, n_top, gx2, p_bottom)
        cell.rect('poly', gx1, p_top, gx2, p_top + POLY_ENDCAP)
    px1, px2 = plate
    cell.rect('poly', px1, n_bottom - POLY_ENDCAP, px2, n_bottom)
    cell.rect('poly', px1, n_top, px2, n_top + POLY_ENDCAP)
    cell.rect('poly', px1, p_bottom - POLY_ENDCAP, px2, p_bottom)
    cell.rect('poly', px1, p_top, px2, p_top + POLY_ENDCAP)

    # contact the tie lines in the gap
    for cut, net in ((nl_cut, 'nl'), (nh_cut, 'nh')):
        cell.rect('poly', cut.x1 - POLY_SIDE, cut.y1 - POLY_END, cut.x2 + POLY_SIDE, cut.y2 + POLY_END)
        cell.add(contact('polycont', cut, net=net))
        cell.rect('li1', cut.x1 - LI_OVERLAP, cut.y1, cut.x2 + LI_OVERLAP, cut.y2, net=net)

    # Drop the LO tab from the pfet plate to a poly space above the nfet plate.
    # Its contact sits a poly enclosure above the tab's end, so the wide
    # enclosure goes across the tab.
    cell.rect('poly', lo_cut.x1 - POLY_END, lo_cut.y1 - POLY_SIDE, lo_cut.x2 + POLY_END, p_bottom - POLY_ENDCAP)
    cell.add(contact('polycont', lo_cut, net='LO'))

    # raise the HI tab from the nfet plate
    cell.rect('poly', hi_cut.x1 - POLY_SIDE, n_top + POLY_ENDCAP, hi_cut.x2 + POLY_SIDE, hi_cut.y2 + POLY_END)
    cell.add(contact('polycont', hi_cut, net='HI'))
    if hi_cut.y2 + POLY_END + POLY_SPACE > p_bottom - POLY_ENDCAP:
        raise ValueError(f'{NAME}: the HI tab reaches the pfet plate at {template.height_pitches} pitches')

    # diode-connect the tie control devices
    x1, x2 = OUTER_LEFT
    cell.rect('li1', x1, nl_cut.y1, x2, cuts['p', 'nl', x1].y2 + LI_OVERLAP, net='nl')
    x1, x2 = outer_right
    cell.rect('li1', x1, cuts['n', 'nh', x1].y1 - LI_OVERLAP, x2, nh_cut.y2, net='nh')

    # route LO from the nfet drain to the pfet plate
    x1, x2 = OUTER_LEFT
    cell.rect('li1', x1, cuts['n', 'LO', x1].y1 - LI_OVERLAP, x2, lo_route.y2, net='LO')
    cell.add(Rect('li1', lo_route, 'LO'))
    cell.rect('li1', lo_cut.x1, lo_route.y1, lo_cut.x2, lo_riser_top, net='LO')

    # route HI from the pfet drain to the nfet plate
    x1, x2 = outer_right
    cell.rect('li1', x1, hi_route.y1, x2, cuts['p', 'HI', x1].y2 + LI_OVERLAP, net='HI')
    cell.add(Rect('li1', hi_route, 'HI'))
    cell.rect('li1', hi_cut.x1, hi_riser_bottom, hi_cut.x2, hi_route.y2, net='HI')

    # finish wells, implants and ports
    body_ports(cell, template)
    gap_implants(cell, template, [nl_cut, lo_cut, nh_cut, hi_cut], p_bottom)
    return cell
