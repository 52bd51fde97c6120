# Macro cells

from pathlib import Path

from .. import macro as macro_file
from .. import rules as rule_file
from .rest import TYPICAL, RestError, default_levels
from .cells import CellError, macro_cell

MACROS = Path(__file__).resolve().parent.parent.parent / 'macros'


def draw(name, folder=MACROS):
    """A macro drawn from its description in folder, with its pins and instances."""
    path = Path(folder) / f'{name}.toml'
    try:
        description = macro_file.load(path)
        return macro_file.draw(description, rule_file.load())
    except (ValueError, rule_file.RuleError) as error:
        raise CellError(f'macro {name}: {error}') from None


def cell(name, folder=MACROS, library=TYPICAL):
    """The Cell of a macro, built from its description, at rest in its default tie state.

    The default tie state is each gate's state of least leakage in the leaves' Liberty,
    as the macro's default instance takes it.
    """
    drawn = draw(name, folder)
    try:
        rest = default_levels(drawn, library)
    except RestError as error:
        raise CellError(f'macro {name}: no default tie state: {error}') from None
    return macro_cell(drawn.cell.name, drawn.pins, rest)


def orientation(prefix):
    """R0 for an instance of an even row, MX for one of an odd row, from its rRR_cCCC prefix."""
    try:
        row = int(prefix.split('_')[0][1:])
    except (IndexError, ValueError):
        raise CellError(f'instance {prefix!r} is not named rRR_cCCC') from None
    return 'MX' if row % 2 else 'R0'
