# Slice template

from sable.geometry import Box, Cell, Rect, contact

# li1 rail half width and the mcon that ties it to met1, as the kit's unithd cells
LI_RAIL_HALF = 85
CUT = 170
MCON_INSET = 145
WELL_OVERHANG = 190


def slice_cell(name, columns, template, rules, lef_class='CORE'):
    """A slice of whole columns: rails, wells, implants, outline and supply ports."""
    column = rules.column_nm
    width = columns * column
    height = template.height_nm
    cell = Cell(name, width, height, lef_class=lef_class)
    half_rail = rules.rail_nm // 2

    # draw met1 and li1 rails
    cell.rect('met1', 0, -half_rail, width, half_rail, net='VGND')
    cell.rect('met1', 0, height - half_rail, width, height + half_rail, net='VPWR')
    cell.rect('li1', 0, -LI_RAIL_HALF, width, LI_RAIL_HALF, net='VGND')
    cell.rect('li1', 0, height - LI_RAIL_HALF, width, height + LI_RAIL_HALF, net='VPWR')

    # tie rails with one mcon a column
    for index in range(columns):
        x = index * column + MCON_INSET
        cell.add(contact('mcon', Box(x, -LI_RAIL_HALF, x + CUT, LI_RAIL_HALF), net='VGND'))
        cell.add(contact('mcon', Box(x, height - LI_RAIL_HALF, x + CUT, height + LI_RAIL_HALF), net='VPWR'))

    # draw wells
    cell.rect('nwell', -WELL_OVERHANG, template.nwell_bottom, width + WELL_OVERHANG, height + WELL_OVERHANG,
              net='VPB')
    cell.rect('hvtp', 0, template.hvtp_bottom, width, height)

    # label supplies at the first column, as the kit does
    x = MCON_INSET
    cell.port('met1', 'VPWR', Box(x, height - LI_RAIL_HALF, x + CUT, height + LI_RAIL_HALF), 'power', 'inout')
    cell.port('met1', 'VGND', Box(x, -LI_RAIL_HALF, x + CUT, LI_RAIL_HALF), 'ground', 'inout')
    cell.pins.update({'VPWR': ['met1'], 'VGND': ['met1']})
    return cell


def body_ports(cell, template):
    """VPB on the n-well and VNB on the substrate, for every leaf but the tap."""
    x = MCON_INSET
    height = template.height_nm
    cell.rect('pwell', 0, -LI_RAIL_HALF, cell.width, template.nsdm_top, net='VNB')
    cell.port('nwell', 'VPB', Box(x, height - LI_RAIL_HALF, x + CUT, height + LI_RAIL_HALF), 'power', 'inout')
    cell.port('pwell', 'VNB', Box(x, -LI_RAIL_HALF, x + CUT, LI_RAIL_HALF), 'ground', 'inout')
    cell.pins.update({'VPB': ['nwell'], 'VNB': ['pwell']})


def rect(layer_name, x1, y1, x2, y2, net=None):
    return Rect(layer_name, Box(x1, y1, x2, y2), net)


LICON_PITCH = 340
CONTACT_END = 60
POLY_ENDCAP = 130
POLY_SPACE = 210
LI_SPACE = 170
# li1 encloses a licon by 0.08 um on two opposite sides (li.5), and poly a gate
# contact by 0.05 um on two sides and 0.08 um on the other two (licon.8, licon.8a).
LI_OVERLAP = 80
POLY_SIDE = 50
POLY_END = 80


