# Simulator options from the sign-off configuration

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

PROJECT_ROOT = Path(__file__).resolve().parent.parent
CONFIG = PROJECT_ROOT / 'signoff' / 'sable.toml'


class SpiceError(Exception):
    pass


def options(config=CONFIG):
    """The ngspice options line that the sign-off's [spice] table sets for every simulation."""
    path = Path(config)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SpiceError(f'{path} is missing') from None
    except tomllib.TOMLDecodeError as error:
        raise SpiceError(f'{path} cannot be read: {error}') from None
    text = table.get('spice', {}).get('options')
    if not isinstance(text, str) or not text.strip():
        raise SpiceError(f'{path} has no [spice] options')
    return text.strip()


def gmin(config=CONFIG):
    match = re.search(r'\bgmin\s*=\s*([0-9.eE+-]+)', options(config))
    if not match:
        raise SpiceError(f'{config}: the [spice] options set no gmin')
    return float(match.group(1))


def bench_environment(environment=os.environ):
    """What the sign-off gives a command bench: its netlist, header, folder and corner, and VDD as a number."""
    found = {key: environment.get(f'SIGNOFF_{key}') for key in ('NETLIST', 'HEADER', 'DIR', 'VDD', 'CORNER')}
    missing = [key for key, value in found.items() if not value]
    if missing:
        raise SpiceError(f'SIGNOFF_{missing[0]} is not set; the sign-off runs this bench')
    try:
        found['VDD'] = float(found['VDD'])
    except ValueError:
        raise SpiceError(f'SIGNOFF_VDD {found["VDD"]!r} is not a number') from None
    return found


LIBRARY = Path('sky130A') / 'libs.tech' / 'combined' / 'sky130.lib.spice'
SPINIT = Path('sky130A') / 'libs.tech' / 'combined' / 'spinit'


def kit_library():
    root = os.environ.get('PDK_ROOT')
    if not root:
        raise SpiceError('PDK_ROOT is not set')
    library = Path(root) / LIBRARY
    if not library.is_file():
        raise SpiceError(f'kit library {library} not found')
    return library


def prepare(folder, corner, model_file='models.spice', config=CONFIG):
    """Fill a run folder with one corner's models, the sign-off's options and the kit's spinit.

    A .lib of the whole combined library reads every corner and costs seconds a start,
    so only the includes of the corner's section are copied, with absolute paths.
    """
    library = kit_library()
    lines = library.read_text().splitlines()

    # cut out the corner's section
    try:
        start = next(k for k, line in enumerate(lines) if line.split()[:2] == ['.lib', corner])
        end = next(k for k, line in enumerate(lines) if line.split()[:2] == ['.endl', corner])
    except StopIteration:
        raise SpiceError(f'{library}: no section {corner}') from None

    # make include paths absolute
    section = [f'* {corner} section of {library}']
    for line in lines[start + 1:end]:
        words = line.split(maxsplit=1)
        if words and words[0].lower() == '.include':
            section.append(f'.include {library.parent / words[1].strip().strip(chr(34))}')
        else:
            section.append(line)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / model_file).write_text('\n'.join(section) + '\n')

    # take gmin and the other options from the sign-off configuration
    (folder / 'options.spice').write_text(f'.options {options(config)}\n')

    # The kit's spinit must be .spiceinit in the folder that ngspice runs in; one thread a run.
    spinit = (library.parent / 'spinit').read_text()
    (folder / '.spiceinit').write_text(spinit.rstrip('\n') + '\nset num_threads=1\n')


def header(folder, corner, config=CONFIG):
    """Fill a run folder for a corner and return the project's own header lines for a deck in it:
    the corner's models, the [spice] options, the temperature and vdd."""
    prepare(folder, corner['process'], config=config)
    return ['.include models.spice', '.include options.spice', f'.temp {corner["temp"]}', f'.param vdd={corner["vdd"]}']


def run_deck(folder, deck_name, where, done):
    """Run one deck in its folder and return its log, also kept beside it as STEM.log.

    A missing ngspice, a non-zero exit, an error line, an aborted run, a failed stepping or a
    fallback to a transient operating point, or a log that does not reach its last echo fails.
    """
    try:
        result = subprocess.run(['ngspice', '-b', deck_name], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise SpiceError('ngspice is not on the path') from None
    log = result.stdout + result.stderr
    (Path(folder) / f'{Path(deck_name).stem}.log').write_text(log)
    if result.returncode != 0:
        raise SpiceError(f'{where}: ngspice exited with {result.returncode}')
    bad = [line for line in log.splitlines()
           if line.lower().startswith(('error', 'fatal')) or 'aborted' in line.lower()
           or 'transient op' in line.lower() or 'stepping failed' in line.lower()]
    if bad:
        raise SpiceError(f'{where}: ngspice says {bad[0].strip()!r}')
    if done not in log:
        raise SpiceError(f'{where}: the deck did not run to its end')
    return log


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 2:
        print('usage: python3 -m sable.spice FOLDER CORNER', file=sys.stderr)
        return 2
    try:
        prepare(args[0], args[1])
    except SpiceError as error:
        print(f'spice: {error}', file=sys.stderr)
        return 1
    print(f'spice: {args[1]} models and options in {args[0]}')
    return 0


if __name__ == '__main__':
    sys.exit(main())
