# Demonstration block figures

import os
import re
import subprocess
from pathlib import Path

import pytest

from sable import block

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / 'tests' / 'cases' / 'block'
BUILD = ROOT / 'build' / 'block'
PLATFORM = Path(os.environ.get('FLOW_HOME', '')) / 'platforms' / 'sky130hd'
ROW_CELLS = ['sable_tap', 'sable_inv_x2', 'sable_nand3_x1', 'sable_tiehi', 'sable_tielo', 'sable_decap_x4']


def case(name):
    return (CASES / name).read_text()


def test_components_are_counted_by_master():
    masters = block.def_components(case('small_def.txt'))
    print(f'block: {dict(masters)}')
    assert masters == {'sable_tap': 1, 'sable_inv_x2': 1, 'sky130_fd_sc_hd__nand2_1': 1,
                       'sky130_fd_sc_hd__fill_1': 2}


@pytest.mark.parametrize('old, new, match', [
    ('COMPONENTS 5 ;', 'COMPONENTS 6 ;', 'declares 6 components and lists 5'),
    ('COMPONENTS 5 ;', 'COMPONENTS 4 ;', 'declares 4 components and lists 5'),
    ('    - u_inv sable_inv_x2', '    u_inv sable_inv_x2', 'unparsed DEF component'),
    ('END COMPONENTS', 'END COMPS', 'no COMPONENTS section'),
])
def test_components_refuse_garbled_sections(old, new, match):
    with pytest.raises(block.BlockError, match=match):
        block.def_components(case('small_def.txt').replace(old, new))


def test_rows_and_units_are_read():
    rows, units = block.def_rows(case('small_def.txt'))
    assert units == 1000
    assert rows == [(1000, 1000, 10, 460), (1000, 3720, 10, 460)]


@pytest.mark.parametrize('old, new, match', [
    ('DO 10 BY 1 STEP 460 0 ;\nROW ROW_1', 'DO 10 BY 2 STEP 460 0 ;\nROW ROW_1', 'unparsed DEF row'),
    ('UNITS DISTANCE MICRONS 1000 ;', '', 'no UNITS'),
])
def test_rows_refuse_garbled_lines(old, new, match):
    with pytest.raises(block.BlockError, match=match):
        block.def_rows(case('small_def.txt').replace(old, new, 1))


def test_rows_refuse_a_def_without_rows():
    text = re.sub(r'^ROW .*\n', '', case('small_def.txt'), flags=re.M)
    with pytest.raises(block.BlockError, match='no ROW'):
        block.def_rows(text)


def test_netlist_masters_are_counted():
    assert block.verilog_masters(case('small.v')) == {'sable_inv_x2': 1, 'sky130_fd_sc_hd__nand2_1': 1}
    with pytest.raises(block.BlockError, match='no cell'):
        block.verilog_masters('module empty ();\nendmodule\n')


def test_figures_of_a_small_block_match_the_hand_figures():
    # Two rows of 10 sites of 0.46 x 2.72 um give a core of 25.024 um2. The tap (0.46 x 2.72),
    # the inverter (1.38 x 2.72) and the nand2 (1.38 x 2.72) cover 8.7584 um2, or 35.0 %;
    # the two fill cells do not count.
    sizes = {'sable_tap': (0.46, 2.72), 'sable_inv_x2': (1.38, 2.72),
             'sky130_fd_sc_hd__nand2_1': (1.38, 2.72), 'sky130_fd_sc_hd__fill_1': (0.46, 2.72)}
    rows, units = block.def_rows(case('small_def.txt'))
    result = block.figures(block.def_components(case('small_def.txt')), block.verilog_masters(case('small.v')),
                           rows, units, 2.72, sizes)
    print(f'block: {result}')
    assert result['core_area_um2'] == 25.02
    assert result['cell_area_um2'] == 8.76
    assert result['utilisation_pct'] == 35.0
    assert result['sable_cells'] == {'sable_inv_x2': 1, 'sable_tap': 1}
    assert result['kit_cells_in_netlist'] == 1
    assert result['kit_fill_cells'] == 2


def test_figures_refuse_a_master_without_size():
    rows, units = block.def_rows(case('small_def.txt'))
    with pytest.raises(block.BlockError, match='no LEF size for sable_tap'):
        block.figures(block.def_components(case('small_def.txt')), block.verilog_masters(case('small.v')),
                      rows, units, 2.72, {'sable_inv_x2': (1.38, 2.72)})


