# Tap slice

from sable.geometry import Box, contact
from sable.template import CUT, LI_RAIL_HALF, MCON_INSET, WELL_OVERHANG, contact_span, slice_cell

NAME = 'sable_tap'
COLUMNS = 1

# Tap strips sit inside the implant bands that the kit's tap uses, so that the
# slice abuts any row cell, but span them differently from the kit's own tap.
IMPLANT_BAND = 380
TAP_IMPLANT_ENCLOSURE = 125
LI_OVERLAP = 80
# Taps are 0.19 um wide, 0.135 um from the slice edges (half of difftap.3).
TAP_WIDEN = 10


def draw(rules, template):
    cell = slice_cell(NAME, COLUMNS, template, rules, lef_class='CORE WELLTAP')
    width = cell.width
    height = template.height_nm
    x1, x2 = MCON_INSET, MCON_INSET + CUT

    # Keep the swapped implant bands 0.38 um (psd.1, nsd.1) clear of the
    # neighbours' bands of the same kind across the slice edges.
    psdm_bottom = IMPLANT_BAND - WELL_OVERHANG
    psdm_top = template.psdm_bottom - IMPLANT_BAND
    nsdm_bottom = template.nsdm_top + IMPLANT_BAND
    nsdm_top = height + WELL_OVERHANG - IMPLANT_BAND

    # place p-tap in the pull-down row
    ptap_bottom = psdm_bottom + TAP_IMPLANT_ENCLOSURE
    ptap_top = psdm_top - TAP_IMPLANT_ENCLOSURE
    cell.rect('psubdiff', x1 - TAP_WIDEN, ptap_bottom, x2 + TAP_WIDEN, ptap_top)
    bottom = ptap_bottom + (ptap_top - ptap_bottom - CUT) // 10 * 5
    pcut = Box(x1, bottom, x2, bottom + CUT)
    cell.add(contact('psubdiffcont', pcut, net='VGND'))
    cell.rect('li1', x1, -LI_RAIL_HALF, x2, pcut.y2 + LI_OVERLAP, net='VGND')

    # place n-tap in the pull-up row
    ntap_top = nsdm_top - TAP_IMPLANT_ENCLOSURE
    ntap_bottom = nsdm_bottom + TAP_IMPLANT_ENCLOSURE
    cell.rect('nsubdiff', x1 - TAP_WIDEN, ntap_bottom, x2 + TAP_WIDEN, ntap_top)
    bottom, top = contact_span(ntap_bottom, ntap_top)
    ncut = Box(x1, bottom, x2, top)
    cell.add(contact('nsubdiffcont', ncut, net='VPWR'))
    cell.rect('li1', x1, ncut.y1 - LI_OVERLAP, x2, height + LI_RAIL_HALF, net='VPWR')

    # swap implants under the taps, keeping full bands at the slice edges
    cell.rect('nsdm', 0, -WELL_OVERHANG, width, psdm_bottom)
    cell.rect('psdm', 0, psdm_bottom, width, psdm_top)
    cell.rect('nsdm', 0, nsdm_bottom, width, nsdm_top)
    cell.rect('psdm', 0, nsdm_top, width, height + WELL_OVERHANG)
    return cell
