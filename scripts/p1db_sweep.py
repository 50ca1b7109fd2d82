import argparse
import csv
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
DOC = ROOT / "doc"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
LEVELS = [-45.0, -40.0] + [float(level) for level in range(-35, -14)]
SMALL_SIGNAL_DBM = -45.0
COMPRESSION_DB = 1.0
FIGURES = ["gain_db", "if_amplitude_mv"]
JOBS = 6
RECORD = "sweep.json"
NETLIST = "the extracted core, bias block, IF followers and decoupling"
GENERATOR = "make p1db-sweep (scripts/p1db_sweep.py)"


@dataclass
class Compression:
    small_signal_db: float | None = None
    p1db_dbm: float | None = None
    above_dbm: float | None = None
    unknown: str | None = None


@dataclass
class Fall:
    below_dbm: float
    level_dbm: float
    fall_db: float
    # a failed run lies between the two levels compared
    across_failure: bool = False


@dataclass
class Rise:
    first_fall: Fall | None = None
    largest_fall: Fall | None = None
    failed: tuple | None = None
    worked: int = 0

    @property
    def rising(self):
        if self.first_fall:
            return False
        return None if self.failed else True


@dataclass
class Model:
    p1db_dbm: float | None = None
    p1db_problem: str | None = None
    curve: list | None = None
    curve_problem: str | None = None


def level_text(level):
    return f"{level:g}"


def run_folder(corner, level, build=BUILD):
    return build / "sim" / f"{corner}-extracted" / f"conv-prf_dbm={level_text(level)}"


def model_path(corner, build=BUILD):
    return build / "signoff" / "frontend" / "spec" / "model" / corner / "model.json"


def relative(text):
    return text.replace(f"{ROOT}/", "")


def last_error_line(log):
    lines = [line.strip() for line in log.splitlines() if re.search(r"error", line, re.IGNORECASE)]
    return lines[-1] if lines else None


def parse_output(returncode, stdout, stderr, log=""):
    """The figures of one run, or None and the reason it failed."""
    if returncode != 0:
        messages = [line.strip() for line in stderr.splitlines() if line.startswith("measure: ")]
        if messages:
            return None, relative(messages[-1])
        error = last_error_line(log)
        if error:
            return None, relative(error)
        lines = [line.strip() for line in stderr.splitlines() if line.strip()]
        if lines:
            return None, relative(lines[-1])
        if returncode < 0:
            return None, f"scripts/sim was stopped by signal {-returncode}"
        return None, f"scripts/sim exited with {returncode} and printed nothing"

    figures = {}
    for name in FIGURES:
        values = re.findall(rf"^{name} = (.*)$", stdout, re.MULTILINE)
        if not values:
            return None, f"no {name} line in the output"
        if len(values) > 1:
            return None, f"{len(values)} {name} lines in the output"
        try:
            value = float(values[0])
        except ValueError:
            return None, f"{name} is not a number: '{values[0].strip()}'"
        if not math.isfinite(value):
            return None, f"{name} is not finite: '{values[0].strip()}'"
        figures[name] = value
    if figures["if_amplitude_mv"] <= 0:
        return None, f"if_amplitude_mv is not positive: {figures['if_amplitude_mv']:g}"
    return figures, None


def read_run(corner, level, build=BUILD):
    folder = run_folder(corner, level, build)
    try:
        record = json.loads((folder / RECORD).read_text())
    except FileNotFoundError:
        return None, f"not run, no {RECORD} in {folder.relative_to(build.parent)}"
    except (OSError, ValueError) as error:
        return None, f"{RECORD} is unreadable: {error}"
    try:
        returncode, stdout, stderr = record["returncode"], record["stdout"], record["stderr"]
    except (KeyError, TypeError):
        return None, f"{RECORD} lacks the run's exit status or output"
    # Without a folder for each parameter set in scripts/sim, parallel runs
    # would share one folder, so the deck must be this level's.
    try:
        deck = (folder / "run.sp").read_text(errors="replace").splitlines()
    except OSError:
        deck = []
    if returncode == 0 and f".param prf_dbm={level_text(level)}" not in deck:
        return None, f"no run.sp at prf_dbm={level_text(level)} in {folder.relative_to(build.parent)}"
    try:
        log = (folder / "run.log").read_text(errors="replace")
    except OSError:
        log = ""
    return parse_output(returncode, stdout, stderr, log)


