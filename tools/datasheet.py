#!/usr/bin/env python3
"""Write the results tables of the datasheet from the runs of make datasheet."""
import argparse
import csv
import fnmatch
import json
import math
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rajo.measure import worst  # noqa: E402

CONFIG = ROOT / "signoff/rajo.toml"
CROSSINGS = ROOT / "tests/cases/crossings.toml"
CORNERS = ["tt", "ss", "ff", "ss_hot", "ff_hot_low"]
DRAWN = ["rajo_ota1", "rajo_cmfb"]
BEGIN = "<!-- results begin -->"
END = "<!-- results end -->"

# the model's own figure beside each transistor row that it has one for
MODEL_FIGURES = {
    "openloop.gain_db": "model_gain_db",
    "openloop.ugf_mhz": "model_ugf_mhz",
    "openloop.pm_deg": "model_pm_deg",
    "step.loop_pm_deg": "model_loop_pm_deg",
    "step.settle_ns": "model_settle_ns",
}

# every other row of the model bench is the model's alone, but the agreement row
# compares the model with the transistors of the view that the run simulated
AGREEMENT = "model.settle_error_pct"

# outputs of make datasheet, which would otherwise mark every regenerated tree dirty
GENERATED = ["doc/datasheet.md", "doc/thd.md", "doc/figures/*", "doc/*_layout.png"]


class DatasheetError(Exception):
    pass


def model_key(figure):
    if figure.startswith("model.") and figure != AGREEMENT:
        return figure.split(".", 1)[1]
    return MODEL_FIGURES.get(figure)


def model_only(figure):
    return figure.startswith("model.") and figure != AGREEMENT


def load_config(path):
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    corners, specs = [], []
    include = config.get("include")
    if include:
        included = load_config(ROOT / include)
        corners += included["corner"]
        specs += included["spec"]
    return {"corner": corners + config.get("corner", []),
            "own_corners": config.get("corner", []),
            "spec": specs + config.get("spec", [])}


def read_values(run):
    path = run / "spec/values.csv"
    if not path.is_file():
        raise DatasheetError(f"missing {path}: that signoff sim run did not happen or stopped early")
    values = {}
    with open(path, newline="") as handle:
        for line in csv.DictReader(handle):
            try:
                value = float(line["value"])
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise DatasheetError(f"{path}: row {line['row']} at {line['where']} has no figure"
                                     f" ({line['value']!r}); see the run's log")
            values.setdefault(line["row"], []).append((line["where"], value))
    return path, values


def combinations(spec):
    count = 1
    for choices in spec.get("at", {}).values():
        count *= len(choices) if isinstance(choices, list) else 1
    return count


def at_corner(run, spec, corner):
    """The figures of a row at one corner, one for each combination of its at table."""
    path, values = run
    found = [(where, value) for where, value in values.get(spec["name"], [])
             if where == corner or (where.startswith(corner + " ") and " sample " not in where)]
    if len(found) != combinations(spec):
        raise DatasheetError(f"{path}: row {spec['name']} has {len(found)} figures at {corner},"
                             f" {combinations(spec)} expected")
    return found


def read_model(run, corner, specs):
    path = run / "spec/model" / corner / "model.json"
    if not path.is_file():
        raise DatasheetError(f"missing {path}: the model bench did not run at {corner}")
    with open(path) as handle:
        figures = json.load(handle)
    wanted = set(MODEL_FIGURES.values()) | {model_key(spec["figure"]) for spec in specs}
    missing = sorted(wanted - {None} - set(figures))
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)}")
    return figures


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    text = ", ".join(parts)
    return text + " (stretch)" if spec.get("stretch") else text


def cell(spec, value):
    text = f"{value:#.4g}".rstrip(".")
    if ("min" in spec and value < spec["min"]) or ("max" in spec and value > spec["max"]):
        text += " (missed)"
    return text


def parameter(spec):
    return f"{spec['about']} (`{spec['name']}`)"


def condition(where, corner):
    return where[len(corner):].strip()


def table(header, lines):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    text += ["| " + " | ".join(line) + " |" for line in lines]
    return "\n".join(text)


def passives(corner):
    kinds = {corner.get(key, "typ") for key in ("res", "cap", "hbt")}
    return ", ".join(sorted(kinds)) if len(kinds) > 1 else kinds.pop().replace("typ", "typical")


def corner_table(corners):
    lines = [[c["name"], c["process"], f"{c['vdd']:g}", f"{c['temp']:g}", passives(c)]
             for c in corners]
    return table(["Corner", "Process", "Supply (V)", "Temperature (C)", "Passives"], lines)


