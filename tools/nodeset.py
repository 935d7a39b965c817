#!/usr/bin/env python3
"""Write .nodeset lines for the testbenches from settled idle transients.

Each folder is a run of the idle testbench left by signoff sim, one for each
supply. The levels are fitted in vdd alone, because a nodeset takes
parameters but not the temperature.
"""
import os
import re
import subprocess
import sys


def last_point(raw_path):
    with open(raw_path) as raw:
        lines = raw.read().split("\n")
    count = int(next(l for l in lines if l.startswith("No. Variables:")).split()[-1])
    start = lines.index("Variables:") + 1
    names = [lines[start + k].split()[1] for k in range(count)]
    values = [l.strip() for l in lines[lines.index("Values:") + 1:] if l.strip()]
    points = len(values) // count
    if points == 0:
        raise SystemExit(f"nodeset: no points in {raw_path}")
    chunk = values[(points - 1) * count:points * count]
    return {name: float(text.split()[-1]) for name, text in zip(names, chunk)}


def settle(folder):
    deck = open(os.path.join(folder, "run.sp")).read()
    vdd = float(re.search(r"^\.param vdd=([\d.]+)", deck, re.M).group(1))
    dump = deck.replace(".endc", "set filetype=ascii\nwrite nodeset.raw\n.endc", 1)
    with open(os.path.join(folder, "nodeset.sp"), "w") as out:
        out.write(dump)
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
    subprocess.run(["cp", kit, folder], check=True)
    env = dict(os.environ, PDK="ihp-sg13g2")
    with open(os.path.join(folder, "nodeset.log"), "w") as log:
        subprocess.run(["ngspice", "-b", "nodeset.sp"], cwd=folder, env=env,
                       stdout=log, stderr=subprocess.STDOUT, check=True)
    return vdd, last_point(os.path.join(folder, "nodeset.raw"))


def main(arguments):
    flat = arguments[:1] == ["--flat"]
    folders = arguments[1:] if flat else arguments
    if not folders:
        raise SystemExit("usage: nodeset.py [--flat] RUN_FOLDER [RUN_FOLDER ...]")
    runs = [settle(folder) for folder in folders]
    # a nodeset whose level is an expression stops ngspice on a missing node, and the
    # device nodes inside a drawn block differ between its schematic and extracted views
    nets = [n for n in runs[0][1]
            if re.fullmatch(r"v\((xdut\.[\w.]+|outp|outn|inp|inn)\)", n)
            and not re.search(r"\.xr\w*\.dt\)$", n)
            and not re.match(r"v\(xdut\.(xota1|xcmfb)\.\w+\.", n)
            and in_both_views(n)]
    if len(set(vdd for vdd, _ in runs)) != len(runs):
        raise SystemExit("nodeset: every run folder needs its own supply")
    print("* settled idle levels of rajo " + ("as bare leaves" if flat else "as xdut")
          + ", written by tools/nodeset.py from the idle")
    print("* testbench at " + ", ".join(os.path.basename(f.rstrip("/")) for f in folders)
          + ", so that newton starts near the operating point")
    supplies = [vdd for vdd, _ in runs]
    for net in nets:
        levels = [point[net] for _, point in runs]
        for name in rename(net, flat):
            print(f".nodeset {name}={{{fit(supplies, levels)}}}")


DRAWN = {"xota1": "rajo_ota1", "xcmfb": "rajo_cmfb"}


def in_both_views(net):
    """Inner nets of a drawn block that its schematic names too; extraction names the rest itself."""
    match = re.fullmatch(r"v\(xdut\.(xota1|xcmfb)\.(\w+)\)", net)
    if not match:
        return True
    with open(os.path.join("build/xschem", DRAWN[match.group(1)] + ".spice")) as netlist:
        return match.group(2) in netlist.read().lower().split()


def rename(net, flat):
    """The leaves wired without the top level, as in the cmloop testbench, with tailwell split in two."""
    if not flat:
        return [net]
    if net == "v(xdut.tailwell)":
        return ["v(twload)", "v(twdrive)"]
    return [net.replace("v(xdut.", "v(")]


def fit(supplies, levels):
    """Quadratic in vdd through every corner's level, so each sign-off corner starts on its own point."""
    terms = [0.0] * len(supplies)
    for i, (xi, yi) in enumerate(zip(supplies, levels)):
        basis = [1.0]
        scale = 1.0
        for j, xj in enumerate(supplies):
            if j != i:
                basis = [a - xj * b for a, b in zip([0.0] + basis, basis + [0.0])]
                scale *= xi - xj
        for k, value in enumerate(basis):
            terms[k] += yi * value / scale
    text = "%.5f" % terms[0]
    for power, value in enumerate(terms[1:], 1):
        text += "%+.5f*%s" % (value, "*".join(["vdd"] * power))
    return text

if __name__ == "__main__":
    main(sys.argv[1:])