def contact_span(y1, y2):
    """Exact-fit cut column centred in a diffusion of y1..y2, with the 0.06 um end enclosure."""
    room = (y2 - y1) - 2 * CONTACT_END
    count = (room + CUT) // LICON_PITCH
    if count < 1:
        raise ValueError(f'diffusion of {y2 - y1} nm holds no contact')
    height = count * LICON_PITCH - CUT
    bottom = y1 + ((y2 - y1 - height) // 10) * 5
    return bottom, bottom + height


def device_row(cell, polarity, x1, x2, y1, y2, gates, contacts):
    """One diffusion row: gates are (x1, x2) poly lines, contacts are (x1, x2, net) columns."""
    from sable.geometry import Transistor
    diffusion = 'ndiff' if polarity == 'n' else 'pdiff'
    fet = 'nmos' if polarity == 'n' else 'pmoshvt'
    cut = 'ndiffc' if polarity == 'n' else 'pdiffc'
    cell.rect(diffusion, x1, y1, x2, y2)
    for gx1, gx2 in gates:
        cell.add(Transistor(fet, Box(gx1, y1, gx2, y2)))
    bottom, top = contact_span(y1, y2)
    boxes = []
    for cx1, cx2, net in contacts:
        box = Box(cx1, bottom, cx2, top)
        cell.add(contact(cut, box, net=net))
        boxes.append(box)
    return boxes


# poly contact rules of the general set, in nm
POLY_CONTACT_TO_NDIFF = 190
POLY_CONTACT_TO_PDIFF = 235
POLY_CONTACT_TO_PSDM = 110
PSDM_ENCLOSURE = 125
NPC_ENCLOSURE = 100
NPC_EDGE = 135
NPC_SPACE = 270


def gap_implants(cell, template, cuts, pdiff_bottom):
    """Implant and npc bands for a leaf whose gate contacts sit anywhere in the row gap.

    P+ starts at the template's edge or 0.11 um above the highest cut (licon.9), whichever
    is higher, and must still enclose the pull-up row by 0.125 um.
    """
    width = cell.width
    psdm_bottom = max(template.psdm_bottom, max(cut.y2 for cut in cuts) + POLY_CONTACT_TO_PSDM)
    if psdm_bottom > pdiff_bottom - PSDM_ENCLOSURE:
        raise ValueError(f'{cell.name}: P+ cannot clear the gate contacts and still enclose the pull-up row')
    cell.rect('nsdm', 0, -WELL_OVERHANG, width, template.nsdm_top)
    cell.rect('psdm', 0, psdm_bottom, width, cell.height + WELL_OVERHANG)
    contact_npc(cell, template, cuts)


def contact_npc(cell, template, cuts):
    """The template's npc band across the slice, and npc over every gate contact outside it.

    A contact's npc keeps half the npc space (npc.2) from the slice edges, because a
    neighbour may have npc of its own there. Boxes that would stand closer than npc.2
    merge, and a box that comes closer than npc.2 to the band runs into it.
    """
    width = cell.width
    cell.rect('npc', 0, template.npc_bottom, width, template.npc_top)
    local = []
    for cut in sorted(cuts, key=lambda cut: (cut.x1, cut.y1)):
        box = Box(cut.x1 - NPC_ENCLOSURE, cut.y1 - NPC_ENCLOSURE, cut.x2 + NPC_ENCLOSURE, cut.y2 + NPC_ENCLOSURE)
        if box.y1 >= template.npc_bottom and box.y2 <= template.npc_top:
            continue
        if box.x1 < NPC_EDGE or box.x2 > width - NPC_EDGE:
            raise ValueError(f'{cell.name}: the npc of a gate contact at x = {cut.x1} nm reaches the slice edge')
        for other in list(local):
            if max(other.x1 - box.x2, box.x1 - other.x2, other.y1 - box.y2, box.y1 - other.y2) < NPC_SPACE:
                local.remove(other)
                box = Box(min(box.x1, other.x1), min(box.y1, other.y1), max(box.x2, other.x2), max(box.y2, other.y2))
        local.append(box)
    for box in local:
        if template.npc_bottom - box.y2 >= NPC_SPACE or box.y1 - template.npc_top >= NPC_SPACE:
            cell.rect('npc', box.x1, box.y1, box.x2, box.y2)
        else:
            cell.rect('npc', box.x1, min(box.y1, template.npc_bottom), box.x2, max(box.y2, template.npc_top))
