# Tap fault and the shortest bottom row that shows it

import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from magic_drc import magic_drc

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / 'tests' / 'faults' / 'tap_removed.patch'
LU2 = 'N-diff distance to P-tap must be < 15.0um (LU.2)'

# Rows of three decaps and one tap stay clean with the bottom row's tap removed,
# because the taps of the rows above reach around the end of the shared n-well.
# Four decaps are the shortest such row that the fault fails (Magic, drc(full)).
SHORTEST_FAILING = 4


def description(folder, name, decaps, rows=3):
    path = folder / f'{name}.toml'
    leaves = ', '.join(['"sable_decap_x4"'] * decaps)
    names = ', '.join(['"decaps"'] * rows)
    path.write_text(f'name = "{name}"\nrows = [{names}]\n\n[sequence]\ndecaps = [{leaves}]\n')
    return path


def build(project, paths, out):
    """Generate macros with the package found in project, as the sign-off's copy does."""
    command = [sys.executable, '-m', 'sable.cli', 'build', '--out', str(out), *map(str, paths)]
    result = subprocess.run(command, cwd=project, capture_output=True, text=True, timeout=300)
    print(result.stdout.strip())
    assert result.returncode == 0, result.stderr
    where = subprocess.run([sys.executable, '-c', 'import sable; print(sable.__file__)'], cwd=project,
                           capture_output=True, text=True, timeout=60).stdout.strip()
    assert Path(where).resolve().is_relative_to(Path(project).resolve()), where
    return result.stdout


@pytest.fixture(scope='module')
def faulty(tmp_path_factory):
    """A copy of the package with the fault's patch applied."""
    project = tmp_path_factory.mktemp('faulty')
    for folder in ('sable', 'cells', 'rules', 'macros', 'lib'):
        shutil.copytree(ROOT / folder, project / folder)
    result = subprocess.run(['patch', '-p1', '-i', str(PATCH)], cwd=project, capture_output=True, text=True,
                            timeout=60)
    print(f'patch: {result.stdout.strip()}')
    assert result.returncode == 0, result.stdout + result.stderr
    return project


def test_patch_says_it_is_a_deliberate_bug():
    first = PATCH.read_text().splitlines()[0]
    print(f'first line: {first}')
    assert first.startswith('Deliberate test bug')


def test_fault_removes_one_bottom_tap(faulty, tmp_path):
    path = description(tmp_path, 'sable_fault_count', 9)
    build(faulty, [path], tmp_path / 'faulty')
    build(ROOT, [path], tmp_path / 'clean')
    counts = {}
    for kind in ('faulty', 'clean'):
        text = (tmp_path / kind / 'macro' / 'sable_fault_count.cdl').read_text()
        counts[kind] = [sum(1 for line in text.splitlines() if line.startswith(f'Xr{row:02d}_')
                            and line.endswith(' sable_tap')) for row in range(3)]
    print(f'taps in rows 0 to 2: clean {counts["clean"]}, with the fault {counts["faulty"]}')
    assert counts['faulty'] == [counts['clean'][0] - 1] + counts['clean'][1:]


def test_shortest_bottom_row_that_fails(faulty, tmp_path):
    shortest = description(tmp_path, 'sable_fault_shortest', SHORTEST_FAILING)
    shorter = description(tmp_path, 'sable_fault_shorter', SHORTEST_FAILING - 1)
    build(faulty, [shortest, shorter], tmp_path)
    clean_out = tmp_path / 'clean'
    build(ROOT, [shortest], clean_out)
    found = magic_drc(tmp_path / 'macro', ['sable_fault_shortest', 'sable_fault_shorter'])
    clean = magic_drc(clean_out / 'macro', ['sable_fault_shortest'])
    for name, errors in list(found.items()) + [('sable_fault_shortest without the fault', clean['sable_fault_shortest'])]:
        print(f'{name}: {errors or "no DRC error"}')
    columns = 7 * SHORTEST_FAILING + 1
    print(f'shortest failing bottom row: {SHORTEST_FAILING} decaps and one tap, {columns} columns '
          f'({columns * 0.46:.2f} um); {columns - 1} columns once the fault closes it up')
    assert LU2 in found['sable_fault_shortest']
    assert not any('LU.' in why for why in found['sable_fault_shorter'])
    assert clean['sable_fault_shortest'] == {}
