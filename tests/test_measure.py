import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rajo import measure  # noqa: E402
from rajo.measure import RawError  # noqa: E402

LN_1000 = math.log(1000)


def bisect(function, low, high, steps=200):
    sign_low = function(low) > 0
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if (function(middle) > 0) == sign_low:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def uneven_grid(start, stop, step, seed, marks=()):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2, 1.8, int(2 * (stop - start) / step) + 10) * step
    t = start + np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t < stop]
    return np.unique(np.concatenate((t, [stop], marks)))


# settling

@pytest.mark.parametrize("start, final", [(0.2, 1.0), (1.0, 0.2)])
def test_settling_of_an_exponential(start, final):
    tau = 100e-9
    t_step = 1e-6
    t = uneven_grid(0, t_step + 12 * tau, tau / 50, seed=1, marks=[t_step])
    y = np.where(t < t_step, start, final + (start - final) * np.exp(-(t - t_step) / tau))
    band = 1e-3 * abs(final - start)

    settled = measure.settling_time(t, y, t_step, final, band)
    assert settled == pytest.approx(tau * LN_1000, rel=0.01)


def second_order(t, frequency, damping):
    omega = 2 * math.pi * frequency
    ringing = omega * math.sqrt(1 - damping ** 2)
    phase = math.acos(damping)
    return 1 - np.exp(-damping * omega * t) / math.sqrt(1 - damping ** 2) * np.sin(ringing * t + phase)


def test_settling_decided_by_an_overshoot():
    frequency = 1e6
    damping = 0.5
    band = 1e-3
    t_step = 2e-6
    half_period = 0.5 / (frequency * math.sqrt(1 - damping ** 2))

    # peaks sit at whole half periods, and the third (an overshoot) is the last outside the band
    peaks = second_order(half_period * np.arange(1, 6), frequency, damping) - 1
    assert peaks[2] > band and np.all(np.abs(peaks[3:]) < band)
    exact = bisect(lambda time: second_order(time, frequency, damping) - 1 - band,
                   3 * half_period, 4 * half_period)

    t = uneven_grid(0, t_step + 12 * half_period, 2 * half_period / 200, seed=2, marks=[t_step])
    y = np.where(t < t_step, 0.0, second_order(np.maximum(t - t_step, 0), frequency, damping))
    assert measure.settling_time(t, y, t_step, 1.0, band) == pytest.approx(exact, rel=0.01)


def test_settling_interpolates_between_samples():
    # linear between samples, so the crossing of 1.01 between 4 us and 5 us is exact
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0]) * 1e-6
    y = np.array([0.0, 0.0, 1.3, 0.9, 1.02, 0.9995, 1.0002])
    crossing = 4e-6 + (1.02 - 1.01) / (1.02 - 0.9995) * 1e-6
    assert measure.settling_time(t, y, 1e-6, 1.0, 0.01) == pytest.approx(crossing - 1e-6, rel=1e-12)

    falling = 2.0 - y
    assert measure.settling_time(t, falling, 1e-6, 1.0, 0.01) == pytest.approx(crossing - 1e-6, rel=1e-12)


def test_settling_inside_the_band_from_the_start():
    t = np.linspace(0, 1e-6, 101)
    y = 1 + 5e-4 * np.sin(2 * math.pi * 3e6 * t)
    assert measure.settling_time(t, y, 0.2e-6, 1.0, 1e-3) == 0.0


def test_settling_never_reached():
    tau = 100e-9
    t = np.linspace(0, 5 * tau, 501)
    y = 1 - np.exp(-t / tau)
    with pytest.raises(ValueError):
        measure.settling_time(t, y, 0.0, 1.0, 1e-3)

    ringing = 1 + 0.01 * np.cos(2 * math.pi * 20e6 * t)
    with pytest.raises(ValueError):
        measure.settling_time(t, ringing, 0.0, 1.0, 1e-3)


def test_settling_step_outside_the_record():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(ValueError):
        measure.settling_time(t, np.ones_like(t), 2e-6, 1.0, 1e-3)


# loop gain

def poles_response(f, gain, poles):
    h = np.full(np.shape(f), gain, complex)
    for pole in poles:
        h = h / (1 + 1j * np.asarray(f) / pole)
    return h


