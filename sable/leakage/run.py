# Leakage bench runs: the sign-off's post step, the project's own runs and the sensitivity run

import argparse
import json
import os
import re
import sys
import time
import tomllib
from pathlib import Path

from sable import spice
from sable.characterize import run as characterize_run
from sable.leakage import bench, estimate
from sable.leakage.drawn import DrawnError, drawn as drawn_leaf
from sable.leaves import LEAVES

DECK = Path(__file__).resolve().parent.parent.parent / 'benches' / 'leakage.sp'
# ngspice's abstol where the [spice] options set none
DEFAULT_ABSTOL = 1e-12


class RunError(ValueError):
    pass


def includes(config=spice.CONFIG):
    """The [spice] include list, with $PDK_ROOT and the project's root resolved."""
    path = Path(config)
    try:
        table = tomllib.loads(path.read_text())
    except (FileNotFoundError, tomllib.TOMLDecodeError) as error:
        raise RunError(f'{path} cannot be read: {error}') from None
    found = []
    for entry in table.get('spice', {}).get('include', []):
        if '$PDK_ROOT' in entry:
            root = os.environ.get('PDK_ROOT')
            if not root:
                raise RunError('PDK_ROOT is not set')
            entry = entry.replace('$PDK_ROOT', root)
        entry = Path(entry) if Path(entry).is_absolute() else path.parent.parent / entry
        if not entry.is_file():
            raise RunError(f'{entry}, in the [spice] include list, is missing')
        found.append(entry.resolve())
    return found


def diode_model(config=spice.CONFIG):
    """The n-well diode's model card, which must come through the [spice] include list."""
    cards = [path for path in includes(config) if bench.DIODE in path.name]
    if len(cards) != 1:
        raise RunError(f'the [spice] include list names {len(cards)} files of {bench.DIODE}, not one')
    return estimate.diode_card(cards[0], bench.DIODE)


def abstol(config=spice.CONFIG):
    match = re.search(r'\babstol\s*=\s*([0-9.eE+-]+)', spice.options(config))
    return float(match.group(1)) if match else DEFAULT_ABSTOL


def ngspice(folder, deck_name, where, done):
    try:
        return spice.run_deck(folder, deck_name, where, done)
    except spice.SpiceError as error:
        raise RunError(str(error)) from None


def estimates(chosen, corner, folder, gmin, config=spice.CONFIG):
    """The estimate of every point in pW, from single-device sweeps in the folder."""
    folder = Path(folder)
    card = diode_model(config)
    names = list(dict.fromkeys(point.leaf for point in chosen))
    leaves = {name: estimate.leaf_of(name, bench.cdl_path(name), drawn_leaf(name)) for name in names}
    keys = estimate.sweep_keys(leaves.values())
    spice.prepare(folder, corner['process'], config=config)
    options = re.sub(r'\bgmin\s*=\s*\S+', f'gmin={gmin:g}', spice.options(config))
    (folder / 'sweeps.sp').write_text(estimate.sweep_deck(keys, corner['vdd'], corner['temp'], options))
    ngspice(folder, 'sweeps.sp', f'the estimate\'s sweeps at {corner["name"]}', 'sable done')
    tables = estimate.read_sweeps(folder / 'sweeps.txt', keys, corner['vdd'])
    found = {}
    for point in chosen:
        watts, _ = estimate.figure(leaves[point.leaf], point.state, corner['vdd'], corner['temp'], tables, card)
        found[point.tag] = watts * 1e12
    return found


def own_deck(folder, corner, netlists, gmin=None, tolerance=None, config=spice.CONFIG, deck=DECK):
    """The bench's deck with the project's own header: the corner's models, the [spice] options
    and include list, and the extracted netlists; gmin and abstol may be replaced."""
    folder = Path(folder)
    if not Path(deck).is_file():
        raise RunError(f'{deck} is missing')
    body = Path(deck).read_text().splitlines()
    option = f'.option gmin={bench.GMIN:g}'
    if option not in body:
        raise RunError(f'{deck} sets no {option}')
    if gmin is not None:
        body = [f'.option gmin={gmin:g} abstol={tolerance:g}' if line == option else line for line in body]
    lines = [f'* leakage bench at {corner["name"]}'] + spice.header(folder, corner, config)
    lines += [f'.include {path}' for path in includes(config)]
    for path in netlists:
        if not Path(path).is_file():
            raise RunError(f'{path} is missing: run signoff extract first')
        lines.append(f'.include {Path(path).resolve()}')
    (folder / 'deck.sp').write_text('\n'.join(lines + body[1:]) + '\n')
    return folder / 'deck.sp'


def bench_figures(folder, corner, netlists, chosen, gmin=None, tolerance=None, config=spice.CONFIG):
    own_deck(folder, corner, netlists, gmin, tolerance, config)
    log = ngspice(folder, 'deck.sp', f'the leakage bench at {corner["name"]}', 'leakage done')
    return bench.read_log(log, chosen)


def corner_run(corner, folder, extracted, config=spice.CONFIG):
    """The bench, its estimate and its sensitivity run at one corner, as a dict for the report."""
    folder = Path(folder)
    chosen = bench.points()
    netlists = [Path(extracted) / f'{leaf}.spice' for leaf in LEAVES]
    started = time.time()
    figures = bench_figures(folder / 'bench', corner, netlists, chosen, config=config)
    timed = {'bench_s': time.time() - started}
    started = time.time()
    found = estimates(chosen, corner, folder / 'estimate', bench.GMIN, config)
    timed['estimate_s'] = time.time() - started
    started = time.time()
    smaller = bench_figures(folder / 'sensitivity', corner, netlists, chosen, bench.GMIN / 10, abstol(config) / 10,
                            config)
    timed['sensitivity_s'] = time.time() - started
    judged = bench.judge(chosen, figures, found, corner['vdd'])
    move, moved = bench.moves(figures, smaller)
    return {'corner': corner['name'], 'vdd': corner['vdd'], 'gmin': bench.GMIN, 'abstol': abstol(config),
            'points': {point.tag: {'leaf': point.leaf, 'state': point.state, **figures[point.tag],
                                   'estimate': found[point.tag], 'sensitivity': smaller[point.tag]['leak']}
                       for point in chosen},
            'judged': judged, 'sensitivity': {'largest_move': move, 'point': moved,
                                              'gmin': bench.GMIN / 10, 'abstol': abstol(config) / 10},
            'seconds': timed}


