"""First-order read and write figures of the 6T cell from its sizes and the alpha-power device table."""

from scipy import optimize

from . import devices

VDD_V = devices.VDD_V


class EquationError(ValueError):
    pass


def aspect(size):
    return size.w / size.l


def cell_ratio(sizing):
    return aspect(sizing.pd) / aspect(sizing.ax)


def pullup_ratio(sizing):
    return aspect(sizing.pu) / aspect(sizing.ax)


def _devices(sizing, corner, table):
    try:
        return {name: devices.device(sizing, name, corner, table) for name in ("pd", "ax", "pu")}
    except devices.DeviceError as error:
        raise EquationError(str(error)) from None


def _on_ua(params):
    return devices.current_ua(params, VDD_V, VDD_V)


def access_ratio(sizing, corner, table=None):
    """On-current of AX over that of PU, both at full drive."""
    found = _devices(sizing, corner, table)
    return _on_ua(found["ax"]) / _on_ua(found["pu"])


def _root(function, low_v, high_v, what):
    try:
        return optimize.brentq(function, low_v, high_v, xtol=1e-6)
    except ValueError:
        raise EquationError(f"no {what} between {low_v:.3f} and {high_v:.3f} V") from None


def _read_disturb_v(found):
    # AX is taken without body effect, as the table holds no body coefficient; the node reads 5 to
    # 11% above the read bench for it
    def balance(node_v):
        drive_v = VDD_V - node_v
        return devices.current_ua(found["ax"], drive_v, drive_v) - devices.current_ua(found["pd"], VDD_V, node_v)

    return _root(balance, 0.0, VDD_V, "read disturb voltage")


def _trip_v(found):
    """Switching threshold of the inverter PU/PD, input tied to output."""
    # where the fitted thresholds of PD and PU add up to more than VDD, both devices carry no current
    # over a band of inputs and any point in it balances, so the root would be an accident of the bracket
    off_v = found["pd"].vt_v + found["pu"].vt_v
    if off_v > VDD_V:
        raise EquationError(f"no inverter trip point: the fitted thresholds of PD and PU add up to {off_v:.3f} V")

    def balance(node_v):
        return (devices.current_ua(found["pd"], node_v, node_v)
                - devices.current_ua(found["pu"], VDD_V - node_v, VDD_V - node_v))

    return _root(balance, 0.0, VDD_V, "inverter trip point")


def read_disturb_mv(sizing, corner, table=None):
    """Voltage of the '0' node with WL and both bitlines at VDD."""
    return 1000 * _read_disturb_v(_devices(sizing, corner, table))


def inverter_trip_mv(sizing, corner, table=None):
    """Switching threshold of either inverter, VM."""
    return 1000 * _trip_v(_devices(sizing, corner, table))


def write_trip_mv(sizing, corner, table=None):
    """Bitline voltage at which a stored '1' flips with WL at VDD.

    The '1' node flips once AX pulls it down to the other inverter's trip point against PU. PU's gate is
    the '0' node, which BLB and WL hold at the read disturb voltage, so PU drives with VDD less that.
    """
    found = _devices(sizing, corner, table)
    trip_v = _trip_v(found)
    gate_v = _read_disturb_v(found)
    pullup_ua = devices.current_ua(found["pu"], VDD_V - gate_v, VDD_V - trip_v)

    def balance(bitline_v):
        return devices.current_ua(found["ax"], VDD_V - bitline_v, trip_v - bitline_v) - pullup_ua

    return 1000 * _root(balance, 0.0, trip_v, "bitline voltage that writes the cell")


def read_margin_mv(sizing, corner, table=None):
    """Trip point less the read disturb voltage, a first screen of read stability."""
    found = _devices(sizing, corner, table)
    return 1000 * (_trip_v(found) - _read_disturb_v(found))
