# Kit-cell likeness of cells without devices

import os
import sys
from pathlib import Path

import klayout.db as db

# The sign-off's original check leaves out cells with no device (taps and fills),
# so those are compared here on the same layers: diffusion, tap, poly and met1.
LAYERS = [(65, 20), (65, 44), (66, 20), (68, 20)]
ORIENTATIONS = [db.Trans(rotation, mirror, 0, 0) for mirror in (False, True) for rotation in range(4)]


class CompareError(Exception):
    pass


def kit_gds():
    root = os.environ.get('PDK_ROOT')
    if not root:
        raise CompareError('PDK_ROOT is not set')
    path = Path(root) / 'sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds'
    if not path.is_file():
        raise CompareError(f'kit library {path} is missing')
    return path


def read(path):
    if not Path(path).is_file():
        raise CompareError(f'{path} is missing')
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CompareError(f'{path} cannot be read: {error}') from None
    return layout


def signature(layout, cell, transform=db.Trans()):
    """The compared layers, moved so that their common lower-left corner is the origin, in nm."""
    scale = db.ICplxTrans(layout.dbu / 0.001)
    regions = []
    for number, datatype in LAYERS:
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        regions.append(region.transformed(scale).transformed(transform).merged())
    box = db.Box()
    for region in regions:
        box += region.bbox()
    if box.empty():
        return None
    shift = db.Trans(-box.left, -box.bottom)
    return [region.transformed(shift) for region in regions]


def dimensions(regions):
    box = db.Box()
    for region in regions:
        box += region.bbox()
    return box.width(), box.height()


def same(first, second):
    return all((a ^ b).is_empty() for a, b in zip(first, second))


def kit_matches(path, name, kit_layout=None):
    """Names of kit cells equal to the cell in every compared layer, however moved or turned."""
    layout = read(path)
    cell = layout.cell(name)
    if cell is None:
        raise CompareError(f'{path} has no cell {name}')
    ours = signature(layout, cell)
    if ours is None:
        raise CompareError(f'{name} has no shape on the compared layers')
    kit = kit_layout or read(kit_gds())
    size = sorted(dimensions(ours))
    matches = []
    for kit_cell in kit.each_cell():
        plain = signature(kit, kit_cell)
        if plain is None or sorted(dimensions(plain)) != size:
            continue
        for orientation in ORIENTATIONS:
            theirs = signature(kit, kit_cell, orientation)
            if theirs is not None and same(ours, theirs):
                matches.append(kit_cell.name)
                break
    return matches


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if not args:
        print('usage: python3 -m sable.kitcompare GDS_DIR CELL...', file=sys.stderr)
        return 2
    folder, names = Path(args[0]), args[1:]
    kit = read(kit_gds())
    failed = False
    for name in names:
        try:
            matches = kit_matches(folder / f'{name}.gds', name, kit)
        except CompareError as error:
            print(f'kitcompare {name}: error: {error}')
            failed = True
            continue
        if matches:
            print(f'kitcompare {name}: equals {", ".join(matches)}')
            failed = True
        else:
            print(f'kitcompare {name}: differs from every kit cell')
    return 1 if failed else 0


if __name__ == '__main__':
    sys.exit(main())
