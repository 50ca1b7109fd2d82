import argparse
import csv
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import conversion, model_fit, noise, wrdata  # noqa: E402

GENERATOR = "make datasheet (scripts/datasheet.py)"
CODES = ["00", "01", "10", "11"]
CODE_SHARES = {"00": 50, "01": 75, "10": 100, "11": 125}
GUARANTEED_CODE = "10"
TYPICAL = "tt"
BAND_HZ = (2.40e9, 2.48e9)
S11_SPAN_HZ = (2.0e9, 2.9e9)
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
SWEEP_COLUMNS = ["corner", "available_dbm", "gain_db", "status"]
LEVEL_FIGURES = ["if_common_mode_v", "lo_leakage_dbm"]
MODEL_FIGURES = ["gain_db", "transistor_gain_db", "gain_error_db", "ip1db_dbm"]
MODEL_BLOCKS = {
    "lna": ["gain_db", "nf_db", "pin_ratio"],
    "mixer": ["gain_db", "pole_mhz", "feedthrough_db"],
    "ifbuf": ["gain_db", "pole_mhz"],
    "bias": ["supply_delay_ns", "supply_tau_ns", "enable_delay_ns", "enable_tau_ns"],
}
BLOCK_TITLES = {"lna": "LNA", "mixer": "mixer", "ifbuf": "IF followers"}
# rppd of each follower's RC filter at tt, from an operating point of the
# kit's model, and the source it is referred to
FILTER_OHMS = 420.0
SOURCE_OHMS = 50.0
CORNER_COLOURS = {"tt": "tab:blue", "ss_hot": "tab:red", "ss_cold": "tab:purple", "ff_cold": "tab:green"}
FIGURE_SIZE = (6, 4)
FIGURE_DPI = 100
OUTPUTS = ["datasheet.md", "s11.png", "gain_compression.png", "noise_figure.png"]
SPICE_SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

# An 80 um pad on TopMetal2, the size that frontend.sp estimates its
# capacitance for. Its ESD devices and clamp are not counted.
PAD_SIDE_UM = 80.0
PAD_SUBCIRCUITS = {"signal_pad", "supply_pad"}

# spiral inductors on TopMetal2
SPIRAL_WIDTH_UM = 10.0
SPIRAL_SPACE_UM = 2.1
SPIRAL_INNER_RATIO = 2 / 3
OCTAGON = (1.07, 2.29, 0.0, 0.19)
VACUUM_PERMEABILITY = 4e-7 * math.pi

WIRE_MODELS = {"cparasitic"}
INDUCTOR_SUBCIRCUIT = "ind"
DRAWN_BLOCKS = ["core", "bias", "ifbuf", "decoupling"]


class DatasheetError(ValueError):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: '{text}' is not finite")
    return value


def read_text(path, hint=""):
    try:
        return Path(path).read_text()
    except OSError:
        raise DatasheetError(f"no {path}{hint}") from None


# sign-off results

def table_cells(line, where):
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")):
        raise DatasheetError(f"{where}: not a table row")
    return [cell.strip() for cell in line[1:-1].split("|")]


def read_table(path):
    """Rows of the sign-off's table.md as dicts keyed by its column names."""
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    if len(lines) < 2 or table_cells(lines[0], f"{path}:1") != TABLE_COLUMNS:
        raise DatasheetError(f"{path}: the header is not {' | '.join(TABLE_COLUMNS)}")
    if set(lines[1].replace("|", "").strip()) != {"-"}:
        raise DatasheetError(f"{path}:2: no header rule")
    rows = []
    for index, line in enumerate(lines[2:], start=3):
        cells = table_cells(line, f"{path}:{index}")
        if len(cells) != len(TABLE_COLUMNS):
            raise DatasheetError(f"{path}:{index}: {len(cells)} cells, expected {len(TABLE_COLUMNS)}")
        row = dict(zip(TABLE_COLUMNS, cells))
        for column in ("Worst", "Least", "Greatest"):
            if row[column]:
                number(row[column], f"{path}:{index} {column}")
        if not row["Row"] or not row["Status"]:
            raise DatasheetError(f"{path}:{index}: a row needs its description and status")
        rows.append(row)
    if not rows:
        raise DatasheetError(f"{path}: no rows")
    return rows


def read_values(path):
    """Every value of the sign-off's values.csv, one dict a row and corner."""
    text = read_text(path)
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames != VALUE_COLUMNS:
        raise DatasheetError(f"{path}: the header is not {','.join(VALUE_COLUMNS)}")
    values = []
    for index, row in enumerate(reader, start=2):
        if None in row or any(row[column] is None for column in VALUE_COLUMNS):
            raise DatasheetError(f"{path}:{index}: expected {len(VALUE_COLUMNS)} columns")
        if not row["row"] or not row["netlist"]:
            raise DatasheetError(f"{path}:{index}: a value needs its row and netlist")
        values.append({**row, "value": number(row["value"], f"{path}:{index}")})
    return values


def read_figures(path, hint=""):
    """The figures a log printed as 'name = number'."""
    figures = {}
    for line in read_text(path, hint).splitlines():
        found = re.fullmatch(r"([a-z_0-9]+) = (\S+)", line.strip())
        if not found:
            continue
        name, value = found[1], number(found[2], f"{path}: {found[1]}")
        if name in figures and figures[name] != value:
            raise DatasheetError(f"{path}: {name} is printed twice with different values")
        figures[name] = value
    return figures


def need(figures, names, path):
    missing = [name for name in names if name not in figures]
    if missing:
        raise DatasheetError(f"{path} lacks {', '.join(missing)}")
    return [figures[name] for name in names]


@dataclass
class Run:
    folder: Path
    table: list
    values: list
    report: dict | None
    extracted: list
    schematic: list


