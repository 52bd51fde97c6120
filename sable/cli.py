# sable command

import argparse
import importlib
import sys
from pathlib import Path

from sable import gds, instance, lef, mag, macro as macro_file, rules as rule_file
from sable.characterize.rest import TYPICAL, RestError
from sable.geometry import check_cuts
from sable.leaves import LEAVES
from sable.strategy import StrategyError

PACKAGE_PARENT = Path(__file__).resolve().parent.parent
MACROS = PACKAGE_PARENT / 'macros'


class BuildError(Exception):
    """A leaf that cannot be built, named by the file at fault."""


def generator_file(module):
    """A leaf's generator as sable/leaves/NAME.py, wherever the package is installed."""
    return Path(module.__file__).resolve().relative_to(PACKAGE_PARENT).as_posix()


def build_leaf(name, rules, template, build, lef_dir):
    module = importlib.import_module(f'sable.leaves.{name}')
    source = generator_file(module)

    # draw the leaf
    try:
        cell = module.draw(rules, template)
    except (ValueError, rule_file.RuleError, StrategyError) as error:
        raise BuildError(f'{source}: cannot draw {name} at {template.height_pitches} pitches: {error}') from None

    # write its views
    try:
        write_views(cell, name, build, lef_dir)
    except ValueError as error:
        raise BuildError(f'{source}: {error}') from None
    except OSError as error:
        raise BuildError(f'{error.filename}: {error.strerror}') from None
    return cell


def write_views(cell, name, build, lef_dir):
    (build / 'gds').mkdir(parents=True, exist_ok=True)
    (build / 'mag').mkdir(parents=True, exist_ok=True)
    gds.write(cell, build / 'gds' / f'{name}.gds')
    mag.write(cell, build / 'mag' / f'{name}.mag')
    if lef_dir is not None:
        lef_dir.mkdir(parents=True, exist_ok=True)
        lef.write(cell, lef_dir / f'{name}.lef', generator='sable build')


def row_length(text):
    if not text.isdigit() or int(text) < 1:
        raise argparse.ArgumentTypeError(f'a row must be a whole number of columns of at least 1, not {text!r}')
    return int(text)


def macro_description(name):
    """A macro's array description: a .toml path, or the name of one in macros/."""
    if name.endswith('.toml'):
        return Path(name)
    path = MACROS / f'{name}.toml'
    return path if path.is_file() else None


def build_macro(path, rules, build, liberty=TYPICAL):
    """Generate one macro and its default instance into build/macro, ending on one line where it cannot be built."""
    try:
        description = macro_file.load(path)
        result = macro_file.draw(description, rules)
        macro_file.write(result, description, build / 'macro')
        if instance.has_ties(result):
            instance.write(result, liberty, build / 'macro')
    except (macro_file.MacroError, RestError) as error:
        raise BuildError(str(error)) from None
    except (ValueError, rule_file.RuleError, StrategyError) as error:
        raise BuildError(f'{path}: {error}') from None
    except OSError as error:
        raise BuildError(f'{error.filename}: {error.strerror}') from None
    return description, result


def build_command(args):
    rules = rule_file.load(args.rules)
    height = args.height or rules.default_height_pitches
    template = rules.template(height)
    names = args.cells or LEAVES + sorted(path.stem for path in MACROS.glob('*.toml'))
    lef_dir = Path(args.lef) if args.lef else Path(args.out) / 'lef'
    for name in names:
        if name in LEAVES:
            cell = build_leaf(name, rules, template, Path(args.out), lef_dir)
            print(f'built {name}: {cell.width / 1000:.2f} x {cell.height / 1000:.2f} um, '
                  f'{check_cuts(cell)} cuts checked')
            continue
        path = macro_description(name)
        if path is None:
            print(f'sable: unknown cell {name}', file=sys.stderr)
            return 2
        description, result = build_macro(path, rules, Path(args.out), Path(args.liberty))
        cell = result.cell
        columns = (cell.width - 2 * macro_file.MARGIN_X) // rules.column_nm
        print(f'built {description.name}: {cell.width / 1000:.2f} x {cell.height / 1000:.2f} um, '
              f'{len(result.rows)} rows of {columns} columns, {len(result.pins)} signal pins')
    return 0


