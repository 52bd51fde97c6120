# SABLE beside the kit

import argparse
import datetime
import json
import math
import os
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from sable import spice
from sable.characterize import deck, measure, run
from sable.characterize.cells import CELLS, NOMINAL_LOAD, NOMINAL_SLEW, Cell, CellError
from sable.characterize.liberty import when
from sable.sizing import SizingError, ngspice_version

PROJECT_ROOT = Path(__file__).resolve().parent.parent
BENCH_FOLDER = PROJECT_ROOT / 'benches' / 'kit_comparison'
COMMAND = 'python3 -m sable.kit_bench'

KIT_LIBRARY = 'sky130_fd_sc_hd'
KIT_PREFIX = f'{KIT_LIBRARY}__'
KIT_LEF = Path('sky130A') / 'libs.ref' / KIT_LIBRARY / 'lef' / f'{KIT_LIBRARY}.lef'

# The bench's input ports, and the prefix of each cell's nodes and sources in deck.sp.
BENCH_INPUTS = ('i1', 'i2', 'i3')
SIDES = {'sable': 's', 'kit': 'k'}

FANOUT = 4

# The output's capacitance is the imaginary part of its admittance over 2 pi f, so any
# frequency well below the cells' own bandwidth reads it.
AC_HZ = 1e8

# Decimal places of each figure in the table; two figures that print alike are a tie.
PLACES = {'area': 4, 'capacitance': 2, 'delay': 1, 'load': 1, 'energy': 2}

OUTPUT_EDGES = ('rise', 'fall')
LOADS = ('nominal', 'fo4')


class KitBenchError(Exception):
    pass


@dataclass(frozen=True)
class Pair:
    sable: str
    kit: str
    inputs: tuple
    function: str
    # Pull resistance (kohm) and inner time (ns) that size the window, as a characterised Cell
    # gives them, for the slower cell of the two.
    pull_kohm: float = 20.0
    inner_ns: float = 0.2

    def cells(self):
        """The Cell of each side, both with the pair's function."""
        cells = {side: Cell(name, self.inputs, {'Y': self.function}, pull_kohm=self.pull_kohm,
                            inner_ns=self.inner_ns)
                 for side, name in (('sable', self.sable), ('kit', self.kit))}

        # check the function against the characterised cell, where there is one
        known = CELLS.get(self.sable)
        if known is not None:
            alike = known.inputs == self.inputs and list(known.outputs) == ['Y'] and all(
                known.value('Y', vector) == cells['sable'].value('Y', vector) for vector in known.vectors())
            if not alike:
                raise KitBenchError(f'{self.sable}: the characterised cell has inputs {known.inputs} and outputs '
                                    f'{known.outputs}, not {self.inputs} and Y = {self.function}')
        if len(self.inputs) > len(BENCH_INPUTS):
            raise KitBenchError(f'{self.sable}: the bench has {len(BENCH_INPUTS)} inputs, not {len(self.inputs)}')
        return cells


PAIRS = {pair.sable: pair for pair in (
    Pair('sable_inv_x2', 'sky130_fd_sc_hd__inv_2', ('A',), '!A', pull_kohm=10.0),
    Pair('sable_nand3_x1', 'sky130_fd_sc_hd__nand3_1', ('A', 'B', 'C'), '!(A&B&C)'),
    Pair('sable_nand3_x2', 'sky130_fd_sc_hd__nand3_2', ('A', 'B', 'C'), '!(A&B&C)', pull_kohm=10.0),
    Pair('sable_nand3_x4', 'sky130_fd_sc_hd__nand3_4', ('A', 'B', 'C'), '!(A&B&C)', pull_kohm=5.0, inner_ns=1.0),
    Pair('sable_nor2_x1', 'sky130_fd_sc_hd__nor2_1', ('A', 'B'), '!(A|B)'),
    Pair('sable_aoi21_x1', 'sky130_fd_sc_hd__a21oi_1', ('A1', 'A2', 'B1'), '!((A1&A2)|B1)'),
)}


