# Partitioned against whole arrays

import argparse
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from .. import spice
from . import liberty, macros, measure, run
from .cells import NOMINAL_LOAD, NOMINAL_SLEW, CellError

# Delay, slew and input capacitance agree within this share; energy on the rise and fall pair
# within the same share, or on each edge within EDGE_FJ, because a coupling capacitance to an idle
# neighbour's output is recharged from VPWR in the whole array and from ground in the part.
SHARE = 0.005
EDGE_FJ = 0.1


def nominal(point):
    return point['slew'] == NOMINAL_SLEW and point['load'] == NOMINAL_LOAD


def measured(cell, corner, netlist, folder, config):
    """Every nominal point of a cell's deck, measured with the cell's own leakage states."""
    table, log = run.simulate(cell, corner, netlist, Path(folder), config, select=nominal)
    return run.measure_table(cell, table, Path(folder), run.leakages_of(cell, corner, log))


def figures(points):
    """Delay, slew and energy of the slowest side state of each arc and edge, and each pin's capacitance."""
    sides, charges = {}, {}
    for point, found in points:
        sides.setdefault((point['pin'], point['output'], point['output_edge']), []).append(found)
        edge = 'rise' if point['rising_input'] else 'fall'
        charges.setdefault((point['pin'], edge), []).append(found['capacitance'])
    arcs = {place: measure.slowest(found) for place, found in sides.items()}
    return arcs, {place: max(found) for place, found in charges.items()}


def judge(whole, part):
    """Rows of (figure, whole, part, difference, passed) for one array, and whether all passed.

    whole and part are the pairs that figures() returns, keyed alike.
    """
    whole_arcs, whole_pins = whole
    part_arcs, part_pins = part
    if set(whole_arcs) != set(part_arcs) or set(whole_pins) != set(part_pins):
        raise CellError('the whole array and its parts measured different arcs or pins')
    rows = []
    for place in sorted(whole_arcs):
        pin, output, edge = place
        for kind, scale, unit in (('delay', 1e12, 'ps'), ('slew', 1e12, 'ps')):
            a, b = whole_arcs[place][kind] * scale, part_arcs[place][kind] * scale
            share = move(a, b)
            rows.append((f'{pin} to {output} {edge} {kind} ({unit})', a, b, f'{share:+.3%}', abs(share) <= SHARE))
    for place in sorted(whole_pins):
        pin, edge = place
        a, b = whole_pins[place] * 1e15, part_pins[place] * 1e15
        share = move(a, b)
        rows.append((f'{pin} {edge} capacitance (fF)', a, b, f'{share:+.3%}', abs(share) <= SHARE))
    for pin, output in sorted({(pin, output) for pin, output, _ in whole_arcs}):
        edges = [(whole_arcs[(pin, output, edge)]['energy'] * 1e15, part_arcs[(pin, output, edge)]['energy'] * 1e15)
                 for edge in ('rise', 'fall')]
        pair = move(sum(a for a, _ in edges), sum(b for _, b in edges))
        apart = max(abs(a - b) for a, b in edges)
        passed = abs(pair) <= SHARE or apart <= EDGE_FJ
        rows.append((f'{pin} to {output} energy, rise and fall (fJ)', sum(a for a, _ in edges),
                     sum(b for _, b in edges), f'{pair:+.3%}, edges {apart:.3f} fJ apart', passed))
    return rows, all(row[-1] for row in rows)


def moves(old, new):
    """The largest move of each kind of figure between two Liberty files of the same cells.

    Returns rows of (kind, largest move, where, passed): delays, slews and pin capacitances as a
    share, energy as the largest share of a rise and fall pair among the entries whose edges are
    not both within EDGE_FJ, and leakage as a share. A cell, pin, arc or table of one file that
    the other lacks fails.
    """
    worst = {}

    def note(kind, move, where):
        if kind not in worst or abs(move) > abs(worst[kind][0]):
            worst[kind] = (move, where)

    old_cells = cells_of(old)
    new_cells = cells_of(new)
    if set(old_cells) != set(new_cells):
        raise CellError(f'{old} and {new} hold other cells')
    for name, old_cell in old_cells.items():
        new_cell = new_cells[name]
        note('leakage', move(number(old_cell, 'cell_leakage_power'), number(new_cell, 'cell_leakage_power')),
             f'{name} cell_leakage_power')
        old_pins, new_pins = pins_of(old_cell, name), pins_of(new_cell, name)
        if set(old_pins) != set(new_pins):
            raise CellError(f'{name} has other pins in {new}')
        for pin, old_pin in old_pins.items():
            new_pin = new_pins[pin]
            for key in ('capacitance', 'rise_capacitance', 'fall_capacitance'):
                if key in old_pin['attributes']:
                    note('capacitance', move(number(old_pin, key), number(new_pin, key)), f'{name} {pin} {key}')
            for kind, keys in (('timing', ('cell_rise', 'cell_fall', 'rise_transition', 'fall_transition')),
                               ('internal_power', ('rise_power', 'fall_power'))):
                old_groups, new_groups = arcs_of(old_pin, kind), arcs_of(new_pin, kind)
                if set(old_groups) != set(new_groups):
                    raise CellError(f'{name} {pin} has other {kind} arcs in {new}')
                for related, old_group in old_groups.items():
                    tables = {key: (table_of(old_group, key), table_of(new_groups[related], key)) for key in keys}
                    where = f'{name} {related} to {pin}'
                    if kind == 'timing':
                        for key, (before, after) in tables.items():
                            for a, b in zip(before, after):
                                note('delay' if key.startswith('cell') else 'slew', move(a, b), f'{where} {key}')
                        continue
                    rises, falls = tables['rise_power'], tables['fall_power']
                    for (a_rise, b_rise), (a_fall, b_fall) in zip(zip(*rises), zip(*falls)):
                        if max(abs(a_rise - b_rise), abs(a_fall - b_fall)) * 1e3 <= EDGE_FJ:
                            continue
                        note('energy', move(a_rise + a_fall, b_rise + b_fall), f'{where} energy pair')
    return [(kind, worst[kind][0], worst[kind][1], abs(worst[kind][0]) <= SHARE) if kind in worst
            else (kind, 0.0, 'every entry within its limit', True)
            for kind in ('delay', 'slew', 'capacitance', 'energy', 'leakage')]