def read_provenance(corner, level, build=BUILD):
    try:
        record = json.loads((run_folder(corner, level, build) / RECORD).read_text())
        return record["commit"], record["clean"]
    except (OSError, ValueError, KeyError, TypeError):
        return None


def find_p1db(points, small_signal_dbm=SMALL_SIGNAL_DBM, drop_db=COMPRESSION_DB):
    """Input P1dB from (level, gain, reason) points, gain None for a failed
    level. The crossing is interpolated between two neighbouring levels of the
    sweep, so a failed level between them leaves it unknown."""
    points = sorted(points, key=lambda point: point[0])
    levels = [point[0] for point in points]
    if len(set(levels)) != len(levels):
        raise ValueError("a level appears twice in the curve")
    reference = [point for point in points if point[0] == small_signal_dbm]
    if not reference:
        return Compression(unknown=f"no run at {level_text(small_signal_dbm)} dBm")
    _, small_signal, reason = reference[0]
    if small_signal is None:
        return Compression(unknown=f"the small-signal run at {level_text(small_signal_dbm)} dBm failed: {reason}")

    threshold = small_signal - drop_db
    previous = (small_signal_dbm, small_signal)
    failed = None
    for level, gain, reason in points:
        if level <= small_signal_dbm:
            continue
        if gain is None:
            failed = failed or (level, reason)
            continue
        if gain <= threshold:
            if failed:
                return Compression(small_signal, unknown=f"the run at {level_text(failed[0])} dBm next to the "
                                                         f"crossing failed: {failed[1]}")
            below, above = previous, (level, gain)
            p1db = below[0] + (below[1] - threshold) / (below[1] - above[1]) * (above[0] - below[0])
            return Compression(small_signal, p1db_dbm=p1db)
        previous = (level, gain)
        failed = None
    if failed:
        return Compression(small_signal, unknown=f"the gain is within {drop_db:g} dB up to "
                                                 f"{level_text(previous[0])} dBm and the run at "
                                                 f"{level_text(failed[0])} dBm failed: {failed[1]}")
    return Compression(small_signal, above_dbm=levels[-1])


def find_rise(points):
    """Whether the IF amplitude at each level is at least the one at the level
    below it, from (level, amplitude, reason) points, amplitude None for a
    failed level. A fall is named at the higher of its two levels."""
    points = sorted(points, key=lambda point: point[0])
    levels = [point[0] for point in points]
    if not points:
        raise ValueError("the curve is empty")
    if len(set(levels)) != len(levels):
        raise ValueError("a level appears twice in the curve")
    falls, previous, failed, gap = [], None, None, False
    for level, amplitude, reason in points:
        if amplitude is None:
            failed = failed or (level, reason)
            gap = True
            continue
        if previous and amplitude < previous[1]:
            falls.append(Fall(previous[0], level, 20 * math.log10(previous[1] / amplitude), gap))
        previous, gap = (level, amplitude), False
    return Rise(falls[0] if falls else None,
                max(falls, key=lambda fall: fall.fall_db) if falls else None, failed,
                sum(amplitude is not None for _, amplitude, _ in points))


def read_model(path):
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError:
        return Model(p1db_problem="no model.json", curve_problem="no model.json")
    except (OSError, ValueError) as error:
        problem = f"model.json is unreadable: {error}"
        return Model(p1db_problem=problem, curve_problem=problem)

    model = Model()
    figures = data.get("figures") if isinstance(data, dict) else None
    value = figures.get("ip1db_dbm") if isinstance(figures, dict) else None
    if not isinstance(figures, dict) or "ip1db_dbm" not in figures:
        model.p1db_problem = "model.json has no figures.ip1db_dbm"
    elif isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        model.p1db_problem = f"figures.ip1db_dbm in model.json is not a number: {json.dumps(value)}"
    else:
        model.p1db_dbm = float(value)

    curve = data.get("curve") if isinstance(data, dict) else None
    if curve is None:
        model.curve_problem = "model.json has no curve"
        return model
    try:
        pairs = sorted((float(level), float(gain)) for level, gain in curve)
    except (TypeError, ValueError):
        model.curve_problem = "the curve in model.json is not a list of [available_dbm, model_gain_db]"
        return model
    if len(pairs) < 2 or not all(math.isfinite(level) and math.isfinite(gain) for level, gain in pairs):
        model.curve_problem = "the curve in model.json has fewer than two finite points"
        return model
    model.curve = pairs
    return model


