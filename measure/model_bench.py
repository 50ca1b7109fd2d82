import json
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from measure import conversion, model_fit, noise, spectrum, wrdata

ROOT = Path(__file__).resolve().parent.parent
DECKS = {
    "chain": ROOT / "benches/model/chain.sp",
    "lna_noise": ROOT / "benches/model/lna_noise.sp",
    "ifbuf": ROOT / "benches/model/ifbuf.sp",
    "bias": ROOT / "benches/model/bias.sp",
    "conv": ROOT / "benches/conv.sp",
}
CHAIN_NAMES = ["v(rf_source)", "v(rf_in)", "v(xdut.lna_out)", "v(xdut.mix_p)", "v(xdut.mix_n)", "v(lo_p)", "v(lo_n)",
               "v(if_p)", "v(if_n)"]

# stretches of the chain run
# The chain runs as three transients side by side. In the first the lo runs
# alone, then comes the small-signal level and the lower part of a ladder
# past the knee of every corner. The other two start their parts of the
# ladder from the quiet state, the strongest levels alone, because they are
# the slowest to simulate. Each level is held for a lead and then a window of
# one if period, which the fit reads. The bench prints the time constant of
# the mix and if common modes after every step and the drift across every
# window, and the least lead of any step in its time constants.
LO_ALONE_START = 150e-9
LO_ALONE_PERIODS = 100
SMALL_SIGNAL_DBM = -45.0
SMALL_SIGNAL_STEP = 200e-9
SMALL_SIGNAL_LEAD = 50e-9
LADDER_DBM = (-36.0, -33.0, -30.0, -28.0, -26.0, -24.0, -22.0, -19.0, -16.0)
CHAIN_RUNS = {"chain_lower": -np.inf, "chain_middle": -27.0, "chain_upper": -20.0}
LADDER_START = 350e-9
LATER_START = 200e-9
WINDOW = 100e-9

# The common-mode hold engages from off at the first levels of the ladder
# and at the first of each later run, and there its recovery is slower than
# the 10 ns it keeps once engaged (up to 37 ns at ss_cold), so those levels
# get a lead of 200 ns, and the first of a later run 250 ns as it steps
# from quiet to a strong tone at once. The rest get 100 ns.
ENGAGING_DBM = -30.0
ENGAGING_LEAD = 200e-9
LATER_FIRST_LEAD = 250e-9
LEAD = 100e-9
SETTLING_TIME_CONSTANTS = 5

# The -28 dBm comparison is the conv bench at the stretch row's limit, for
# the comparison only. Its tone starts with the run and its window opens
# 150 ns later.
LARGE_SIGNAL_DBM = -28.0

# stretches of the ifbuf run
IF_LOW_LEVEL = (100e-9, 200e-9)
IF_HIGH_LEVEL = (300e-9, 400e-9)

COMPARISON_DBM = -55.0
SWEEP_DBM = np.arange(-45.0, -9.0, 1.0)
STEP = 1e-12
INTERMEDIATE = 10e6
SEED = 1
VVP_JOBS = 4


class SimulationError(Exception):
    pass


def deck(template, header, netlist, parameters=None, fields=None):
    """A run deck: the template's title, then the sign-off's header and
    netlist, then the template with each $FIELD written in. The netlist comes
    before frontend.sp because ngspice keeps the first definition of a
    subcircuit, which must be the extracted core."""
    lines = template.read_text().splitlines()
    body = "\n".join(line.replace("$ROOT", str(ROOT)) for line in lines[1:] if line.strip().lower() != ".end")
    for name, value in (fields or {}).items():
        if f"${name}" not in body:
            raise ValueError(f"{template.name} has no ${name} to write in")
        body = body.replace(f"${name}", value)
    extra = [f".param {name}={value:.9g}" for name, value in (parameters or {}).items()]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", body, *extra, ".end", ""])


