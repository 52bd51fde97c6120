# Switching energy bench

import argparse
import json
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from sable import spice
from sable.characterize import deck, liberty, measure, run
from sable.characterize.cells import CELLS, NOMINAL_LOAD, NOMINAL_SLEW, CellError
from sable.characterize.liberty import when

PROJECT_ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = PROJECT_ROOT / 'benches' / 'switching' / 'deck.sp'
LOGIC = ('sable_inv_x2', 'sable_nand3_x1', 'sable_nand3_x2', 'sable_nand3_x4', 'sable_nor2_x1', 'sable_aoi21_x1')

# The input's 20 to 80% slew in ns, the fixed load in F and the fanout of the second load.
SLEW_NS = NOMINAL_SLEW
LOAD_F = NOMINAL_LOAD * 1e-12
FANOUT = 4
# Each rise and fall pair must lie within this share of its C·V².
BAND = 0.10
# The output's capacitance is the imaginary part of its admittance over 2 pi f.
AC_HZ = 1e8
# The load stays on the output in the AC runs at this value, which the capacitance then leaves out.
AC_LOAD_F = 1e-18


class SwitchingError(Exception):
    pass


def arcs(leaf):
    """Each (pin, side state) of a leaf's arcs, in order."""
    if leaf not in CELLS or not CELLS[leaf].inputs:
        raise SwitchingError(f'{leaf} is no logic leaf')
    return [(pin, side) for pin, _, _, states in CELLS[leaf].arcs() for side in states]


def arc_tag(pin, side):
    return pin + ''.join(f'_{other}{level}' for other, level in side.items())


def input_capacitance(path, leaf, pin):
    """A pin's capacitance in F from a Liberty file."""
    try:
        library = liberty.read(path)
    except (OSError, liberty.LibertyError) as error:
        raise SwitchingError(f'{path} cannot be read: {error}') from None
    for cell in liberty.children(library, 'cell'):
        if cell['args'] != [leaf]:
            continue
        for group in liberty.children(cell, 'pin'):
            if group['args'] == [pin]:
                try:
                    return float(group['attributes']['capacitance']) * 1e-12
                except (KeyError, ValueError):
                    raise SwitchingError(f'{path}: pin {pin} of {leaf} has no readable capacitance') from None
    raise SwitchingError(f'{path} has no pin {pin} of {leaf}')


def timing(leaf, load):
    """Edge times, time step and end of a pulse, in s: each half has the characteriser's window."""
    return deck.pulse_times(CELLS[leaf].pull_kohm, CELLS[leaf].inner_ns, load, SLEW_NS)


def supply_columns(leaf):
    return [f'i(v{supply.lower()})' for supply in CELLS[leaf].supplies]


def points(leaf, fo4_loads):
    """Every (pin, side, load name, load in F) that the bench pulses, arcs in order, the fixed load first."""
    found = []
    for pin, side in arcs(leaf):
        for name, load in (('10f', LOAD_F), ('fo4', FANOUT * fo4_loads[pin])):
            found.append((pin, side, name, load))
    return found


def control(leaf, chosen, vdd):
    """The control lines: two AC runs for each arc, then a pulse of each point."""
    lines = ['set wr_singlescale', 'set wr_vecnames', f'alter cload {AC_LOAD_F:g}']

    def hold(vector):
        return [f'alter @vin_{pin.lower()}[pwl] = {deck.constant(level * vdd)}' for pin, level in vector.items()]
    for index, (pin, side) in enumerate(arcs(leaf)):
        for level in (0, 1):
            lines += hold({**side, pin: level}) + [f'ac lin 1 {AC_HZ:g} {AC_HZ:g}',
                                                    'let susceptance = imag(1 / v(y))',
                                                    f'echo "switching ac {index} {level} $&susceptance"']
    for index, (pin, side, _, load) in enumerate(chosen):
        times = timing(leaf, load)
        lines += hold(side) + [f'alter cload {load:.6g}']
        edges = [0, 0.0, times['first'], 0.0, times['first'] + times['ramp'], vdd,
                 times['second'], vdd, times['second'] + times['ramp'], 0.0]
        lines.append(f'alter @vin_{pin.lower()}[pwl] = [ ' + ' '.join(f'{value:.6g}' for value in edges) + ' ]')
        lines.append(f'tran {times["step"]:.4g} {times["stop"]:.6g} 0 {times["step"]:.4g}')
        lines.append(f'wrdata pulse{index}.txt v(in_{pin.lower()}) v(y) ' + ' '.join(supply_columns(leaf)))
    return lines


