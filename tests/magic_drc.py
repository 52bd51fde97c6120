# Magic full-rule DRC for tests

import os
import subprocess
from pathlib import Path

import pytest

TIMEOUT_S = 300


def magic_drc(folder, names, from_gds=False):
    """Run Magic's drc(full) on each NAME.mag, or NAME.gds, in folder; returns {name: {why: count}}.

    A missing kit, a Magic that does not start, ends early or loads an empty cell
    fails the calling test, so that no cell passes unchecked.
    """
    found = {}
    for name, errors in magic_drc_boxes(folder, names, from_gds).items():
        counts = {}
        for why, _ in errors:
            counts[why] = counts.get(why, 0) + 1
        found[name] = counts
    return found


def magic_drc_boxes(folder, names, from_gds=False):
    """As magic_drc, but every error with its box in nm: {name: [(why, (x1, y1, x2, y2))]}."""
    if 'PDK_ROOT' not in os.environ:
        pytest.fail('PDK_ROOT is not set, so Magic cannot be run')
    rcfile = Path(os.environ['PDK_ROOT']) / 'sky130A/libs.tech/magic/sky130A.magicrc'
    if not rcfile.is_file():
        pytest.fail(f'missing {rcfile}')
    folder = Path(folder).resolve()
    script = folder / 'drc_full.tcl'
    script.write_text('\n'.join([
        f'path search "{folder} [path search]"',
        'drc off',
        'drc style drc(full)',
        *([f'foreach name {{{" ".join(names)}}} {{', '    gds read $name.gds', '}'] if from_gds else []),
        f'foreach name {{{" ".join(names)}}} {{',
        '    load $name',
        '    select top cell',
        '    drc check',
        '    drc catchup',
        '    foreach {why boxes} [drc listall why] {',
        '        foreach box $boxes {',
        '            set nm [lmap v $box {expr {round($v * 1000 * [cif scale out])}}]',
        '            puts "sable-drc: $name error [join $nm ,] $why"',
        '        }',
        '    }',
        '    puts "sable-drc: $name done [box width]"',
        '}',
        'quit -noprompt',
    ]) + '\n')
    try:
        result = subprocess.run(['magic', '-dnull', '-noconsole', '-rcfile', str(rcfile), str(script)],
                                cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                                errors='replace', timeout=TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        pytest.fail(f'Magic did not run: {error}')
    output = result.stdout + result.stderr
    (folder / 'magic_drc.log').write_text(output)

    # read each cell's errors and its end line
    if 'DRC style is now "drc(full)"' not in output or 'Creating new cell' in output:
        pytest.fail(f'Magic did not check the cells in drc(full):\n{output[-3000:]}')
    found = {}
    done = set()
    for line in output.splitlines():
        words = line.split(' ', 4)
        if words[0] != 'sable-drc:':
            continue
        errors = found.setdefault(words[1], [])
        if words[2] == 'error':
            try:
                box = tuple(int(value) for value in words[3].split(','))
            except ValueError:
                box = ()
            if len(box) != 4:
                pytest.fail(f'Magic gave an unreadable error box: {line}')
            errors.append((words[4], box))
        elif words[2] == 'done':
            if int(words[3]) <= 0:
                pytest.fail(f'Magic loaded an empty {words[1]}')
            done.add(words[1])
    for name in names:
        if name not in done:
            pytest.fail(f'Magic did not finish {name}:\n{output[-3000:]}')
    return {name: found.get(name, []) for name in names}
