"""Device table files written and read back"""

import numpy as np
import pytest

from onsetcontour.devices import sweep
from onsetcontour.devices.table import TERMINALS, DeviceTable, TableError
from onsetcontour.kit import corner as open_corner

NFET = sweep.DeviceKey("sky130_fd_pr__special_nfet_01v8", 0.36, 0.15)
PFET = sweep.DeviceKey("sky130_fd_pr__pfet_01v8_hvt", 0.42, 0.15)


def current_of(vgs, vds, vbs):
    return 1e-6 * (3 * vgs + 5 * vds ** 2 + 7 * vbs + 0.5 * vgs * vds)


def capacitance_of(vgs, vds, vbs, terminal):
    return 1e-15 * (1 + terminal + 0.2 * vgs + 0.3 * vds + 0.1 * vbs)


def junction_of(voltage, column):
    """A junction capacitance that jumps by 0.05 fF as its voltage crosses zero."""
    return 1e-15 * (0.2 + 0.1 * column + 0.01 * voltage + np.where(voltage > 0, 0.05, 0.0))


def fake_tables(device, corner, path):
    """A table file written by the product's writer from made-up sweep results."""
    grid = sweep.axes(corner.vdd, device.polarity)
    gate, drain, bulk = np.meshgrid(*grid["current"], indexing="ij")
    drain_current = current_of(gate, drain, bulk)
    current = sweep.Swept(sweep.Sweep(device, corner, "current"),
                          np.stack([drain_current, -drain_current + 1e-12], axis=-1), "a" * 64, 0.0)
    voltages = np.sort(sweep.junction_axis(corner.vdd, device.polarity))
    current.junctions = [voltages, junction_of(voltages, 0), voltages, junction_of(voltages, 1)]

    # Capacitances less their junctions, with the junction voltages taken as the terminal ones
    gate, drain, bulk = np.meshgrid(*grid["capacitance"], indexing="ij")
    values = np.stack([capacitance_of(gate, drain, bulk, at) for at in range(len(TERMINALS))]
                      + [bulk - drain, bulk]
                      + [capacitance_of(gate, drain, bulk, row) if row == column else -0.1e-15 * (row + 2 * column + 1) + 0 * gate
                         for row in range(len(TERMINALS)) for column in range(len(TERMINALS))], axis=-1)
    capacitance = sweep.Swept(sweep.Sweep(device, corner, "capacitance"), values, "b" * 64, 0.0)
    return sweep.write_table(path, device, corner, current, capacitance)


@pytest.mark.parametrize("device", [NFET, PFET], ids=["nfet", "pfet"])
def test_transmission_gate_held_off_reads(tmp_path, device):
    """A transmission gate held off by a full supply, source at either rail, lies inside the tables."""
    corner = open_corner("tt_025C_1v80")
    table = DeviceTable(fake_tables(device, corner, tmp_path / f"{device.stem}.npz"))
    sign = device.polarity
    for vgs, vds, vbs in [(-1.8, 0.0, -1.8), (-1.8, 1.8, 0.0), (-1.8, -1.8, -1.8), (0.0, -1.8, -1.8)]:
        point = (sign * vgs, sign * vds, sign * vbs)
        print(f"{device.label} at {point}: {table.current(*point) * 1e6:.4g} uA", flush=True)
        assert table.current(*point) == pytest.approx(current_of(*point), rel=1e-9, abs=1e-15)
        read = table.capacitances(*point)
        gate = capacitance_of(*point, 0)
        assert read[0] == pytest.approx(gate, rel=1e-9)
        assert read[1] == pytest.approx(capacitance_of(*point, 1) + junction_of(point[2] - point[1], 0), rel=1e-6)