def git_state():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError):
        return "unknown", None
    return commit, not status.strip()


def settings(corners_text=None, levels_text=None, environment=os.environ):
    corners = (corners_text or "").replace(",", " ").split() or list(CORNERS)
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown:
        raise ValueError(f"--corners: {' '.join(unknown)} is not one of {' '.join(CORNERS)}")
    words = (levels_text or "").replace(",", " ").split()
    try:
        levels = [float(word) for word in words] or list(LEVELS)
    except ValueError:
        raise ValueError(f"--levels: '{levels_text}' is not a list of levels in dBm") from None
    if not all(math.isfinite(level) for level in levels) or len(set(levels)) != len(levels):
        raise ValueError("--levels: every level must be a finite number, given once")
    if SMALL_SIGNAL_DBM not in levels:
        raise ValueError(f"--levels must include {level_text(SMALL_SIGNAL_DBM)} dBm, the small-signal level")
    text = environment.get("JOBS", "") or str(JOBS)
    if not text.isdigit() or int(text) < 1:
        raise ValueError(f"JOBS: '{text}' is not a positive whole number")
    return list(dict.fromkeys(corners)), sorted(levels), int(text)


def full_sweep(corners, levels):
    return sorted(corners, key=CORNERS.index) == CORNERS and sorted(levels) == LEVELS


def series(curve, name):
    return [(level, None if figures is None else figures[name], reason) for level, figures, reason in curve]


def run_one(corner, level, commit, clean):
    command = ["scripts/sim", "--extracted", "conv", corner, f"prf_dbm={level_text(level)}"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    # scripts/sim empties the folder as it starts, so the record is written after it
    folder = run_folder(corner, level)
    folder.mkdir(parents=True, exist_ok=True)
    record = {"corner": corner, "available_dbm": level, "command": " ".join(command),
              "returncode": result.returncode, "stdout": result.stdout, "stderr": result.stderr,
              "commit": commit, "clean": clean}
    (folder / RECORD).write_text(json.dumps(record, indent=1) + "\n")
    return read_run(corner, level)


def run(corners, levels, jobs):
    for block in ("core", "bias", "ifbuf", "decoupling"):
        netlist = BUILD / "merged" / f"{block}.spice"
        if not netlist.is_file():
            print(f"p1db_sweep: no {netlist.relative_to(ROOT)}, run make extraction first", file=sys.stderr)
            return 2
    commit, clean = git_state()
    tasks = [(corner, level) for level in levels for corner in corners]
    print(f"{len(tasks)} conv runs on the extracted blocks, {jobs} at a time, at "
          f"{describe_provenance([(commit, clean)])}", flush=True)
    failures = 0
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run_one, corner, level, commit, clean): (corner, level) for corner, level in tasks}
        for future in as_completed(futures):
            corner, level = futures[future]
            figures, reason = future.result()
            if figures is None:
                failures += 1
                print(f"{corner} {level_text(level)} dBm: failed: {reason}", flush=True)
            else:
                print(f"{corner} {level_text(level)} dBm: "
                      + ", ".join(f"{name} = {figures[name]:.6g}" for name in FIGURES), flush=True)
    print(f"{failures} of {len(tasks)} runs failed")
    return 1 if failures else 0


def join(words):
    return " and ".join(words) if len(words) < 3 else ", ".join(words[:-1]) + " and " + words[-1]


def describe_levels(levels):
    if levels == LEVELS:
        return "-45 and -40 dBm and then -35 to -15 dBm in 1 dB steps"
    return join([level_text(level) for level in levels]) + " dBm"


