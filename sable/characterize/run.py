# Characterisation runs

import argparse
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import spice
from . import deck, liberty, macros, measure
from .cells import CELLS, NOMINAL_LOAD, NOMINAL_SLEW, SLEWS, CellError

LIBRARY = 'sable'


class CharacterizeError(Exception):
    pass


def corners(config=spice.CONFIG):
    """The locked corners of the sign-off configuration, read through its include."""
    path = Path(config)
    try:
        table = tomllib.loads(path.read_text())
        include = path.parent.parent / table['include']
        locked = tomllib.loads(include.read_text())
    except FileNotFoundError as error:
        raise CharacterizeError(f'{error.filename} is missing') from None
    except (KeyError, tomllib.TOMLDecodeError) as error:
        raise CharacterizeError(f'{path} has no readable include: {error}') from None
    found = []
    for corner in locked.get('corner', []):
        try:
            found.append({key: corner[key] for key in ('name', 'process', 'vdd', 'temp')})
        except KeyError as error:
            raise CharacterizeError(f'{include}: a corner has no {error.args[0]}') from None
    if not found:
        raise CharacterizeError(f'{include} names no corner')
    return found


def area(lef, name):
    path = Path(lef) / f'{name}.lef'
    if not path.is_file():
        raise CharacterizeError(f'{path} is missing')
    return size_area(path.read_text().splitlines(), path)


def size_area(lines, where):
    """Area in um² from the SIZE line among the lines of one LEF macro."""
    for line in lines:
        words = line.split()
        if len(words) >= 4 and words[0] == 'SIZE' and words[2] == 'BY':
            return round(float(words[1]) * float(words[3].rstrip(';')), 6)
    raise CharacterizeError(f'{where} has no SIZE')


def simulate(cell, corner, netlist, folder, config=spice.CONFIG):
    """Write and run one cell's deck at one corner; return its table points and log."""
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob('point*.txt'):
        old.unlink()
    spice.prepare(folder, corner['process'], config=config)
    table = deck.write(cell, corner, netlist, folder)
    return table, ngspice(folder, f'{cell.name} at {corner["name"]}')