def main_table(specs, extracted, schematic, extracted_run):
    models = {corner: read_model(extracted_run, corner, specs) for corner in CORNERS}
    lines = []
    for spec in specs:
        if "samples" in spec:
            continue
        first = True
        figure = spec["figure"]
        for corner in [c for c in CORNERS if c in spec.get("corners", CORNERS)]:
            if model_only(figure):
                rows = [(corner, None, None)]
            else:
                schematic_figures = dict(at_corner(schematic, spec, corner))
                rows = [(where, schematic_figures.get(where), value)
                        for where, value in at_corner(extracted, spec, corner)]
            for where, on_schematic, on_extracted in rows:
                if not model_only(figure) and on_schematic is None:
                    raise DatasheetError(f"{schematic[0]}: row {spec['name']} has no figure at {where}")
                key = model_key(figure)
                label = corner + (f" ({condition(where, corner)})" if where != corner else "")
                lines.append([
                    parameter(spec) if first else "",
                    label,
                    limit_text(spec) if first else "",
                    spec.get("unit", "") if first else "",
                    cell(spec, models[corner][key]) if key else "",
                    cell(spec, on_schematic) if on_schematic is not None else "",
                    cell(spec, on_extracted) if on_extracted is not None else "",
                ])
                first = False
    return table(["Parameter", "Corner", "Limit", "Unit", "Model", "Schematic", "Extracted"], lines)


def crossing_table(specs, crossings, names):
    lines = []
    for spec in specs:
        if "samples" in spec or "corners" in spec:
            continue
        columns = [at_corner(crossings, spec, name) for name in names]
        for k, (where, _) in enumerate(columns[0]):
            suffix = condition(where, names[0])
            label = parameter(spec) + (f", {suffix}" if suffix else "")
            values = []
            for name, figures in zip(names, columns):
                if condition(figures[k][0], name) != suffix:
                    raise DatasheetError(f"{crossings[0]}: row {spec['name']} differs between corners")
                values.append(cell(spec, figures[k][1]))
            lines.append([label, limit_text(spec), spec.get("unit", "")] + values)
    return table(["Parameter", "Limit", "Unit"] + names, lines)


def mismatch_table(specs, mismatch):
    path, values = mismatch
    lines = []
    for spec in specs:
        if "samples" not in spec:
            continue
        found = values.get(spec["name"], [])
        if "statistic" in spec:
            summary = [(where, value) for where, value in found if ", " in where]
            if len(summary) != 1:
                raise DatasheetError(f"{path}: no {spec['statistic']} of row {spec['name']}")
            where, value = summary[0]
            statistic = where.split(", ", 1)[1]
        else:
            samples = {where: value for where, value in found if " sample " in where}
            if len(samples) != spec["samples"]:
                raise DatasheetError(f"{path}: row {spec['name']} has {len(samples)} samples,"
                                     f" {spec['samples']} expected")
            _, value = worst(samples, "min" if "min" in spec and "max" not in spec else "max")
            statistic = f"worst of {len(samples)} samples"
        lines.append([parameter(spec), statistic, limit_text(spec), spec.get("unit", ""),
                      cell(spec, value)])
    return table(["Parameter", "Statistic", "Limit", "Unit", "Extracted"], lines)


# parameters of the fitted model, in the units that the table prints
MODEL_PARAMETERS = [
    ("a0", "DC gain", 1, "{:.0f}"),
    ("fp1", "dominant pole (kHz)", 1e-3, "{:.2f}"),
    ("fp2", "second pole (MHz)", 1e-6, "{:.1f}"),
    ("fp3", "third pole (MHz)", 1e-6, "{:.1f}"),
    ("fz", "nulling zero (MHz)", 1e-6, "{:.1f}"),
    ("fzf", "feed-forward zero (MHz)", 1e-6, "{:.1f}"),
    ("sr", "differential slew rate (V/us)", 1e-6, "{:.1f}"),
    ("c3", "c3 (uV/V3)", 1e6, "{:.2f}"),
    ("c5", "c5 (uV/V5)", 1e6, "{:.2f}"),
    ("acm", "common-mode loop gain", 1, "{:.1f}"),
    ("fcm", "common-mode loop pole (kHz)", 1e-3, "{:.1f}"),
    ("cm0", "common-mode offset (mV)", 1e3, "{:.2f}"),
    ("cm2", "common-mode shift (mV/V2)", 1e3, "{:.1f}"),
    ("cin", "input capacitance (fF)", 1e15, "{:.0f}"),
    ("idd", "supply current (uA)", 1e6, "{:.1f}"),
    ("ipd", "power-down current (nA)", 1e9, "{:.1f}"),
]