def describe_provenance(provenance):
    states = sorted(set(provenance), key=str)
    if not states:
        return "no recorded commit"
    tree = {True: " with a clean tree", False: " with uncommitted changes", None: ""}
    return join([f"commit {commit}{tree[clean]}" for commit, clean in states])


def p1db_text(compression):
    if compression.unknown:
        return f"unknown, {compression.unknown}"
    if compression.p1db_dbm is None:
        return f"above {level_text(compression.above_dbm)} dBm"
    return f"{compression.p1db_dbm:.2f} dBm"


def distance_text(compression, model):
    if model.p1db_dbm is None or compression.unknown:
        return "unknown"
    if compression.p1db_dbm is None:
        return f"more than {compression.above_dbm - model.p1db_dbm:.2f} dB"
    return f"{compression.p1db_dbm - model.p1db_dbm:.2f} dB"


def fall_place(fall):
    if fall.across_failure:
        return f"between {level_text(fall.below_dbm)} and {level_text(fall.level_dbm)} dBm"
    return f"at {level_text(fall.level_dbm)} dBm"


def rise_text(rise):
    if rise.rising:
        return "yes"
    if not rise.worked:
        return "unknown, every run failed"
    if rise.rising is None:
        return f"unknown, no fall seen, but the run at {level_text(rise.failed[0])} dBm failed"
    first, largest = rise.first_fall, rise.largest_fall
    text = f"no, first falls {fall_place(first)}, largest fall {largest.fall_db:.2f} dB {fall_place(largest)}"
    if rise.failed and rise.failed[0] < first.below_dbm:
        text += f", and the failed run at {level_text(rise.failed[0])} dBm may hide an earlier fall"
    return text


