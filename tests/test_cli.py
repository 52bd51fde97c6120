# sable build errors

import hashlib
import re
from pathlib import Path

import pytest
from test_rules import BAD_FILES

from sable import cli, connect

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / 'tests' / 'cases' / 'rules'


def build(capsys, tmp_path, *arguments):
    """Run sable build into tmp_path; returns the status and the lines of stderr."""
    code = cli.main(['build', '--out', str(tmp_path), '--lef', str(tmp_path / 'lef'), *arguments])
    captured = capsys.readouterr()
    print(f'sable build {" ".join(arguments)}: exit {code}, {captured.err.strip()}')
    assert 'Traceback' not in captured.out + captured.err
    return code, captured.err.splitlines()


def test_build_writes_every_leaf_and_the_default_macro(capsys, tmp_path):
    code, errors = build(capsys, tmp_path)
    assert code == 0 and errors == []
    assert sorted(path.stem for path in (tmp_path / 'lef').glob('*.lef')) == sorted(cli.LEAVES)
    for suffix in ('gds', 'mag', 'lef', 'cdl'):
        assert (tmp_path / 'macro' / f'sable_spare.{suffix}').is_file()


@pytest.mark.parametrize('name, fault', [
    ('garbled.toml', 'cannot be read: Unclosed array'),
    ('narrow.toml', 'too narrow for a VPWR and a VGND strap'),
    ('tall.toml', 'no slice template at 12 pitches'),
])
def test_bad_macro_description_gives_one_line(capsys, tmp_path, name, fault):
    path = ROOT / 'tests' / 'cases' / 'macro' / name
    code, errors = build(capsys, tmp_path, str(path))
    assert code == 2
    assert len(errors) == 1
    assert errors[0].startswith(f'sable: {path}: ')
    assert fault in errors[0]


def test_unknown_macro_name_fails(capsys, tmp_path):
    code, errors = build(capsys, tmp_path, 'sable_absent')
    assert code == 2 and errors == ['sable: unknown cell sable_absent']


# The loader's own cases and messages, each of which must reach the command line as one line
@pytest.mark.parametrize('name, fault', BAD_FILES)
def test_bad_rule_file_gives_one_line(capsys, tmp_path, name, fault):
    code, errors = build(capsys, tmp_path, '--rules', str(CASES / name))
    assert code == 2
    assert len(errors) == 1
    assert errors[0].startswith(f'sable: {CASES / name}: ')
    assert re.search(fault, errors[0])


def test_folder_as_rule_file_gives_one_line(capsys, tmp_path):
    code, errors = build(capsys, tmp_path, '--rules', str(tmp_path))
    assert code == 2
    assert errors == [f'sable: {tmp_path}: rule file cannot be read (Is a directory)']


@pytest.mark.parametrize('name, height, fault', [
    ('sable_nand3_x1', 6, 'the placer cannot draw NAND3_X1 at 6 pitches'),
    ('sable_nand3_x1', 7, 'no room for the loop over a pfet row'),
    ('sable_nand3_x2', 7, 'the placer cannot draw NAND3_X2 at 7 pitches'),
    ('sable_nand3_x4', 6, 'NAND3_X4 does not fit at 6 pitches (strategy rule)'),
    ('sable_aoi21_x1', 7, 'the placer cannot draw AOI21_X1 at 7 pitches'),
    ('sable_decap_x4', 6, 'sable_decap_x4 needs 1645 nm between its diffusion edges'),
])
def test_height_a_leaf_cannot_draw_names_its_generator(capsys, tmp_path, name, height, fault):
    code, errors = build(capsys, tmp_path, '--height', str(height), name)
    assert code == 2
    assert len(errors) == 1
    assert errors[0].startswith(f'sable: sable/leaves/{name}.py: cannot draw {name} at {height} pitches: ')
    assert fault in errors[0]


def test_sizing_a_leaf_cannot_use_names_its_generator(capsys, tmp_path):
    code, errors = build(capsys, tmp_path, '--rules', str(CASES / 'no_stack_n3.toml'), 'sable_nand3_x1')
    assert code == 2
    assert errors == ['sable: sable/leaves/sable_nand3_x1.py: cannot draw sable_nand3_x1 at 8 pitches: '
                      'the sizing gives no width for a stack of 3 nfets']


def test_view_a_leaf_cannot_write_names_its_generator(capsys, tmp_path, monkeypatch):
    monkeypatch.delitem(connect.CONDUCTS, 'npc')
    code, errors = build(capsys, tmp_path, 'sable_inv_x2')
    assert code == 2
    assert errors == ["sable: sable/leaves/sable_inv_x2.py: sable_inv_x2: no connectivity is known for layer 'npc'"]


def test_unwritable_output_names_the_path(capsys, tmp_path):
    (tmp_path / 'gds').write_text('a file where the gds folder should be\n')
    code, errors = build(capsys, tmp_path, 'sable_tap')
    assert code == 2
    assert errors == [f'sable: {tmp_path / "gds"}: File exists']


COMMITTED_VIEWS = ('lef/*.lef', 'macros/*.lef', 'macros/*.v', 'macros/*.lib', 'lib/*.lib', 'cells/*.v', 'cells/*.cdl')


def committed_views():
    digests = {}
    for pattern in COMMITTED_VIEWS:
        for path in sorted(ROOT.glob(pattern)):
            digests[path.relative_to(ROOT).as_posix()] = hashlib.sha256(path.read_bytes()).hexdigest()
    return digests


@pytest.mark.parametrize('arguments', [
    [],
    ['--height', '9'],
    ['--rules', str(CASES / 'rail_at_least.toml')],
    ['--rules', str(CASES / 'rail_100.toml')],
], ids=['default', 'height_9', 'narrow_rail', 'refused_rail'])
def test_scratch_build_leaves_committed_views(capsys, tmp_path, monkeypatch, arguments):
    # Build from another folder, as a new user would, with no --lef.
    before = committed_views()
    assert len(before) > 20
    monkeypatch.chdir(tmp_path)
    code = cli.main(['build', '--out', str(tmp_path / 'out'), *arguments])
    captured = capsys.readouterr()
    print(f'sable build {" ".join(arguments)}: exit {code}, {len(before)} committed views compared')
    assert committed_views() == before
    assert not (tmp_path / 'lef').exists()
    if code == 0:
        assert sorted(path.stem for path in (tmp_path / 'out' / 'lef').glob('*.lef')) == sorted(cli.LEAVES)
    else:
        assert code == 2 and len(captured.err.splitlines()) == 1


@pytest.mark.parametrize('name, outcome', [
    ('pn_ratio_at_bound.toml', 'INV_X2 does not fit at 8 pitches (strategy rule)'),
    ('stack_n3_at_bound.toml', 'NAND3_X1 does not fit at 8 pitches (strategy rule)'),
    ('stack_p2_at_bound.toml', None),
    ('max_fingers_at_bound.toml', None),
])
def test_factor_at_its_bound_builds_or_is_refused_by_the_strategy(capsys, tmp_path, name, outcome):
    code, errors = build(capsys, tmp_path, '--rules', str(CASES / name), 'sable_inv_x2', 'sable_nand3_x1')
    if outcome is None:
        assert code == 0 and errors == []
    else:
        assert code == 2 and len(errors) == 1 and errors[0].endswith(outcome)
