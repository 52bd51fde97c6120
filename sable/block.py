# Demonstration block figures

import json
import os
import re
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RESULTS = 'results/sky130hd/sable_demo/base'
LOGS = 'logs/sky130hd/sable_demo/base'
REPORTS = 'reports/sky130hd/sable_demo/base'
KIT = 'sky130_fd_sc_hd__'
SPARE = 'sable_spare'
STRAP_LAYER = 'met4'
CUT_LAYER = 'via4'
ORIENTS = ('N', 'S', 'E', 'W', 'FN', 'FS', 'FE', 'FW')
FILL = ('sky130_fd_sc_hd__fill_', 'sable_fill')
VERILOG_WORDS = {'module', 'endmodule', 'input', 'output', 'inout', 'wire', 'reg', 'assign'}


class BlockError(ValueError):
    pass


def def_components(text):
    """Count of each master in the COMPONENTS section of a DEF."""
    match = re.search(r'^COMPONENTS (\d+) ;\n(.*?)^END COMPONENTS', text, re.M | re.S)
    if not match:
        raise BlockError('the DEF has no COMPONENTS section')
    masters = Counter()
    for statement in match.group(2).split(';'):
        if not statement.strip():
            continue
        words = statement.split()
        if len(words) < 3 or words[0] != '-':
            raise BlockError(f'unparsed DEF component: {statement.strip()[:60]!r}')
        masters[words[2]] += 1
    if sum(masters.values()) != int(match.group(1)):
        raise BlockError(f'the DEF declares {match.group(1)} components and lists {sum(masters.values())}')
    return masters


def def_units(text):
    """DEF units per um."""
    units = re.search(r'^UNITS DISTANCE MICRONS (\d+) ;', text, re.M)
    if not units:
        raise BlockError('the DEF has no UNITS DISTANCE MICRONS line')
    return int(units.group(1))


def def_rows(text):
    """(x, y, sites, step) of every ROW of a DEF, in DEF units, and the units per um."""
    units = def_units(text)
    rows = []
    for line in re.findall(r'^ROW .*$', text, re.M):
        match = re.fullmatch(r'ROW \S+ \S+ (-?\d+) (-?\d+) \S+ DO (\d+) BY 1 STEP (\d+) 0 ;', line.strip())
        if not match:
            raise BlockError(f'unparsed DEF row: {line!r}')
        rows.append(tuple(int(value) for value in match.groups()))
    if not rows:
        raise BlockError('the DEF has no ROW')
    return rows, units


def lef_sizes(text):
    """SIZE of every MACRO of a LEF text, in um."""
    sizes = {}
    for name, body in re.findall(r'^MACRO (\S+)\n(.*?)^END \1\b', text, re.M | re.S):
        size = re.search(r'^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;', body, re.M)
        if not size:
            raise BlockError(f'LEF macro {name} has no SIZE')
        sizes[name] = (float(size.group(1)), float(size.group(2)))
    return sizes


def site_height(text, site):
    match = re.search(rf'^SITE {re.escape(site)}\n(.*?)^END {re.escape(site)}', text, re.M | re.S)
    size = match and re.search(r'SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;', match.group(1))
    if not size:
        raise BlockError(f'the technology LEF has no size for site {site}')
    return float(size.group(2))


def verilog_masters(text):
    """Count of each master instantiated in a flat gate-level Verilog netlist."""
    masters = Counter()
    for master in re.findall(r'^\s*([A-Za-z_]\w*)\s+(?:\\\S+|\w+)\s*\(', text, re.M):
        if master not in VERILOG_WORDS:
            masters[master] += 1
    if not masters:
        raise BlockError('the netlist instantiates no cell')
    return masters


