# Magic stream-out XOR check

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db

SCRIPT = Path(__file__).with_name("magic_stream.tcl")
MAGIC = "magic"
TIMEOUT_S = 120
CELL_NAME = re.compile(r"[A-Za-z0-9_]+")

# Magic prints these lines in a normal batch run with sky130A. Every other line fails the check.
HARMLESS = [re.compile(pattern) for pattern in (
    r"",
    r"Magic \d+\.\d+ revision \d+ - Compiled on .*",
    r"Starting magic under Tcl interpreter",
    r"Using the terminal as the console\.",
    r"WARNING: RLIMIT_NOFILE is above 1024 and Tcl_Version<9 this may cause runtime issues \[rlim_cur=\d+\]",
    r"Using NULL graphics device\.",
    r"Processing system \.magicrc file",
    r"Switching to [A-Z]+ tool\.",
    r"Sourcing design \.magicrc for technology sky130A \.\.\.",
    r"\d+ Magic internal units = 1 Lambda",
    r"Input style sky130\(\): scaleFactor=\d+, multiplier=\d+",
    r"The following types are not handled by extraction and will be treated as non-electrical types:",
    r"\s+ubm\s*",
    r"Scaled tech values by \d+ / \d+ to match internal grid scaling",
    r"Loading sky130A Device Generator Menu \.\.\.",
    r"Loading \".*\" from command line\.",
    r"\"\w+\" has a zero timestamp; it should be written out",
    r"\s+to establish a correct timestamp\.",
    r"Processing timestamp mismatches\.",
    r"Timestamp mismatches found in these cells: .*",
    r"   Generating output for cell \w+",
    r"   Copying output for cell \w+ from .*",
    # Magic 8.3 prints this for MASKHINTS_* properties even of four values, and still writes them right.
    r"Mask-hint property number of values is not divisible by four\.  Truncated\.",
)]
READ_FROM = re.compile(r"Cell (\w+) read from (?:path (.+)|current working directory)")
WROTE = re.compile(r"sable-xor: wrote (.+)")
TROUBLE = re.compile(r"error|cannot|can't|could not|couldn't|not found|fail|no such|unrecognized", re.IGNORECASE)


def magic_problems(name, mag_dir, gds_path, output):
    """Judge Magic's printout of one stream-out, returning what went wrong."""
    problems = []
    source = None
    wrote = False
    for line in output.splitlines():
        # note where the top cell came from
        read = READ_FROM.fullmatch(line)
        if read:
            if read.group(1) == name:
                source = Path(read.group(2)).resolve() if read.group(2) else "the working folder"
            continue

        # note the script's own end mark
        mark = WROTE.fullmatch(line)
        if mark:
            wrote = Path(mark.group(1)).resolve() == Path(gds_path).resolve()
            continue

        # pass known lines, fail all others
        if any(pattern.fullmatch(line) for pattern in HARMLESS):
            continue
        kind = "Magic error" if TROUBLE.search(line) else "unexpected Magic message"
        problems.append(f"{kind}: {line.strip()}")

    # check the source and the end mark
    if source is None:
        problems.append(f"Magic did not report reading {name}.mag")
    elif source != Path(mag_dir).resolve():
        problems.append(f"Magic read {name} from {source}, not from {mag_dir}")
    if not wrote:
        problems.append("Magic did not finish the stream-out")
    return problems


