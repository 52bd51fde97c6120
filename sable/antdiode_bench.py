# Antenna diode bench

import argparse
import json
import os
import sys
import time
from pathlib import Path

from sable import spice
from sable.characterize import deck, measure, run
from sable.characterize.cells import CellError
from sable.leakage import estimate
from sable.leakage.drawn import DrawnError, drawn as drawn_leaf

PROJECT_ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = PROJECT_ROOT / 'benches' / 'antdiode' / 'deck.sp'
LEAF = 'sable_antdiode'
DEVICE = 'sky130_fd_pr__diode_pw2nd_05v5'
SUPPLIES = ('VGND', 'VNB', 'VPB', 'VPWR')
# The bench's gmin in S; ngspice's own of 1e-12 S would add 1.8 pA across the reversed junction.
GMIN = 1e-19
# DIODE below VNB for the forward figures, and above it for the reverse one, in V
POINTS = {'forward_060': -0.6, 'forward_070': -0.7, 'reverse_180': 1.8}
# Each figure must lie within this share of its estimate.
BAND = 0.10


class DiodeError(Exception):
    pass


# the diode's model card

def card(path, device=DEVICE):
    try:
        return estimate.subcircuit_diode_card(path, device)
    except estimate.EstimateError as error:
        raise DiodeError(str(error)) from None


def kit_card():
    try:
        return estimate.kit_diode_card(DEVICE)
    except estimate.EstimateError as error:
        raise DiodeError(str(error)) from None


def forward_current(parameters, area, perimeter, volts, temp_c):
    """Current in A through the diode with volts across it and its series resistance, solved by bisection.

    The series resistance is the card's rs over the area in um2, as the card's area scaling reads.
    """
    resistance = parameters['rs'] / area if area > 0 else 0.0

    def junction(v):
        return estimate.diode_current(parameters, area, perimeter, v, temp_c)
    if volts <= 0 or resistance == 0:
        return junction(volts)
    low, high = 0.0, junction(volts)
    for _ in range(200):
        middle = (low + high) / 2
        if junction(volts - middle * resistance) > middle:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def estimates(parameters, area, perimeter, temp_c):
    """The estimate in A of each figure: the forward currents and the reverse one, each as a magnitude."""
    return {name: abs(forward_current(parameters, area, perimeter, -bias, temp_c)) for name, bias in POINTS.items()}


# the bench's deck and figures

def write_deck(folder, netlist, header):
    if not TEMPLATE.is_file():
        raise DiodeError(f'{TEMPLATE} is missing')
    try:
        order = deck.ports(netlist, LEAF)
    except CellError as error:
        raise DiodeError(str(error)) from None
    if sorted(order) != sorted(SUPPLIES + ('DIODE',)):
        raise DiodeError(f'{netlist}: ports {order} of {LEAF} are not DIODE and the four supplies')
    nets = {'DIODE': 'diode', 'VGND': 'vgnd', 'VNB': 'vnb', 'VPB': 'vpb', 'VPWR': 'vpwr'}
    control = []
    for name, bias in POINTS.items():
        control += [f'alter vdiode dc = {bias}', 'op', f'echo "antdiode {name} $&i(vdiode)"']
    text = TEMPLATE.read_text()
    for key, value in (('{HEADER}', '\n'.join(header)), ('{NETLIST}', f'.include {Path(netlist).resolve()}'),
                       ('{GMIN}', f'{GMIN:g}'), ('{CIRCUIT}', f'xdut {" ".join(nets[port] for port in order)} {LEAF}'),
                       ('{CONTROL}', '\n'.join(control))):
        if key not in text:
            raise DiodeError(f'{TEMPLATE} has no {key}')
        text = text.replace(key, value)
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / 'deck.sp').write_text(text)


