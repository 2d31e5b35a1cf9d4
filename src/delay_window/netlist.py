"""Netlists from templates"""

import re
from dataclasses import dataclass
from pathlib import Path

import jinja2

from .design import RING_ROLES, check_ring_sizes

TEMPLATES = Path(__file__).parent / "templates"

# ring phase p(j) is output op or on of a stage; phase j+1 lags phase j by one stage delay
STAGE_OUTPUTS = {1: ("p0", "p4"), 2: ("p5", "p1"), 3: ("p2", "p6"), 4: ("p7", "p3")}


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


def ring_stages():
    stages = []
    for k in range(1, 5):
        op, on = STAGE_OUTPUTS[k]
        if k == 1:
            # crossed feedback from stage 4
            ip, inn = STAGE_OUTPUTS[4][1], STAGE_OUTPUTS[4][0]
        else:
            ip, inn = STAGE_OUTPUTS[k - 1]
        stage = dict(k=k, op=op, on=on, ip=ip, **{"in": inn})
        # stage 1 is held by en low with op high and on low; the other switches are tied off
        if k == 1:
            stage.update(switch_n_op="vss", switch_n_on="enb", switch_p_op="en", switch_p_on="vdd")
        else:
            stage.update(switch_n_op="vss", switch_n_on="vss", switch_p_op="vdd", switch_p_on="vdd")
        stages.append(stage)
    return stages


def render_ring(design, kit):
    sizes = design.get("ring_vco")
    check_ring_sizes(sizes, kit)
    models = {role: kit.model(kind) for role, kind in RING_ROLES.items()}
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        trim_blocks=True,
        keep_trailing_newline=True,
    )
    template = environment.get_template("ring_vco.spice.j2")
    return template.render(sizes=sizes, models=models, stages=ring_stages())


DEVICE_LINE = re.compile(
    r"^X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+W=(\S+)\s+L=(\S+)\s+m=(\d+)\s*$")


def parse_devices(text):
    devices = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("X"):
            continue
        match = DEVICE_LINE.match(line)
        if not match:
            raise ValueError(f"line {number}: cannot read device line {line!r}")
        name, d, g, s, b, model, finger, l, m = match.groups()
        # the kit's models fail at some corners for W with nf, so fingers are written as m
        devices.append(Device(name, d, g, s, b, model, round(float(finger) * int(m), 6), float(l), int(m)))
    if not devices:
        raise ValueError("netlist holds no devices")
    return devices


def subckt_ports(text, cell):
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == cell:
            return fields[2:]
    raise ValueError(f"netlist has no subcircuit {cell}")
