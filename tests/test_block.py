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
ROW_CELLS = ['sable_tap', 'sable_inv_x2', 'sable_nand3_x1', 'sable_nand3_x2', 'sable_nand3_x4', 'sable_nor2_x1',
             'sable_aoi21_x1', 'sable_tiehi', 'sable_tielo', 'sable_decap_x4', 'sable_antdiode',
             'sable_fill1', 'sable_fill2', 'sable_fill4']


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


def test_core_is_the_rows_bounding_box_where_a_macro_cuts_them():
    # The second row is cut to its right half, as the flow cuts rows beside a macro. The core stays 4.6 x 5.44 um.
    rows = [(1000, 1000, 10, 460), (3300, 3720, 5, 460)]
    sizes = {'sable_tap': (0.46, 2.72), 'sable_inv_x2': (1.38, 2.72),
             'sky130_fd_sc_hd__nand2_1': (1.38, 2.72), 'sky130_fd_sc_hd__fill_1': (0.46, 2.72)}
    result = block.figures(block.def_components(case('small_def.txt')), block.verilog_masters(case('small.v')),
                           rows, 1000, 2.72, sizes)
    assert result['core_area_um2'] == 25.02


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


def spare_case(def_changes=(), lef_changes=()):
    def_text, lef_text = case('spare_def.txt'), case('spare_lef.txt')
    for old, new in def_changes:
        assert old in def_text, old
        def_text = def_text.replace(old, new)
    for old, new in lef_changes:
        assert old in lef_text, old
        lef_text = lef_text.replace(old, new)
    return def_text, lef_text


def swap_straps(lef_text):
    vpwr = re.search(r'^  PIN VPWR\n.*?^  END VPWR\n', lef_text, re.M | re.S).group(0)
    vgnd = re.search(r'^  PIN VGND\n.*?^  END VGND\n', lef_text, re.M | re.S).group(0)
    return lef_text.replace(vpwr, 'SWAP').replace(vgnd, vpwr).replace('SWAP', vgnd)


def test_macro_lef_gives_size_straps_and_pins():
    size, straps, directions = block.lef_macro(case('spare_lef.txt'), 'sable_spare')
    assert size == (10.0, 8.0)
    assert straps == {'VPWR': (1.0, 0.0, 2.6, 8.0), 'VGND': (6.0, 0.0, 7.6, 8.0)}
    assert directions == {'r00_c000_A': 'INPUT', 'r00_c000_Y': 'OUTPUT', 'r00_c004_LO': 'OUTPUT'}


@pytest.mark.parametrize('orient, placed', [
    ('N', (1.0, 0.0, 2.6, 8.0)), ('FS', (1.0, 0.0, 2.6, 8.0)),
    ('S', (7.4, 0.0, 9.0, 8.0)), ('FN', (7.4, 0.0, 9.0, 8.0)),
    ('W', (0.0, 1.0, 8.0, 2.6)), ('FW', (0.0, 1.0, 8.0, 2.6)),
    ('E', (0.0, 7.4, 8.0, 9.0)), ('FE', (0.0, 7.4, 8.0, 9.0)),
])
def test_strap_follows_the_instance_orientation(orient, placed):
    # A 10 x 8 um macro at the origin with a strap 1.0 to 2.6 um from its left edge
    result = block.place_rect((1.0, 0.0, 2.6, 8.0), (10.0, 8.0), (0.0, 0.0), orient)
    assert result == pytest.approx(placed)
    moved = block.place_rect((1.0, 0.0, 2.6, 8.0), (10.0, 8.0), (5.0, 4.0), orient)
    assert moved == pytest.approx((placed[0] + 5, placed[1] + 4, placed[2] + 5, placed[3] + 4))


def test_via4_cuts_are_counted_on_each_strap():
    # VPWR gets one fixed via. VGND gets a two-cut array via placed twice by DO 1 BY 2, and the same via
    # again at the first place, which adds no cut. The via3 on VPWR and the via4 off the macro do not count.
    counts = block.strap_cuts(*spare_case(), 'sable_spare')
    print(f'block: {counts}')
    assert counts == {'u_spare VPWR': 1, 'u_spare VGND': 4}


def test_via4_counts_keep_their_straps_in_either_lef_order():
    def_text, lef_text = spare_case()
    swapped = swap_straps(lef_text)
    assert swapped.index('PIN VGND') < swapped.index('PIN VPWR')
    counts = block.strap_cuts(def_text, swapped, 'sable_spare')
    print(f'block: {counts} with VGND first in the LEF')
    assert counts == {'u_spare VPWR': 1, 'u_spare VGND': 4}


