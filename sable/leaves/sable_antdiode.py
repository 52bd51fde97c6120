# ANTDIODE leaf

from sable.geometry import Box, contact
from sable.template import CUT, LI_OVERLAP, WELL_OVERHANG, body_ports, contact_npc, contact_span, slice_cell

NAME = 'sable_antdiode'
COLUMNS = 2

# One n+ diode in the pull-down row, 0.135 um from the slice edges (half of difftap.3),
# about the junction area of the kit's diode_2 at the default height.
DIODE_X = (135, 785)
# Its licon column sits between the column centres, which keeps licon.5 from the diode's
# edges, and an li1 strap carries it to the pin on the first column's centre.
CUT_X = (375, 545)
PIN_COLUMN = 0


def draw(rules, template):
    cell = slice_cell(NAME, COLUMNS, template, rules, lef_class='CORE ANTENNACELL')
    y1, y2 = template.ndiff_bottom, template.ndiff_top

    # draw the diode and contact it
    cell.rect('ndiode', DIODE_X[0], y1, DIODE_X[1], y2)
    bottom, top = contact_span(y1, y2)
    cut = Box(CUT_X[0], bottom, CUT_X[1], top)
    cell.add(contact('ndiodec', cut, net='DIODE'))
    # li1 encloses the column at its sides, which keeps li.3 from the VGND rail's li1 below
    cell.rect('li1', cut.x1 - LI_OVERLAP, cut.y1, cut.x2 + LI_OVERLAP, cut.y2, net='DIODE')

    # strap the contact to the pin pad on a column centre
    centre = PIN_COLUMN * rules.column_nm + rules.column_nm // 2
    middle = ((cut.y1 + cut.y2) // 2) // 5 * 5
    pin = Box(centre - CUT // 2, middle - CUT // 2, centre + CUT // 2, middle + CUT // 2)
    cell.rect('li1', pin.x1, pin.y1, cut.x1, pin.y2, net='DIODE')
    cell.port('li1', 'DIODE', pin, 'signal', 'input')
    cell.pins.update({'DIODE': ['li1']})

    # finish wells and the template's implant and npc bands
    body_ports(cell, template)
    cell.rect('nsdm', 0, -WELL_OVERHANG, cell.width, template.nsdm_top)
    cell.rect('psdm', 0, template.psdm_bottom, cell.width, cell.height + WELL_OVERHANG)
    contact_npc(cell, template, [])
    return cell