def instance_command(args):
    path = macro_description(args.macro)
    if path is None:
        raise BuildError(f'unknown macro {args.macro}')
    try:
        description = macro_file.load(path)
        result = macro_file.draw(description, rule_file.load(args.rules))
        written = instance.write(result, args.liberty, args.out, args.driven, args.module, 'sable instance')
    except (macro_file.MacroError, RestError) as error:
        raise BuildError(str(error)) from None
    except OSError as error:
        raise BuildError(f'{error.filename}: {error.strerror}') from None
    print(f'wrote {written}: {len(args.driven)} spare inputs driven, the others tied')
    return 0


def tap_spacing_command(args):
    rules = rule_file.load(args.rules)
    um = rule_file.format_um
    grow = rule_file.latchup_grow_nm(rules.latchup_nm, rules.tap_contact_nm)
    print(f'rule file {rules.path}')
    print(f'LU.2 and LU.3 grow each tap contact by {grow / 1000} um '
          f'({um(rules.latchup_nm)} um from the centre of a {um(rules.tap_contact_nm)} um cut)')

    # print each contact and the diffusion it must reach
    print('height  tap    rule  contact x (um)  contact y (um)  diffusion y (um)  farthest y (um)  '
          'mirrored row (um)  columns')
    for height in rules.heights_pitches:
        for contact in rule_file.tap_contacts(rules.template(height), rules.column_nm, rules.tap_contact_nm):
            columns = rule_file.contact_spacing_columns(contact, grow, rules.column_nm)
            print(f'{height:<7} {contact.name:<6} {contact.rule:<5} '
                  f'{um(contact.x1) + " to " + um(contact.x2):<15} '
                  f'{um(contact.y1) + " to " + um(contact.y2):<15} '
                  f'{um(contact.diffusion_bottom) + " to " + um(contact.diffusion_top):<17} '
                  f'{um(contact.farthest_y_nm()):<16} {um(contact.farthest_y_nm(mirrored=True)):<18} {columns}')

    # print the spacing and the taps of some rows
    spacing = rules.tap_spacing_columns
    print(f'tap spacing {spacing} columns ({um(rules.tap_spacing_nm)} um)')
    print(f'first and last tap centres within {rules.tap_spacing_nm / 2000:g} um of the row ends '
          f'(first tap in columns 0 to {(spacing - 1) // 2})')
    for row in args.row or [spacing - 1, spacing, spacing + 1, 2 * spacing, 2 * spacing + 1]:
        taps = rule_file.tap_columns(row, spacing)
        print(f'row of {row} columns: taps in columns {", ".join(str(tap) for tap in taps)}')
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog='sable')
    commands = parser.add_subparsers(dest='command', required=True)
    build = commands.add_parser('build', help='draw the leaves and macros and write GDS, .mag, LEF and the macros\' CDL')
    build.add_argument('cells', nargs='*', help='leaves and macros (a name in macros/ or a .toml path)')
    build.add_argument('--rules', default=None)
    build.add_argument('--height', type=int, default=None, help='slice height in pitches')
    build.add_argument('--out', default='build')
    build.add_argument('--lef', default=None, help='folder for the leaves\' LEF (default: OUT/lef); '
                       '`make views` copies the rebuilt ones over the committed lef/')
    build.add_argument('--liberty', default=str(TYPICAL), help='leaf Liberty whose leakage sets the default ties')
    inst = commands.add_parser('instance', help='write a macro\'s instance with its ties, some inputs driven from ports')
    inst.add_argument('macro', help='a name in macros/ or a .toml path')
    inst.add_argument('--module', required=True, help='name of the module to write')
    inst.add_argument('--driven', action='append', default=[], help='a spare input that becomes a port')
    inst.add_argument('--out', required=True, help='folder for MODULE.v')
    inst.add_argument('--rules', default=None)
    inst.add_argument('--liberty', default=str(TYPICAL), help='leaf Liberty whose leakage sets the ties')
    spacing = commands.add_parser('tap-spacing', help='derive the tap spacing and place the taps of some rows')
    spacing.add_argument('--rules', default=None)
    spacing.add_argument('--row', type=row_length, action='append', help='row length in columns, taps included')
    args = parser.parse_args(argv)

    try:
        if args.command == 'tap-spacing':
            return tap_spacing_command(args)
        if args.command == 'instance':
            return instance_command(args)
        return build_command(args)
    except (rule_file.RuleError, BuildError) as error:
        # Keep the report on one line, whatever the message holds.
        print(f'sable: {" ".join(str(error).split())}', file=sys.stderr)
        return 2


if __name__ == '__main__':
    sys.exit(main())
