# Array partition

from dataclasses import dataclass, field
from pathlib import Path

from .cells import CellError

# the kit's two-terminal diode, as an antenna diode in an array holds it
DIODES = ('sky130_fd_pr__diode_pw2nd_05v5',)


class PartitionError(CellError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    terminals: tuple
    rest: str

    @property
    def channel(self):
        """The drain and source nets, or a diode's two nets."""
        if len(self.terminals) == 2:
            return self.terminals
        return (self.terminals[0], self.terminals[2])

    @property
    def gate(self):
        """The gate net; a diode has none."""
        return self.terminals[1] if len(self.terminals) == 4 else None


@dataclass(frozen=True)
class Capacitor:
    name: str
    nets: tuple
    value: str


@dataclass(frozen=True)
class Netlist:
    name: str
    ports: tuple
    devices: tuple
    capacitors: tuple


@dataclass(frozen=True)
class Part:
    name: str
    pins: tuple
    nets: frozenset
    devices: tuple
    capacitors: tuple = field(default=())


def read(path, name):
    """The devices and capacitors of one subcircuit of an extracted netlist.

    Magic writes four-terminal X lines, two-terminal X lines for the kit's diode and
    two-terminal C lines; any other line of the subcircuit fails, because a part cut from a
    netlist that it cannot read would leave it out.
    """
    path = Path(path)
    if not path.is_file():
        raise PartitionError(f'{path} is missing')
    ports, devices, capacitors = None, [], []
    ended = False
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        where = f'{path} line {number}'
        if not words or words[0].startswith('*'):
            continue
        head = words[0].lower()
        if head == '.subckt':
            if len(words) < 2 or words[1] != name:
                raise PartitionError(f'{where}: a subcircuit other than {name}')
            if ports is not None:
                raise PartitionError(f'{where}: {name} begins twice')
            ports = tuple(words[2:])
            continue
        if ports is None or ended:
            raise PartitionError(f'{where} lies outside the subcircuit {name}: {line.strip()!r}')
        if head == '.ends':
            ended = True
        elif head.startswith('x') and len(words) >= 4 and words[3] in DIODES:
            if '=' in ''.join(words[1:4]):
                raise PartitionError(f'{where}: a diode needs two nets and a model: {line.strip()!r}')
            devices.append(Device(words[0], tuple(words[1:3]), ' '.join(words[3:])))
        elif head.startswith('x'):
            if len(words) < 6 or '=' in ''.join(words[1:6]):
                raise PartitionError(f'{where}: a device needs four nets and a model: {line.strip()!r}')
            devices.append(Device(words[0], tuple(words[1:5]), ' '.join(words[5:])))
        elif head.startswith('c'):
            if len(words) != 4:
                raise PartitionError(f'{where}: a capacitor needs two nets and a value: {line.strip()!r}')
            capacitors.append(Capacitor(words[0], tuple(words[1:3]), words[3]))
        else:
            raise PartitionError(f'{where} cannot be read: {line.strip()!r}')
    if ports is None:
        raise PartitionError(f'{path} has no subcircuit {name}')
    if not ended:
        raise PartitionError(f'{path}: {name} has no .ends')
    names = [item.name for item in (*devices, *capacitors)]
    if len(set(names)) != len(names):
        raise PartitionError(f'{path}: {name} names an element twice')
    return Netlist(name, ports, tuple(devices), tuple(capacitors))


def cut(netlist, name, pins, supplies, others=()):
    """The part of a netlist that a gate's arcs reach, from the gate's pin nets.

    The part grows through every device with a terminal on one of its nets, stopping at the
    supplies. It holds every capacitance on its nets. The pins of every other gate are given in
    others, and a part that reaches one of them fails, since that net is shared by two gates.
    """
    supplies = set(supplies)
    missing = [pin for pin in pins if pin not in netlist.ports]
    if missing:
        raise PartitionError(f'{netlist.name} has no port {missing[0]} for the part {name}')
    foreign = {pin: owner for owner, owned in others for pin in owned}
    nets = set(pins)
    devices = []
    remaining = list(netlist.devices)
    grown = True
    while grown:
        grown = False
        for device in list(remaining):
            if not nets.intersection(device.terminals):
                continue
            remaining.remove(device)
            devices.append(device)
            for net in device.terminals:
                if net in supplies or net in nets:
                    continue
                if net in foreign:
                    raise PartitionError(f'{netlist.name}: net {net} is shared by {name} and {foreign[net]}, '
                                         f'through {device.name}')
                nets.add(net)
                grown = True
    capacitors = tuple(capacitor for capacitor in netlist.capacitors if nets.intersection(capacitor.nets))
    part = Part(name, tuple(pins), frozenset(nets), tuple(devices), capacitors)
    check(part, netlist, supplies)
    return part


def check(part, netlist, supplies):
    """Fail on a part that leaves out a device or capacitance on one of its nets, or holds an element twice."""
    supplies = set(supplies)
    held = {device.name for device in part.devices}
    if len(held) != len(part.devices):
        raise PartitionError(f'the part {part.name} holds a device twice')
    for device in netlist.devices:
        if device.name in held:
            continue
        on = [net for net in device.channel if net in part.nets]
        if on:
            raise PartitionError(f'the part {part.name} leaves out {device.name}, whose source or drain is on '
                                 f'its net {on[0]}')
        if device.gate in part.nets:
            raise PartitionError(f'the part {part.name} leaves out {device.name}, whose gate is on its net '
                                 f'{device.gate}')
    for device in part.devices:
        outside = [net for net in device.terminals if net not in part.nets and net not in supplies]
        if outside:
            raise PartitionError(f'the part {part.name} holds {device.name}, whose net {outside[0]} it does not hold')
    kept = {capacitor.name for capacitor in part.capacitors}
    for capacitor in netlist.capacitors:
        if capacitor.name not in kept and part.nets.intersection(capacitor.nets):
            raise PartitionError(f'the part {part.name} leaves out {capacitor.name} on its net '
                                 f'{next(net for net in capacitor.nets if net in part.nets)}')


def partition(netlist, gates, supplies):
    """One part for each gate, given as (name, pins) pairs, none sharing a net with another."""
    parts = []
    for name, pins in gates:
        others = [(other, owned) for other, owned in gates if other != name]
        parts.append(cut(netlist, name, pins, supplies, others))
    owner = {}
    for part in parts:
        for net in part.nets:
            if net in owner:
                raise PartitionError(f'{netlist.name}: net {net} is shared by {owner[net]} and {part.name}')
            owner[net] = part.name
    return parts


def subcircuit(part, ports, supplies):
    """The part as a subcircuit whose ports are its pins and the supplies.

    The far end of a capacitance to a net outside the part goes to ground, since that net is
    held at DC by its idle gate or by an ideal source.
    """
    keep = part.nets | set(supplies)
    lines = [f'* {part.name}, cut from the extracted netlist by sable.characterize.partition',
             f'.subckt {part.name} ' + ' '.join(ports)]
    for device in part.devices:
        lines.append(f'{device.name} ' + ' '.join(device.terminals) + f' {device.rest}')
    for capacitor in part.capacitors:
        nets = [net if net in keep else '0' for net in capacitor.nets]
        lines.append(f'{capacitor.name} {nets[0]} {nets[1]} {capacitor.value}')
    lines.append(f'.ends {part.name}')
    return '\n'.join(lines) + '\n'


def signature(part, prefix, supplies):
    """The part's circuit as text that names no net of the array, or None where it cannot be given.

    Pins take their leaf pin names, a capacitance's far end outside the part is ground, and each
    inner net is named by its place among the devices and capacitances around it, refined until
    every inner net differs from every other. Two parts with the same text are the same circuit,
    element for element; parts whose inner nets cannot all be told apart get no text.
    """
    supplies = set(supplies)
    fixed = {net: net for net in supplies}
    for pin in part.pins:
        if not pin.startswith(f'{prefix}_'):
            raise PartitionError(f'the part {part.name} has pin {pin} outside its instance {prefix}')
        fixed[pin] = pin[len(prefix) + 1:]
    inner = sorted(part.nets - set(part.pins))
    devices = [describe(device) for device in part.devices]
    capacitors = [(tuple(net if net in part.nets or net in supplies else '0' for net in capacitor.nets),
                   capacitor.value) for capacitor in part.capacitors]

    def label(net, colours):
        return fixed.get(net) or ('0' if net == '0' else f'#{colours[net]}')

    # refine the inner nets' colours until they stop splitting
    colours = {net: 0 for net in inner}
    while True:
        views = {net: [] for net in inner}
        for model, gate, bulk, ends in devices:
            for k, (net, _) in enumerate(ends):
                if net in views:
                    other = ends[1 - k]
                    views[net].append(('channel', model, ends[k][1], label(gate, colours), label(bulk, colours),
                                       label(other[0], colours), other[1]))
            for role, net in (('gate', gate), ('bulk', bulk)):
                if net in views:
                    views[net].append((role, model, label(gate, colours), label(bulk, colours),
                                       tuple(sorted((label(end, colours), size) for end, size in ends))))
        for nets, value in capacitors:
            for k, net in enumerate(nets):
                if net in views:
                    views[net].append(('capacitance', value, label(nets[1 - k], colours)))
        keys = {net: repr(sorted(view)) for net, view in views.items()}
        ranks = {key: rank for rank, key in enumerate(sorted(set(keys.values())))}
        refined = {net: ranks[keys[net]] for net in inner}
        if len(set(refined.values())) == len(set(colours.values())):
            colours = refined
            break
        colours = refined
    if len(set(colours.values())) != len(inner):
        return None

    # write every element under the named nets, in sorted order
    lines = []
    for model, gate, bulk, ends in devices:
        named = sorted((label(net, colours), size) for net, size in ends)
        lines.append(f'{model} g={label(gate, colours)} b={label(bulk, colours)} {named}')
    for nets, value in capacitors:
        lines.append(f'C {sorted(label(net, colours) for net in nets)} {value}')
    return '\n'.join(sorted(lines))


def describe(device):
    """A device as its model with its sizes, gate, bulk, and each channel end with its own area and perimeter."""
    words = device.rest.split()
    values = dict(word.split('=', 1) for word in words[1:] if '=' in word)
    unknown = [word for word in words[1:] if '=' not in word]
    if unknown:
        raise PartitionError(f'{device.name} has a parameter {unknown[0]!r} without a value')
    ends = ((device.terminals[0], (values.pop('ad', ''), values.pop('pd', ''))),
            (device.terminals[2], (values.pop('as', ''), values.pop('ps', ''))))
    model = ' '.join([words[0], *(f'{key}={value}' for key, value in sorted(values.items()))])
    return model, device.terminals[1], device.terminals[3], ends