def short(name):
    return name[len(KIT_PREFIX):] if name.startswith(KIT_PREFIX) else name


def netlists(pair, extracted):
    return {'sable': Path(extracted) / f'{pair.sable}.spice', 'kit': Path(extracted) / f'{pair.kit}.spice'}


def check_netlists(pairs, extracted):
    """Fail, naming every one, when an extracted netlist of the pairs is missing."""
    missing = [path for pair in pairs for path in netlists(pair, extracted).values() if not path.is_file()]
    if missing:
        raise KitBenchError('missing extracted netlists: ' + ', '.join(str(path) for path in missing)
                            + ' (signoff extract writes them, as make extract does)')


def kit_lef():
    root = os.environ.get('PDK_ROOT')
    if not root:
        raise KitBenchError('PDK_ROOT is not set')
    return Path(root) / KIT_LEF


def kit_area(name, lef):
    """Area in um² of a kit cell from the SIZE of its MACRO in the library's LEF."""
    path = Path(lef)
    if not path.is_file():
        raise KitBenchError(f'{path} is missing')
    # keep the lines of the cell's MACRO
    block, inside = [], False
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == ['MACRO', name]:
            inside = True
        elif inside and words[:2] == ['END', name]:
            break
        elif inside:
            block.append(line)
    try:
        return run.size_area(block, f'{path} MACRO {name}')
    except run.CharacterizeError:
        raise KitBenchError(f'{path} has no SIZE for MACRO {name}') from None


def areas(pair, lef, kit):
    try:
        return {'sable': run.area(lef, pair.sable), 'kit': kit_area(pair.kit, kit)}
    except run.CharacterizeError as error:
        raise KitBenchError(str(error)) from None


def points(cell):
    """Each (pin, side state) of the cell's arcs, in the order that the deck runs them."""
    return [(pin, side) for pin, _, _, states in cell.arcs() for side in states]


def arc_name(pin, side):
    return f'{pin} with {when(side)}' if side else pin


def timing(pair, load):
    """Edge times, time step and end of a pulse's transient, in s, for the larger load in F."""
    return deck.pulse_times(pair.pull_kohm, pair.inner_ns, load, NOMINAL_SLEW)


def columns(cell, prefix, pin):
    """The waveforms of one cell in a pulse of one pin, as wrdata names them."""
    bench = BENCH_INPUTS[cell.inputs.index(pin)]
    names = [f'v({prefix}_{bench})', f'v({prefix}_y)']
    names += [f'i(v{prefix}_{supply.lower()})' for supply in cell.supplies]
    return names + [f'i(v{prefix}_{bench})']


def write_pair(folder, pair, cells, corner, paths):
    """Write pair.spice: the corner, both netlists and the subcircuits that wire them to the bench."""
    lines = [f'* {pair.sable} beside {pair.kit} at {corner["name"]}',
             f'.temp {corner["temp"]}', f'.param vdd={corner["vdd"]}']
    for side, cell in cells.items():
        # check the ports
        try:
            order = deck.ports(paths[side], cell.name)
        except CellError as error:
            raise KitBenchError(str(error)) from None
        expected = set(cell.inputs) | set(cell.outputs) | set(cell.supplies)
        if set(order) != expected:
            raise KitBenchError(f'{paths[side]}: ports {order} are not the cell\'s {sorted(expected)}')

        # wire them to the bench's
        bench = dict(zip(cell.inputs, BENCH_INPUTS)) | {'Y': 'y'}
        bench |= {supply: supply.lower() for supply in cell.supplies}
        lines += [f'.include {Path(paths[side]).resolve()}',
                  f'.subckt {side}_side {" ".join(BENCH_INPUTS)} y vpwr vgnd vpb vnb',
                  'x0 ' + ' '.join(bench[port] for port in order) + f' {cell.name}',
                  '.ends']
    (folder / 'pair.spice').write_text('\n'.join(lines) + '\n')