def antenna_counts(grt_log, route_log):
    """Antenna violations before and after the global router's repair, and on the routed block."""
    repair = grt_log.split('Repair antennas...', 1)
    if len(repair) != 2:
        raise BlockError('the global route log has no antenna repair')
    before = re.search(r'\[INFO GRT-0012\] Found (\d+) antenna violations\.', repair[1])
    after = re.findall(r'\[INFO ANT-0002\] Found (\d+) net violations\.', repair[1])
    routed = re.findall(r'\[INFO ANT-0002\] Found (\d+) net violations\.', route_log)
    if not before or not after or not routed:
        raise BlockError('an antenna count is missing from the route logs')
    return int(before.group(1)), int(after[-1]), int(routed[-1])


def flow_design_area(report_log):
    """Design area in um2 and utilisation in percent, as the flow's final report gives them."""
    match = re.findall(r'^Design area ([0-9.]+) um\^2 ([0-9.]+)% utilization\.$', report_log, re.M)
    if not match:
        raise BlockError('the final report has no design area line')
    area, utilisation = match[-1]
    return float(area), float(utilisation)


def worst_slack(finish_report):
    match = re.findall(r'^worst slack max (-?[0-9.]+)$', finish_report, re.M)
    if not match:
        raise BlockError('the final timing report has no worst slack')
    return float(match[-1])


def clock_period(sdc):
    match = re.search(r'^create_clock .*-period ([0-9.]+)', sdc, re.M)
    if not match:
        raise BlockError('the constraints create no clock with a period')
    return float(match.group(1))


def figures(components, netlist, rows, units, row_height, sizes):
    """Cell counts, core area and utilisation of the routed block."""
    missing = sorted(master for master in components if master not in sizes)
    if missing:
        raise BlockError(f'no LEF size for {", ".join(missing)}')
    # Take the core as the rows' bounding box, because the flow cuts the rows around a macro.
    left = min(x for x, _, _, _ in rows)
    right = max(x + sites * step for x, _, sites, step in rows)
    bottom = min(y for _, y, _, _ in rows)
    top = max(y for _, y, _, _ in rows) + row_height * units
    core = (right - left) * (top - bottom) / units ** 2
    placed = sum(sizes[master][0] * sizes[master][1] * count
                 for master, count in components.items() if not master.startswith(FILL))
    kit = {master: count for master, count in components.items() if master.startswith(KIT)}
    return {
        'sable_cells': {master: count for master, count in sorted(components.items()) if master.startswith('sable_')},
        'kit_cells_in_netlist': sum(count for master, count in netlist.items() if master.startswith(KIT)),
        'kit_fill_cells': sum(count for master, count in kit.items() if master.startswith(FILL)),
        'sable_fill_cells': {master: count for master, count in sorted(components.items())
                             if master.startswith('sable_fill')},
        'core_area_um2': round(core, 2),
        'cell_area_um2': round(placed, 2),
        'utilisation_pct': round(100 * placed / core, 2),
    }


def tokens(text):
    return re.findall(r'\(|\)|[^\s()]+', text)


def def_section(text, name):
    """Statements of a DEF section, each as its tokens, without the closing semicolon."""
    match = re.search(rf'^\s*{name} (\d+) ;\n(.*?)^\s*END {name}\b', text, re.M | re.S)
    if not match:
        raise BlockError(f'the DEF has no {name} section')
    statements = [tokens(part) for part in match.group(2).split(';') if part.strip()]
    if len(statements) != int(match.group(1)):
        raise BlockError(f'the DEF declares {match.group(1)} {name} and lists {len(statements)}')
    for statement in statements:
        if statement[0] != '-' or len(statement) < 2:
            raise BlockError(f'unparsed DEF {name} entry: {" ".join(statement)[:60]!r}')
    return statements


def number(word, what):
    try:
        return float(word)
    except ValueError:
        raise BlockError(f'{what}: {word!r} is not a number') from None


