# Macro Liberty and Verilog

import argparse
import json
import sys
import time
from pathlib import Path

from . import spice
from .characterize import deck, liberty, macros, measure, run, verilog
from .characterize.cells import CELLS, SLEWS, CellError, macro_cell
from .characterize.rest import RestError, default_levels
from .leakage import estimate
from .leakage.drawn import drawn as drawn_leaf, nwell
from .leakage.run import RunError, diode_model

# The characterisation arrays, each one gate type or a few in both orientations
CHARS = ('sable_char', 'sable_char_x2', 'sable_char_x4', 'sable_char_nor', 'sable_char_diode')
GENERATOR = 'sable.macro_models'
ASSEMBLED = ('sable.macro_models from the characterisation arrays\' Liberty and the leakage bench\'s figures '
             '(python3 -m sable.leakage run)')
TABLES = ('cell_rise', 'rise_transition', 'cell_fall', 'fall_transition', 'rise_power', 'fall_power')


class ModelError(Exception):
    pass


def instances(drawn):
    """Each instance of a spare gate in a drawn macro, as prefix to leaf.

    A tie has no input, so its output is its constant function with no table, and the array
    need not hold it.
    """
    return {prefix: leaf for prefix, leaf in drawn.instances if leaf in CELLS and CELLS[leaf].inputs}


def library_cell(path, name):
    """The cell group of one cell in a Liberty file."""
    try:
        library = liberty.read(path)
    except liberty.LibertyError as error:
        raise ModelError(f'{path}: {error}') from None
    found = [group for group in liberty.children(library, 'cell') if group['args'] == [name]]
    if len(found) != 1:
        raise ModelError(f'{path} has no cell {name}')
    return found[0]


def number(group, key, where):
    try:
        return float(group['attributes'][key])
    except KeyError:
        raise ModelError(f'{where} has no {key}') from None
    except ValueError:
        raise ModelError(f'{where}: {key} {group["attributes"][key]!r} is no number') from None


def instance_model(cell_group, prefix, leaf, path):
    """Pin capacitances, arcs and load limits of one instance of the array, under its leaf's pin names."""
    pins = {group['args'][0]: group for group in liberty.children(cell_group, 'pin')}
    leaf_cell = CELLS[leaf]
    model = {'pins': {}, 'arcs': {}, 'max_capacitance': {}}

    def pin_group(leaf_pin):
        name = f'{prefix}_{leaf_pin}'
        if name not in pins:
            raise ModelError(f'{path}: {cell_group["args"][0]} has no pin {name} for the {leaf} at {prefix}')
        return name, pins[name]

    # input capacitances
    for leaf_pin in leaf_cell.inputs:
        name, group = pin_group(leaf_pin)
        model['pins'][leaf_pin] = {kind: number(group, key, f'{path} pin {name}') for kind, key in
                                   (('capacitance', 'capacitance'), ('rise', 'rise_capacitance'),
                                    ('fall', 'fall_capacitance'))}

    # arcs and their energy tables
    for leaf_pin in leaf_cell.outputs:
        name, group = pin_group(leaf_pin)
        timings = liberty.children(group, 'timing')
        if timings:
            model['max_capacitance'][leaf_pin] = number(group, 'max_capacitance', f'{path} pin {name}')
        for timing in timings:
            related = timing['attributes'].get('related_pin', '').strip('"')
            if not related.startswith(f'{prefix}_'):
                raise ModelError(f'{path}: pin {name} has an arc from {related!r}, outside {prefix}')
            source = related[len(prefix) + 1:]
            powers = [group for group in liberty.children(group, 'internal_power')
                      if group['attributes'].get('related_pin', '').strip('"') == related]
            if len(powers) != 1:
                raise ModelError(f'{path}: pin {name} has {len(powers)} internal_power groups from {related}')
            tables = {}
            for kind in TABLES:
                holder = powers[0] if kind.endswith('_power') else timing
                found = liberty.children(holder, kind)
                if len(found) != 1:
                    raise ModelError(f'{path}: the arc {related} to {name} has no {kind} table')
                try:
                    first, second, values = liberty.read_table(found[0])
                except liberty.LibertyError as error:
                    raise ModelError(f'{path}: the arc {related} to {name}: {error}') from None
                if first != list(SLEWS) or second != list(leaf_cell.loads):
                    raise ModelError(f'{path}: the {kind} table of {related} to {name} has other indices '
                                     f'than the {leaf}\'s slews and loads')
                tables[kind] = values
            sense = timing['attributes'].get('timing_sense', '')
            model['arcs'][(source, leaf_pin)] = {'sense': sense, 'tables': tables}
    return model