def simulate(name, folder, header, netlist, parameters=None, fields=None, template=None):
    run = folder / name
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", run)
    (run / "run.sp").write_text(deck(DECKS[template or name], header, netlist, parameters, fields))
    environment = dict(os.environ, PDK="ihp-sg13g2", ROOT=str(ROOT))
    with open(run / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT,
                                env=environment).returncode
    text = (run / "run.log").read_text(errors="replace")
    errors = [line for line in text.splitlines() if re.match(r"^Error|.*error:", line)]
    if status != 0 or errors:
        raise SimulationError(f"{name}: ngspice {'exited with ' + str(status) if status else 'reported'} "
                              f"{errors[-1] if errors else ''} (see {run / 'run.log'})")
    # ngspice names the later copy of core that it ignored, which shows that
    # the netlist's core is the one that ran.
    if "redefinition of .subckt core, ignored" not in text:
        raise SimulationError(f"{name}: the log does not show the netlist's core taking precedence "
                              f"(see {run / 'run.log'})")
    equations = re.findall(r"Circuit Equations = (\d+)", text)
    return run, int(equations[-1]) if equations else None


def ladders():
    """Level, step time and lead of every rf level of each chain run, the
    small-signal level first."""
    names = list(CHAIN_RUNS)
    bounds = list(CHAIN_RUNS.values()) + [np.inf]
    runs = {}
    for index, name in enumerate(names):
        levels = [float(level) for level in LADDER_DBM if bounds[index] <= level < bounds[index + 1]]
        if not levels:
            raise ValueError(f"{name} holds no level of the ladder")
        if index == 0:
            leads = [ENGAGING_LEAD if level <= ENGAGING_DBM else LEAD for level in levels]
            start = LADDER_START
        else:
            leads = [LATER_FIRST_LEAD] + [LEAD] * (len(levels) - 1)
            start = LATER_START
        steps = start + np.concatenate([[0.0], np.cumsum(np.array(leads[:-1]) + WINDOW)])
        runs[name] = (levels, [float(step) for step in steps], leads)
    levels, steps, leads = runs[names[0]]
    runs[names[0]] = ([SMALL_SIGNAL_DBM] + levels, [SMALL_SIGNAL_STEP] + steps, [SMALL_SIGNAL_LEAD] + leads)
    return runs


def chain_fields(name):
    """A chain deck's rf sources, one a step in series, and its stop time."""
    levels, steps, leads = ladders()[name]
    emf = model_fit.available_to_emf(levels)
    nodes = ["rf_source"] + [f"rf_step{i + 1}" for i in range(len(levels) - 1)] + ["0"]
    sources = [f"vrf{i + 1} {nodes[i]} {nodes[i + 1]} 0 sin(0 {emf[i] - (emf[i - 1] if i else 0):.9g} {{frf}} "
               f"{1e9 * steps[i]:.9g}n)" for i in range(len(levels))]
    stop = steps[-1] + leads[-1] + WINDOW
    return {"LADDER": "\n".join(sources), "STOP": f"{1e9 * stop:.9g}n"}


def numbers(path, count):
    words = path.read_text().split()
    if len(words) != count:
        raise ValueError(f"{path.name} must hold {count} numbers")
    values = [float(word) for word in words]
    if not all(np.isfinite(values)):
        raise ValueError(f"{path.name} holds a value that is not finite")
    return values