def orient_rect(rect, orient):
    """A rectangle turned about the origin by a DEF orientation."""
    turn = {'N': lambda x, y: (x, y), 'S': lambda x, y: (-x, -y), 'W': lambda x, y: (-y, x),
            'E': lambda x, y: (y, -x), 'FN': lambda x, y: (-x, y), 'FS': lambda x, y: (x, -y),
            'FW': lambda x, y: (y, x), 'FE': lambda x, y: (-y, -x)}
    if orient not in turn:
        raise BlockError(f'unknown DEF orientation {orient!r}')
    (x1, y1), (x2, y2) = turn[orient](rect[0], rect[1]), turn[orient](rect[2], rect[3])
    return min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)


def place_rect(rect, size, location, orient):
    """A rectangle of a macro of the given size, in the block, where the macro is placed at location."""
    outline = orient_rect((0, 0) + tuple(size), orient)
    turned = orient_rect(rect, orient)
    dx, dy = location[0] - outline[0], location[1] - outline[1]
    return turned[0] + dx, turned[1] + dy, turned[2] + dx, turned[3] + dy


def lef_macro(text, name):
    """Size, supply straps on met4 and signal pin directions of one LEF macro, in um."""
    match = re.search(rf'^MACRO {re.escape(name)}\n(.*?)^END {re.escape(name)}\b', text, re.M | re.S)
    if not match:
        raise BlockError(f'the LEF has no macro {name}')
    body = match.group(1)
    size = lef_sizes(match.group(0))[name]
    straps, directions = {}, {}
    for pin, pin_body in re.findall(r'^\s*PIN (\S+)\n(.*?)^\s*END \1\b', body, re.M | re.S):
        use = re.search(r'^\s*USE (\w+)', pin_body, re.M)
        if use and use.group(1) in ('POWER', 'GROUND'):
            rects = []
            for layer, shapes in re.findall(r'LAYER (\S+) ;\n(.*?)(?=^\s*LAYER |^\s*END)', pin_body, re.M | re.S):
                if layer == STRAP_LAYER:
                    for line in re.findall(r'RECT (.*?);', shapes):
                        words = line.split()
                        if len(words) != 4:
                            raise BlockError(f'unparsed LEF rectangle of {name} {pin}: {line!r}')
                        rects.append(tuple(number(word, f'{name} {pin}') for word in words))
            for index, rect in enumerate(rects):
                straps[pin if index == 0 else f'{pin}#{index + 1}'] = rect
        else:
            direction = re.search(r'^\s*DIRECTION (\w+)', pin_body, re.M)
            if not direction:
                raise BlockError(f'LEF pin {name} {pin} has no DIRECTION')
            directions[pin] = direction.group(1)
    if not straps:
        raise BlockError(f'LEF macro {name} has no supply strap on {STRAP_LAYER}')
    return size, straps, directions


def def_instances(text, master):
    """Name, location and orientation of every placed instance of a master, in DEF units."""
    found = []
    for statement in def_section(text, 'COMPONENTS'):
        if len(statement) < 3 or statement[2] != master:
            continue
        try:
            at = statement.index('(')
            status = statement[at - 1]
            x, y, close, orient = statement[at + 1:at + 5]
        except (ValueError, IndexError):
            raise BlockError(f'{statement[1]} of {master} is not placed') from None
        if status not in ('PLACED', 'FIXED', 'COVER') or close != ')':
            raise BlockError(f'{statement[1]} of {master} is not placed')
        found.append((statement[1], (number(x, statement[1]), number(y, statement[1])), orient))
    if not found:
        raise BlockError(f'the DEF has no instance of {master}')
    return found