def report_lines(result):
    """The report of one corner: every point with its estimate, then the judged figures."""
    lines = [f'leakage bench at {result["corner"]} (gmin {result["gmin"]:g} S, abstol {result["abstol"]:g} A)',
             f'{"point":<18} {"figure pW":>11} {"estimate pW":>11} {"error":>8} {"ties pW":>10} {"imbalance A":>12} '
             f'{"sensitivity":>11}']
    for tag, point in result['points'].items():
        error = (point['leak'] - point['estimate']) / point['estimate']
        move = (point['sensitivity'] - point['leak']) / point['leak']
        ties = f'{point["ties"]:10.4g}' if 'ties' in point else f'{"-":>10}'
        lines.append(f'{tag:<18} {point["leak"]:11.5g} {point["estimate"]:11.5g} {error:8.2%} {ties} '
                     f'{point["imbalance"]:12.3g} {move:11.3%}')
    for name, value in result['judged'].items():
        lines.append(f'{name} = {value:.6g}')
    sensitivity = result['sensitivity']
    lines.append(f'sensitivity at gmin {sensitivity["gmin"]:g} S and abstol {sensitivity["abstol"]:g} A: largest move '
                 f'{sensitivity["largest_move"]:.4%} at {sensitivity["point"]}')
    return lines


def post(environment=os.environ, config=spice.CONFIG):
    """The sign-off's post step: read the deck's log and print the estimate and the judged figures."""
    names = ('DIR', 'CORNER', 'PROCESS', 'VDD', 'TEMP')
    missing = [name for name in names if not environment.get(f'SIGNOFF_{name}')]
    if missing:
        raise RunError(f'SIGNOFF_{missing[0]} is not set; the sign-off runs this step after the leakage deck')
    folder = Path(environment['SIGNOFF_DIR'])
    try:
        corner = {'name': environment['SIGNOFF_CORNER'], 'process': environment['SIGNOFF_PROCESS'],
                  'vdd': float(environment['SIGNOFF_VDD']), 'temp': float(environment['SIGNOFF_TEMP'])}
    except ValueError:
        raise RunError('SIGNOFF_VDD or SIGNOFF_TEMP is not a number') from None
    log = folder / 'run.log'
    if not log.is_file():
        raise RunError(f'{log} is missing: the deck did not run')
    chosen = bench.points()
    figures = bench.read_log(log.read_text(), chosen)
    found = estimates(chosen, corner, folder / 'estimate', bench.GMIN, config)
    lines = [f'estimate_{tag} = {value:.6g}' for tag, value in found.items()]
    lines += [f'{name} = {value:.6g}' for name, value in bench.judge(chosen, figures, found, corner['vdd']).items()]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog='python3 -m sable.leakage',
                                     description='The leakage bench: its deck, the sign-off\'s post step, '
                                                 'and the project\'s own runs with the sensitivity run.')
    commands = parser.add_subparsers(dest='command', required=True)
    write = commands.add_parser('deck', help='write the bench\'s deck')
    write.add_argument('--out', default=str(DECK))
    commands.add_parser('post', help='after the deck\'s run in the sign-off: print the estimate and judged figures')
    own = commands.add_parser('run', help='run the bench, its estimate and the sensitivity run at every corner')
    own.add_argument('--out', default='build/leakage')
    own.add_argument('--extracted', default='build/extracted')
    own.add_argument('--config', default=str(spice.CONFIG))
    args = parser.parse_args(argv)
    try:
        if args.command == 'deck':
            Path(args.out).write_text(bench.deck())
            print(f'leakage: wrote {args.out}')
        elif args.command == 'post':
            print('\n'.join(post()))
        else:
            out = Path(args.out)
            out.mkdir(parents=True, exist_ok=True)
            failed = []
            for corner in characterize_run.corners(args.config):
                result = corner_run(corner, out / corner['name'], args.extracted, args.config)
                (out / f'{corner["name"]}.json').write_text(json.dumps(result, indent=1) + '\n')
                lines = report_lines(result)
                (out / f'{corner["name"]}.txt').write_text('\n'.join(lines) + '\n')
                print('\n'.join(lines))
                seconds = result['seconds']
                print(f'leakage: {corner["name"]} bench {seconds["bench_s"]:.0f} s, estimate '
                      f'{seconds["estimate_s"]:.0f} s, sensitivity {seconds["sensitivity_s"]:.0f} s')
                if result['sensitivity']['largest_move'] > bench.SENSITIVITY_SHARE:
                    failed.append(f'{corner["name"]}: {result["sensitivity"]["point"]} moves by '
                                  f'{result["sensitivity"]["largest_move"]:.2%} in the sensitivity run')
            if failed:
                raise RunError('; '.join(failed))
    except (RunError, bench.BenchError, estimate.EstimateError, DrawnError, spice.SpiceError,
            characterize_run.CharacterizeError, OSError) as error:
        print(f'leakage: {error}', file=sys.stderr)
        return 1
    return 0