def read_run(folder):
    folder = Path(folder)
    spec = folder / "spec"
    if not spec.is_dir():
        raise DatasheetError(f"no sign-off results in {folder}: run signoff run signoff/frontend.toml")
    report = None
    if (folder / "report.json").exists():
        try:
            report = json.loads(read_text(folder / "report.json"))
        except json.JSONDecodeError as error:
            raise DatasheetError(f"{folder / 'report.json'}: {error}") from None
    # The netlist column of values.csv reads schematic whenever a deck holds any cell without a layout,
    # so the cells that ran extracted are taken from the run's netlists folder and the sign-off's notes.
    netlists = folder / "netlists"
    schematic = sorted(path.name.removesuffix(".schematic.spice") for path in netlists.glob("*.schematic.spice"))
    for note in spec_notes(report):
        found = re.fullmatch(r"(.+): simulated from the SPICE netlist, with no layout extracted", note)
        if found:
            schematic = sorted(set(schematic) | {cell.strip() for cell in found[1].split(",")})
    extracted = sorted(path.stem for path in netlists.glob("*.spice")
                       if not path.name.endswith(".schematic.spice") and path.stem not in schematic)
    return Run(folder, read_table(spec / "table.md"), read_values(spec / "values.csv"), report,
               extracted, schematic)


def bench_values(configuration, runs, bench, names):
    """Figures of one bench at every corner of the configuration, from the values.csv
    rows of the [[spec]] rows that judge them."""
    corners = [corner["name"] for corner in configuration["corner"]]
    files = listing(relative(run.folder / "spec" / "values.csv") for run in runs)
    found = {corner: {} for corner in corners}
    for name in names:
        figure = f"{bench}.{name}"
        rows = {spec["name"] for spec in configuration["spec"] if spec["figure"] == figure}
        if not rows:
            raise DatasheetError(f"no [[spec]] row of the configuration has figure = \"{figure}\", so no "
                                 "values.csv holds it: add one, with stretch = true if it has no limit")
        for run in runs:
            for value in run.values:
                if value["row"] not in rows or value["where"] not in found:
                    continue
                known = found[value["where"]].setdefault(name, value["value"])
                if known != value["value"]:
                    raise DatasheetError(f"{figure} reads both {known:g} and {value['value']:g} "
                                         f"at {value['where']} in {files}")
        missing = [corner for corner in corners if name not in found[corner]]
        if missing:
            raise DatasheetError(f"{files} lacks {figure} at {listing(missing)} (row {listing(sorted(rows))})")
    return found


def spec_notes(report):
    if not report:
        return []
    return report.get("checks", {}).get("spec", {}).get("notes", [])


def bench_folder(runs, bench, corner):
    """The run folder of one bench at one corner, from the first run that has it."""
    for run in runs:
        folder = run.folder / "spec" / bench / corner
        if folder.is_dir():
            return folder
    return None


# configuration

def read_configuration(path):
    path = Path(path)
    try:
        configuration = tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    merged = {"spec": [], "corner": [], "cell": [], "bench": []}
    includes = configuration.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        included = read_configuration(ROOT / include)
        for key in merged:
            merged[key] += included[key]
    for key in merged:
        merged[key] += configuration.get(key, [])
    return merged


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}{unit}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}{unit}")
    return " and ".join(parts)


# model bench and p1db sweep

def read_model(path, corner):
    """The model bench's record at one corner, checked for every figure the datasheet uses."""
    try:
        record = json.loads(read_text(path, ": the model bench has not written it"))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if not isinstance(record, dict) or record.get("corner") != corner:
        raise DatasheetError(f"{path}: not the model record of {corner}")
    figures = record.get("figures")
    if not isinstance(figures, dict):
        raise DatasheetError(f"{path}: no figures")
    model = {"figures": {name: model_number(figures, name, path) for name in MODEL_FIGURES}, "blocks": {}}
    blocks = record.get("blocks")
    if not isinstance(blocks, dict):
        raise DatasheetError(f"{path}: no blocks")
    for block, names in MODEL_BLOCKS.items():
        if not isinstance(blocks.get(block), dict):
            raise DatasheetError(f"{path}: no block {block}")
        model["blocks"][block] = {name: model_number(blocks[block], name, f"{path} {block}") for name in names}
    curve = record.get("curve")
    try:
        curve = np.array(curve, dtype=float)
    except (TypeError, ValueError):
        raise DatasheetError(f"{path}: the curve is not a list of number pairs") from None
    if curve.ndim != 2 or curve.shape[1] != 2 or curve.shape[0] < 2:
        raise DatasheetError(f"{path}: the curve needs two or more [available_dbm, model_gain_db] pairs")
    if not np.all(np.isfinite(curve)) or np.any(np.diff(curve[:, 0]) <= 0):
        raise DatasheetError(f"{path}: the curve's input power must be finite and rise")
    model["curve"] = curve
    return model


def model_number(values, name, where):
    value = values.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DatasheetError(f"{where}: {name} is missing or not a finite number")
    return float(value)


def read_sweep(path):
    """Gain against available power at each corner from the p1db sweep, and its failed runs.
    None when the sweep has not been run."""
    path = Path(path)
    if not path.exists():
        return None
    lines = [line for line in read_text(path).splitlines() if line.strip() and not line.startswith("#")]
    reader = csv.DictReader(lines)
    if reader.fieldnames != SWEEP_COLUMNS:
        raise DatasheetError(f"{path}: the header is not {','.join(SWEEP_COLUMNS)}")
    curves, failures = {}, []
    for index, row in enumerate(reader, start=1):
        where = f"{path}, row {index}"
        if None in row or any(row[column] is None for column in SWEEP_COLUMNS) or not row["corner"]:
            raise DatasheetError(f"{where}: expected {len(SWEEP_COLUMNS)} columns")
        level = number(row["available_dbm"], where)
        if row["status"] == "ok":
            curves.setdefault(row["corner"], []).append((level, number(row["gain_db"], where)))
        elif row["status"].startswith("failed"):
            failures.append((row["corner"], level, row["status"].removeprefix("failed").lstrip(": ")))
        else:
            raise DatasheetError(f"{where}: status '{row['status']}' is neither ok nor failed")
    return {corner: np.array(sorted(points)) for corner, points in curves.items()}, failures


# cascade budget

def filter_share(pin_ratio, lna_gain_db, mixer_gain_db, ohms=FILTER_OHMS, source_ohms=SOURCE_OHMS):
    """Added noise factor of the two resistors of the followers' RC filters,
    referred to the source EMF through the pin ratio and the LNA's and
    mixer's voltage gains, for one sideband."""
    values = [pin_ratio, lna_gain_db, mixer_gain_db, ohms, source_ohms]
    if not all(math.isfinite(value) for value in values) or pin_ratio <= 0 or ohms < 0 or source_ohms <= 0:
        raise DatasheetError("the filter's share needs a positive pin ratio and resistances and finite gains")
    gain = pin_ratio * 10 ** ((lna_gain_db + mixer_gain_db) / 20)
    return 2 * ohms / (source_ohms * gain ** 2)


