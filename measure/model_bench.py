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
CHAIN_NAMES = ["v(rf_source)", "v(rf_in)", "v(xdut.lna_out)", "v(xdut.mix_p)", "v(xdut.mix_n)", "v(lo_p)", "v(lo_n)"]

# stretches of the chain run
# The lo alone comes first, because the bias nets take some 100 ns to recover
# from the high level. That level lies past the chain's knee at every corner.
LO_ALONE_START = 150e-9
LO_ALONE_PERIODS = 100
LOW_LEVEL = (250e-9, 350e-9)
HIGH_LEVEL = (400e-9, 500e-9)
LOW_DBM, HIGH_DBM = -45.0, -22.0

# stretches of the ifbuf run
IF_LOW_LEVEL = (100e-9, 200e-9)
IF_HIGH_LEVEL = (300e-9, 400e-9)

COMPARISON_DBM = -55.0
SWEEP_DBM = np.arange(-45.0, -9.0, 1.0)
STEP = 1e-12
INTERMEDIATE = 10e6
SEED = 1
VVP_JOBS = 2


class SimulationError(Exception):
    pass


def deck(template, header, netlist, parameters=None):
    """A run deck: the template's title, then the sign-off's header and
    netlist, then the template. The netlist comes before frontend.sp because
    ngspice keeps the first definition of a subcircuit, which must be the
    extracted core."""
    lines = template.read_text().splitlines()
    body = [line.replace("$ROOT", str(ROOT)) for line in lines[1:] if line.strip().lower() != ".end"]
    extra = [f".param {name}={value:.9g}" for name, value in (parameters or {}).items()]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body, *extra, ".end", ""])


def simulate(name, folder, header, netlist, parameters=None):
    run = folder / name
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", run)
    (run / "run.sp").write_text(deck(DECKS[name], header, netlist, parameters))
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


def numbers(path, count):
    words = path.read_text().split()
    if len(words) != count:
        raise ValueError(f"{path.name} must hold {count} numbers")
    values = [float(word) for word in words]
    if not all(np.isfinite(values)):
        raise ValueError(f"{path.name} holds a value that is not finite")
    return values


def chain_blocks(run):
    """LNA and mixer parameters from the stepped chain run."""
    rf, lo = numbers(run / "chain_setup.txt", 2)
    data = wrdata.read(run / "chain.txt", CHAIN_NAMES)
    time = data["scale"]
    mix = data["v(xdut.mix_p)"] - data["v(xdut.mix_n)"]
    lo_drive = data["v(lo_p)"] - data["v(lo_n)"]

    def amplitudes(window):
        return (abs(spectrum.tone(time, data["v(rf_source)"], rf, *window)),
                abs(spectrum.tone(time, data["v(rf_in)"], rf, *window)),
                abs(spectrum.tone(time, data["v(xdut.lna_out)"], rf, *window)),
                abs(spectrum.tone(time, mix, rf - lo, *window)))

    source_low, pin_low, lna_low, if_low = amplitudes(LOW_LEVEL)
    _, pin_high, lna_high, if_high = amplitudes(HIGH_LEVEL)
    common_mode = (data["v(xdut.mix_p)"] + data["v(xdut.mix_n)"]) / 2
    expected = model_fit.available_to_emf(LOW_DBM)
    if abs(source_low / expected - 1) > 0.01:
        raise ValueError(f"the low level's source reads {source_low:.4g} V against {expected:.4g} V")

    lna_a1, lna_a3 = model_fit.cubic_from_levels(pin_low, lna_low, pin_high, lna_high)
    mixer_gain, mixer_a3 = model_fit.cubic_from_levels(lna_low, if_low, lna_high, if_high)
    alone = (LO_ALONE_START, LO_ALONE_START + LO_ALONE_PERIODS / lo)
    lo_pins = abs(spectrum.tone(time, lo_drive, lo, *alone))
    feedthrough = abs(spectrum.tone(time, mix, lo, *alone)) / lo_pins
    return {"pin_ratio": pin_low / source_low, "lna_a1": lna_a1, "lna_a3": lna_a3,
            "mixer_gain": mixer_gain, "mixer_a3": mixer_a3, "mixer_feedthrough": feedthrough,
            "lo_amplitude": lo_pins / 2, "if_low": if_low, "if_high": if_high,
            "common_mode_low": spectrum.mean(time, common_mode, *LOW_LEVEL),
            "common_mode_high": spectrum.mean(time, common_mode, *HIGH_LEVEL)}


def lna_noise(run, pin_ratio):
    rf = numbers(run / "lna_noise_setup.txt", 1)[0]
    added, _ = noise.noise_at(run / "lna_noise.txt", rf)
    return {"lna_noise_density": added * pin_ratio, "lna_nf_db": float(noise.noise_figure_db(added))}