@pytest.mark.parametrize('swapped', [False, True])
def test_a_strap_without_via4_fails(swapped):
    def_text, lef_text = spare_case([('      NEW met4 0 + SHAPE STRIPE ( 6800 8000 ) via4_one\n', '')])
    with pytest.raises(block.BlockError, match='no via4 cut on strap u_spare VPWR:'):
        block.strap_cuts(def_text, swap_straps(lef_text) if swapped else lef_text, 'sable_spare')
    def_text, lef_text = spare_case([('      NEW met4 0 + SHAPE STRIPE ( 11800 6000 ) via4_pair DO 1 BY 2 STEP 0 4000\n'
                                      '      NEW met4 0 + SHAPE STRIPE ( 11800 6000 ) via4_pair ;', ' ;')])
    with pytest.raises(block.BlockError, match='no via4 cut on strap u_spare VGND:'):
        block.strap_cuts(def_text, swap_straps(lef_text) if swapped else lef_text, 'sable_spare')


def test_a_cut_at_the_strap_edge_counts_and_one_past_it_fails():
    # The strap spans 6.0 to 7.6 um and the cut is 0.8 um wide.
    edge = spare_case([('( 6800 8000 ) via4_one', '( 6400 8000 ) via4_one')])
    assert block.strap_cuts(*edge, 'sable_spare')['u_spare VPWR'] == 1
    past = spare_case([('( 6800 8000 ) via4_one', '( 6399 8000 ) via4_one')])
    with pytest.raises(block.BlockError, match='lies partly on strap u_spare VPWR'):
        block.strap_cuts(*past, 'sable_spare')


def test_a_flipped_instance_moves_its_straps():
    flipped = [('+ FIXED ( 5000 4000 ) N', '+ FIXED ( 5000 4000 ) FN')]
    with pytest.raises(block.BlockError, match='no via4 cut on strap u_spare VPWR, u_spare VGND'):
        block.strap_cuts(*spare_case(flipped), 'sable_spare')
    moved = flipped + [('( 6800 8000 ) via4_one', '( 13200 8000 ) via4_one'), ('( 11800 6000 )', '( 8200 6000 )')]
    assert block.strap_cuts(*spare_case(moved), 'sable_spare') == {'u_spare VPWR': 1, 'u_spare VGND': 4}


def test_a_via_of_the_technology_lef_counts():
    technology = 'VIA M4M5_PR DEFAULT\n  LAYER via4 ;\n  RECT -0.4 -0.4 0.4 0.4 ;\n  LAYER met4 ;\n' \
                 '  RECT -0.59 -0.59 0.59 0.59 ;\nEND M4M5_PR\n'
    def_text, lef_text = spare_case([('VIAS 3 ;', 'VIAS 2 ;'), (') via4_one', ') M4M5_PR')])
    def_text = re.sub(r'^    - via4_one .*\n', '', def_text, flags=re.M)
    assert block.strap_cuts(def_text, lef_text, 'sable_spare', technology)['u_spare VPWR'] == 1
    with pytest.raises(block.BlockError, match='uses via M4M5_PR, which neither'):
        block.strap_cuts(def_text, lef_text, 'sable_spare')


def without(text, section):
    return re.sub(rf'^{section} \d+ ;\n.*?^END {section}\n', '', text, flags=re.M | re.S)


@pytest.mark.parametrize('change, match', [
    (lambda d, l: (without(d, 'SPECIALNETS'), l), 'no SPECIALNETS section'),
    (lambda d, l: (without(d, 'VIAS'), l), 'uses via via4_one, which neither'),
    (lambda d, l: (without(d, 'COMPONENTS'), l), 'no COMPONENTS section'),
    (lambda d, l: (d.replace('u_spare sable_spare', 'u_spare sable_other'), l), 'no instance of sable_spare'),
    (lambda d, l: (d.replace('UNITS DISTANCE MICRONS 1000 ;\n', ''), l), 'no UNITS'),
    (lambda d, l: (d, l.replace('MACRO sable_spare', 'MACRO sable_other')), 'the LEF has no macro sable_spare'),
    (lambda d, l: (d, l.replace('LAYER met4', 'LAYER met3')), 'no supply strap on met4'),
])
def test_strap_cuts_refuse_missing_parts(change, match):
    with pytest.raises(block.BlockError, match=match):
        block.strap_cuts(*change(*spare_case()), 'sable_spare')


