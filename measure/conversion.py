import numpy as np

from measure import spectrum, wrdata

SUPPLIES = ["i(vlna)", "i(vmix)", "i(vif)", "i(vbias)"]


def figures(folder):
    """Conversion gain, power, lo feedthrough and if amplitude of a conv run."""
    setup = (folder / "conv_setup.txt").read_text().split()
    if len(setup) != 2:
        raise ValueError("conv_setup.txt must hold the rf and lo frequencies")
    rf, lo = (float(word) for word in setup)
    names = ["v(rf_in)", "v(if_p)", "v(if_n)", "v(lo_p)", "v(lo_n)", "v(vdd)"] + SUPPLIES
    data = wrdata.read(folder / "conv.txt", names)
    time = data["scale"]
    start, stop = 150e-9, 250e-9
    intermediate = rf - lo
    if intermediate <= 0:
        raise ValueError("the rf tone must lie above the lo")

    rf_in = spectrum.tone(time, data["v(rf_in)"], rf, start, stop)
    if_diff = data["v(if_p)"] - data["v(if_n)"]
    if_out = spectrum.tone(time, if_diff, intermediate, start, stop)
    lo_drive = spectrum.tone(time, data["v(lo_p)"] - data["v(lo_n)"], lo, start, stop)
    lo_out = spectrum.tone(time, if_diff, lo, start, stop)
    supply_power = sum(data["v(vdd)"] * data[name] for name in SUPPLIES)

    return {"gain_db": 20 * np.log10(abs(if_out) / abs(rf_in)),
            "power_mw": 1e3 * spectrum.mean(time, supply_power, start, stop),
            "lo_feedthrough_db": 20 * np.log10(abs(lo_out) / abs(lo_drive)),
            "if_amplitude_mv": 1e3 * abs(if_out)}