def stream(name, mag_dir, run_dir, timeout=TIMEOUT_S):
    """Stream NAME.mag out of Magic into run_dir, returning the GDS path and what went wrong."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    gds_path = (run_dir / f"{name}.gds").resolve()
    log_path = run_dir / "magic.log"

    # clear the last run's output
    for stale in (gds_path, log_path):
        stale.unlink(missing_ok=True)

    # find the kit and the script
    if "PDK_ROOT" not in os.environ:
        return None, ["PDK_ROOT is not set"]
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    for needed in (rcfile, SCRIPT):
        if not needed.is_file():
            return None, [f"missing {needed}"]

    # Refuse blanks in paths, because Magic's search path splits on them.
    mag_path = str(Path(mag_dir).resolve())
    if re.search(r"[\s:]", mag_path + str(gds_path)):
        return None, [f"a path holds a blank or colon, which Magic cannot take: {mag_path}, {gds_path}"]

    # run Magic in batch
    environment = dict(os.environ, SABLE_XOR_CELL=name, SABLE_XOR_MAG_DIR=mag_path, SABLE_XOR_GDS=str(gds_path))
    command = [MAGIC, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(SCRIPT)]
    try:
        result = subprocess.run(command, cwd=run_dir, env=environment, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True, errors="replace", timeout=timeout)
    except subprocess.TimeoutExpired:
        return None, [f"Magic passed its time-out of {timeout} s"]
    except OSError as error:
        return None, [f"Magic cannot be started: {error}"]
    output = result.stdout + result.stderr
    log_path.write_text(output)

    # judge the run
    problems = magic_problems(name, mag_path, gds_path, output)
    if result.returncode != 0:
        problems.append(f"Magic exited with code {result.returncode}")
    if not gds_path.is_file():
        problems.append(f"Magic wrote no {gds_path}")
    return (gds_path if not problems else None), problems


def read_layout(path, what):
    """Read a GDS file into KLayout, returning the layout and its one top cell, or a problem."""
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        return None, None, f"{what} cannot be read: {error}"
    tops = layout.top_cells()
    if len(tops) != 1:
        return None, None, f"{what} has {len(tops)} top cells, not one"
    return layout, tops[0], None


def layer_regions(layout, top, scale):
    """Flatten every layer of top into merged regions keyed by (layer, datatype)."""
    regions = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = db.Region(top.begin_shapes_rec(index))
        if scale != 1:
            region = region.transformed(db.ICplxTrans(scale))
        key = (info.layer, info.datatype)
        regions[key] = regions.get(key, db.Region()) + region
    return {key: region.merged() for key, region in regions.items()}


def layer_texts(layout, top, scale):
    """Collect every text of the flattened top as (layer, datatype, string, x, y)."""
    texts = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = top.begin_shapes_rec(index)
        shapes.shape_flags = db.Shapes.STexts
        while not shapes.at_end():
            text = shapes.shape().text.transformed(db.ICplxTrans(scale) * shapes.trans())
            texts.add((info.layer, info.datatype, text.string, text.x, text.y))
            shapes.next()
    return texts


def compare(name, magic_gds, package_gds):
    """Compare Magic's stream-out with the package's GDS, returning every difference."""
    magic, magic_top, problem = read_layout(magic_gds, "Magic's stream-out")
    if problem:
        return [f"{name}: {problem}"]
    package, package_top, problem = read_layout(package_gds, "the package's GDS")
    if problem:
        return [f"{name}: {problem}"]
    problems = []

    # compare the top cell names
    for what, top in (("Magic's stream-out", magic_top), ("the package's GDS", package_top)):
        if top.name != name:
            problems.append(f"{name}: top cell of {what} is {top.name}")

    # Compare on the finer of the two grids, so that neither file is rounded.
    dbu = min(magic.dbu, package.dbu)
    magic_scale = round(magic.dbu / dbu, 9)
    package_scale = round(package.dbu / dbu, 9)

    def um(value):
        return f"{value * dbu:.4f}".rstrip("0").rstrip(".")

    def where(box):
        return f"({um(box.left)}, {um(box.bottom)})-({um(box.right)}, {um(box.top)}) um"

    # xor every layer
    magic_regions = layer_regions(magic, magic_top, magic_scale)
    package_regions = layer_regions(package, package_top, package_scale)
    for key in sorted(set(magic_regions) | set(package_regions)):
        ours = package_regions.get(key, db.Region())
        theirs = magic_regions.get(key, db.Region())
        if (ours ^ theirs).is_empty():
            continue
        for what, extra in (("Magic's stream-out", theirs - ours), ("the package's GDS", ours - theirs)):
            if not extra.is_empty():
                area = extra.area() * dbu * dbu
                problems.append(f"{name}: layer {key[0]}/{key[1]} has {area:.6g} um2 only in {what}, "
                                f"within {where(extra.bbox())}")

    # compare the labels
    magic_texts = layer_texts(magic, magic_top, magic_scale)
    package_texts = layer_texts(package, package_top, package_scale)
    for what, extra in (("Magic's stream-out", magic_texts - package_texts),
                        ("the package's GDS", package_texts - magic_texts)):
        for layer, datatype, string, x, y in sorted(extra):
            problems.append(f"{name}: label {string!r} on {layer}/{datatype} at ({um(x)}, {um(y)}) um "
                            f"only in {what}")
    return problems


def xor_cell(name, mag_dir, gds_dir, work_dir, timeout=TIMEOUT_S):
    """Stream NAME.mag out of Magic and XOR it against NAME.gds, returning every difference."""
    # check the inputs
    if not CELL_NAME.fullmatch(name):
        return [f"{name}: not a cell name"]
    mag_path = Path(mag_dir) / f"{name}.mag"
    gds_path = Path(gds_dir) / f"{name}.gds"
    missing = [f"{name}: missing {path}" for path in (mag_path, gds_path) if not path.is_file()]
    if missing:
        return missing

    # stream out and compare
    magic_gds, problems = stream(name, mag_dir, Path(work_dir) / name, timeout)
    if problems:
        return [f"{name}: {problem}" for problem in problems]
    return compare(name, magic_gds, gds_path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sable.xor",
                                     description="XOR each cell's .mag, streamed out by Magic, against its GDS.")
    parser.add_argument("--mag", default="build/mag", help="folder of NAME.mag")
    parser.add_argument("--gds", default="build/gds", help="folder of NAME.gds")
    parser.add_argument("--work", default="build/xor", help="folder for the run folders")
    parser.add_argument("--timeout", type=float, default=TIMEOUT_S, help="seconds allowed for each Magic run")
    parser.add_argument("cells", nargs="*", metavar="CELL")
    arguments = parser.parse_args(argv)

    # take every .mag when no cell is named
    cells = arguments.cells or sorted(path.stem for path in Path(arguments.mag).glob("*.mag"))
    if not cells:
        print(f"xor: no .mag files in {arguments.mag}")
        return 1

    # check each cell
    clean = True
    for name in cells:
        problems = xor_cell(name, arguments.mag, arguments.gds, arguments.work, arguments.timeout)
        for problem in problems:
            print(f"xor {problem}", flush=True)
        if not problems:
            print(f"xor {name}: clean", flush=True)
        clean = clean and not problems
    return 0 if clean else 1


if __name__ == "__main__":
    sys.exit(main())