def set_inputs(cell, vector, vdd):
    """Control lines that hold each input of the vector at its level, on both cells."""
    return [f'alter @v{prefix}_{BENCH_INPUTS[cell.inputs.index(pin)]}[pwl] = {deck.constant(bit * vdd)}'
            for pin, bit in vector.items() for prefix in SIDES.values()]


def pulse_lines(cell, table, times, vdd, run_name):
    """Control lines of one transient for each point: the side inputs, the pulse and the waveforms."""
    lines = []
    for index, (pin, side) in enumerate(table):
        lines += set_inputs(cell, side, vdd)
        bench = BENCH_INPUTS[cell.inputs.index(pin)]
        edges = [0, 0.0, times['first'], 0.0, times['first'] + times['ramp'], vdd,
                 times['second'], vdd, times['second'] + times['ramp'], 0.0]
        for prefix in SIDES.values():
            lines.append(f'alter @v{prefix}_{bench}[pwl] = [ ' + ' '.join(f'{value:.6g}' for value in edges) + ' ]')
        lines.append(f'tran {times["step"]:.4g} {times["stop"]:.6g} 0 {times["step"]:.4g}')
        vectors = [name for prefix in SIDES.values() for name in columns(cell, prefix, pin)]
        lines.append(f'wrdata {run_name}{index}.txt ' + ' '.join(vectors))
    return lines


def write_steps(folder, loads, body):
    """Write steps.spice: the loads of both cells, then the body of control lines."""
    lines = ['.control', 'set wr_singlescale', 'set wr_vecnames']
    lines += [f'alter c{SIDES[side]}_y {load:.6g}' for side, load in loads.items()]
    lines += body + ['echo "sable done"', '.endc']
    (folder / 'steps.spice').write_text('\n'.join(lines) + '\n')


def prepare(folder, pair, cells, corner, paths, config):
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob('*.txt'):
        old.unlink()
    try:
        spice.prepare(folder, corner['process'], config=config)
    except spice.SpiceError as error:
        raise KitBenchError(str(error)) from None
    source = BENCH_FOLDER / 'deck.sp'
    if not source.is_file():
        raise KitBenchError(f'deck {source} not found')
    shutil.copyfile(source, folder / 'deck.sp')
    write_pair(folder, pair, cells, corner, paths)


def ngspice(folder, where):
    try:
        return run.ngspice(folder, where)
    except FileNotFoundError:
        raise KitBenchError('ngspice not found on PATH') from None
    except run.CharacterizeError as error:
        raise KitBenchError(str(error)) from None


def log_figures(log, kind, indices, count, where):
    """The figures of each 'kit_bench KIND INDEX SIDE VALUE ...' line, keyed by index and side.

    Every index must have one line for each side, with exactly count finite numbers.
    """
    found = {}
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] != 'kit_bench':
            continue
        if len(words) < 4 or not words[2].isdigit() or words[3] not in SIDES:
            raise KitBenchError(f'{where}: garbled line {line.strip()!r}')
        if words[1] != kind:
            continue
        place = (int(words[2]), words[3])
        if place[0] not in indices or place in found:
            raise KitBenchError(f'{where}: unexpected or repeated line {line.strip()!r}')
        try:
            found[place] = measure.numbers(' '.join(words[4:]), count, f'{where}: {kind} line {place[0]} of {place[1]}')
        except measure.MeasureError as error:
            raise KitBenchError(str(error)) from None
    missing = [f'{index} of {side}' for index in indices for side in SIDES if (index, side) not in found]
    if missing:
        raise KitBenchError(f'{where}: no {kind} line for ' + ', '.join(missing[:4]))
    return found


def least_leaking(states):
    """The (state, power) of least power; of equal figures, the state lower in binary order."""
    if not states:
        raise KitBenchError('no leakage state to choose from')
    return min(states, key=lambda state: (state[1], tuple(state[0].values())))


def lesser(sable_value, kit_value, places):
    """'sable' or 'kit', whose figure is less as printed to places decimals, or None where both print alike."""
    if f'{sable_value:.{places}f}' == f'{kit_value:.{places}f}':
        return None
    return 'sable' if sable_value < kit_value else 'kit'


