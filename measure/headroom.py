import numpy as np

from measure import spectrum, wrdata

NAMES = ["v(mix_p)", "v(mix_n)", "v(lna_out)", "v(xcore.xgilbert.gm_drain_a)", "v(xcore.xgilbert.gm_drain_b)",
         "v(xcore.xgilbert.lo_gate_p)", "v(xcore.xgilbert.lo_gate_n)"]
WINDOW = (150e-9, 250e-9)


def instants(value, fraction):
    """Samples where value lies within the given fraction of its positive peak."""
    return value >= (1 - fraction) * np.max(value)


def figures(path, rf, lo, fraction=0.1):
    """Common mode and least voltages of the mixer under a tone: at the lo
    peak, where one quad device of each side carries the side's current; at
    the lo zero crossing, where the rf peak falls on a gm drain shared by two
    quad devices; and at the if peak, where one mix node is lowest."""
    data = wrdata.read(path, NAMES)
    time = data["scale"]
    inside = (time >= WINDOW[0]) & (time <= WINDOW[1])
    mix_p, mix_n = data["v(mix_p)"][inside], data["v(mix_n)"][inside]
    drain_a = data["v(xcore.xgilbert.gm_drain_a)"][inside]
    drain_b = data["v(xcore.xgilbert.gm_drain_b)"][inside]
    lo_drive = (data["v(xcore.xgilbert.lo_gate_p)"] - data["v(xcore.xgilbert.lo_gate_n)"])[inside]
    if min(np.mean(drain_a), np.mean(drain_b)) < 0.05 or np.ptp(lo_drive) < 0.1:
        raise ValueError("the gm drain or quad gate probes read nothing, so they did not reach the core")

    # on devices: a1 and b1 at the lo's positive peak, a2 and b2 at its negative one
    positive, negative = instants(lo_drive, fraction), instants(-lo_drive, fraction)
    on_quad = np.concatenate([(mix_p - drain_a)[positive], (mix_n - drain_b)[positive],
                              (mix_n - drain_a)[negative], (mix_p - drain_b)[negative]])
    crossing = np.abs(lo_drive) <= fraction * np.max(np.abs(lo_drive))
    difference = mix_p - mix_n
    if_peak = instants(np.abs(difference), fraction)
    low_node = np.where(difference > 0, mix_n, mix_p)
    lna_amplitude = abs(spectrum.tone(time, data["v(lna_out)"], rf, *WINDOW))
    return {"mix_common_mode_v": float(np.mean((mix_p + mix_n) / 2)),
            "mix_least_v": float(min(mix_p.min(), mix_n.min())),
            "mix_least_at_if_peak_v": float(low_node[if_peak].min()),
            "quad_on_vds_least_v": float(on_quad.min()),
            "gm_drain_least_at_lo_crossing_v": float(min(drain_a[crossing].min(), drain_b[crossing].min())),
            "gm_drain_least_v": float(min(drain_a.min(), drain_b.min())),
            "lna_out_mv": 1e3 * lna_amplitude}