def read_log(log):
    """Each figure's current in A as a magnitude, from the 'antdiode NAME CURRENT' lines in any order.

    The DIODE source takes the forward current in at its positive end and gives the reverse
    current out, so a forward figure that the source gives out means that the anode is not on VNB.
    """
    found = {}
    for line in log.splitlines():
        words = line.split()
        if words[:1] != ['antdiode']:
            continue
        if len(words) != 3 or words[1] not in POINTS or words[1] in found:
            raise DiodeError(f'garbled or repeated line {line.strip()!r}')
        try:
            found[words[1]] = measure.numbers(words[2], 1, f'the {words[1]} line')[0]
        except measure.MeasureError as error:
            raise DiodeError(str(error)) from None
    missing = [name for name in POINTS if name not in found]
    if missing:
        raise DiodeError(f'the log has no {missing[0]} line')
    for name, current in found.items():
        forward = name.startswith('forward')
        if (current <= 0) if forward else (current >= 0):
            raise DiodeError(f'{name}: the DIODE source {"gives out" if forward else "takes in"} {abs(current):.4g} A, '
                             f'so the diode does not conduct from VNB to DIODE')
    return {name: abs(current) for name, current in found.items()}


def errors(figures, found):
    result = {}
    for name in POINTS:
        if found[name] <= 0:
            raise DiodeError(f'the estimate of {name} is not positive')
        result[name] = figures[name] / found[name] - 1
    return result


def measure_leaf(netlist, header, folder, temp_c, ngspice=run.ngspice):
    """The bench's figures in A, their estimates and their errors."""
    folder = Path(folder)
    write_deck(folder, netlist, header)
    try:
        log = ngspice(folder, f'{LEAF} forward and reverse')
    except run.CharacterizeError as error:
        raise DiodeError(str(error)) from None
    except FileNotFoundError:
        raise DiodeError('ngspice is not on the path') from None
    figures = read_log(log)
    try:
        junction = drawn_leaf(LEAF).junctions[('n', 'DIODE')]
    except (DrawnError, KeyError):
        raise DiodeError(f'{LEAF} has no drawn diode on DIODE') from None
    found = estimates(kit_card(), junction.area, junction.field, temp_c)
    return {'figures': figures, 'estimates': found, 'errors': errors(figures, found),
            'area_um2': junction.area, 'perimeter_um': junction.field}


def main(argv=None):
    parser = argparse.ArgumentParser(prog='python3 -m sable.antdiode_bench',
                                     description='sable_antdiode\'s forward current with DIODE 0.6 and 0.7 V below VNB and '
                                                 'its reverse current 1.8 V above, against the model card\'s estimate.')
    parser.add_argument('--out', help='own run: a folder for every corner, on build/extracted')
    parser.add_argument('--extracted', default='build/extracted')
    args = parser.parse_args(argv)
    try:
        if args.out is None:
            environment = spice.bench_environment()
            temp = os.environ.get('SIGNOFF_TEMP')
            try:
                temp_c = float(temp)
            except (TypeError, ValueError):
                raise DiodeError(f'SIGNOFF_TEMP {temp!r} is not a number') from None
            started = time.time()
            result = measure_leaf(environment['NETLIST'], [f'.include {environment["HEADER"]}'], environment['DIR'],
                                  temp_c)
            print(f'antdiode: {LEAF} at {environment["CORNER"]} in {time.time() - started:.0f} s')
            for name in POINTS:
                print(f'{name}_a = {result["figures"][name]:.6g}')
                print(f'estimate_{name}_a = {result["estimates"][name]:.6g}')
                print(f'error_{name} = {result["errors"][name]:.6g}')
            return 0
        report = {}
        for corner in run.corners():
            folder = Path(args.out) / corner['name']
            folder.mkdir(parents=True, exist_ok=True)
            header = spice.header(folder, corner)
            report[corner['name']] = measure_leaf(Path(args.extracted) / f'{LEAF}.spice', header, folder,
                                                  corner['temp'])
            print(f'antdiode: {corner["name"]}: ' + ', '.join(
                f'{name} {report[corner["name"]]["figures"][name]:.4g} A against {value:.4g} A'
                for name, value in report[corner['name']]['estimates'].items()), flush=True)
        (Path(args.out) / 'antdiode.json').write_text(json.dumps(report, indent=1) + '\n')
    except (DiodeError, spice.SpiceError, run.CharacterizeError) as error:
        print(f'antdiode: {error}', file=sys.stderr)
        return 1
    return 0


if __name__ == '__main__':
    sys.exit(main())
