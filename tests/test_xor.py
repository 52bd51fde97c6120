# XOR check tests

import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from sable import xor

CASES = Path(__file__).parent / "cases" / "xor"
NAME = "xor_case"


@pytest.fixture(scope="session")
def references(tmp_path_factory):
    """Write the reference GDS files from their generator, since no GDS is committed."""
    folder = tmp_path_factory.mktemp("references")
    script = CASES / "make_xor_case_gds.py"
    subprocess.run([sys.executable, str(script), str(folder)], check=True, capture_output=True)
    return folder


@pytest.fixture
def case(tmp_path, references):
    """Copy the clean case into its own mag and gds folders."""
    mag_dir = tmp_path / "mag"
    gds_dir = tmp_path / "gds"
    mag_dir.mkdir()
    gds_dir.mkdir()
    shutil.copy(CASES / f"{NAME}.mag", mag_dir)
    shutil.copy(references / f"{NAME}.gds", gds_dir)
    return mag_dir, gds_dir, tmp_path / "work"


@pytest.fixture(scope="module")
def magic_gds(tmp_path_factory):
    """Stream the clean case out of Magic once for the comparison tests."""
    gds_path, problems = xor.stream(NAME, CASES, tmp_path_factory.mktemp("stream"))
    assert problems == []
    return gds_path


def edit_gds(source, target, change):
    """Write a copy of a GDS file after change(cell) has edited its one cell."""
    library = gdstk.read_gds(str(source))
    change(library.top_level()[0])
    library.write_gds(str(target))
    return target


def test_clean_case_passes(case):
    assert xor.xor_cell(NAME, *case) == []


def test_hierarchy_passes(case, references):
    # stream a parent of two xor_case uses, one mirrored, against a GDS with references
    mag_dir, gds_dir, work_dir = case
    shutil.copy(CASES / "xor_pair.mag", mag_dir)
    shutil.copy(references / "xor_pair.gds", gds_dir)

    assert xor.xor_cell("xor_pair", mag_dir, gds_dir, work_dir) == []


def test_planted_rectangle_fails(case):
    mag_dir, gds_dir, work_dir = case

    # plant one 5 nm square of li1 outside the drawn li1
    edit_gds(gds_dir / f"{NAME}.gds", gds_dir / f"{NAME}.gds",
             lambda cell: cell.add(gdstk.rectangle((1.0, 0.0), (1.005, 0.005), layer=67, datatype=20)))

    problems = xor.xor_cell(NAME, mag_dir, gds_dir, work_dir)
    assert len(problems) == 1
    assert problems[0].startswith(f"{NAME}: layer 67/20 ")
    assert "only in the package's GDS" in problems[0]
    assert "(1, 0)-(1.005, 0.005) um" in problems[0]


def test_missing_cut_fails(magic_gds, tmp_path, references):
    # drop the mcon cut from the package's side
    planted = edit_gds(references / f"{NAME}.gds", tmp_path / f"{NAME}.gds",
                       lambda cell: cell.remove(*[p for p in cell.polygons if (p.layer, p.datatype) == (67, 44)]))

    problems = xor.compare(NAME, magic_gds, planted)
    assert len(problems) == 1
    assert problems[0].startswith(f"{NAME}: layer 67/44 ")
    assert "only in Magic's stream-out" in problems[0]
    assert "(0.105, 0.765)-(0.275, 0.935) um" in problems[0]


def test_planted_layer_fails(magic_gds, tmp_path, references):
    # plant met2, which Magic does not write for this case
    planted = edit_gds(references / f"{NAME}.gds", tmp_path / f"{NAME}.gds",
                       lambda cell: cell.add(gdstk.rectangle((0, 0), (0.14, 0.14), layer=69, datatype=20)))

    assert xor.compare(NAME, magic_gds, planted) == [
        f"{NAME}: layer 69/20 has 0.0196 um2 only in the package's GDS, within (0, 0)-(0.14, 0.14) um"]


@pytest.mark.parametrize("shift_um, clean", [(0, True), (0.0005, False)])
def test_grids_are_compared_on_the_finer(tmp_path, shift_um, clean, references):
    # write the reference again on a 0.5 nm grid, shifted by nothing or by half a nm
    library = gdstk.read_gds(str(references / f"{NAME}.gds"))
    cell = library.top_level()[0]
    for polygon in cell.polygons:
        polygon.translate(shift_um, 0)
    fine = gdstk.Library(NAME, unit=1e-6, precision=5e-10)
    fine.add(cell)
    fine.write_gds(str(tmp_path / f"{NAME}.gds"))

    # compare both ways round
    forward = xor.compare(NAME, references / f"{NAME}.gds", tmp_path / f"{NAME}.gds")
    backward = xor.compare(NAME, tmp_path / f"{NAME}.gds", references / f"{NAME}.gds")
    assert (forward == []) == clean
    assert (backward == []) == clean
    assert len(forward) == len(backward)


