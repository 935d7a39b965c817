import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from rajo import fit, measure

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT/"benches"

# the sign-off's step testbench runs here as it is, with the view under test in place of these
MACRO = ".include $ROOT/spice/rajo.spice\n.include $ROOT/benches/lib/nodeset.spice\n"

STEP_AT = 1.5e-6
STEP_V = 0.4
FINAL_FROM, FINAL_TO = 2.3e-6, 2.5e-6
SWING_SPAN = 0.45
THD_PERIODS = 4


class BenchError(Exception):
    pass


def spice_number(value):
    return f"{value:.10g}"


def run(folder, name, deck, dut, tokens=None):
    work = folder/name
    work.mkdir(parents=True, exist_ok=True)
    (work/"dut.spice").write_text(dut)
    text = (BENCHES/deck).read_text()
    if not deck.startswith("model/"):
        if MACRO not in text:
            raise BenchError(f"benches/{deck} no longer includes the macro as the model bench expects")
        text = text.replace(MACRO, ".include dut.spice\n")
    text = text.replace("$ROOT", str(ROOT))
    for key, value in (tokens or {}).items():
        text = text.replace(key, value)
    (work/"run.sp").write_text(text)
    with open(work/"run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, stdout=log,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed in {work}, see run.log")
    raw = work/(Path(deck).stem + ".raw")
    if not raw.exists():
        raise BenchError(f"ngspice wrote no {raw.name} in {work}, see run.log")
    return measure.read_raw(raw)[-1]


def transistor_dut(header, netlist):
    return (f".include {header}\n.include {netlist}\n"
            f".include {ROOT}/spice/rajo.spice\n.include {ROOT}/benches/lib/nodeset.spice\n")


def leaves_dut(header, netlist):
    return f".include {header}\n.include {netlist}\n"


def model_dut(header, params):
    values = " ".join(f"{key}={spice_number(value)}" for key, value in params.items())
    return (f".include {header}\n.model rajo_fit rajo_va {values}\n"
            ".subckt rajo vdd vss inp inn outp outn pd\n"
            "nmodel vdd vss inp inn outp outn pd rajo_fit\n.ends\n")


def differential(plot):
    return plot["v(outp)"] - plot["v(outn)"]


def open_loop(plot):
    f = plot.scale.real
    a = differential(plot)/(plot["v(inp)"] - plot["v(inn)"])
    ugf, pm = measure.crossover(f, a)
    return f, a, {"gain_db": measure.dc_gain_db(f, a, at=10.0), "ugf_mhz": ugf/1e6, "pm_deg": pm}


def loop_margin(work):
    loop = measure.read_raw(work/"loop.raw")[-1]
    return measure.crossover(loop.scale.real, loop["loop"])[1]


def settle_ns(plot):
    t = plot.scale.real
    vod = differential(plot)
    before = vod[(t > 1.2e-6) & (t < STEP_AT)].mean()
    final = vod[(t > FINAL_FROM) & (t <= FINAL_TO)].mean()
    # a step of the wrong size, or one that never settles, has not settled at all
    if abs(final - before - STEP_V) > 0.02:
        return 1e4
    try:
        return measure.settling_time(t, vod, STEP_AT, final, 1e-3*STEP_V)*1e9
    except ValueError:
        return 1e4


