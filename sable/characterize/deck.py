# Characterisation decks

import re
from pathlib import Path

from . import measure
from .cells import NOMINAL_SLEW, SLEWS, CellError
from .liberty import when

# Start of every input edge in s, after the operating point at time 0.
EDGE_START = 10e-12

# Share of the full swing between the slew thresholds of the Liberty header (20% and 80%).
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
DELAY_LEVEL = 0.5

# Fewest time steps in a table point's window.
STEPS_PER_WINDOW = 1000

# Load on an output while another output is measured, as ngspice reads it.
REST_LOAD = '1f'


def supply_level(supply, vdd):
    return vdd if supply in ('VPWR', 'VPB') else 0.0


def ports(netlist, name):
    """The port order of the cell's subcircuit in the extracted netlist."""
    path = Path(netlist)
    if not path.is_file():
        raise CellError(f'{path} is missing')
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == '.subckt' and words[1] == name:
            return words[2:]
    raise CellError(f'{path} has no subcircuit {name}')


def points(cell, vdd):
    """Every table point of every arc and side state, in the order the deck runs them."""
    result = []
    for pin, output, sense, states in cell.arcs():
        for output_edge in ('rise', 'fall'):
            rising_output = output_edge == 'rise'
            for side in states:
                low_out = cell.value(output, {**side, pin: 0})
                # the input edge that gives this output edge
                rising_input = rising_output == (low_out == 0)
                for i, slew in enumerate(SLEWS):
                    for j, load in enumerate(cell.loads_of(output)):
                        ramp = slew * 1e-9 / (SLEW_HIGH - SLEW_LOW)
                        tau = cell.pull_of(output) * 1e3 * (load * 1e-12 + 2e-15)
                        stop = EDGE_START + ramp + cell.inner_of(output) * 1e-9 + 10 * tau
                        # Let the step grow to a thousandth of the window once the edge has passed,
                        # because a step held at ramp / 20 for ten time constants costs most of the run.
                        step = max(min(ramp / 20, tau / 10), 0.2e-12, stop / STEPS_PER_WINDOW)
                        result.append({
                            'index': len(result), 'pin': pin, 'output': output, 'sense': sense,
                            'side': side, 'output_edge': output_edge, 'rising_input': rising_input,
                            'i': i, 'j': j, 'slew': slew, 'load': load, 'ramp': ramp,
                            'stop': stop, 'step': step, 'vdd': vdd,
                        })
    return result


def point_states(cell, point):
    """The whole input states before and after a table point's input edge."""
    before = cell.full({**point['side'], point['pin']: 0 if point['rising_input'] else 1})
    after = cell.full({**point['side'], point['pin']: 1 if point['rising_input'] else 0})
    return before, after


def check_states(cell, table, states):
    """Fail on a table point that starts or ends in a state whose leakage is not taken."""
    listed = {tuple(state.values()) for state in states}
    for point in table:
        for state in point_states(cell, point):
            if tuple(state.values()) not in listed:
                raise CellError(f'{cell.name}: the point of {point["pin"]} to {point["output"]} '
                                f'{point["output_edge"]} passes through state {when(state)}, '
                                f'which is not among the leakage states')


def pulse_times(pull_kohm, inner_ns, load, slew_ns):
    """Edge times, time step and end of a pulse's transient, in s, for a load in F.

    Each half of the pulse has the characteriser's window: the ramp, the inner time and ten
    time constants of the load through the pull resistance.
    """
    ramp = slew_ns * 1e-9 / (SLEW_HIGH - SLEW_LOW)
    tau = pull_kohm * 1e3 * (load + 2e-15)
    half = ramp + inner_ns * 1e-9 + 10 * tau
    stop = EDGE_START + 2 * half
    step = max(min(ramp / 20, tau / 10), 0.2e-12, stop / STEPS_PER_WINDOW)
    return {'ramp': ramp, 'first': EDGE_START, 'second': EDGE_START + half, 'stop': stop, 'step': step}


# A charge run's input ramps at the nominal slew, and its window lets the charge settle for this long after.
CHARGE_SETTLE_NS = 1.0


def arcless_inputs(cell):
    """The inputs that no arc reads, whose capacitance comes from a charge run (an antenna diode's)."""
    read = {pin for pin, _, _, _ in cell.arcs()}
    return [pin for pin in cell.inputs if pin not in read]


def charge_times():
    ramp = NOMINAL_SLEW * 1e-9 / (SLEW_HIGH - SLEW_LOW)
    stop = EDGE_START + ramp + CHARGE_SETTLE_NS * 1e-9
    return {'ramp': ramp, 'stop': stop, 'step': ramp / 20}


def charge_file(pin, rising):
    return f'charge_{pin.lower()}_{"rise" if rising else "fall"}.txt'


def constant(value):
    return f'[ 0 {value:.6g} 1 {value:.6g} ]'


