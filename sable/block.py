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
FILL = ('sky130_fd_sc_hd__fill_',)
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


def def_rows(text):
    """(x, y, sites, step) of every ROW of a DEF, in DEF units, and the units per um."""
    units = re.search(r'^UNITS DISTANCE MICRONS (\d+) ;', text, re.M)
    if not units:
        raise BlockError('the DEF has no UNITS DISTANCE MICRONS line')
    rows = []
    for line in re.findall(r'^ROW .*$', text, re.M):
        match = re.fullmatch(r'ROW \S+ \S+ (-?\d+) (-?\d+) \S+ DO (\d+) BY 1 STEP (\d+) 0 ;', line.strip())
        if not match:
            raise BlockError(f'unparsed DEF row: {line!r}')
        rows.append(tuple(int(value) for value in match.groups()))
    if not rows:
        raise BlockError('the DEF has no ROW')
    return rows, int(units.group(1))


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
    core = sum(sites * step for _, _, sites, step in rows) / units * row_height
    placed = sum(sizes[master][0] * sizes[master][1] * count
                 for master, count in components.items() if not master.startswith(FILL))
    kit = {master: count for master, count in components.items() if master.startswith(KIT)}
    return {
        'sable_cells': {master: count for master, count in sorted(components.items()) if master.startswith('sable_')},
        'kit_cells_in_netlist': sum(count for master, count in netlist.items() if master.startswith(KIT)),
        'kit_fill_cells': sum(count for master, count in kit.items() if master.startswith(FILL)),
        'core_area_um2': round(core, 2),
        'cell_area_um2': round(placed, 2),
        'utilisation_pct': round(100 * placed / core, 2),
    }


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
    except OSError as error:
        raise BlockError(f'cannot read {error.filename}') from None

    rows, units = def_rows(text[f'{RESULTS}/6_final.def'])
    result = figures(def_components(text[f'{RESULTS}/6_final.def']), verilog_masters(text[f'{RESULTS}/6_final.v']),
                     rows, units, site_height(technology, 'unithd'), sizes)
    result['clock_period_ns'] = clock_period(text[f'{RESULTS}/6_final.sdc'])
    result['worst_slack_ns'] = worst_slack(text[f'{REPORTS}/6_finish.rpt'])
    before, after, routed = antenna_counts(text[f'{LOGS}/5_1_grt.log'], text[f'{LOGS}/5_2_route.log'])
    result['antenna_violations'] = {'before_repair': before, 'after_repair': after, 'routed': routed}
    area, utilisation = flow_design_area(text[f'{LOGS}/6_report.log'])
    result['flow_design_area'] = {'area_um2': area, 'utilisation_pct': utilisation}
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
    print(f'block: kit cells in the netlist {result["kit_cells_in_netlist"]}, kit fill cells {result["kit_fill_cells"]}')
    print(f'block: core {result["core_area_um2"]} um2, cells {result["cell_area_um2"]} um2, '
          f'utilisation {result["utilisation_pct"]} %')
    print(f'block: worst slack {result["worst_slack_ns"]} ns at a {result["clock_period_ns"]} ns clock (tt)')
    antenna = result['antenna_violations']
    print(f'block: antenna violations {antenna["before_repair"]} before repair, {antenna["after_repair"]} after, '
          f'{antenna["routed"]} on the routed block')
    path = Path(args[0]) / 'figures.json'
    path.write_text(json.dumps(result, indent=1) + '\n')
    print(f'block: wrote {path}')
    return 0


if __name__ == '__main__':
    sys.exit(main())
