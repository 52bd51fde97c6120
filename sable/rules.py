# Slice rule file

import sys
import tomllib
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from pathlib import Path
from types import MappingProxyType
from typing import Iterable, Mapping

PROJECT_ROOT = Path(__file__).resolve().parent.parent
DEFAULT_PATH = PROJECT_ROOT / "rules" / "sky130_slice.toml"

KIT_GRID_NM = 5
LOWEST_HEIGHT = 6
HIGHEST_HEIGHT = 10
STACK_DEPTHS = (2, 3, 4)

LENGTH_KEYS = (
    "pitch_um",
    "column_um",
    "met2_offset_um",
    "rail_um",
    "grid_um",
    "min_width_um",
    "latchup_um",
    "tap_contact_um",
)
COUNT_KEYS = ("default_height_pitches", "max_fingers")
TOP_KEYS = LENGTH_KEYS + COUNT_KEYS + ("heights_pitches", "tap_spacing_um", "sizing", "height")
SIZING_KEYS = ("pn_ratio", "stack_n", "stack_p")
EDGE_KEYS = (
    "ndiff_bottom",
    "ndiff_top",
    "pdiff_bottom",
    "pdiff_top",
    "nwell_bottom",
    "nsdm_top",
    "psdm_bottom",
    "hvtp_bottom",
    "npc_bottom",
    "npc_top",
)

# Keep the 8-pitch offsets of the kit's unithd site, in nm.
RAIL_MARGIN_NM = 235
ROW_GAP_NM = 595
NFET_SHARE_NM = 655
PFET_SHARE_NM = 1000
NSDM_ABOVE_NDIFF_NM = 125
NPC_BOTTOM_ABOVE_NDIFF_NM = 85
NPC_TOP_ABOVE_NDIFF_NM = 455
PSDM_BELOW_PDIFF_NM = 130
NWELL_BELOW_PDIFF_NM = 180
HVTP_BELOW_PDIFF_NM = 235
OUTSIDE_EDGE_NM = 190

# Bound the lengths by the kit's rules, in nm
# A column must hold one contacted poly pitch: licon.1 0.17, licon.11 0.055 to each gate, and a 0.15 gate.
LICON_NM = 170
LICON_TO_GATE_NM = 55
GATE_LENGTH_NM = 150
CONTACTED_POLY_PITCH_NM = LICON_NM + 2 * LICON_TO_GATE_NM + GATE_LENGTH_NM
# A rail must enclose its mcon row by m1.4's 0.03 um on each side.
MCON_NM = 170
MET1_MCON_ENCLOSURE_NM = 30
LEAST_RAIL_NM = MCON_NM + 2 * MET1_MCON_ENCLOSURE_NM
# Keep every device at least 0.42 um wide, the least W of the pull-ups and pull-downs.
LEAST_DEVICE_WIDTH_NM = 420

# Place the tap strips, which the tap slice draws and the tap spacing derives from
TAP_IMPLANT_BAND_NM = 380
TAP_IMPLANT_ENCLOSURE_NM = 125
TAP_CONTACT_OVERLAP_NM = 120
TAP_CUT_SPACE_NM = 170


class RuleError(Exception):
    """A rule file that cannot be used."""


@dataclass(frozen=True)
class Sizing:
    pn_ratio: float
    stack_n: Mapping[int, float | None]
    stack_p: Mapping[int, float | None]


@dataclass(frozen=True)
class Template:
    height_pitches: int
    height_nm: int
    ndiff_bottom: int
    ndiff_top: int
    pdiff_bottom: int
    pdiff_top: int
    nwell_bottom: int
    nwell_top: int
    nsdm_bottom: int
    nsdm_top: int
    psdm_bottom: int
    psdm_top: int
    hvtp_bottom: int
    hvtp_top: int
    npc_bottom: int
    npc_top: int
    nfet_finger_max: int
    pfet_finger_max: int
    pn_ratio: float
    stack_n: Mapping[int, float | None]
    stack_p: Mapping[int, float | None]