def ngspice(folder, where):
    """Run deck.sp in its folder and return the log, which must end on the deck's last echo."""
    run = subprocess.run(['ngspice', '-b', 'deck.sp'], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (Path(folder) / 'ngspice.log').write_text(log)
    if run.returncode != 0:
        raise CharacterizeError(f'{where}: ngspice exited with {run.returncode}')
    # An aborted transient leaves the previous plot current, so its wrdata would write stale waveforms.
    errors = [line for line in log.splitlines()
              if line.lower().startswith(('error', 'fatal')) or 'aborted' in line.lower()]
    if errors:
        raise CharacterizeError(f'{where}: ngspice says {errors[0]!r}')
    if 'sable done' not in log:
        raise CharacterizeError(f'{where}: the deck did not run to its end')
    return log


# Leakage below this many W is floating-point rounding in a leaf with no channel under bias.
LEAKAGE_RESOLUTION = 1e-16


def power(cell, currents, vdd):
    """Power drawn from the supplies, in W, from their branch currents."""
    return sum(-current * deck.supply_level(supply, vdd) for supply, current in zip(cell.supplies, currents))


def leakage_figure(power_w, where):
    """A state's leakage for Liberty in W: rounding noise becomes 0, and a real negative figure fails."""
    if power_w < -LEAKAGE_RESOLUTION:
        raise CharacterizeError(f'{where}: the supplies take back {-power_w:.3g} W at rest')
    return 0.0 if abs(power_w) < LEAKAGE_RESOLUTION else power_w


def measure_point(cell, point, folder, leakages):
    """Delay, output slew, internal energy and input charge of one table point."""
    vdd = point['vdd']
    columns = [f'v({point["pin"].lower()})', f'v({point["output"].lower()})']
    columns += [f'i(v{supply.lower()})' for supply in cell.supplies] + [f'i(vin_{point["pin"].lower()})']
    path = folder / f'point{point["index"]}.txt'
    try:
        data = measure.read_data(path, columns)
    except measure.MeasureError as error:
        raise CharacterizeError(f'{cell.name}: {error}') from None
    times = data['time']
    vin, vout = data[columns[0]], data[columns[1]]
    rising_output = point['output_edge'] == 'rise'
    where = (f'{cell.name} {point["pin"]} to {point["output"]} {point["output_edge"]} '
             f'at slew {point["slew"]} ns, load {point["load"]} pF')
    if abs(times[-1] - point['stop']) > 1e-3 * point['stop']:
        raise CharacterizeError(f'{where}: the waveform ends at {times[-1]:.4g} s, not at {point["stop"]:.4g} s')

    # delay and slew
    try:
        t_in = measure.crossing(times, vin, deck.DELAY_LEVEL * vdd, point['rising_input'])
        t_out = measure.crossing(times, vout, deck.DELAY_LEVEL * vdd, rising_output)
        slew = measure.transition(times, vout, deck.SLEW_LOW * vdd, deck.SLEW_HIGH * vdd, rising_output)
    except measure.MeasureError as error:
        raise CharacterizeError(f'{where}: {error}') from None
    if not measure.settled(vout, vdd if rising_output else 0.0, vdd):
        raise CharacterizeError(f'{where}: the output has not settled by {times[-1]:.3g} s')

    # supply energy less leakage, and less the load's charge on a rising output
    draw = [power(cell, [data[f'i(v{supply.lower()})'][k] for supply in cell.supplies], vdd)
            for k in range(len(times))]
    before, after = deck.point_states(cell, point)
    for state in (before, after):
        if key(cell, state) not in leakages:
            raise CharacterizeError(f'{where}: no leakage was taken in state {liberty.when(state)}')
    leak_before, leak_after = leakages[key(cell, before)], leakages[key(cell, after)]
    energy = measure.integral(times, draw)
    energy -= leak_before * t_out + leak_after * (times[-1] - t_out)
    if rising_output:
        energy -= point['load'] * 1e-12 * vdd * vdd

    # charge that the driver gives the input during its ramp
    current = data[columns[-1]]
    charge = measure.integral(times, current, deck.EDGE_START, deck.EDGE_START + point['ramp'])
    charge = -charge if point['rising_input'] else charge
    return {'delay': t_out - t_in, 'slew': slew, 'energy': energy, 'capacitance': charge / vdd}


def key(cell, vector):
    return tuple(vector[pin] for pin in cell.inputs)


def characterize(cell, corner, netlist, folder, lef, config=spice.CONFIG):
    """Every figure of one cell at one corner, in Liberty units."""
    vdd = corner['vdd']
    table, log = simulate(cell, corner, netlist, folder, config)

    # leakage of each listed state
    listed = cell.leakage_states()
    currents = deck.leakage(log, cell)
    leakages = {key(cell, vector): power(cell, currents[k], vdd) for k, vector in enumerate(listed)}
    states = []
    for vector in listed:
        where = f'{cell.name} at {corner["name"]} in state {liberty.when(vector) or "at rest"}'
        states.append((vector, leakage_figure(leakages[key(cell, vector)], where) * 1e9))
    result = {'cell': cell, 'area': area(lef, cell.name), 'leakage': states, 'pins': {}, 'arcs': [],
              'max_capacitance': {}}

    # measure every point, then drop its waveform
    measured = [(point, measure_point(cell, point, folder, leakages)) for point in table]
    for point in table:
        (folder / f'point{point["index"]}.txt').unlink()

    # keep the slowest side state of each point
    sides = {}
    for point, figures in measured:
        place = (point['pin'], point['output'], point['output_edge'], point['i'], point['j'])
        sides.setdefault(place, []).append(figures)
    for pin, output, sense, _ in cell.arcs():
        tables = {}
        for edge in ('rise', 'fall'):
            delays, slews, energies = [], [], []
            for i in range(len(SLEWS)):
                delay_row, slew_row, energy_row = [], [], []
                for j in range(len(cell.loads_of(output))):
                    chosen = measure.slowest(sides.get((pin, output, edge, i, j), []))
                    delay_row.append(chosen['delay'] * 1e9)
                    slew_row.append(chosen['slew'] * 1e9)
                    energy_row.append(chosen['energy'] * 1e12)
                delays.append(delay_row)
                slews.append(slew_row)
                energies.append(energy_row)
            tables[f'cell_{edge}'] = delays
            tables[f'{edge}_transition'] = slews
            tables[f'{edge}_power'] = energies
        result['arcs'].append({'pin': pin, 'output': output, 'sense': sense, 'tables': tables})

    # Limit each output's load so that it never drives a slew past the tables' last index.
    for output in cell.outputs:
        transitions = [arc['tables'][kind] for arc in result['arcs'] if arc['output'] == output
                       for kind in ('rise_transition', 'fall_transition')]
        if transitions:
            try:
                limit = measure.load_at_slew(transitions, cell.loads_of(output), SLEWS[-1])
            except measure.MeasureError as error:
                raise CharacterizeError(f'{cell.name} {output} at {corner["name"]}: {error}') from None
            result['max_capacitance'][output] = limit

    # pin capacitance at the nominal point, the larger over side states
    for pin in cell.inputs:
        nominal = [(point['rising_input'], figures['capacitance']) for point, figures in measured
                   if point['pin'] == pin and point['slew'] == NOMINAL_SLEW and point['load'] == NOMINAL_LOAD]
        rise = [capacitance for rising, capacitance in nominal if rising]
        fall = [capacitance for rising, capacitance in nominal if not rising]
        if not rise or not fall:
            raise CharacterizeError(f'{cell.name}: pin {pin} has no rising and falling point '
                                    f'at {NOMINAL_SLEW} ns and {NOMINAL_LOAD} pF')
        capacitance = {'rise': max(rise) * 1e12, 'fall': max(fall) * 1e12}
        capacitance['capacitance'] = (capacitance['rise'] + capacitance['fall']) / 2
        result['pins'][pin] = capacitance
    return result


def library_name(corner, prefix=LIBRARY):
    return f'{prefix}_{corner["name"]}'


def main(argv=None):
    parser = argparse.ArgumentParser(prog='python3 -m sable.characterize',
                                     description='Characterise the leaves and macros into Liberty files.')
    parser.add_argument('--out', default='build/lib', help='folder for the Liberty files')
    parser.add_argument('--extracted', default='build/extracted', help='folder of the extracted netlists')
    parser.add_argument('--lef', default='build/lef', help='folder of the LEF abstracts, for the areas')
    parser.add_argument('--runs', default='build/characterize', help='folder for the run folders')
    parser.add_argument('--config', default=str(spice.CONFIG), help='sign-off configuration')
    parser.add_argument('--jobs', type=int, default=2, help='ngspice runs at once')
    parser.add_argument('--macro', action='append', default=[],
                        help='a macro described in macros/, characterised whole into its own library')
    parser.add_argument('--macro-dir', default='build/macro',
                        help='folder of the macros\' LEF abstracts and of their Liberty files')
    parser.add_argument('cells', nargs='*', default=None)
    args = parser.parse_args(argv)
    names = args.cells or ([] if args.macro else list(CELLS))
    started = time.time()
    try:
        unknown = [name for name in names if name not in CELLS]
        if unknown:
            raise CharacterizeError(f'unknown cells {unknown}')
        chosen = corners(args.config)

        # one run folder a job, largest cells first
        targets = [(CELLS[name], args.lef) for name in names]
        targets += [(macros.cell(name), args.macro_dir) for name in args.macro]
        jobs = [(corner, cell, lef) for corner in chosen for cell, lef in targets]
        jobs.sort(key=lambda job: -len(deck.points(job[1], job[0]['vdd'])))

        def work(job):
            corner, cell, lef = job
            folder = Path(args.runs) / corner['name'] / cell.name
            begun = time.time()
            result = characterize(cell, corner, Path(args.extracted) / f'{cell.name}.spice', folder,
                                  lef, args.config)
            print(f'characterize {cell.name} at {corner["name"]}: {time.time() - begun:.1f} s', flush=True)
            return corner['name'], cell.name, result

        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            results = list(pool.map(work, jobs))

        # write one library a corner for the leaves, and one a corner for each macro
        libraries = [(Path(args.out), LIBRARY, names)] if names else []
        libraries += [(Path(args.macro_dir), cell.name, [cell.name]) for cell, _ in targets[len(names):]]
        for corner in chosen:
            found = {cell: result for name, cell, result in results if name == corner['name']}
            for folder, prefix, members in libraries:
                folder.mkdir(parents=True, exist_ok=True)
                name = library_name(corner, prefix)
                path = folder / f'{name}.lib'
                path.write_text(liberty.render(name, corner, [found[member] for member in members]))
                print(f'characterize: wrote {path}')
    except (CharacterizeError, CellError, spice.SpiceError, liberty.LibertyError) as error:
        print(f'characterize: {error}', file=sys.stderr)
        return 1
    print(f'characterize: {len(targets)} cells at {len(chosen)} corners in {time.time() - started:.0f} s')
    return 0
