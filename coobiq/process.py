import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

DEFAULT_PATH = Path(__file__).with_name("sg13_lv_process.toml")
DEVICES = ("nmos", "pmos")
REQUIRED_CORNERS = ("tt", "ss_cold")

LIMITS = {
    "vt": (0.0, 1.0),
    "kp": (1e-6, 1e-2),
    "cgg": (1e-4, 5e-2),
    "cdd": (1e-12, 1e-8),
    "ron": (1e-6, 10.0),
    "lambda": (0.0, 50.0),
    "vdss": (0.01, 1.0),
    "overdrive": (-0.5, 1.5),
    "temp": (-60.0, 200.0),
    "vdd": (0.5, 2.0),
    "vds": (0.05, 2.0),
    "avt": (1e-4, 0.1),
    "abeta": (1e-5, 0.5),
    "rppd_sheet": (10.0, 10000.0),
    "rppd_ends": (0.0, 10000.0),
    "rppd_width_um": (0.1, 100.0),
    "cmim_area": (1e-4, 1e-2),
    "cmim_perimeter": (0.0, 1e-9),
    "flicker": (1e-12, 1e-7),
    "gamma": (0.3, 3.0),
}


class ProcessFileError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    vt: float
    kp: float
    cgg: float
    cdd: float
    ron: float
    lambda_grid: np.ndarray
    overdrives: tuple
    drain_voltages: tuple
    vdss_grid: np.ndarray = None
    densities: tuple = None
    overdrive_grid: np.ndarray = None

    def _grid(self, grid, overdrive, drain_voltage):
        # bilinear over the swept grid, held at its edges; drain_voltage may be an array
        overdrive = min(max(overdrive, self.overdrives[0]), self.overdrives[-1])
        upper = min(max(int(np.searchsorted(self.overdrives, overdrive)), 1), len(self.overdrives) - 1)
        low, high = self.overdrives[upper - 1], self.overdrives[upper]
        fraction = (overdrive - low) / (high - low) if high > low else 0.0
        row = (1 - fraction) * grid[upper - 1] + fraction * grid[upper]
        value = np.interp(drain_voltage, self.drain_voltages, row)
        return float(value) if np.ndim(value) == 0 else value

    def gds_per_id(self, overdrive, drain_voltage):
        return self._grid(self.lambda_grid, overdrive, drain_voltage)

    def overdrive(self, current, ratio):
        # VGS - vt that the kit's model needs for this current and W/L, held at the swept densities
        if self.overdrive_grid is None:
            raise ProcessFileError("device has no overdrive table")
        return float(np.interp(math.log(current / ratio), np.log(self.densities), self.overdrive_grid))

    def vdss(self, overdrive, drain_voltage):
        # the kit's own saturation voltage, which the operating-point check subtracts
        if self.vdss_grid is None:
            raise ProcessFileError("device has no vdss grid")
        return self._grid(self.vdss_grid, overdrive, drain_voltage)


@dataclass(frozen=True)
class DeviceNoise:
    # input-referred gate noise S_vg = 4 k T gamma / gm + flicker / (W L f), W L in um2
    flicker: float
    gamma: float


@dataclass(frozen=True)
class Process:
    path: Path
    lengths_um: tuple
    corners: dict
    mismatch: dict
    rppd_width_um: float
    vds: float = 0.4

    def device(self, corner, kind, length_um):
        if corner not in self.corners:
            raise ProcessFileError(f"{self.path}: corner {corner} is not in the file")
        if kind not in DEVICES:
            raise ProcessFileError(f"{self.path}: unknown device {kind}")
        key = _length_key(self.lengths_um, length_um)
        if key is None:
            raise ProcessFileError(f"{self.path}: length {length_um} um is not one of {list(self.lengths_um)}")
        return self.corners[corner]["devices"][kind][key]

    def vdd(self, corner):
        return self.corners[corner]["vdd"]

    def noise(self, corner, kind):
        if corner not in self.corners:
            raise ProcessFileError(f"{self.path}: corner {corner} is not in the file")
        if kind not in DEVICES:
            raise ProcessFileError(f"{self.path}: unknown device {kind}")
        return self.corners[corner]["noise"][kind]

    def passives(self, corner):
        if corner not in self.corners:
            raise ProcessFileError(f"{self.path}: corner {corner} is not in the file")
        return dict(self.corners[corner]["passives"], rppd_width_um=self.rppd_width_um)


def _length_key(lengths, length_um):
    for length in lengths:
        if math.isclose(length, length_um, rel_tol=1e-9, abs_tol=1e-12):
            return length
    return None


def _number(path, where, value, limit):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ProcessFileError(f"{path}: {where} is not a number: {value!r}")
    value = float(value)
    low, high = LIMITS[limit]
    if not math.isfinite(value) or not low <= value <= high:
        raise ProcessFileError(f"{path}: {where} = {value} is outside {low} to {high}")
    return value


def _table(path, data, key, where):
    if key not in data:
        raise ProcessFileError(f"{path}: missing {where}")
    if not isinstance(data[key], dict):
        raise ProcessFileError(f"{path}: {where} is not a table")
    return data[key]


def _key(path, table, key, where):
    if key not in table:
        raise ProcessFileError(f"{path}: missing key {where}")
    return table[key]


