import numpy as np

from measure import spectrum, wrdata

SUPPLIES = ["i(vlna)", "i(vmix)", "i(vif)", "i(vbias)"]
WINDOW = (150e-9, 250e-9)
SOURCE_OHMS = 50.0


def figures(folder):
    """Conversion gain, power, lo feedthrough, if amplitude, if common mode and
    lo leakage of a conv run."""
    setup = (folder / "conv_setup.txt").read_text().split()
    if len(setup) != 2:
        raise ValueError("conv_setup.txt must hold the rf and lo frequencies")
    rf, lo = (float(word) for word in setup)
    names = ["v(rf_in)", "v(board_rf)", "v(if_p)", "v(if_n)", "v(lo_p)", "v(lo_n)", "v(vdd)"] + SUPPLIES
    data = wrdata.read(folder / "conv.txt", names)
    time = data["scale"]
    start, stop = WINDOW
    intermediate = rf - lo
    if intermediate <= 0:
        raise ValueError("the rf tone must lie above the lo")

    rf_in = spectrum.tone(time, data["v(rf_in)"], rf, start, stop)
    if_diff = data["v(if_p)"] - data["v(if_n)"]
    if_out = spectrum.tone(time, if_diff, intermediate, start, stop)
    lo_drive = spectrum.tone(time, data["v(lo_p)"] - data["v(lo_n)"], lo, start, stop)
    lo_out = spectrum.tone(time, if_diff, lo, start, stop)
    supply_power = sum(data["v(vdd)"] * data[name] for name in SUPPLIES)
    common_mode = spectrum.mean(time, (data["v(if_p)"] + data["v(if_n)"]) / 2, start, stop)

    # The rf source has nothing at the lo, so the lo across its 50 ohm is the
    # lo at board_rf alone.
    lo_at_source = spectrum.tone(time, data["v(board_rf)"], lo, start, stop)
    lo_at_rf_in = spectrum.tone(time, data["v(rf_in)"], lo, start, stop)
    leakage_watts = abs(lo_at_source) ** 2 / (2 * SOURCE_OHMS)

    return {"gain_db": 20 * np.log10(abs(if_out) / abs(rf_in)),
            "power_mw": 1e3 * spectrum.mean(time, supply_power, start, stop),
            "lo_feedthrough_db": 20 * np.log10(abs(lo_out) / abs(lo_drive)),
            "if_amplitude_mv": 1e3 * abs(if_out),
            "if_common_mode_v": common_mode,
            "lo_leakage_dbm": 10 * np.log10(leakage_watts / 1e-3),
            "lo_at_rf_in_mv": 1e3 * abs(lo_at_rf_in)}