def char_models(path, drawn):
    """The model of each leaf of the array in each orientation, keyed by (leaf, R0 or MX)."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f'{path} is missing: characterise {drawn.cell.name} first')
    cell_group = library_cell(path, drawn.cell.name)
    models = {}
    for prefix, leaf in instances(drawn).items():
        key = (leaf, macros.orientation(prefix))
        model = instance_model(cell_group, prefix, leaf, path)
        if key in models:
            # An antenna diode has no arc, and its model is the largest capacitance of its instances.
            if CELLS[leaf].arcs():
                raise ModelError(f'{drawn.cell.name} holds more than one {leaf} in orientation {key[1]}')
            model['pins'] = {pin: max(model['pins'][pin], models[key]['pins'][pin], key=lambda c: c['capacitance'])
                             for pin in model['pins']}
        models[key] = model
    return models


def assemble(drawn, models, char_name, area, leakage_nw):
    """A macro's Liberty result, instance by instance, from the arrays' models."""
    cell = macro_cell(drawn.cell.name, drawn.pins)
    owner = {}
    for prefix, leaf in instances(drawn).items():
        key = (leaf, macros.orientation(prefix))
        if key not in models:
            raise ModelError(f'{char_name} has no {leaf} in orientation {key[1]}, which {prefix} needs')
        model = models[key]
        leaf_cell = CELLS[leaf]
        for leaf_pin in (*leaf_cell.inputs, *leaf_cell.outputs):
            owner[f'{prefix}_{leaf_pin}'] = (prefix, leaf_pin, model)
    result = {'cell': cell, 'area': area, 'leakage': [], 'cell_leakage': leakage_nw, 'pins': {}, 'arcs': [],
              'max_capacitance': {}}

    # input capacitances
    for pin in cell.inputs:
        _, leaf_pin, model = owner[pin]
        result['pins'][pin] = dict(model['pins'][leaf_pin])

    # arcs, renamed to the macro's pins
    for pin, output, sense, _ in cell.arcs():
        prefix, source, model = owner[pin]
        _, target, _ = owner[output]
        arc = model['arcs'].get((source, target))
        if arc is None:
            raise ModelError(f'{char_name} has no arc {source} to {target} for {prefix}')
        if arc['sense'] != sense:
            raise ModelError(f'{char_name}: the arc {source} to {target} is {arc["sense"]}, '
                             f'while {output} is {sense} in {pin}')
        result['arcs'].append({'pin': pin, 'output': output, 'sense': sense,
                               'tables': {kind: [list(line) for line in arc['tables'][kind]] for kind in TABLES}})
        result['max_capacitance'][output] = model['max_capacitance'][target]
    return result


def leakage(cell, levels, corner, netlist, folder, config=spice.CONFIG):
    """Leakage in W of a macro with its inputs at the given levels, from one operating point."""
    where = f'{cell.name} leakage at {corner["name"]}'
    missing = sorted(set(cell.inputs) - set(levels))
    extra = sorted(set(levels) - set(cell.inputs))
    if missing or extra:
        raise ModelError(f'{where}: the levels leave out {missing[:3]} and name no input {extra[:3]}')
    if any(levels[pin] not in (0, 1) for pin in cell.inputs):
        raise ModelError(f'{where}: every level must be 0 or 1')
    order = deck.ports(netlist, cell.name)
    expected = set(cell.inputs) | set(cell.outputs) | set(cell.supplies)
    if set(order) != expected:
        raise ModelError(f'{netlist}: ports of {cell.name} are not those of its description')

    # circuit
    folder = Path(folder)
    spice.prepare(folder, corner['process'], config=config)
    vdd = corner['vdd']
    lines = [f'* {cell.name} leakage in its default state at {corner["name"]}',
             '.include models.spice', '.include options.spice',
             f'.temp {corner["temp"]}', f'.param vdd={vdd}',
             f'.include {Path(netlist).resolve()}',
             'xdut ' + ' '.join(port.lower() for port in order) + f' {cell.name}']
    lines += [f'v{supply.lower()} {supply.lower()} 0 {deck.supply_level(supply, vdd)}' for supply in cell.supplies]
    lines += [f'vin_{pin.lower()} {pin.lower()} 0 {levels[pin] * vdd:.6g}' for pin in cell.inputs]

    # one operating point
    currents = ' '.join(f'$&i(v{supply.lower()})' for supply in cell.supplies)
    lines += ['.control', 'op', f'echo "sable leakage 0 {currents}"', 'echo "sable done"', '.endc', '.end']
    (folder / 'deck.sp').write_text('\n'.join(lines) + '\n')
    log = run.ngspice(folder, where)
    return leakage_of_log(log, cell, vdd, where)


def leakage_of_log(log, cell, vdd, where):
    """Leakage in W from the supply currents that the operating point's log holds, and the
    point's Kirchhoff imbalance in A, the sum of the supplies' currents."""
    try:
        currents = deck.leakage(log, cell, states=1)[0]
    except CellError as error:
        raise ModelError(f'{where}: {error}') from None
    try:
        return run.leakage_figure(run.power(cell, currents, vdd), where), sum(currents)
    except run.CharacterizeError as error:
        raise ModelError(str(error)) from None


def bench_figures(path):
    """Each leaf's tie-held leakage in W by (leaf, input state), from a leakage bench run's report."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f'{path} is missing: run python3 -m sable.leakage run first')
    try:
        report = json.loads(path.read_text())
        figures = {}
        for tag, point in report['points'].items():
            key = (point['leaf'], tuple(sorted((pin, int(level)) for pin, level in point['state'].items())))
            figures[key] = float(point['leak']) * 1e-12
    except (json.JSONDecodeError, KeyError, TypeError, ValueError, AttributeError) as error:
        raise ModelError(f'{path} cannot be read: {error!r}') from None
    return figures