@pytest.mark.parametrize('old, new, match', [
    ('( 6800 8000 ) via4_one', '( 6800 ) via4_one', 'unparsed DEF special wiring of VDD'),
    ('( 6800 8000 ) via4_one', '( 6800 8000 via4_one', 'unparsed DEF special wiring of VDD'),
    ('NEW met4 0 + SHAPE STRIPE ( 6800 8000 ) via4_one', 'NEW met4 0 + SHAPE STRIPE via4_one', 'unparsed DEF special'),
    ('via4_pair DO 1 BY 2 STEP 0 4000', 'via4_pair DO 1 2 STEP 0 4000', 'unparsed DEF special wiring of VSS'),
    ('( 6800 8000 ) via4_one', '( 6800 8x00 ) via4_one', "'8x00' is not a number"),
    ('+ CUTSIZE 800 800  + LAYERS met4', '+ CUTSIZE 800  + LAYERS met4', 'unparsed DEF via via4_pair'),
    ('+ ROWCOL 2 1  ;', '+ PATTERN 2_F0_2_F ;', 'via4_pair: unread field PATTERN'),
    ('+ ROWCOL 2 1  ;', '+ ROWCOL 2 1 + ;', 'unparsed DEF via via4_pair'),
    ('+ RECT via4 ( -400 -400 ) ( 400 400 )', '+ RECT via4 ( -400 -400 ) 400 400 )', 'unparsed DEF via via4_one'),
    ('SPECIALNETS 2 ;', 'SPECIALNETS 3 ;', 'declares 3 SPECIALNETS and lists 2'),
    ('+ FIXED ( 5000 4000 ) N ;', '+ UNPLACED ;', 'u_spare of sable_spare is not placed'),
])
def test_strap_cuts_refuse_garbled_lines(old, new, match):
    with pytest.raises(block.BlockError, match=re.escape(match) if "'" in match else match):
        block.strap_cuts(*spare_case([(old, new)]), 'sable_spare')


def test_spare_figures_refuse_a_garbled_net():
    garbled = spare_case([('( u_spare r00_c000_Y ) + USE SIGNAL ;', '( u_spare r00_c000_Y + USE SIGNAL ;')])
    with pytest.raises(block.BlockError, match='unparsed DEF net spare_y'):
        block.spare_figures(*garbled, '')


def test_spare_figures_count_the_routed_pins():
    result = block.spare_figures(*spare_case(), '')['u_spare']
    print(f'block: {result}')
    assert result['location_um'] == [5.0, 4.0]
    assert result['orientation'] == 'N'
    assert (result['signal_pins'], result['pins_routed']) == (3, 2)
    assert (result['inputs_routed'], result['tie_pins_routed'], result['outputs_routed']) == (1, 1, 0)
    assert result['unrouted_inputs'] == []
    assert result['tie_net_strangers'] == []
    assert result['via4_cuts'] == {'VPWR': 1, 'VGND': 4}

    # a buffer on a tie link shows as a stranger on the tie net
    buffered = spare_case([('( u_spare r00_c004_LO ) ( u_spare r00_c000_A )',
                            '( u_spare r00_c004_LO ) ( u_spare r00_c000_A ) ( _2_ A )')])
    assert block.spare_figures(*buffered, '')['u_spare']['tie_net_strangers'] == ['_2_/A']

    # a tie link without routing leaves its input unrouted
    unrouted = spare_case([('      + ROUTED met2 ( 8130 6160 0 ) ( 10130 6160 0 ) ;', ' ;')])
    result = block.spare_figures(*unrouted, '')['u_spare']
    assert (result['pins_routed'], result['unrouted_inputs']) == (0, ['r00_c000_A'])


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


def test_routed_block_is_filled_with_sable_fills_alone(routed):
    print(f'block: SABLE fills {routed["sable_fill_cells"]}, kit fills {routed["kit_fill_cells"]}')
    assert routed['kit_fill_cells'] == 0
    assert sorted(routed['sable_fill_cells']) == ['sable_fill1', 'sable_fill2', 'sable_fill4']


def test_routed_block_holds_the_spare_macro(routed):
    spare = routed['spare']
    print(f'block: {spare}')
    assert routed['sable_cells'].get('sable_spare') == 1
    assert len(spare) == 1


def test_every_macro_strap_has_a_via4(routed):
    for name, spare in routed['spare'].items():
        assert set(spare['via4_cuts']) == {'VPWR', 'VGND'}, name
        for strap, count in spare['via4_cuts'].items():
            print(f'block: {name} {strap} {count} via4 cuts')
            assert count >= 1, f'{name} {strap}'


def test_every_tie_link_and_some_spare_gates_are_routed(routed):
    for name, spare in routed['spare'].items():
        print(f'block: {name} {spare["pins_routed"]} pins routed, unrouted inputs {spare["unrouted_inputs"]}')
        assert spare['unrouted_inputs'] == []
        assert spare['tie_net_strangers'] == []
        assert spare['tie_pins_routed'] >= 1
        assert spare['outputs_routed'] >= 2


def test_no_row_piece_is_shorter_than_the_tap_distance():
    # The flow's tapcell step puts no tap in a row piece under 14 um beside a macro.
    rows, units = block.def_rows((BUILD / block.RESULTS / '6_final.def').read_text())
    shortest = min(sites * step for _, _, sites, step in rows) / units
    print(f'block: {len(rows)} rows, the shortest {shortest:g} um')
    assert shortest >= 14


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
    # Read the Liberty files that the flow's final report read, the macro's included.
    results = BUILD / block.RESULTS
    libraries = re.findall(r'^read_liberty (\S+)$', (BUILD / block.LOGS / '6_report.log').read_text(), re.M)
    print(f'block: {libraries}')
    assert any(Path(path).name.startswith('sable_spare') for path in libraries)
    script = tmp_path / 'slack.tcl'
    script.write_text('\n'.join([f'read_liberty {path}' for path in libraries] + [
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