@dataclass(frozen=True)
class Rules:
    path: Path
    pitch_nm: int
    column_nm: int
    met2_offset_nm: int
    rail_nm: int
    grid_nm: int
    min_width_nm: int
    latchup_nm: int
    tap_contact_nm: int
    tap_spacing_columns: int
    tap_spacing_nm: int
    default_height_pitches: int
    heights_pitches: tuple[int, ...]
    max_fingers: int
    sizing: Sizing
    edges: Mapping[int, Mapping[str, int]]

    def template(self, height_pitches: int) -> Template:
        if height_pitches not in self.edges:
            raise RuleError(
                f"{self.path}: no slice template at {height_pitches} pitches "
                f"(heights are {LOWEST_HEIGHT} to {HIGHEST_HEIGHT})"
            )
        return make_template(height_pitches, self.pitch_nm, self.edges[height_pitches], self.sizing)


@dataclass(frozen=True)
class TapContact:
    """Contact area of one tap in the tap slice, and the diffusion band that its latch-up rule checks."""
    name: str
    rule: str
    x1: int
    y1: int
    x2: int
    y2: int
    rail_y: int
    diffusion_bottom: int
    diffusion_top: int

    def farthest_y_nm(self, mirrored: bool = False) -> int:
        """y distance to the farthest diffusion of the slice's own row, or of the row mirrored about the rail."""
        bottom, top = self.diffusion_bottom, self.diffusion_top
        if mirrored:
            bottom, top = 2 * self.rail_y - top, 2 * self.rail_y - bottom
        return max(self.y1 - bottom, top - self.y2, 0)


def make_template(height_pitches: int, pitch_nm: int, edges: Mapping[str, int], sizing: Sizing) -> Template:
    height_nm = height_pitches * pitch_nm
    return Template(
        height_pitches=height_pitches,
        height_nm=height_nm,
        nwell_top=height_nm + OUTSIDE_EDGE_NM,
        nsdm_bottom=-OUTSIDE_EDGE_NM,
        psdm_top=height_nm + OUTSIDE_EDGE_NM,
        hvtp_top=height_nm,
        nfet_finger_max=edges["ndiff_top"] - edges["ndiff_bottom"],
        pfet_finger_max=edges["pdiff_top"] - edges["pdiff_bottom"],
        pn_ratio=sizing.pn_ratio,
        stack_n=sizing.stack_n,
        stack_p=sizing.stack_p,
        **edges,
    )


def height_edges(height_pitches: int, pitch_nm: int, min_width_nm: int) -> dict[str, int]:
    """Edges of the vertical template in nm, by the rule written in the rule file."""
    height_nm = height_pitches * pitch_nm
    rows_nm = height_nm - 2 * RAIL_MARGIN_NM - ROW_GAP_NM

    # split the rows in the 8-pitch proportion
    nfet_nm = rows_nm * NFET_SHARE_NM // (NFET_SHARE_NM + PFET_SHARE_NM)
    nfet_nm -= nfet_nm % KIT_GRID_NM
    nfet_nm = max(nfet_nm, min_width_nm)
    nfet_nm = min(nfet_nm, rows_nm - min_width_nm)

    # place rows and the edges that follow them
    ndiff_top = RAIL_MARGIN_NM + nfet_nm
    pdiff_bottom = ndiff_top + ROW_GAP_NM
    return {
        "ndiff_bottom": RAIL_MARGIN_NM,
        "ndiff_top": ndiff_top,
        "pdiff_bottom": pdiff_bottom,
        "pdiff_top": height_nm - RAIL_MARGIN_NM,
        "nwell_bottom": pdiff_bottom - NWELL_BELOW_PDIFF_NM,
        "nsdm_top": ndiff_top + NSDM_ABOVE_NDIFF_NM,
        "psdm_bottom": pdiff_bottom - PSDM_BELOW_PDIFF_NM,
        "hvtp_bottom": pdiff_bottom - HVTP_BELOW_PDIFF_NM,
        "npc_bottom": ndiff_top + NPC_BOTTOM_ABOVE_NDIFF_NM,
        "npc_top": ndiff_top + NPC_TOP_ABOVE_NDIFF_NM,
    }


