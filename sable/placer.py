# Column-plan placer

import dataclasses
import math
from dataclasses import dataclass, field

from sable import pins as pinrules
from sable.geometry import Box, Rect, Transistor, contact
from sable.strategy import fitting
from sable.template import (CONTACT_END, CUT, LI_OVERLAP, LI_RAIL_HALF, LI_SPACE, NPC_EDGE, NPC_ENCLOSURE,
                            POLY_CONTACT_TO_NDIFF, POLY_CONTACT_TO_PDIFF, POLY_CONTACT_TO_PSDM,
                            POLY_END, POLY_ENDCAP, POLY_SIDE, POLY_SPACE, PSDM_ENCLOSURE, WELL_OVERHANG,
                            body_ports, contact_npc, contact_span, slice_cell)

LENGTH = 150
HALF_CUT = CUT // 2
HALF_GATE = LENGTH // 2
# A contacted node lies half a cut, licon.11's 0.055 um and half a gate from each line beside it.
NODE_TO_LINE = HALF_CUT + 55 + HALF_GATE
PITCH = 2 * NODE_TO_LINE
# Lines with an uncontacted node between them keep poly.2's 0.21 um.
CLOSE_PITCH = POLY_SPACE + LENGTH
# A gate contact's poly pad is 0.27 um wide, and its li1 pad 0.33 um: two pads on neighbouring
# lines keep li.3 at 0.50 um, and a pad beside a plain line keeps poly.2 at 0.42 um.
PAD_HALF = HALF_CUT + POLY_SIDE
PADS_PITCH = CUT + 2 * LI_OVERLAP + LI_SPACE
PAD_LINE_PITCH = PAD_HALF + POLY_SPACE + HALF_GATE
# A pad of 0.33 um keeps li.3 from a cut-wide strap.
STRAP_TO_PAD = HALF_CUT + LI_SPACE + HALF_CUT + LI_OVERLAP
# poly.7: diffusion reaches 0.25 um beyond a gate before the row steps to another width
STEP_TO_LINE = HALF_GATE + 250
DIFF_ENCLOSURE = 40
NODE_TO_DIFF_EDGE = HALF_CUT + DIFF_ENCLOSURE
# Contacted nodes either side of a diffusion break keep difftap.3's 0.27 um between the diffusions.
BREAK = 2 * NODE_TO_DIFF_EDGE + 270
# Half of each spacing rule stays inside the slice, because a neighbour may draw up to its own edge.
EDGE_DIFF = 135
EDGE_POLY = POLY_SPACE // 2
EDGE_LI = LI_SPACE // 2
# m1.4 and m1.5: met1 over an mcon by 0.03 um at its sides and 0.06 um at a strap's ends
MET1_SIDE = 30
MET1_END = 60
MET1_SPACE = pinrules.MET1_SPACE
# ct.2
MCON_SPACE = 190
# psd.2
PSDM_SPACE = 380


class PlacerError(ValueError):
    """A gate that the placer cannot draw at a height."""


# column plan

@dataclass(frozen=True)
class Position:
    """One place of the plan: a node or a poly line, with what each row holds there.

    A node holds a net name, '' for an uncontacted node inside a series stack, or None
    where the row has no diffusion. A line holds the input that gates the row there, or
    None where the row has no gate under the line.
    """
    kind: str
    n: str | None
    p: str | None


@dataclass
class StagePlan:
    name: str
    function: str
    input_names: tuple
    output: str
    n_width: int
    p_width: int
    n_fingers: int
    p_fingers: int
    positions: list = field(default_factory=list)
    # other walks of a walked stage, narrowest first, for a drawing that cannot take the first
    alternatives: list = field(default_factory=list)
    # finger width of each pin's nfets in a walked stage, where they may differ
    n_widths: dict = field(default_factory=dict)

    @property
    def lines(self):
        return [position for position in self.positions if position.kind == 'line']

    @property
    def nodes(self):
        return [position for position in self.positions if position.kind == 'node']


def stage_fingers(stage, kind):
    devices = [device for device in stage.devices if device.kind == kind]
    counts = {device.fingers for device in devices}
    widths = {device.finger_width_nm for device in devices}
    if len(counts) != 1 or len(widths) != 1:
        raise PlacerError(f'the {stage.name} stage has {kind}s of unequal fingering '
                          f'({sorted(counts)} fingers of {sorted(widths)} nm)')
    return counts.pop(), widths.pop()


def inverter_positions(fn, fp, net_in, net_out):
    """Parallel fingers in both rows: rail nodes even, output nodes odd, every line one input."""
    positions = []
    for k in range(max(fn, fp) + 1):
        positions.append(Position('node', ('VGND' if k % 2 == 0 else net_out) if k <= fn else None,
                                  ('VPWR' if k % 2 == 0 else net_out) if k <= fp else None))
        if k < max(fn, fp):
            positions.append(Position('line', net_in if k < fn else None, net_in if k < fp else None))
    return positions


def nand_positions(fn, fp, order, net_out):
    """Series stacks in the nfet row, each chain mirrored on the last, and parallel pfets over them.

    order lists the inputs from the output end of a stack. Chains start at an output node,
    so neighbouring chains share their ground or output node. The pfet row takes the first
    lines, as many as its fingers, with output nodes even and VPWR nodes odd.
    """
    lines = []
    n_nodes = [net_out]
    for chain in range(fn):
        inputs = list(order) if chain % 2 == 0 else list(reversed(order))
        end = 'VGND' if chain % 2 == 0 else net_out
        lines.extend(inputs)
        n_nodes.extend([''] * (len(order) - 1) + [end])
    p_lines = len(order) * fp
    positions = []
    for k, net in enumerate(n_nodes):
        p = (net_out if k % 2 == 0 else 'VPWR') if k <= p_lines else None
        positions.append(Position('node', net, p))
        if k < len(lines):
            positions.append(Position('line', lines[k], lines[k] if k < p_lines else None))
    return positions


def column_plan(decision, order, output='Y'):
    """The stages of a decision as column plans, left to right.

    The logic stage takes the leaf's inputs in the given order; each later stage is an
    inverter fed by the stage before it, and the last stage drives the output.
    """
    plans = []
    previous = None
    for index, stage in enumerate(decision.stages):
        if stage.function in NETWORKS:
            fn, n_width = row_fingers(stage, 'nfet')
            fp, p_width = row_fingers(stage, 'pfet')
            if len({device.finger_width_nm for device in stage.devices if device.kind == 'pfet'}) > 1:
                raise PlacerError(f'the {stage.name} stage has pfets of unequal finger widths, which its '
                                  f'pfet row cannot hold')
        else:
            fn, n_width = stage_fingers(stage, 'nfet')
            fp, p_width = stage_fingers(stage, 'pfet')
        net_out = output if index == len(decision.stages) - 1 else f'X{index}'
        if stage.function == 'INV':
            net_in = previous if previous else order[0]
            positions = inverter_positions(fn, fp, net_in, net_out)
            inputs = (net_in,)
        elif stage.function == 'NAND3':
            if fp > fn:
                raise PlacerError(f'the {stage.name} stage has more pfet than nfet fingers, '
                                  f'which a series nfet row cannot hold under them')
            positions = nand_positions(fn, fp, order, net_out)
            inputs = tuple(order)
        elif stage.function in NETWORKS:
            positions, *alternatives = walked_positions(stage, order, net_out)
            inputs = tuple(order)
        else:
            raise PlacerError(f'the placer does not draw {stage.function} stages yet')
        walked = stage.function in NETWORKS
        plans.append(StagePlan(stage.name, stage.function, inputs, net_out, n_width, p_width, fn, fp,
                               positions, alternatives if walked else [],
                               pin_widths(stage, 'nfet', order) if walked else {}))
        previous = net_out
    return plans


# walked stages: both rows as walks through their devices

