# Independent leakage estimate of a leaf

import ast
import math
import operator
import os
import re
from dataclasses import dataclass
from pathlib import Path

from sable.characterize.cells import CELLS, evaluate
from sable.leakage.drawn import Drawn

MODELS = {'sky130_fd_pr__nfet_01v8': 'n', 'sky130_fd_pr__pfet_01v8_hvt': 'p'}
# the kit's n+ to p-substrate diode, as the antenna diode uses it
DIODES = ('sky130_fd_pr__diode_pw2nd_05v5',)
MODEL_OF = {kind: model for model, kind in MODELS.items()}
RAILS = {'VPWR': 1, 'VPB': 1, 'VGND': 0, 'VNB': 0}
# The tap's wells are joined to the rails by its taps.
TAP_WELLS = {'sable_tap': ('VPWR', 'VGND')}

# Grid of the device sweeps: 20 mV steps from 0.1 V below ground to 0.1 V above VDD.
STEP = 0.02
MARGIN = 0.1
# A solved net this close to a rail counts as that rail where it drives a gate.
RAIL_SNAP = 0.005
# A conducting device joins the nets on either side into one node while its gate lies this far
# beyond them; an nfet that passes a high level has less, and its nets are solved apart.
STRONG_OVERDRIVE = 0.8
# Kirchhoff's law is solved to this many volts on every unknown net, in at most so many Newton
# steps after at most so many Gauss-Seidel sweeps, which stop once no net moves by NEWTON_START.
SOLVE_TOLERANCE = 1e-9
SOLVE_SWEEPS = 200
GAUSS_SEIDEL_SWEEPS = 50
NEWTON_START = 1e-3
POLISH_SWEEPS = 1000
NEWTON_LIMIT = 0.02
JACOBIAN_STEP = 1e-6
# Each net's own root, with the others held, may differ from the joint solution by this many volts.
CHECK_TOLERANCE = 1e-6

BOLTZMANN_OVER_Q = 8.617333262e-5
KELVIN = 273.15


class EstimateError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    body: str
    w: float
    l: float


def parameters(words, where):
    """The numbers of a device line's key=value words, by lower-case key."""
    values = {}
    for word in words:
        key, _, value = word.partition('=')
        try:
            values[key.lower()] = float(value)
        except ValueError:
            raise EstimateError(f'{where}: cannot read {word!r}') from None
    return values


def read_cdl(path):
    """Name, ports, transistors and diodes of a hand-written CDL subcircuit."""
    path = Path(path)
    if not path.is_file():
        raise EstimateError(f'{path} is missing')
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith('+') and lines:
            lines[-1] += ' ' + line[1:]
        elif line.strip() and not line.startswith('*'):
            lines.append(line)
    name, ports, devices, diodes = None, None, [], []
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == '.subckt':
            if name is not None:
                raise EstimateError(f'{path} holds more than one subcircuit')
            name, ports = words[1], words[2:]
        elif head == '.ends':
            continue
        elif head.startswith('x') and name is not None and len(words) >= 4 and words[3] in DIODES:
            values = parameters(words[4:], f'{path}: {words[0]}')
            if set(values) != {'area', 'perim'}:
                raise EstimateError(f'{path}: cannot read the diode line {line.strip()!r}')
            diodes.append(Diode(words[0], words[1], words[2], values['area'], values['perim']))
        elif head.startswith('x') and name is not None:
            values = parameters(words[6:], f'{path}: {words[0]}')
            if len(words) < 6 or words[5] not in MODELS or set(values) != {'w', 'l'}:
                raise EstimateError(f'{path}: cannot read the device line {line.strip()!r}')
            devices.append(Device(words[0], MODELS[words[5]], *words[1:5], values['w'], values['l']))
        else:
            raise EstimateError(f'{path}: cannot read the line {line.strip()!r}')
    if name is None:
        raise EstimateError(f'{path} holds no subcircuit')
    return name, ports, devices, diodes


