# SKY130 sizing study

import datetime
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from sable import spice

PROJECT_ROOT = Path(__file__).resolve().parent.parent
BENCH_FOLDER = PROJECT_ROOT / "benches" / "sizing"
RUN_FOLDER = PROJECT_ROOT / "build" / "sizing"
RESULT_PATH = BENCH_FOLDER / "sizing.json"
COMMAND = "python3 -m sable.sizing"

CORNER = "tt"
MODEL_FILE = "sky130_tt.spice"
CELL_FILE = "cells.sp"
PN_DECK = "pn_ratio.sp"
CHECK_DECK = "stack_check.sp"
STACK_DEPTHS = (2, 3, 4)
STEP = 0.05
VDD = 1.8
TIMEOUT_S = 300

ERROR_LINE = re.compile(r"\berror\b|\bfatal\b", re.IGNORECASE)


class SizingError(Exception):
    pass


def crossing_time(times, values, level, rising):
    """Return the first time at which values cross level in the given direction."""

    # check the waveform
    if len(times) != len(values) or len(times) < 2:
        raise SizingError(f"waveform needs matching time and value lists, got {len(times)} and {len(values)}")

    # interpolate the first crossing linearly
    for k in range(1, len(times)):
        before, after = values[k - 1], values[k]
        if rising and before < level <= after or not rising and before > level >= after:
            fraction = (level - before) / (after - before)
            return times[k - 1] + fraction * (times[k] - times[k - 1])
    edge = "rising" if rising else "falling"
    raise SizingError(f"waveform never crosses {level} V {edge}")


def least_mean(points):
    """Return the ratio of the (ratio, fall, rise) point with the least mean delay."""

    # rank the points by mean delay, lower ratio first on a tie
    if not points:
        raise SizingError("no P/N points to choose from")
    ordered = sorted(points, key=lambda point: point[0])
    best = min(ordered, key=lambda point: (point[1] + point[2]) / 2)

    # Refuse an optimum on the end of the sweep, because the true one may lie beyond it.
    if best[0] in (ordered[0][0], ordered[-1][0]):
        raise SizingError(f"least mean delay at P/N {best[0]}, the end of the sweep {ordered[0][0]} to {ordered[-1][0]}")
    return best[0]


def stack_factor(factors, delays, target):
    """Return the factor at which the falling delay curve meets target, or None if it never does."""

    # check the sweep
    if len(factors) != len(delays) or not factors:
        raise SizingError(f"stack sweep needs matching factor and delay lists, got {len(factors)} and {len(delays)}")
    if any(later <= earlier for earlier, later in zip(factors, factors[1:])):
        raise SizingError(f"stack factors are not increasing: {factors}")
    if delays[0] <= target:
        raise SizingError(f"stack at factor {factors[0]} is already as fast as the reference ({delays[0]} <= {target})")

    # Interpolate in 1/f, because the delay of a widened stack falls nearly as a + b/f.
    for k in range(1, len(factors)):
        if delays[k] <= target:
            low, high = 1 / factors[k - 1], 1 / factors[k]
            fraction = (delays[k - 1] - target) / (delays[k - 1] - delays[k])
            return 1 / (low + fraction * (high - low))
    return None


def round_step(value):
    """Round a ratio or factor to the study's step of 0.05."""
    return round(round(value / STEP) * STEP, 2)


def check_output(name, returncode, text):
    """Fail on a non-zero exit or an ngspice error line."""
    if returncode != 0:
        raise SizingError(f"{name}: ngspice exited with {returncode}")
    for line in text.splitlines():
        if ERROR_LINE.search(line):
            raise SizingError(f"{name}: ngspice reported: {line.strip()}")


def parse_records(name, text, keys):
    """Read every 'sizing KEY VALUE ...' line that holds exactly the given keys."""
    records = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "sizing":
            continue
        if len(words) % 2 == 0 or len(set(words[1::2])) != len(words[1::2]):
            raise SizingError(f"{name}: garbled line {line.strip()!r}")

        # pair keys with values
        pairs = dict(zip(words[1::2], words[2::2]))
        if set(pairs) == set(keys) and len(pairs) == len(keys):
            record = {}
            for key in keys:
                try:
                    value = float(pairs[key])
                except ValueError:
                    raise SizingError(f"{name}: {key} is not a number in {line.strip()!r}") from None
                if not math.isfinite(value) or value <= 0:
                    raise SizingError(f"{name}: {key} is not a positive number in {line.strip()!r}")
                record[key] = value
            records.append(record)
        elif set(pairs) & set(keys):
            raise SizingError(f"{name}: expected keys {' '.join(keys)} in {line.strip()!r}")
    if not records:
        raise SizingError(f"{name}: no line with {' '.join(keys)} in the ngspice output")
    return records