def test_round_trip_keeps_units_axes_and_names(tmp_path):
    """The writer stores uA and fF with their units, and the reader gives A and F back."""
    corner = open_corner("ss_n40C_1v60")
    path = fake_tables(NFET, corner, tmp_path / "nfet.npz")
    with np.load(path, allow_pickle=False) as archive:
        assert str(archive["current_unit"]) == "uA"
        assert str(archive["capacitance_unit"]) == "fF"
        assert str(archive["corner"]) == "ss_n40C_1v60"
        assert float(archive["vdd"]) == 1.6
        assert archive["current_vgs"][0] == pytest.approx(-2.2)
        assert archive["current_vbs"][-1] == pytest.approx(0.7)
    table = DeviceTable(path)
    assert table.name == "sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15"
    assert float(table.current(1.0, 1.0, 0.0)) == pytest.approx(current_of(1.0, 1.0, 0.0), rel=1e-9)
    with pytest.raises(TableError, match="vgs lies outside its grid -2.2 to 2.2 V"):
        table.current(2.25, 0.0, 0.0)


def test_junction_jump_lands_on_its_own_side(tmp_path):
    """Within one grid cell the junction term changes side where its own voltage crosses zero."""
    corner = open_corner("tt_025C_1v80")
    table = DeviceTable(fake_tables(NFET, corner, tmp_path / "nfet.npz"))
    below, above = (table.capacitances(0.5, vds, -0.45)[1] for vds in (-0.46, -0.44))
    plain_below, plain_above = capacitance_of(0.5, -0.46, -0.45, 1), capacitance_of(0.5, -0.44, -0.45, 1)
    assert below - plain_below == pytest.approx(float(junction_of(np.array(0.01), 0)), rel=1e-6)
    assert above - plain_above == pytest.approx(float(junction_of(np.array(-0.01), 0)), rel=1e-6)


def test_only_stale_devices_are_swept(tmp_path, monkeypatch, capsys):
    """A device whose table file holds its decks' hashes is read back, and the count says so."""
    corner = open_corner("tt_025C_1v80")
    digests = {(device, quantity): sweep.spice.cache_key(sweep.deck(sweep.Sweep(device, corner, quantity)))
               for device in (NFET, PFET) for quantity in ("current", "capacitance")}

    # Write the n-channel file as its decks would, and leave the p-channel one out
    path = fake_tables(NFET, corner, sweep.table_path(tmp_path / "devices", corner, NFET))
    with np.load(path, allow_pickle=False) as archive:
        fields = {name: archive[name] for name in archive.files}
    fields["current_deck_sha256"] = np.array(digests[(NFET, "current")])
    fields["capacitance_deck_sha256"] = np.array(digests[(NFET, "capacitance")])
    np.savez_compressed(path, **fields)

    # Sweep by writing made-up values instead of running ngspice
    swept = []

    def fake_sweep(task, build):
        swept.append(task.name)
        made = DeviceTable(fake_tables(task.device, corner, tmp_path / f"{task.device.stem}.npz"))
        values = np.stack([made.current_grid.values, made.source_grid.values], axis=-1) if task.quantity == "current" else np.concatenate(
            [made.capacitance_grid.values, made.junction_grid.values,
             made.coupling_grid.values.reshape(made.coupling_grid.values.shape[:3] + (-1,))], axis=-1)
        result = sweep.Swept(task, values, digests[(task.device, task.quantity)], 0.0, task.name)
        if task.quantity == "current":
            result.junctions = [made.junctions[0][0], made.junctions[0][1], made.junctions[1][0], made.junctions[1][1]]
        return result

    monkeypatch.setattr(sweep, "run_sweep", fake_sweep)
    paths = sweep.tables_for([NFET, PFET], corner, tmp_path, workers=1)
    printed = capsys.readouterr().out
    print(printed)
    assert "4 ngspice sessions, 2 of them already in the table files" in printed and "2 to run" in printed
    assert sorted(swept) == sorted(sweep.Sweep(PFET, corner, quantity).name for quantity in ("current", "capacitance"))
    assert sweep.stored_digests(paths[PFET]) == (digests[(PFET, "current")], digests[(PFET, "capacitance")])
