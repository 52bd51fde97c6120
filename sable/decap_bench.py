# Decap capacitance and leakage bench

import argparse
import json
import math
import os
import sys
import time
from pathlib import Path

from sable import spice
from sable.characterize import deck, measure, run
from sable.characterize.cells import CellError
from sable.kit_bench import KitBenchError, kit_area, kit_lef
from sable.leakage import bench as leakage_bench
from sable.leakage.drawn import DrawnError, drawn as drawn_leaf
from sable.leakage.run import RunError, includes

PROJECT_ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = PROJECT_ROOT / 'benches' / 'decap' / 'deck.sp'
SUPPLIES = ('VGND', 'VNB', 'VPB', 'VPWR')
KIT_DECAPS = ('sky130_fd_sc_hd__decap_4', 'sky130_fd_sc_hd__decap_8')
KIT_GDS = Path('sky130A') / 'libs.ref' / 'sky130_fd_sc_hd' / 'gds' / 'sky130_fd_sc_hd.gds'
NWELL = (64, 20)

# The supply steps by this many volts about VDD, in a ramp of this many seconds.
STEP_V = 0.02
RAMP_S = 100e-12
STEP_AT_S = 1e-9
STOP_S = 3e-9
TIME_STEP_S = 1e-12
# The capacitance from the step must lie within this share of the AC run's.
BAND = 0.10
# The AC run reads the capacitance as the susceptance over 2 pi f.
AC_HZ = 1e6
# The supply current must have fallen below this share of its peak by the end of the step's window.
SETTLED_SHARE = 0.01


class DecapError(Exception):
    pass


def outline_area(name):
    """Area in um² of a cell's outline: SABLE's from its LEF, the kit's from the kit's LEF."""
    if name.startswith('sable_'):
        path = PROJECT_ROOT / 'lef' / f'{name}.lef'
        if not path.is_file():
            raise DecapError(f'{path} is missing')
        try:
            return run.size_area(path.read_text().splitlines(), str(path))
        except run.CharacterizeError as error:
            raise DecapError(str(error)) from None
    try:
        return kit_area(name, kit_lef())
    except KitBenchError as error:
        raise DecapError(str(error)) from None


def kit_nwell(name, area_um2):
    """Area in um² and perimeter in um of a kit cell's n-well inside its outline, from the kit's GDS."""
    # gdstk comes with the test tools, and only the project's own run of the kit's cells needs it.
    import gdstk
    root = os.environ.get('PDK_ROOT')
    if not root:
        raise DecapError('PDK_ROOT is not set')
    path = Path(root) / KIT_GDS
    if not path.is_file():
        raise DecapError(f'{path} is missing')
    cells = {cell.name: cell for cell in gdstk.read_gds(str(path)).cells}
    if name not in cells:
        raise DecapError(f'{path} has no cell {name}')
    cell = cells[name]
    height = 2.72
    width = round(area_um2 / height, 4)
    wells = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == NWELL]
    outline = gdstk.rectangle((0, 0), (width, height))
    clipped = gdstk.boolean(wells, outline, 'and')
    merged = gdstk.boolean(clipped, [], 'or')
    return sum(polygon.area() for polygon in merged), sum(perimeter(polygon.points) for polygon in merged)


def perimeter(points):
    return sum(math.dist(a, b) for a, b in zip(points, list(points[1:]) + [points[0]]))


def nwell_of(name):
    if name.startswith('sable_'):
        try:
            found = drawn_leaf(name)
        except DrawnError as error:
            raise DecapError(str(error)) from None
        return found.nwell_area, found.nwell_perimeter
    return kit_nwell(name, outline_area(name))


