# Sizing and layout strategy

import dataclasses
import math
from dataclasses import dataclass
from decimal import Decimal
from enum import StrEnum

from sable.rules import Rules, Template, load

GRID_NM = 5

# Give each function its devices as (input, kind, depth of the series stack it sits in).
FUNCTIONS = {
    "INV": (("A", "nfet", 1), ("A", "pfet", 1)),
    "NAND3": (
        ("A", "nfet", 3), ("B", "nfet", 3), ("C", "nfet", 3),
        ("A", "pfet", 1), ("B", "pfet", 1), ("C", "pfet", 1),
    ),
    "NOR2": (("A", "nfet", 1), ("B", "nfet", 1), ("A", "pfet", 2), ("B", "pfet", 2)),
    "AOI21": (
        ("A1", "nfet", 2), ("A2", "nfet", 2), ("B1", "nfet", 1),
        ("A1", "pfet", 2), ("A2", "pfet", 2), ("B1", "pfet", 2),
    ),
}
GATES = ("INV_X1", "INV_X2", "INV_X4", "NAND3_X1", "NAND3_X2", "NAND3_X4", "NOR2_X1", "AOI21_X1")


class StrategyError(Exception):
    """A gate or a rule set that the strategy rule cannot serve."""


class Strategy(StrEnum):
    PLAIN = "plain"
    FOLDED = "folded"
    OUTPUT_BUFFER = "output buffer"
    NO_FIT = "does not fit"


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    stage: str
    sized_width_nm: int
    width_nm: int
    fingers: int
    finger_width_nm: int
    widened: bool

    @property
    def drawn_width_nm(self) -> int:
        return self.fingers * self.finger_width_nm


@dataclass(frozen=True)
class Stage:
    name: str
    function: str
    drive: int
    devices: tuple[Device, ...]

    @property
    def fingers(self) -> int:
        return max(device.fingers for device in self.devices)


@dataclass(frozen=True)
class Decision:
    gate: str
    height_pitches: int
    strategy: Strategy
    stages: tuple[Stage, ...]

    @property
    def devices(self) -> tuple[Device, ...]:
        return tuple(device for stage in self.stages for device in stage.devices)

    @property
    def fingers(self) -> int:
        return max(stage.fingers for stage in self.stages)


def round_up(value, step: int = GRID_NM) -> int:
    """Round a non-negative width in nm up to the grid."""
    return math.ceil(Decimal(value) / step) * step


