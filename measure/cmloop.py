import numpy as np

from measure import wrdata

NAMES = ["v(vdd)", "v(en)", "v(mix_p)", "v(mix_n)", "i(vmix)", "v(xcore.xcmhold.bleed_gate)"]

# steps of benches/cmloop.sp
QUIET = (1.9e-6, 2.0e-6)
ENGAGED_STEPS = (2.2e-6, 2.4e-6)
STEP_SPAN = 100e-9
FULL = (2.35e-6, 2.4e-6)
OFF = (3.8e-6, 4.0e-6)


def step_response(time, value, step, span, tail=0.2):
    """Peak deviation from the settled value after a step, the overshoot past
    the settled value as a fraction of that peak, and the time from the step
    until the deviation stays under 1/e of its peak."""
    inside = (time >= step) & (time <= step + span)
    if np.count_nonzero(inside) < 10:
        raise ValueError(f"too few points after the step at {step:g} s")
    t, v = time[inside], value[inside]
    final = np.mean(v[t >= step + (1 - tail) * span])
    deviation = v - final
    k = int(np.argmax(np.abs(deviation)))
    peak = deviation[k]
    if peak == 0:
        raise ValueError(f"no response to the step at {step:g} s")
    overshoot = max(0.0, float(np.max(-np.sign(peak) * deviation[k:]))) / abs(peak)
    above = np.flatnonzero(np.abs(deviation) > abs(peak) / np.e)
    return peak, overshoot, t[above[-1]] - step


def window_mean(time, value, window):
    inside = (time >= window[0]) & (time <= window[1])
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"the run does not cover {window[0]:g} to {window[1]:g} s")
    return float(np.mean(value[inside]))


def figures(path):
    data = wrdata.read(path, NAMES)
    time = data["scale"]
    common_mode = (data["v(mix_p)"] + data["v(mix_n)"]) / 2
    if window_mean(time, data["v(en)"], OFF) > 0.1 * window_mean(time, data["v(vdd)"], OFF):
        raise ValueError("en is not low in the off window")

    responses = [step_response(time, common_mode, step, STEP_SPAN) for step in ENGAGED_STEPS]
    quiet = window_mean(time, common_mode, QUIET)
    full = window_mean(time, common_mode, FULL)
    drive = data["v(vdd)"] - data["v(xcore.xcmhold.bleed_gate)"]
    return {"quiet_common_mode_v": quiet,
            "hold_drop_mv": 1e3 * (quiet - full),
            "overshoot_pct": 100 * max(overshoot for _, overshoot, _ in responses),
            "time_constant_ns": 1e9 * max(constant for _, _, constant in responses),
            "bleed_drive_v": window_mean(time, drive, FULL),
            "off_bleed_drive_v": window_mean(time, drive, OFF),
            "off_mix_ua": 1e6 * window_mean(time, data["i(vmix)"], OFF)}