def write_deck(folder, leaf, netlist, header, chosen, vdd):
    """deck.sp in the folder: the template with the header, the netlist, the cell and the control lines."""
    cell = CELLS[leaf]
    if not TEMPLATE.is_file():
        raise SwitchingError(f'{TEMPLATE} is missing')
    try:
        order = deck.ports(netlist, leaf)
    except CellError as error:
        raise SwitchingError(str(error)) from None
    expected = set(cell.inputs) | set(cell.outputs) | set(cell.supplies)
    if set(order) != expected:
        raise SwitchingError(f'{netlist}: ports {order} are not those of {leaf}')
    nets = {pin: f'in_{pin.lower()}' for pin in cell.inputs} | {'Y': 'y'}
    nets |= {supply: supply.lower() for supply in cell.supplies}
    circuit = [f'xdut {" ".join(nets[port] for port in order)} {leaf}']
    circuit += [f'vin_{pin.lower()} in_{pin.lower()} 0 pwl(0 0 1 0)' for pin in cell.inputs]
    text = TEMPLATE.read_text()
    for key, value in (('{TITLE}', f'{leaf} switching energy'), ('{HEADER}', '\n'.join(header)),
                       ('{NETLIST}', f'.include {Path(netlist).resolve()}'), ('{CIRCUIT}', '\n'.join(circuit)),
                       ('{CONTROL}', '\n'.join(control(leaf, chosen, vdd)))):
        if key not in text:
            raise SwitchingError(f'{TEMPLATE} has no {key}')
        text = text.replace(key, value)
    (Path(folder) / 'deck.sp').write_text(text)


def ac_figures(log, count):
    """The output's capacitance in F of each arc with its input low (0) and high (1), from the log."""
    found = {}
    for line in log.splitlines():
        words = line.split()
        if words[:2] != ['switching', 'ac']:
            continue
        if len(words) != 5 or not words[2].isdigit() or words[3] not in ('0', '1'):
            raise SwitchingError(f'garbled line {line.strip()!r}')
        try:
            susceptance = measure.numbers(words[4], 1, f'AC line of arc {words[2]}')[0]
        except measure.MeasureError as error:
            raise SwitchingError(str(error)) from None
        found[(int(words[2]), int(words[3]))] = susceptance / (2 * math.pi * AC_HZ) - AC_LOAD_F
    missing = [f'{index}/{level}' for index in range(count) for level in (0, 1) if (index, level) not in found]
    if missing:
        raise SwitchingError(f'the log has no AC line for arc {missing[0]}')
    for place, capacitance in found.items():
        if capacitance <= 0:
            raise SwitchingError(f'arc {place[0]} with its input at {place[1]}: the output reads '
                                 f'{capacitance:.3g} F, not a positive capacitance')
    return found


def mean_capacitance(low, high):
    """C of the C·V² check: the mean of the output's capacitance with the output low and with it high."""
    if low <= 0 or high <= 0:
        raise SwitchingError(f'capacitances {low:.3g} and {high:.3g} F must both be positive')
    return (low + high) / 2


def cv2(load, low, high, vdd):
    """C·V² in J for a rise and fall pair: the load plus the mean output capacitance, times VDD²."""
    return (load + mean_capacitance(low, high)) * vdd ** 2


def pulse_energy(leaf, pin, side, data, times, vdd, where):
    """Supply energy in J of the rising and of the falling output edge of one pulse, over all four supplies."""
    cell = CELLS[leaf]
    names = supply_columns(leaf)
    clock = data['time']
    if abs(clock[-1] - times['stop']) > 1e-3 * times['stop']:
        raise SwitchingError(f'{where}: the waveform ends at {clock[-1]:.4g} s, not at {times["stop"]:.4g} s')
    power = [-sum(deck.supply_level(supply, vdd) * data[name][k] for supply, name in zip(cell.supplies, names))
             for k in range(len(clock))]
    found = {}
    for start, end, level in ((times['first'], times['second'], 1), (times['second'], clock[-1], 0)):
        rail = cell.value('Y', {**side, pin: level})
        held = [value for moment, value in zip(clock, data['v(y)']) if moment <= end]
        if not measure.settled(held, rail * vdd, vdd):
            raise SwitchingError(f'{where}: the output has not settled at its rail by {end:.4g} s')
        try:
            energy = measure.integral(clock, power, start, end)
        except measure.MeasureError as error:
            raise SwitchingError(f'{where}: {error}') from None
        found['rise' if rail else 'fall'] = energy
    if set(found) != {'rise', 'fall'}:
        raise SwitchingError(f'{where}: the pulse gives no rising and falling output edge')
    return found


def judge(results):
    """The worst pair error over every point, with its point; of two of equal size, the positive one."""
    if not results:
        raise SwitchingError('no point to judge')
    return max(((result['error'], tag) for tag, result in results.items()), key=lambda item: (abs(item[0]), item[0]))


def outside(results, band=BAND):
    """The points whose pair lies further than the band from its C·V², by tag."""
    return {tag: result for tag, result in results.items() if abs(result['error']) > band}