def exact_crossover(gain, poles):
    unity = bisect(lambda f: abs(poles_response(f, gain, poles)) - 1, 1.0, 1e12)
    margin = 180 - sum(math.degrees(math.atan(unity / pole)) for pole in poles)
    return unity, margin


def test_crossover_two_poles():
    gain, poles = 1e4, (1e3, 2e7)
    f = np.logspace(0, 10, 501)
    unity, margin = measure.crossover(f, poles_response(f, gain, poles))

    # the quadratic in f squared gives the unity-gain frequency in closed form
    a = 1 / (poles[0] * poles[1]) ** 2
    b = 1 / poles[0] ** 2 + 1 / poles[1] ** 2
    exact = math.sqrt((-b + math.sqrt(b * b - 4 * a * (1 - gain ** 2))) / (2 * a))
    assert exact == pytest.approx(exact_crossover(gain, poles)[0], rel=1e-9)
    exact_margin = 180 - math.degrees(math.atan(exact / poles[0]) + math.atan(exact / poles[1]))

    assert unity == pytest.approx(exact, rel=2e-3)
    assert margin == pytest.approx(exact_margin, abs=0.1)
    assert 50 < margin < 80
    assert abs(margin - (180 - exact_margin)) > 10


def test_crossover_past_minus_180():
    gain, poles = 1e4, (1e3, 1e6, 2e6)
    f = np.logspace(0, 10, 501)
    unity, margin = measure.crossover(f, poles_response(f, gain, poles))
    exact_unity, exact_margin = exact_crossover(gain, poles)

    assert exact_margin < -10
    assert unity == pytest.approx(exact_unity, rel=2e-3)
    assert margin == pytest.approx(exact_margin, abs=0.1)


def test_crossover_of_an_integrator_on_a_coarse_grid():
    # the magnitude is a straight line in dB over log f, so interpolation is exact
    unity = 1.234e6
    f = np.logspace(3, 9, 31)
    h = unity / (1j * f)
    crossing, margin = measure.crossover(f, h)
    assert crossing == pytest.approx(unity, rel=1e-9)
    assert margin == pytest.approx(90, abs=1e-9)
    assert measure.dc_gain_db(f, h, at=2e4) == pytest.approx(20 * math.log10(unity / 2e4), abs=1e-9)


def test_crossover_without_a_crossing():
    f = np.logspace(0, 10, 101)
    with pytest.raises(ValueError):
        measure.crossover(f, poles_response(f, 0.5, (1e3, 1e6)))


def test_crossover_rejects_an_inverted_loop():
    f = np.logspace(0, 10, 101)
    with pytest.raises(ValueError):
        measure.crossover(f, -poles_response(f, 1e4, (1e3, 2e7)))


def test_dc_gain():
    f = np.logspace(0, 10, 101)
    h = poles_response(f, 1e4, (1e3, 2e7))
    assert measure.dc_gain_db(f, h) == pytest.approx(20 * math.log10(abs(h[0])), abs=1e-9)
    exact = 20 * math.log10(abs(poles_response(np.array([15.0]), 1e4, (1e3, 2e7))[0]))
    assert measure.dc_gain_db(f, h, at=15.0) == pytest.approx(exact, abs=1e-3)
    assert measure.dc_gain_db(f, h, at=15.0) == pytest.approx(80, abs=0.01)
    with pytest.raises(ValueError):
        measure.dc_gain_db(f, h, at=0.1)


# worst of corners

@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_the_limiting_corner(order):
    values = dict(list({"tt": -0.5, "ss": 3.0, "ff": -2.0, "sf": 1.5}.items())[::order])
    assert measure.worst(values, "max") == ("ss", 3.0)
    assert measure.worst(values, "min") == ("ff", -2.0)


def test_worst_rejects_bad_input():
    with pytest.raises(ValueError):
        measure.worst({}, "max")
    with pytest.raises(ValueError):
        measure.worst({"tt": 1.0, "ss": float("nan")}, "min")
    with pytest.raises(ValueError):
        measure.worst({"tt": 1.0}, "maximum")


# distortion

