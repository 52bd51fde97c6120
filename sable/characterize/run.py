# Characterisation runs

import argparse
import os
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from .. import spice
from . import deck, liberty, macros, measure, partition
from .cells import CELLS, NOMINAL_LOAD, NOMINAL_SLEW, SLEWS, Cell, CellError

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


def simulate(cell, corner, netlist, folder, config=spice.CONFIG, select=None):
    """Write and run one cell's deck at one corner; return its table points and log."""
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob('point*.txt'):
        old.unlink()
    spice.prepare(folder, corner['process'], config=config)
    table = deck.write(cell, corner, netlist, folder, select)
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
    draw = [power(cell, currents, vdd)
            for currents in zip(*(data[f'i(v{supply.lower()})'] for supply in cell.supplies))]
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


def leakages_of(cell, corner, log):
    """Power in W drawn in each listed leakage state, keyed by the state's input levels."""
    currents = deck.leakage(log, cell)
    return {key(cell, vector): power(cell, currents[k], corner['vdd'])
            for k, vector in enumerate(cell.leakage_states())}


def leakage_table(cell, corner, leakages):
    """Each listed state with its leakage in nW, as Liberty gives it."""
    states = []
    for vector in cell.leakage_states():
        where = f'{cell.name} at {corner["name"]} in state {liberty.when(vector) or "at rest"}'
        states.append((vector, leakage_figure(leakages[key(cell, vector)], where) * 1e9))
    return states


def measure_table(cell, table, folder, leakages):
    """Every table point measured, each waveform dropped once it is read."""
    measured = [(point, measure_point(cell, point, folder, leakages)) for point in table]
    for point in table:
        (folder / f'point{point["index"]}.txt').unlink()
    return measured


def tables(cell, corner, measured):
    """Pin capacitances, arc tables and load limits from the measured table points."""
    result = {'pins': {}, 'arcs': [], 'max_capacitance': {}}

    # keep the slowest side state of each point
    sides = {}
    for point, figures in measured:
        place = (point['pin'], point['output'], point['output_edge'], point['i'], point['j'])
        sides.setdefault(place, []).append(figures)
    for pin, output, sense, _ in cell.arcs():
        arc_tables = {}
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
            arc_tables[f'cell_{edge}'] = delays
            arc_tables[f'{edge}_transition'] = slews
            arc_tables[f'{edge}_power'] = energies
        result['arcs'].append({'pin': pin, 'output': output, 'sense': sense, 'tables': arc_tables})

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
        if pin in deck.arcless_inputs(cell):
            continue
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


def charge_capacitance(cell, folder, vdd):
    """Capacitance in pF of each input that no arc reads, from the charge its source gives on each edge."""
    found = {}
    for pin in deck.arcless_inputs(cell):
        figures = {}
        for rising in (True, False):
            path = folder / deck.charge_file(pin, rising)
            try:
                data = measure.read_data(path, [f'v({pin.lower()})', f'i(vin_{pin.lower()})'])
                charge = measure.integral(data['time'], data[f'i(vin_{pin.lower()})'])
            except measure.MeasureError as error:
                raise CharacterizeError(f'{cell.name} pin {pin}: {error}') from None
            path.unlink()
            # The source gives the charge on a rising edge and takes it back on a falling one.
            given = -charge if rising else charge
            if given <= 0:
                raise CharacterizeError(f'{cell.name} pin {pin}: the {"rising" if rising else "falling"} charge run '
                                        f'moves {given:.3g} C the wrong way')
            figures['rise' if rising else 'fall'] = given / vdd * 1e12
        figures['capacitance'] = (figures['rise'] + figures['fall']) / 2
        found[pin] = figures
    return found


def characterize(cell, corner, netlist, folder, area_um2, config=spice.CONFIG):
    """Every figure of one leaf at one corner, in Liberty units."""
    table, log = simulate(cell, corner, netlist, folder, config)
    leakages = leakages_of(cell, corner, log)
    result = tables(cell, corner, measure_table(cell, table, folder, leakages))
    result['pins'].update(charge_capacitance(cell, Path(folder), corner['vdd']))
    result.update({'cell': cell, 'area': area_um2, 'leakage': leakage_table(cell, corner, leakages)})
    return result


def characterize_part(cell, corner, netlist, folder, config=spice.CONFIG):
    """The tables of one gate of an array on its part of the netlist.

    The part's own states give only the leakage that its energy tables leave out, because a
    part holds no other gate of the array.
    """
    table, log = simulate(cell, corner, netlist, folder, config)
    return tables(cell, corner, measure_table(cell, table, folder, leakages_of(cell, corner, log)))


def array_leakage(cell, corner, netlist, folder, config=spice.CONFIG):
    """The listed leakage states of a whole array, from its operating points alone, and the
    capacitance of each input that no arc reads (an antenna diode's), from its charge runs."""
    _, log = simulate(cell, corner, netlist, folder, config, select=lambda point: False)
    return {'leakage': leakage_table(cell, corner, leakages_of(cell, corner, log)),
            'pins': charge_capacitance(cell, Path(folder), corner['vdd'])}


