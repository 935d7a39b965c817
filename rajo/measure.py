import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

HEADER_KEYS = {
    "title", "date", "plotname", "flags", "no. variables", "no. points",
    "dimensions", "command", "option", "options",
}
POINTS_PER_PERIOD = 1024


class RawError(Exception):
    pass


def vector_key(name):
    """Case-folded look-up key: v(out) and out are one vector, as are i(vdd) and vdd#branch."""
    name = name.strip().lower()
    match = re.fullmatch(r"v\(([^,()]+)\)", name)
    if match:
        return match.group(1).strip()
    match = re.fullmatch(r"(.+)#branch", name)
    if match:
        return f"i({match.group(1)})"
    return name


@dataclass
class Plot:
    title: str
    plotname: str
    flags: str
    names: list
    vectors: dict
    path: str = ""
    index: dict = field(init=False, repr=False)

    def __post_init__(self):
        self.index = {vector_key(name): name for name in self.names}

    def __getitem__(self, name):
        try:
            return self.vectors[self.index[vector_key(name)]]
        except KeyError:
            raise RawError(f"{self.path}: no vector '{name}' in plot '{self.plotname}'") from None

    def __contains__(self, name):
        return vector_key(name) in self.index

    @property
    def scale(self):
        return self.vectors[self.names[0]]


# raw files

def read_raw(path):
    path = Path(path)
    data = path.read_bytes()
    if not data.strip():
        raise RawError(f"{path}: empty file")

    plots = []
    position = 0
    while True:
        while position < len(data) and data[position] in b" \t\r\n":
            position += 1
        if position == len(data):
            break
        plot, position = read_plot(data, position, path, first=not plots)
        plots.append(plot)
    return plots


def next_line(data, position):
    end = data.find(b"\n", position)
    if end < 0:
        return data[position:], len(data), False
    return data[position:end], end + 1, True


def read_plot(data, position, path, first=True):
    def fail(message):
        raise RawError(f"{path}: {message}")

    # header
    header = {}
    while True:
        if position >= len(data):
            fail("header ends without a 'Variables:' line")
        raw_line, position, _ = next_line(data, position)
        line = raw_line.decode("utf-8", "replace").strip()
        if not line:
            continue
        if line.lower() == "variables:":
            break
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon or key not in HEADER_KEYS:
            if not header:
                fail("not an ngspice raw file" if first else f"unexpected text '{line[:60]}' after a plot")
            if key in ("values", "binary"):
                fail("no 'Variables:' section")
            fail(f"unknown header line '{line[:60]}'")
        header.setdefault(key, value.strip())

    for key in ("flags", "no. variables", "no. points"):
        if key not in header:
            fail(f"no '{key.capitalize()}:' line in the header")
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except ValueError:
        fail("'No. Variables' or 'No. Points' is not a number")
    if count < 1 or points < 0:
        fail(f"bad sizes: {count} variables, {points} points")
    flags = header["flags"].lower().split()
    if not flags or flags[0] not in ("real", "complex"):
        fail(f"unknown flags '{header['flags']}'")
    complex_data = flags[0] == "complex"

    # variables
    names = []
    for number in range(count):
        raw_line, position, _ = next_line(data, position)
        words = raw_line.decode("utf-8", "replace").split()
        if len(words) < 3 or words[0] != str(number):
            fail(f"variable {number} missing or malformed in the 'Variables:' section")
        names.append(words[1])

    # values
    raw_line, position, _ = next_line(data, position)
    marker = raw_line.decode("utf-8", "replace").strip().lower()
    if marker == "binary:":
        width = 2 * count if complex_data else count
        size = 8 * width * points
        if position + size > len(data):
            fail(f"binary data cut short: {len(data) - position} of {size} bytes")
        table = np.frombuffer(data, "<f8", width * points, position).reshape(points, width)
        position += size
        if complex_data:
            table = table[:, 0::2] + 1j * table[:, 1::2]
        else:
            table = table.copy()
    elif marker == "values:":
        table, position = read_values(data, position, points, count, complex_data, fail)
    else:
        fail(f"expected 'Values:' or 'Binary:', found '{marker[:60]}'")

    vectors = {name: np.ascontiguousarray(table[:, column]) for column, name in enumerate(names)}
    plot = Plot(header.get("title", ""), header.get("plotname", ""),
                "complex" if complex_data else "real", names, vectors, str(path))
    return plot, position