def distorted_sine(f0, second_dbc, third_dbc, periods, seed):
    period = 1 / f0
    amplitude = 0.4
    second = amplitude * 10 ** (second_dbc / 20)
    third = amplitude * 10 ** (third_dbc / 20)
    t = uneven_grid(0, periods * period, period / 2000, seed)
    omega = 2 * math.pi * f0
    y = (0.6 + amplitude * np.sin(omega * t) + second * np.sin(2 * omega * t + 0.3)
         + third * np.sin(3 * omega * t + 1.1))

    # heavy distortion in the first two periods, which the analysis window must leave out
    y += np.where(t < 2 * period, 0.05 * np.sin(2 * omega * t), 0.0)
    return t, y, (amplitude, second, third)


def test_thd_of_known_harmonics():
    f0 = 1e6
    t, y, amplitudes = distorted_sine(f0, -60, -70, 7.3, seed=3)
    expected = 10 * math.log10(10 ** -6 + 10 ** -7)

    assert measure.thd(t, y, f0, periods=4) == pytest.approx(expected, abs=0.1)
    levels = measure.harmonic_levels(t, y, f0, periods=4, harmonics=5)
    assert levels[:3] == pytest.approx(amplitudes, rel=0.01)
    assert np.all(levels[3:] < 1e-6)


def test_thd_short_record():
    f0 = 1e6
    t, y, _ = distorted_sine(f0, -60, -70, 3.5, seed=4)
    with pytest.raises(ValueError):
        measure.thd(t, y, f0, periods=4)


# raw files

def raw_bytes(plotname, names, table, binary, title="raw reader test"):
    complex_data = np.iscomplexobj(table)
    kinds = {0: "time"} if not complex_data else {0: "frequency"}
    lines = [
        f"Title: {title}",
        "Date: Thu Jan  1 00:00:00  1970",
        f"Plotname: {plotname}",
        f"Flags: {'complex' if complex_data else 'real'}",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(table)}",
        "Variables:",
    ]
    for number, name in enumerate(names):
        kind = kinds.get(number, "current" if "#" in name or name.startswith("i(") else "voltage")
        lines.append(f"\t{number}\t{name}\t{kind}")

    if binary:
        lines.append("Binary:")
        values = np.asarray(table, complex if complex_data else float)
        if complex_data:
            values = np.stack((values.real, values.imag), axis=-1)
        return ("\n".join(lines) + "\n").encode() + values.astype("<f8").tobytes()

    lines.append("Values:")
    for point, row in enumerate(table):
        words = [f"{float(value.real)!r},{float(value.imag)!r}" if complex_data else repr(float(value))
                 for value in row]
        lines.append(f" {point}\t{words[0]}")
        lines.extend(f"\t{word}" for word in words[1:])
        lines.append("")
    return ("\n".join(lines) + "\n").encode()


NAMES = ["time", "v(outp)", "OUTN", "i(vdd)", "vss#branch"]


def transient_table(points=6):
    time = np.linspace(0, 5e-9, points)
    return np.column_stack((time, 0.6 + 0.1 * np.sin(time * 1e9), 0.6 - 0.1 * np.sin(time * 1e9),
                            -1e-4 * (1 + time * 1e8), 1e-4 * (1 + time * 1e8)))


def ac_table(points=5):
    frequency = np.logspace(3, 7, points)
    response = 100 / (1 + 1j * frequency / 1e5)
    return np.column_stack((frequency + 0j, response, -response, 1e-6j * response,
                            -1e-6j * response))


@pytest.mark.parametrize("binary", [False, True], ids=["ascii", "binary"])
@pytest.mark.parametrize("table_of", [transient_table, ac_table], ids=["real", "complex"])
def test_raw_round_trip(tmp_path, binary, table_of):
    table = table_of()
    path = tmp_path / "round.raw"
    path.write_bytes(raw_bytes("Some Analysis", NAMES, table, binary))

    [plot] = measure.read_raw(path)
    assert plot.title == "raw reader test"
    assert plot.plotname == "Some Analysis"
    assert plot.flags == ("complex" if np.iscomplexobj(table) else "real")
    assert plot.names == NAMES
    for column, name in enumerate(NAMES):
        vector = plot[name]
        assert vector.dtype == (np.complex128 if np.iscomplexobj(table) else np.float64)
        np.testing.assert_array_equal(vector, table[:, column])


