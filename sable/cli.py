# sable command

import argparse
import importlib
import sys
from pathlib import Path

from sable import gds, lef, mag, rules as rule_file

LEAVES = ['sable_tap', 'sable_inv_x2', 'sable_tiehi', 'sable_tielo', 'sable_decap_x4']


def build_leaf(name, rules, template, build, lef_dir):
    module = importlib.import_module(f'sable.leaves.{name}')
    cell = module.draw(rules, template)
    (build / 'gds').mkdir(parents=True, exist_ok=True)
    (build / 'mag').mkdir(parents=True, exist_ok=True)
    gds.write(cell, build / 'gds' / f'{name}.gds')
    mag.write(cell, build / 'mag' / f'{name}.mag')
    if lef_dir is not None:
        lef_dir.mkdir(parents=True, exist_ok=True)
        lef.write(cell, lef_dir / f'{name}.lef', generator='sable build')
    return cell


def main(argv=None):
    parser = argparse.ArgumentParser(prog='sable')
    commands = parser.add_subparsers(dest='command', required=True)
    build = commands.add_parser('build', help='draw the leaves and write GDS, .mag and LEF')
    build.add_argument('cells', nargs='*', default=LEAVES)
    build.add_argument('--rules', default=None)
    build.add_argument('--height', type=int, default=None, help='slice height in pitches')
    build.add_argument('--out', default='build')
    build.add_argument('--lef', default='lef')
    args = parser.parse_args(argv)

    rules = rule_file.load(args.rules)
    height = args.height or rules.default_height_pitches
    template = rules.template(height)
    for name in args.cells:
        if name not in LEAVES:
            print(f'sable: unknown cell {name}', file=sys.stderr)
            return 2
        cell = build_leaf(name, rules, template, Path(args.out), Path(args.lef))
        print(f'built {name}: {cell.width / 1000:.2f} x {cell.height / 1000:.2f} um')
    return 0


if __name__ == '__main__':
    sys.exit(main())
