import re
from dataclasses import dataclass
from pathlib import Path

from .cells import PREFIX

EXTRACTED = Path("build/extracted")
GROUND_PORTS = ("VGND", "VNB")
POWER_PORTS = ("VPB", "VPWR")


class NetlistError(Exception):
    pass


def extracted(cell, folder=EXTRACTED):
    """The flat netlist that `signoff extract` wrote for cell, which signoff simulates too."""
    name = cell if cell.startswith(PREFIX) else PREFIX + cell
    path = Path(folder) / f"{name}.spice"
    if not path.exists():
        raise NetlistError(f"{path} is missing; run `signoff extract` on the signoff configuration first")
    return path.resolve()


def ports(path, cell):
    name = cell if cell.startswith(PREFIX) else PREFIX + cell
    try:
        text = Path(path).read_text()
    except UnicodeDecodeError as error:
        raise NetlistError(f"{path} is not a text netlist: byte {error.object[error.start]:#04x} at offset "
                           f"{error.start} is not UTF-8; run `signoff extract` again") from None
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text, flags=re.M | re.I)
    if not match:
        raise NetlistError(f"{path}: no .subckt {name}")
    return match.group(1).split()


def instance(path, cell, nets, power="vpwr"):
    """Instance nodes and cell name, in the subcircuit's port order; supplies are tied to power and 0."""
    name = cell if cell.startswith(PREFIX) else PREFIX + cell
    nodes = []
    for port in ports(path, name):
        if port in nets:
            nodes.append(nets[port])
        elif port in GROUND_PORTS:
            nodes.append("0")
        elif port in POWER_PORTS:
            nodes.append(power)
        else:
            raise NetlistError(f"{path}: port {port} of {name} is not connected")
    return " ".join(nodes + [name])


def side_nets(side_state, power="vpwr"):
    return {name: (power if value else "0") for name, value in side_state.values}


@dataclass
class Thresholds:
    """Voltages of the kit header's delay and slew thresholds, at one supply."""
    vdd: float
    input_mid: float
    output_mid_rise: float
    output_mid_fall: float
    slew_low_rise: float
    slew_high_rise: float
    slew_low_fall: float
    slew_high_fall: float
    derate: float

    @classmethod
    def from_header(cls, header, vdd):
        def level(name):
            return header.threshold(name) * vdd

        rise_input = header.threshold("input_threshold_pct_rise")
        fall_input = header.threshold("input_threshold_pct_fall")
        if rise_input != fall_input:
            raise NetlistError("the kit's rise and fall input thresholds differ; the benches assume one")
        return cls(vdd, rise_input * vdd, level("output_threshold_pct_rise"), level("output_threshold_pct_fall"),
                   level("slew_lower_threshold_pct_rise"), level("slew_upper_threshold_pct_rise"),
                   level("slew_lower_threshold_pct_fall"), level("slew_upper_threshold_pct_fall"),
                   header.attributes["slew_derate_from_library"])

    def full_ramp(self, slew, edge="rise"):
        """Full-swing duration of a straight ramp whose measured slew is slew."""
        low, high = (self.slew_low_rise, self.slew_high_rise) if edge == "rise" else \
            (self.slew_low_fall, self.slew_high_fall)
        return slew * self.derate * self.vdd / (high - low)

    def output_mid(self, edge):
        return self.output_mid_rise if edge == "rise" else self.output_mid_fall

    def slew_points(self, edge):
        """Where a slew measure starts and stops on an output edge."""
        if edge == "rise":
            return self.slew_low_rise, self.slew_high_rise
        return self.slew_high_fall, self.slew_low_fall