def measure_pulse(cell, prefix, pin, side, data, times, vdd, where):
    """Delay of each output edge, the input's charge on each input edge and the supply energy of one pulse.

    The pulse takes the pin from 0 to 1 and back. Each edge's charge is taken over its whole
    half of the pulse, so it is the change of the input's charge between two operating points.
    """
    names = columns(cell, prefix, pin)
    time_points = data['time']
    vin, vout, current = data[names[0]], data[names[1]], data[names[-1]]
    if abs(time_points[-1] - times['stop']) > 1e-3 * times['stop']:
        raise KitBenchError(f'{where}: the waveform ends at {time_points[-1]:.4g} s, not at {times["stop"]:.4g} s')
    low_output = cell.value('Y', {**side, pin: 0})
    high_output = cell.value('Y', {**side, pin: 1})

    # time each output edge from the input edge that makes it
    figures = {}
    halves = ((True, times['first'], times['second'], high_output),
              (False, times['second'], time_points[-1], low_output))
    for rising_input, start, end, rail in halves:
        rising_output = rail == 1
        try:
            t_in = measure.crossing(time_points, vin, deck.DELAY_LEVEL * vdd, rising_input, start)
            t_out = measure.crossing(time_points, vout, deck.DELAY_LEVEL * vdd, rising_output, start)
            charge = measure.integral(time_points, current, start, end)
        except measure.MeasureError as error:
            raise KitBenchError(f'{where}: {error}') from None
        held = [value for moment, value in zip(time_points, vout) if moment <= end]
        if not measure.settled(held, rail * vdd, vdd):
            raise KitBenchError(f'{where}: the output has not settled by {end:.4g} s')
        figures['rise' if rising_output else 'fall'] = t_out - t_in
        figures['charge_rise' if rising_input else 'charge_fall'] = -charge if rising_input else charge

    # take the energy from VPWR and VPB over the whole pulse
    draw = [run.power(cell, [data[name][k] for name in names[2:-1]], vdd) for k in range(len(time_points))]
    figures['energy'] = measure.integral(time_points, draw)
    return figures


def read_pulses(cells, table, folder, run_name, times, vdd, where):
    """The measured figures of each point of a run, for each side."""
    cell = cells['sable']
    found = {side: [] for side in SIDES}
    for index, (pin, side_state) in enumerate(table):
        wanted = [name for prefix in SIDES.values() for name in columns(cell, prefix, pin)]
        try:
            data = measure.read_data(folder / f'{run_name}{index}.txt', wanted)
        except measure.MeasureError as error:
            raise KitBenchError(f'{where}: {error}') from None
        for side, prefix in SIDES.items():
            place = f'{where}, {cells[side].name} arc {arc_name(pin, side_state)}'
            found[side].append(measure_pulse(cells[side], prefix, pin, side_state, data, times, vdd, place))
    return found


def worst(table, figures, edge):
    """The largest delay of an output edge over the points, and the arc that gave it; the first on a tie."""
    chosen = measure.slowest([{'delay': found[edge], 'arc': arc_name(*point)} for point, found in zip(table, figures)])
    return {'ps': round(chosen['delay'] * 1e12, 2), 'arc': chosen['arc']}


def nominal_steps(cell, table, states, named_states, times, vdd):
    """Control lines of the first run: every input state's operating point, the AC runs and the pulses."""
    lines = []
    for index, vector in enumerate(states):
        lines += set_inputs(cell, vector, vdd) + ['op']
        for side, prefix in SIDES.items():
            currents = ' '.join(f'$&i(v{prefix}_{supply.lower()})' for supply in cell.supplies)
            lines.append(f'echo "kit_bench leakage {index} {side} {currents}"')
    for index in named_states:
        lines += set_inputs(cell, states[index], vdd) + [f'ac lin 1 {AC_HZ:g} {AC_HZ:g}']
        for side, prefix in SIDES.items():
            lines += [f'let susceptance = imag(1 / v({prefix}_y))',
                      f'echo "kit_bench output {index} {side} $&susceptance"']
    return lines + pulse_lines(cell, table, times, vdd, 'nominal')