def test_moved_label_fails(case):
    mag_dir, gds_dir, work_dir = case

    # move the VGND text by 1 nm
    def move(cell):
        cell.labels[0].origin = (0.188, 0.850)

    edit_gds(gds_dir / f"{NAME}.gds", gds_dir / f"{NAME}.gds", move)

    problems = xor.xor_cell(NAME, mag_dir, gds_dir, work_dir)
    assert problems == [
        f"{NAME}: label 'VGND' on 68/5 at (0.187, 0.85) um only in Magic's stream-out",
        f"{NAME}: label 'VGND' on 68/5 at (0.188, 0.85) um only in the package's GDS",
    ]


def test_label_on_wrong_layer_fails(magic_gds, tmp_path, references):
    # put the text on the pin datatype instead of the label datatype
    def relayer(cell):
        cell.labels[0].texttype = 16

    planted = edit_gds(references / f"{NAME}.gds", tmp_path / f"{NAME}.gds", relayer)

    problems = xor.compare(NAME, magic_gds, planted)
    assert len(problems) == 2
    assert "on 68/5" in problems[0] and "only in Magic's stream-out" in problems[0]
    assert "on 68/16" in problems[1] and "only in the package's GDS" in problems[1]


def test_extra_label_fails(magic_gds, tmp_path, references):
    planted = edit_gds(references / f"{NAME}.gds", tmp_path / f"{NAME}.gds",
                       lambda cell: cell.add(gdstk.Label("VPWR", (0.1, 0.1), layer=68, texttype=5)))

    assert xor.compare(NAME, magic_gds, planted) == [
        f"{NAME}: label 'VPWR' on 68/5 at (0.1, 0.1) um only in the package's GDS"]


def test_wrong_top_cell_fails(magic_gds, tmp_path, references):
    def rename(cell):
        cell.name = "other"

    planted = edit_gds(references / f"{NAME}.gds", tmp_path / f"{NAME}.gds", rename)

    assert xor.compare(NAME, magic_gds, planted) == [f"{NAME}: top cell of the package's GDS is other"]


def test_missing_mag_fails(case):
    mag_dir, gds_dir, work_dir = case
    (mag_dir / f"{NAME}.mag").unlink()

    assert xor.xor_cell(NAME, mag_dir, gds_dir, work_dir) == [f"{NAME}: missing {mag_dir / NAME}.mag"]


def test_missing_gds_fails(case):
    mag_dir, gds_dir, work_dir = case
    (gds_dir / f"{NAME}.gds").unlink()

    assert xor.xor_cell(NAME, mag_dir, gds_dir, work_dir) == [f"{NAME}: missing {gds_dir / NAME}.gds"]


def test_garbled_mag_fails(case):
    mag_dir, gds_dir, work_dir = case

    # spoil one coordinate of the .mag
    mag_path = mag_dir / f"{NAME}.mag"
    mag_path.write_text(mag_path.read_text().replace("rect 9 9 43 129", "rect 9 9 4x3 129"))

    problems = xor.xor_cell(NAME, mag_dir, gds_dir, work_dir)
    assert any("Magic error" in problem and "format error" in problem for problem in problems)


def test_wrong_kit_mag_fails(case):
    mag_dir, gds_dir, work_dir = case

    # name a kit that is not installed
    mag_path = mag_dir / f"{NAME}.mag"
    mag_path.write_text(mag_path.read_text().replace("tech sky130A", "tech nokit"))

    problems = xor.xor_cell(NAME, mag_dir, gds_dir, work_dir)
    assert any('has technology "nokit"' in problem for problem in problems)


def test_garbled_gds_fails(case):
    mag_dir, gds_dir, work_dir = case
    (gds_dir / f"{NAME}.gds").write_bytes(b"not a GDS stream\n")

    problems = xor.xor_cell(NAME, mag_dir, gds_dir, work_dir)
    assert len(problems) == 1
    assert problems[0].startswith(f"{NAME}: the package's GDS cannot be read")


def test_missing_magic_fails(case, monkeypatch):
    monkeypatch.setattr(xor, "MAGIC", str(case[2] / "magic"))

    problems = xor.xor_cell(NAME, *case)
    assert len(problems) == 1
    assert problems[0].startswith(f"{NAME}: Magic cannot be started")


def test_timeout_fails(case):
    assert xor.xor_cell(NAME, *case, timeout=0.01) == [f"{NAME}: Magic passed its time-out of 0.01 s"]