def assemble(cell, area_um2, leakage, parts):
    """An array's result from its whole-array leakage and the tables of its parts."""
    result = {'cell': cell, 'area': area_um2, 'leakage': leakage, 'pins': {}, 'arcs': [], 'max_capacitance': {}}
    arcs = {}
    for part in parts:
        for kind in ('pins', 'max_capacitance'):
            for name, value in part[kind].items():
                if name in result[kind]:
                    raise CharacterizeError(f'{cell.name}: pin {name} comes from two parts')
                result[kind][name] = value
        for arc in part['arcs']:
            arcs[(arc['pin'], arc['output'])] = arc
    missing = [pin for pin in cell.inputs if pin not in result['pins']]
    if missing:
        raise CharacterizeError(f'{cell.name}: no part measured input {missing[0]}')
    for pin, output, sense, _ in cell.arcs():
        if (pin, output) not in arcs:
            raise CharacterizeError(f'{cell.name}: no part measured the arc {pin} to {output}')
        if arcs[(pin, output)]['sense'] != sense:
            raise CharacterizeError(f'{cell.name}: the arc {pin} to {output} is {sense} in the array '
                                    f'but {arcs[(pin, output)]["sense"]} in its part')
        result['arcs'].append(arcs.pop((pin, output)))
    if arcs:
        raise CharacterizeError(f'{cell.name}: a part measured the arc {next(iter(arcs))}, which the array lacks')
    return result


def cut_parts(cell, netlist, folder):
    """Write each gate's part of an array's extracted netlist into folder.

    Returns (part cell, path, circuit) for each gate, where circuit is the part's text that
    names no net of the array, or None.
    """
    pieces = cell.parts()
    gates = [(piece.name, (*piece.inputs, *piece.outputs)) for piece in pieces]
    cut = partition.partition(partition.read(netlist, cell.name), gates, cell.supplies)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    found = []
    for piece, part in zip(pieces, cut):
        path = folder / f'{piece.name}.spice'
        ports = (*piece.inputs, *piece.outputs, *piece.supplies)
        path.write_text(partition.subcircuit(part, ports, piece.supplies))
        found.append((piece, path, partition.signature(part, instance_of(piece), piece.supplies)))
    return found


def instance_of(piece):
    """The rRR_cCCC prefix of a part cell, named ARRAY__PREFIX."""
    return piece.name.split('__', 1)[1]


def renamed(result, source, target):
    """A part's tables under the pin names of another instance of the same circuit."""
    old, new = instance_of(source), instance_of(target)

    def name(pin):
        if not pin.startswith(f'{old}_'):
            raise CharacterizeError(f'{source.name}: pin {pin} lies outside its instance')
        return f'{new}_{pin[len(old) + 1:]}'

    return {'pins': {name(pin): value for pin, value in result['pins'].items()},
            'max_capacitance': {name(pin): value for pin, value in result['max_capacitance'].items()},
            'arcs': [{**arc, 'pin': name(arc['pin']), 'output': name(arc['output'])} for arc in result['arcs']]}


def library_name(corner, prefix=LIBRARY):
    return f'{prefix}_{corner["name"]}'


@dataclass(frozen=True, eq=False)
class Job:
    kind: str
    corner: dict
    cell: Cell
    netlist: Path
    folder: Path
    area: float = 0.0
    array: str = ''
    twins: tuple = ()

    @property
    def label(self):
        twins = f' (and {", ".join(instance_of(twin) for twin in self.twins)})' if self.twins else ''
        return f'{self.cell.name}{twins}{" leakage" if self.kind == "leakage" else ""} at {self.corner["name"]}'

    def size(self):
        """Table points, then leakage states, so that the largest decks start first."""
        points = 0 if self.kind == 'leakage' else len(deck.points(self.cell, self.corner['vdd']))
        return (points, len(self.cell.leakage_states()))


def run_job(job, config):
    """One deck's figures and its time in s."""
    begun = time.time()
    if job.kind == 'leaf':
        result = characterize(job.cell, job.corner, job.netlist, job.folder, job.area, config)
    elif job.kind == 'part':
        result = characterize_part(job.cell, job.corner, job.netlist, job.folder, config)
    else:
        result = array_leakage(job.cell, job.corner, job.netlist, job.folder, config)
    return result, time.time() - begun


def plan(names, arrays, chosen, extracted, areas, runs):
    """Every deck: each leaf, each distinct part of each array, and each array's whole leakage, at each corner."""
    distinct = {cell.name: twins(cut_parts(cell, Path(extracted) / f'{cell.name}.spice',
                                           Path(runs) / 'parts' / cell.name)) for cell in arrays}
    jobs = []
    for corner in chosen:
        folder = Path(runs) / corner['name']
        for name in names:
            jobs.append(Job('leaf', corner, CELLS[name], Path(extracted) / f'{name}.spice', folder / name,
                            areas[name]))
        for cell in arrays:
            jobs.append(Job('leakage', corner, cell, Path(extracted) / f'{cell.name}.spice',
                            folder / cell.name / 'whole', array=cell.name))
            for piece, path, others in distinct[cell.name]:
                jobs.append(Job('part', corner, piece, path, folder / cell.name / piece.name, array=cell.name,
                                twins=others))
    jobs.sort(key=lambda job: job.size(), reverse=True)
    return jobs


