"""Standby leakage of the bitcell holding a 0, by bench leakage and by a sum over its leaking devices."""

from pathlib import Path

from . import benches, characterise, design, layout, measure, netlist, post, runner, spice

# the cell's nets with Q = 0 held at the rails: the deck's ground is the supply, as in bench leakage
HELD_RAILS = {"Q": "vss", "QB": "0", "BL": "0", "BLB": "0", "WL": "vss", "VDD": "0", "VSS": "vss", "VPB": "0",
              "VNB": "vss"}
BITLINES = ("BL", "BLB")


class LeakageError(RuntimeError):
    pass


def cell_leakage(folder, process, temp, supply_mv, sizing=None, root=".", netlist="schematic"):
    """Bench leakage's figures at one corner and supply: current_pa, bitline_pa and power_pw.

    The cell is the netlist under root, so a sizing other than root's needs its netlists written there.
    """
    try:
        return runner.simulate("leakage", folder, process, temp, netlist=netlist, sizing=sizing, root=root,
                               supply_mv=supply_mv)
    except (runner.RunError, spice.SpiceError) as error:
        raise LeakageError(f"{folder}: bench leakage at {process} {temp} C, {supply_mv:g} mV: {error}") from None


def leaking_devices(sizing):
    """Device lines of the bitcell holding Q = 0 with its storage nodes at the rails, each with the nodes of
    its terminals on the supply, split into the cell supply's and the bitlines'.

    A device whose drain, source and body share a rail is left out: the models have no gate leakage.
    """
    junctions = layout.junctions(sizing)
    devices = []
    for name, kind, *nets in netlist.BITCELL_DEVICES:
        drain, _, source, body = (HELD_RAILS[net] for net in nets)
        if drain == source == body:
            continue
        nodes, supply, bitline = [], [], []
        for terminal, net in zip("dgsb", nets):
            if HELD_RAILS[net] == "vss":
                nodes.append("vss")
                continue
            node = f"{name.lower()}_{terminal}"
            nodes.append(node)
            (bitline if net in BITLINES else supply).append(node)
        devices.append({"line": netlist.device_line(name, kind, *nodes, sizing, junctions.get(name)),
                        "supply": supply, "bitline": bitline})
    return devices


def device_sum(folder, process, temp, supply_mv, sizing=None, root="."):
    """Bench leakage's figures as the sum over the leaking devices alone, each biased as in a cell holding
    Q = 0 with its storage nodes at the rails."""
    sizing = sizing or design.load(Path(root, "design/sizing.toml"))
    variables = {"supply_mv": supply_mv}
    try:
        text = benches.render("leakage_devices", sizing, header=spice.header(process, temp),
                              devices=leaking_devices(sizing), **variables)
        folder = runner.fresh(folder)
        (folder / "conditions.toml").write_text(
            runner.conditions("leakage_devices", process, temp, None, "sizing", variables))
        spice.run(text, folder)
        return post.leakage(folder)
    except (runner.RunError, spice.SpiceError, measure.MeasureError) as error:
        raise LeakageError(f"{folder}: device sum at {process} {temp} C, {supply_mv:g} mV: {error}") from None


def _run(arguments):
    return cell_leakage(*arguments)


def table(sizing, corners, supplies_mv_by_corner, folder, workers, progress=None):
    """Bench leakage's figures for each corner at each of its supplies, by (corner name, supply in mV).

    corners are spec.Corner rows; every run has a folder of its own under folder, beside the cell netlists of
    sizing. The first run that fails stops the rest.
    """
    folder = Path(folder)
    root = characterise.cells(sizing, folder)
    arguments = {}
    for corner in corners:
        for supply_mv in supplies_mv_by_corner[corner.name]:
            run_folder = folder / f"leakage_{corner.name}_{supply_mv:g}"
            arguments[(corner.name, supply_mv)] = (run_folder, corner.process, corner.temp, supply_mv, sizing,
                                                   str(root))
    return runner.parallel(_run, arguments, workers, LeakageError, progress, "leakage")