def finger_width(width_nm: int, fingers: int) -> int:
    # Divide whole nm exactly, because a Decimal quotient rounds past 28 digits.
    return -(-width_nm // (fingers * GRID_NM)) * GRID_NM


def fewest_fingers(width_nm: int, limit_nm: int) -> int:
    """Fewest fingers of width_nm that each stay within limit_nm once rounded up to the grid."""
    # A finger rounded up to the grid stays within the limit exactly when it is within the grid below it.
    room = limit_nm - limit_nm % GRID_NM
    if room <= 0:
        raise StrategyError(f"a row of {limit_nm} nm holds no finger on the {GRID_NM} nm grid")
    return max(1, -(-width_nm // room))


def fingers_for(width_nm: int, limit_nm: int, min_width_nm: int) -> tuple[int, int] | None:
    """Fewest fingers whose width lies from min_width_nm to limit_nm, with that width."""
    fingers = fewest_fingers(width_nm, limit_nm)
    width = finger_width(width_nm, fingers)
    if width < min_width_nm:
        return None
    return fingers, width


def fit_device(width_nm: int, limit_nm: int, min_width_nm: int) -> tuple[int, int, int]:
    """Width, fingers and finger width, widened to the next width that can be fingered."""
    if limit_nm < min_width_nm:
        raise StrategyError(f"a row of {limit_nm} nm holds no finger of {min_width_nm} nm")
    fit = fingers_for(width_nm, limit_nm, min_width_nm)
    if fit is not None:
        return (width_nm,) + fit

    # Widen in grid steps past the widest device whose fingers round below the minimum.
    # A wider device needs no more fingers, because the narrowest finger still fits the row.
    fingers = fewest_fingers(width_nm, limit_nm)
    below = fingers * (-(-min_width_nm // GRID_NM) - 1) * GRID_NM
    width = width_nm + ((below - width_nm) // GRID_NM + 1) * GRID_NM
    fit = fingers_for(width, limit_nm, min_width_nm)
    if fit is None:
        raise StrategyError(f"no fingering of {width} nm fits a row of {limit_nm} nm")
    return (width,) + fit


def fitting(gate: str, template: Template, rules: Rules) -> Decision:
    """The strategy rule's decision for a gate that fits, or the rule's refusal."""
    decision = strategy_for(gate, template, rules)
    if decision.strategy == Strategy.NO_FIT:
        raise StrategyError(f"{gate} does not fit at {template.height_pitches} pitches (strategy rule)")
    return decision


def parse_gate(gate: str) -> tuple[str, int]:
    function, _, drive = gate.rpartition("_X")
    if function not in FUNCTIONS or drive not in ("1", "2", "4"):
        raise StrategyError(f"unknown gate {gate!r} (gates are {', '.join(GATES)})")
    return function, int(drive)


def sized_width(kind: str, depth: int, drive: int, template: Template, rules: Rules) -> int:
    """Width from the sizing study, rounded up to the grid."""
    stack = {"nfet": template.stack_n, "pfet": template.stack_p}[kind]
    if depth > 1 and stack[depth] is None:
        raise StrategyError(f"the sizing gives no width for a stack of {depth} {kind}s")
    factor = Decimal(repr(stack[depth])) if depth > 1 else Decimal(1)
    if kind == "pfet":
        factor *= Decimal(repr(template.pn_ratio))
    return round_up(rules.min_width_nm * factor * drive)


def size_stage(name: str, function: str, drive: int, template: Template, rules: Rules) -> Stage:
    limits = {"nfet": template.nfet_finger_max, "pfet": template.pfet_finger_max}
    devices = []
    for gate_input, kind, depth in FUNCTIONS[function]:
        sized = sized_width(kind, depth, drive, template, rules)
        width, fingers, width_of_finger = fit_device(sized, limits[kind], rules.min_width_nm)
        devices.append(
            Device(
                name=f"{kind}_{gate_input}",
                kind=kind,
                stage=name,
                sized_width_nm=sized,
                width_nm=width,
                fingers=fingers,
                finger_width_nm=width_of_finger,
                widened=width != sized,
            )
        )
    return Stage(name=name, function=function, drive=drive, devices=equalise(devices, rules.min_width_nm))


def equalise(devices: list[Device], min_width_nm: int) -> tuple[Device, ...]:
    """Give every device the stage's most fingers where each finger stays at least the minimum width."""
    most = max(device.fingers for device in devices)
    equalised = []
    for device in devices:
        width_of_finger = finger_width(device.width_nm, most)
        if device.fingers < most and width_of_finger >= min_width_nm:
            device = dataclasses.replace(device, fingers=most, finger_width_nm=width_of_finger)
        equalised.append(device)
    return tuple(equalised)


def strategy_for(gate: str, template: Template, rules: Rules) -> Decision:
    function, drive = parse_gate(gate)

    # try one stage
    single = size_stage("logic", function, drive, template, rules)
    if single.fingers == 1:
        return Decision(gate, template.height_pitches, Strategy.PLAIN, (single,))
    if single.fingers <= rules.max_fingers:
        return Decision(gate, template.height_pitches, Strategy.FOLDED, (single,))

    # try logic stage, inner inverter and output inverter
    # The inner inverter keeps the function inverting, so the output stage alone carries the drive.
    buffered = (
        size_stage("logic", function, 1, template, rules),
        size_stage("inner", "INV", 1, template, rules),
        size_stage("output", "INV", drive, template, rules),
    )
    if all(stage.fingers <= rules.max_fingers for stage in buffered):
        return Decision(gate, template.height_pitches, Strategy.OUTPUT_BUFFER, buffered)
    return Decision(gate, template.height_pitches, Strategy.NO_FIT, (single,))


def choose_max_fingers(rules: Rules) -> int:
    """Smallest max_fingers at the default height with NAND3_X2 folded and NAND3_X4 buffered."""
    template = rules.template(rules.default_height_pitches)
    most = size_stage("logic", "NAND3", 4, template, rules).fingers
    outcomes = []
    for max_fingers in range(1, most + 1):
        trial = dataclasses.replace(rules, max_fingers=max_fingers)
        x2 = strategy_for("NAND3_X2", template, trial).strategy
        x4 = strategy_for("NAND3_X4", template, trial).strategy
        if x2 == Strategy.FOLDED and x4 == Strategy.OUTPUT_BUFFER:
            return max_fingers
        outcomes.append(f"{max_fingers}: NAND3_X2 {x2}, NAND3_X4 {x4}")
    raise StrategyError(
        f"no max_fingers makes NAND3_X2 fold and NAND3_X4 use the output buffer at "
        f"{template.height_pitches} pitches ({'; '.join(outcomes)})"
    )


def main() -> None:
    loaded = load()
    print(f"rule file {loaded.path}, max_fingers {loaded.max_fingers}")
    for height in loaded.heights_pitches:
        template = loaded.template(height)
        print(
            f"{height} pitches: finger limits nfet {template.nfet_finger_max} nm, "
            f"pfet {template.pfet_finger_max} nm"
        )
        for gate in GATES:
            decision = strategy_for(gate, template, loaded)
            stages = ", ".join(
                f"{stage.name} {stage.function} X{stage.drive} nfet {describe(stage, 'nfet')} "
                f"pfet {describe(stage, 'pfet')}"
                for stage in decision.stages
            )
            print(f"  {gate:9} {decision.strategy:14} {stages}")


def describe(stage: Stage, kind: str) -> str:
    """Fingers of one kind in a stage, with a star on widened devices."""
    devices = [device for device in stage.devices if device.kind == kind]
    return "/".join(
        f"{device.fingers}x{device.finger_width_nm}{'*' if device.widened else ''}" for device in devices
    )


if __name__ == "__main__":
    main()