def generated_cuts(name, words):
    """Cut layer and cut rectangles of a DEF via made by a VIARULE."""
    fields = {}
    for part in ' '.join(words).split('+')[1:]:
        if not part.split():
            raise BlockError(f'unparsed DEF via {name}')
        key, *values = part.split()
        fields[key] = values
    unknown = set(fields) - {'VIARULE', 'CUTSIZE', 'LAYERS', 'CUTSPACING', 'ENCLOSURE', 'ROWCOL', 'ORIGIN', 'OFFSET'}
    if unknown:
        raise BlockError(f'DEF via {name}: unread field {", ".join(sorted(unknown))}')
    try:
        width, height = (number(value, f'DEF via {name}') for value in fields['CUTSIZE'])
        _, layer, _ = fields['LAYERS']
        space_x, space_y = (number(value, f'DEF via {name}') for value in fields['CUTSPACING'])
        rows, columns = (int(value) for value in fields.get('ROWCOL', ['1', '1']))
        origin_x, origin_y = (number(value, f'DEF via {name}') for value in fields.get('ORIGIN', ['0', '0']))
    except (KeyError, ValueError):
        raise BlockError(f'unparsed DEF via {name}') from None
    left = origin_x - (columns * width + (columns - 1) * space_x) / 2
    bottom = origin_y - (rows * height + (rows - 1) * space_y) / 2
    cuts = [(left + column * (width + space_x), bottom + row * (height + space_y),
             left + column * (width + space_x) + width, bottom + row * (height + space_y) + height)
            for row in range(rows) for column in range(columns)]
    return layer, cuts