def measure_leaf(leaf, netlist, header, folder, vdd, fo4_loads, ngspice=run.ngspice):
    """Every point's edge energies, pair, C·V² and error, keyed by the point's tag."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob('pulse*.txt'):
        old.unlink()
    chosen = points(leaf, fo4_loads)
    write_deck(folder, leaf, netlist, header, chosen, vdd)
    try:
        log = ngspice(folder, f'{leaf} switching energy')
    except run.CharacterizeError as error:
        raise SwitchingError(str(error)) from None
    except FileNotFoundError:
        raise SwitchingError('ngspice is not on the path') from None
    capacitances = ac_figures(log, len(arcs(leaf)))
    arc_index = {arc_tag(pin, side): k for k, (pin, side) in enumerate(arcs(leaf))}
    results = {}
    for index, (pin, side, name, load) in enumerate(chosen):
        tag = f'{arc_tag(pin, side)}_{name}'
        where = f'{leaf} arc {pin}' + (f' with {when(side)}' if side else '') + f' at {name}'
        try:
            data = measure.read_data(folder / f'pulse{index}.txt',
                                     [f'v(in_{pin.lower()})', 'v(y)'] + supply_columns(leaf))
        except measure.MeasureError as error:
            raise SwitchingError(f'{where}: {error}') from None
        energy = pulse_energy(leaf, pin, side, data, timing(leaf, load), vdd, where)
        k = arc_index[arc_tag(pin, side)]
        low, high = capacitances[(k, 0)], capacitances[(k, 1)]
        if not CELLS[leaf].value('Y', {**side, pin: 0}):
            low, high = high, low
        reference = cv2(load, low, high, vdd)
        pair = energy['rise'] + energy['fall']
        results[tag] = {'load_f': load, 'rise_j': energy['rise'], 'fall_j': energy['fall'], 'pair_j': pair,
                        'output_low_f': low, 'output_high_f': high, 'cv2_j': reference,
                        'error': pair / reference - 1}
    return results


def figure_lines(results):
    lines = []
    for tag, result in results.items():
        for key, scale in (('rise_j', 1e15), ('fall_j', 1e15), ('pair_j', 1e15), ('cv2_j', 1e15), ('error', 1)):
            name = key.removesuffix('_j')
            lines.append(f'{name}_{tag} = {result[key] * scale:.6g}')
    error, tag = judge(results)
    lines.append(f'worst_pair_error = {error:.6g}')
    return lines


def fo4_of(leaf, corner_name):
    path = PROJECT_ROOT / 'lib' / f'sable_{corner_name}.lib'
    return {pin: input_capacitance(path, leaf, pin) for pin in CELLS[leaf].inputs}


def main(argv=None):
    parser = argparse.ArgumentParser(prog='python3 -m sable.switching',
                                     description='Supply energy of each output edge of a logic leaf, each rise and fall '
                                                 'pair against C·V² from AC runs on the same netlist.')
    parser.add_argument('leaves', nargs='*', help='the logic leaves; with none, the sign-off\'s cell alone')
    parser.add_argument('--out', help='own run: a folder for every leaf at every corner, on build/extracted')
    parser.add_argument('--extracted', default='build/extracted')
    args = parser.parse_args(argv)
    try:
        if args.out is None:
            # the sign-off's run: one leaf at one corner on its own header and netlist
            environment = spice.bench_environment()
            if len(args.leaves) != 1:
                raise SwitchingError('name the one leaf that the sign-off\'s bench holds')
            vdd = environment['VDD']
            leaf = args.leaves[0]
            started = time.time()
            results = measure_leaf(leaf, environment['NETLIST'], [f'.include {environment["HEADER"]}'],
                                   environment['DIR'], vdd, fo4_of(leaf, environment['CORNER']))
            print(f'switching: {leaf} at {environment["CORNER"]}: {len(results)} pulses in {time.time() - started:.0f} s')
            print('\n'.join(figure_lines(results)))
            return 0
        leaves = args.leaves or list(LOGIC)
        out = Path(args.out)
        jobs = [(leaf, corner) for corner in run.corners() for leaf in leaves]

        def work(job):
            leaf, corner = job
            folder = out / corner['name'] / leaf
            folder.mkdir(parents=True, exist_ok=True)
            begun = time.time()
            results = measure_leaf(leaf, Path(args.extracted) / f'{leaf}.spice', spice.header(folder, corner), folder,
                                   corner['vdd'], fo4_of(leaf, corner['name']))
            print(f'switching: {leaf} at {corner["name"]}: {len(results)} pulses in {time.time() - begun:.0f} s',
                  flush=True)
            return results
        with ThreadPoolExecutor(max_workers=run.workers()) as pool:
            found = list(pool.map(work, jobs))
        report = {}
        for (leaf, corner), results in zip(jobs, found):
            report.setdefault(corner['name'], {})[leaf] = results
        (out / 'switching.json').write_text(json.dumps(report, indent=1) + '\n')
        print(f'switching: wrote {out / "switching.json"}')
    except (SwitchingError, spice.SpiceError, run.CharacterizeError, measure.MeasureError) as error:
        print(f'switching: {error}', file=sys.stderr)
        return 1
    return 0


if __name__ == '__main__':
    sys.exit(main())