@dataclass(frozen=True)
class Diode:
    name: str
    anode: str
    cathode: str
    area: float
    perimeter: float


def chain_key(devices, net, kind):
    """The drawn name of an inner net: ('chain', the sorted gate nets of the device terminals on it)."""
    gates = sorted(device.gate for device in devices if device.kind == kind
                   for terminal in (device.drain, device.source) if terminal == net)
    return ('chain', tuple(gates))


def terminal_geometry(devices, ports, drawn):
    """Area (um2) and perimeter (um) of each device's drain and source, from the drawn diffusion.

    A net's drawn diffusion is shared equally among the device terminals on it, and each
    terminal's perimeter holds its own gate edge, as the models count it. An inner net that
    the drawing names by the gates beside it shares with every schematic net of the same gates.
    """
    terminals = {}
    for device in devices:
        for side, net in (('d', device.drain), ('s', device.source)):
            key = (device.kind, net if net in ports or (device.kind, net) in drawn.junctions
                   else chain_key(devices, net, device.kind))
            terminals.setdefault(key, []).append((device, side))
    unknown = sorted(str(key) for key in terminals if key not in drawn.junctions)
    unused = sorted(str(key) for key in drawn.junctions if key not in terminals)
    if unknown or unused:
        raise EstimateError(f'{drawn.name}: the drawing has no diffusion for {unknown} '
                            f'and diffusion on {unused} that no device of the schematic holds')
    geometry = {}
    for key, held in terminals.items():
        junction = drawn.junctions[key]
        widths = sum(device.w for device, _ in held)
        if abs(widths - junction.gate_edge) > 0.002:
            raise EstimateError(f'{drawn.name}: the drawn gate edge of {key} is {junction.gate_edge:.3f} um, '
                                f'where the schematic\'s devices on it are {widths:.3f} um wide')
        for device, side in held:
            geometry[(device.name, side)] = (junction.area / len(held), junction.field / len(held) + device.w)
    return geometry


def gate_mode(device, levels):
    """The gate of a device in its sweep: '0' or '1' for a rail, 'd' for a gate on its own drain."""
    if device.gate == device.drain:
        return 'd', False
    if device.gate == device.source:
        return 'd', True
    if device.gate in levels:
        return str(levels[device.gate]), False
    return None, False


@dataclass(frozen=True)
class SweepKey:
    kind: str
    w: float
    l: float
    ad: float
    as_: float
    pd: float
    ps: float
    gate: str


def sweep_key(device, geometry, mode, swapped):
    drain, source = ('s', 'd') if swapped else ('d', 's')
    ad, pd = geometry[(device.name, drain)]
    as_, ps = geometry[(device.name, source)]
    return SweepKey(device.kind, device.w, device.l, round(ad, 6), round(as_, 6), round(pd, 6), round(ps, 6), mode)


def grid(vdd):
    count = round((vdd + 2 * MARGIN) / STEP) + 1
    return [-MARGIN + k * STEP for k in range(count)]


def sweep_deck(keys, vdd, temp, options):
    """One deck that sweeps every device alone over the drain and source grid."""
    volts = grid(vdd)
    lines = ['* single-device sweeps of the leakage estimate', '.include models.spice',
             f'.options {options}', f'.temp {temp}',
             'vdn dn 0 0', 'vsn sn 0 0', f'vhi hi 0 {vdd}', 'vlo lo 0 0']
    columns = []
    for k, key in enumerate(keys):
        body = 'lo' if key.kind == 'n' else 'hi'
        gate = {'0': 'lo', '1': 'hi', 'd': f'd{k}'}[key.gate]
        lines += [f'vd{k} dn d{k} 0', f'vs{k} sn s{k} 0', f'vb{k} {body} b{k} 0',
                  f'x{k} d{k} {gate} s{k} b{k} {MODEL_OF[key.kind]} w={key.w} l={key.l} '
                  f'ad={key.ad} as={key.as_} pd={key.pd} ps={key.ps}']
        columns += [f'i(vd{k})', f'i(vs{k})', f'i(vb{k})']
    lines += ['.control', 'set wr_singlescale', 'set wr_vecnames', 'option numdgt=12',
              f'dc vsn {volts[0]:.4f} {volts[-1] + STEP / 2:.4f} {STEP} vdn {volts[0]:.4f} {volts[-1] + STEP / 2:.4f} {STEP}',
              f'wrdata sweeps.txt {" ".join(columns)}', 'echo "sable done"', '.endc', '.end']
    return '\n'.join(lines) + '\n'