def input_capacitance(cell, table, figures, vdd):
    """Each pin's capacitance in F, the larger over both edges and every side state."""
    found = {}
    for (pin, _), measured in zip(table, figures):
        charge = max(measured['charge_rise'], measured['charge_fall'])
        found[pin] = max(found.get(pin, -math.inf), charge / vdd)
    return found


def leakage(cell, states, currents, side, corner):
    """The (state, power in W) of every input state of one side, from its supply currents."""
    found = []
    for index, vector in enumerate(states):
        where = f'{cell.name} at {corner["name"]} in state {when(vector)}'
        try:
            found.append((vector, run.leakage_figure(run.power(cell, currents[(index, side)], corner['vdd']), where)))
        except run.CharacterizeError as error:
            raise KitBenchError(str(error)) from None
    return found


def delays(table, figures):
    """The worst delay of each output edge with its arc, and every arc's delays and energy."""
    found = {edge: worst(table, figures, edge) for edge in OUTPUT_EDGES}
    found['arcs'] = {arc_name(*point): {'rise_ps': round(measured['rise'] * 1e12, 2),
                                        'fall_ps': round(measured['fall'] * 1e12, 2),
                                        'energy_fj': round(measured['energy'] * 1e15, 3)}
                     for point, measured in zip(table, figures)}
    return found


def compare(pair, corner, extracted, folder, area, config=spice.CONFIG):
    """Every figure of both cells of a pair at one corner, with their areas in um² given."""
    cells = pair.cells()
    cell = cells['sable']
    paths = netlists(pair, extracted)
    vdd = corner['vdd']
    where = f'{pair.sable} beside {pair.kit} at {corner["name"]}'
    table = points(cell)
    states = cell.vectors()

    # Name the energy's arc, the first in its first side state, and its two input states.
    named_pin, named_side = table[0]
    named_states = [states.index(cell.full({**named_side, named_pin: bit})) for bit in (0, 1)]

    # run the leakage states, the AC runs and the pulses at the nominal load
    nominal_load = NOMINAL_LOAD * 1e-12
    nominal = folder / 'nominal'
    prepare(nominal, pair, cells, corner, paths, config)
    times = timing(pair, nominal_load)
    write_steps(nominal, {side: nominal_load for side in SIDES},
                nominal_steps(cell, table, states, named_states, times, vdd))
    log = ngspice(nominal, f'{where}, nominal load')
    currents = log_figures(log, 'leakage', range(len(states)), len(cell.supplies), where)
    susceptances = log_figures(log, 'output', named_states, 1, where)
    measured = {'nominal': read_pulses(cells, table, nominal, 'nominal', times, vdd, where)}

    # Run the pulses again, each cell loaded by four times its own largest input capacitance.
    capacitance = {side: input_capacitance(cells[side], table, measured['nominal'][side], vdd) for side in SIDES}
    largest = {side: max(cell.inputs, key=lambda pin: capacitance[side][pin]) for side in SIDES}
    loads = {side: FANOUT * capacitance[side][largest[side]] for side in SIDES}
    fo4 = folder / 'fo4'
    prepare(fo4, pair, cells, corner, paths, config)
    times_fo4 = timing(pair, max(loads.values()))
    write_steps(fo4, loads, pulse_lines(cell, table, times_fo4, vdd, 'fo4'))
    ngspice(fo4, f'{where}, FO4 load')
    measured['fo4'] = read_pulses(cells, table, fo4, 'fo4', times_fo4, vdd, where)

    # gather each cell's figures
    results = {}
    for side in SIDES:
        powers = leakage(cells[side], states, currents, side, corner)
        least, least_power = least_leaking(powers)
        susceptance = sum(susceptances[(index, side)][0] for index in named_states) / len(named_states)
        results[side] = {
            'cell': cells[side].name,
            'area_um2': area[side],
            'input_capacitance_ff': {pin: round(value * 1e15, 3) for pin, value in capacitance[side].items()},
            'largest_input': {'pin': largest[side], 'ff': round(capacitance[side][largest[side]] * 1e15, 3)},
            'fo4_load_ff': round(loads[side] * 1e15, 3),
            'delays_ps': {load: delays(table, measured[load][side]) for load in LOADS},
            'energy_fj': round(measured['nominal'][side][0]['energy'] * 1e15, 3),
            'output_capacitance_ff': round((susceptance / (2 * math.pi * AC_HZ) - nominal_load) * 1e15, 3),
            'leakage_pw': {'least': {'state': when(least), 'pw': round(least_power * 1e12, 6)},
                           'states': {when(vector): round(power * 1e12, 6) for vector, power in powers}},
        }

    # name the smaller and the faster cell
    names = {side: results[side]['cell'] for side in SIDES} | {None: None}
    smaller = names[lesser(area['sable'], area['kit'], PLACES['area'])]
    faster = {load: {edge: names[lesser(*(results[side]['delays_ps'][load][edge]['ps'] for side in SIDES),
                                        PLACES['delay'])]
                     for edge in OUTPUT_EDGES} for load in LOADS}
    return {'pair': pair.sable, 'corner': corner['name'], 'vdd': vdd, 'temp_c': corner['temp'],
            'energy_arc': arc_name(named_pin, named_side), 'cells': results, 'smaller': smaller, 'faster': faster}