def write(cell, corner, netlist, folder, select=None):
    """Write deck.sp for one cell at one corner into folder; return its table points.

    select, where given, keeps only the table points for which it is true, under their own indices.
    """
    folder = Path(folder)
    vdd = corner['vdd']
    order = ports(netlist, cell.name)
    expected = set(cell.inputs) | set(cell.outputs) | set(cell.supplies)
    if set(order) != expected:
        raise CellError(f'{netlist}: ports {order} are not the cell\'s {sorted(expected)}')
    table = [point for point in points(cell, vdd) if select is None or select(point)]
    states = cell.leakage_states()
    check_states(cell, table, states)

    # circuit
    lines = [f'* {cell.name} characterisation at {corner["name"]}',
             '.include models.spice', '.include options.spice',
             f'.temp {corner["temp"]}', f'.param vdd={vdd}',
             f'.include {Path(netlist).resolve()}',
             'xdut ' + ' '.join(port.lower() for port in order) + f' {cell.name}']
    for supply in cell.supplies:
        lines.append(f'v{supply.lower()} {supply.lower()} 0 {supply_level(supply, vdd)}')
    for pin in cell.inputs:
        lines.append(f'vin_{pin.lower()} {pin.lower()} 0 pwl(0 0 1 0)')
    for output in cell.outputs:
        lines.append(f'cload_{output.lower()} {output.lower()} 0 {REST_LOAD}')

    # leakage of each listed input state
    currents = ' '.join(f'$&i(v{supply.lower()})' for supply in cell.supplies)
    lines += ['.control', 'set wr_singlescale', 'set wr_vecnames']
    for k, vector in enumerate(states):
        for pin, bit in vector.items():
            lines.append(f'alter @vin_{pin.lower()}[pwl] = {constant(bit * vdd)}')
        lines += ['op', f'echo "sable leakage {k} {currents}"']

    # charge runs of each input that no arc reads
    for pin in arcless_inputs(cell):
        for rising in (True, False):
            start, end = (0.0, vdd) if rising else (vdd, 0.0)
            times = charge_times()
            lines.append(f'alter @vin_{pin.lower()}[pwl] = '
                         f'[ 0 {start:.6g} {EDGE_START:.6g} {start:.6g} {EDGE_START + times["ramp"]:.6g} {end:.6g} ]')
            lines.append(f'tran {times["step"]:.4g} {times["stop"]:.6g} 0 {times["step"]:.4g}')
            lines.append(f'wrdata {charge_file(pin, rising)} v({pin.lower()}) i(vin_{pin.lower()})')
            lines.append('destroy all')

    # table points
    for point in table:
        # Set every input that the point does not switch, and rest every other output's load,
        # so that no point inherits a level or a load from the one before.
        for pin, bit in cell.full(point['side']).items():
            if pin != point['pin']:
                lines.append(f'alter @vin_{pin.lower()}[pwl] = {constant(bit * vdd)}')
        for output in cell.outputs:
            if output != point['output']:
                lines.append(f'alter cload_{output.lower()} {REST_LOAD}')
        start, end = (0.0, vdd) if point['rising_input'] else (vdd, 0.0)
        edge_end = EDGE_START + point['ramp']
        lines.append(f'alter @vin_{point["pin"].lower()}[pwl] = '
                     f'[ 0 {start:.6g} {EDGE_START:.6g} {start:.6g} {edge_end:.6g} {end:.6g} ]')
        lines.append(f'alter cload_{point["output"].lower()} {point["load"] * 1e-12:.6g}')
        lines.append(f'tran {point["step"]:.4g} {point["stop"]:.6g} 0 {point["step"]:.4g}')
        vectors = [f'v({point["pin"].lower()})', f'v({point["output"].lower()})']
        vectors += [f'i(v{supply.lower()})' for supply in cell.supplies]
        vectors.append(f'i(vin_{point["pin"].lower()})')
        lines.append(f'wrdata point{point["index"]}.txt ' + ' '.join(vectors))
        # Drop the transient's vectors once written, because every plot would stay in memory to the end.
        lines.append('destroy all')
    lines += ['echo "sable done"', '.endc', '.end']
    (folder / 'deck.sp').write_text('\n'.join(lines) + '\n')
    return table


def leakage(log, cell, states=None):
    """Supply currents of each leakage state from the deck's log, keyed by its index in the cell's list.

    A deck that holds other states, such as one operating point of a macro, gives their count.
    """
    found = {}
    pattern = re.compile(r'^sable leakage (\d+) (.*)$')
    for line in log.splitlines():
        match = pattern.match(line.strip())
        if not match:
            continue
        try:
            found[int(match.group(1))] = measure.numbers(match.group(2), len(cell.supplies),
                                                         f'{cell.name} leakage line {match.group(1)}')
        except measure.MeasureError as error:
            raise CellError(str(error)) from None

    # name the first missing states where the cell's list gives them
    listed = cell.leakage_states() if states is None else []
    count = len(listed) if states is None else states
    missing = [k for k in range(count) if k not in found]
    if missing:
        named = ', '.join(when(listed[k]) for k in missing[:3] if k < len(listed))
        raise CellError(f'{cell.name}: no leakage for input states {missing}' + (f' ({named})' if named else ''))
    return found