def test_raw_names(tmp_path):
    table = transient_table()
    path = tmp_path / "names.raw"
    path.write_bytes(raw_bytes("Transient Analysis", NAMES, table, binary=True))
    [plot] = measure.read_raw(path)

    for name in ("v(outp)", "V(OUTP)", "outp", "OutP"):
        np.testing.assert_array_equal(plot[name], table[:, 1])
    for name in ("outn", "v(outn)", "V(OutN)"):
        np.testing.assert_array_equal(plot[name], table[:, 2])
    for name in ("i(vdd)", "I(VDD)", "vdd#branch", "VDD#branch"):
        np.testing.assert_array_equal(plot[name], table[:, 3])
    for name in ("i(vss)", "vss#branch"):
        np.testing.assert_array_equal(plot[name], table[:, 4])
    np.testing.assert_array_equal(plot.scale, table[:, 0])
    assert "v(outp)" in plot and "vdd" not in plot and "v(vdd)" not in plot


def test_raw_missing_vector(tmp_path):
    path = tmp_path / "missing.raw"
    path.write_bytes(raw_bytes("Transient Analysis", NAMES, transient_table(), binary=False))
    [plot] = measure.read_raw(path)
    with pytest.raises(RawError) as error:
        plot["v(nowhere)"]
    assert "v(nowhere)" in str(error.value) and "missing.raw" in str(error.value)


@pytest.mark.parametrize("binary", [False, True], ids=["ascii", "binary"])
def test_raw_several_plots(tmp_path, binary):
    path = tmp_path / "several.raw"
    path.write_bytes(raw_bytes("Transient Analysis", NAMES, transient_table(7), binary)
                     + raw_bytes("AC Analysis", NAMES, ac_table(4), binary)
                     + raw_bytes("Operating Point", NAMES[1:], transient_table(1)[:, 1:], binary))

    plots = measure.read_raw(path)
    assert [plot.plotname for plot in plots] == ["Transient Analysis", "AC Analysis",
                                                 "Operating Point"]
    assert [plot.flags for plot in plots] == ["real", "complex", "real"]
    np.testing.assert_array_equal(plots[0]["outp"], transient_table(7)[:, 1])
    np.testing.assert_array_equal(plots[1]["i(vss)"], ac_table(4)[:, 4])
    np.testing.assert_array_equal(plots[2]["vdd#branch"], transient_table(1)[:, 3])


def good_raw(binary, complex_data=False):
    table = ac_table() if complex_data else transient_table()
    return raw_bytes("Transient Analysis", NAMES, table, binary)


