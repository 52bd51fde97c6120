# Spare macro DC bench

import argparse
import re
import sys
import time
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from sable import macro as macro_file, rules as rule_file, spice
from sable.characterize import run as characterize_run
from sable.characterize.cells import CELLS, CellError, evaluate

# An output is right when it lies within this share of the supply from its rail.
RAIL_SHARE = 0.1


class BenchError(Exception):
    pass


@dataclass
class Gate:
    prefix: str
    leaf: str
    inputs: dict
    outputs: dict


def gates(macro):
    """Every leaf with a signal pin, with its leaf pins mapped to the macro's pins, in pin order."""
    found = {}
    for pin in macro.pins:
        prefix = pin.name[:-len(pin.leaf_pin) - 1]
        gate = found.setdefault(prefix, Gate(prefix, pin.leaf, {}, {}))
        side = gate.inputs if pin.direction == 'input' else gate.outputs
        side[pin.leaf_pin] = pin.name
    for gate in found.values():
        cell = CELLS.get(gate.leaf)
        if cell is None or set(gate.inputs) != set(cell.inputs) or set(gate.outputs) != set(cell.outputs):
            raise BenchError(f'{gate.prefix}: pins {sorted(gate.inputs) + sorted(gate.outputs)} '
                             f'are not those of {gate.leaf}')
    return list(found.values())


def vectors(gate_list):
    """Input levels and expected outputs of each operating point.

    Every gate runs through all its input states. The n-th gate of a leaf starts n states
    on, so two gates of a leaf in turn never share a state and a short between them shows.
    """
    count = max([2 ** len(gate.inputs) for gate in gate_list] + [1])
    seen = Counter()
    order = {}
    for gate in gate_list:
        order[gate.prefix] = seen[gate.leaf]
        seen[gate.leaf] += 1
    points = []
    for k in range(count):
        levels, expected = {}, {}
        for gate in gate_list:
            cell = CELLS[gate.leaf]
            state = (k + order[gate.prefix]) % 2 ** len(cell.inputs)
            bits = {pin: (state >> (len(cell.inputs) - 1 - n)) & 1 for n, pin in enumerate(cell.inputs)}
            for pin, bit in bits.items():
                levels[gate.inputs[pin]] = bit
            for output, function in cell.outputs.items():
                try:
                    expected[gate.outputs[output]] = evaluate(function, bits)
                except CellError as error:
                    raise BenchError(f'{gate.prefix}: {error}') from None
        points.append((levels, expected))
    return points


def ports(netlist, name):
    """Port order of the macro's subcircuit in the netlist."""
    path = Path(netlist)
    if not path.is_file():
        raise BenchError(f'netlist {path} is missing')
    # join continuation lines
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith('+') and lines:
            lines[-1] += ' ' + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == '.subckt' and words[1] == name:
            return words[2:]
    raise BenchError(f'{path} has no subcircuit {name}')


def deck(name, order, points, vdd, header, netlist):
    """One deck with an operating point for each input vector, echoing every output."""
    inputs = sorted(points[0][0]) if points else []
    outputs = sorted(points[0][1]) if points else []
    missing = sorted((set(inputs) | set(outputs) | {'VPWR', 'VGND'}) - set(order))
    if missing:
        raise BenchError(f'the netlist\'s {name} has no port {", ".join(missing)}')
    lines = [f'* {name} DC bench at each input vector',
             f'.include {header}', f'.include {netlist}',
             f'xdut {" ".join(order)} {name}',
             f'vvpwr VPWR 0 {vdd}', 'vvgnd VGND 0 0']
    lines += [f'vin_{pin} {pin} 0 0' for pin in inputs]
    lines += ['.control']
    for k, (levels, _) in enumerate(points):
        lines += [f'alter vin_{pin} {vdd * levels[pin]:g}' for pin in inputs]
        lines += ['op'] + [f'echo "spare {k} {pin} $&v({pin})"' for pin in outputs]
    lines += ['echo "sable done"', '.endc', '.end']
    return '\n'.join(lines) + '\n'


def levels_from_log(log, points):
    """Output voltage of every point from the deck's log; a missing or garbled line fails."""
    found = {}
    pattern = re.compile(r'^spare (\S+) (\S+) (\S+)$')
    for line in log.splitlines():
        match = pattern.match(line.strip())
        if not match:
            continue
        point, pin, value = match.groups()
        try:
            found[(int(point), pin.lower())] = float(value)
        except ValueError:
            raise BenchError(f'cannot read the bench line {line.strip()!r}') from None
    if 'sable done' not in log:
        raise BenchError('the deck did not run to its end')
    result = []
    for k, (_, expected) in enumerate(points):
        voltages = {}
        for pin in expected:
            if (k, pin.lower()) not in found:
                raise BenchError(f'no level of {pin} at vector {k}')
            voltages[pin] = found[(k, pin.lower())]
        result.append(voltages)
    return result


def judge(points, voltages, vdd):
    """Count of wrong outputs and the worst level, as a share of vdd toward the expected rail."""
    if not points:
        raise BenchError('no vector to judge')
    wrong, worst, checked = 0, None, 0
    for (_, expected), measured in zip(points, voltages, strict=True):
        for pin, bit in expected.items():
            share = measured[pin] / vdd if bit else 1 - measured[pin] / vdd
            wrong += share < 1 - RAIL_SHARE
            worst = share if worst is None else min(worst, share)
            checked += 1
    return {'wrong_outputs': wrong, 'worst_level': worst, 'checked_outputs': checked}


def run(description, netlist, header, folder, vdd, rules=None):
    """Draw the macro's pins, simulate every vector on the netlist and judge the outputs."""
    drawn = macro_file.draw(description, rules or rule_file.load(None))
    points = vectors(gates(drawn))
    order = ports(netlist, description.name)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / 'deck.sp').write_text(deck(description.name, order, points, vdd, header, netlist))
    try:
        log = characterize_run.ngspice(folder, f'{description.name} DC bench')
    except characterize_run.CharacterizeError as error:
        raise BenchError(str(error)) from None
    except FileNotFoundError:
        raise BenchError('ngspice is not on the path') from None
    return judge(points, levels_from_log(log, points), vdd), len(points)


def main(argv=None):
    parser = argparse.ArgumentParser(prog='python3 -m sable.spare_bench',
                                     description='Set every spare input of a macro at once and check each output at DC.')
    parser.add_argument('description', help='the macro\'s array description (macros/NAME.toml)')
    args = parser.parse_args(argv)
    try:
        try:
            environment = spice.bench_environment()
        except spice.SpiceError as error:
            raise BenchError(str(error)) from None
        vdd = environment['VDD']
        started = time.time()
        description = macro_file.load(args.description)
        figures, count = run(description, environment['NETLIST'], environment['HEADER'], environment['DIR'], vdd)
    except (BenchError, macro_file.MacroError, rule_file.RuleError, OSError) as error:
        print(f'spare_dc: {error}', file=sys.stderr)
        return 1
    print(f'spare_dc: {count} vectors, {figures["checked_outputs"]} outputs checked at {vdd} V '
          f'in {time.time() - started:.0f} s')
    for name, value in figures.items():
        print(f'{name} = {value:.6g}')
    return 0


if __name__ == '__main__':
    sys.exit(main())
