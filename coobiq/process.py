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
    "temp": (-60.0, 200.0),
    "vdd": (0.5, 2.0),
    "avt": (1e-4, 0.1),
    "abeta": (1e-5, 0.5),
    "rppd_sheet": (10.0, 10000.0),
    "rppd_ends": (0.0, 10000.0),
    "rppd_width_um": (0.1, 100.0),
    "cmim_area": (1e-4, 1e-2),
    "cmim_perimeter": (0.0, 1e-9),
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

    def gds_per_id(self, overdrive, drain_voltage):
        # bilinear over the swept grid, held at its edges
        overdrive = min(max(overdrive, self.overdrives[0]), self.overdrives[-1])
        drain_voltage = min(max(drain_voltage, self.drain_voltages[0]), self.drain_voltages[-1])
        rows = [np.interp(drain_voltage, self.drain_voltages, row) for row in self.lambda_grid]
        return float(np.interp(overdrive, self.overdrives, rows))


@dataclass(frozen=True)
class Process:
    path: Path
    lengths_um: tuple
    corners: dict
    mismatch: dict
    rppd_width_um: float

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


def _device(path, entry, where, overdrives, drain_voltages):
    values = {name: _number(path, f"{where}.{name}", _key(path, entry, name, f"{where}.{name}"), name)
              for name in ("vt", "kp", "cgg", "cdd", "ron")}
    grid = _key(path, entry, "lambda", f"{where}.lambda")
    if not isinstance(grid, list) or len(grid) != len(overdrives):
        raise ProcessFileError(f"{path}: {where}.lambda needs {len(overdrives)} rows, one per overdrive")
    rows = []
    for index, row in enumerate(grid):
        if not isinstance(row, list) or len(row) != len(drain_voltages):
            raise ProcessFileError(f"{path}: {where}.lambda row {index} needs {len(drain_voltages)} values")
        rows.append([_number(path, f"{where}.lambda[{index}][{column}]", value, "lambda")
                     for column, value in enumerate(row)])
    return Device(values["vt"], values["kp"], values["cgg"], values["cdd"], values["ron"], np.array(rows),
                  overdrives, drain_voltages)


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

    mismatch_table = _table(path, data, "mismatch", "table [mismatch]")
    mismatch = {}
    for device in DEVICES:
        for name in ("avt", "abeta"):
            key = f"{name}_{device}"
            mismatch[key] = _number(path, f"mismatch.{key}", _key(path, mismatch_table, key, f"mismatch.{key}"), name)

    rppd_width = _number(path, "sweep.rppd_width_um", _key(path, sweep, "rppd_width_um", "sweep.rppd_width_um"),
                         "rppd_width_um")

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
                devices[length] = _device(path, value, f"{corner}.{device}.{key}", overdrives, drain_voltages)
            entry["devices"][device] = devices
        parsed[corner] = entry

    return Process(path, lengths, parsed, mismatch, rppd_width)
