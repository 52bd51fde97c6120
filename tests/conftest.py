# Fixtures shared by the test modules

import re
from pathlib import Path

import pytest

from sable import rules as rule_file

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope='session')
def rules():
    """The project's rule file."""
    return rule_file.load()


def read_cdl_devices(name):
    """Every device line of a hand-written CDL as a dict of its nets, model, W and L in nm."""
    devices = []
    for line in (ROOT / 'cells' / f'{name}.cdl').read_text().splitlines():
        if not line.upper().startswith(('X', 'M')):
            continue
        words = line.split()
        sizes = dict(re.findall(r'\b([wl])=([0-9.]+)', line))
        devices.append({'drain': words[1], 'gate': words[2], 'source': words[3], 'body': words[4],
                        'model': words[5], 'w': round(float(sizes['w']) * 1000),
                        'l': round(float(sizes['l']) * 1000)})
    return devices


@pytest.fixture(scope='session')
def cdl_devices():
    """The reader of a cell's hand-written CDL."""
    return read_cdl_devices
