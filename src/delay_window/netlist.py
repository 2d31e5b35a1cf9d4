"""Netlists from templates"""

import re
from dataclasses import dataclass
from pathlib import Path

import jinja2

from .design import check_sizes, sizes_of

TEMPLATES = Path(__file__).parent / "templates"


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: float
    l: float
    nf: int


@dataclass(frozen=True)
class Instance:
    name: str
    nets: tuple
    cell: str


def environment():
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        trim_blocks=True,
        keep_trailing_newline=True,
    )


def render(cell, design, kit):
    """The netlist of one registered cell, from its template and its size table."""
    sizes = sizes_of(cell, design)
    check_sizes(cell, sizes, kit)
    models = {role: kit.model(kind) for role, kind in cell.ROLES.items()}
    template = environment().get_template(f"{cell.NAME}.spice.j2")
    return template.render(sizes=sizes, models=models, **cell.context(design))


DEVICE_LINE = re.compile(
    r"^X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+W=(\S+)\s+L=(\S+)\s+m=(\d+)\s*$")
INSTANCE_LINE = re.compile(r"^X(\S+)((?:\s+[^\s=]+)+)\s*$")


def parse(text):
    """Subcircuits of a netlist: name -> (ports, devices, instances)."""
    cells = {}
    current = None
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or line.startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ValueError(f"line {number}: .subckt inside {current}")
            current = fields[1]
            cells[current] = (fields[2:], [], [])
        elif keyword == ".ends":
            if current is None:
                raise ValueError(f"line {number}: .ends outside a subcircuit")
            current = None
        elif line.startswith("X"):
            if current is None:
                raise ValueError(f"line {number}: element outside a subcircuit")
            device = DEVICE_LINE.match(line)
            if device:
                name, d, g, s, b, model, finger, l, m = device.groups()
                # the kit's models fail at some corners for W with nf, so fingers are written as m
                cells[current][1].append(
                    Device(name, d, g, s, b, model, round(float(finger) * int(m), 6), float(l), int(m)))
                continue
            instance = INSTANCE_LINE.match(line)
            if not instance:
                raise ValueError(f"line {number}: cannot read element line {line!r}")
            nets = instance.group(2).split()
            cells[current][2].append(Instance(instance.group(1), tuple(nets[:-1]), nets[-1]))
        elif keyword.startswith("."):
            continue
        else:
            raise ValueError(f"line {number}: cannot read line {line!r}")
    if current is not None:
        raise ValueError(f"subcircuit {current} has no .ends")
    if not cells:
        raise ValueError("netlist holds no subcircuit")
    return cells


def parse_devices(text):
    """The devices of the netlist's only subcircuit."""
    cells = parse(text)
    if len(cells) != 1:
        raise ValueError(f"expected one subcircuit, found {', '.join(cells)}")
    (_, devices, _), = cells.values()
    if not devices:
        raise ValueError("netlist holds no devices")
    return devices


def subckt_ports(text, cell):
    cells = parse(text)
    if cell not in cells:
        raise ValueError(f"netlist has no subcircuit {cell}")
    return cells[cell][0]


def flatten(cells, top, prefix="", nets=None):
    """Every device under top, with instance paths in names and nets mapped to the top's."""
    ports, devices, instances = cells[top]
    nets = nets or {}

    def net(name):
        return nets.get(name, prefix + name)

    flat = [Device(prefix + d.name, net(d.drain), net(d.gate), net(d.source), net(d.bulk),
                   d.model, d.w, d.l, d.nf) for d in devices]
    for instance in instances:
        if instance.cell not in cells:
            raise ValueError(f"{top}: instance {instance.name} of unknown cell {instance.cell}")
        child_ports = cells[instance.cell][0]
        if len(child_ports) != len(instance.nets):
            raise ValueError(f"{top}: instance {instance.name} has {len(instance.nets)} nets "
                             f"for {len(child_ports)} ports of {instance.cell}")
        mapping = {port: net(outer) for port, outer in zip(child_ports, instance.nets)}
        flat += flatten(cells, instance.cell, f"{prefix}{instance.name}/", mapping)
    return flat