def height_tables_toml(pitch_nm: int = 340, min_width_nm: int = 420) -> str:
    """Height tables of the rule file, as TOML text."""
    blocks = []
    for height in range(LOWEST_HEIGHT, HIGHEST_HEIGHT + 1):
        edges = height_edges(height, pitch_nm, min_width_nm)
        lines = [f"[height.{height}]"]
        lines += [f"{key} = {format_um(edges[key])}" for key in EDGE_KEYS]
        blocks.append("\n".join(lines))
    return "\n\n".join(blocks) + "\n"


def format_um(value_nm: int) -> str:
    text = f"{Decimal(value_nm) / 1000:f}"
    if "." in text:
        text = text.rstrip("0").rstrip(".")
    return text if "." in text else text + ".0"


def latchup_grow_nm(latchup_nm: int, tap_contact_nm: int) -> Decimal:
    """How far Magic's LU.2 and LU.3 grow a tap's contact area, given latchup_nm from the centre of one cut."""
    return Decimal(latchup_nm) - Decimal(tap_contact_nm) / 2


def centred(low: int, high: int, size: int) -> int:
    """Lower edge of size centred between low and high, rounded down to the kit grid."""
    return low + (high - low - size) // (2 * KIT_GRID_NM) * KIT_GRID_NM


@dataclass(frozen=True)
class TapStrips:
    """y extents in the tap slice: each tap strip, its implant band and its contact column."""
    ptap: tuple[int, int]
    psdm: tuple[int, int]
    pcut: tuple[int, int]
    ntap: tuple[int, int]
    nsdm: tuple[int, int]
    ncut: tuple[int, int]


def tap_strips(template: Template, tap_contact_nm: int) -> TapStrips:
    """Where the tap slice puts its p-tap and n-tap, with the implants swapped under them."""
    cut = tap_contact_nm
    least = cut + 2 * TAP_CONTACT_OVERLAP_NM

    # Keep N+ bands at both slice edges, because the mirrored rows' N+ and the
    # neighbours' N+ continue there, and end the n-tap's N+ 0.38 um (nsd.1) above theirs.
    nsdm = (template.nsdm_top + TAP_IMPLANT_BAND_NM,
            template.height_nm + OUTSIDE_EDGE_NM - TAP_IMPLANT_BAND_NM)
    ntap = (nsdm[0] + TAP_IMPLANT_ENCLOSURE_NM, nsdm[1] - TAP_IMPLANT_ENCLOSURE_NM)
    if ntap[1] - ntap[0] < least:
        raise RuleError(
            f"at {template.height_pitches} pitches the tap slice's n-tap strip is "
            f"{format_um(ntap[1] - ntap[0])} um between its N+ bands, shorter than the "
            f"{format_um(least)} um that holds a contact"
        )

    # End the p-tap's P+ 0.38 um (psd.1) below the neighbours' P+.
    # Below 8 pitches this leaves the p-tap shorter than licon.7 asks, which is an open item.
    psdm = (TAP_IMPLANT_BAND_NM - OUTSIDE_EDGE_NM, template.psdm_bottom - TAP_IMPLANT_BAND_NM)
    ptap = (psdm[0] + TAP_IMPLANT_ENCLOSURE_NM, psdm[1] - TAP_IMPLANT_ENCLOSURE_NM)
    if ptap[1] - ptap[0] < cut:
        raise RuleError(
            f"at {template.height_pitches} pitches the tap slice's p-tap strip is "
            f"{format_um(ptap[1] - ptap[0])} um below the P+ band, shorter than the "
            f"{format_um(cut)} um of a contact"
        )

    # centre one cut in the p-tap and a column of cuts in the n-tap
    y1 = centred(*ptap, cut)
    pcut = (y1, y1 + cut)
    pitch = cut + TAP_CUT_SPACE_NM
    count = (ntap[1] - ntap[0] - 2 * TAP_CONTACT_OVERLAP_NM + TAP_CUT_SPACE_NM) // pitch
    span = count * pitch - TAP_CUT_SPACE_NM
    y1 = centred(*ntap, span)
    return TapStrips(ptap, psdm, pcut, ntap, nsdm, (y1, y1 + span))