def chain_blocks(runs):
    """LNA, mixer and follower parameters, fitted at the chain's own knee,
    and the settling of every step, from the chain runs, given by name."""
    columns = {name: [] for name in ("source", "pin", "lna", "mix", "output", "mix_common_mode", "if_common_mode")}
    settling = {"mix": [], "if": []}
    all_levels, all_leads = [], []
    for name, (levels, steps, leads) in ladders().items():
        run = runs[name]
        rf, lo = numbers(run / "chain_setup.txt", 2)
        data = wrdata.read(run / "chain.txt", CHAIN_NAMES)
        time = data["scale"]
        mix = data["v(xdut.mix_p)"] - data["v(xdut.mix_n)"]
        output = data["v(if_p)"] - data["v(if_n)"]
        mix_common_mode = (data["v(xdut.mix_p)"] + data["v(xdut.mix_n)"]) / 2
        if_common_mode = (data["v(if_p)"] + data["v(if_n)"]) / 2

        # every level's amplitudes
        for level, step, lead in zip(levels, steps, leads):
            if abs(step * rf - round(step * rf)) > 1e-6:
                raise ValueError(f"the step at {step:g} s does not fall on a whole rf period")
            window = (step + lead, step + lead + WINDOW)
            for column, wave, frequency in (("source", data["v(rf_source)"], rf), ("pin", data["v(rf_in)"], rf),
                                            ("lna", data["v(xdut.lna_out)"], rf), ("mix", mix, rf - lo),
                                            ("output", output, rf - lo)):
                columns[column].append(abs(spectrum.tone(time, wave, frequency, *window)))
            columns["mix_common_mode"].append(spectrum.mean(time, mix_common_mode, *window))
            columns["if_common_mode"].append(spectrum.mean(time, if_common_mode, *window))
            expected = model_fit.available_to_emf(level)
            if abs(columns["source"][-1] / expected - 1) > 0.01:
                raise ValueError(f"the {level:g} dBm level's source reads {columns['source'][-1]:.4g} V "
                                 f"against {expected:.4g} V")

        # settling of each step
        periods = (1 / rf, 1 / lo)
        for mode, wave in (("mix", mix_common_mode), ("if", if_common_mode)):
            settling[mode] += model_fit.common_mode_settling(time, wave, steps, leads, WINDOW, periods)
        all_levels += levels
        all_leads += leads

        # lo feedthrough
        if name == "chain_lower":
            alone = (LO_ALONE_START, LO_ALONE_START + LO_ALONE_PERIODS / lo)
            lo_drive = data["v(lo_p)"] - data["v(lo_n)"]
            lo_pins = abs(spectrum.tone(time, lo_drive, lo, *alone))
            feedthrough = abs(spectrum.tone(time, mix, lo, *alone)) / lo_pins
    levels = all_levels
    columns = {name: np.array(values) for name, values in columns.items()}

    # fit at the knee
    # The followers are fitted here, where their source is the mixer itself.
    # The mix nodes then carry some 90 mV of rf and 40 mV of lo beside the if
    # at tt near the knee, which make the followers slew and cost them 1 dB
    # that a follower run with the if alone does not show.
    knee = model_fit.fit_at_knee(levels, columns["pin"], columns["lna"], columns["mix"], columns["output"])
    lna_a1, lna_a3 = knee["lna"]
    mixer_gain, mixer_a3 = knee["mixer"]
    ifbuf_gain, ifbuf_a3 = knee["ifbuf"]
    fit_level = knee["fit_dbm"]
    return {"pin_ratio": columns["pin"][0] / columns["source"][0], "lna_a1": lna_a1, "lna_a3": lna_a3,
            "mixer_gain": mixer_gain, "mixer_a3": mixer_a3, "ifbuf_gain": ifbuf_gain, "ifbuf_a3": ifbuf_a3,
            "ifbuf_knee_gain_db": 20 * np.log10(knee["at_fit"]["output"] / knee["at_fit"]["mix"]),
            "mixer_feedthrough": feedthrough,
            "lo_amplitude": lo_pins / 2, "knee_dbm": knee["knee_dbm"], "fit_dbm": fit_level,
            "if_low": columns["mix"][0], "if_high": knee["at_fit"]["mix"],
            "common_mode_low": columns["mix_common_mode"][0],
            "common_mode_high": model_fit.at_level(levels, columns["mix_common_mode"], fit_level),
            "ladder": {"levels_dbm": levels, "gains_db": knee["gains_db"], **columns},
            "settling": settling, "leads": all_leads}


def lna_noise(run, pin_ratio):
    rf = numbers(run / "lna_noise_setup.txt", 1)[0]
    added, _ = noise.noise_at(run / "lna_noise.txt", rf)
    return {"lna_noise_density": added * pin_ratio, "lna_nf_db": float(noise.noise_figure_db(added))}