class Table:
    """Drain, source and body currents of one device over the grid, into the device."""

    def __init__(self, volts, drain, source, body):
        self.volts = volts
        self.currents = {'d': drain, 's': source, 'b': body}

    def current(self, terminal, vd, vs):
        """Current into a terminal; the body's is the rest of the other two, so that the device keeps
        Kirchhoff's law wherever the drain and source currents are interpolated apart."""
        if terminal == 'b':
            return -(self.current('d', vd, vs) + self.current('s', vd, vs))
        volts = self.volts
        n = len(volts)
        values = self.currents[terminal]
        for v in (vd, vs):
            if not volts[0] - 1e-12 <= v <= volts[-1] + 1e-12:
                raise EstimateError(f'{v:.4f} V lies outside the sweep of {volts[0]:.2f} to {volts[-1]:.2f} V')
        i = min(max(int((vd - volts[0]) / STEP), 0), n - 2)
        j = min(max(int((vs - volts[0]) / STEP), 0), n - 2)
        if vd == vs:
            # Along the diagonal no channel current flows; interpolating across it would mix in the
            # channel's current on either side, so take the two grid points on the diagonal.
            u = (vd - volts[i]) / STEP
            return self.interpolate([values[i][i], values[i + 1][i + 1]], [1 - u, u])
        u = (vd - volts[i]) / STEP
        t = (vs - volts[j]) / STEP
        corners = [values[i][j], values[i + 1][j], values[i][j + 1], values[i + 1][j + 1]]
        weights = [(1 - u) * (1 - t), u * (1 - t), (1 - u) * t, u * t]
        return self.interpolate(corners, weights)

    @staticmethod
    def interpolate(corners, weights):
        # Interpolate the logarithm where the corners share a sign, so that exponentials come out exact.
        if all(c > 0 for c in corners) or all(c < 0 for c in corners):
            sign = 1 if corners[0] > 0 else -1
            return sign * math.exp(sum(w * math.log(abs(c)) for w, c in zip(weights, corners) if w))
        return sum(w * c for w, c in zip(weights, corners))


def read_sweeps(path, keys, vdd):
    """The tables of a sweep run's wrdata file, one for each key in order."""
    path = Path(path)
    if not path.is_file():
        raise EstimateError(f'{path} is missing: the sweep did not run')
    rows = []
    for number, line in enumerate(path.read_text().splitlines()):
        words = line.split()
        if number == 0:
            if len(words) != 1 + 3 * len(keys):
                raise EstimateError(f'{path}: the header names {len(words)} columns, not {1 + 3 * len(keys)}')
            continue
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise EstimateError(f'{path}: cannot read line {number + 1}') from None
    volts = grid(vdd)
    n = len(volts)
    if len(rows) != n * n or any(len(row) != 1 + 3 * len(keys) for row in rows):
        raise EstimateError(f'{path}: {len(rows)} rows, not the {n * n} points of the grid')
    tables = {}
    for k, key in enumerate(keys):
        # rows run over the source (inner sweep) for each drain voltage (outer sweep)
        columns = [[[rows[i * n + j][1 + 3 * k + c] for j in range(n)] for i in range(n)] for c in range(3)]
        tables[key] = Table(volts, *columns)
    return tables