def ifbuf_blocks(run):
    """Followers' gain, cubic and pole, and the mixer's output pole, from the
    ac sweep and the two if levels of the ifbuf run."""
    data = wrdata.read(run / "ifbuf.txt", ["v(mix_p,mix_n)", "v(if_p,if_n)"], complex_values=True)
    frequency = data["scale"]
    _, mixer_pole = model_fit.single_pole(frequency, data["v(mix_p,mix_n)"], INTERMEDIATE)
    _, ifbuf_pole = model_fit.single_pole(frequency, data["v(if_p,if_n)"] / data["v(mix_p,mix_n)"], INTERMEDIATE)

    levels = wrdata.read(run / "ifbuf_levels.txt", ["v(mix_p)", "v(mix_n)", "v(if_p)", "v(if_n)"])
    time = levels["scale"]
    mix = levels["v(mix_p)"] - levels["v(mix_n)"]
    output = levels["v(if_p)"] - levels["v(if_n)"]
    amplitudes = [abs(spectrum.tone(time, wave, INTERMEDIATE, *window))
                  for window in (IF_LOW_LEVEL, IF_HIGH_LEVEL) for wave in (mix, output)]
    gain, cubic = model_fit.cubic_from_levels(*amplitudes)
    pole_loss = np.hypot(1, INTERMEDIATE / ifbuf_pole)
    if_p, if_n, _ = numbers(run / "ifbuf_op.txt", 3)
    return {"mixer_pole_hz": mixer_pole, "ifbuf_gain": gain * pole_loss, "ifbuf_a3": cubic * pole_loss,
            "ifbuf_pole_hz": ifbuf_pole, "ifbuf_common_mode": (if_p + if_n) / 2}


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


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "")

    # block runs and the chain for comparison
    # The followers run last, at the if levels and common modes that the chain
    # run delivered.
    with ThreadPoolExecutor(max_workers=3) as pool:
        chain = pool.submit(simulate, "chain", folder, header, netlist)
        comparison = pool.submit(simulate, "conv", folder, header, netlist)
        bias = pool.submit(simulate, "bias", folder, header, netlist)
        noise_run, _ = simulate("lna_noise", folder, header, netlist)
        chain_run, chain_equations = chain.result()
        if chain_equations is None:
            raise SimulationError("the chain run's log has no equation count")
        fit = chain_blocks(chain_run)
        iref_lna, iref_mix = numbers(noise_run / "lna_noise_op.txt", 2)
        ifbuf_run, _ = simulate("ifbuf", folder, header, netlist,
                                {"mix_common_mode": fit["common_mode_low"],
                                 "mix_common_mode_high": fit["common_mode_high"], "iref_lna_level": iref_lna,
                                 "iref_mix_level": iref_mix, "if_low": fit["if_low"], "if_high": fit["if_high"]})
        bias_run, _ = bias.result()
        comparison_run, _ = comparison.result()

    # fit
    fit.update(lna_noise(noise_run, fit["pin_ratio"]))
    fit.update(ifbuf_blocks(ifbuf_run))
    fit.update(bias_blocks(bias_run))
    # The measured mixer gain is taken at the if, so it is referred back to
    # dc through the mixer's output pole, which the model applies again.
    fit["mixer_gain"] *= np.hypot(1, INTERMEDIATE / fit["mixer_pole_hz"])
    fit["mixer_a3"] *= np.hypot(1, INTERMEDIATE / fit["mixer_pole_hz"])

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
    levels = np.concatenate([[COMPARISON_DBM], SWEEP_DBM])
    amplitudes = fit["pin_ratio"] * model_fit.available_to_emf(levels)
    with ThreadPoolExecutor(max_workers=VVP_JOBS) as pool:
        gains = list(pool.map(lambda amplitude: model_gain_db(folder, amplitude), amplitudes))
    model_gain, sweep = gains[0], np.array(gains[1:])
    ip1db = model_fit.compression_point(SWEEP_DBM, sweep)
    transistors = conversion.figures(comparison_run)

    blocks = {
        "lna": {"gain_db": 20 * np.log10(fit["lna_a1"]), "a3_per_v2": fit["lna_a3"] / fit["lna_a1"],
                "nf_db": fit["lna_nf_db"], "noise_nv": 1e9 * fit["lna_noise_density"],
                "pin_ratio": fit["pin_ratio"]},
        "mixer": {"gain_db": 20 * np.log10(fit["mixer_gain"]), "a3_per_v2": fit["mixer_a3"] / fit["mixer_gain"],
                  "pole_mhz": fit["mixer_pole_hz"] / 1e6,
                  "feedthrough_db": 20 * np.log10(fit["mixer_feedthrough"])},
        "ifbuf": {"gain_db": 20 * np.log10(fit["ifbuf_gain"]), "a3_per_v2": fit["ifbuf_a3"] / fit["ifbuf_gain"],
                  "pole_mhz": fit["ifbuf_pole_hz"] / 1e6,
                  "common_mode_v": fit["ifbuf_common_mode"]},
        "bias": {"supply_threshold_v": fit["bias_threshold"], "supply_delay_ns": 1e9 * fit["bias_supply_delay"],
                 "supply_tau_ns": 1e9 * fit["bias_supply_tau"], "enable_delay_ns": 1e9 * fit["bias_enable_delay"],
                 "enable_tau_ns": 1e9 * fit["bias_enable_tau"]},
    }
    figures = {"gain_db": model_gain, "transistor_gain_db": transistors["gain_db"],
               "gain_error_db": abs(model_gain - transistors["gain_db"]), "ip1db_dbm": ip1db,
               "chain_circuit_equations": chain_equations}
    record = {"corner": corner, "figures": figures, "blocks": blocks, "parameters": parameters,
              "curve": [[float(level), float(gain)] for level, gain in zip(SWEEP_DBM, sweep)]}
    (folder / "model.json").write_text(json.dumps(record, indent=1) + "\n")

    for name, value in figures.items():
        if value is None:
            # A model that never compresses prints no ip1db, so that its row reads unmeasured.
            print(f"model: the model's gain stays within 1 dB up to {SWEEP_DBM[-1]:g} dBm", file=sys.stderr)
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