def model_table(run):
    params = {}
    for corner in CORNERS:
        path = run / "spec/model" / corner / "model.json"
        if not path.is_file():
            raise DatasheetError(f"missing {path}: the model bench did not run at {corner}")
        params[corner] = json.loads(path.read_text())["params"]
    lines = []
    for key, title, scale, form in MODEL_PARAMETERS:
        missing = [corner for corner in CORNERS if key not in params[corner]]
        if missing:
            raise DatasheetError(f"model.json at {missing[0]} has no parameter {key}")
        lines.append([f"{title} (`{key}`)"] + [form.format(params[c][key]*scale) for c in CORNERS])
    return table(["Parameter"] + CORNERS, lines)


def area_table():
    try:
        import klayout.db as db
    except ImportError as error:
        raise DatasheetError("the klayout module is missing: run with the venv's python") from error
    lines = []
    for name in DRAWN:
        path = ROOT / "build/layout" / f"{name}.gds"
        if not path.is_file():
            raise DatasheetError(f"missing {path}: make layout builds it")
        layout = db.Layout()
        layout.read(str(path))
        box = layout.top_cell().dbbox()
        lines.append([name, f"{box.width():.2f}", f"{box.height():.2f}",
                      f"{box.width() * box.height():.0f}"])
    return table(["Block", "Width (um)", "Height (um)", "Area (um2)"], lines)


def revision():
    def git(*command):
        return subprocess.run(["git", *command], cwd=ROOT, check=True,
                              capture_output=True, text=True).stdout
    commit = git("rev-parse", "--short", "HEAD").strip()
    changed = [line[3:] for line in git("status", "--porcelain").splitlines()]
    changed = [path for path in changed
               if not any(fnmatch.fnmatch(path, pattern) for pattern in GENERATED)]
    return commit, bool(changed)


def results(runs):
    config = load_config(CONFIG)
    crossing_config = load_config(CROSSINGS)
    specs = config["spec"]
    corners = {c["name"]: c for c in config["corner"]}
    crossing_names = [c["name"] for c in crossing_config["own_corners"]]

    extracted = read_values(runs / "extracted")
    schematic = read_values(runs / "schematic")
    crossings = read_values(runs / "crossings")
    mismatch = read_values(runs / "mismatch")

    commit, dirty = revision()
    tree = "with uncommitted changes" if dirty else "with no uncommitted changes"
    return "\n\n".join([
        f"Generated by tools/datasheet.py from `make datasheet` at commit {commit}, {tree}.",
        "### Corners",
        corner_table([corners[name] for name in CORNERS]),
        "### Results at the sign-off corners",
        "A figure outside its limit is marked (missed). A model cell is empty where the model"
        " makes no such figure, and the rows of the model bench other than the agreement are"
        " figures of the model alone.",
        main_table(specs, extracted, schematic, runs / "extracted"),
        "### Crossings",
        "Extracted view, at the corners of tests/cases/crossings.toml.",
        corner_table(crossing_config["own_corners"]),
        crossing_table(specs, crossings, crossing_names),
        "### Mismatch",
        "Extracted view at tt, with the sign-off's fixed draw of samples.",
        mismatch_table(specs, mismatch),
        "### Model parameters",
        "Fitted by the model bench at each corner of the extracted run from that corner's block runs.",
        model_table(runs / "extracted"),
        "### Area",
        "Bounding box of each drawn block's top cell, as built by make layout. Area is reported"
        " and not judged.",
        area_table(),
    ])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=Path, default=ROOT / "build/datasheet",
                        help="folder of the signoff sim runs of make datasheet")
    parser.add_argument("document", type=Path, nargs="?", default=ROOT / "doc/datasheet.md")
    arguments = parser.parse_args()

    try:
        text = arguments.document.read_text()
        if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
            raise DatasheetError(f"{arguments.document} needs one {BEGIN} before one {END}")
        block = results(arguments.runs)
    except DatasheetError as error:
        sys.exit(f"datasheet: {error}")
    head, rest = text.split(BEGIN)
    tail = rest.split(END)[1]
    arguments.document.write_text(f"{head}{BEGIN}\n{block}\n\n{END}{tail}")
    print(f"datasheet: wrote {arguments.document}")


if __name__ == "__main__":
    main()