def leaf_nets(devices):
    nets = set()
    for device in devices:
        nets |= {device.drain, device.gate, device.source, device.body}
    return nets


def settle(leaf, devices, levels, vdd, tables_of):
    """Every net's voltage in one input state.

    Nets that a conducting device ties to a rail take the rail. The rest are solved by
    Kirchhoff's current law from the device sweeps, a net at a time (Gauss-Seidel), each by
    bisection, until no net moves by more than the tolerance; a net solved at a rail may then
    turn devices on. Returns the voltages and, for each device, its table and whether its
    drain and source are swapped in the sweep.
    """
    known = {net: level * vdd for net, level in levels.items()}
    sweeps = {}
    nets = leaf_nets(devices)
    for _ in range(len(nets) + 1):
        propagate(leaf, devices, nets, levels, known, vdd)
        gate_levels = {net: round(value / vdd) for net, value in known.items()
                       if min(abs(value), abs(value - vdd)) <= RAIL_SNAP}
        # solve the nets left, whose devices all have their gate swept
        unknown = sorted(nets - set(known))
        if not unknown:
            break
        modes = {device.name: gate_mode(device, gate_levels) for device in devices}
        solvable = {net for net in unknown
                    if all(modes[device.name][0] is not None for device in devices
                           if net in (device.drain, device.source))}
        # keep only nets whose devices reach no net that is left unknown
        while True:
            kept = {net for net in solvable
                    if all(other in known or other in solvable for device in devices
                           if net in (device.drain, device.source) for other in (device.drain, device.source))}
            if kept == solvable:
                break
            solvable = kept
        solvable = sorted(solvable)
        if not solvable:
            raise EstimateError(f'{leaf}: the nets {unknown} can be neither tied to a rail nor solved')
        for device in devices:
            mode, swapped = modes[device.name]
            if mode is not None:
                sweeps[device.name] = (tables_of(device, mode, swapped), swapped)
        # Join the nets that a strongly conducting device links; one left with little overdrive
        # at the solution is taken apart and the nets are solved again.
        excluded = set()
        while True:
            values = solve(leaf, devices, joined(devices, solvable, gate_levels, excluded), known, sweeps, vdd)
            weak = {device.name for device in devices
                    if conducting(device, gate_levels) and device.name not in excluded
                    and device.drain in values and device.source in values
                    and overdrive(device, known, values, vdd) < STRONG_OVERDRIVE}
            if not weak:
                break
            excluded |= weak
        known.update(values)
    missing = sorted(nets - set(known))
    if missing:
        raise EstimateError(f'{leaf}: the nets {missing} were never settled')
    gate_levels = {net: round(value / vdd) for net, value in known.items()
                   if min(abs(value), abs(value - vdd)) <= RAIL_SNAP}
    for device in devices:
        mode, swapped = gate_mode(device, gate_levels)
        if mode is None:
            raise EstimateError(f'{leaf}: the gate of {device.name} settles at {known[device.gate]:.3f} V, '
                                f'off both rails')
        sweeps[device.name] = (tables_of(device, mode, swapped), swapped)
    return known, sweeps


def propagate(leaf, devices, nets, levels, known, vdd):
    """Give a rail's voltage to every net that conducting devices join to it, until none is left.

    An nfet passes only a low level and a pfet only a high one: an nfet with its gate at VDD
    leaves the net beyond it near VDD less its threshold, which is solved with the rest.
    """
    while True:
        gate_levels = {net: round(value / vdd) for net, value in known.items()
                       if min(abs(value), abs(value - vdd)) <= RAIL_SNAP}
        added = False
        for kind, level in (('n', 0), ('p', 1)):
            links = [(device.drain, device.source) for device in devices
                     if device.kind == kind and gate_levels.get(device.gate) == 1 - level]
            for group in groups_of(nets, links):
                if not any(levels.get(net) == level for net in group if net in RAILS):
                    continue
                for net in group:
                    value = level * vdd
                    if net in known and abs(known[net] - value) > RAIL_SNAP:
                        raise EstimateError(f'{leaf}: conducting devices join {net} to both rails')
                    if net not in known:
                        known[net] = value
                        added = True
        if not added:
            return


