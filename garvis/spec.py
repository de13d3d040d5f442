"""The specification's corners and rows, read from the locked limits file."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

LIMITS = "signoff/bitcell.limits.toml"


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    minimum: float | None
    maximum: float | None
    samples: int
    corners: tuple

    def margin(self, value):
        """Distance of value inside the limit, as a share of the limit; negative where it misses."""
        if self.minimum is not None:
            return (value - self.minimum) / abs(self.minimum)
        if self.maximum is not None:
            return (self.maximum - value) / abs(self.maximum)
        raise SpecError(f"row {self.name} has no limit")

    def meets(self, value):
        return self.margin(value) >= 0

    def worst(self, found):
        """The (value, where) pair of found with the smallest margin."""
        return min(found, key=lambda item: self.margin(item[0]))


@dataclass(frozen=True)
class Spec:
    corners: tuple
    rows: dict
    path: str

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise SpecError(f"{self.path}: no corner named {name!r}")

    def row(self, name):
        if name not in self.rows:
            raise SpecError(f"{self.path}: no row named {name!r}")
        return self.rows[name]


def _number(table, key, where):
    value = table.get(key)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SpecError(f"{where}: {key} is not a number: {value!r}")
    return float(value)


def load(path=LIMITS):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SpecError(f"{path}: limits file not found") from None
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise SpecError(f"{path}: not a TOML file ({error})") from None

    corners = []
    for table in data.get("corner", []):
        name, process, temp = table.get("name"), table.get("process"), _number(table, "temp", f"{path}: corner")
        if not isinstance(name, str) or not isinstance(process, str) or temp is None:
            raise SpecError(f"{path}: a [[corner]] table needs a name, a process and a temp: {table!r}")
        corners.append(Corner(name, process, temp))
    if not corners:
        raise SpecError(f"{path}: no [[corner]] tables")
    names = [corner.name for corner in corners]

    rows = {}
    for table in data.get("spec", []):
        name = table.get("name")
        where = f"{path}: row {name}"
        if not isinstance(name, str) or not isinstance(table.get("figure"), str):
            raise SpecError(f"{path}: a [[spec]] row needs a name and a figure: {table!r}")
        if name in rows:
            raise SpecError(f"{where} appears twice")
        minimum, maximum = _number(table, "min", where), _number(table, "max", where)
        row_corners = table.get("corners", names)
        unknown = [corner for corner in row_corners if corner not in names]
        if unknown:
            raise SpecError(f"{where} names corners with no [[corner]] table: {', '.join(unknown)}")
        samples = table.get("samples", 0)
        if type(samples) is not int or samples < 0:
            raise SpecError(f"{where}: samples must be a whole number, got {samples!r}")
        rows[name] = Row(name, table["figure"], minimum, maximum, samples, tuple(row_corners))
    return Spec(tuple(corners), rows, str(path))