def fit_corner(folder, header, netlist, vdd):
    dut = transistor_dut(header, netlist)
    figures = {}

    ac = run(folder, "ac", "model/ac.sp", dut)
    f, a, small = open_loop(ac)
    figures.update(small)
    params = fit.fit_open_loop(f, a)
    params["cin"] = input_capacitance(ac)

    swing = run(folder, "swing", "model/swing.sp", dut)
    vod = differential(swing)
    vid = swing["v(inp)"] - swing["v(inn)"]
    vcm = (swing["v(outp)"] + swing["v(outn)"])/2
    static = fit.fit_static(vod, vid, params["a0"], SWING_SPAN)
    params.update({key: static[key] for key in ("vos", "c2", "c3", "c4", "c5")})
    params["vodmax"] = SWING_SPAN
    params.update(fit.fit_cm_shift(vod, vcm, vdd, SWING_SPAN))
    params["idd"] = float(-np.interp(0.0, swing["v(d)"], swing["i(vdd)"]))

    # an edge each way, each from 200 mV inside the swing
    edges = []
    for name, sign in (("slew_fall", "1"), ("slew_rise", "-1")):
        plot = run(folder, name, "model/slew.sp", dut, {"$SIGN": sign})
        edges.append(plot.scale.real)
        edges.append(differential(plot))
    rates = fit.slew_rate(*edges, start=0.1e-6)
    params["sr"] = rates["sr"]

    cm = run(folder, "cmloop", "model/cmloop.sp", leaves_dut(header, netlist))
    loop = fit.fit_cm_loop(cm.scale.real, cm["loop"])
    params["acm"], params["fcm"] = loop["acm"], loop["fcm"]

    power_down = run(folder, "pd", "model/pd.sp", dut)
    params["ipd"] = float(-power_down["i(vdd)"][-1])

    step = run(folder, "step", "step.sp", dut)
    figures["settle_ns"] = settle_ns(step)
    figures["loop_pm_deg"] = loop_margin(folder/"step")
    shutil.copyfile(folder/"step"/"step.raw", folder/"step_transistor.raw")

    checks = {"a0_static": static["a0_static"], "sr_down": rates["sr_down"], "sr_up": rates["sr_up"],
              "fu_cm": loop["fu_cm"]}
    return params, figures, checks


def input_capacitance(plot):
    f = plot.scale.real
    yp = plot["i(vip)"]/plot["v(inp)"]
    yn = plot["i(vin)"]/plot["v(inn)"]
    return (fit.fit_input_capacitance(f, yp) + fit.fit_input_capacitance(f, yn))/2


def thd_run(folder, name, dut, freq):
    tokens = {"$FREQ": spice_number(freq), "$TSTEP": spice_number(1/(freq*4000)),
              "$TSTOP": spice_number(THD_PERIODS/freq)}
    plot = run(folder, name, "model/thd.sp", dut, tokens)
    return measure.thd(plot.scale.real, differential(plot), freq, periods=2)


def model_figures(folder, header, params, thd_freqs):
    dut = model_dut(header, params)
    _, _, small = open_loop(run(folder, "model_ac", "model/ac.sp", dut))
    figures = {"model_" + key: value for key, value in small.items()}
    figures["model_settle_ns"] = settle_ns(run(folder, "model_step", "step.sp", dut))
    figures["model_loop_pm_deg"] = loop_margin(folder/"model_step")
    shutil.copyfile(folder/"model_step"/"step.raw", folder/"step_model.raw")

    thd = {freq: thd_run(folder, f"model_thd_{freq:g}", dut, freq) for freq in thd_freqs}
    return figures, thd


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    thd_freqs = [float(value) for value in os.environ.get("RAJO_THD_FREQS", "10e3").split(",")]
    if 10e3 not in thd_freqs:
        thd_freqs.append(10e3)

    params, figures, checks = fit_corner(folder, header, netlist, vdd)
    model, thd = model_figures(folder, header, params, thd_freqs)
    figures.update(model)
    figures["settle_error_pct"] = 100*abs(figures["model_settle_ns"] - figures["settle_ns"])/figures["settle_ns"]
    figures["thd_db"] = thd[10e3]

    # the long sweep checks the model on the transistors at 10 kHz, a minute a corner
    if os.environ.get("RAJO_THD_TRANSISTORS"):
        figures["thd_transistors_db"] = thd_run(folder, "thd", transistor_dut(header, netlist), 10e3)
        print(f"thd_transistors_db = {figures['thd_transistors_db']:.6g}")

    record = dict(figures)
    record["params"] = params
    record["checks"] = checks
    record["thd_sweep_db"] = {f"{freq:g}": value for freq, value in sorted(thd.items())}
    (folder/"model.json").write_text(json.dumps(record, indent=1) + "\n")

    for key, value in params.items():
        print(f"# {key} {value:.6g}")
    for freq, value in sorted(thd.items()):
        if freq != 10e3:
            print(f"thd_{freq:g}hz_db = {value:.4f}")
    for key in ("gain_db", "model_gain_db", "ugf_mhz", "model_ugf_mhz", "pm_deg", "model_pm_deg",
                "loop_pm_deg", "model_loop_pm_deg", "settle_ns", "model_settle_ns", "settle_error_pct", "thd_db"):
        print(f"{key} = {figures[key]:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.RawError, ValueError, KeyError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