def into(device, sweep, net, voltages):
    """Current from a net into the device's terminals on it."""
    table, swapped = sweep
    drain, source = (device.source, device.drain) if swapped else (device.drain, device.source)
    vd, vs = voltages[drain], voltages[source]
    total = 0.0
    if drain == net:
        total += table.current('d', vd, vs)
    if source == net:
        total += table.current('s', vd, vs)
    if device.body == net:
        total += table.current('b', vd, vs)
    return total


def groups_of(nets, links):
    """The nets in the groups that the links join, each a set."""
    parent = {net: net for net in nets}

    def root(net):
        while parent[net] != net:
            net = parent[net]
        return net
    for a, b in links:
        parent[root(a)] = root(b)
    groups = {}
    for net in nets:
        groups.setdefault(root(net), set()).add(net)
    return list(groups.values())


def conducting(device, gate_levels):
    level = gate_levels.get(device.gate)
    return level is not None and level == (1 if device.kind == 'n' else 0)


def joined(devices, nets, gate_levels, excluded=()):
    """The nets in groups that conducting devices join, each group to be solved as one node."""
    links = [(device.drain, device.source) for device in devices
             if conducting(device, gate_levels) and device.name not in excluded
             and device.drain in nets and device.source in nets]
    return sorted(tuple(sorted(group)) for group in groups_of(nets, links))


def overdrive(device, known, values, vdd):
    """How far the gate of a conducting device lies beyond the nets that it joins, in V."""
    gate = known[device.gate]
    level = values[device.drain]
    return gate - level if device.kind == 'n' else level - gate


def linear_solve(matrix, vector):
    """x with matrix x = vector, by Gaussian elimination with partial pivoting; a singular matrix fails."""
    n = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(n):
        pivot = max(range(column, n), key=lambda row: abs(rows[row][column]))
        if rows[pivot][column] == 0:
            raise EstimateError('the Jacobian of the inner nets is singular')
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, n):
            factor = rows[row][column] / rows[column][column]
            for k in range(column, n + 1):
                rows[row][k] -= factor * rows[column][k]
    x = [0.0] * n
    for row in reversed(range(n)):
        x[row] = (rows[row][n] - sum(rows[row][k] * x[k] for k in range(row + 1, n))) / rows[row][row]
    return x