def bench_sum(drawn, levels, figures, where):
    """Sum over every leaf of a macro of its tie-held leakage in W, each in the state that the levels give."""
    total = 0.0
    for prefix, leaf in drawn.instances:
        inputs = CELLS[leaf].inputs if leaf in CELLS else ()
        state = tuple(sorted((pin, levels[f'{prefix}_{pin}']) for pin in inputs))
        if (leaf, state) not in figures:
            raise ModelError(f'{where}: the leakage bench has no figure of {leaf} in state {dict(state)}, '
                             f'which {prefix} takes')
        total += figures[(leaf, state)]
    return total


def nwell_correction(drawn, corner, card):
    """W to add to the sum of a macro's leaves for its n-well: the junction of the macro's one drawn
    n-well less the leaves' own, each drawn alone, whose edges at the abutments and the shared rails
    the macro does not have."""
    vdd, temp = corner['vdd'], corner['temp']
    alone = 0.0
    leaves = {}
    for _, leaf in drawn.instances:
        if leaf not in leaves:
            leaves[leaf] = estimate.nwell_figure(card, drawn_leaf(leaf), vdd, temp)
        alone += leaves[leaf]
    area, perimeter = nwell(drawn.cell)
    merged = vdd * -estimate.diode_current(card, area, perimeter, -vdd, temp)
    return merged - alone, merged, alone


def leaf_sum(drawn, levels, path):
    """Sum over every leaf of a macro of its Liberty leakage in W, in the state that the levels give."""
    leaves = {}
    total = 0.0
    for prefix, leaf in drawn.instances:
        if leaf not in leaves:
            cell_group = library_cell(path, leaf)
            states = {}
            for group in liberty.children(cell_group, 'leakage_power'):
                condition = group['attributes'].get('when', '')
                vector = {}
                for term in filter(None, condition.split('&')):
                    vector[term.lstrip('!')] = 0 if term.startswith('!') else 1
                states[tuple(sorted(vector.items()))] = number(group, 'value', f'{path} {leaf} leakage')
            leaves[leaf] = states
        state = tuple(sorted((pin, levels[f'{prefix}_{pin}']) for pin in CELLS[leaf].inputs))
        if state not in leaves[leaf]:
            raise ModelError(f'{path}: {leaf} has no leakage in state {dict(state)}, which {prefix} takes')
        total += leaves[leaf][state] * 1e-9
    return total


def typical(corners):
    found = [corner for corner in corners if corner['process'] == 'tt']
    if len(found) != 1:
        raise ModelError('the sign-off configuration must lock exactly one tt corner')
    return found[0]


def write_verilog(cell, path, library_path):
    try:
        library = liberty.read(library_path)
        text = verilog.render_cell(cell, library, GENERATOR)
    except liberty.LibertyError as error:
        raise ModelError(f'{library_path}: {error}') from None
    Path(path).write_text(text)
    print(f'macro models: wrote {path}')