def write_deck(folder, name, netlist, header, vdd, nwell):
    """deck.sp in the folder: a copy of the cell for its leakage and one for its capacitance."""
    if not TEMPLATE.is_file():
        raise DecapError(f'{TEMPLATE} is missing')
    try:
        order = deck.ports(netlist, name)
    except CellError as error:
        raise DecapError(str(error)) from None
    if sorted(order) != sorted(SUPPLIES):
        raise DecapError(f'{netlist}: ports {order} of {name} are not the four supplies')
    leak = {'VGND': 'lg', 'VNB': 'lb', 'VPB': 'lp', 'VPWR': 'lw'}
    cap = {'VGND': '0', 'VNB': '0', 'VPB': 'cs', 'VPWR': 'cs'}
    low, high = vdd - STEP_V / 2, vdd + STEP_V / 2
    area, edge = nwell
    circuit = [f'xleak {" ".join(leak[port] for port in order)} {name}',
               f'dnw lb lp {leakage_bench.DIODE} area={area:.6g} pj={edge:.6g}',
               f'xcap {" ".join(cap[port] for port in order)} {name}',
               f'vcs cs 0 dc {vdd} ac 1 pwl(0 {low:.6g} {STEP_AT_S:g} {low:.6g} {STEP_AT_S + RAMP_S:g} {high:.6g})']
    control = ['set wr_singlescale', 'set wr_vecnames', 'op',
               'let leakage = v(lw) * (i(vlg) + i(vlb))', 'echo "decap leakage $&leakage"',
               f'ac lin 1 {AC_HZ:g} {AC_HZ:g}', 'let susceptance = imag(-i(vcs))', 'echo "decap ac $&susceptance"',
               f'tran {TIME_STEP_S:g} {STOP_S:g} 0 {TIME_STEP_S:g}', 'wrdata step.txt v(cs) i(vcs)']
    text = TEMPLATE.read_text()
    for key, value in (('{TITLE}', f'* {name} capacitance and leakage'), ('{HEADER}', '\n'.join(header)),
                       ('{NETLIST}', f'.include {Path(netlist).resolve()}'), ('{CIRCUIT}', '\n'.join(circuit)),
                       ('{GMIN}', f'{leakage_bench.GMIN:g}'), ('{CONTROL}', '\n'.join(control))):
        if key not in text:
            raise DecapError(f'{TEMPLATE} has no {key}')
        text = text.replace(key, value)
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / 'deck.sp').write_text(text)


def log_value(log, kind):
    """The number of the one 'decap KIND VALUE' line of the log."""
    found = []
    for line in log.splitlines():
        words = line.split()
        if words[:2] == ['decap', kind]:
            if len(words) != 3:
                raise DecapError(f'garbled line {line.strip()!r}')
            try:
                found.append(measure.numbers(words[2], 1, f'the {kind} line')[0])
            except measure.MeasureError as error:
                raise DecapError(str(error)) from None
    if len(found) != 1:
        raise DecapError(f'the log holds {len(found)} {kind} lines, not one')
    return found[0]


def step_capacitance(data, vdd):
    """Capacitance in F from the step: the charge that the supply gives after the step over its size."""
    clock, current = data['time'], [-value for value in data['i(vcs)']]
    if clock[-1] < STOP_S * (1 - 1e-3):
        raise DecapError(f'the step\'s waveform ends at {clock[-1]:.4g} s, not at {STOP_S:.4g} s')
    try:
        charge = measure.integral(clock, current, STEP_AT_S, clock[-1])
    except measure.MeasureError as error:
        raise DecapError(str(error)) from None
    peak = max(abs(value) for value in current)
    if abs(current[-1]) > SETTLED_SHARE * peak:
        raise DecapError(f'the supply current has not settled by {clock[-1]:.4g} s')
    swing = data['v(cs)'][-1] - data['v(cs)'][0]
    if abs(swing - STEP_V) > 1e-3 * STEP_V:
        raise DecapError(f'the supply stepped by {swing:.4g} V, not by {STEP_V:g} V')
    if charge <= 0:
        raise DecapError(f'the supply gave {charge:.4g} C on a rising step: the charge has the wrong sign')
    return charge / swing