def ifbuf_blocks(run):
    """Followers' pole, output common mode and their gain with the if alone
    at the two levels, and the mixer's output pole, from the ac sweep and the
    two if levels of the ifbuf run."""
    data = wrdata.read(run / "ifbuf.txt", ["v(mix_p,mix_n)", "v(if_p,if_n)"], complex_values=True)
    frequency = data["scale"]
    _, mixer_pole = model_fit.single_pole(frequency, data["v(mix_p,mix_n)"], INTERMEDIATE)
    _, ifbuf_pole = model_fit.single_pole(frequency, data["v(if_p,if_n)"] / data["v(mix_p,mix_n)"], INTERMEDIATE)

    levels = wrdata.read(run / "ifbuf_levels.txt", ["v(mix_p)", "v(mix_n)", "v(if_p)", "v(if_n)"])
    time = levels["scale"]
    mix = levels["v(mix_p)"] - levels["v(mix_n)"]
    output = levels["v(if_p)"] - levels["v(if_n)"]
    gains = [20 * np.log10(abs(spectrum.tone(time, output, INTERMEDIATE, *window))
                           / abs(spectrum.tone(time, mix, INTERMEDIATE, *window)))
             for window in (IF_LOW_LEVEL, IF_HIGH_LEVEL)]
    if_p, if_n, _ = numbers(run / "ifbuf_op.txt", 3)
    return {"mixer_pole_hz": mixer_pole, "ifbuf_pole_hz": ifbuf_pole, "ifbuf_common_mode": (if_p + if_n) / 2,
            "ifbuf_alone_gain_db": gains[0], "ifbuf_alone_knee_gain_db": gains[1]}


def bias_blocks(run):
    data = wrdata.read(run / "bias.txt", ["v(vdd)", "v(en)", "i(vsense_lna)", "i(vsense_mix)"])
    wake = model_fit.bias_wake(data["scale"], data["v(vdd)"], data["v(en)"],
                               data["i(vsense_lna)"] + data["i(vsense_mix)"])
    return {f"bias_{name}": value for name, value in wake.items()}


def compile_model(folder, parameters):
    sources = sorted(str(path) for path in (ROOT / "model").glob("*.sv"))
    if not sources:
        raise SimulationError("model/ holds no SystemVerilog")
    arguments = [f"-Pcotton_rx_bench.{name}={value:.12g}" for name, value in parameters.items()]
    command = ["iverilog", "-g2012", "-o", str(folder / "model.vvp"), *arguments, *sources]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"iverilog failed (see {folder / 'iverilog.log'})")


def model_gain_db(folder, pin_amplitude):
    result = subprocess.run(["vvp", "-n", str(folder / "model.vvp"), f"+amplitude={pin_amplitude:.9g}"],
                            capture_output=True, text=True)
    figures = dict(re.findall(r"^([a-z_]+) = (\S+)$", result.stdout, re.MULTILINE))
    if result.returncode != 0 or "if_amplitude_v" not in figures:
        raise SimulationError(f"vvp failed at {pin_amplitude:g} V: {(result.stdout + result.stderr)[-300:]}")
    output = float(figures["if_amplitude_v"])
    if not output > 0:
        raise SimulationError(f"the model gives no if at {pin_amplitude:g} V")
    return 20 * np.log10(output / pin_amplitude)


def show(name, value):
    if not np.isfinite(value):
        raise ValueError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def settling_figures(settling, leads):
    """Slowest time constant, least lead in time constants and largest
    window drift over the steps and the common modes of the chain run. A
    step that settles at once counts as one of the run's 10 ps steps."""
    slowest, margin, drift = 0.0, np.inf, 0.0
    for name, steps in settling.items():
        if len(steps) != len(leads):
            raise ValueError(f"the {name} common mode's settling lacks a step")
        for step, lead in zip(steps, leads):
            slowest = max(slowest, step["time_constant"])
            margin = min(margin, lead / max(step["time_constant"], 10e-12))
            drift = max(drift, abs(step["drift"]))
    if not settling:
        raise ValueError("the chain run gives no settling")
    return slowest, margin, drift