def replace(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


GARBLED = {
    "binary cut in the data": lambda: good_raw(True)[:-5],
    "binary cut at a point": lambda: good_raw(True)[:-8 * len(NAMES)],
    "complex binary cut": lambda: good_raw(True, True)[:-16],
    "binary without data": lambda: good_raw(True).split(b"Binary:\n")[0] + b"Binary:\n",
    "ascii cut at a point": lambda: good_raw(False).rsplit(b"\n 5\t", 1)[0] + b"\n",
    "ascii cut in a line": lambda: good_raw(False).rstrip(b"\n")[:-6],
    "ascii complex without its imaginary part": lambda: good_raw(False, True).rsplit(b",", 1)[0] + b"\n",
    "ascii extra point": lambda: replace(good_raw(False), b"No. Points: 6", b"No. Points: 5"),
    "ascii point numbering": lambda: replace(good_raw(False), b"\n 3\t", b"\n 7\t"),
    "ascii extra value on a line": lambda: good_raw(False).rstrip(b"\n") + b" 1.0\n",
    "ascii bad number": lambda: replace(good_raw(False), b"\n 2\t", b"\n 2\t1.5volt\n\t"),
    "points not a number": lambda: replace(good_raw(True), b"No. Points: 6", b"No. Points: six"),
    "no point count": lambda: replace(good_raw(True), b"No. Points: 6\n", b""),
    "unknown header line": lambda: replace(good_raw(False), b"Variables:\n", b"Foo: bar\nVariables:\n"),
    "unknown flags": lambda: replace(good_raw(True), b"Flags: real", b"Flags: quaternion"),
    "no variables section": lambda: replace(good_raw(False), b"Variables:\n", b""),
    "too few variables": lambda: replace(good_raw(True), b"No. Variables: 5", b"No. Variables: 6"),
    "no values section": lambda: replace(good_raw(False), b"Values:", b"Data:"),
    "no binary section": lambda: good_raw(True).split(b"Binary:\n")[0],
    "second plot cut": lambda: good_raw(True) + good_raw(True)[:300],
    "trailing garbage": lambda: good_raw(True) + b"\x00\x01garbage\n",
    "spice deck": lambda: b"* rc\nr1 in out 1k\nc1 out 0 1n\n.end\n",
    "random bytes": lambda: np.random.default_rng(5).integers(0, 256, 600, np.uint8).tobytes(),
    "empty": lambda: b"",
    "blank": lambda: b"\n\n  \n",
}


@pytest.mark.parametrize("name", list(GARBLED))
def test_raw_garbled(tmp_path, name):
    path = tmp_path / "garbled.raw"
    path.write_bytes(GARBLED[name]())
    with pytest.raises(RawError, match="garbled.raw"):
        measure.read_raw(path)


# raw files from ngspice itself

RC_DECK = """rc lowpass for the raw reader test
v1 in 0 dc 0 ac 1 pulse(0 1 1u 1n 1n 1 2)
r1 in out 1k
c1 out 0 1n
.control
set num_threads=1
tran 5n 8u 0 5n
set filetype=ascii
write rc_ascii.raw v(in) out v1#branch
set filetype=binary
write rc_binary.raw v(in) out v1#branch
ac dec 10 1k 100meg
set appendwrite
set filetype=ascii
write rc_ascii.raw v(out) i(v1)
set filetype=binary
write rc_binary.raw v(out) i(v1)
.endc
.end
"""


@pytest.fixture(scope="module")
def ngspice_raw(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder = tmp_path_factory.mktemp("ngspice")
    (folder / "rc.sp").write_text(RC_DECK)
    run = subprocess.run(["ngspice", "-b", "rc.sp"], cwd=folder, capture_output=True,
                         text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    return folder


@pytest.mark.parametrize("filetype", ["ascii", "binary"])
def test_raw_from_ngspice(ngspice_raw, filetype):
    transient, ac = measure.read_raw(ngspice_raw / f"rc_{filetype}.raw")
    resistance, tau, delay, rise = 1e3, 1e-6, 1e-6, 1e-9

    assert transient.title == ac.title == "rc lowpass for the raw reader test"
    assert (transient.plotname, transient.flags) == ("Transient Analysis", "real")
    assert (ac.plotname, ac.flags) == ("AC Analysis", "complex")

    # step response to the 1 ns ramp, in closed form
    t = transient["time"]
    late = t > delay + rise
    settled = 1 - tau / rise * (np.exp(-(t[late] - delay - rise) / tau) - np.exp(-(t[late] - delay) / tau))
    np.testing.assert_allclose(transient["v(out)"][late], settled, atol=2e-3)
    np.testing.assert_allclose(transient["V(IN)"][late], 1.0, atol=1e-12)
    current = -(transient["in"] - transient["out"]) / resistance
    np.testing.assert_allclose(transient["i(v1)"], current, atol=1e-9)

    f = ac["frequency"].real
    assert len(f) == 51 and f[0] == pytest.approx(1e3) and f[-1] == pytest.approx(1e8)
    lowpass = 1 / (1 + 2j * math.pi * f * tau)
    np.testing.assert_allclose(ac["out"], lowpass, rtol=1e-6)
    np.testing.assert_allclose(ac["v1#branch"], -(1 - lowpass) / resistance, rtol=1e-6)


def test_raw_ngspice_filetypes_agree(ngspice_raw):
    ascii_plots = measure.read_raw(ngspice_raw / "rc_ascii.raw")
    binary_plots = measure.read_raw(ngspice_raw / "rc_binary.raw")
    for ascii_plot, binary_plot in zip(ascii_plots, binary_plots, strict=True):
        assert ascii_plot.names == binary_plot.names
        for name in ascii_plot.names:
            np.testing.assert_allclose(ascii_plot[name], binary_plot[name], rtol=1e-14, atol=1e-300)


@pytest.mark.parametrize("filetype", ["ascii", "binary"])
def test_raw_ngspice_cut(ngspice_raw, tmp_path, filetype):
    data = (ngspice_raw / f"rc_{filetype}.raw").read_bytes()
    path = tmp_path / "cut.raw"
    for length in (len(data) - 3, len(data) // 2, 100):
        path.write_bytes(data[:length])
        with pytest.raises(RawError):
            measure.read_raw(path)