def solve(leaf, devices, unknown, known, sweeps, vdd):
    """unknown: groups of nets, each group at one voltage."""
    groups = list(unknown)
    """Voltages of the unknown groups of nets at which no current leaves them.

    A few Gauss-Seidel sweeps, each net by bisection with the others held, bring the nets near
    their roots; Newton's method with a numerical Jacobian and a halving line search then
    settles them together. Each net's bisection root is checked at the end.
    """
    voltages = dict(known)

    def place(group, value):
        for net in group:
            voltages[net] = value

    for group in groups:
        place(group, vdd / 2)
    touching = {group: [(device, net) for net in group for device in devices
                        if net in (device.drain, device.source, device.body)] for group in groups}

    def residual(group):
        return sum(into(device, sweeps[device.name], net, voltages) for device, net in touching[group])

    def scale(group):
        return sum(abs(into(device, sweeps[device.name], net, voltages)) for device, net in touching[group]) or 1e-30

    low, high = -MARGIN, vdd + MARGIN

    def bisect(group):
        a, b = low, high
        place(group, a)
        first = residual(group)
        place(group, b)
        last = residual(group)
        if first > 0 or last < 0:
            raise EstimateError(f'{leaf}: the nets {list(group)} have no root between {low:.2f} and {high:.2f} V')
        while b - a > SOLVE_TOLERANCE / 4:
            middle = (a + b) / 2
            place(group, middle)
            if residual(group) > 0:
                b = middle
            else:
                a = middle
        return (a + b) / 2

    def gauss_seidel(sweeps, tolerance):
        """Bisect each group in turn with the others held, until none moves by the tolerance."""
        for _ in range(sweeps):
            moved = 0.0
            for group in groups:
                before = voltages[group[0]]
                place(group, bisect(group))
                moved = max(moved, abs(voltages[group[0]] - before))
            if moved <= tolerance:
                return True
        return False

    gauss_seidel(GAUSS_SEIDEL_SWEEPS, NEWTON_START)

    def errors():
        return [residual(group) / scale(group) for group in groups]

    for _ in range(SOLVE_SWEEPS):
        base = [residual(group) for group in groups]
        norm = sum(value * value for value in errors())
        jacobian = [[0.0] * len(groups) for _ in groups]
        for j, group in enumerate(groups):
            place(group, voltages[group[0]] + JACOBIAN_STEP)
            for i, other in enumerate(groups):
                jacobian[i][j] = (residual(other) - base[i]) / JACOBIAN_STEP
            place(group, voltages[group[0]] - JACOBIAN_STEP)
        step = linear_solve(jacobian, [-value for value in base])
        largest = max(abs(value) for value in step)
        if largest > NEWTON_LIMIT:
            step = [value * NEWTON_LIMIT / largest for value in step]
        start = [voltages[group[0]] for group in groups]
        factor = 1.0
        while True:
            for group, value, delta in zip(groups, start, step):
                place(group, min(max(value + factor * delta, low), high))
            if sum(value * value for value in errors()) < norm or factor < 1e-6:
                break
            factor /= 2
        if max(abs(voltages[group[0]] - value) for group, value in zip(groups, start)) <= SOLVE_TOLERANCE:
            break

    # Gauss-Seidel from Newton's point polishes what a kink of the interpolated sweeps left.
    if not gauss_seidel(POLISH_SWEEPS, SOLVE_TOLERANCE):
        raise EstimateError(f'{leaf}: the nets {groups} did not settle in {POLISH_SWEEPS} sweeps')

    # each group's own root, with the others held, must agree with the joint solution
    solved = {group: voltages[group[0]] for group in groups}
    for group in groups:
        root = bisect(group)
        place(group, solved[group])
        if abs(root - solved[group]) > CHECK_TOLERANCE:
            raise EstimateError(f'{leaf}: the nets {list(group)} settle at {solved[group]:.6f} V together, '
                                f'but at {root:.6f} V alone')
    return {net: value for group, value in solved.items() for net in group}


def dissipated(devices, sweeps, voltages):
    """Power in W that the devices take: the sum over every terminal of its voltage times the
    current into it. With every other net solved by Kirchhoff's law this equals VDD times the
    current returned at the 0 V pins, even where an on device joins a net to its rail."""
    total = 0.0
    for device in devices:
        for net in {device.drain, device.source, device.body}:
            total += voltages[net] * into(device, sweeps[device.name], net, voltages)
    return total


# n-well to substrate junction


def diode_card(path, name):
    """Numeric parameters of a diode's .model card."""
    path = Path(path)
    if not path.is_file():
        raise EstimateError(f'{path} is missing')
    lines = path.read_text().splitlines()
    starts = [k for k, line in enumerate(lines) if line.split()[:3] == ['.model', name, 'd']]
    if len(starts) != 1:
        raise EstimateError(f'{path} holds {len(starts)} diode models {name}, not one')
    card = {}
    for line in lines[starts[0] + 1:]:
        if line.startswith('*') or not line.strip():
            continue
        if not line.startswith('+'):
            break
        line = line.split(';')[0].lstrip('+').strip()
        key, equals, value = line.partition('=')
        if not equals:
            continue
        try:
            card[key.strip().lower()] = float(value.strip())
        except ValueError:
            continue
    for key in ('js', 'jsw', 'n'):
        if key not in card:
            raise EstimateError(f'{path}: the model {name} has no number for {key}')
    return card