def _axis(path, sweep, key):
    values = _key(path, sweep, key, f"sweep.{key}")
    if not isinstance(values, list) or not values:
        raise ProcessFileError(f"{path}: sweep.{key} is not a list of numbers")
    numbers = []
    for index, value in enumerate(values):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ProcessFileError(f"{path}: sweep.{key}[{index}] is not a number: {value!r}")
        numbers.append(float(value))
    if any(later <= earlier for earlier, later in zip(numbers, numbers[1:])):
        raise ProcessFileError(f"{path}: sweep.{key} is not increasing")
    return tuple(numbers)


def _device(path, entry, where, overdrives, drain_voltages, densities):
    values = {name: _number(path, f"{where}.{name}", _key(path, entry, name, f"{where}.{name}"), name)
              for name in ("vt", "kp", "cgg", "cdd", "ron")}
    grids = {name: _grid(path, entry, name, where, overdrives, drain_voltages) for name in ("lambda", "vdss")}
    table = _key(path, entry, "overdrive", f"{where}.overdrive")
    if not isinstance(table, list) or len(table) != len(densities):
        raise ProcessFileError(f"{path}: {where}.overdrive needs {len(densities)} values, one per density")
    overdrive = np.array([_number(path, f"{where}.overdrive[{index}]", value, "overdrive")
                          for index, value in enumerate(table)])
    if np.any(np.diff(overdrive) <= 0):
        raise ProcessFileError(f"{path}: {where}.overdrive does not rise with the current density")
    return Device(values["vt"], values["kp"], values["cgg"], values["cdd"], values["ron"], grids["lambda"],
                  overdrives, drain_voltages, grids["vdss"], densities, overdrive)


def _grid(path, entry, name, where, overdrives, drain_voltages):
    grid = _key(path, entry, name, f"{where}.{name}")
    if not isinstance(grid, list) or len(grid) != len(overdrives):
        raise ProcessFileError(f"{path}: {where}.{name} needs {len(overdrives)} rows, one per overdrive")
    rows = []
    for index, row in enumerate(grid):
        if not isinstance(row, list) or len(row) != len(drain_voltages):
            raise ProcessFileError(f"{path}: {where}.{name} row {index} needs {len(drain_voltages)} values")
        rows.append([_number(path, f"{where}.{name}[{index}][{column}]", value, name)
                     for column, value in enumerate(row)])
    return np.array(rows)


def load(path=DEFAULT_PATH, corners=REQUIRED_CORNERS):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ProcessFileError(f"{path}: cannot read the process file ({error.strerror})") from error
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ProcessFileError(f"{path}: garbled line: {error}") from error

    sweep = _table(path, data, "sweep", "table [sweep]")
    lengths = _axis(path, sweep, "lengths_um")
    overdrives = _axis(path, sweep, "lambda_overdrives")
    drain_voltages = _axis(path, sweep, "lambda_drain_voltages")
    densities = _axis(path, sweep, "densities")
    if densities[0] <= 0:
        raise ProcessFileError(f"{path}: sweep.densities must be positive")

    mismatch_table = _table(path, data, "mismatch", "table [mismatch]")
    mismatch = {}
    for device in DEVICES:
        for name in ("avt", "abeta"):
            key = f"{name}_{device}"
            mismatch[key] = _number(path, f"mismatch.{key}", _key(path, mismatch_table, key, f"mismatch.{key}"), name)

    rppd_width = _number(path, "sweep.rppd_width_um", _key(path, sweep, "rppd_width_um", "sweep.rppd_width_um"),
                         "rppd_width_um")
    reference_vds = _number(path, "sweep.vds", _key(path, sweep, "vds", "sweep.vds"), "vds")

    parsed = {}
    for corner in corners:
        table = _table(path, data, corner, f"corner [{corner}]")
        entry = {
            "temp": _number(path, f"{corner}.temp", _key(path, table, "temp", f"{corner}.temp"), "temp"),
            "vdd": _number(path, f"{corner}.vdd", _key(path, table, "vdd", f"{corner}.vdd"), "vdd"),
            "devices": {},
        }
        passive_table = _table(path, table, "passives", f"table [{corner}.passives]")
        entry["passives"] = {
            key: _number(path, f"{corner}.passives.{key}",
                         _key(path, passive_table, key, f"{corner}.passives.{key}"), key)
            for key in ("rppd_sheet", "rppd_ends", "cmim_area", "cmim_perimeter")
        }
        noise_table = _table(path, table, "noise", f"table [{corner}.noise]")
        entry["noise"] = {}
        for device in DEVICES:
            values = _table(path, noise_table, device, f"table [{corner}.noise.{device}]")
            entry["noise"][device] = DeviceNoise(*(
                _number(path, f"{corner}.noise.{device}.{key}",
                        _key(path, values, key, f"{corner}.noise.{device}.{key}"), key)
                for key in ("flicker", "gamma")))
        for device in DEVICES:
            by_length = _table(path, table, device, f"device [{corner}.{device}]")
            found = {}
            for key, value in by_length.items():
                try:
                    length = float(key)
                except ValueError:
                    raise ProcessFileError(f"{path}: {corner}.{device} has a length key that is not a number: {key!r}") from None
                if not isinstance(value, dict):
                    raise ProcessFileError(f"{path}: {corner}.{device}.{key} is not a table")
                found[length] = (key, value)
            devices = {}
            for length in lengths:
                match = _length_key(found, length)
                if match is None:
                    raise ProcessFileError(f"{path}: missing length {length:g} um in [{corner}.{device}]")
                key, value = found[match]
                devices[length] = _device(path, value, f"{corner}.{device}.{key}", overdrives, drain_voltages,
                                          densities)
            entry["devices"][device] = devices
        parsed[corner] = entry

    return Process(path, lengths, parsed, mismatch, rppd_width, reference_vds)