def normal_run(gds_path):
    """A normal Magic printout of the clean case."""
    return "\n".join([
        'Loading "magic_stream.tcl" from command line.',
        f"Cell {NAME} read from path {CASES}",
        f"   Generating output for cell {NAME}",
        f"sable-xor: wrote {gds_path}",
        "Mask-hint property number of values is not divisible by four.  Truncated.",
        f'"{NAME}" has a zero timestamp; it should be written out',
        "    to establish a correct timestamp.",
    ])


def test_normal_messages_pass(tmp_path):
    gds_path = tmp_path / f"{NAME}.gds"
    assert xor.magic_problems(NAME, CASES, gds_path, normal_run(gds_path)) == []


@pytest.mark.parametrize("line, kind", [
    ("Cannot open /x/y.gds to write GDS-II stream output", "Magic error"),
    ('Error parsing "magic_stream.tcl": invalid command name "nosuch"', "Magic error"),
    ("Mask-hint property number of values is not divisible by four. Truncated.", "unexpected Magic message"),
    ('Unrecognized layer (type) name "metalz"', "Magic error"),
    ("Creating new cell", "unexpected Magic message"),
])
def test_other_messages_fail(tmp_path, line, kind):
    gds_path = tmp_path / f"{NAME}.gds"
    problems = xor.magic_problems(NAME, CASES, gds_path, normal_run(gds_path) + "\n" + line)
    assert problems == [f"{kind}: {line}"]


def test_unfinished_run_fails(tmp_path):
    gds_path = tmp_path / f"{NAME}.gds"
    output = normal_run(gds_path).replace(f"sable-xor: wrote {gds_path}", "")
    assert xor.magic_problems(NAME, CASES, gds_path, output) == ["Magic did not finish the stream-out"]


def test_cell_from_other_folder_fails(tmp_path):
    gds_path = tmp_path / f"{NAME}.gds"
    output = normal_run(gds_path).replace(f"read from path {CASES}", f"read from path {tmp_path}")
    assert xor.magic_problems(NAME, CASES, gds_path, output) == [
        f"Magic read {NAME} from {tmp_path}, not from {CASES}"]



def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "sable.xor", *arguments], capture_output=True, text=True,
                          cwd=Path(__file__).parent.parent)


def test_cli_clean(case):
    mag_dir, gds_dir, work_dir = case
    result = run_cli("--mag", str(mag_dir), "--gds", str(gds_dir), "--work", str(work_dir))
    assert result.returncode == 0
    assert result.stdout == f"xor {NAME}: clean\n"


def test_cli_difference_fails(case):
    mag_dir, gds_dir, work_dir = case
    (gds_dir / f"{NAME}.gds").unlink()
    result = run_cli("--mag", str(mag_dir), "--gds", str(gds_dir), "--work", str(work_dir), NAME)
    assert result.returncode == 1
    assert result.stdout == f"xor {NAME}: missing {gds_dir / NAME}.gds\n"


def test_cli_without_cells_fails(tmp_path):
    result = run_cli("--mag", str(tmp_path), "--gds", str(tmp_path), "--work", str(tmp_path / "work"))
    assert result.returncode == 1
    assert result.stdout == f"xor: no .mag files in {tmp_path}\n"


def test_widened_licon_of_inv_x2_fails(tmp_path):
    # the licon fault of the random draw on sable_inv_x2: the pfet drain cut widened by
    # 0.04 um toward its gate, to 0.21 um, where no li1 covers the added part
    from sable import gds, mag, rules
    from sable.leaves import sable_inv_x2
    rule_set = rules.load()
    cell = sable_inv_x2.draw(rule_set, rule_set.template(rule_set.default_height_pitches))
    mag_dir, gds_dir = tmp_path / "mag", tmp_path / "gds"
    mag_dir.mkdir()
    gds_dir.mkdir()
    mag.write(cell, mag_dir / "sable_inv_x2.mag")
    gds.write(cell, gds_dir / "sable_inv_x2.gds")
    assert xor.xor_cell("sable_inv_x2", mag_dir, gds_dir, tmp_path / "work") == []

    def nm(polygon):
        return [tuple(round(v * 1000) for v in corner) for corner in polygon.bounding_box()]

    def widen(top):
        cuts = [p for p in top.polygons if (p.layer, p.datatype) == (66, 44) and nm(p) == [(605, 1795), (775, 1965)]]
        assert len(cuts) == 1
        top.remove(*cuts)
        top.add(gdstk.rectangle((0.565, 1.795), (0.775, 1.965), layer=66, datatype=44))

    edit_gds(gds_dir / "sable_inv_x2.gds", gds_dir / "sable_inv_x2.gds", widen)
    assert xor.xor_cell("sable_inv_x2", mag_dir, gds_dir, tmp_path / "work") == [
        "sable_inv_x2: layer 66/44 has 0.0068 um2 only in the package's GDS, within (0.565, 1.795)-(0.605, 1.965) um"]