def diode_current(card, area, perimeter, volts, temp_c):
    """Forward current in A of a level-3 diode of the given area (um2) and perimeter (um) at volts
    across its junction.

    ngspice's saturation currents at temperature are Is(T) = Is exp((T/Tnom - 1) Eg/(N Vt) +
    XTI/N ln(T/Tnom)), the sidewall's with its own coefficient NS (1 by default) in place of N,
    and both follow exp(V/(N Vt)), as runs of the kit's diodes at 25, 30 and 100 C show.
    """
    t = temp_c + KELVIN
    tnom = card.get('tref', card.get('tnom', 27.0)) + KELVIN
    vt = BOLTZMANN_OVER_Q * t
    eg, xti = card.get('eg', 1.11), card.get('xti', 3.0)
    n, ns = card['n'], card.get('ns', 1.0)

    def saturation(value, emission):
        return value * math.exp((t / tnom - 1) * eg / (emission * vt) + xti / emission * math.log(t / tnom))
    return (saturation(card['js'], n) * area + saturation(card['jsw'], ns) * perimeter) * math.expm1(volts / (n * vt))


OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.USub: operator.neg, ast.UAdd: operator.pos}
KIT_DIODES = Path('sky130A') / 'libs.tech' / 'combined' / 'continuous' / 'models_diodes.spice'


def arithmetic(text, names):
    """The value of a card's plain arithmetic expression, in numbers and the names given."""
    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return node.value
        if isinstance(node, ast.Name) and node.id in names:
            return names[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.operand))
        raise ValueError(f'cannot evaluate {text!r}')
    return value(ast.parse(text.strip().strip('{}\'"'), mode='eval').body)


def subcircuit_diode_card(path, device):
    """Numeric parameters of the diode model inside a kit subcircuit of the device."""
    path = Path(path)
    if not path.is_file():
        raise EstimateError(f'{path} is missing')
    lines = path.read_text().splitlines()
    starts = [k for k, line in enumerate(lines) if line.split()[:2] == ['.subckt', device]]
    if len(starts) != 1:
        raise EstimateError(f'{path} holds {len(starts)} subcircuits {device}, not one')
    end = next((k for k in range(starts[0], len(lines)) if lines[k].split()[:1] == ['.ends']), None)
    if end is None:
        raise EstimateError(f'{path}: the subcircuit {device} has no end')

    # read the subcircuit's own parameters, then the card's lines
    names, entries, inside = {}, [], False
    for line in lines[starts[0]:end]:
        words = line.split()
        if words[:1] == ['.param']:
            key, _, value = line.split(None, 1)[1].partition('=')
            try:
                names[key.strip()] = arithmetic(value, names)
            except (ValueError, SyntaxError):
                continue
        elif words[:1] == ['.model']:
            inside = True
        elif inside and line.startswith('+'):
            entries.append(line[1:].split(';')[0])
        elif inside and not line.startswith('*') and line.strip():
            inside = False
    found = {}
    for entry in entries:
        key, equals, value = entry.partition('=')
        if not equals:
            continue
        try:
            found[key.strip().lower()] = arithmetic(value, names)
        except (ValueError, SyntaxError):
            continue
    for key in ('js', 'jsw', 'n', 'rs'):
        if key not in found:
            raise EstimateError(f'{path}: the diode of {device} has no number for {key}')
    return found


def kit_diode_card(device=DIODES[0]):
    root = os.environ.get('PDK_ROOT')
    if not root:
        raise EstimateError('PDK_ROOT is not set')
    return subcircuit_diode_card(Path(root) / KIT_DIODES, device)


def nwell_figure(card, drawn, vdd, temp_c):
    """Power in W of the leaf's n-well junction, reverse-biased by VDD."""
    return vdd * -diode_current(card, drawn.nwell_area, drawn.nwell_perimeter, -vdd, temp_c)


