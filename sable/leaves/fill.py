# Fill slices

from sable.template import POLY_ENDCAP, WELL_OVERHANG, body_ports, contact_npc, slice_cell

# A dummy poly line on each column centre, 0.15 um wide, over the span of the diffusion rows,
# keeps every fill apart from the kit's fills, which hold no poly.
POLY_HALF = 75


def draw_fill(name, columns, rules, template):
    """A fill of whole columns: the template's rails, wells, implants and npc band, and a floating poly line a column."""
    cell = slice_cell(name, columns, template, rules, lef_class='CORE SPACER')

    # run a floating poly line down each column's centre
    for index in range(columns):
        centre = index * rules.column_nm + rules.column_nm // 2
        cell.rect('poly', centre - POLY_HALF, template.ndiff_bottom - POLY_ENDCAP, centre + POLY_HALF,
                  template.pdiff_top + POLY_ENDCAP)

    # finish wells and the template's implant and npc bands
    body_ports(cell, template)
    cell.rect('nsdm', 0, -WELL_OVERHANG, cell.width, template.nsdm_top)
    cell.rect('psdm', 0, template.psdm_bottom, cell.width, cell.height + WELL_OVERHANG)
    contact_npc(cell, template, [])
    return cell