def cascade_budget(gains_db, lna_nf_db, chain_nf_db, followers_share=0.0):
    """Friis budget of the LNA, mixer and IF followers. Each block's share is its
    added noise factor referred to the source, so no power gain enters. The
    mixer's share is what the held chain adds to the LNA alone, and the
    followers' is given."""
    lna, chain = 10 ** (lna_nf_db / 10), 10 ** (chain_nf_db / 10)
    if chain < lna:
        raise DatasheetError("the chain's noise figure is below the LNA's")
    if not followers_share >= 0:
        raise DatasheetError("the followers' share must not be negative")
    shares = {"lna": lna - 1, "mixer": chain - lna, "ifbuf": followers_share}
    rows, total_gain, total_factor = [], 0.0, 1.0
    for block in ("lna", "mixer", "ifbuf"):
        total_gain += gains_db[block]
        total_factor += shares[block]
        rows.append({"block": block, "gain_db": gains_db[block], "share": shares[block],
                     "total_gain_db": total_gain, "total_nf_db": 10 * math.log10(total_factor)})
    return rows


# netlists and area

def spice_value(text, parameters, where):
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        name = text[1:-1].strip()
        if name not in parameters:
            raise DatasheetError(f"{where}: no .param {name}")
        return spice_value(parameters[name], parameters, where)
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not found:
        raise DatasheetError(f"{where}: '{text}' is not a value")
    return float(found[1]) * SPICE_SCALES.get(found[2], 1.0)


@dataclass
class Instance:
    name: str
    master: str
    parameters: dict


def read_netlist(path, subcircuits=None, parameters=None):
    """Subcircuits of a SPICE file and its includes, as instance lists, and its global .params."""
    subcircuits = {} if subcircuits is None else subcircuits
    parameters = {} if parameters is None else parameters
    path = Path(path)
    current = None
    for line in read_text(path).splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".include":
            read_netlist(path.parent / words[1], subcircuits, parameters)
        elif keyword == ".param" and current is None:
            for word in words[1:]:
                name, _, value = word.partition("=")
                parameters[name] = value
        elif keyword == ".subckt":
            current = subcircuits.setdefault(words[1], [])
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            settings = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            current.append(Instance(words[0], nodes[-1], settings))
    return subcircuits, parameters


def collect(subcircuits, parameters, master, path, blocks, found):
    """Instances of each drawn block, pads and inductors under a subcircuit."""
    for instance in subcircuits[master]:
        where = f"{path}.{instance.name}"
        inner = instance.master
        if inner in WIRE_MODELS:
            continue
        if inner in blocks:
            found.setdefault("blocks", {}).setdefault(inner, []).append(where)
        elif inner in PAD_SUBCIRCUITS:
            found.setdefault("pads", []).append(where)
        elif inner == INDUCTOR_SUBCIRCUIT:
            henries = spice_value(instance.parameters.get("l", ""), parameters, where)
            found.setdefault("inductors", []).append((where, henries))
        elif inner in subcircuits:
            collect(subcircuits, parameters, inner, where, blocks, found)
        else:
            raise DatasheetError(f"{where}: a {inner} in no block that the area counts")
    return found


def spiral_inductance(outer_um, turns, width_um, space_um):
    """Current-sheet inductance of an octagonal spiral, in henries."""
    inner_um = outer_um - 2 * turns * width_um - 2 * (turns - 1) * space_um
    if inner_um <= 0:
        raise DatasheetError(f"{turns} turns of {width_um:g} um do not fit in {outer_um:g} um")
    mean, fill = (outer_um + inner_um) / 2, (outer_um - inner_um) / (outer_um + inner_um)
    first, second, third, fourth = OCTAGON
    return (VACUUM_PERMEABILITY * turns ** 2 * 1e-6 * mean * first / 2
            * (math.log(second / fill) + third * fill + fourth * fill ** 2))


def spiral_outline(henries, width_um=SPIRAL_WIDTH_UM, space_um=SPIRAL_SPACE_UM):
    """Turns and outer diameter of the smallest-turn spiral of the given inductance
    whose inner diameter is at most SPIRAL_INNER_RATIO of the outer."""
    for turns in range(1, 13):
        low = 2 * turns * width_um + 2 * (turns - 1) * space_um + 1e-6
        high = 5000.0
        if spiral_inductance(high, turns, width_um, space_um) < henries:
            continue
        for _ in range(100):
            middle = (low + high) / 2
            if spiral_inductance(middle, turns, width_um, space_um) < henries:
                low = middle
            else:
                high = middle
        inner = high - 2 * turns * width_um - 2 * (turns - 1) * space_um
        if inner <= SPIRAL_INNER_RATIO * high:
            return turns, high, inner
    raise DatasheetError(f"no spiral of {henries * 1e9:g} nH fits the rule")


def area_budget(drawn_um2, found):
    """Each drawn block at its lvs area times its instances, the pads at their
    squares and the spirals at theirs."""
    instances = found.get("blocks", {})
    if set(instances) != set(drawn_um2):
        raise DatasheetError(f"the netlist places {listing(sorted(instances))} and the lvs reports give "
                             f"{listing(sorted(drawn_um2))}")
    rows = [{"block": block, "count": len(instances[block]), "cell_um2": drawn_um2[block],
             "area_um2": len(instances[block]) * drawn_um2[block], "how": "drawn"}
            for block in DRAWN_BLOCKS if block in drawn_um2]
    pads = len(found.get("pads", []))
    rows.append({"block": "pads", "count": pads, "cell_um2": PAD_SIDE_UM ** 2, "area_um2": pads * PAD_SIDE_UM ** 2,
                 "how": "pad"})
    for where, henries in found.get("inductors", []):
        turns, outer, inner = spiral_outline(henries)
        rows.append({"block": where, "area_um2": outer ** 2, "how": "spiral",
                     "henries": henries, "turns": turns, "outer_um": outer, "inner_um": inner})
    return rows


def board_inductance(path, name="lg"):
    _, parameters = read_netlist(path)
    return spice_value(f"{{{name}}}", parameters, path)


def lvs_report(arguments, block):
    return Path(str(arguments.lvs_reports).replace("{block}", block))


