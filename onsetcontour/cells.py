"""Sequential cells, their constrained pins and side states"""

from dataclasses import dataclass

SUPPLIES = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
KINDS = ("flop", "latch", "clock_gate")


@dataclass(frozen=True)
class State:
    """Levels of the free inputs while a pin is measured, and any level that differs at the preset edge."""
    label: str
    sides: tuple[tuple[str, int], ...] = ()
    preset: tuple[tuple[str, int], ...] = ()


@dataclass(frozen=True)
class Constrained:
    pin: str
    states: tuple[State, ...]
    when: str | None = None


@dataclass(frozen=True)
class Cell:
    name: str
    kind: str
    clock: str
    inputs: tuple[str, ...]
    output: str
    constrained: tuple[Constrained, ...]
    next_state: str = ""
    clear: str | None = None
    rest: tuple[tuple[str, int], ...] = ()

    @property
    def active(self):
        """The clock edge that captures: a latch closes as its enable falls."""
        return "fall" if self.kind == "latch" else "rise"

    @property
    def data(self):
        return tuple(item.pin for item in self.constrained)

    def constrained_pin(self, pin):
        for item in self.constrained:
            if item.pin == pin:
                return item
        raise ValueError(f"{self.name}: {pin} is not a constrained pin")

    def nodes(self, constrained=None):
        """Deck node of each signal port: clk, data and out, and the pin's own name for the other inputs."""
        found = {pin: pin.lower() for pin in self.inputs}
        found |= {self.clock: "clk", self.output: "out"}
        if constrained is not None:
            found[constrained] = "data"
        return found

    def instance(self, ports, constrained=None):
        """The X line of the cell with its ports in subcircuit order."""
        nodes = self.nodes(constrained) | SUPPLIES
        missing = [port for port in ports if port not in nodes]
        if missing:
            raise ValueError(f"{self.name}: no deck node for ports {', '.join(missing)}")
        return f"xdut {' '.join(nodes[port] for port in ports)} {self.name}"

    def captured(self, levels, stored):
        """The value that the active edge leaves in the cell, from the input levels before it and the stored value."""
        missing = [pin for pin in self.inputs if pin != self.clock and pin not in levels]
        if missing:
            raise ValueError(f"{self.name}: no level for {', '.join(missing)}")
        value = {pin: bool(level) for pin, level in levels.items()}
        if self.name.endswith("sdfxtp_1"):
            return int(value["SCD"] if value["SCE"] else value["D"])
        if self.name.endswith("edfxtp_1"):
            return int(value["D"] if value["DE"] else bool(stored))
        if self.kind == "clock_gate":
            return int(value["GATE"])
        return int(value["D"])

    def outcome(self, pin, edge, state):
        """How the output answers a data edge on pin in a side state: rise, fall, or stands low or high."""
        old, new = (0, 1) if edge == "rise" else (1, 0)
        sides = dict(self.rest) | dict(state.sides)
        before = sides | {pin: old} | dict(state.preset)
        after = sides | {pin: new}
        if self.kind == "clock_gate":
            # The gated clock is low before the edge and follows the latched enable after it
            return "rise" if self.captured(after, 0) else "low"
        stored = self.captured(before, 0)
        if self.captured(before, 1) != stored:
            raise ValueError(f"{self.name} {pin} {state.label}: the preset edge leaves no known value")
        value = self.captured(after, stored)
        if value == stored:
            return "high" if stored else "low"
        return "rise" if value else "fall"


def _flop(name, inputs, constrained, next_state, clear=None, rest=()):
    return Cell(name, "flop", "CLK", inputs, "Q", constrained, next_state, clear, rest)


ALONE = (State("alone"),)

CELLS = {cell.name: cell for cell in [
    _flop("sky130_fd_sc_hd__dfxtp_1", ("CLK", "D"), (Constrained("D", ALONE),), "D"),
    _flop("sky130_fd_sc_hd__dfrtp_4", ("CLK", "D", "RESET_B"), (Constrained("D", (State("RESET_B high", (("RESET_B", 1),)),)),),
          "D", clear="!RESET_B", rest=(("RESET_B", 1),)),
    _flop("sky130_fd_sc_hd__sdfxtp_1", ("CLK", "D", "SCD", "SCE"), (
        Constrained("D", (State("SCE low, SCD low", (("SCE", 0), ("SCD", 0))),
                          State("SCE low, SCD high", (("SCE", 0), ("SCD", 1)))), when="!SCE"),
        Constrained("SCD", (State("SCE high, D low", (("SCE", 1), ("D", 0))),
                            State("SCE high, D high", (("SCE", 1), ("D", 1)))), when="SCE"),
        Constrained("SCE", (State("D low, SCD high", (("D", 0), ("SCD", 1))),
                            State("D high, SCD low", (("D", 1), ("SCD", 0))))),
    ), "(D&!SCE) | (SCD&SCE)", rest=(("SCE", 0), ("SCD", 0))),
    _flop("sky130_fd_sc_hd__edfxtp_1", ("CLK", "D", "DE"), (
        Constrained("D", (State("DE high", (("DE", 1),)),), when="DE"),
        Constrained("DE", (State("D high, Q low", (("D", 1),), (("D", 0), ("DE", 1))),
                           State("D low, Q high", (("D", 0),), (("D", 1), ("DE", 1))))),
    ), "(D&DE) | (IQ&!DE)", rest=(("DE", 1),)),
    Cell("sky130_fd_sc_hd__dlxtp_1", "latch", "GATE", ("D", "GATE"), "Q", (Constrained("D", ALONE),)),
    Cell("sky130_fd_sc_hd__dlclkp_2", "clock_gate", "CLK", ("CLK", "GATE"), "GCLK", (Constrained("GATE", ALONE),)),
]}


def cell(name):
    if name not in CELLS:
        raise ValueError(f"{name} is not characterised yet: onsetcontour knows {', '.join(CELLS)}")
    return CELLS[name]


def resolve(name):
    """The full name of a cell given by its full name or by the short name that the README's tables use (dfxtp_1). A
    name that is neither, a cell of the kit that the project does not characterise among them, is refused with the
    list of the cells it knows."""
    if name in CELLS:
        return name
    found = [full for full in CELLS if full.split("__")[-1] == name]
    if len(found) == 1:
        return found[0]
    near = [full for full in CELLS if name and name.split("__")[-1] in full]
    hint = f" (did you mean {' or '.join(near)}?)" if near and len(near) < len(CELLS) else ""
    raise ValueError(f"{name!r} is not a cell that onsetcontour characterises{hint}; it knows {', '.join(CELLS)}")