def tap_contacts(template: Template, column_nm: int, tap_contact_nm: int) -> tuple[TapContact, TapContact]:
    """The p-tap and n-tap contact areas where the tap slice draws them, in the slice's own nm."""
    cut = tap_contact_nm
    if cut >= column_nm or (column_nm - cut) % (2 * KIT_GRID_NM):
        raise RuleError(
            f"a tap contact of {format_um(cut)} um cannot be centred on the kit grid "
            f"in a {format_um(column_nm)} um column"
        )
    x1 = (column_nm - cut) // 2
    strips = tap_strips(template, cut)
    y1, y2 = strips.pcut
    ptap = TapContact("p-tap", "LU.2", x1, y1, x1 + cut, y2, 0,
                      template.ndiff_bottom, template.ndiff_top)
    y1, y2 = strips.ncut
    ntap = TapContact("n-tap", "LU.3", x1, y1, x1 + cut, y2, template.height_nm,
                      template.pdiff_bottom, template.pdiff_top)
    return ptap, ntap


def contact_spacing_columns(contact: TapContact, grow_nm: Decimal, column_nm: int) -> int:
    """Most columns between two such taps that leave no diffusion of the row beyond Magic's reach."""
    # Magic's grow is square, so a y distance within the grow does not shorten the reach in x.
    farthest_y = contact.farthest_y_nm()
    if farthest_y > grow_nm:
        raise RuleError(
            f"the {contact.name} contact cannot reach diffusion {format_um(farthest_y)} um from it in y, "
            f"because {contact.rule} reaches only {grow_nm / 1000} um"
        )

    # The farthest diffusion lies halfway between the contact areas of two taps.
    return int((2 * grow_nm + (contact.x2 - contact.x1)) // column_nm)


def derive_tap_spacing(
    column_nm: int, latchup_nm: int, tap_contact_nm: int, templates: Iterable[Template]
) -> int:
    """Largest centre-to-centre tap spacing in nm, a whole number of columns, for every template given."""
    grow_nm = latchup_grow_nm(latchup_nm, tap_contact_nm)
    columns = []
    for template in templates:
        for contact in tap_contacts(template, column_nm, tap_contact_nm):
            columns.append(contact_spacing_columns(contact, grow_nm, column_nm) if grow_nm > 0 else 0)
    if not columns:
        raise RuleError("no slice template to derive the tap spacing from")
    if min(columns) < 1:
        raise RuleError(
            f"no tap spacing of whole {format_um(column_nm)} um columns keeps every diffusion within "
            f"the latch-up distance of {format_um(latchup_nm)} um"
        )
    return min(columns) * column_nm


def tap_columns(row_columns: int, spacing_columns: int) -> list[int]:
    """Columns of the tap slices in a row of row_columns columns, taps included."""
    for name, value in (("row_columns", row_columns), ("spacing_columns", spacing_columns)):
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise ValueError(f"{name} must be a whole number of columns of at least 1, not {value!r}")

    # Count the fewest taps whose first and last centres lie within half the spacing of the row ends.
    last = row_columns - 1
    end_reach = (spacing_columns - 1) // 2
    if last <= 2 * end_reach:
        count = 1
    else:
        count = 2 + (last - 2 * end_reach - 1) // spacing_columns

    # centre each tap in an equal share of the row
    return [(2 * index + 1) * row_columns // (2 * count) for index in range(count)]


def load(path: str | Path | None = None) -> Rules:
    path = Path(path) if path is not None else DEFAULT_PATH

    # read the file
    try:
        with open(path, "rb") as stream:
            data = tomllib.load(stream)
    except FileNotFoundError:
        raise RuleError(f"{path}: rule file not found") from None
    except OSError as error:
        raise RuleError(f"{path}: rule file cannot be read ({error.strerror})") from None
    except ValueError as error:
        # tomllib raises TOMLDecodeError for bad syntax, but other ValueErrors for bytes
        # that are not UTF-8 and for integers too long to convert.
        raise RuleError(f"{path}: not valid TOML ({error})") from None

    # check keys
    check_keys(path, "", data, TOP_KEYS)
    grid_nm = to_nm(path, "grid_um", data["grid_um"], 1)
    if grid_nm != KIT_GRID_NM:
        raise RuleError(f"{path}: grid_um must be the kit's {KIT_GRID_NM / 1000} um grid")

    # convert lengths
    lengths = {key: to_nm(path, key, data[key], grid_nm) for key in LENGTH_KEYS}
    counts = {key: to_count(path, key, data[key]) for key in COUNT_KEYS}
    if data["tap_spacing_um"] != "derived":
        raise RuleError(f"{path}: tap_spacing_um must be \"derived\", because rules.py computes it")
    if counts["max_fingers"] < 1:
        raise RuleError(f"{path}: max_fingers must be at least 1")
    check_lengths(path, lengths)

    # check heights
    heights = data["heights_pitches"]
    if not isinstance(heights, list) or not heights:
        raise RuleError(f"{path}: heights_pitches must be a list of whole pitches")
    heights = tuple(to_count(path, "heights_pitches", height) for height in heights)
    for height in heights + (counts["default_height_pitches"],):
        check_height(path, height)
    if len(set(heights)) != len(heights):
        raise RuleError(f"{path}: heights_pitches lists a height twice")
    if counts["default_height_pitches"] not in heights:
        raise RuleError(f"{path}: default_height_pitches is not one of heights_pitches")

    # read height tables
    tables = data["height"]
    if not isinstance(tables, dict):
        raise RuleError(f"{path}: height must hold one table per height")
    edges = {}
    for name, table in tables.items():
        # Take ASCII digits only, because str.isdigit also passes superscripts, which int() refuses.
        if not (name.isascii() and name.isdigit()):
            raise RuleError(f"{path}: [height.{name}] is not a whole number of pitches")
        check_height(path, int(name))
        if int(name) not in heights:
            raise RuleError(f"{path}: [height.{name}] is not listed in heights_pitches")
    for height in heights:
        key = f"height.{height}"
        if str(height) not in tables:
            raise RuleError(f"{path}: missing key [{key}]")
        table = tables[str(height)]
        if not isinstance(table, dict):
            raise RuleError(f"{path}: [{key}] must be a table")
        check_keys(path, key + ".", table, EDGE_KEYS)
        edges[height] = MappingProxyType(
            {edge: to_nm(path, f"{key}.{edge}", table[edge], grid_nm) for edge in EDGE_KEYS}
        )
        check_inside(path, key, edges[height], height * lengths["pitch_um"])

    # check each table against the template rule, whose rows must hold the least width
    for height, table in edges.items():
        expected = height_edges(height, lengths["pitch_um"], lengths["min_width_um"])
        check_rows(path, height, expected, lengths["pitch_um"], lengths["min_width_um"])
        for edge in EDGE_KEYS:
            if table[edge] != expected[edge]:
                raise RuleError(
                    f"{path}: height.{height}.{edge} is {format_um(table[edge])} um, "
                    f"but the template rule gives {format_um(expected[edge])} um"
                )

    # read sizing
    sizing = data["sizing"]
    if not isinstance(sizing, dict):
        raise RuleError(f"{path}: sizing must be a table")
    check_keys(path, "sizing.", sizing, SIZING_KEYS)
    pn_ratio = to_factor(path, "sizing.pn_ratio", sizing["pn_ratio"])
    stacks = {}
    for name in ("stack_n", "stack_p"):
        table = sizing[name]
        if not isinstance(table, dict):
            raise RuleError(f"{path}: sizing.{name} must be a table with keys 2, 3 and 4")
        check_keys(path, f"sizing.{name}.", table, tuple(str(depth) for depth in STACK_DEPTHS))
        stacks[name] = MappingProxyType({
            depth: to_stack_factor(path, f"sizing.{name}.{depth}", table[str(depth)])
            for depth in STACK_DEPTHS
        })

    # derive the tap spacing at every height
    sizing = Sizing(pn_ratio=pn_ratio, stack_n=stacks["stack_n"], stack_p=stacks["stack_p"])
    templates = [make_template(height, lengths["pitch_um"], edges[height], sizing) for height in heights]
    try:
        tap_spacing_nm = derive_tap_spacing(
            lengths["column_um"], lengths["latchup_um"], lengths["tap_contact_um"], templates
        )
    except RuleError as error:
        raise RuleError(f"{path}: {error}") from None

    # bound the fingers and the sizing by what the template can ever draw
    widest_fingers = tap_spacing_nm // CONTACTED_POLY_PITCH_NM
    if counts["max_fingers"] > widest_fingers:
        raise RuleError(
            f"{path}: max_fingers = {counts['max_fingers']} is more than the {widest_fingers} contacted "
            f"poly pitches of a leaf as wide as the tap spacing ({format_um(tap_spacing_nm)} um)"
        )
    check_sizing(path, sizing, templates, counts["max_fingers"], lengths["min_width_um"])

    return Rules(
        path=path,
        pitch_nm=lengths["pitch_um"],
        column_nm=lengths["column_um"],
        met2_offset_nm=lengths["met2_offset_um"],
        rail_nm=lengths["rail_um"],
        grid_nm=grid_nm,
        min_width_nm=lengths["min_width_um"],
        latchup_nm=lengths["latchup_um"],
        tap_contact_nm=lengths["tap_contact_um"],
        tap_spacing_columns=tap_spacing_nm // lengths["column_um"],
        tap_spacing_nm=tap_spacing_nm,
        default_height_pitches=counts["default_height_pitches"],
        heights_pitches=heights,
        max_fingers=counts["max_fingers"],
        sizing=sizing,
        edges=MappingProxyType(edges),
    )


def check_keys(path: Path, prefix: str, table: dict, keys: tuple[str, ...]) -> None:
    for key in keys:
        if key not in table:
            raise RuleError(f"{path}: missing key {prefix}{key}")
    for key in table:
        if key not in keys:
            raise RuleError(f"{path}: unknown key {prefix}{key}")


def check_lengths(path: Path, lengths: Mapping[str, int]) -> None:
    """Refuse a length that the slice it describes, or the kit, cannot hold."""
    um = format_um
    column, rail = lengths["column_um"], lengths["rail_um"]
    if column < CONTACTED_POLY_PITCH_NM:
        raise RuleError(
            f"{path}: column_um = {um(column)} um is narrower than one contacted poly pitch of "
            f"{um(CONTACTED_POLY_PITCH_NM)} um (licon.1, licon.11 to each gate, and the gate)"
        )
    if 2 * lengths["met2_offset_um"] != column:
        raise RuleError(
            f"{path}: met2_offset_um = {um(lengths['met2_offset_um'])} um is not half of column_um, "
            f"where every leaf centres its pin pads and the macro drops its met2 pins"
        )
    if rail < LEAST_RAIL_NM:
        raise RuleError(
            f"{path}: rail_um = {um(rail)} um is narrower than the {um(LEAST_RAIL_NM)} um that encloses "
            f"the rail's mcon row (m1.4)"
        )
    if rail % (2 * KIT_GRID_NM):
        raise RuleError(f"{path}: rail_um = {um(rail)} um puts the rail's edges off the grid about the slice edge")
    if rail > ROW_GAP_NM:
        raise RuleError(
            f"{path}: rail_um = {um(rail)} um is wider than the {um(ROW_GAP_NM)} um space between "
            f"the diffusion rows"
        )
    if lengths["min_width_um"] < LEAST_DEVICE_WIDTH_NM:
        raise RuleError(
            f"{path}: min_width_um = {um(lengths['min_width_um'])} um is below the least device width "
            f"of {um(LEAST_DEVICE_WIDTH_NM)} um"
        )
    if lengths["tap_contact_um"] != LICON_NM:
        raise RuleError(
            f"{path}: tap_contact_um = {um(lengths['tap_contact_um'])} um is not the "
            f"{um(LICON_NM)} um licon cut (licon.1)"
        )


def check_inside(path: Path, key: str, table: Mapping[str, int], height_nm: int) -> None:
    for edge, value in table.items():
        if not 0 <= value <= height_nm:
            raise RuleError(
                f"{path}: {key}.{edge} = {format_um(value)} um lies outside the "
                f"{format_um(height_nm)} um slice"
            )


def check_rows(path: Path, height: int, edges: Mapping[str, int], pitch_nm: int, min_width_nm: int) -> None:
    """Refuse a pitch or least width that leaves a diffusion row narrower than one finger."""
    for kind, bottom, top in (("nfet", "ndiff_bottom", "ndiff_top"), ("pfet", "pdiff_bottom", "pdiff_top")):
        row = edges[top] - edges[bottom]
        if row < min_width_nm:
            raise RuleError(
                f"{path}: at {height} pitches of {format_um(pitch_nm)} um the template rule leaves a "
                f"{format_um(row)} um {kind} row, narrower than min_width_um = {format_um(min_width_nm)} um"
            )


def check_sizing(path: Path, sizing: Sizing, templates: list[Template], max_fingers: int,
                 min_width_nm: int) -> None:
    """Refuse a factor that no strategy could draw at any height, even for a device of the least width."""
    rows = {
        "nfet": max(template.nfet_finger_max for template in templates),
        "pfet": max(template.pfet_finger_max for template in templates),
    }
    factors = [("sizing.pn_ratio", "pfet", sizing.pn_ratio)]
    for name, kind in (("stack_n", "nfet"), ("stack_p", "pfet")):
        for depth, factor in getattr(sizing, name).items():
            if factor is not None:
                factors.append((f"sizing.{name}.{depth}", kind, factor))
    for key, kind, factor in factors:
        room = max_fingers * rows[kind]
        if Decimal(repr(factor)) * min_width_nm > room:
            raise RuleError(
                f"{path}: {key} = {factor!r} asks more than the {format_um(room)} um that "
                f"max_fingers = {max_fingers} fingers of the widest {kind} row can ever draw, "
                f"from the least width of {format_um(min_width_nm)} um"
            )


def check_height(path: Path, height: int) -> None:
    if not LOWEST_HEIGHT <= height <= HIGHEST_HEIGHT:
        raise RuleError(
            f"{path}: height of {height} pitches is outside {LOWEST_HEIGHT} to {HIGHEST_HEIGHT}"
        )


def to_nm(path: Path, key: str, value, grid_nm: int) -> int:
    """Length in um from the file, as whole nm on the grid."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise RuleError(f"{path}: {key} must be a length in um, not {value!r}")
    try:
        nm = Decimal(repr(value)) * 1000
    except InvalidOperation:
        raise RuleError(f"{path}: {key} must be a length in um, not {value!r}") from None
    if not nm.is_finite() or nm <= 0:
        raise RuleError(f"{path}: {key} must be a positive length in um, not {value!r}")
    if nm != nm.to_integral_value() or int(nm) % grid_nm:
        raise RuleError(f"{path}: {key} = {value} um is off the {grid_nm} nm grid")
    return int(nm)


def to_count(path: Path, key: str, value) -> int:
    if isinstance(value, bool) or not isinstance(value, int):
        raise RuleError(f"{path}: {key} must be a whole number, not {value!r}")
    return value


def to_stack_factor(path: Path, key: str, value) -> float | None:
    """Stack factor, or None where the sizing study found no width that matches."""
    if value == "none":
        return None
    return to_factor(path, key, value)


def to_factor(path: Path, key: str, value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value <= sys.float_info.max:
        raise RuleError(f"{path}: {key} must be a positive number, not {value!r}")
    return float(value)