# The roles of a walked stage's inputs, each as the strategy's name of the input and the ends of its
# nfets and its pfets. The leaf's order names the pin that takes each role. NOR2's first role is the
# pfet next to the output; AOI21's are the nfet stack from the output end and then the lone input.
# The pfets in series share one contacted middle net, MID, so that each input's pfets can lie side
# by side; an nfet stack keeps its middle nodes uncontacted, one for each finger.
MID = 'MID'
NETWORKS = {
    'NOR2': (('A', ('Y', 'VGND'), ('Y', MID)), ('B', ('Y', 'VGND'), (MID, 'VPWR'))),
    'AOI21': (('A1', ('Y', '~'), (MID, 'VPWR')), ('A2', ('~', 'VGND'), (MID, 'VPWR')),
              ('B1', ('Y', 'VGND'), ('Y', MID))),
}
# walks kept for each row, because a row of nine fingers has thousands
WALK_LIMIT = 4000


def row_fingers(stage, kind):
    """Largest finger count and widest finger of a row whose devices may differ in both."""
    devices = [device for device in stage.devices if device.kind == kind]
    return max(device.fingers for device in devices), max(device.finger_width_nm for device in devices)


def pin_widths(stage, kind, order):
    """Finger width of each pin's devices of one kind in a walked stage."""
    roles = {role[0]: pin for role, pin in zip(NETWORKS[stage.function], order)}
    return {roles[device.name.split('_', 1)[1]]: device.finger_width_nm
            for device in stage.devices if device.kind == kind}


def row_edges(stage, kind, order):
    """One (pin, net, net) edge for each finger; the n-th finger of a stack takes middle node ~n."""
    roles = NETWORKS[stage.function]
    if len(order) != len(roles):
        raise PlacerError(f'a {stage.function} stage takes {len(roles)} inputs, the order names {len(order)}')
    ends = {role[0]: (pin, role[1] if kind == 'nfet' else role[2]) for role, pin in zip(roles, order)}
    edges = []
    for device in stage.devices:
        if device.kind != kind:
            continue
        pin, (a, b) = ends[device.name.split('_', 1)[1]]
        for finger in range(device.fingers):
            edges.append((pin, a.replace('~', f'~{finger}'), b.replace('~', f'~{finger}')))
    return edges


def euler_walks(edges, limit=WALK_LIMIT):
    """Walks that use every edge once, as (nodes, inputs), with no stack middle node at an end."""
    remaining = {}
    for edge in edges:
        remaining[edge] = remaining.get(edge, 0) + 1
    nets = sorted({net for _, a, b in edges for net in (a, b)})
    found = []

    def step(node, nodes, inputs, left):
        if len(found) >= limit:
            return
        if left == 0:
            if not node.startswith('~'):
                found.append((tuple(nodes), tuple(inputs)))
            return
        for edge in sorted(remaining):
            net, a, b = edge
            if remaining[edge] == 0 or node not in (a, b):
                continue
            other = b if node == a else a
            remaining[edge] -= 1
            step(other, nodes + [other], inputs + [net], left - 1)
            remaining[edge] += 1

    for start in nets:
        if not start.startswith('~'):
            step(start, [start], [], len(edges))
    return found


def merged_rows(p_walk, n_walk, net_out):
    """Positions with the nfet walk under a run of the pfet walk's lines, for each place it fits."""
    p_nodes, p_lines = p_walk
    n_nodes, n_lines = n_walk

    def name(net):
        return '' if net.startswith('~') else net_out if net == 'Y' else net

    found = []
    for offset in range(len(p_lines) - len(n_lines) + 1):
        if tuple(p_lines[offset:offset + len(n_lines)]) != tuple(n_lines):
            continue
        positions = []
        for k, net in enumerate(p_nodes):
            inside = offset <= k <= offset + len(n_lines)
            positions.append(Position('node', name(n_nodes[k - offset]) if inside else None, name(net)))
            if k < len(p_lines):
                in_n = offset <= k < offset + len(n_lines)
                positions.append(Position('line', p_lines[k] if in_n else None, p_lines[k]))
        found.append(positions)
    return found


def walked_positions(stage, order, net_out):
    """Every walk of the stage whose gate contacts the bridged drawing can place, as positions, with the
    fewest joined inputs, then the fewest lone lines, then the narrowest first."""
    n_walks = euler_walks(row_edges(stage, 'nfet', order))
    p_walks = euler_walks(row_edges(stage, 'pfet', order))
    best = {}
    reasons = []
    for p_walk in p_walks:
        for n_walk in n_walks:
            for positions in merged_rows(p_walk, n_walk, net_out):
                key = tuple(positions)
                if key in best:
                    continue
                try:
                    layout = bridged_contacts(positions, net_out)
                except PlacerError as error:
                    reasons.append(str(error))
                    continue
                probe = StagePlan('probe', stage.function, tuple(order), net_out, 0, 0, 0, 0, positions)
                width = node_xs(probe, 0, layout['singles'], layout['blocked'])[-1]
                best[key] = (len(layout['joined']), len(layout['singles']), width, len(best))
    if not best:
        raise PlacerError(f'no walk of the {stage.name} stage leaves its gate contacts room '
                          f'({"; ".join(dict.fromkeys(reasons[:3])) or "no walk found"})')
    return [list(key) for key in sorted(best, key=best.get)]