def text(value, kind, note=None):
    written = f'{value:.{PLACES[kind]}f}'
    return f'{written} ({note})' if note else written


def rows(result):
    """Each row of a pair's table: its label, the text of a cell's figure, and the cell it names, or None."""
    pins = list(result['cells']['sable']['input_capacitance_ff'])
    found = [('Area (um²)', lambda cell: text(cell['area_um2'], 'area'), lambda each: each['smaller'])]
    for pin in pins:
        found.append((f'Input capacitance of {pin} (fF)',
                      lambda cell, pin=pin: text(cell['input_capacitance_ff'][pin], 'capacitance'), None))
    found.append(('Largest input capacitance (fF)',
                  lambda cell: text(cell['largest_input']['ff'], 'capacitance', cell['largest_input']['pin']), None))
    for load, label in (('nominal', 'at 10 fF'), ('fo4', 'at FO4')):
        if load == 'fo4':
            found.append(('FO4 load (fF)', lambda cell: text(cell['fo4_load_ff'], 'load'), None))
        for edge in OUTPUT_EDGES:
            def delay(cell, load=load, edge=edge):
                chosen = cell['delays_ps'][load][edge]
                return text(chosen['ps'], 'delay', chosen['arc'])
            found.append((f'{edge.capitalize()} delay {label} (ps), worst arc', delay,
                          lambda each, load=load, edge=edge: each['faster'][load][edge]))
    found.append((f'Energy per output cycle at 10 fF, arc {result["energy_arc"]} (fJ)',
                  lambda cell: text(cell['energy_fj'], 'energy'), None))

    # Write the leakage to three figures, because it spans four decades.
    found.append(('Least leakage (pW), state',
                  lambda cell: f'{cell["leakage_pw"]["least"]["pw"]:.3g} ({cell["leakage_pw"]["least"]["state"]})',
                  None))
    return found


def verdict(results, choose):
    """The cell that a row names at every corner, or the name at each corner where they differ."""
    named = [short(choose(result)) if choose(result) else 'equal' for result in results]
    if len(set(named)) == 1:
        return named[0]
    return ', '.join(f'{name} at {result["corner"]}' for name, result in zip(named, results))