def large_signal_run(run, pin_amplitude):
    """The transistors' gain and the if common mode's drift across the
    window of the conv run at LARGE_SIGNAL_DBM. The pin's amplitude must
    show the level."""
    transistors = conversion.figures(run)
    pin = 1e-3 * transistors["if_amplitude_mv"] / 10 ** (transistors["gain_db"] / 20)
    if abs(pin / pin_amplitude - 1) > 0.05:
        raise ValueError(f"the {LARGE_SIGNAL_DBM:g} dBm conv run has {1e3 * pin:.4g} mV at the pin against "
                         f"{1e3 * pin_amplitude:.4g} mV from the chain's pin ratio")
    rf, lo = numbers(run / "conv_setup.txt", 2)
    data = wrdata.read(run / "conv.txt", ["v(rf_in)", "v(board_rf)", "v(if_p)", "v(if_n)", "v(lo_p)", "v(lo_n)",
                                          "v(vdd)", *conversion.SUPPLIES])
    drift = model_fit.window_drift(data["scale"], (data["v(if_p)"] + data["v(if_n)"]) / 2, conversion.WINDOW,
                                   (1 / rf, 1 / lo))
    return transistors["gain_db"], drift


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "")

    # block runs and the chain for comparison
    # The followers run last, at the if levels and common modes that the chain
    # run delivered at its knee.
    with ThreadPoolExecutor(max_workers=2 + len(CHAIN_RUNS)) as pool:
        chains = {name: pool.submit(simulate, name, folder, header, netlist, fields=chain_fields(name),
                                    template="chain") for name in ladders()}
        comparison = pool.submit(simulate, "conv", folder, header, netlist)
        large_signal = pool.submit(simulate, "large_signal", folder, header, netlist,
                                   {"prf_dbm": LARGE_SIGNAL_DBM}, template="conv")
        noise_run, _ = simulate("lna_noise", folder, header, netlist)
        bias_run, _ = simulate("bias", folder, header, netlist)
        chain_runs = {name: chain.result() for name, chain in chains.items()}
        chain_equations = chain_runs["chain_lower"][1]
        if chain_equations is None:
            raise SimulationError("the chain run's log has no equation count")
        fit = chain_blocks({name: run for name, (run, _) in chain_runs.items()})
        iref_lna, iref_mix = numbers(noise_run / "lna_noise_op.txt", 2)
        ifbuf_run, _ = simulate("ifbuf", folder, header, netlist,
                                {"mix_common_mode": fit["common_mode_low"],
                                 "mix_common_mode_high": fit["common_mode_high"], "iref_lna_level": iref_lna,
                                 "iref_mix_level": iref_mix, "if_low": fit["if_low"], "if_high": fit["if_high"]})
        comparison_run, _ = comparison.result()
        large_signal_run_folder, _ = large_signal.result()

    # fit
    settling_time_constant, settling_margin, window_drift = settling_figures(fit["settling"], fit["leads"])
    fit.update(lna_noise(noise_run, fit["pin_ratio"]))
    fit.update(ifbuf_blocks(ifbuf_run))
    fit.update(bias_blocks(bias_run))
    # The measured mixer and follower gains are taken at the if, so they are
    # referred back to dc through their poles, which the model applies again.
    for block in ("mixer", "ifbuf"):
        loss = np.hypot(1, INTERMEDIATE / fit[f"{block}_pole_hz"])
        fit[f"{block}_gain"] *= loss
        fit[f"{block}_a3"] *= loss

    parameters = {name: fit[name] for name in (
        "lna_a1", "lna_a3", "lna_noise_density", "mixer_gain", "mixer_a3", "mixer_pole_hz",
        "mixer_feedthrough", "ifbuf_gain", "ifbuf_a3", "ifbuf_pole_hz", "ifbuf_common_mode", "lo_amplitude")}
    parameters.update({
        "bias_supply_threshold": fit["bias_threshold"], "bias_supply_delay": fit["bias_supply_delay"],
        "bias_supply_tau": fit["bias_supply_tau"], "bias_enable_delay": fit["bias_enable_delay"],
        "bias_enable_tau": fit["bias_enable_tau"], "noise_seed": SEED, "step": STEP,
        "vdd": float(os.environ["SIGNOFF_VDD"])})
    compile_model(folder, parameters)

    # model against the transistors
    levels = np.concatenate([[COMPARISON_DBM, LARGE_SIGNAL_DBM], SWEEP_DBM])
    amplitudes = fit["pin_ratio"] * model_fit.available_to_emf(levels)
    with ThreadPoolExecutor(max_workers=VVP_JOBS) as pool:
        gains = list(pool.map(lambda amplitude: model_gain_db(folder, amplitude), amplitudes))
    model_gain, model_large_signal_gain, sweep = gains[0], gains[1], np.array(gains[2:])
    ip1db = model_fit.compression_point(SWEEP_DBM, sweep)
    transistors = conversion.figures(comparison_run)
    transistor_large_signal_gain, large_signal_drift = large_signal_run(large_signal_run_folder, amplitudes[1])

    blocks = {
        "lna": {"gain_db": 20 * np.log10(fit["lna_a1"]), "a3_per_v2": fit["lna_a3"] / fit["lna_a1"],
                "nf_db": fit["lna_nf_db"], "noise_nv": 1e9 * fit["lna_noise_density"],
                "pin_ratio": fit["pin_ratio"]},
        "mixer": {"gain_db": 20 * np.log10(fit["mixer_gain"]), "a3_per_v2": fit["mixer_a3"] / fit["mixer_gain"],
                  "pole_mhz": fit["mixer_pole_hz"] / 1e6,
                  "feedthrough_db": 20 * np.log10(fit["mixer_feedthrough"])},
        "ifbuf": {"gain_db": 20 * np.log10(fit["ifbuf_gain"]), "a3_per_v2": fit["ifbuf_a3"] / fit["ifbuf_gain"],
                  "pole_mhz": fit["ifbuf_pole_hz"] / 1e6, "knee_gain_db": fit["ifbuf_knee_gain_db"],
                  "alone_gain_db": fit["ifbuf_alone_gain_db"], "alone_knee_gain_db": fit["ifbuf_alone_knee_gain_db"],
                  "common_mode_v": fit["ifbuf_common_mode"]},
        "bias": {"supply_threshold_v": fit["bias_threshold"], "supply_delay_ns": 1e9 * fit["bias_supply_delay"],
                 "supply_tau_ns": 1e9 * fit["bias_supply_tau"], "enable_delay_ns": 1e9 * fit["bias_enable_delay"],
                 "enable_tau_ns": 1e9 * fit["bias_enable_tau"]},
    }
    figures = {"gain_db": model_gain, "transistor_gain_db": transistors["gain_db"],
               "gain_error_db": abs(model_gain - transistors["gain_db"]), "ip1db_dbm": ip1db,
               "chain_ip1db_dbm": fit["knee_dbm"], "chain_fit_dbm": fit["fit_dbm"],
               "large_signal_gain_db": model_large_signal_gain,
               "transistor_large_signal_gain_db": transistor_large_signal_gain,
               "large_signal_gain_error_db": abs(model_large_signal_gain - transistor_large_signal_gain),
               "chain_settling_ns": 1e9 * settling_time_constant, "chain_lead_time_constants": settling_margin,
               "chain_window_drift_mv": 1e3 * window_drift,
               "large_signal_window_drift_mv": 1e3 * abs(large_signal_drift),
               "chain_circuit_equations": chain_equations}
    ladder_record = {name: [float(value) for value in values] for name, values in fit["ladder"].items()}
    ladder_record["settling"] = {name: [{key: float(value) for key, value in step.items()} for step in steps]
                                 for name, steps in fit["settling"].items()}
    record = {"corner": corner, "figures": figures, "blocks": blocks, "parameters": parameters,
              "curve": [[float(level), float(gain)] for level, gain in zip(SWEEP_DBM, sweep)],
              "chain": ladder_record}
    (folder / "model.json").write_text(json.dumps(record, indent=1) + "\n")

    # A compression point that is not found prints nothing, so that its row
    # reads unmeasured.
    unfound = {"ip1db_dbm": f"the model's gain stays within 1 dB up to {SWEEP_DBM[-1]:g} dBm",
               "chain_ip1db_dbm": f"the chain's gain stays within 1 dB up to {LADDER_DBM[-1]:g} dBm, "
                                  f"so the model is fitted there"}
    for name, value in figures.items():
        if value is None:
            print(f"model: {unfound[name]}", file=sys.stderr)
        else:
            show(name, value)
    for block, values in blocks.items():
        for name, value in values.items():
            show(f"{block}_{name}", value)
    show("transistor_lo_feedthrough_db", transistors["lo_feedthrough_db"])


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError, SimulationError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
