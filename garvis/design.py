"""Reads and writes design/sizing.toml, the one source of device sizes."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

KIT = "sky130"
DEVICES = ("pd", "ax", "pu")
MODELS = {"pd": "sky130_fd_pr__nfet_01v8", "ax": "sky130_fd_pr__nfet_01v8",
          "pu": "sky130_fd_pr__pfet_01v8"}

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
    devices = {}
    for name in DEVICES:
        where = f"bitcell.{name}"
        table = bitcell.get(name)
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
        devices[name] = Device(w, l)

    tap = _table(data, "tap", path)
    tap_width = _number(tap, "width", "tap", path)
    return Sizing(tap_width=tap_width, path=path, **devices)