def twins(parts):
    """Each distinct part as (part cell, path, the later parts that are the same circuit)."""
    groups = {}
    for piece, path, circuit in parts:
        key = piece.name if circuit is None else circuit
        if key in groups:
            groups[key][2].append(piece)
        else:
            groups[key] = (piece, path, [])
    return [(piece, path, tuple(others)) for piece, path, others in groups.values()]


def workers():
    """The cores that this process may use."""
    return len(os.sched_getaffinity(0))


def run_all(jobs, count, config=spice.CONFIG, work=run_job):
    """Run every deck on count workers, printing each as it ends; return each job's result."""
    results = {}
    with ProcessPoolExecutor(max_workers=max(1, count)) as pool:
        pending = {pool.submit(work, job, config): job for job in jobs}
        try:
            for future in as_completed(pending):
                job = pending[future]
                result, seconds = future.result()
                results[job] = result
                left = len(jobs) - len(results)
                running = min(left, count)
                print(f'characterize {job.label}: {seconds:.1f} s, {len(results)} of {len(jobs)} done, '
                      f'{running} running, {left - running} waiting', flush=True)
        except BaseException:
            for future in pending:
                future.cancel()
            raise
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog='python3 -m sable.characterize',
                                     description='Characterise the leaves and macros into Liberty files.')
    parser.add_argument('--out', default='build/lib', help='folder for the Liberty files')
    parser.add_argument('--extracted', default='build/extracted', help='folder of the extracted netlists')
    parser.add_argument('--lef', default='build/lef', help='folder of the LEF abstracts, for the areas')
    parser.add_argument('--runs', default='build/characterize', help='folder for the run folders')
    parser.add_argument('--config', default=str(spice.CONFIG), help='sign-off configuration')
    parser.add_argument('--jobs', type=int, default=None,
                        help='ngspice runs at once (default: the cores that this process may use)')
    parser.add_argument('--macro', action='append', default=[],
                        help='a macro described in macros/, characterised gate by gate into its own library')
    parser.add_argument('--macro-dir', default='build/macro',
                        help='folder of the macros\' LEF abstracts and of their Liberty files')
    parser.add_argument('cells', nargs='*', default=None)
    args = parser.parse_args(argv)
    names = args.cells or ([] if args.macro else list(CELLS))
    count = args.jobs or workers()
    started = time.time()
    try:
        unknown = [name for name in names if name not in CELLS]
        if unknown:
            raise CharacterizeError(f'unknown cells {unknown}')
        chosen = corners(args.config)
        arrays = [macros.cell(name) for name in args.macro]

        # read every area first, so that a missing abstract stops the run before its decks
        areas = {name: area(args.lef, name) for name in names}
        areas.update({cell.name: area(args.macro_dir, cell.name) for cell in arrays})
        jobs = plan(names, arrays, chosen, args.extracted, areas, args.runs)
        print(f'characterize: {len(jobs)} decks on {count} workers', flush=True)
        results = run_all(jobs, count, args.config)

        # write one library a corner for the leaves, and one a corner for each array
        for corner in chosen:
            found = {job.cell.name: result for job, result in results.items()
                     if job.corner is corner and job.kind == 'leaf'}
            libraries = [(Path(args.out), LIBRARY, [found[name] for name in names])] if names else []
            for cell in arrays:
                parts = []
                for job, result in results.items():
                    if job.corner is corner and job.kind == 'part' and job.array == cell.name:
                        parts += [result, *(renamed(result, job.cell, twin) for twin in job.twins)]
                whole = [result for job, result in results.items()
                         if job.corner is corner and job.kind == 'leakage' and job.array == cell.name][0]
                parts.append({'pins': whole['pins'], 'arcs': [], 'max_capacitance': {}})
                whole = assemble(cell, areas[cell.name], whole['leakage'], parts)
                libraries.append((Path(args.macro_dir), cell.name, [whole]))
            for folder, prefix, members in libraries:
                folder.mkdir(parents=True, exist_ok=True)
                name = library_name(corner, prefix)
                path = folder / f'{name}.lib'
                path.write_text(liberty.render(name, corner, members))
                print(f'characterize: wrote {path}')
    except (CharacterizeError, CellError, spice.SpiceError, liberty.LibertyError) as error:
        print(f'characterize: {error}', file=sys.stderr)
        return 1
    print(f'characterize: {len(names) + len(arrays)} cells in {len(jobs)} decks at {len(chosen)} corners '
          f'in {time.time() - started:.0f} s on {count} workers')
    return 0
