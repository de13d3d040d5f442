"""Reads and writes design/sizing.toml, the one source of device sizes."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

KIT = "sky130"
DEVICES = ("pd", "ax", "pu")
MODELS = {"pd": "sky130_fd_pr__nfet_01v8", "ax": "sky130_fd_pr__nfet_01v8",
          "pu": "sky130_fd_pr__pfet_01v8", "header": "sky130_fd_pr__pfet_01v8"}
CANARY_SETS = 8

# model bin limits of nfet_01v8 and pfet_01v8, in um
MIN_W = 0.42
MIN_L = 0.15
GRID = 0.005


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    w: float
    l: float


@dataclass(frozen=True)
class Sizing:
    pd: Device
    ax: Device
    pu: Device
    header: Device
    vctrl_mv: tuple
    tap_width: float
    path: Path

    def device(self, name):
        return getattr(self, name)


def _number(table, key, where, path):
    if key not in table:
        raise SizingError(f"{path}: missing key {where}.{key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizingError(f"{path}: key {where}.{key} is not a number: {value!r}")
    if value <= 0:
        raise SizingError(f"{path}: key {where}.{key} must be positive, got {value}")
    return float(value)


def _table(data, key, path):
    if key not in data:
        raise SizingError(f"{path}: missing key {key}")
    if not isinstance(data[key], dict):
        raise SizingError(f"{path}: key {key} is not a table")
    return data[key]


def load(path="design/sizing.toml"):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SizingError(f"{path}: sizing file not found") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: not valid TOML: {error}") from None

    kit = data.get("kit")
    if kit is None:
        raise SizingError(f"{path}: missing key kit")
    if kit != KIT:
        raise SizingError(f"{path}: key kit is {kit!r}, but only {KIT!r} is installed")

    bitcell = _table(data, "bitcell", path)
    canary = _table(data, "canary", path)
    devices = {}
    for group, name in [("bitcell", name) for name in DEVICES] + [("canary", "header")]:
        where = f"{group}.{name}"
        devices[name] = _device((bitcell if group == "bitcell" else canary).get(name), where, path)

    settings = canary.get("vctrl_mv")
    if settings is None:
        raise SizingError(f"{path}: missing key canary.vctrl_mv")
    if (not isinstance(settings, list) or len(settings) != CANARY_SETS
            or not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in settings)):
        raise SizingError(f"{path}: key canary.vctrl_mv must list {CANARY_SETS} numbers")
    if any(not 0 <= value <= 1800 for value in settings):
        raise SizingError(f"{path}: key canary.vctrl_mv must lie between 0 and 1800 mV")
    if any(later <= earlier for earlier, later in zip(settings, settings[1:])):
        raise SizingError(f"{path}: key canary.vctrl_mv must rise from set 0 to set {CANARY_SETS - 1}")

    tap = _table(data, "tap", path)
    tap_width = _number(tap, "width", "tap", path)
    return Sizing(tap_width=tap_width, path=path, vctrl_mv=tuple(float(value) for value in settings),
                  **devices)


# the pattern bench's periphery, in the bench and not drawn: its device names and their models
PERIPHERY = {"precharge": "sky130_fd_pr__pfet_01v8", "equaliser": "sky130_fd_pr__pfet_01v8",
             "write": "sky130_fd_pr__nfet_01v8", "wordline_p": "sky130_fd_pr__pfet_01v8",
             "wordline_n": "sky130_fd_pr__nfet_01v8"}


def _device(table, where, path):
    if not isinstance(table, dict):
        raise SizingError(f"{path}: missing key {where}")
    w = _number(table, "w", where, path)
    l = _number(table, "l", where, path)
    if w < MIN_W:
        raise SizingError(f"{path}: key {where}.w = {w} is under the model's {MIN_W} um")
    if l < MIN_L:
        raise SizingError(f"{path}: key {where}.l = {l} is under the model's {MIN_L} um")
    for key, value in (("w", w), ("l", l)):
        if abs(value / GRID - round(value / GRID)) > 1e-6:
            raise SizingError(f"{path}: key {where}.{key} = {value} is off the {GRID} um grid")
    return Device(w, l)


def periphery(path="design/sizing.toml"):
    """The pattern bench's periphery devices by name, from the [periphery] tables of the sizing file."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SizingError(f"{path}: sizing file not found") from None
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: not valid TOML: {error}") from None
    table = _table(data, "periphery", path)
    return {name: _device(table.get(name), f"periphery.{name}", path) for name in PERIPHERY}


def _size(value):
    return f"{value:.3f}".rstrip("0").rstrip(".")


def dump(sizing, path, note, extra=""):
    """Writes a sizing file that load() reads back; note heads it and extra tables follow, and the file's
    [periphery] tables, which the size search and the configuration do not choose, are kept."""
    try:
        kept = table_text(Path(path).read_text(), "periphery")
    except FileNotFoundError:
        kept = ""
    if kept and "[periphery" not in extra:
        extra = kept + ("\n" + extra if extra else "")
    lines = [f"# {line}" for line in note.splitlines()] + [f'kit = "{KIT}"', ""]
    for name in DEVICES:
        device = sizing.device(name)
        lines += [f"[bitcell.{name}]", f"w = {_size(device.w)}", f"l = {_size(device.l)}", ""]
    lines += ["[tap]", f"width = {_size(sizing.tap_width)}", "",
              "# The header alone sets the canary's DRV above the bitcell's; its gate levels rise from set 0.",
              "[canary.header]", f"w = {_size(sizing.header.w)}", f"l = {_size(sizing.header.l)}", "",
              "[canary]", "vctrl_mv = [" + ", ".join(f"{value:g}" for value in sizing.vctrl_mv) + "]"]
    text = "\n".join(lines) + "\n"
    if extra:
        text += "\n" + extra
    Path(path).write_text(text)
    return load(path)


def record(text, table):
    """The command and commit that a sizing file's [search] or [configuration] table names."""
    found = tomllib.loads(text).get(table, {})
    return found.get("command", "not recorded"), found.get("commit", "not recorded")


def table_text(text, table):
    """The text of a top-level table of a sizing file, from its header to the next top-level table; empty
    where the file has none."""
    lines = text.splitlines(keepends=True)
    starts = [index for index, line in enumerate(lines) if line.strip() == f"[{table}]"]
    if not starts:
        return ""
    end = next((index for index in range(starts[0] + 1, len(lines))
                if lines[index].startswith("[") and not lines[index].startswith(f"[{table}.")), len(lines))
    return "".join(lines[starts[0]:end]).rstrip() + "\n"