def states(leaf):
    """The input states of a leaf in binary order, as dicts; a leaf with no input has one empty state."""
    cell = CELLS.get(leaf)
    return cell.vectors() if cell and cell.inputs else [{}]


def expected_outputs(leaf, state):
    cell = CELLS.get(leaf)
    if cell is None:
        return {}
    return {output: evaluate(function, state) for output, function in cell.outputs.items()}


def levels_of(leaf, ports, state):
    """Rail level of every port that the state fixes: supplies and inputs."""
    levels = {}
    for port in ports:
        if port in RAILS:
            levels[port] = RAILS[port]
    levels.update(state)
    return levels


def sweep_modes(device):
    """The gate modes in which a device may be swept: a rail either way, or on its own drain."""
    if device.gate in (device.drain, device.source):
        return [('d', device.gate == device.source)]
    return [('0', False), ('1', False)]


@dataclass
class Leaf:
    name: str
    ports: list
    devices: list
    geometry: dict
    drawn: Drawn
    diodes: tuple = ()


def leaf_of(name, cdl, drawn):
    """A leaf's schematic with its drawn junctions; a diode takes the drawn diffusion of its cathode."""
    cdl_name, ports, devices, diodes = read_cdl(cdl)
    if cdl_name != name:
        raise EstimateError(f'{cdl} describes {cdl_name}, not {name}')
    junctions = dict(drawn.junctions)
    placed = []
    for diode in diodes:
        junction = junctions.pop(('n', diode.cathode), None)
        if junction is None:
            raise EstimateError(f'{name}: the drawing has no n diffusion for the diode {diode.name} on {diode.cathode}')
        if abs(junction.area - diode.area) > 1e-4 or abs(junction.field + junction.gate_edge - diode.perimeter) > 1e-3:
            raise EstimateError(f'{name}: the diode {diode.name} reads {diode.area} um2 and {diode.perimeter} um, '
                                f'where it is drawn {junction.area:.5f} um2 and {junction.field:.4f} um')
        placed.append(Diode(diode.name, diode.anode, diode.cathode, junction.area, junction.field + junction.gate_edge))
    drawn = Drawn(drawn.name, junctions, drawn.nwell_area, drawn.nwell_perimeter)
    return Leaf(name, ports, devices, terminal_geometry(devices, ports, drawn) if devices else {}, drawn,
                tuple(placed))


def sweep_keys(leaves):
    keys = []
    for leaf in leaves:
        for device in leaf.devices:
            for mode, swapped in sweep_modes(device):
                key = sweep_key(device, leaf.geometry, mode, swapped)
                if key not in keys:
                    keys.append(key)
    return keys


def figure(leaf, state, vdd, temp_c, tables, card):
    """The estimate of one point in W, the power that the devices take and the n-well junction,
    with every net's voltage; an output that settles off its function's level fails."""
    levels = levels_of(leaf.name, leaf.ports, state)
    power = nwell_figure(card, leaf.drawn, vdd, temp_c)
    for diode in leaf.diodes:
        across = (levels[diode.anode] - levels[diode.cathode]) * vdd
        power += across * diode_current(kit_diode_card(), diode.area, diode.perimeter, across, temp_c)
    if not leaf.devices:
        return power, {}

    def tables_of(device, mode, swapped):
        return tables[sweep_key(device, leaf.geometry, mode, swapped)]
    voltages, sweeps = settle(leaf.name, leaf.devices, levels, vdd, tables_of)
    for output, value in expected_outputs(leaf.name, state).items():
        if abs(voltages[output] - value * vdd) > RAIL_SNAP:
            raise EstimateError(f'{leaf.name} in {state}: {output} settles at {voltages[output]:.3f} V, '
                                f'where its function gives {value}')
    return power + dissipated(leaf.devices, sweeps, voltages), voltages