def move(old, new):
    """The share by which new lies from old; a figure that leaves 0 moves without bound."""
    if old == 0:
        return 0.0 if new == 0 else float('inf')
    return new / old - 1


def cells_of(path):
    try:
        library = liberty.read(path)
    except liberty.LibertyError as error:
        raise CellError(f'{path}: {error}') from None
    return {group['args'][0]: group for group in liberty.children(library, 'cell')}


def pins_of(cell, name):
    return {group['args'][0]: group for group in liberty.children(cell, 'pin')}


def arcs_of(pin, kind):
    return {group['attributes'].get('related_pin', '').strip('"'): group for group in liberty.children(pin, kind)}


def number(group, key):
    try:
        return float(group['attributes'][key])
    except (KeyError, ValueError):
        raise CellError(f'{group["name"]} {group["args"]} has no number {key}') from None


def table_of(group, key):
    found = liberty.children(group, key)
    if len(found) != 1:
        raise CellError(f'{group["name"]} of {group["attributes"].get("related_pin")} has no one {key} table')
    try:
        return [value for row in liberty.read_table(found[0])[2] for value in row]
    except liberty.LibertyError as error:
        raise CellError(f'{key}: {error}') from None


def deck(job):
    cell, corner, netlist, folder, config = job
    return measured(cell, corner, netlist, folder, config)


def compare(name, corner, extracted, runs, config=spice.CONFIG, jobs=None):
    """The whole array against its parts at the nominal point of every arc, at one corner."""
    cell = macros.cell(name)
    netlist = Path(extracted) / f'{name}.spice'
    folder = Path(runs) / name
    parts = run.cut_parts(cell, netlist, folder / 'parts')
    work = [(cell, corner, netlist, folder / 'whole', config)]
    work += [(piece, corner, path, folder / piece.name, config) for piece, path, _ in parts]
    with ProcessPoolExecutor(max_workers=jobs or run.workers()) as pool:
        results = list(pool.map(deck, work))
    part_points = [point for found in results[1:] for point in found]
    return judge(figures(results[0]), figures(part_points))


def main(argv=None):
    parser = argparse.ArgumentParser(prog='python3 -m sable.characterize.compare',
                                     description='Compare partitioned and whole characterisation arrays.')
    parser.add_argument('--extracted', default='build/extracted')
    parser.add_argument('--runs', default='build/compare')
    parser.add_argument('--config', default=str(spice.CONFIG))
    parser.add_argument('--corner', default='tt_025C_1v80')
    parser.add_argument('--liberty', nargs=2, action='append', default=[], metavar=('OLD', 'NEW'),
                        help='print how far the tables of NEW lie from those of OLD')
    parser.add_argument('arrays', nargs='*')
    args = parser.parse_args(argv)
    failed = False
    try:
        for old, new in args.liberty:
            for kind, move, where, ok in moves(old, new):
                print(f'moves {new}: {kind} {move:+.4%} at {where}{"" if ok else "  past the limit"}')
                failed |= not ok
        corner = next((found for found in run.corners(args.config) if found['name'] == args.corner), None)
        if corner is None:
            raise CellError(f'no corner {args.corner}')
        for name in args.arrays:
            begun = time.time()
            rows, passed = compare(name, corner, args.extracted, args.runs, args.config)
            print(f'compare {name} at {corner["name"]}: {"agrees" if passed else "DIFFERS"} '
                  f'({time.time() - begun:.1f} s)')
            for figure, whole, part, difference, ok in rows:
                print(f'  {figure}: whole {whole:.4g}, part {part:.4g}, {difference}{"" if ok else "  past the limit"}')
            failed |= not passed
    except (CellError, run.CharacterizeError, spice.SpiceError) as error:
        print(f'compare: {error}', file=sys.stderr)
        return 1
    return 1 if failed else 0


if __name__ == '__main__':
    sys.exit(main())