def write_csv(path, comment, corners, curves):
    # scripts/datasheet.py reads this file and requires exactly these columns
    with open(path, "w", newline="") as handle:
        handle.write(f"# {comment}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["corner", "available_dbm", "gain_db", "status"])
        for corner in corners:
            for level, gain, reason in series(curves[corner], "gain_db"):
                if gain is None:
                    writer.writerow([corner, level_text(level), "", f"failed: {reason}"])
                else:
                    writer.writerow([corner, level_text(level), f"{gain:.6g}", "ok"])


def write_plot(path, comment, corners, curves, results, rises, models):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot, ticker

    figure, (gain_axes, if_axes) = pyplot.subplots(1, 2, figsize=(10, 4.2), dpi=100, sharex=True)
    for index, corner in enumerate(corners):
        colour = f"C{index}"
        # a failed level leaves a gap in the line
        levels = [level for level, _, _ in curves[corner]]
        gains = [math.nan if gain is None else gain for _, gain, _ in series(curves[corner], "gain_db")]
        amplitudes = [math.nan if amplitude is None else amplitude
                      for _, amplitude, _ in series(curves[corner], "if_amplitude_mv")]
        gain_axes.plot(levels, gains, color=colour, marker="o", markersize=3, linewidth=1.2, label=corner)
        compression = results[corner]
        if compression.p1db_dbm is not None:
            gain_axes.plot(compression.p1db_dbm, compression.small_signal_db - COMPRESSION_DB, color=colour,
                           marker="x", markersize=8, linestyle="none")
        if models[corner].curve:
            gain_axes.plot(*zip(*models[corner].curve), color=colour, linestyle="--", linewidth=1.0,
                           label=f"{corner} model")
        if_axes.plot(levels, amplitudes, color=colour, marker="o", markersize=3, linewidth=1.2, label=corner)
        fall = rises[corner].first_fall
        if fall:
            if_axes.plot(fall.level_dbm, amplitudes[levels.index(fall.level_dbm)], color=colour, marker="v",
                         markersize=8, linestyle="none")
    gain_axes.set_ylabel("conversion gain (dB)")
    gain_axes.set_title("conversion gain, x at the input P1dB", fontsize=10)
    if_axes.set_yscale("log")
    if_axes.yaxis.set_major_locator(ticker.LogLocator(subs=(1.0, 2.0, 3.0, 5.0, 7.0)))
    if_axes.yaxis.set_major_formatter(ticker.FormatStrFormatter("%g"))
    if_axes.yaxis.set_minor_formatter(ticker.NullFormatter())
    if_axes.set_ylabel("differential IF amplitude (mV)")
    if_axes.set_title("IF amplitude, triangle at the first fall", fontsize=10)
    for axes in (gain_axes, if_axes):
        axes.set_xlabel("available input power (dBm)")
        axes.grid(True, which="both", linewidth=0.4, alpha=0.6)
    if gain_axes.get_legend_handles_labels()[0]:
        gain_axes.legend(fontsize=8, ncol=2)
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": GENERATOR, "Comment": comment})
    pyplot.close(figure)


def page(comment, corners, levels, curves, results, rises, models, provenance):
    runs = len(corners) * len(levels)
    top = level_text(levels[-1])
    lines = [f"<!-- {comment} -->", "# Input P1dB sweep", "",
             f"The conversion-gain bench ran on {NETLIST} at {'the corner' if len(corners) == 1 else 'the corners'} "
             f"{join(corners)}, with "
             f"`scripts/sim --extracted conv CORNER prf_dbm=LEVEL`. The RF tone's available power from the "
             f"50 ohm source was {describe_levels(levels)}, {runs} runs in all. "
             f"The runs were made at {describe_provenance(provenance)}. "
             "The gain of every run is in `p1db_sweep.csv` beside this page, and its IF amplitude in the "
             "table under IF amplitude.", "",
             f"The input P1dB is the available power at which the gain has fallen {COMPRESSION_DB:g} dB below "
             f"the small-signal gain, the gain at {level_text(SMALL_SIGNAL_DBM)} dBm. It is interpolated "
             "linearly between the two neighbouring levels that straddle it. The model's P1dB is "
             "`figures.ip1db_dbm` of `build/signoff/frontend/spec/model/CORNER/model.json` from the last "
             "sign-off run, as found when this page was written.", "",
             f"The IF output rises up to {top} dBm when the differential IF tone amplitude of each run "
             "(`if_amplitude_mv` of the conv measurement) is at least the one at the level below it. "
             "A fall is named at the higher of the two levels and given in dB. A failed run leaves the "
             "levels either side of it compared with each other.", "",
             "## Results", "",
             f"| corner | small-signal gain | transistor P1dB | model P1dB | transistors minus model "
             f"| IF rising up to {top} dBm |",
             "|---|---|---|---|---|---|"]
    for corner in corners:
        compression, model = results[corner], models[corner]
        small_signal = "unknown" if compression.small_signal_db is None else f"{compression.small_signal_db:.2f} dB"
        model_text = model.p1db_problem or f"{model.p1db_dbm:.2f} dBm"
        lines.append(f"| {corner} | {small_signal} | {p1db_text(compression)} | {model_text} "
                     f"| {distance_text(compression, model)} | {rise_text(rises[corner])} |")
    lines += ["", "![conversion gain and IF amplitude against available input power](p1db_sweep.png)", "",
              "The transistor curves are solid, with a cross at the input P1dB and a triangle at the IF "
              "amplitude's first fall, and the model curves are dashed."]
    # a missing model.json already shows in the table
    curve_problems = [(corner, models[corner].curve_problem) for corner in corners
                      if models[corner].curve is None and models[corner].curve_problem != models[corner].p1db_problem]
    if curve_problems:
        lines += ["", "| corner | model curve |", "|---|---|"]
        lines += [f"| {corner} | {problem} |" for corner, problem in curve_problems]

    lines += ["", "## IF amplitude", "", "Differential IF tone amplitude in mV, failed where the run failed.", "",
              "| available power | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    amplitudes = {corner: series(curves[corner], "if_amplitude_mv") for corner in corners}
    for index, level in enumerate(levels):
        cells = ["failed" if amplitudes[corner][index][1] is None else f"{amplitudes[corner][index][1]:.1f}"
                 for corner in corners]
        lines.append(f"| {level_text(level)} dBm | " + " | ".join(cells) + " |")

    failed = [(corner, level, reason) for corner in corners for level, figures, reason in curves[corner]
              if figures is None]
    lines += ["", "## Failed runs", ""]
    if failed:
        lines += ["| corner | available power | reason |", "|---|---|---|"]
        lines += [f"| {corner} | {level_text(level)} dBm | {reason.replace('|', '/')} |" for corner, level, reason in failed]
    else:
        lines.append(f"None of the {runs} runs failed.")
    return "\n".join(lines) + "\n"


def report(corners, levels, out, build=BUILD):
    curves = {corner: [(level, *read_run(corner, level, build)) for level in levels] for corner in corners}
    results = {corner: find_p1db(series(curves[corner], "gain_db")) for corner in corners}
    rises = {corner: find_rise(series(curves[corner], "if_amplitude_mv")) for corner in corners}
    models = {corner: read_model(model_path(corner, build)) for corner in corners}
    provenance = [state for corner in corners for level in levels
                  if (state := read_provenance(corner, level, build)) is not None]
    comment = (f"made by {GENERATOR} from runs at {describe_provenance(provenance)}, "
               f"on {NETLIST}")

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    write_csv(out / "p1db_sweep.csv", comment, corners, curves)
    (out / "p1db_sweep.md").write_text(page(comment, corners, levels, curves, results, rises, models, provenance))
    write_plot(out / "p1db_sweep.png", comment, corners, curves, results, rises, models)

    failures = sum(figures is None for corner in corners for _, figures, _ in curves[corner])
    for corner in corners:
        compression, model = results[corner], models[corner]
        small_signal = "unknown" if compression.small_signal_db is None else f"{compression.small_signal_db:.2f} dB"
        print(f"{corner}: small-signal gain {small_signal}, input P1dB {p1db_text(compression)}, "
              f"model {model.p1db_problem or f'{model.p1db_dbm:.2f} dBm'}, "
              f"IF rising up to {level_text(levels[-1])} dBm: {rise_text(rises[corner])}")
    print(f"{failures} of {len(corners) * len(levels)} runs failed, wrote p1db_sweep.csv, .md and .png in {out}")
    return 0


DESCRIPTION = """\
run     runs the conv bench on the extracted blocks at every corner and input
        level, JOBS at a time (6 unless JOBS is set), keeps going past a failed
        run, and records each run's output as sweep.json in its folder under
        build/sim/CORNER-extracted/. It exits 1 when a run failed.
report  writes p1db_sweep.csv, p1db_sweep.md and p1db_sweep.png into FOLDER
        (doc unless given) from the recorded runs, without running anything.
"""

EPILOG = """\
--corners and --levels limit a trial to fewer corners and levels, given as
words separated by spaces or commas. The levels must include -45 dBm, the
small-signal level. The report of a trial goes to a folder of its own, because
doc/p1db_sweep.md is written only from the full sweep. For example

  JOBS=2 scripts/p1db_sweep.py run --corners tt --levels="-45 -25 -24 -15"
  scripts/p1db_sweep.py report --corners tt --levels="-45 -25 -24 -15" build/trial
"""


def arguments_parser():
    parser = argparse.ArgumentParser(prog="scripts/p1db_sweep.py", description=DESCRIPTION, epilog=EPILOG,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    steps = parser.add_subparsers(dest="step", required=True)
    for name in ("run", "report"):
        step = steps.add_parser(name, epilog=EPILOG, formatter_class=argparse.RawDescriptionHelpFormatter)
        step.add_argument("--corners", help=f"corners of a trial, of {' '.join(CORNERS)}")
        step.add_argument("--levels", help="available input powers of a trial in dBm, -45 among them")
        if name == "report":
            step.add_argument("folder", nargs="?", type=Path, default=DOC, help="where the report goes (doc)")
    return parser


def main(arguments, environment=os.environ):
    try:
        options = arguments_parser().parse_args(arguments)
    except SystemExit as exit:
        return exit.code
    try:
        corners, levels, jobs = settings(options.corners, options.levels, environment)
    except ValueError as error:
        print(f"p1db_sweep: {error}", file=sys.stderr)
        return 2
    if options.step == "run":
        return run(corners, levels, jobs)
    if not full_sweep(corners, levels) and options.folder.resolve() == DOC.resolve():
        print("p1db_sweep: doc/p1db_sweep.md is written only from the full sweep, "
              "so a report of fewer corners or levels needs a folder of its own", file=sys.stderr)
        return 2
    return report(corners, levels, options.folder, BUILD)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