def test_antenna_counts_take_the_repair_and_the_last_route_check():
    before, after, routed = block.antenna_counts(case('grt.txt'), case('route.txt'))
    assert (before, after, routed) == (3, 1, 0)

    # the same lines in the other order give the other last counts
    grt = case('grt.txt').replace('Found 2 net', 'Found X net').replace('Found 1 net', 'Found 2 net')
    grt = grt.replace('Found X net', 'Found 1 net')
    route = case('route.txt').replace('Found 4 net', 'Found Y net').replace('Found 0 net', 'Found 4 net')
    route = route.replace('Found Y net', 'Found 0 net')
    assert block.antenna_counts(grt, route) == (3, 2, 4)


@pytest.mark.parametrize('grt, route, match', [
    ('[INFO GRT-0012] Found 3 antenna violations.\n', 'x', 'no antenna repair'),
    ('Repair antennas...\n[INFO ANT-0002] Found 1 net violations.\n', '[INFO ANT-0002] Found 0 net violations.\n',
     'missing'),
    ('Repair antennas...\n[INFO GRT-0012] Found 3 antenna violations.\n', '[INFO ANT-0002] Found 0 net violations.\n',
     'missing'),
    ('Repair antennas...\n[INFO GRT-0012] Found 3 antenna violations.\n[INFO ANT-0002] Found 1 net violations.\n',
     '', 'missing'),
])
def test_antenna_counts_refuse_missing_lines(grt, route, match):
    with pytest.raises(block.BlockError, match=match):
        block.antenna_counts(grt, route)


def test_report_lines_take_the_last_figure():
    assert block.flow_design_area(case('report.txt')) == (1125.0, 56.0)
    assert block.worst_slack(case('finish.rpt')) == -0.25
    swapped = '\n'.join(reversed(case('finish.rpt').splitlines()[2:])) + '\n'
    assert block.worst_slack(swapped) == 4.95
    with pytest.raises(block.BlockError, match='no design area'):
        block.flow_design_area('Design area 1125 um2 56% utilization.\n')
    with pytest.raises(block.BlockError, match='no worst slack'):
        block.worst_slack('worst slack min 0.2\n')
    assert block.clock_period('create_clock -name clk -period 10.0000 [get_ports {clk}]\n') == 10.0
    with pytest.raises(block.BlockError, match='no clock with a period'):
        block.clock_period('set clk_period 10.0\n')


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(block.BlockError, match='cannot read'):
        block.read(tmp_path, PLATFORM)
    assert block.main([str(tmp_path)]) == 1


@pytest.fixture(scope='module')
def routed():
    """Figures of the block that make built into build/block."""
    return block.read(BUILD, PLATFORM)


def test_routed_block_holds_every_row_cell(routed):
    print(f'block: {routed["sable_cells"]}')
    for name in ROW_CELLS:
        assert routed['sable_cells'].get(name, 0) >= 1, name


def test_routed_block_netlist_and_def_agree():
    components = block.def_components((BUILD / block.RESULTS / '6_final.def').read_text())
    netlist = block.verilog_masters((BUILD / block.RESULTS / '6_final.v').read_text())
    for master, count in netlist.items():
        assert components[master] == count, master


def test_utilisation_agrees_with_the_flow(routed):
    # The flow's own report rounds the area to 1 um2 and the utilisation to 1 %.
    flow = routed['flow_design_area']
    print(f'block: cells {routed["cell_area_um2"]} um2 against the flow\'s {flow["area_um2"]} um2, '
          f'utilisation {routed["utilisation_pct"]} % against {flow["utilisation_pct"]} %')
    assert abs(routed['cell_area_um2'] - flow['area_um2']) <= 1.0
    assert abs(routed['utilisation_pct'] - flow['utilisation_pct']) <= 1.0


def test_worst_slack_agrees_with_a_second_timing_run(routed, tmp_path):
    results = BUILD / block.RESULTS
    script = tmp_path / 'slack.tcl'
    script.write_text('\n'.join([
        f'read_liberty {PLATFORM}/lib/sky130_fd_sc_hd__tt_025C_1v80.lib',
        f'read_liberty {ROOT}/lib/sable_tt_025C_1v80.lib',
        f'read_verilog {results}/6_final.v',
        'link_design sable_demo',
        f'read_sdc {results}/6_final.sdc',
        f'read_spef {results}/6_final.spef',
        'puts "slack = [sta::format_time [sta::worst_slack_cmd max] 3]"',
        'exit']) + '\n')
    run = subprocess.run(['sta', '-no_init', '-no_splash', '-exit', str(script)],
                         capture_output=True, text=True, timeout=300)
    match = re.search(r'^slack = (-?[0-9.]+)$', run.stdout, re.M)
    assert match, run.stdout + run.stderr
    second = float(match.group(1))
    print(f'block: worst slack {routed["worst_slack_ns"]} ns in the flow, {second} ns in a second OpenSTA run')
    assert abs(second - routed['worst_slack_ns']) <= 0.02