def read_values(data, position, points, count, complex_data, fail):
    expected = points * (count + 1)
    tokens = []
    terminated = True
    while len(tokens) < expected and position < len(data):
        start = position
        raw_line, position, terminated = next_line(data, position)
        line = raw_line.decode("utf-8", "replace")
        if ":" in line:
            position = start
            break
        tokens.extend(line.split())

    # a cut in the last number can still parse, so the block must end with a newline
    if len(tokens) < expected or (points and not terminated):
        fail(f"values cut short: {len(tokens) // (count + 1)} of {points} points")
    if len(tokens) > expected:
        fail(f"more values than the {points} points in the header")

    table = np.empty((points, count), complex if complex_data else float)
    for point in range(points):
        row = tokens[point * (count + 1):(point + 1) * (count + 1)]
        if row[0] != str(point):
            fail(f"point {point} is numbered '{row[0]}'")
        try:
            for column, word in enumerate(row[1:]):
                if complex_data:
                    real, comma, imaginary = word.partition(",")
                    if not comma:
                        raise ValueError(word)
                    table[point, column] = complex(float(real), float(imaginary))
                else:
                    table[point, column] = float(word)
        except ValueError:
            fail(f"bad value at point {point}")
    return table, position


# transient

def settling_time(t, y, t_step, final, band):
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    if band <= 0:
        raise ValueError(f"band must be positive, got {band}")
    if not t[0] <= t_step <= t[-1]:
        raise ValueError(f"step at {t_step} s lies outside the record {t[0]} to {t[-1]} s")
    if abs(y[-1] - final) > band:
        raise ValueError("not settled within the record")

    # the last sample before the step counts when the step falls between samples
    first = int(np.searchsorted(t, t_step))
    if t[first] > t_step and first > 0:
        first -= 1
    outside = np.flatnonzero(np.abs(y[first:] - final) > band)
    if outside.size == 0:
        return 0.0

    last = first + outside[-1]
    edge = final + math.copysign(band, y[last] - final)
    fraction = (edge - y[last]) / (y[last + 1] - y[last])
    crossing = t[last] + fraction * (t[last + 1] - t[last])
    return max(0.0, crossing - t_step)


# small signal

def crossover(f, h):
    f = np.asarray(f, float)
    h = np.asarray(h, complex)
    gain = 20 * np.log10(np.abs(h))
    down = np.flatnonzero((gain[:-1] >= 0) & (gain[1:] < 0))
    if down.size == 0:
        raise ValueError("the loop gain never crosses 0 dB from above")
    index = down[0]

    log_f = np.log10(f)
    fraction = gain[index] / (gain[index] - gain[index + 1])
    log_unity = log_f[index] + fraction * (log_f[index + 1] - log_f[index])

    phase = np.degrees(np.unwrap(np.angle(h)))
    if abs(phase[0]) > 135:
        # a loop gain taken with the wrong sign would report about 180 deg too much margin
        raise ValueError(f"low-frequency phase is {phase[0]:.0f} deg, expected near 0")
    phase_unity = phase[index] + fraction * (phase[index + 1] - phase[index])
    return float(10 ** log_unity), float(180 + phase_unity)


def dc_gain_db(f, h, at=None):
    f = np.asarray(f, float)
    gain = 20 * np.log10(np.abs(np.asarray(h)))
    if at is None:
        return float(gain[0])
    if not f[0] <= at <= f[-1]:
        raise ValueError(f"{at} Hz lies outside the sweep {f[0]} to {f[-1]} Hz")
    return float(np.interp(np.log10(at), np.log10(f), gain))


# corners

def worst(values, kind):
    if kind not in ("max", "min"):
        raise ValueError(f"unknown kind '{kind}': use 'max' or 'min'")
    if not values:
        raise ValueError("no values")
    for key, value in values.items():
        if math.isnan(value):
            raise ValueError(f"{key} is NaN")
    pick = max if kind == "max" else min
    key = pick(values, key=values.get)
    return key, values[key]


# distortion

def harmonic_levels(t, y, f0, periods=4, harmonics=10):
    """Peak amplitude of harmonics 1 to harmonics, over the last periods whole periods."""
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    period = 1 / f0
    start = t[-1] - periods * period
    if start < t[0] - 1e-9 * period:
        raise ValueError(f"record holds {(t[-1] - t[0]) / period:.2f} periods, {periods} needed")
    if harmonics >= POINTS_PER_PERIOD // 2:
        raise ValueError(f"at most {POINTS_PER_PERIOD // 2 - 1} harmonics")

    # ngspice steps are not uniform, so the window is resampled onto an exact grid
    samples = periods * POINTS_PER_PERIOD
    grid = start + np.arange(samples) * (period / POINTS_PER_PERIOD)
    window = np.interp(grid, t, y)
    window -= window.mean()

    spectrum = np.abs(np.fft.rfft(window)) * 2 / samples
    return spectrum[periods * np.arange(1, harmonics + 1)]


def thd(t, y, f0, periods=4, harmonics=10):
    levels = harmonic_levels(t, y, f0, periods, harmonics)
    if levels[0] == 0:
        raise ValueError("no fundamental in the record")
    return float(10 * np.log10(np.sum(levels[1:] ** 2) / levels[0] ** 2))
