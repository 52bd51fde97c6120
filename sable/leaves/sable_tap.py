# Tap slice

from sable.geometry import Box, contact
from sable.rules import tap_strips
from sable.template import CUT, LI_OVERLAP, LI_RAIL_HALF, MCON_INSET, WELL_OVERHANG, slice_cell

NAME = 'sable_tap'
COLUMNS = 1

# Tap strips sit inside the implant bands that the kit's tap uses, so that the
# slice abuts any row cell, but span them differently from the kit's own tap.
# Taps are 0.19 um wide, 0.135 um from the slice edges (half of difftap.3).
TAP_WIDEN = 10


def draw(rules, template):
    cell = slice_cell(NAME, COLUMNS, template, rules, lef_class='CORE WELLTAP')
    width = cell.width
    height = template.height_nm
    x1, x2 = MCON_INSET, MCON_INSET + CUT
    strips = tap_strips(template, CUT)

    # place p-tap in the pull-down row
    cell.rect('psubdiff', x1 - TAP_WIDEN, strips.ptap[0], x2 + TAP_WIDEN, strips.ptap[1])
    pcut = Box(x1, strips.pcut[0], x2, strips.pcut[1])
    cell.add(contact('psubdiffcont', pcut, net='VGND'))
    cell.rect('li1', x1, -LI_RAIL_HALF, x2, pcut.y2 + LI_OVERLAP, net='VGND')

    # place n-tap in the pull-up row
    cell.rect('nsubdiff', x1 - TAP_WIDEN, strips.ntap[0], x2 + TAP_WIDEN, strips.ntap[1])
    ncut = Box(x1, strips.ncut[0], x2, strips.ncut[1])
    cell.add(contact('nsubdiffcont', ncut, net='VPWR'))
    cell.rect('li1', x1, ncut.y1 - LI_OVERLAP, x2, height + LI_RAIL_HALF, net='VPWR')

    # swap implants under the taps, keeping full bands at the slice edges
    cell.rect('nsdm', 0, -WELL_OVERHANG, width, strips.psdm[0])
    cell.rect('psdm', 0, strips.psdm[0], width, strips.psdm[1])
    cell.rect('nsdm', 0, strips.nsdm[0], width, strips.nsdm[1])
    cell.rect('psdm', 0, strips.nsdm[1], width, height + WELL_OVERHANG)
    return cell