def build(name, args, corners, levels_of=default_levels):
    """Write one macro's Liberty at every corner and its Verilog model into the macro folder."""
    folder = Path(args.macro_dir)
    drawn = macros.draw(name)
    cell = macro_cell(drawn.cell.name, drawn.pins)
    tt = typical(corners)
    if name in args.char:
        write_verilog(cell, folder / f'{name}.v', folder / f'{run.library_name(tt, name)}.lib')
        return

    # assemble the Liberty of each corner
    arrays = {char: macros.draw(char) for char in args.char}
    levels = levels_of(drawn, Path(args.leaf_liberty) / f'{run.library_name(tt)}.lib')
    area = run.area(folder, name)
    for corner in corners:
        begun = time.time()
        models = {}
        for char, char_drawn in arrays.items():
            found = char_models(folder / f'{run.library_name(corner, char)}.lib', char_drawn)
            twice = sorted(set(found) & set(models))
            if twice:
                raise ModelError(f'{char} holds {twice[0][0]} in orientation {twice[0][1]}, which another array holds')
            models.update(found)
        # The leakage is the sum of the leaves' tie-held figures of the leakage bench; the flat
        # operating point and the leaves' Liberty sum are printed beside it.
        report = Path(args.leakage) / f'{corner["name"]}.json'
        leaves = bench_sum(drawn, levels, bench_figures(report), f'{name} at {corner["name"]}')
        correction, merged, alone = nwell_correction(drawn, corner, diode_model(args.config))
        watts = leaves + correction
        netlist = Path(args.extracted) / f'{name}.spice'
        flat, imbalance = leakage(cell, levels, corner, netlist, Path(args.runs) / corner['name'] / name, args.config)
        result = assemble(drawn, models, ', '.join(args.char), area, watts * 1e9)
        library = run.library_name(corner, name)
        path = folder / f'{library}.lib'
        path.write_text(liberty.render(library, corner, [result], ASSEMBLED))
        leaf_liberty = leaf_sum(drawn, levels, Path(args.leaf_liberty) / f'{run.library_name(corner)}.lib')
        print(f'macro models: {name} at {corner["name"]}: {len(result["arcs"])} arcs, leakage '
              f'{watts * 1e12:.5g} pW in the default state: the leakage bench\'s leaves {leaves * 1e12:.5g} pW, '
              f'with their n-wells alone ({alone * 1e12:.4g} pW) taken as the macro\'s one ({merged * 1e12:.4g} pW); '
              f'flat operating point {flat * 1e12:.5g} pW with {imbalance:.3g} A unbalanced; leaves\' Liberty sum '
              f'{leaf_liberty * 1e12:.5g} pW; {time.time() - begun:.1f} s')
        print(f'macro models: wrote {path}')
    write_verilog(cell, folder / f'{name}.v', folder / f'{run.library_name(tt, name)}.lib')


def main(argv=None):
    parser = argparse.ArgumentParser(prog='python3 -m sable.macro_models',
                                     description='Assemble the macros\' Liberty from the characterisation array, '
                                                 'and write their Verilog models.')
    parser.add_argument('macros', nargs='+', help='macros described in macros/')
    parser.add_argument('--char', action='append', help='a characterisation array (default: all of them)')
    parser.add_argument('--macro-dir', default='build/macro', help='folder of the macros\' LEF and Liberty')
    parser.add_argument('--extracted', default='build/extracted', help='folder of the extracted netlists')
    parser.add_argument('--leaf-liberty', default='lib', help='folder of the leaves\' Liberty files')
    parser.add_argument('--runs', default='build/macro_models', help='folder for the run folders')
    parser.add_argument('--leakage', default='build/leakage', help='folder of the leakage bench\'s reports')
    parser.add_argument('--config', default=str(spice.CONFIG), help='sign-off configuration')
    args = parser.parse_args(argv)
    args.char = args.char or list(CHARS)
    try:
        corners = run.corners(args.config)
        for name in args.macros:
            build(name, args, corners)
    except (ModelError, RestError, CellError, run.CharacterizeError, spice.SpiceError,
            measure.MeasureError, RunError, estimate.EstimateError) as error:
        print(f'macro models: {error}', file=sys.stderr)
        return 1
    return 0


if __name__ == '__main__':
    sys.exit(main())