def write_models(folder):
    """Fill the run folder with the tt models, the sign-off's options and the kit's spinit."""
    try:
        spice.prepare(folder, CORNER, MODEL_FILE)
    except spice.SpiceError as error:
        raise SizingError(str(error)) from None


def prepare(folder, decks):
    """Fill a run folder with the models, the cells and the given decks."""
    write_models(folder)
    for deck in (CELL_FILE, *decks):
        source = BENCH_FOLDER / deck
        if not source.is_file():
            raise SizingError(f"deck {source} not found")
        shutil.copyfile(source, folder / deck)


def run_deck(folder, deck):
    """Run one deck in batch mode and return its checked output."""
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S
        )
    except FileNotFoundError:
        raise SizingError("ngspice not found on PATH") from None
    except subprocess.TimeoutExpired:
        raise SizingError(f"{deck}: ngspice ran longer than {TIMEOUT_S} s") from None
    text = result.stdout + result.stderr
    (folder / (Path(deck).stem + ".log")).write_text(text)
    check_output(deck, result.returncode, text)
    return text


def ngspice_version():
    """Return the version line of ngspice."""
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    except FileNotFoundError:
        raise SizingError("ngspice not found on PATH") from None
    match = re.search(r"ngspice-(\S+)", result.stdout)
    if not match:
        raise SizingError(f"no version in the output of ngspice -v: {result.stdout.strip()!r}")
    return f"ngspice-{match.group(1)}"


def pn_study(folder):
    """Run the P/N deck and pick the ratio of least mean FO4 delay."""
    text = run_deck(folder, PN_DECK)
    sweep = parse_records(PN_DECK, text, ("pn", "tphl", "tplh"))
    currents = parse_records(PN_DECK, text, ("idsat_nfet", "idsat_pfet"))[-1]

    # pick the ratio
    points = sorted((round(record["pn"], 4), record["tphl"], record["tplh"]) for record in sweep)
    ratio = round_step(least_mean(points))
    fall, rise = next((point[1], point[2]) for point in points if abs(point[0] - ratio) < 1e-6)
    return {
        "pn_ratio": ratio,
        "fo4_delay_ps": {"fall": ps(fall), "rise": ps(rise), "mean": ps((fall + rise) / 2)},
        "idsat_ua": {"nfet": round(currents["idsat_nfet"] * 1e6, 2), "pfet": round(currents["idsat_pfet"] * 1e6, 2)},
        "dc_current_ratio": round(currents["idsat_nfet"] / currents["idsat_pfet"], 2),
        "pn_sweep": [[point[0], ps(point[1]), ps(point[2])] for point in points],
    }


def stack_study(folder, kind, depth):
    """Run one stack deck and find its stack factor."""
    deck = f"stack_{kind}{depth}.sp"
    positions = tuple(f"pos{k}" for k in range(1, depth + 1))
    records = parse_records(deck, run_deck(folder, deck), ("fs", "ref", *positions))

    # take the worst input at each factor
    references = [record["ref"] for record in records]
    if max(references) > 1.01 * min(references):
        raise SizingError(f"{deck}: the reference delay moved from {min(references)} to {max(references)}")
    reference = references[0]
    factors = [record["fs"] for record in records]
    worst = [max(record[position] for position in positions) for record in records]
    factor = stack_factor(factors, worst, reference)

    # name the worst input at the sweep point nearest the factor
    nearest = records[-1] if factor is None else min(records, key=lambda record: abs(record["fs"] - factor))
    worst_input = max(range(depth), key=lambda k: nearest[positions[k]]) + 1
    return {
        "factor": None if factor is None else round_step(factor),
        "factor_unrounded": None if factor is None else round(factor, 3),
        "reference_ps": ps(reference),
        "worst_input": worst_input,
        "last_factor_swept": round(factors[-1], 3),
        "worst_ps_at_last_factor": ps(worst[-1]),
    }


def stack_cross_check(folder, pn_ratio, factor):
    """Time a NAND2 at factor and at twice it against the X1 inverter on an ideal ramp."""
    prepare(folder, (CHECK_DECK,))
    (folder / "check_params.spice").write_text(f".param pn={pn_ratio} fs={factor}\n")
    run_deck(folder, CHECK_DECK)

    # read the waveforms
    table = folder / "stack_check.txt"
    if not table.is_file():
        raise SizingError(f"{CHECK_DECK}: no waveform file {table}")
    lines = table.read_text().split("\n")
    names = lines[0].split()
    try:
        rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    except ValueError:
        raise SizingError(f"{table}: garbled waveform row") from None
    if not rows or any(len(row) != len(names) for row in rows):
        raise SizingError(f"{table}: waveform rows do not match the header {names}")
    columns = {name: [row[k] for row in rows] for k, name in enumerate(names)}

    # measure each fall from the input's rise
    times = columns["time"]
    start = crossing_time(times, columns["v(in)"], VDD / 2, rising=True)
    delays = {
        name: crossing_time(times, columns[f"v({name})"], VDD / 2, rising=False) - start
        for name in ("ref", "out_a", "out_b", "double_a", "double_b")
    }
    return {
        "reference_ps": ps(delays["ref"]),
        "ratio": max(delays["out_a"], delays["out_b"]) / delays["ref"],
        "ratio_at_double": max(delays["double_a"], delays["double_b"]) / delays["ref"],
    }