def render(results, heading):
    """A reStructuredText list-table for each pair, with both cells' figures at each corner."""
    lines = [heading, '']
    for pair in dict.fromkeys(result['pair'] for result in results):
        chosen = [result for result in results if result['pair'] == pair]
        kit = short(chosen[0]['cells']['kit']['cell'])
        lines += [f'.. list-table:: {pair} beside {kit}', '   :header-rows: 1', '']
        header = ['Figure'] + [f'{short(result["cells"][side]["cell"])} at {result["corner"]}'
                               for result in chosen for side in SIDES] + ['Smaller or faster']
        body = []
        for label, written, choose in rows(chosen[0]):
            body.append([label] + [written(result['cells'][side]) for result in chosen for side in SIDES]
                        + [verdict(chosen, choose) if choose else ''])
        for row in [header] + body:
            lines.append(f'   * - {row[0]}')
            lines += [f'     - {entry}'.rstrip() for entry in row[1:]]
        lines.append('')
    return '\n'.join(lines)


def say(message):
    print(f'kit_bench: {message}', flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description='Measure each SABLE gate beside its nearest '
                                     f'{KIT_LIBRARY} cell on their extracted netlists at every corner.')
    parser.add_argument('--out', default='build/kit', help='folder for kit_bench.json, kit_bench.rst and the runs')
    parser.add_argument('--extracted', default='build/extracted', help='folder of both sides\' extracted netlists')
    parser.add_argument('--lef', default=str(PROJECT_ROOT / 'lef'), help='folder of the SABLE cells\' LEF')
    parser.add_argument('--config', default=str(spice.CONFIG), help='sign-off configuration')
    parser.add_argument('--jobs', type=int, default=2, help='ngspice runs at once')
    parser.add_argument('pairs', nargs='*', default=list(PAIRS),
                        help='SABLE cells to measure beside their kit cells (default: ' + ' '.join(PAIRS) + ')')
    args = parser.parse_args(argv)
    started = time.time()
    out = Path(args.out)
    try:
        # check every input before the first run
        unknown = [name for name in args.pairs if name not in PAIRS]
        if unknown:
            raise KitBenchError(f'no pair for {", ".join(unknown)}; the pairs are {", ".join(PAIRS)}')
        pairs = [PAIRS[name] for name in dict.fromkeys(args.pairs)]
        check_netlists(pairs, args.extracted)
        lef = kit_lef()
        area = {pair.sable: areas(pair, args.lef, lef) for pair in pairs}
        chosen = run.corners(args.config)
        version = ngspice_version()
        say(f'{version}, {len(pairs)} pairs at {" and ".join(corner["name"] for corner in chosen)}, '
            f'{args.jobs} at once')

        # run each pair at each corner in its own folder
        def work(job):
            pair, corner = job
            begun = time.time()
            result = compare(pair, corner, args.extracted, out / 'runs' / corner['name'] / pair.sable,
                             area[pair.sable], args.config)
            say(f'{pair.sable} beside {short(pair.kit)} at {corner["name"]}: {time.time() - begun:.1f} s')
            return result

        jobs = [(pair, corner) for pair in pairs for corner in chosen]
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            results = list(pool.map(work, jobs))

        # write the figures and the tables
        date = datetime.date.today().isoformat()
        command = ' '.join([COMMAND, *(sys.argv[1:] if argv is None else argv)])
        figures = {'generated_by': command, 'date': date, 'tool': version,
                   'models': f'{spice.LIBRARY}, one section a corner', 'gmin': spice.gmin(args.config),
                   'slew_ns': NOMINAL_SLEW, 'load_ff': NOMINAL_LOAD * 1e3, 'fanout': FANOUT, 'results': results}
        out.mkdir(parents=True, exist_ok=True)
        (out / 'kit_bench.json').write_text(json.dumps(figures, indent=2) + '\n')
        heading = (f'Measured by ``{command}`` on {date} with {version}, at an input slew of '
                   f'{NOMINAL_SLEW:g} ns.')
        (out / 'kit_bench.rst').write_text(render(results, heading))
    except (KitBenchError, CellError, run.CharacterizeError, spice.SpiceError, SizingError) as error:
        print(f'kit_bench: error: {error}', file=sys.stderr)
        return 1
    say(f'wrote {out / "kit_bench.json"} and {out / "kit_bench.rst"} in {time.time() - started:.0f} s')
    return 0


if __name__ == '__main__':
    sys.exit(main())