def bridged_contacts(positions, net_out):
    """Gate contacts of a walked stage: each run of neighbouring lines of one input is bridged in the
    gap and contacted over a node between them, and a lone line, or a line of a run with no free node
    between its lines, is contacted on itself, spaced from a neighbouring strap. Columns of pfet output
    nodes are taken by their straps down to the output bar. One input that needs joining takes an li1
    track, a second one met1."""
    groups = []
    for index, position in enumerate(positions):
        if position.kind != 'line':
            continue
        net = position.p or position.n
        if groups and groups[-1][0] == net and groups[-1][1][-1] == index - 2:
            groups[-1][1].append(index)
        else:
            groups.append((net, [index]))
    blocked = {index for index, position in enumerate(positions)
               if position.kind == 'node' and position.p == net_out}
    contacts = []
    singles = []
    for net, members in groups:
        free = [member + 1 for member in members[:-1] if member + 1 not in blocked]
        if free:
            contacts.append((net, members, free[len(free) // 2]))
            continue
        # contact each line of a run whose every inner node holds a strap on itself
        for line in members:
            contacts.append((net, [line], line))
            singles.append(line)
    by_input = {}
    for net, members, column in contacts:
        by_input.setdefault(net, []).append(column)
    joined = [net for net, columns in by_input.items() if len(columns) > 1]
    # the li1 track crosses no output strap; the other joined input goes to met1
    clear = [net for net in joined
             if not any(min(by_input[net]) < column < max(by_input[net]) for column in blocked)]
    tracked = clear[:1]
    lifted = [net for net in joined if net not in tracked]
    if len(lifted) > 1:
        raise PlacerError(f'inputs {", ".join(joined)} need joining, and the drawing joins one on li1 clear '
                          f'of the output straps and one on met1')
    return dict(contacts=contacts, singles=singles, blocked=blocked, tracked=tracked, lifted=lifted,
                joined=joined, by_input=by_input)


# drawing

@dataclass
class Levels:
    """y of each horizontal band of a stage, as (bottom, top) in nm."""
    ndiff: tuple
    pdiff: tuple
    ncut: tuple
    pcut: tuple
    gap_cut: tuple
    track: tuple | None = None
    upper: tuple | None = None
    bar: tuple | None = None
    loop: tuple | None = None
    top_cut: tuple | None = None


class Drawing:
    """A slice cell under construction, with the gate contacts that its implants must clear."""

    def __init__(self, cell, rules, template):
        self.cell = cell
        self.rules = rules
        self.template = template
        self.gap_cuts = []
        self.top_cuts = []
        self.p_bottoms = []
        self.stages = []

    def rect(self, layer, box, net=None):
        self.cell.add(Rect(layer, box, net))

    def li(self, box, net):
        if net is None:
            raise PlacerError(f'{self.cell.name}: li1 at {box} has no net')
        self.rect('li1', box, net)

    def diffusion_row(self, kind, nodes_x, y1, y2):
        """One diffusion strip from the first to the last node."""
        layer = 'ndiff' if kind == 'n' else 'pdiff'
        self.rect(layer, Box(nodes_x[0] - NODE_TO_DIFF_EDGE, y1, nodes_x[-1] + NODE_TO_DIFF_EDGE, y2))

    def gate_contact(self, cut, net, pad=True, wide=False):
        """Poly contact with its poly pad and an li1 pad 0.08 um beyond the cut, above and below or at its sides."""
        if pad:
            self.rect('poly', Box(cut.x1 - POLY_SIDE, cut.y1 - POLY_END, cut.x2 + POLY_SIDE, cut.y2 + POLY_END))
        self.cell.add(contact('polycont', cut, net=net))
        if wide:
            self.li(Box(cut.x1 - LI_OVERLAP, cut.y1, cut.x2 + LI_OVERLAP, cut.y2), net)
        else:
            self.li(Box(cut.x1, cut.y1 - LI_OVERLAP, cut.x2, cut.y2 + LI_OVERLAP), net)
        self.gap_cuts.append(cut)


def node_cut(x, y1):
    return Box(x - HALF_CUT, y1, x + HALF_CUT, y1 + CUT)


def line_box(x, y1, y2):
    return Box(x - HALF_GATE, y1, x + HALF_GATE, y2)


def draw_lines(d, plan, xs, levels, tops=None, bottoms=None, n_tops=None):
    """Transistors where a line crosses a row, and poly for the rest of each line.

    tops and bottoms give the y to which a line reaches where it leaves a row or ends in the gap,
    and n_tops the top of the nfet row under a line where it differs from the row's.
    """
    p1, p2 = levels.pdiff
    tops = tops or {}
    bottoms = bottoms or {}
    for index, position in enumerate(plan.positions):
        if position.kind != 'line':
            continue
        n1, n2 = levels.ndiff[0], (n_tops or {}).get(index, levels.ndiff[1])
        x = xs[index]
        low = bottoms.get(index, n1 - POLY_ENDCAP if position.n else None)
        high = tops.get(index, p2 + POLY_ENDCAP if position.p else None)
        pieces = []
        if position.n:
            d.cell.add(Transistor('nmos', line_box(x, n1, n2)))
            pieces.append((low, n1))
            start = n2
        else:
            start = low
        if position.p:
            d.cell.add(Transistor('pmoshvt', line_box(x, p1, p2)))
            pieces.append((start, p1))
            pieces.append((p2, high))
        else:
            pieces.append((start, high))
        for y1, y2 in pieces:
            if y1 is None or y2 is None:
                raise PlacerError(f'{d.cell.name}: line {index} of the {plan.name} stage has no end')
            if y2 > y1:
                d.rect('poly', line_box(x, y1, y2))


def node_xs(plan, x0, contacts_on_lines=(), strapped=(), stepped=()):
    """x of every position, from the first node at x0.

    Lines beside a contacted node keep the contacted pitch; lines that each carry a
    gate contact keep the pads apart, and a pad keeps poly.2 from a plain line. A line
    with a contact beside a strapped node, whose li1 strap crosses the contact row,
    keeps its pad li.3 from the strap. A stepped node, where the nfet row changes its
    width, stands poly.7's 0.25 um of diffusion off the gates beside it.
    """
    def side(line, node):
        if node in stepped:
            return max(STEP_TO_LINE, STRAP_TO_PAD if line in contacts_on_lines and node in strapped else 0)
        return STRAP_TO_PAD if line in contacts_on_lines and node in strapped else NODE_TO_LINE

    xs = [x0]
    last_line = None
    for index in range(1, len(plan.positions)):
        position = plan.positions[index]
        previous = plan.positions[index - 1]
        if position.kind == 'line':
            if last_line is None:
                xs.append(xs[-1] + side(index, index - 1))
            else:
                node = previous
                contacted = bool(node.n) or bool(node.p)
                pitch = PITCH if contacted else CLOSE_PITCH
                pair = (last_line in contacts_on_lines, index in contacts_on_lines)
                if all(pair):
                    pitch = max(pitch, PADS_PITCH)
                elif any(pair):
                    pitch = max(pitch, PAD_LINE_PITCH)
                if index - 1 in strapped or index - 1 in stepped:
                    pitch = max(pitch, 2 * max(side(last_line, index - 1), side(index, index - 1)))
                xs.append(xs[last_line] + pitch)
                xs[index - 1] = xs[last_line] + pitch // 2
            last_line = index
        else:
            xs.append(xs[-1] + side(index - 1, index))
    return xs


def rail_straps(d, plan, xs, levels):
    """VGND nodes down to the bottom rail, VPWR nodes up to the top rail."""
    height = d.template.height_nm
    for index, position in enumerate(plan.positions):
        if position.kind != 'node':
            continue
        x = xs[index]
        if position.n == 'VGND':
            cut = node_cut(x, levels.ncut[0])
            d.li(Box(cut.x1 - LI_OVERLAP, -LI_RAIL_HALF, cut.x2 + LI_OVERLAP, levels.ncut[1]), 'VGND')
        if position.p == 'VPWR':
            cut = node_cut(x, levels.pcut[0])
            d.li(Box(cut.x1 - LI_OVERLAP, levels.pcut[0], cut.x2 + LI_OVERLAP, height + LI_RAIL_HALF), 'VPWR')


def node_contacts(d, plan, xs, levels):
    """A column of licons on every contacted node, over the stage's contact band of each row."""
    for index, position in enumerate(plan.positions):
        if position.kind != 'node':
            continue
        x = xs[index]
        if position.n:
            d.cell.add(contact('ndiffc', Box(x - HALF_CUT, levels.ncut[0], x + HALF_CUT, levels.ncut[1]),
                               net=position.n))
        if position.p:
            d.cell.add(contact('pdiffc', Box(x - HALF_CUT, levels.pcut[0], x + HALF_CUT, levels.pcut[1]),
                               net=position.p))


def diffusion(d, plan, xs, levels):
    for kind, band in (('n', levels.ndiff), ('p', levels.pdiff)):
        run = [xs[i] for i, position in enumerate(plan.positions)
               if position.kind == 'node' and getattr(position, kind) is not None]
        if run:
            d.diffusion_row(kind, run, *band)


def gap_contact_y(d, n_top, floor):
    """Lowest gate contact row above the nfet row and floor, or the template's npc band where that is free."""
    band = d.template.npc_bottom + NPC_ENCLOSURE
    lowest = max(n_top + POLY_CONTACT_TO_NDIFF, floor)
    return band if band >= lowest else lowest


# inverter stage

def draw_inverter(d, plan, x0, link=None):
    """Parallel fingers in both rows; every line is bridged in the gap and contacted over the first rail node.

    link is the x of the previous stage's output strap, which is joined to the contact in li1.
    Returns the x of the stage's output strap nearest its right end.
    """
    t = d.template
    n1, n2 = t.ndiff_bottom, t.ndiff_bottom + plan.n_width
    p2 = t.pdiff_top
    p1 = p2 - plan.p_width
    ncut = contact_span(n1, n2)
    pcut = contact_span(p1, p2)
    gap = gap_contact_y(d, n2, ncut[1] + LI_SPACE + LI_OVERLAP)
    if gap + CUT + POLY_CONTACT_TO_PDIFF > p1 or gap + CUT + LI_OVERLAP + LI_SPACE > pcut[0]:
        raise PlacerError(f'{d.cell.name}: the {plan.name} inverter\'s gate contact does not fit '
                          f'between its rows at {t.height_pitches} pitches')
    levels = Levels((n1, n2), (p1, p2), ncut, pcut, (gap, gap + CUT))
    d.p_bottoms.append(p1)
    xs = node_xs(plan, x0)
    diffusion(d, plan, xs, levels)
    node_contacts(d, plan, xs, levels)
    rail_straps(d, plan, xs, levels)

    # bridge every line in the gap and contact the bridge over the first rail node
    lines = [i for i, position in enumerate(plan.positions) if position.kind == 'line']
    cut = node_cut(xs[0], gap)
    pad_y1, pad_y2 = gap - POLY_END, gap + CUT + POLY_END
    d.rect('poly', Box(cut.x1 - POLY_SIDE, pad_y1, xs[lines[-1]] + HALF_GATE, pad_y2))
    d.gate_contact(cut, plan.input_names[0], pad=False)
    tops = {i: pad_y2 for i in lines if not plan.positions[i].p}
    bottoms = {i: pad_y1 for i in lines if not plan.positions[i].n}
    draw_lines(d, plan, xs, levels, tops, bottoms)

    # strap output nodes straight through the gap where both rows hold one, into the contact row elsewhere,
    # and join them all along the contact row
    out = plan.output
    straps = []
    for index, position in enumerate(plan.positions):
        if position.kind != 'node' or out not in (position.n, position.p):
            continue
        x = xs[index]
        y1 = ncut[0] - LI_OVERLAP if position.n == out else gap
        y2 = pcut[1] + LI_OVERLAP if position.p == out else gap + CUT
        d.li(Box(x - HALF_CUT, y1, x + HALF_CUT, y2), out)
        straps.append(x)
    aligned = [xs[i] for i, position in enumerate(plan.positions)
               if position.kind == 'node' and position.n == out and position.p == out]
    if not aligned:
        raise PlacerError(f'{d.cell.name}: the {plan.name} inverter has no output node in both rows')
    if len(straps) > 1:
        d.li(Box(min(straps) - HALF_CUT, gap, max(straps) + HALF_CUT, gap + CUT), out)

    # join the previous stage's output to the contact
    if link is not None:
        d.li(Box(link, gap, cut.x1, gap + CUT), plan.input_names[0])
    right = max(xs[i] for i, position in enumerate(plan.positions) if position.kind == 'node')
    d.stages.append((plan, xs, levels))
    return right, max(aligned)


# NAND stage with its nfet chains' ends on li1 straps

def draw_nand_li(d, plan, x0):
    """Two mirrored nfet chains with output straps at both ends, all in li1 and poly.

    The lines beside the output ends loop over the pfet row and are contacted there, the
    lines next to them are joined by an li1 track over the nfet row, and the pair beside
    the ground node is bridged in the gap.
    """
    if plan.n_fingers != 2 or plan.p_fingers != 2:
        raise PlacerError(f'{d.cell.name}: the looped drawing takes two chains in each row, '
                          f'the {plan.name} stage has {plan.n_fingers} and {plan.p_fingers}')
    t = d.template
    height = t.height_nm
    n1 = t.ndiff_bottom
    n2 = n1 + plan.n_width
    ncut = (n1 + CONTACT_END, n1 + CONTACT_END + CUT)
    track = ncut[1] + LI_SPACE
    gap = max(track + CUT + LI_SPACE, n2 + POLY_CONTACT_TO_NDIFF)
    bar = gap + CUT + LI_SPACE
    p1 = max(bar + CUT + LI_SPACE - CONTACT_END, t.pdiff_bottom, gap + CUT + POLY_CONTACT_TO_PDIFF)
    p2 = p1 + plan.p_width
    if p2 > t.pdiff_top:
        raise PlacerError(f'{d.cell.name}: the pfet row ends at {p2} nm, above the template\'s {t.pdiff_top} nm')
    line_top = p2 + POLY_ENDCAP
    loop = line_top + POLY_SPACE
    top_cut = p2 + POLY_CONTACT_TO_PDIFF
    if top_cut + CUT > height - LI_RAIL_HALF - LI_SPACE or loop + LENGTH > height - EDGE_POLY:
        raise PlacerError(f'{d.cell.name}: no room for the loop over a pfet row ending at {p2} nm')
    levels = Levels((n1, n2), (p1, p2), ncut, (p1 + CONTACT_END, p1 + CONTACT_END + CUT), (gap, gap + CUT),
                    track=(track, track + CUT), bar=(bar, bar + CUT), loop=(loop, loop + LENGTH),
                    top_cut=(top_cut, top_cut + CUT))
    d.p_bottoms.append(p1)
    xs = node_xs(plan, x0)
    nodes = [i for i, position in enumerate(plan.positions) if position.kind == 'node']
    lines = [i for i, position in enumerate(plan.positions) if position.kind == 'line']
    out = plan.output
    diffusion(d, plan, xs, levels)

    # contact nodes, with li1 0.08 um beyond each cut at its sides
    for index in nodes:
        position = plan.positions[index]
        x = xs[index]
        if position.n:
            cut = node_cut(x, ncut[0])
            d.cell.add(contact('ndiffc', cut, net=position.n))
            d.li(Box(cut.x1 - LI_OVERLAP, cut.y1, cut.x2 + LI_OVERLAP, cut.y2), position.n)
        cut = node_cut(x, levels.pcut[0])
        d.cell.add(contact('pdiffc', cut, net=position.p))
        if position.p == 'VPWR':
            d.li(Box(cut.x1 - LI_OVERLAP, cut.y1, cut.x2 + LI_OVERLAP, cut.y2), 'VPWR')
            d.li(Box(cut.x1, cut.y1, cut.x2, height + LI_RAIL_HALF), 'VPWR')
        else:
            d.li(Box(cut.x1, bar, cut.x2, cut.y2 + LI_OVERLAP), out)

    # strap ground down, the output ends up to the output bar, and the bar across the stage
    for index in nodes:
        position = plan.positions[index]
        x = xs[index]
        if position.n == 'VGND':
            d.li(Box(x - HALF_CUT - LI_OVERLAP, -LI_RAIL_HALF, x + HALF_CUT + LI_OVERLAP, ncut[1]), 'VGND')
        elif position.n == out:
            d.li(Box(x - HALF_CUT, ncut[0], x + HALF_CUT, bar + CUT), out)
    d.li(Box(xs[nodes[0]] - HALF_CUT, bar, xs[nodes[-1]] + HALF_CUT, bar + CUT), out)

    # sort the lines: loop lines beside the output ends, bridged pairs beside ground, the rest on the track
    ends = {nodes[0], nodes[-1]}
    looped = [i for i in lines if i - 1 in ends or i + 1 in ends]
    loop_inputs = {plan.positions[i].n for i in looped}
    bridged = [i for i in lines if plan.positions[i - 1].n == 'VGND' or plan.positions[i + 1].n == 'VGND']
    tracked = [i for i in lines if i not in looped and i not in bridged]
    if len(loop_inputs) != 1 or any(plan.positions[i].n in loop_inputs for i in tracked + bridged):
        raise PlacerError(f'{d.cell.name}: the lines beside the output ends do not all carry one input')

    tops = {i: loop + LENGTH for i in looped}
    draw_lines(d, plan, xs, levels, tops)
    d.rect('poly', Box(xs[looped[0]] - HALF_GATE, loop, xs[looped[-1]] + HALF_GATE, loop + LENGTH))

    # contact the tracked lines in the gap and join each input's contacts over the nfet row
    by_input = {}
    for index in tracked:
        by_input.setdefault(plan.positions[index].n, []).append(index)
    if len(by_input) > 1:
        raise PlacerError(f'{d.cell.name}: the track over the nfet row holds one input, '
                          f'the {plan.name} stage needs {len(by_input)}')
    for net, indices in by_input.items():
        for index in indices:
            cut = node_cut(xs[index], gap)
            d.gate_contact(cut, net, wide=True)
            d.li(Box(cut.x1, track, cut.x2, cut.y2), net)
        d.li(Box(xs[indices[0]] - HALF_CUT, track, xs[indices[-1]] + HALF_CUT, track + CUT), net)

    # bridge each pair beside a ground node and contact the bridge over the node
    for node in nodes:
        if plan.positions[node].n != 'VGND':
            continue
        left, right = node - 1, node + 1
        net = plan.positions[left].n
        if plan.positions[right].n != net:
            raise PlacerError(f'{d.cell.name}: the lines beside ground node {node} carry different inputs')
        d.rect('poly', Box(xs[left] - HALF_GATE, gap - POLY_END, xs[right] + HALF_GATE, gap + CUT + POLY_END))
        d.gate_contact(node_cut(xs[node], gap), net, pad=False, wide=True)

    # contact the loop over the first node, where the pfet row holds an output node
    net = loop_inputs.pop()
    cut = Box(xs[nodes[0]] - HALF_CUT + 10, top_cut, xs[nodes[0]] + HALF_CUT + 10, top_cut + CUT)
    d.rect('poly', Box(cut.x1 - POLY_SIDE, top_cut - POLY_END, xs[looped[0]] + HALF_GATE, top_cut + CUT + POLY_END))
    d.cell.add(contact('polycont', cut, net=net))
    d.li(Box(cut.x1 - LI_OVERLAP, cut.y1, cut.x2 + LI_OVERLAP, cut.y2), net)
    d.top_cuts.append(cut)
    d.stages.append((plan, xs, levels))
    return xs[nodes[-1]], xs[nodes[-1]]


# NAND stage with its output on met1

def draw_nand_met1(d, plan, x0):
    """Any number of nfet chains, with every output node lifted to a met1 strap.

    With the output off li1, every line can be contacted in the gap: neighbours of one
    input share a bridge, the rest are contacted one by one, and each input's contacts
    are joined by an li1 track under or over the contact row. A third input that needs
    joining loops over the pfet row instead and keeps one contact. Each input is tried
    as the looped one, and the narrowest drawing that fits is kept.
    """
    if plan.n_fingers != plan.p_fingers:
        raise PlacerError(f'{d.cell.name}: the met1 drawing takes as many pfet as nfet chains, the {plan.name} '
                          f'stage has {plan.n_fingers} and {plan.p_fingers}')
    groups = []
    for index, position in enumerate(plan.positions):
        if position.kind != 'line':
            continue
        if groups and groups[-1][0] == position.n and groups[-1][1][-1] == index - 2:
            groups[-1][1].append(index)
        else:
            groups.append((position.n, [index]))
    by_input = {}
    for net, members in groups:
        by_input.setdefault(net, []).append(members)
    joined = [net for net in plan.input_names if len(by_input[net]) > 1]
    choices = [None] if len(joined) <= 2 else joined
    layouts = []
    reasons = []
    for looped in choices:
        try:
            layouts.append(met1_layout(d, plan, x0, groups, by_input, joined, looped))
        except PlacerError as error:
            reasons.append(str(error))
    if not layouts:
        raise PlacerError('; '.join(reasons))
    layout = min(layouts, key=lambda item: (max(item['xs']), item['order']))
    return draw_met1_layout(d, plan, layout)


def met1_layout(d, plan, x0, groups, by_input, joined, looped):
    """Contacts, x positions and bands of a met1 drawing with one input looped, or PlacerError."""
    t = d.template
    rules = d.rules
    height = t.height_nm
    contacts = [(net, members) for net, members in groups if net != looped]
    if looped:
        # keep one contact, on the first bridge where there is one
        kept = next((m for m in by_input[looped] if len(m) > 1), by_input[looped][0])
        contacts.append((looped, kept))
    tracked = [net for net in joined if net != looped]
    singles = {members[0] for _, members in contacts if len(members) == 1}
    xs = node_xs(plan, x0, singles)

    # place the bands from the bottom rail up
    n1 = t.ndiff_bottom
    n2 = n1 + plan.n_width
    lift = rules.rail_nm // 2 + MET1_SPACE + MET1_END
    ncut = (max(n1 + CONTACT_END, lift), max(n1 + CONTACT_END, lift) + CUT)
    if ncut[1] > n2 - CONTACT_END:
        raise PlacerError(f'{d.cell.name}: an nfet row of {plan.n_width} nm cannot hold a contact {lift} nm '
                          f'above the slice edge, where its met1 strap clears the ground rail')
    below, above = tracked[:1], tracked[1:]
    track = (ncut[1] + LI_SPACE, ncut[1] + LI_SPACE + CUT) if below else None
    gap = max((track[1] if track else ncut[1]) + LI_SPACE, n2 + POLY_CONTACT_TO_NDIFF)
    upper = (gap + CUT + LI_SPACE, gap + 2 * CUT + LI_SPACE) if above else None
    # output pads over the pfet contacts reach 0.08 um below their cuts
    need = (upper[1] if upper else gap + CUT) + LI_SPACE + LI_OVERLAP
    p1 = max(t.pdiff_bottom, gap + CUT + POLY_CONTACT_TO_PDIFF, need + CUT + CONTACT_END - plan.p_width)
    p2 = p1 + plan.p_width
    pcut = (max(need, p1 + CONTACT_END), max(need, p1 + CONTACT_END) + CUT)
    if p2 > t.pdiff_top or pcut[1] > p2 - CONTACT_END:
        raise PlacerError(f'{d.cell.name}: the pfet row does not fit under {t.pdiff_top} nm above the gate '
                          f'contacts and tracks of the {plan.name} stage')
    if pcut[1] + CUT + MET1_SIDE > height - rules.rail_nm // 2 - MET1_SPACE:
        raise PlacerError(f'{d.cell.name}: the output\'s met1 over the pfet contacts reaches the top rail')
    loop = None
    if looped:
        loop_y = p2 + POLY_ENDCAP + POLY_SPACE
        loop = (loop_y, loop_y + LENGTH)
        if loop[1] > height - EDGE_POLY:
            raise PlacerError(f'{d.cell.name}: no room for the {looped} loop over the pfet row at '
                              f'{t.height_pitches} pitches')
    levels = Levels((n1, n2), (p1, p2), ncut, pcut, (gap, gap + CUT), track=track, upper=upper, loop=loop)
    order = plan.input_names.index(looped) if looped else 0
    return dict(contacts=contacts, looped=looped, below=below, above=above, xs=xs, levels=levels,
                by_input=by_input, order=order)


def draw_met1_layout(d, plan, layout):
    t = d.template
    height = t.height_nm
    xs, levels = layout['xs'], layout['levels']
    ncut, pcut, gap = levels.ncut, levels.pcut, levels.gap_cut[0]
    nodes = [i for i, position in enumerate(plan.positions) if position.kind == 'node']
    out = plan.output
    d.p_bottoms.append(levels.pdiff[0])
    diffusion(d, plan, xs, levels)

    # contacts that are their input's only one, which the output's met1 must leave room beside
    counts = {}
    for net, members in layout['contacts']:
        counts[net] = counts.get(net, 0) + 1
    lonely = [xs[members[0] + 1] if len(members) > 1 else xs[members[0]]
              for net, members in layout['contacts'] if counts[net] == 1]

    # contact nodes; rails strap out, outputs take an mcon each
    rails_n = [xs[i] for i in nodes if plan.positions[i].n == 'VGND']
    straps = []
    for index in nodes:
        position = plan.positions[index]
        x = xs[index]
        if position.n:
            cut = node_cut(x, ncut[0])
            d.cell.add(contact('ndiffc', cut, net=position.n))
            d.li(Box(cut.x1 - LI_OVERLAP, cut.y1, cut.x2 + LI_OVERLAP, cut.y2), position.n)
            if position.n == 'VGND':
                d.li(Box(cut.x1 - LI_OVERLAP, -LI_RAIL_HALF, cut.x2 + LI_OVERLAP, cut.y2), 'VGND')
            elif position.n == out:
                # slide the strap along the node's li1 over the stack, away from lonely contacts
                reach = HALF_CUT + LI_OVERLAP + LI_SPACE + HALF_CUT
                left = max([r + reach for r in rails_n if r < x] + [x - 2 * PITCH, EDGE_LI + HALF_CUT + LI_OVERLAP])
                right = min([r - reach for r in rails_n if r > x] + [x + 2 * PITCH])
                # Magic holds no mcon on a licon, so the strap's mcon stands at least a cut off the node
                places = [x + step for step in range(-2 * PITCH, 2 * PITCH + 1, 5)
                          if left <= x + step <= right and abs(step) >= CUT]
                if not places:
                    raise PlacerError(f'{d.cell.name}: no room beside output node {index} of the {plan.name} '
                                      f'stage for its met1 strap')
                strap = max(places, key=lambda place: (min([abs(place - c) for c in lonely] + [10 ** 6]) >= 700,
                                                       -abs(place - x)))
                d.li(Box(min(x, strap) - HALF_CUT - LI_OVERLAP, cut.y1, max(x, strap) + HALF_CUT + LI_OVERLAP,
                         cut.y2), out)
                d.cell.add(contact('mcon', node_cut(strap, ncut[0]), net=out))
                straps.append(strap)
        if position.p:
            # VPWR pads reach 0.08 um beside their cuts, output pads above and below, so neighbours keep li.3
            cut = node_cut(x, pcut[0])
            d.cell.add(contact('pdiffc', cut, net=position.p))
            if position.p == 'VPWR':
                d.li(Box(cut.x1 - LI_OVERLAP, cut.y1, cut.x2 + LI_OVERLAP, height + LI_RAIL_HALF), 'VPWR')
            else:
                # the output's mcon stands on the pad just above the licon
                d.li(Box(cut.x1, cut.y1 - LI_OVERLAP, cut.x2, cut.y2 + CUT), out)
                d.cell.add(contact('mcon', node_cut(x, cut.y2), net=out))

    # lift the output: a met1 strap from each nfet output node up to a met1 bar over the pfet contacts
    outs_p = [xs[i] for i in nodes if plan.positions[i].p == out]
    bar = Box(min(straps + outs_p) - HALF_CUT - MET1_END, pcut[1] - MET1_SIDE,
              max(straps + outs_p) + HALF_CUT + MET1_END, pcut[1] + CUT + MET1_SIDE)
    d.rect('met1', bar, out)
    for x in straps:
        d.rect('met1', Box(x - HALF_CUT - MET1_SIDE, ncut[0] - MET1_END, x + HALF_CUT + MET1_SIDE, bar.y2), out)

    # contact the gap: a bridge over the node inside a group, or the line itself
    made = {}
    for net, members in layout['contacts']:
        if len(members) > 1:
            d.rect('poly', Box(xs[members[0]] - HALF_GATE, gap - POLY_END, xs[members[-1]] + HALF_GATE,
                               gap + CUT + POLY_END))
            cut = node_cut(xs[members[0] + 1], gap)
            d.gate_contact(cut, net, pad=False, wide=True)
        else:
            cut = node_cut(xs[members[0]], gap)
            d.gate_contact(cut, net, wide=True)
        made.setdefault(net, []).append(cut)
    tops = {}
    looped = layout['looped']
    if looped:
        ends = [i for members in layout['by_input'][looped] for i in members]
        tops = {i: levels.loop[1] for i in ends}
        d.rect('poly', Box(xs[min(ends)] - HALF_GATE, levels.loop[0], xs[max(ends)] + HALF_GATE, levels.loop[1]))
    draw_lines(d, plan, xs, levels, tops)

    # join each input's contacts on its track
    for net, band in [(net, levels.track) for net in layout['below']] + [(net, levels.upper) for net in layout['above']]:
        cuts = made[net]
        for cut in cuts:
            d.li(Box(cut.x1, min(band[0], cut.y1), cut.x2, max(band[1], cut.y2)), net)
        d.li(Box(min(c.x1 for c in cuts), band[0], max(c.x2 for c in cuts), band[1]), net)
    d.stages.append((plan, xs, levels))
    return max(xs[i] for i in nodes), None


# walked stage with its gate runs bridged

def draw_bridged(d, plan, x0):
    """A walked stage: rails strapped out, the output on an li1 bar over the nfet row, MID on a met1 bar
    over the pfet contacts, and each input's runs of lines bridged and contacted in the gap.

    From the bottom up the gap holds the output bar, the li1 track of an input that needs joining,
    the gate contacts, and the mcons of an input joined on met1 just above its contacts. The plan's
    walks are tried in turn, and the first that fits the height is drawn.
    """
    reasons = []
    for positions in [plan.positions] + plan.alternatives:
        walked = dataclasses.replace(plan, positions=positions, alternatives=[])
        try:
            bands = bridged_bands(d, walked, x0)
        except PlacerError as error:
            reasons.append(str(error))
            continue
        return draw_bridged_bands(d, walked, *bands)
    raise PlacerError('; '.join(dict.fromkeys(reasons)))


def stepped_nodes(plan):
    """Nodes between two nfet lines of different widths."""
    positions = plan.positions
    return {index for index in range(1, len(positions) - 1)
            if positions[index].kind == 'node' and positions[index - 1].n and positions[index + 1].n
            and plan.n_widths.get(positions[index - 1].n) != plan.n_widths.get(positions[index + 1].n)}


def bridged_bands(d, plan, x0):
    """Contacts, x positions and bands of a walked stage, or PlacerError where they do not fit."""
    t = d.template
    rules = d.rules
    height = t.height_nm
    out = plan.output
    positions = plan.positions
    layout = bridged_contacts(positions, out)
    xs = node_xs(plan, x0, layout['singles'], layout['blocked'], stepped_nodes(plan))

    # place the bands from the bottom rail up
    n1 = t.ndiff_bottom
    n2 = n1 + plan.n_width
    ncut = (n1 + CONTACT_END, n1 + CONTACT_END + CUT)
    if ncut[1] > n2 - CONTACT_END:
        raise PlacerError(f'{d.cell.name}: an nfet row of {plan.n_width} nm holds no contact')
    # Raise an output cut so that its strap's end keeps li.3 from the ground rail.
    raised = max(ncut[0], LI_RAIL_HALF + LI_SPACE + LI_OVERLAP)
    if raised + CUT > n2 - CONTACT_END:
        raise PlacerError(f'{d.cell.name}: an nfet row of {plan.n_width} nm cannot hold an output '
                          f'contact clear of the ground rail')
    ybar = (ncut[1] + LI_SPACE, ncut[1] + LI_SPACE + CUT)
    track = (ybar[1] + LI_SPACE, ybar[1] + LI_SPACE + CUT) if layout['tracked'] else None
    if track:
        # share the output bar's band where the track stays li.3 clear of the bar in x
        outputs = [xs[i] for i, position in enumerate(positions)
                   if position.kind == 'node' and out in (position.n, position.p)]
        columns = [xs[column] for column in layout['by_input'][layout['tracked'][0]]]
        bar = (min(outputs) - HALF_CUT, max(outputs) + HALF_CUT)
        span = (min(columns) - HALF_CUT, max(columns) + HALF_CUT)
        if span[1] + LI_SPACE <= bar[0] or bar[1] + LI_SPACE <= span[0]:
            track = ybar
    gap = max((track or ybar)[1] + LI_SPACE, n2 + POLY_CONTACT_TO_NDIFF)
    lift = (gap + CUT, gap + 2 * CUT) if layout['lifted'] else None
    p2 = t.pdiff_top
    p1 = p2 - plan.p_width
    if gap + CUT + POLY_CONTACT_TO_PDIFF > p1:
        raise PlacerError(f'{d.cell.name}: the gate contacts of the {plan.name} stage do not fit under a pfet '
                          f'row starting at {p1} nm at {t.height_pitches} pitches')
    # MID pads reach 0.08 um below their cuts
    pcut0 = max(p1 + CONTACT_END, (lift or (gap, gap + CUT))[1] + LI_SPACE + LI_OVERLAP)
    pcut = (pcut0, pcut0 + CUT)
    if pcut[1] > p2 - CONTACT_END:
        raise PlacerError(f'{d.cell.name}: the pfet contacts of the {plan.name} stage do not fit in its row')
    if pcut[1] + 2 * CUT > height - LI_RAIL_HALF - LI_SPACE:
        raise PlacerError(f'{d.cell.name}: the MID mcons over the pfet contacts reach the top rail\'s li1')
    if pcut[1] + CUT + MET1_SIDE > height - rules.rail_nm // 2 - MET1_SPACE:
        raise PlacerError(f'{d.cell.name}: the MID bar over the pfet contacts reaches the top rail')

    # keep different inputs' pads in the gap apart
    placed = sorted((xs[column], net) for net, _, column in layout['contacts'])
    for (xa, net_a), (xb, net_b) in zip(placed, placed[1:]):
        if net_a != net_b and xb - xa < PADS_PITCH:
            raise PlacerError(f'{d.cell.name}: the {net_a} and {net_b} contacts stand {xb - xa} nm apart')
    levels = Levels((n1, n2), (p1, p2), ncut, pcut, (gap, gap + CUT), track=track, upper=lift, bar=ybar)
    return layout, xs, levels, raised


def draw_bridged_bands(d, plan, layout, xs, levels, raised):
    height = d.template.height_nm
    out = plan.output
    positions = plan.positions
    nodes = [i for i, position in enumerate(positions) if position.kind == 'node']
    ncut, pcut, ybar, track, lift = levels.ncut, levels.pcut, levels.bar, levels.track, levels.upper
    gap = levels.gap_cut[0]
    n2 = levels.ndiff[1]
    d.p_bottoms.append(levels.pdiff[0])
    n_tops = {}
    if len(set(plan.n_widths.values())) > 1:
        # draw the nfet row line by line, each as wide as its device, stepping at the nodes
        n1 = levels.ndiff[0]
        n_lines = [i for i, position in enumerate(positions) if position.kind == 'line' and position.n]
        for index in n_lines:
            n_tops[index] = n1 + plan.n_widths[positions[index].n]
            left = xs[index - 1] - (NODE_TO_DIFF_EDGE if index == n_lines[0] else 0)
            right = xs[index + 1] + (NODE_TO_DIFF_EDGE if index == n_lines[-1] else 0)
            d.rect('ndiff', Box(left, n1, right, n_tops[index]))
        run = [xs[i] for i in nodes if positions[i].p is not None]
        d.diffusion_row('p', run, *levels.pdiff)
    else:
        diffusion(d, plan, xs, levels)

    # contact nodes: rails strap out, outputs strap to the output bar, MID takes an mcon above each cut
    outputs = []
    mids = []
    for index in nodes:
        position = positions[index]
        x = xs[index]
        if position.n:
            cut = node_cut(x, raised if position.n == out else ncut[0])
            d.cell.add(contact('ndiffc', cut, net=position.n))
            if position.n == 'VGND':
                d.li(Box(cut.x1 - LI_OVERLAP, -LI_RAIL_HALF, cut.x2 + LI_OVERLAP, cut.y2), 'VGND')
            elif position.n == out:
                d.li(Box(cut.x1, cut.y1 - LI_OVERLAP, cut.x2, ybar[1]), out)
                outputs.append(x)
            else:
                raise PlacerError(f'{d.cell.name}: nfet node {index} holds {position.n}, which the drawing '
                                  f'does not route')
        if position.p:
            cut = node_cut(x, pcut[0])
            d.cell.add(contact('pdiffc', cut, net=position.p))
            if position.p == 'VPWR':
                d.li(Box(cut.x1 - LI_OVERLAP, cut.y1, cut.x2 + LI_OVERLAP, height + LI_RAIL_HALF), 'VPWR')
            elif position.p == out:
                d.li(Box(cut.x1, ybar[0], cut.x2, cut.y2 + LI_OVERLAP), out)
                outputs.append(x)
            elif position.p == MID:
                d.li(Box(cut.x1, cut.y1 - LI_OVERLAP, cut.x2, cut.y2 + CUT), MID)
                d.cell.add(contact('mcon', node_cut(x, cut.y2), net=MID))
                mids.append(x)
            else:
                raise PlacerError(f'{d.cell.name}: pfet node {index} holds {position.p}, which the drawing '
                                  f'does not route')
    d.li(Box(min(outputs) - HALF_CUT, ybar[0], max(outputs) + HALF_CUT, ybar[1]), out)
    if mids:
        d.rect('met1', Box(min(mids) - HALF_CUT - MET1_END, pcut[1] - MET1_SIDE,
                           max(mids) + HALF_CUT + MET1_END, pcut[1] + CUT + MET1_SIDE), MID)

    # bridge each run of lines and contact it in the gap
    made = {}
    bottoms = {}
    for net, members, column in layout['contacts']:
        cut = node_cut(xs[column], gap)
        if len(members) > 1:
            d.rect('poly', Box(xs[members[0]] - HALF_GATE, gap - POLY_END, xs[members[-1]] + HALF_GATE,
                               gap + CUT + POLY_END))
            d.gate_contact(cut, net, pad=False, wide=True)
        else:
            d.gate_contact(cut, net, wide=True)
        made.setdefault(net, []).append(cut)
        for member in members:
            if not positions[member].n:
                bottoms[member] = gap - POLY_END
    draw_lines(d, plan, xs, levels, bottoms=bottoms, n_tops=n_tops)

    # join an input on the track below its contacts, another on met1 above them
    for net in layout['tracked']:
        cuts = made[net]
        for cut in cuts:
            d.li(Box(cut.x1, track[0], cut.x2, cut.y2), net)
        d.li(Box(min(c.x1 for c in cuts), track[0], max(c.x2 for c in cuts), track[1]), net)
    for net in layout['lifted']:
        cuts = made[net]
        for cut in cuts:
            d.li(Box(cut.x1, cut.y1, cut.x2, cut.y2 + CUT), net)
            d.cell.add(contact('mcon', node_cut(cut.x1 + HALF_CUT, cut.y2), net=net))
        d.rect('met1', Box(min(c.x1 for c in cuts) - MET1_END, lift[0] - MET1_SIDE,
                           max(c.x2 for c in cuts) + MET1_END, lift[1] + MET1_SIDE), net)
    d.stages.append((plan, xs, levels))
    return max(xs[i] for i in nodes), None


# implants and pins

def implants(d):
    """N+ over the nfet rows, P+ over the pfet rows clear of the gap contacts, and npc over every gate contact."""
    cell = d.cell
    t = d.template
    width = cell.width
    cell.rect('nsdm', 0, -WELL_OVERHANG, width, t.nsdm_top)

    # Raise P+ above the gate contacts that come within licon.9 of the template's edge, in cut-outs
    # at least psd.2 wide and that far from the slice's sides. A small step at a side, where a
    # neighbour's P+ meets it, is filled by Magic's stream-out.
    cutouts = []
    for cut in sorted(d.gap_cuts, key=lambda cut: cut.x1):
        bottom = cut.y2 + POLY_CONTACT_TO_PSDM
        if bottom <= t.psdm_bottom:
            continue
        x1, x2 = cut.x1 - POLY_CONTACT_TO_PSDM, cut.x2 + POLY_CONTACT_TO_PSDM
        if cutouts and x1 - cutouts[-1][1] < PSDM_SPACE:
            last = cutouts.pop()
            x1, bottom = last[0], max(bottom, last[2])
        if x2 - x1 < PSDM_SPACE:
            middle = (x1 + x2) // 2
            x1, x2 = middle - PSDM_SPACE // 2, middle + PSDM_SPACE // 2
        cutouts.append((x1, x2, bottom))
    for x1, x2, bottom in cutouts:
        if x1 < PSDM_SPACE or x2 > width - PSDM_SPACE:
            raise PlacerError(f'{cell.name}: P+ over a gate contact at x = {x1} nm would step within '
                              f'{PSDM_SPACE} nm of the slice side')
        if bottom > min(d.p_bottoms) - PSDM_ENCLOSURE:
            raise PlacerError(f'{cell.name}: P+ cannot clear the gate contacts and still enclose the pfet rows')
    edges = [0] + [x for x1, x2, _ in cutouts for x in (x1, x2)] + [width]
    bottoms = [t.psdm_bottom] + [b for _, _, bottom in cutouts for b in (bottom, t.psdm_bottom)]
    for (x1, x2), bottom in zip(zip(edges, edges[1:]), bottoms):
        cell.rect('psdm', x1, bottom, x2, cell.height + WELL_OVERHANG)
    try:
        contact_npc(cell, t, d.gap_cuts + d.top_cuts)
    except ValueError as error:
        raise PlacerError(str(error)) from None


def clearance(a, b):
    """Largest of the x and y gaps between two boxes, negative where they overlap."""
    return max(b.x1 - a.x2, a.x1 - b.x2, b.y1 - a.y2, a.y1 - b.y2)


# pin search: x buckets of other nets' li1, and the step of the pin heights tried
BUCKET = 500
PIN_STEP = 10


def snap_out(box):
    """The box grown outward to the 5 nm grid."""
    return Box(box.x1 - box.x1 % 5, box.y1 - box.y1 % 5, box.x2 + (-box.x2) % 5, box.y2 + (-box.y2) % 5)


def join_to(box, shape):
    """The straight li1 from a pin box to one of its net's shapes, or None where none runs straight.

    The join runs sideways where the shape spans the box's height, reaching 5 nm into
    it, and up or down through the shape's whole height where the two overlap in x. Where the join's side would
    stand less than li.3 off the shape's side, it is widened to that side, so that the
    two leave no step that Magic reads as a notch.
    """
    if shape.y1 <= box.y1 and box.y2 <= shape.y2:
        if shape.x2 < box.x1:
            join = Box(shape.x2 - 5, box.y1, box.x2, box.y2)
        elif shape.x1 > box.x2:
            join = Box(box.x1, box.y1, shape.x1 + 5, box.y2)
        else:
            join = box
        y1 = shape.y1 if 0 < join.y1 - shape.y1 < LI_SPACE else join.y1
        y2 = shape.y2 if 0 < shape.y2 - join.y2 < LI_SPACE else join.y2
        return Box(join.x1, y1, join.x2, y2)
    if box.x1 < shape.x2 and shape.x1 < box.x2:
        # run through the shape's whole height, so that a side standing out of the shape stays straight
        join = Box(box.x1, min(box.y1, shape.y1), box.x2, max(box.y2, shape.y2))
        x1 = min(join.x1, shape.x1) if abs(join.x1 - shape.x1) < LI_SPACE else join.x1
        x2 = max(join.x2, shape.x2) if abs(shape.x2 - join.x2) < LI_SPACE else join.x2
        return Box(x1, join.y1, x2, join.y2)
    return None


def pin_candidates(cell, rules, net, taken_li):
    """Pin boxes on column centres for one net, each with the li1 that joins it to the net.

    A candidate is a cut-sized box whose straight li1 join to one of the net's li1
    shapes keeps li.3 from every other net and 85 nm from the slice's sides, and whose
    macro landing keeps m1.2 from the rails and from every other net's met1. The
    shortest join in each column is kept.
    """
    column = rules.column_nm
    height = cell.height
    half_rail = rules.rail_nm // 2
    lowest = half_rail + MET1_SPACE + pinrules.LANDING_HALF_Y - HALF_CUT
    lowest += -lowest % 5
    highest = height - half_rail - MET1_SPACE - pinrules.LANDING_HALF_Y - HALF_CUT
    highest -= highest % 5
    own = [box for box, other in taken_li if other == net]
    buckets = {}
    for other, other_net in taken_li:
        for key in range((other.x1 - LI_SPACE) // BUCKET, (other.x2 + LI_SPACE) // BUCKET + 1):
            buckets.setdefault(key, []).append((other, other_net))
    met1 = [(rect.box, rect.net) for rect in cell.rects if rect.layer == 'met1']
    mcons = [rect.box for rect in cell.rects if rect.layer == 'mcon']
    # try a grid of heights, and every height at which a box lies level with one of the net's shapes
    heights = set(range(lowest, highest + 1, PIN_STEP))
    heights.update(y for shape in own for y in (shape.y1, shape.y2 - CUT) if lowest <= y <= highest)
    heights = sorted(heights)
    best = {}
    for index in range(cell.width // column):
        x = index * column + column // 2
        if x - HALF_CUT < EDGE_LI or x + HALF_CUT > cell.width - EDGE_LI:
            continue
        for y in heights:
            box = Box(x - HALF_CUT, y, x + HALF_CUT, y + CUT)
            landing = pinrules.landing(box)
            # Keep m1.2 from the leaf's own met1 of every net, because the LEF gives it as an obstruction
            # and a router reaching the pin must clear it.
            if any(clearance(landing, other) < MET1_SPACE for other, _ in met1):
                continue
            # the stub's mcon lands on the box: it must be one of the leaf's mcons or keep ct.2 from them
            if any(other != box and clearance(box, other) < MCON_SPACE for other in mcons):
                continue
            for shape in own:
                join = join_to(box, shape)
                if join is None:
                    continue
                join = snap_out(join)
                # prefer the shortest join, then a box near the middle of the slice
                length = (max(join.width, join.height) - CUT, abs(2 * y + CUT - height))
                if index in best and best[index][0] <= length:
                    continue
                if join.x1 < EDGE_LI or join.x2 > cell.width - EDGE_LI:
                    continue
                # keep li.3 from other nets, and from the net's own shapes that the join does not reach
                near = {id(other): (other, other_net) for key in range(join.x1 // BUCKET, join.x2 // BUCKET + 1)
                        for other, other_net in buckets.get(key, [])}
                if any(clearance(join, other) < LI_SPACE and (other_net != net or clearance(join, other) > 0)
                       for other, other_net in near.values()):
                    continue
                best[index] = (length, index, box, join)
    return sorted(best.values(), key=lambda item: (item[0], item[1]))


def place_pins(d, wanted):
    """Label a pin box for each (net, direction), every one in a column of its own."""
    cell = d.cell
    taken = [(rect.box, rect.net) for rect in cell.rects if rect.layer == 'li1']
    options = {net: pin_candidates(cell, d.rules, net, taken) for net, _ in wanted}
    order = sorted(wanted, key=lambda item: len(options[item[0]]))
    chosen = {}

    def search(at, used, added):
        if at == len(order):
            return True
        net, _ = order[at]
        for length, index, box, join in options[net]:
            if index in used:
                continue
            if any(other_net != net and clearance(join, other) < LI_SPACE for other, other_net in added):
                continue
            chosen[net] = (box, join)
            if search(at + 1, used | {index}, added + [(join, net)]):
                return True
        return False

    if not search(0, frozenset(), []):
        short = [net for net, _ in order if not options[net]]
        raise PlacerError(f'{cell.name}: no column centre takes a pin for every signal '
                          f'({", ".join(short) or "no pair of free columns"} at {d.template.height_pitches} pitches)')
    for net, direction in wanted:
        box, join = chosen[net]
        d.li(join, net)
        cell.port('li1', net, box, 'signal', direction)
        cell.pins[net] = ['li1']


# the placer

RENDERERS = {'INV': (draw_inverter,), 'NAND3': (draw_nand_li, draw_nand_met1), 'NOR2': (draw_bridged,),
             'AOI21': (draw_bridged,)}


def draw(name, gate, order, rules, template):
    """Draw a logic leaf from its gate, its input order and the strategy rule's decision."""
    decision = fitting(gate, template, rules)
    plans = column_plan(decision, order)
    reasons = []
    for renderers in combinations(plans):
        try:
            return draw_with(name, decision, plans, renderers, rules, template)
        except PlacerError as error:
            reasons.append(str(error))
    raise PlacerError(f'{name}: the placer cannot draw {gate} at {template.height_pitches} pitches: '
                      + '; '.join(dict.fromkeys(reasons)))


def combinations(plans):
    """Each choice of drawing for the stages, the first renderer of every stage first."""
    choices = [[]]
    for plan in plans:
        choices = [chosen + [renderer] for chosen in choices for renderer in RENDERERS[plan.function]]
    return choices


# steps in which a drawing is moved across the slack of its last column
SHIFT_STEP = 20


def draw_with(name, decision, plans, renderers, rules, template):
    """The first drawing with these renderers whose pins all find a place, moved across the slack of
    its last column and then given one column more."""
    column = rules.column_nm
    # the first node must leave its diffusion, its loop contact and its npc inside the slice
    first = NODE_TO_DIFF_EDGE + EDGE_DIFF
    if renderers[0] is draw_nand_li:
        first = max(first, NPC_EDGE + NPC_ENCLOSURE + HALF_CUT - 10)
    scratch = Drawing(slice_cell(name, 64, template, rules), rules, template)
    needed = lay_stages(scratch, name, plans, renderers, first) + NODE_TO_DIFF_EDGE + EDGE_DIFF
    reasons = []
    for extra in range(2):
        columns = math.ceil(needed / column) + extra
        slack = columns * column - needed
        for shift in range(0, slack + 1, SHIFT_STEP):
            try:
                return build(name, decision, plans, renderers, rules, template, first + shift, columns)
            except PlacerError as error:
                reasons.append(str(error))
    raise PlacerError(reasons[-1])


def lay_stages(d, name, plans, renderers, x0):
    """Draw the stages left to right from x0, each after a diffusion break; returns the last node's x."""
    right, link = x0, None
    for plan, renderer in zip(plans, renderers):
        start = right if not d.stages else right + BREAK
        if renderer is draw_inverter:
            right, link = renderer(d, plan, start, link)
        else:
            if link is not None:
                raise PlacerError(f'{name}: a {plan.function} stage can only come first')
            right, link = renderer(d, plan, start)
        if link is None and plan is not plans[-1]:
            raise PlacerError(f'{name}: the {plan.name} stage leaves its output off li1 for the next stage')
    return right


def build(name, decision, plans, renderers, rules, template, x0, columns):
    cell = slice_cell(name, columns, template, rules)
    d = Drawing(cell, rules, template)
    lay_stages(d, name, plans, renderers, x0)
    implants(d)
    body_ports(cell, template)
    wanted = [(net, 'input') for net in plans[0].input_names] + [(plans[-1].output, 'output')]
    place_pins(d, wanted)
    cell.plans = plans
    cell.decision = decision
    return cell
