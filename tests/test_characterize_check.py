# Characterised figures against a second simulation

import re
import subprocess
from pathlib import Path

import pytest

from sable import spice
from sable.characterize import liberty

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / 'cases' / 'characterize'
TYPICAL = ROOT / 'build' / 'lib' / 'sable_tt_025C_1v80.lib'
NETLIST = ROOT / 'build' / 'extracted' / 'sable_inv_x2.spice'

# Rise and fall differ by 30% in delay and 8% in capacitance, so 2% also catches a swap.
TOLERANCE = 0.02


def measured(folder):
    """Delays in ns and input capacitances in pF from a deck that measures with .meas alone."""
    spice.prepare(folder, 'tt')
    deck = (CASES / 'inv_x2_meas.sp').read_text().replace('{netlist}', str(NETLIST))
    (folder / 'deck.sp').write_text(deck)
    run = subprocess.run(['ngspice', '-b', 'deck.sp'], cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    values = {}
    for name in ('tfall', 'trise', 'qrise', 'qfall'):
        match = re.search(rf'^{name}\s*=\s*([-+0-9.eE]+)', run.stdout, re.M)
        assert match, f'ngspice printed no {name}'
        values[name] = float(match.group(1))
    return {'cell_fall': values['tfall'] * 1e9, 'cell_rise': values['trise'] * 1e9,
            'rise': -values['qrise'] / 1.8 * 1e12, 'fall': values['qfall'] / 1.8 * 1e12}


def characterised():
    library = liberty.read(TYPICAL)
    cell = [group for group in liberty.children(library, 'cell') if group['args'] == ['sable_inv_x2']][0]
    pins = {pin['args'][0]: pin for pin in liberty.children(cell, 'pin')}
    timing = liberty.children(pins['Y'], 'timing')[0]
    figures = {kind: liberty.lookup(liberty.read_table(liberty.children(timing, kind)[0]), 0.1, 0.01)
               for kind in ('cell_rise', 'cell_fall')}
    figures['rise'] = float(pins['A']['attributes']['rise_capacitance'])
    figures['fall'] = float(pins['A']['attributes']['fall_capacitance'])
    return figures


@pytest.fixture(scope='module')
def second(tmp_path_factory):
    assert NETLIST.is_file(), f'{NETLIST} is missing: run make first'
    return measured(tmp_path_factory.mktemp('meas'))


def test_inv_x2_against_a_second_simulation(second):
    table = characterised()
    for name in ('cell_rise', 'cell_fall', 'rise', 'fall'):
        unit = 'ns' if name.startswith('cell') else 'pF'
        print(f'{name}: Liberty {table[name]:.5g} {unit}, .meas deck {second[name]:.5g} {unit}')
        assert table[name] == pytest.approx(second[name], rel=TOLERANCE), name


def test_swapped_figures_would_be_caught(second):
    assert abs(second['cell_rise'] / second['cell_fall'] - 1) > 2 * TOLERANCE
    assert abs(second['rise'] / second['fall'] - 1) > 2 * TOLERANCE
