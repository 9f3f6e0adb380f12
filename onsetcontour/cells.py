"""Sequential cells and their arcs"""

from dataclasses import dataclass

SUPPLIES = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}


@dataclass(frozen=True)
class Cell:
    name: str
    kind: str
    clock: str
    data: tuple[str, ...]
    output: str
    next_state: str

    def nodes(self, constrained):
        """Deck node of each signal port: clk, data and out."""
        return {self.clock: "clk", constrained: "data", self.output: "out"}

    def instance(self, ports, constrained):
        """The X line of the cell with its ports in subcircuit order."""
        nodes = self.nodes(constrained) | SUPPLIES
        missing = [port for port in ports if port not in nodes]
        if missing:
            raise ValueError(f"{self.name}: no deck node for ports {', '.join(missing)}")
        return f"xdut {' '.join(nodes[port] for port in ports)} {self.name}"


CELLS = {cell.name: cell for cell in [
    Cell("sky130_fd_sc_hd__dfxtp_1", "flop", "CLK", ("D",), "Q", "D"),
]}


def cell(name):
    if name not in CELLS:
        raise ValueError(f"{name} is not characterised yet: onsetcontour knows {', '.join(CELLS)}")
    return CELLS[name]