def def_vias(text):
    """Cut rectangles of every via that the DEF defines, by cut layer, in DEF units about the via's origin."""
    vias = {}
    if not re.search(r'^VIAS \d+ ;', text, re.M):
        return vias
    for statement in def_section(text, 'VIAS'):
        name, words = statement[1], statement[2:]
        if words[:2] == ['+', 'VIARULE']:
            layer, cuts = generated_cuts(name, words)
            vias[name] = {layer: cuts}
            continue
        shapes = {}
        i = 0
        while i < len(words):
            if words[i:i + 2] != ['+', 'RECT'] or len(words) < i + 11 or words[i + 3] != '(' \
                    or words[i + 6:i + 8] != [')', '('] or words[i + 10] != ')':
                raise BlockError(f'unparsed DEF via {name}: {" ".join(words[i:i + 11])!r}')
            layer = words[i + 2]
            x1, y1, x2, y2 = (number(word, f'DEF via {name}') for word in words[i + 4:i + 6] + words[i + 8:i + 10])
            shapes.setdefault(layer, []).append((min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
            i += 11
        vias[name] = shapes
    return vias


def lef_vias(text, units):
    """Cut rectangles of every fixed via of a technology LEF, by layer, in DEF units."""
    vias = {}
    for name, body in re.findall(r'^VIA (\S+)(?: DEFAULT)?\s*\n(.*?)^END \1\b', text, re.M | re.S):
        shapes = {}
        for layer, rects in re.findall(r'LAYER (\S+) ;\n(.*?)(?=^\s*LAYER |\Z)', body, re.M | re.S):
            for line in re.findall(r'RECT (.*?);', rects):
                x1, y1, x2, y2 = (number(word, f'LEF via {name}') * units for word in line.split())
                shapes.setdefault(layer, []).append((x1, y1, x2, y2))
        vias[name] = shapes
    return vias


def special_via_places(text):
    """(net, via, x, y, orientation) of every via in the special wiring, arrays expanded, in DEF units."""
    places = []
    for statement in def_section(text, 'SPECIALNETS'):
        net = statement[1]

        def fail(at):
            raise BlockError(f'unparsed DEF special wiring of {net}: {" ".join(statement[at:at + 8])!r}')

        def point(i, last):
            if statement[i] != '(' or ')' not in statement[i + 3:i + 5]:
                fail(i)
            close = statement.index(')', i)
            x, y = statement[i + 1:i + 3]
            x = last[0] if x == '*' else number(x, net)
            y = last[1] if y == '*' else number(y, net)
            if x is None or y is None:
                fail(i)
            return (x, y), close + 1

        def via(i, at):
            name = statement[i]
            orient = 'N'
            i += 1
            if i < len(statement) and statement[i] in ORIENTS:
                orient, i = statement[i], i + 1
            columns = rows = 1
            step = (0, 0)
            if i < len(statement) and statement[i] == 'DO':
                if len(statement) < i + 7 or statement[i + 2] != 'BY' or statement[i + 4] != 'STEP':
                    fail(i)
                columns, rows = int(number(statement[i + 1], net)), int(number(statement[i + 3], net))
                step = (number(statement[i + 5], net), number(statement[i + 6], net))
                i += 7
            for column in range(columns):
                for row in range(rows):
                    places.append((net, name, at[0] + column * step[0], at[1] + row * step[1], orient))
            return i

        i = 2
        while i < len(statement) and statement[i] == '(':
            if ')' not in statement[i:]:
                fail(i)
            i = statement.index(')', i) + 1
        while i < len(statement):
            if statement[i] != '+' or i + 1 >= len(statement):
                fail(i)
            keyword = statement[i + 1]
            i += 2
            if keyword in ('ROUTED', 'FIXED', 'COVER', 'SHIELD'):
                if keyword == 'SHIELD':
                    i += 1
                while True:
                    i += 2
                    while statement[i:i + 1] == ['+'] and statement[i + 1:i + 2] in (['SHAPE'], ['STYLE'], ['MASK']):
                        i += 3
                    last, at = (None, None), None
                    while i < len(statement) and statement[i] not in ('+', 'NEW'):
                        if statement[i] == 'MASK':
                            i += 2
                        elif statement[i] == '(':
                            at, i = point(i, last)
                            last = at
                        elif at is None:
                            fail(i)
                        else:
                            i = via(i, at)
                    if i < len(statement) and statement[i] == 'NEW':
                        i += 1
                        continue
                    break
            elif keyword == 'VIA':
                name, i = statement[i], i + 1
                orient = 'N'
                if i < len(statement) and statement[i] in ORIENTS:
                    orient, i = statement[i], i + 1
                if i >= len(statement) or statement[i] != '(':
                    fail(i)
                while i < len(statement) and statement[i] == '(':
                    at, i = point(i, (None, None))
                    places.append((net, name, at[0], at[1], orient))
            else:
                while i < len(statement) and statement[i] != '+':
                    i += 1
    return places


def strap_cuts(def_text, macro_lef, master, technology=''):
    """Via4 cuts of the special wiring on each met4 strap of every instance of a macro, by 'INSTANCE STRAP'."""
    units = def_units(def_text)
    size, straps, _ = lef_macro(macro_lef, master)
    vias = lef_vias(technology, units)
    vias.update(def_vias(def_text))

    # move each strap to its instance
    placed = {}
    for name, location, orient in def_instances(def_text, master):
        for strap, rect in straps.items():
            placed[f'{name} {strap}'] = place_rect(tuple(value * units for value in rect),
                                                   (size[0] * units, size[1] * units), location, orient)

    # Count each cut once, because the flow can write the same via twice at one place.
    found = {strap: set() for strap in placed}
    for net, name, x, y, orient in special_via_places(def_text):
        if name not in vias:
            raise BlockError(f'special net {net} uses via {name}, which neither the DEF nor the technology LEF defines')
        for cut in vias[name].get(CUT_LAYER, []):
            x1, y1, x2, y2 = orient_rect(cut, orient)
            cut = (x1 + x, y1 + y, x2 + x, y2 + y)
            for strap, rect in placed.items():
                inside = rect[0] <= cut[0] and cut[2] <= rect[2] and rect[1] <= cut[1] and cut[3] <= rect[3]
                overlaps = cut[0] < rect[2] and rect[0] < cut[2] and cut[1] < rect[3] and rect[1] < cut[3]
                if inside:
                    found[strap].add(cut)
                elif overlaps:
                    raise BlockError(f'a {CUT_LAYER} cut of {net} at ({x / units:g}, {y / units:g}) um '
                                     f'lies partly on strap {strap}')
    counts = {strap: len(cuts) for strap, cuts in found.items()}
    empty = [strap for strap, count in counts.items() if count == 0]
    if empty:
        raise BlockError(f'no {CUT_LAYER} cut on strap {", ".join(empty)}: the power grid does not reach it')
    return counts


def def_nets(def_text):
    """(name, pins, wired) of every net of the NETS section, each pin as (instance, pin)."""
    nets = []
    for statement in def_section(def_text, 'NETS'):
        wired = any(statement[i] == '+' and statement[i + 1] in ('ROUTED', 'FIXED', 'COVER')
                    for i in range(len(statement) - 1))
        i = 2
        pins = []
        while i < len(statement) and statement[i] == '(':
            if len(statement) < i + 4 or ')' not in statement[i:]:
                raise BlockError(f'unparsed DEF net {statement[1]}')
            pins.append((statement[i + 1], statement[i + 2]))
            i = statement.index(')', i) + 1
        nets.append((statement[1], pins, wired))
    return nets


def spare_figures(def_text, macro_lef, technology, master=SPARE):
    """Placement, routed pins and via4 cuts per strap of every instance of the macro."""
    units = def_units(def_text)
    counts = strap_cuts(def_text, macro_lef, master, technology)
    _, _, directions = lef_macro(macro_lef, master)
    nets = def_nets(def_text)
    ties = sorted(pin for pin in directions if pin.endswith(('_HI', '_LO')))
    # An antenna diode's pin is an input that the default instance leaves open for a fix.
    diodes = sorted(pin for pin in directions if pin.endswith('_DIODE'))
    inputs = sorted(pin for pin, direction in directions.items() if direction == 'INPUT' and pin not in diodes)
    outputs = sorted(pin for pin, direction in directions.items() if direction == 'OUTPUT' and pin not in ties)
    result = {}
    for name, location, orient in def_instances(def_text, master):
        routed = {pin for _, pins, wired in nets if wired for instance, pin in pins if instance == name}

        # A tie net that reaches any other pin is no longer a link that a metal-only fix can cut alone.
        strangers = []
        for _, pins, _ in nets:
            if any(instance == name and pin in ties for instance, pin in pins):
                strangers += [f'{instance}/{pin}' for instance, pin in pins if instance != name]
        result[name] = {
            'location_um': [location[0] / units, location[1] / units],
            'orientation': orient,
            'signal_pins': len(directions),
            'pins_routed': len(routed),
            'inputs_routed': sum(pin in routed for pin in inputs),
            'inputs': len(inputs),
            'tie_pins_routed': sum(pin in routed for pin in ties),
            'outputs_routed': sum(pin in routed for pin in outputs),
            'diode_pins': len(diodes),
            'diode_pins_routed': sum(pin in routed for pin in diodes),
            'unrouted_inputs': [pin for pin in inputs if pin not in routed],
            'tie_net_strangers': strangers,
            'via4_cuts': {strap.split(' ', 1)[1]: count for strap, count in counts.items()
                          if strap.split(' ', 1)[0] == name},
        }
    return result


def read(folder, platform):
    """Every figure of the block run in folder, from its DEF, netlist, logs and reports."""
    folder, platform = Path(folder), Path(platform)
    try:
        text = {name: (folder / name).read_text() for name in
                (f'{RESULTS}/6_final.def', f'{RESULTS}/6_final.v', f'{RESULTS}/6_final.sdc',
                 f'{LOGS}/5_1_grt.log', f'{LOGS}/5_2_route.log', f'{LOGS}/6_report.log',
                 f'{REPORTS}/6_finish.rpt')}
        technology = (platform / 'lef' / 'sky130_fd_sc_hd.tlef').read_text()
        sizes = lef_sizes((platform / 'lef' / 'sky130_fd_sc_hd_merged.lef').read_text())
        for lef in sorted((ROOT / 'lef').glob('sable_*.lef')):
            sizes.update(lef_sizes(lef.read_text()))
        macro_lef = (ROOT / 'macros' / f'{SPARE}.lef').read_text()
        sizes.update(lef_sizes(macro_lef))
    except OSError as error:
        raise BlockError(f'cannot read {error.filename}') from None

    rows, units = def_rows(text[f'{RESULTS}/6_final.def'])
    result = figures(def_components(text[f'{RESULTS}/6_final.def']), verilog_masters(text[f'{RESULTS}/6_final.v']),
                     rows, units, site_height(technology, 'unithd'), sizes)
    result['clock_period_ns'] = clock_period(text[f'{RESULTS}/6_final.sdc'])
    result['worst_slack_ns'] = worst_slack(text[f'{REPORTS}/6_finish.rpt'])
    before, after, routed = antenna_counts(text[f'{LOGS}/5_1_grt.log'], text[f'{LOGS}/5_2_route.log'])
    result['antenna_violations'] = {'before_repair': before, 'after_repair': after, 'routed': routed}
    # the kit's diodes that the flow's antenna repair inserted, by master
    result['repair_diodes'] = {master: count for master, count in
                               sorted(def_components(text[f'{RESULTS}/6_final.def']).items())
                               if master.startswith('sky130_fd_sc_hd__diode')}
    area, utilisation = flow_design_area(text[f'{LOGS}/6_report.log'])
    result['flow_design_area'] = {'area_um2': area, 'utilisation_pct': utilisation}
    result['spare'] = spare_figures(text[f'{RESULTS}/6_final.def'], macro_lef, technology)
    return result


def main(argv=None):
    args = argv if argv is not None else sys.argv[1:]
    if len(args) != 1:
        print('usage: python3 -m sable.block BUILD_FOLDER', file=sys.stderr)
        return 2
    platform = Path(os.environ.get('FLOW_HOME', '')) / 'platforms' / 'sky130hd'
    try:
        result = read(args[0], platform)
    except BlockError as error:
        print(f'sable.block: {error}', file=sys.stderr)
        return 1

    # print and keep the figures
    for master, count in result['sable_cells'].items():
        print(f'block: {master} {count}')
    print(f'block: kit cells in the netlist {result["kit_cells_in_netlist"]}, kit fill cells {result["kit_fill_cells"]}, '
          f'SABLE fill cells {sum(result["sable_fill_cells"].values())}')
    print(f'block: core {result["core_area_um2"]} um2, cells {result["cell_area_um2"]} um2, '
          f'utilisation {result["utilisation_pct"]} %')
    print(f'block: worst slack {result["worst_slack_ns"]} ns at a {result["clock_period_ns"]} ns clock (tt)')
    antenna = result['antenna_violations']
    print(f'block: antenna violations {antenna["before_repair"]} before repair, {antenna["after_repair"]} after, '
          f'{antenna["routed"]} on the routed block')
    inserted = ', '.join(f'{count} {master}' for master, count in result['repair_diodes'].items()) or 'none'
    print(f'block: diodes of the flow\'s antenna repair: {inserted}')
    for name, spare in result['spare'].items():
        print(f'block: {name} at ({spare["location_um"][0]:g}, {spare["location_um"][1]:g}) um, '
              f'{spare["orientation"]}, {spare["pins_routed"]} of {spare["signal_pins"]} pins routed '
              f'({spare["inputs_routed"]} of {spare["inputs"]} inputs, {spare["tie_pins_routed"]} tie pins, '
              f'{spare["outputs_routed"]} gate outputs, {spare["diode_pins_routed"]} of {spare["diode_pins"]} '
              f'diode pins)')
        for strap, count in spare['via4_cuts'].items():
            print(f'block: {name} strap {strap} {count} via4 cuts')
    path = Path(args[0]) / 'figures.json'
    path.write_text(json.dumps(result, indent=1) + '\n')
    print(f'block: wrote {path}')
    return 0


if __name__ == '__main__':
    sys.exit(main())
