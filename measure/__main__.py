import os
import sys
from pathlib import Path

import numpy as np

from measure import cmloop, conversion, headroom, noise, settle, twoport, wrdata

SUPPLIES = conversion.SUPPLIES
CODES = ["00", "01", "10", "11"]
GUARANTEED_CODE = "10"
PORT_OHMS = (50.0, 5000.0)


def alive(path, least=1e-3):
    """Refuses an operating point in the reference's zero-current state, which
    is also a dc solution and would leave the lna passive and stable."""
    currents = [float(word) for word in path.read_text().split()]
    if len(currents) != len(SUPPLIES):
        raise ValueError(f"{path.name} must hold {len(SUPPLIES)} supply currents")
    if sum(currents) < least:
        raise ValueError(f"{path.name}: the operating point draws {sum(currents) * 1e3:.3g} mA, "
                         "the reference has not started")
    return sum(currents)


def show(name, value):
    if not np.isfinite(value):
        raise ValueError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def conv(folder):
    for name, value in conversion.figures(folder).items():
        show(name, value)


def noise_figure(folder):
    alive(folder / "noise_supply.txt")
    setup = (folder / "noise_setup.txt").read_text().split()
    if len(setup) != 1:
        raise ValueError("noise_setup.txt must hold the rf frequency")
    frequency = float(setup[0])
    lna_noise, lna_gain = noise.noise_at(folder / "noise.txt", frequency)
    held_noise, held_gain = noise.noise_at(folder / "noise_held.txt", frequency)
    lna_gain_db, held_gain_db = 20 * np.log10(lna_gain), 20 * np.log10(held_gain)
    noise.check_hold(lna_gain_db, held_gain_db)
    lna = noise.noise_figure_db(lna_noise)
    held = noise.noise_figure_db(held_noise)
    show("nf_frequency_ghz", frequency / 1e9)
    show("lna_nf_db", lna)
    show("lna_gain_db", lna_gain_db)
    show("held_gain_db", held_gain_db)
    show("cascade_nf_friis_db", noise.cascade_estimate_db(lna, held))


def sparam(folder):
    names = ["s11", "s12", "s21", "s22"]
    worst_k = worst_mu = np.inf
    for code in CODES:
        alive(folder / f"sparam_supply_{code}.txt")
        wide = wrdata.read(folder / f"sparam_wide_{code}.txt", names, complex_values=True)
        band = wrdata.read(folder / f"sparam_band_{code}.txt", names, complex_values=True)
        if wide["scale"][0] > 100e6 * 1.001 or wide["scale"][-1] < 10e9 * 0.999:
            raise ValueError(f"the wide sweep of code {code} does not span 0.1 to 10 GHz")
        wide = twoport.network(wide["scale"], *(wide[name] for name in names), z0=PORT_OHMS)
        band = twoport.network(band["scale"], *(band[name] for name in names), z0=PORT_OHMS)
        k = np.min(twoport.rollett_k(wide))
        m = np.min(twoport.mu(wide))
        s11 = twoport.worst_return_loss_db(band, 2.40e9, 2.48e9)
        show(f"k_min_code{code}", k)
        show(f"mu_min_code{code}", m)
        show(f"s11_max_db_code{code}", s11)
        worst_k, worst_mu = min(worst_k, k), min(worst_mu, m)
        if code == GUARANTEED_CODE:
            show("s11_max_db", s11)
    show("k_min", worst_k)
    show("mu_min", worst_mu)


def settling(folder):
    data = wrdata.read(folder / "settle.txt", ["v(vdd)", "v(en)"] + SUPPLIES)
    time, supply, enable = data["scale"], data["v(vdd)"], data["v(en)"]
    currents = {name: data[name] for name in SUPPLIES}
    total = sum(currents.values())

    # The supply ends at exactly 1.08 V at the slow corners, so the start of
    # settling is taken from the ramp's end and not from a crossing.
    final_supply = supply[-1]
    ramp_end = time[np.flatnonzero(supply >= final_supply * (1 - 1e-9))[0]]
    start = ramp_end * 1.08 / final_supply
    disable = settle.crossing(time, enable, final_supply / 2, rising=False, after=ramp_end)
    enable_edge = settle.crossing(time, enable, final_supply / 2, rising=True, after=disable)

    ramp_time, _ = settle.worst_settling_time(time, currents, start, disable - 20e-9)
    enable_time, _ = settle.worst_settling_time(time, currents, enable_edge, time[-1])
    show("settle_us", 1e6 * ramp_time)
    show("idd_ma", 1e3 * np.interp(start + 2e-6, time, total))
    show("en_settle_us", 1e6 * enable_time)
    show("en_idd_ma", 1e3 * np.interp(enable_edge + 2e-6, time, total))
    show("off_idd_ua", 1e6 * np.interp(enable_edge - 10e-9, time, total))


def common_mode_loop(folder):
    for name, value in cmloop.figures(folder / "cmloop.txt").items():
        show(name, value)


def headroom_figures(folder):
    conv(folder)
    rf, lo = (float(word) for word in (folder / "conv_setup.txt").read_text().split())
    for name, value in headroom.figures(folder / "headroom.txt", rf, lo).items():
        show(name, value)


BENCHES = {"conv": conv, "headroom": headroom_figures, "noise": noise_figure, "sparam": sparam, "settle": settling,
           "cmloop": common_mode_loop}


def main(arguments):
    if len(arguments) not in (1, 2) or arguments[0] not in BENCHES:
        print(f"usage: python3 -m measure {{{','.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = arguments[1] if len(arguments) == 2 else os.environ.get("SIGNOFF_DIR", "")
    if not folder or not Path(folder).is_dir():
        print(f"measure: no run folder {folder}", file=sys.stderr)
        return 2
    try:
        BENCHES[arguments[0]](Path(folder))
    except (OSError, ValueError) as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