def block_area(report_path, block):
    try:
        report = json.loads(read_text(report_path, ": run make lvs"))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{report_path}: {error}") from None
    value = report.get("figures", {}).get(f"{block}.area_um2") if isinstance(report, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise DatasheetError(f"{report_path} gives no {block}.area_um2: run make lvs")
    return float(value)


# ports

def read_ports(netlist_path, readme_path):
    """Ports of the cotton_rx subcircuit with their direction and function from the README."""
    ports = None
    for line in read_text(netlist_path).splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == "cotton_rx":
            ports = words[2:]
    if not ports:
        raise DatasheetError(f"{netlist_path}: no cotton_rx subcircuit")
    text = read_text(readme_path)
    section = re.search(r"^## Ports\n(.*?)(?=^## )", text, re.S | re.M)
    if not section:
        raise DatasheetError(f"{readme_path}: no Ports section")
    rows = []
    for line in section[1].splitlines():
        if not line.startswith("|") or set(line.replace("|", "").strip()) == {"-"}:
            continue
        cells = table_cells(line, readme_path)
        if cells[0] == "pin" or len(cells) != 3:
            continue
        names = [name.strip() for name in cells[0].split(",")]
        rows.append((names, cells[1], cells[2]))
    described = [name for names, _, _ in rows for name in names]
    if sorted(described) != sorted(ports):
        raise DatasheetError(f"the README's ports ({', '.join(described)}) are not those of cotton_rx "
                             f"({', '.join(ports)})")
    return sorted(rows, key=lambda row: ports.index(row[0][0]))


# work tree

def git(*arguments):
    result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise DatasheetError(f"git {' '.join(arguments)}: {result.stderr.strip()}")
    return result.stdout


def tree_state(out):
    commit = git("rev-parse", "--short", "HEAD").strip()
    own = {relative(out / name) for name in OUTPUTS}
    changed = [line[3:] for line in git("status", "--porcelain", "--untracked-files=all").splitlines()]
    return commit, [path for path in changed if path not in own]


def changed_inputs(report):
    """Inputs of the sign-off run whose hash differs from the work tree now."""
    inputs = (report or {}).get("inputs", {})
    differ = []
    for name, digest in sorted(inputs.items()):
        path = ROOT / name
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            differ.append(name)
    return inputs, differ


# figures

def new_figure():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=FIGURE_SIZE, dpi=FIGURE_DPI)
    return plt, figure, axes


def save(plt, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=FIGURE_DPI, metadata={"Software": GENERATOR, "Description": f"generated by {GENERATOR}"})
    plt.close(figure)


def s11_curves(runs):
    curves = {}
    names = ["s11", "s12", "s21", "s22"]
    for corner in CORNER_COLOURS:
        folder = bench_folder(runs, "sparam", corner)
        if folder is None:
            continue
        band = wrdata.read(folder / f"sparam_band_{GUARANTEED_CODE}.txt", names, complex_values=True)
        wide = wrdata.read(folder / f"sparam_wide_{GUARANTEED_CODE}.txt", names, complex_values=True)
        inside = (wide["scale"] >= S11_SPAN_HZ[0]) & (wide["scale"] <= S11_SPAN_HZ[1])
        inside &= (wide["scale"] < band["scale"][0]) | (wide["scale"] > band["scale"][-1])
        frequency = np.concatenate([wide["scale"][inside], band["scale"]])
        s11 = np.concatenate([wide["s11"][inside], band["s11"]])
        order = np.argsort(frequency)
        curves[corner] = (frequency[order], 20 * np.log10(np.abs(s11[order])))
    return curves


def plot_s11(curves, limit_db, netlist, path):
    plt, figure, axes = new_figure()
    for corner, (frequency, s11) in curves.items():
        axes.plot(frequency / 1e9, s11, marker=".", color=CORNER_COLOURS[corner], label=corner)
    axes.axvspan(BAND_HZ[0] / 1e9, BAND_HZ[1] / 1e9, color="0.9")
    if limit_db is not None:
        axes.hlines(limit_db, BAND_HZ[0] / 1e9, BAND_HZ[1] / 1e9, colors="k", linestyles="--", label="limit")
    axes.set_xlim(S11_SPAN_HZ[0] / 1e9, S11_SPAN_HZ[1] / 1e9)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("S11 (dB)")
    axes.set_title(f"S11 at ib = {GUARANTEED_CODE}, {netlist}")
    axes.grid(True, alpha=0.3)
    axes.legend()
    save(plt, figure, path)


def plot_compression(models, sweep, path):
    plt, figure, axes = new_figure()
    for corner, model in models.items():
        colour = CORNER_COLOURS.get(corner, "k")
        axes.plot(model["curve"][:, 0], model["curve"][:, 1], color=colour, label=f"{corner} model")
    for corner, points in (sweep or {}).items():
        colour = CORNER_COLOURS.get(corner, "k")
        axes.plot(points[:, 0], points[:, 1], "o", color=colour, markersize=4, label=f"{corner} transistors")
    axes.set_xlabel("available input power (dBm)")
    axes.set_ylabel("conversion gain (dB)")
    axes.set_title("conversion gain against input power" + ("" if sweep else ", model alone"))
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize="small")
    save(plt, figure, path)


def wide_noise(codes):
    lna = wrdata.read(codes / "noise_wide.txt", ["inoise_spectrum", "onoise_spectrum"])
    held = wrdata.read(codes / "noise_wide_held.txt", ["inoise_spectrum", "onoise_spectrum"])
    if not np.array_equal(lna["scale"], held["scale"]):
        raise DatasheetError(f"{codes}: the two wide noise runs have different frequencies")
    lna_nf = noise.noise_figure_db(lna["inoise_spectrum"])
    held_nf = noise.noise_figure_db(held["inoise_spectrum"])
    chain = np.array([noise.cascade_estimate_db(first, second) if second >= first else np.nan
                      for first, second in zip(lna_nf, held_nf)])
    return lna["scale"], lna_nf, chain