def ps(seconds):
    return round(seconds * 1e12, 2)


def say(message):
    print(f"sizing: {message}", flush=True)


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    result_path = Path(args[0]).resolve() if args else RESULT_PATH
    start = time.monotonic()
    version = ngspice_version()
    say(f"{version}, run folder {RUN_FOLDER.relative_to(PROJECT_ROOT)}")

    # prepare the run folder
    stack_decks = [f"stack_{kind}{depth}.sp" for kind in "np" for depth in STACK_DEPTHS]
    prepare(RUN_FOLDER, (PN_DECK, *stack_decks))
    say(f"models: {CORNER} section of {spice.kit_library()}")

    # find the P/N ratio
    pn = pn_study(RUN_FOLDER)
    delays = pn["fo4_delay_ps"]
    say(
        f"{PN_DECK}: P/N {pn['pn_ratio']}, FO4 fall {delays['fall']} ps, rise {delays['rise']} ps, "
        f"DC current ratio {pn['dc_current_ratio']}"
    )

    # Run the six stack decks side by side, each ngspice on one thread.
    (RUN_FOLDER / "chosen_pn.spice").write_text(f".param pn={pn['pn_ratio']}\n")
    jobs = [(kind, depth) for kind in "np" for depth in STACK_DEPTHS]
    with ThreadPoolExecutor(max_workers=max(1, min(len(jobs), os.cpu_count() or 1))) as pool:
        futures = {job: pool.submit(stack_study, RUN_FOLDER, *job) for job in jobs}
        stacks = {}
        for (kind, depth), future in futures.items():
            stacks[f"{kind}{depth}"] = future.result()
            found = stacks[f"{kind}{depth}"]
            if found["factor"] is None:
                outcome = (
                    f"never as fast as the inverter up to factor {found['last_factor_swept']} "
                    f"({found['worst_ps_at_last_factor']} ps against {found['reference_ps']} ps)"
                )
            else:
                outcome = f"factor {found['factor']} (worst input {found['worst_input']})"
            say(f"stack_{kind}{depth}.sp: {outcome}")

    # check the two-nfet factor on its own deck
    check = stack_cross_check(RUN_FOLDER / "check", pn["pn_ratio"], stacks["n2"]["factor"])
    say(
        f"{CHECK_DECK}: NAND2 at factor {stacks['n2']['factor']} takes {check['ratio']:.3f} times the inverter's fall, "
        f"at twice the factor {check['ratio_at_double']:.3f} times"
    )

    # write the figures
    result = {
        "generated_by": COMMAND,
        "date": datetime.date.today().isoformat(),
        "tool": version,
        "models": f"{spice.LIBRARY} section {CORNER}",
        "vdd": VDD,
        "temp_c": 25,
        "gmin": spice.gmin(),
        "pn_ratio": pn["pn_ratio"],
        "stack_n": {str(depth): stacks[f"n{depth}"]["factor"] for depth in STACK_DEPTHS},
        "stack_p": {str(depth): stacks[f"p{depth}"]["factor"] for depth in STACK_DEPTHS},
        "dc_current_ratio": pn["dc_current_ratio"],
        "idsat_ua": pn["idsat_ua"],
        "fo4_delay_ps": pn["fo4_delay_ps"],
        "stacks": stacks,
        "stack_n2_check": {
            "factor": stacks["n2"]["factor"],
            "reference_ps": check["reference_ps"],
            "ratio": round(check["ratio"], 3),
            "ratio_at_double": round(check["ratio_at_double"], 3),
        },
        "pn_sweep": pn["pn_sweep"],
    }
    result_path.parent.mkdir(parents=True, exist_ok=True)
    result_path.write_text(json.dumps(result, indent=2) + "\n")
    say(f"wrote {result_path} in {time.monotonic() - start:.1f} s")


if __name__ == "__main__":
    try:
        main()
    except SizingError as error:
        print(f"sizing: error: {error}", file=sys.stderr)
        sys.exit(1)
