# Simulator options from the sign-off configuration

import re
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
