# Simulator options and run folders

import pytest

from sable import spice


def test_options_come_from_the_configuration():
    assert 'gmin=1e-15' in spice.options()
    assert spice.gmin() == 1e-15


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match='missing'):
        spice.options(tmp_path / 'none.toml')


@pytest.mark.parametrize('text, reader, match', [
    ('[spice\noptions = ', spice.options, 'cannot be read'),
    ('[spice]\ninclude = []\n', spice.options, 'no \\[spice\\] options'),
    ('[spice]\noptions = "reltol=1e-4"\n', spice.gmin, 'no gmin'),
], ids=['garbled', 'without options', 'without gmin'])
def test_bad_configuration_fails(tmp_path, text, reader, match):
    path = tmp_path / 'bad.toml'
    path.write_text(text)
    with pytest.raises(spice.SpiceError, match=match):
        reader(path)


def test_prepare_writes_one_corner(tmp_path):
    spice.prepare(tmp_path, 'ss')
    models = (tmp_path / 'models.spice').read_text()
    assert models.startswith('* ss section of ')
    assert '.include /' in models and 'models_fet' not in models.splitlines()[0]
    assert (tmp_path / 'options.spice').read_text() == f'.options {spice.options()}\n'
    assert (tmp_path / '.spiceinit').read_text().endswith('set num_threads=1\n')


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match='no section nocorner'):
        spice.prepare(tmp_path, 'nocorner')


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv('PDK_ROOT', str(tmp_path / 'nokit'))
    with pytest.raises(spice.SpiceError, match='not found'):
        spice.prepare(tmp_path / 'run', 'tt')


def test_bench_environment_of_the_sign_off():
    given = {'SIGNOFF_NETLIST': 'n.spice', 'SIGNOFF_HEADER': 'h.spice', 'SIGNOFF_DIR': '/tmp', 'SIGNOFF_VDD': '1.6',
             'SIGNOFF_CORNER': 'ss_100C_1v60'}
    assert spice.bench_environment(given)['VDD'] == 1.6
    with pytest.raises(spice.SpiceError, match='SIGNOFF_HEADER is not set'):
        spice.bench_environment({key: value for key, value in given.items() if key != 'SIGNOFF_HEADER'})
    with pytest.raises(spice.SpiceError, match="SIGNOFF_VDD 'low' is not a number"):
        spice.bench_environment({**given, 'SIGNOFF_VDD': 'low'})


def test_run_deck_fails_on_an_error_or_a_deck_that_stops_short(tmp_path):
    (tmp_path / 'short.sp').write_text('* stops short\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n')
    with pytest.raises(spice.SpiceError, match='did not run to its end'):
        spice.run_deck(tmp_path, 'short.sp', 'case', 'sable done')
    (tmp_path / 'broken.sp').write_text('* broken\nv1 a 0 1\nx1 a 0 nosuch\n.control\nop\n'
                                        'echo "sable done"\n.endc\n.end\n')
    with pytest.raises(spice.SpiceError, match='ngspice (says|exited)'):
        spice.run_deck(tmp_path, 'broken.sp', 'case', 'sable done')
    (tmp_path / 'good.sp').write_text('* good\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho "sable done"\n.endc\n.end\n')
    assert 'sable done' in spice.run_deck(tmp_path, 'good.sp', 'case', 'sable done')
    assert (tmp_path / 'good.log').is_file()