def ac_capacitance(susceptance):
    capacitance = susceptance / (2 * math.pi * AC_HZ)
    if capacitance <= 0:
        raise DecapError(f'the AC run reads {capacitance:.4g} F, not a positive capacitance')
    return capacitance


def relative(figure, reference):
    if reference <= 0:
        raise DecapError(f'the reference {reference:.4g} is not positive')
    return figure / reference - 1


def measure_cell(name, netlist, header, folder, vdd, ngspice=run.ngspice):
    """The cell's capacitance from the step and from the AC run, and its leakage, whole and per um²."""
    folder = Path(folder)
    area = outline_area(name)
    write_deck(folder, name, netlist, header, vdd, nwell_of(name))
    step = folder / 'step.txt'
    if step.exists():
        step.unlink()
    try:
        log = ngspice(folder, f'{name} capacitance and leakage')
    except run.CharacterizeError as error:
        raise DecapError(str(error)) from None
    except FileNotFoundError:
        raise DecapError('ngspice is not on the path') from None
    try:
        data = measure.read_data(step, ['v(cs)', 'i(vcs)'])
    except measure.MeasureError as error:
        raise DecapError(str(error)) from None
    transient = step_capacitance(data, vdd)
    ac = ac_capacitance(log_value(log, 'ac'))
    leakage = log_value(log, 'leakage')
    return {'area_um2': area, 'capacitance_ff': transient * 1e15, 'capacitance_ac_ff': ac * 1e15,
            'ac_error': relative(transient, ac), 'capacitance_ff_per_um2': transient * 1e15 / area,
            'leakage_pw': leakage * 1e12, 'leakage_pw_per_um2': leakage * 1e12 / area}


def main(argv=None):
    parser = argparse.ArgumentParser(prog='python3 -m sable.decap_bench',
                                     description='A decap\'s capacitance from a small supply step about VDD and from an '
                                                 'AC run, and its leakage, each per um² of outline.')
    parser.add_argument('cells', nargs='*', help='the decaps; with none, the sign-off\'s cell alone')
    parser.add_argument('--out', help='own run: a folder for sable_decap_x4 and the kit\'s decaps at every corner')
    parser.add_argument('--extracted', default='build/extracted')
    args = parser.parse_args(argv)
    try:
        if args.out is None:
            environment = spice.bench_environment()
            if len(args.cells) != 1:
                raise DecapError('name the one decap that the sign-off\'s bench holds')
            vdd = environment['VDD']
            started = time.time()
            result = measure_cell(args.cells[0], environment['NETLIST'], [f'.include {environment["HEADER"]}'],
                                  environment['DIR'], vdd)
            print(f'decap: {args.cells[0]} at {environment["CORNER"]} in {time.time() - started:.0f} s')
            for key, value in result.items():
                print(f'{key} = {value:.6g}')
            return 0
        names = args.cells or ['sable_decap_x4', *KIT_DECAPS]
        report = {}
        for corner in run.corners():
            for name in names:
                folder = Path(args.out) / corner['name'] / name
                folder.mkdir(parents=True, exist_ok=True)
                header = spice.header(folder, corner) + [f'.include {path}' for path in leakage_includes()]
                result = measure_cell(name, Path(args.extracted) / f'{name}.spice', header, folder, corner['vdd'])
                report.setdefault(corner['name'], {})[name] = result
                print(f'decap: {name} at {corner["name"]}: ' +
                      ', '.join(f'{key} {value:.4g}' for key, value in result.items()), flush=True)
        (Path(args.out) / 'decap.json').write_text(json.dumps(report, indent=1) + '\n')
        print(f'decap: wrote {Path(args.out) / "decap.json"}')
    except (DecapError, spice.SpiceError, run.CharacterizeError) as error:
        print(f'decap: {error}', file=sys.stderr)
        return 1
    return 0


def leakage_includes():
    try:
        return includes()
    except RunError as error:
        raise DecapError(str(error)) from None


if __name__ == '__main__':
    sys.exit(main())