def plot_noise(frequency, lna_nf, chain_nf, path):
    plt, figure, axes = new_figure()
    axes.plot(frequency / 1e9, lna_nf, marker=".", label="LNA")
    axes.plot(frequency / 1e9, chain_nf, marker=".", label="chain, Friis estimate")
    axes.axvspan(BAND_HZ[0] / 1e9, BAND_HZ[1] / 1e9, color="0.9")
    axes.set_xlabel("RF frequency (GHz)")
    axes.set_ylabel("noise figure (dB)")
    axes.set_title(f"noise figure at tt, ib = {GUARANTEED_CODE}, extracted core")
    axes.grid(True, alpha=0.3)
    axes.legend()
    save(plt, figure, path)


# document

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def listing(items):
    items = list(items)
    if len(items) < 2:
        return "".join(items)
    return ", ".join(items[:-1]) + " and " + items[-1]


def relative(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def corner_sentence(corners):
    words = []
    for corner in corners:
        parts = [f"{corner['process']} process", f"{corner['vdd']:g} V", f"{corner['temp']:g} C"]
        passives = {corner.get(key) for key in ("res", "cap")} - {None}
        if passives:
            parts.append(f"{listing(sorted(passives))} passives")
        words.append(f"{corner['name']} ({', '.join(parts)})")
    return f"The corners are {listing(words)}."


def results_rows(configuration, runs):
    about = {}
    for run in runs:
        for row in run.table:
            if row["Row"] in about:
                raise DatasheetError(f"the row '{row['Row']}' is in both {about[row['Row']][1].folder} "
                                     f"and {run.folder}")
            about[row["Row"]] = (row, run)
    known = {spec["about"] for spec in configuration["spec"]}
    for text, (_, run) in about.items():
        if text not in known:
            raise DatasheetError(f"{run.folder}: the row '{text}' is in no [[spec]] of the configuration")
    rows = []
    for spec in configuration["spec"]:
        bench = spec["figure"].split(".")[0]
        row, run = about.get(spec["about"], (None, None))
        if row is None:
            rows.append({"spec": spec, "row": None, "run": None, "source": f"{bench} bench"})
            continue
        netlists = {value["netlist"] for value in run.values if value["row"] == spec["name"]}
        rows.append({"spec": spec, "row": row, "run": run, "source": row_source(bench, netlists, run)})
    return rows


def row_source(bench, netlists, run):
    if bench == "model":
        return "model, model bench"
    if not netlists:
        return f"{bench} bench, no values"
    if netlists <= {"layout", "schematic"} and run.extracted:
        return f"extracted {listing(run.extracted)}, {bench} bench"
    if netlists == {"layout"}:
        return f"extracted layout, {bench} bench"
    return f"{listing(sorted(netlists))}, {bench} bench"


def find_models(bases):
    """The model record at every corner that one of the folders holds, tt required."""
    models = {}
    for corner in CORNER_COLOURS:
        for base in bases:
            path = base / corner / "model.json"
            if path.exists():
                models[corner] = (read_model(path, corner), path)
                break
    if TYPICAL not in models:
        raise DatasheetError(f"no {TYPICAL}/model.json in {listing(relative(base) for base in bases)}: "
                             "the model bench has not run")
    return models


def read_codes(codes):
    figures = {}
    for code in CODES:
        conv, noise_log = codes / f"conv_{code}.log", codes / f"noise_{code}.log"
        gain, power = need(read_figures(conv, ": run make codes"), ["gain_db", "power_mw"], conv)
        lna_nf, chain_nf = need(read_figures(noise_log, ": run make codes"),
                                ["lna_nf_db", "cascade_nf_friis_db"], noise_log)
        figures[code] = {"gain_db": gain, "power_mw": power, "lna_nf_db": lna_nf, "chain_nf_db": chain_nf}
    return figures


def typical_folder(runs, bench):
    folder = bench_folder(runs, bench, TYPICAL)
    if folder is None:
        raise DatasheetError(f"no {bench} run at {TYPICAL} in {listing(relative(run.folder) for run in runs)}")
    return folder


@dataclass
class Inputs:
    arguments: argparse.Namespace
    runs: list
    configuration: dict
    models: dict
    sweep: tuple | None
    codes: dict
    noise: dict
    transistor_gain_db: float
    budget: list
    areas: list
    ports: list
    commit: str
    changed: list
    s11: dict
    wide: tuple
    levels: dict
    lg_henries: float


def gather(arguments):
    runs = [read_run(folder) for folder in arguments.runs]
    configuration = read_configuration(arguments.configuration)
    bases = [Path(arguments.model)] if arguments.model else [run.folder / "spec" / "model" for run in runs]
    models = find_models(bases)
    sweep = read_sweep(arguments.sweep)
    codes = read_codes(Path(arguments.codes))

    sparam_log = typical_folder(runs, "sparam") / "post.log"
    sparam = read_figures(sparam_log)
    for code in CODES:
        s11, k = need(sparam, [f"s11_max_db_code{code}", f"k_min_code{code}"], sparam_log)
        codes[code].update({"s11_max_db": s11, "k_min": k})
    noise_log = typical_folder(runs, "noise") / "post.log"
    names = ["nf_frequency_ghz", "lna_nf_db", "lna_gain_db", "held_gain_db", "cascade_nf_friis_db"]
    noise_figures = dict(zip(names, need(read_figures(noise_log), names, noise_log)))
    conv_log = typical_folder(runs, "conv") / "post.log"
    transistor_gain_db, = need(read_figures(conv_log), ["gain_db"], conv_log)
    levels = bench_values(configuration, runs, "conv", LEVEL_FIGURES)

    model = models[TYPICAL][0]
    gains = {block: model["blocks"][block]["gain_db"] for block in BLOCK_TITLES}
    followers = filter_share(model["blocks"]["lna"]["pin_ratio"], gains["lna"], gains["mixer"])
    budget = cascade_budget(gains, noise_figures["lna_nf_db"], noise_figures["cascade_nf_friis_db"], followers)

    subcircuits, parameters = read_netlist(ROOT / "circuits" / "frontend.sp")
    found = collect(subcircuits, parameters, "cotton_rx", "cotton_rx", set(DRAWN_BLOCKS), {})
    areas = area_budget({block: block_area(lvs_report(arguments, block), block) for block in DRAWN_BLOCKS}, found)
    ports = read_ports(ROOT / "circuits" / "frontend.sp", ROOT / "README.md")
    lg_henries = board_inductance(ROOT / "benches" / "board.sp")
    commit, changed = tree_state(Path(arguments.out))
    s11 = s11_curves(runs)
    wide = wide_noise(Path(arguments.codes))
    return Inputs(arguments, runs, configuration, models, sweep, codes, noise_figures, transistor_gain_db,
                  budget, areas, ports, commit, changed, s11, wide, levels, lg_henries)


DESIGN = (
    "cotton-rx is the 2.4 GHz receive front end of a wireless microcontroller on IHP SG13G2. It takes the "
    "antenna signal at the RF pin and delivers a differential 10 MHz IF from a single 1.2 V supply "
    "(1.08 to 1.32 V, -20 to 85 C). The RF pin drives an inductively degenerated cascode LNA, matched to "
    "50 ohm through the board's Lg by a gate-source MIM capacitor that sets the real part of its input "
    "impedance. The LNA drives one Gm input of a double-balanced Gilbert cell whose other Gm input is "
    "AC-grounded, and two NMOS source followers take the IF off chip. A constant-gm reference with start-up "
    "sets every current. Its resistor is made of the same rppd unit as the mixer loads, so the Gilbert "
    "cell's gm·RL holds to first order over process, supply and temperature. Under a strong tone the "
    "tail-less Gm pair rectifies the RF, and a common-mode hold feeds the extra current into the mix nodes "
    "from two PMOS bleeds. An RC filter before each follower takes the tone's RF and LO products off its "
    "gate, so that the IF output keeps rising up to -15 dBm.")


def state_sentence(inputs):
    if not inputs.changed:
        return f"The datasheet was written at commit {inputs.commit} from a clean work tree."
    shown = inputs.changed if len(inputs.changed) <= 6 else inputs.changed[:6] + [f"{len(inputs.changed) - 6} more"]
    return (f"The datasheet was written at commit {inputs.commit} from a work tree that was not clean, "
            f"since {listing(shown)} differ from the commit or are not in it.")


def run_sentences(inputs):
    sentences, partial = [], []
    for run in inputs.runs:
        where = relative(run.folder)
        if run.report is None:
            partial.append(where)
            continue
        hashed, differ = changed_inputs(run.report)
        verdict = run.report.get("verdict", "no verdict")
        if differ:
            sentences.append(f"The run in {where} gave SIGNOFF {verdict}. Of the {len(hashed)} inputs it "
                             f"hashed, {listing(differ)} now differ from the work tree.")
        else:
            sentences.append(f"The run in {where} gave SIGNOFF {verdict}, and all {len(hashed)} inputs it "
                             "hashed equal the work tree.")
    if len(partial) == 1:
        sentences.append(f"The run in {partial[0]} has no report.json, so it is not a whole sign-off run, "
                         "and its inputs cannot be compared with the work tree.")
    elif partial:
        sentences.append(f"The runs in {listing(partial)} have no report.json, so they are not whole sign-off "
                         "runs, and their inputs cannot be compared with the work tree.")
    return sentences


def source_sentence(inputs):
    groups = {}
    for run in inputs.runs:
        if run.schematic and run.extracted:
            groups.setdefault((tuple(run.schematic), tuple(run.extracted)), []).append(relative(run.folder))
    if not groups:
        return ""
    text = ("The sign-off's netlist column reads schematic, and its status reads met on the schematic, "
            "wherever a deck holds a cell without a layout.")
    for (schematic, extracted), folders in groups.items():
        text += (f" In {listing(folders)} those cells are {listing(schematic)}, and {listing(extracted)} ran "
                 "as the netlist extracted from its layout, which the source column names.")
    return text


def budget_lines(inputs):
    model, path = inputs.models[TYPICAL]
    noise_figures = inputs.noise
    rows = []
    for row in inputs.budget:
        share = f"{row['share']:.3f}" if row["block"] != "ifbuf" else f"{row['share']:.3f}, estimated"
        rows.append([BLOCK_TITLES[row["block"]], f"{row['gain_db']:.2f}", share,
                     f"{row['total_gain_db']:.2f}", f"{row['total_nf_db']:.2f}"])
    last = inputs.budget[-1]
    drop_db = noise_figures["lna_gain_db"] - noise_figures["held_gain_db"]
    rows.append(["chain", f"{last['total_gain_db']:.2f}", f"{10 ** (last['total_nf_db'] / 10) - 1:.3f}", "",
                 f"{last['total_nf_db']:.2f}"])
    lines = [
        "## Cascade budget", "",
        f"The budget is an estimate at {TYPICAL}, ib = {GUARANTEED_CODE}, and not a measurement of the chain. "
        f"The LNA's noise figure is the noise bench's at {noise_figures['nf_frequency_ghz']:g} GHz on the "
        "extracted core. ngspice has no periodic noise analysis, so the chain's noise figure is the noise "
        "bench's Friis estimate, made with the quad held in one state and the mixer's share of the held chain "
        "scaled by (pi/2)^2. It leaves out the noise of the image band, which the LNA's tank passes, so it is "
        "a double-sideband estimate. The followers' share is an estimate by hand: the "
        f"thermal noise of the two {FILTER_OHMS:.0f} ohm resistors of their RC filters, referred to the "
        "source through the pin ratio and the LNA's and mixer's gains, for one sideband. The followers' "
        "transistors are not counted, and no noise run of the followers was made.", "",
        "The gains are the model bench's block figures, voltage gains in dB. The LNA's is from the rf_in pin "
        "to lna_out at the RF, the mixer's from lna_out to the differential mix nodes at the IF, and the "
        "followers' from the mix nodes to the differential IF pins. Each block's added noise factor is "
        "referred to the source, so no power gain enters the noise column.", "",
    ]
    header = ["block", "gain (dB)", "added noise factor", "gain to its output (dB)", "NF at its output (dB)"]
    lines += table(header, rows)
    lines += [
        "",
        f"The blocks' gains add up to {last['total_gain_db']:.2f} dB, against {model['figures']['gain_db']:.2f} dB "
        f"for the model's conversion gain and {inputs.transistor_gain_db:.2f} dB for the transistors' "
        f"(the conv bench at {TYPICAL}). The held chain passes {drop_db:.1f} dB "
        "less from the source than the LNA alone, because the 3 pF IF capacitors shunt the mix nodes at the RF. "
        f"The model figures are from {relative(path)}.", "",
    ]
    return lines


def results_lines(inputs):
    rows = []
    several = len(inputs.runs) > 1
    for entry in results_rows(inputs.configuration, inputs.runs):
        spec, row = entry["spec"], entry["row"]
        limit = limit_text(spec)
        if row is None:
            cells = [spec["about"], limit, "", "", "not in the runs read", entry["source"]]
        else:
            worst = f"{row['Worst']} {row['Unit']}".strip() if row["Worst"] else "not measured"
            cells = [row["Row"], limit, worst, row["Where"], row["Status"], entry["source"]]
        if several:
            cells.append(relative(entry["run"].folder) if entry["run"] else "")
        rows.append(cells)
    header = ["row", "limit", "worst", "where", "status", "source"] + (["run"] if several else [])
    runs = listing(relative(run.folder) for run in inputs.runs)
    lines = ["## Results", "",
             f"Every row of the specification, as the sign-off of signoff/frontend.toml in {runs} judged it. "
             + state_sentence(inputs) + " " + " ".join(run_sentences(inputs)), ""]
    lines += table(header, rows)
    lines += ["", source_sentence(inputs), ""]
    notes = [note for run in inputs.runs for note in spec_notes(run.report)]
    if notes:
        lines += ["The sign-off's notes on the rows:", ""] + [f"- {note}" for note in notes] + [""]
    return lines


def ports_lines(inputs):
    rows = [[", ".join(names), direction, function] for names, direction, function in inputs.ports]
    return ["## Ports", "", "The pins of the cotton_rx subcircuit, in its order.", ""] + table(
        ["pin", "direction", "function"], rows) + [""] + levels_lines(inputs.levels, inputs.runs,
                                                                       inputs.lg_henries)


def levels_lines(levels, runs, lg_henries):
    start, stop = conversion.WINDOW
    files = listing(relative(run.folder / "spec" / "values.csv") for run in runs)
    plural = "runs" if len(runs) > 1 else "run"
    rows = [[corner, f"{figures['if_common_mode_v']:.3f}", f"{figures['lo_leakage_dbm']:.1f}"]
            for corner, figures in levels.items()]
    return ["### IF common mode and LO leakage", "",
            "The table gives the common mode of the IF pins with the LO running, and the LO power that leaks "
            f"back out of rf_in through the board's {lg_henries * 1e9:.3g} nH Lg into the 50 ohm source. "
            f"The figures are the conv bench's at each corner, read from {files} of the sign-off {plural} "
            f"that this datasheet is built from. The common mode is the mean of if_p and if_n from "
            f"{start * 1e9:g} to {stop * 1e9:g} ns, the window of the conversion gain. The leakage is the power "
            "at the LO frequency in the source's 50 ohm.",
            ""] + table(["corner", "IF common mode (V)", "LO leakage into the source (dBm)"], rows) + [""]


def codes_lines(inputs):
    rows = []
    for code in CODES:
        figures = inputs.codes[code]
        rows.append([code, f"{CODE_SHARES[code]}%", f"{figures['gain_db']:.2f}", f"{figures['lna_nf_db']:.2f}",
                     f"{figures['chain_nf_db']:.2f}", f"{figures['s11_max_db']:.2f}", f"{figures['k_min']:.2f}",
                     f"{figures['power_mw']:.2f}"])
    return ["## LNA current codes", "",
            f"Each code at {TYPICAL} on the extracted core. The conversion gain, noise figures and supply power "
            f"are from make codes in {relative(inputs.arguments.codes)}, and S11 and K from the sparam bench of "
            f"the sign-off run. The second column gives a share of the nominal value at ib = {GUARANTEED_CODE}. "
            "The share is that of the bias block's LNA reference current (iref_lna). The LNA's own current "
            "follows it less than in proportion, because M1 runs at a higher drain voltage than its mirror "
            "diode.", ""] + table(
        ["ib1 ib0", "LNA reference current", "conversion gain (dB)", "LNA NF (dB)", "chain NF, Friis (dB)",
         "S11, 2.40 to 2.48 GHz (dB)", "K, 0.1 to 10 GHz", "supply power (mW)"], rows) + [""]


def area_lines(inputs):
    rows, total = [], 0.0
    for row in inputs.areas:
        total += row["area_um2"]
        if row["how"] == "drawn":
            times = f", {row['count']} of {row['cell_um2']:,.0f}" if row["count"] > 1 else ""
            rows.append([row["block"], f"drawn, area from the lvs check{times}", f"{row['area_um2']:,.0f}"])
        elif row["how"] == "pad":
            rows.append([f"{row['count']} pads", f"estimate, {PAD_SIDE_UM:g} um squares", f"{row['area_um2']:,.0f}"])
        else:
            name = "Ls" if row["block"].endswith("xls") else "Ld" if row["block"].endswith("xld") else row["block"]
            rows.append([f"{name}, {row['henries'] * 1e9:.3g} nH",
                         f"estimate, {row['turns']} turns, {row['outer_um']:.0f} um outer and "
                         f"{row['inner_um']:.0f} um inner diameter",
                         f"{row['area_um2']:,.0f}"])
    rows.append(["total", "", f"{total:,.0f}"])
    reports = listing(relative(lvs_report(inputs.arguments, block)) for block in DRAWN_BLOCKS)
    return ["## Area", "",
            "Every block but the inductors and the pads is drawn, and the lvs check of its own configuration "
            f"gives its area ({reports}). The chip places the decoupling twice, once on each of vdd_lna and "
            "vdd_mix. The inductors and the pads are estimates.", ""] + table(["block", "how", "area (um2)"], rows) + [
        "",
        f"Each pad is taken as a {PAD_SIDE_UM:g} um square of TopMetal2, the size whose capacitance the chip's "
        "netlist estimates. Each on-chip inductor is taken as an octagonal spiral of "
        f"{SPIRAL_WIDTH_UM:g} um TopMetal2 at "
        f"{SPIRAL_SPACE_UM:g} um spacing, with the fewest turns that bring its inner diameter to at most two "
        "thirds of the outer one. Its size is solved from the current-sheet expression of Simple Accurate "
        "Expressions for Planar Spiral Inductances (Mohan, Hershenson, Boyd and Lee), and its area is the "
        "square round the outer turn, with no keep-out. The ESD diodes and supply clamps, the seal ring and "
        "the routes between the blocks are not counted.", ""]


def sweep_sentences(sweep, path):
    if sweep is None:
        return (f"{relative(path)} is not there, because the p1db sweep has not run, so the figure shows "
                "the model alone.")
    curves, failures = sweep
    text = f"The transistors' points are the p1db sweep's in {relative(path)}, at {listing(sorted(curves))}."
    points = {corner: model_fit.compression_point(curve[:, 0], curve[:, 1])
              for corner, curve in sorted(curves.items())}
    text += " Their gain falls 1 dB below its value at the sweep's lowest level at " + listing(
        f"{point:.1f} dBm at {corner}" if point is not None else f"no level of the sweep at {corner}"
        for corner, point in points.items()) + "."
    if failures:
        text += (" One of its runs failed and is left out." if len(failures) == 1
                 else f" {len(failures)} of its runs failed and are left out.")
    return text


def figures_lines(inputs, out):
    ip1db = listing(f"{model['figures']['ip1db_dbm']:.1f} dBm at {corner}"
                    for corner, (model, _) in inputs.models.items())
    frequency, lna, chain = inputs.wide
    missing = int(np.count_nonzero(np.isnan(chain)))
    quieter = (f" It is left out at {missing} frequencies where the held chain reads quieter than the LNA."
               if missing else "")
    layout = Path(os.path.relpath(ROOT / "doc" / "layout.png", out.resolve()))
    corners = listing(inputs.s11) if inputs.s11 else "no corner"
    return [
        "## Figures", "",
        "### S11", "",
        "![S11 against frequency](s11.png)", "",
        f"S11 at ib = {GUARANTEED_CODE} from the sparam bench of the sign-off run at {corners}, from the wide "
        f"sweep between {S11_SPAN_HZ[0] / 1e9:g} and {S11_SPAN_HZ[1] / 1e9:g} GHz and the band sweep from "
        f"{BAND_HZ[0] / 1e9:.2f} to {BAND_HZ[1] / 1e9:.2f} GHz (shaded).", "",
        "### Conversion gain against input power", "",
        "![conversion gain against available input power](gain_compression.png)", "",
        f"The model's curve at each corner that it ran, from its record. "
        f"{sweep_sentences(inputs.sweep, inputs.arguments.sweep)} The model puts "
        f"the input P1dB at {ip1db}.", "",
        "### Noise figure", "",
        "![noise figure against frequency](noise_figure.png)", "",
        f"From the wide noise run of make codes at {TYPICAL}, ib = {GUARANTEED_CODE}, on the extracted core, "
        f"{frequency[0] / 1e9:.2f} to {frequency[-1] / 1e9:.2f} GHz in {len(frequency)} points. The chain's "
        "curve is the budget's held-quad Friis estimate, taken at each RF." + quieter
        + f" The LNA's noise figure is least, {np.min(lna):.2f} dB, at {frequency[np.argmin(lna)] / 1e9:.2f} GHz, "
        f"and the chain's estimate is least, {np.nanmin(chain):.2f} dB, at "
        f"{frequency[np.nanargmin(chain)] / 1e9:.2f} GHz.", "",
        "### Layout", "",
        f"![core layout]({layout.as_posix()})", "",
        "The drawn core, as make picture shows it.", ""]


def document(inputs, out):
    runs = listing(relative(run.folder) for run in inputs.runs)
    plural = "runs" if len(inputs.runs) > 1 else "run"
    model_folders = listing(sorted({relative(path.parent.parent) for _, path in inputs.models.values()}))
    sweep = relative(inputs.arguments.sweep)
    sweep = f"the p1db sweep in {sweep}" if inputs.sweep is not None else f"no p1db sweep, since {sweep} is missing"
    lines = [
        f"Generated by {GENERATOR} from the sign-off {plural} in {runs}, the code runs in "
        f"{relative(inputs.arguments.codes)}, the model records in {model_folders}, the lvs reports in "
        f"{relative(Path(inputs.arguments.lvs_reports).parent.parent)} and {sweep}. Do not edit it by hand.", "",
        "# cotton-rx datasheet", "",
        "## Design", "",
        DESIGN + " " + corner_sentence(inputs.configuration["corner"])
        + f" Gain, NF, S11 and power are at ib = {GUARANTEED_CODE} unless a table names the code.", ""]
    lines += budget_lines(inputs)
    lines += results_lines(inputs)
    lines += ports_lines(inputs)
    lines += codes_lines(inputs)
    lines += area_lines(inputs)
    lines += figures_lines(inputs, out)
    return lines


def write_datasheet(arguments):
    out = Path(arguments.out)
    inputs = gather(arguments)
    limits = {spec["name"]: spec for spec in inputs.configuration["spec"]}
    out.mkdir(parents=True, exist_ok=True)
    sparam_runs = [run for run in inputs.runs if (run.folder / "spec" / "sparam").is_dir()]
    netlist = "extracted core" if all("core" in run.extracted for run in sparam_runs) else "schematic core"
    plot_s11(inputs.s11, limits.get("s11", {}).get("max"), netlist, out / "s11.png")
    plot_compression({corner: model for corner, (model, _) in inputs.models.items()},
                     inputs.sweep[0] if inputs.sweep else None, out / "gain_compression.png")
    plot_noise(*inputs.wide, out / "noise_figure.png")
    (out / "datasheet.md").write_text("\n".join(document(inputs, out)) + "\n")
    return out / "datasheet.md"


def main(argv):
    parser = argparse.ArgumentParser(prog="scripts/datasheet.py",
                                     description="writes datasheet.md and its figures from the runs")
    parser.add_argument("runs", nargs="*", default=[ROOT / "build/signoff/frontend"],
                        help="sign-off run folders, a whole run or one signoff sim folder a bench")
    parser.add_argument("--model", help="folder of CORNER/model.json, the runs' spec/model unless given")
    parser.add_argument("--codes", default=ROOT / "build/codes", help="the folder make codes writes")
    parser.add_argument("--sweep", default=ROOT / "doc/p1db_sweep.csv", help="the p1db sweep's csv")
    parser.add_argument("--lvs-reports", default=str(ROOT / "build/signoff/{block}.lvs/report.json"),
                        help="report.json of each drawn block's lvs check, {block} standing for its name")
    parser.add_argument("--configuration", default=ROOT / "signoff/frontend.toml")
    parser.add_argument("--out", default=ROOT / "doc")
    arguments = parser.parse_args(argv)
    try:
        written = write_datasheet(arguments)
    except (ValueError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {relative(written)} and its figures")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
