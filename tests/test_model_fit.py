import numpy as np
import pytest

from measure import model_bench, model_fit, spectrum


def cubic_tone_amplitude(a1, a3, amplitude, frequency=2.44e9):
    """Fundamental of a1 x + a3 x^3 for a sampled tone, taken as the benches take it."""
    time = np.arange(0, 100e-9, 10e-12)
    x = amplitude * np.sin(2 * np.pi * frequency * time)
    return abs(spectrum.tone(time, a1 * x + a3 * x ** 3, frequency, 10e-9, 60e-9))


# levels

def test_available_power_matches_the_conv_source():
    assert model_fit.available_to_emf(-55) == pytest.approx(2 * np.sqrt(100 * 10 ** (-55 / 10 - 3)))
    assert model_fit.emf_to_available(model_fit.available_to_emf(-28.5)) == pytest.approx(-28.5)


# cubic from two levels

def test_known_cubic_gives_known_a3_and_p1db():
    a1, a3 = 9.5, -1800.0
    low, high = 1e-3, 25e-3
    fitted = model_fit.cubic_from_levels(low, cubic_tone_amplitude(a1, a3, low),
                                         high, cubic_tone_amplitude(a1, a3, high))
    assert fitted[0] == pytest.approx(a1, rel=1e-4)
    assert fitted[1] == pytest.approx(a3, rel=1e-3)
    amplitude = model_fit.compression_amplitude(*fitted)
    assert amplitude == pytest.approx(np.sqrt((1 - 10 ** -0.05) * a1 / (0.75 * 1800)), rel=1e-3)
    assert 20 * np.log10(cubic_tone_amplitude(a1, a3, amplitude) / amplitude / a1) == pytest.approx(-1, abs=0.01)


def held_tone_amplitude(a1, a3, amplitude, frequency=2.44e9):
    """Fundamental of the held cubic for a sampled tone."""
    time = np.arange(0, 100e-9, 2e-12)
    peak = np.sqrt(a1 / (-3 * a3))
    x = np.clip(amplitude * np.sin(2 * np.pi * frequency * time), -peak, peak)
    return abs(spectrum.tone(time, a1 * x + a3 * x ** 3, frequency, 10e-9, 60e-9))


def test_high_level_beyond_the_peak_fits_the_held_cubic():
    a1, a3 = 9.5, -1800.0
    low, high = 1e-3, 80e-3
    assert high > np.sqrt(a1 / (-3 * a3))
    fitted = model_fit.cubic_from_levels(low, held_tone_amplitude(a1, a3, low),
                                         high, held_tone_amplitude(a1, a3, high))
    assert fitted[0] == pytest.approx(a1, rel=1e-3)
    assert fitted[1] == pytest.approx(a3, rel=0.01)
    assert model_fit.held_fundamental(*fitted, high) == pytest.approx(held_tone_amplitude(a1, a3, high), rel=1e-3)


def test_held_fundamental_below_the_peak_is_the_cubic():
    assert model_fit.held_fundamental(9.5, -1800.0, 0.02) == pytest.approx(9.5 * 0.02 - 0.75 * 1800 * 0.02 ** 3)
    peak = np.sqrt(9.5 / 5400)
    assert model_fit.held_fundamental(9.5, -1800.0, 1.0) < model_fit.held_fundamental(9.5, -1800.0, 10.0)
    assert model_fit.held_fundamental(9.5, -1800.0, 100.0) == pytest.approx(4 / np.pi * 2 / 3 * 9.5 * peak, rel=0.01)


def test_expansion_is_not_compression():
    a1, a3 = model_fit.cubic_from_levels(1e-3, 10e-3, 10e-3, 101e-3)
    assert a3 > 0
    with pytest.raises(ValueError):
        model_fit.compression_amplitude(a1, a3)


def test_levels_in_the_wrong_order_fail():
    with pytest.raises(ValueError):
        model_fit.cubic_from_levels(25e-3, 0.2, 1e-3, 9.5e-3)


@pytest.mark.parametrize("levels", [(0, 1, 2, 3), (1e-3, np.nan, 2e-2, 0.1), (1e-3, -0.01, 2e-2, 0.1)])
def test_bad_levels_fail(levels):
    with pytest.raises(ValueError):
        model_fit.cubic_from_levels(*levels)


# compression point of a sweep

def test_compression_point_of_a_known_curve():
    levels = np.arange(-45.0, -19.0, 1.0)
    gains = 20 - 0.5 * np.maximum(levels + 32, 0)
    assert model_fit.compression_point(levels, gains) == pytest.approx(-30.0)


def test_compression_point_ignores_order():
    levels = np.arange(-45.0, -19.0, 1.0)
    gains = 20 - 0.3 * np.maximum(levels + 35, 0)
    order = np.random.default_rng(3).permutation(levels.size)
    assert model_fit.compression_point(levels[order], gains[order]) == pytest.approx(
        model_fit.compression_point(levels, gains))


def test_compression_point_absent_when_flat():
    assert model_fit.compression_point([-45, -30, -20], [20, 19.9, 19.5]) is None


@pytest.mark.parametrize("gains", [[20, np.nan, 18], [20, 19]])
def test_compression_point_rejects_bad_sweeps(gains):
    with pytest.raises(ValueError):
        model_fit.compression_point([-45, -30, -20], gains)


# knee of a ladder and the fit there

LADDER = np.array([-45.0, *np.arange(-36.0, -15.0, 2.0)])


def test_knee_lies_between_the_two_levels_that_straddle_it():
    gains = 20 - np.array([0, 0.1, 0.2, 0.4, 0.9, 1.5, 3, 5, 7, 9, 11, 13])
    level, index = model_fit.knee(LADDER, gains)
    assert index == 5
    assert LADDER[index] == -28
    assert level == pytest.approx(-30 + 2 * 0.1 / 0.6)


def test_knee_on_a_level_is_that_level():
    gains = 20 - np.array([0, 0.1, 0.2, 0.4, 0.9, 1.0, 3, 5, 7, 9, 11, 13])
    level, index = model_fit.knee(LADDER, gains)
    assert (level, index) == (pytest.approx(-28), 5)


def test_knee_after_an_expansion_is_the_first_fall():
    gains = 20 + np.array([0, 0.2, 0.5, 0.3, -0.2, -0.8, -1.4, -3, -5, -7, -9, -11])
    level, index = model_fit.knee(LADDER, gains)
    assert index == 6
    assert level == pytest.approx(-28 + 2 * 0.2 / 0.6)


def test_knee_absent_when_the_gain_holds():
    assert model_fit.knee(LADDER, 20 - 0.05 * np.arange(LADDER.size)) is None


@pytest.mark.parametrize("levels, gains", [
    ([-45, -30, -35], [20, 19.5, 18]),
    ([-45, -30, -30], [20, 19.5, 18]),
    ([-45, -30, -20], [20, np.nan, 18]),
    ([-45, -30, -20], [20, 19]),
    ([-45], [20]),
])
def test_knee_rejects_a_garbled_ladder(levels, gains):
    with pytest.raises(ValueError):
        model_fit.knee(levels, gains)


def test_amplitude_between_levels_is_interpolated_in_db():
    assert model_fit.at_level([-30, -28], [1.0, 100.0], -29, logarithmic=True) == pytest.approx(10.0)
    assert model_fit.at_level([-30, -28], [0.5, 0.3], -29.5) == pytest.approx(0.45)
    with pytest.raises(ValueError):
        model_fit.at_level([-30, -28], [1.0, 100.0], -27)
    with pytest.raises(ValueError):
        model_fit.at_level([-30, -28], [0.0, 100.0], -29, logarithmic=True)


def chain_ladder(a1=9.0, a3=-150.0, gain=1.7, mixer_a3=-5.7, follower=0.85, follower_a3=0.0, ratio=1.3,
                 levels=LADDER):
    pin = ratio * model_fit.available_to_emf(levels)
    lna = np.array([model_fit.held_fundamental(a1, a3, x) for x in pin])
    mix = np.array([model_fit.held_fundamental(gain, mixer_a3, x) for x in lna])
    output = np.array([model_fit.held_fundamental(follower, follower_a3, x) for x in mix])
    return pin, lna, mix, output


def test_nearest_cubic_recovers_a_held_cubic_past_its_peak():
    inputs = np.array([5e-3, 20e-3, 40e-3, 60e-3, 90e-3])
    outputs = [model_fit.held_fundamental(9.0, -400.0, x) for x in inputs]
    assert inputs[-1] > np.sqrt(9.0 / 1200.0)
    assert model_fit.cubic_through_levels(inputs, outputs) == pytest.approx((9.0, -400.0), rel=1e-6)
    assert model_fit.cubic_through_levels(inputs[[0, -1]], [outputs[0], outputs[-1]]) == pytest.approx(
        model_fit.cubic_from_levels(inputs[0], outputs[0], inputs[-1], outputs[-1]))


def test_nearest_cubic_misses_an_expanding_block_less_than_two_levels_do():
    # a block that expands by 0.6 dB and then compresses, as the mixer does
    inputs = 10e-3 * 10 ** (np.array([0, 9, 12, 15, 17, 19.5]) / 20)
    gains_db = np.array([0, 0.15, 0.4, 0.6, 0.5, -1.0])
    outputs = 2.0 * inputs * 10 ** (gains_db / 20)

    def worst_miss(cubic):
        return max(abs(20 * np.log10(model_fit.held_fundamental(*cubic, x) / y)) for x, y in zip(inputs, outputs))

    nearest = model_fit.cubic_through_levels(inputs, outputs)
    two = model_fit.cubic_from_levels(inputs[0], outputs[0], inputs[-1], outputs[-1])
    assert worst_miss(nearest) < 0.6 * worst_miss(two)
    assert nearest[0] > two[0]


def test_nearest_cubic_rejects_garbled_levels():
    inputs, outputs = [1e-3, 2e-3, 4e-3], [9e-3, 18e-3, 35e-3]
    for bad in (np.nan, 0.0, -1e-3):
        with pytest.raises(ValueError):
            model_fit.cubic_through_levels([1e-3, bad, 4e-3], outputs)
        with pytest.raises(ValueError):
            model_fit.cubic_through_levels(inputs, [9e-3, bad, 35e-3])
    with pytest.raises(ValueError):
        model_fit.cubic_through_levels([1e-3, 4e-3, 2e-3], outputs)
    with pytest.raises(ValueError):
        model_fit.cubic_through_levels(inputs, outputs[:2])
    with pytest.raises(ValueError):
        model_fit.cubic_through_levels(inputs[:1], outputs[:1])


def cascade_gain_db(lna, mixer, amplitude):
    return 20 * np.log10(model_fit.held_fundamental(*mixer, model_fit.held_fundamental(*lna, amplitude)) / amplitude)


def test_fit_at_the_knee_recovers_known_cubics_and_their_p1db():
    fit = model_fit.fit_at_knee(LADDER, *chain_ladder())
    assert fit["fit_dbm"] == fit["knee_dbm"]
    assert -34 < fit["knee_dbm"] < -30
    assert fit["lna"][0] == pytest.approx(9.0, rel=1e-3)
    assert fit["lna"][1] == pytest.approx(-150.0, rel=0.05)
    assert fit["mixer"][0] == pytest.approx(1.7, rel=1e-3)
    assert fit["mixer"][1] == pytest.approx(-5.7, rel=0.05)
    assert fit["ifbuf"] == pytest.approx((0.85, 0.0), abs=1e-6)
    # the fitted cascade falls 1 dB within 0.3 dB of the true one
    fine = np.arange(-45, -16, 0.05)
    ratio = 1.3 * model_fit.available_to_emf(fine)
    true = [cascade_gain_db((9.0, -150.0), (1.7, -5.7), x) for x in ratio]
    fitted = [cascade_gain_db(fit["lna"], fit["mixer"], x) for x in ratio]
    assert model_fit.compression_point(fine, fitted) == pytest.approx(model_fit.compression_point(fine, true), abs=0.3)


def test_fit_at_the_knee_moves_with_the_knee():
    soft = model_fit.fit_at_knee(LADDER, *chain_ladder(mixer_a3=-1.0))
    hard = model_fit.fit_at_knee(LADDER, *chain_ladder(mixer_a3=-20.0))
    assert hard["knee_dbm"] < soft["knee_dbm"] - 5
    assert soft["mixer"][1] == pytest.approx(-1.0, rel=0.05)
    assert hard["mixer"][1] == pytest.approx(-20.0, rel=0.05)


def test_fit_at_the_knee_puts_the_compression_in_the_block_that_compresses():
    fit = model_fit.fit_at_knee(LADDER, *chain_ladder(mixer_a3=-0.05, follower_a3=-0.4))
    assert -34 < fit["knee_dbm"] < -26
    assert fit["ifbuf"][0] == pytest.approx(0.85, rel=1e-3)
    assert fit["ifbuf"][1] == pytest.approx(-0.4, rel=0.05)
    assert fit["mixer"][1] == pytest.approx(-0.05, rel=0.05)


def test_fit_at_the_top_when_the_chain_never_compresses():
    fit = model_fit.fit_at_knee(LADDER, *chain_ladder(a3=-1.0, mixer_a3=-0.01))
    assert fit["knee_dbm"] is None
    assert fit["fit_dbm"] == LADDER[-1]
    assert fit["mixer"][1] == pytest.approx(-0.01, rel=0.05)


def test_fit_at_the_knee_rejects_garbled_amplitudes():
    pin, lna, mix, output = chain_ladder()
    for column in (pin, lna, mix, output):
        for bad in (np.nan, 0.0, -1e-3):
            garbled = [c.copy() for c in (pin, lna, mix, output)]
            garbled[[id(c) for c in (pin, lna, mix, output)].index(id(column))][4] = bad
            with pytest.raises(ValueError):
                model_fit.fit_at_knee(LADDER, *garbled)
    with pytest.raises(ValueError):
        model_fit.fit_at_knee(LADDER, pin[:-1], lna, mix, output)


# settling

RF, LO = 2.44e9, 2.43e9


def stepped_common_mode(steps, shifts, tau, tail=0.0, tail_tau=80e-9, stop=800e-9):
    """A common mode with lo and 20 MHz ripple that steps by each shift and
    settles with tau, a share `tail` of each step with tail_tau."""
    time = np.arange(0, stop, 5e-12)
    value = 0.9 + 2e-3 * np.sin(2 * np.pi * 2 * LO * time) + 1e-3 * np.cos(2 * np.pi * 20e6 * time)
    for step, shift in zip(steps, shifts):
        after = time >= step
        elapsed = time[after] - step
        value[after] += shift * (1 - (1 - tail) * np.exp(-elapsed / tau) - tail * np.exp(-elapsed / tail_tau))
    return time, value


def test_settling_of_a_known_step():
    steps, leads = [200e-9, 350e-9, 475e-9], [50e-9, 25e-9, 25e-9]
    time, value = stepped_common_mode(steps, [-0.05, -0.09, 0.03], 3e-9)
    found = model_fit.common_mode_settling(time, value, steps, leads, 100e-9, (1 / RF, 1 / LO))
    assert [step["shift"] for step in found] == pytest.approx([-0.05, -0.09, 0.03], rel=0.02)
    for step in found:
        # the two smoothing periods add about 0.8 ns
        assert 3e-9 <= step["time_constant"] < 4.5e-9
        assert abs(step["drift"]) < 1e-4


def test_settling_sees_a_slow_tail_in_the_drift():
    steps, leads = [200e-9, 350e-9], [50e-9, 25e-9]
    time, value = stepped_common_mode(steps, [-0.05, -0.1], 2e-9, tail=0.05)
    found = model_fit.common_mode_settling(time, value, steps, leads, 100e-9, (1 / RF, 1 / LO))
    # the 80 ns tails of both steps, 2.5 and 5 mV, across the window from 375 to 475 ns
    expected = (0.0025 * (np.exp(-175 / 80) - np.exp(-275 / 80))
                + 0.005 * (np.exp(-25 / 80) - np.exp(-125 / 80)))
    assert found[1]["drift"] == pytest.approx(-expected, rel=0.05)
    assert found[1]["time_constant"] < 5e-9


def test_settling_of_a_slow_step_fills_its_lead():
    steps, leads = [200e-9, 350e-9], [50e-9, 25e-9]
    time, value = stepped_common_mode(steps, [-0.05, -0.1], 30e-9)
    found = model_fit.common_mode_settling(time, value, steps, leads, 100e-9, (1 / RF, 1 / LO))
    assert found[0]["time_constant"] == pytest.approx(30e-9, rel=0.1)
    assert found[1]["time_constant"] == pytest.approx(25e-9, rel=0.01)


def test_settling_needs_the_window_inside_the_run():
    time, value = stepped_common_mode([200e-9], [-0.05], 3e-9, stop=300e-9)
    with pytest.raises(ValueError):
        model_fit.common_mode_settling(time, value, [200e-9], [25e-9], 100e-9, (1 / RF, 1 / LO))
    with pytest.raises(ValueError):
        model_fit.common_mode_settling(time, value, [200e-9], [], 100e-9, (1 / RF, 1 / LO))


def test_window_drift_of_a_ramp():
    time = np.arange(0, 300e-9, 5e-12)
    value = 0.5 + 1e4 * time + 3e-3 * np.sin(2 * np.pi * LO * time)
    assert model_fit.window_drift(time, value, (150e-9, 250e-9), (1 / RF, 1 / LO)) == pytest.approx(1e-3, rel=1e-3)
    with pytest.raises(ValueError):
        model_fit.window_drift(time, value, (150e-9, 350e-9), (1 / RF, 1 / LO))


# first-order pole

def test_single_pole_of_a_known_response():
    frequency = np.logspace(6, 10, 161)
    response = 0.8 / (1 + 1j * frequency / 500e6)
    gain, pole = model_fit.single_pole(frequency, response, 10e6)
    assert gain == pytest.approx(0.8, rel=1e-3)
    assert pole == pytest.approx(500e6, rel=0.01)


def test_single_pole_needs_a_fall():
    frequency = np.logspace(6, 8, 41)
    with pytest.raises(ValueError):
        model_fit.single_pole(frequency, np.ones(41), 10e6)
    with pytest.raises(ValueError):
        model_fit.single_pole(frequency, 1 / (1 + 1j * frequency / 20e6), 1e9)


# bias wake

def wake_waveforms(supply_start=1.05e-6, supply_tau=100e-9, enable_start=6.12e-6, enable_tau=80e-9):
    time = np.arange(0, 8e-6, 1e-9)
    supply = np.clip(time / 1e-6, 0, 1) * 1.2
    enable = np.where((time > 5e-6) & (time < 6e-6), 0.0, supply)
    current = 1e-3 * np.clip(1 - np.exp(-(time - supply_start) / supply_tau), 0, None)
    current[time >= 5e-6] = 0.0
    rise = time >= enable_start
    current[rise] = 1e-3 * (1 - np.exp(-(time[rise] - enable_start) / enable_tau))
    return time, supply, enable, current


def test_bias_wake_recovers_both_events():
    wake = model_fit.bias_wake(*wake_waveforms())
    assert wake["threshold"] == pytest.approx(1.08)
    assert wake["supply_delay"] == pytest.approx(150e-9, rel=0.02)
    assert wake["supply_tau"] == pytest.approx(100e-9, rel=0.02)
    assert wake["enable_delay"] == pytest.approx(120e-9, rel=0.02)
    assert wake["enable_tau"] == pytest.approx(80e-9, rel=0.02)


def test_bias_wake_early_start_lowers_the_threshold():
    wake = model_fit.bias_wake(*wake_waveforms(supply_start=0.8e-6))
    assert wake["supply_delay"] == 0
    assert wake["threshold"] == pytest.approx(0.96, rel=0.01)


def test_bias_wake_needs_en_to_act():
    time, supply, enable, current = wake_waveforms()
    current[(time >= 5e-6) & (time < 6.12e-6)] = 1e-3
    with pytest.raises(ValueError):
        model_fit.bias_wake(time, supply, enable, current)


# chain run

SHORT_LADDER = (-36.0, -32.0, -28.0, -24.0, -20.0, -16.0)


@pytest.fixture
def short_ladder(monkeypatch):
    monkeypatch.setattr(model_bench, "LADDER_DBM", SHORT_LADDER)


def write_chain(path, a1=9.0, a3=-150.0, gain=1.7, mixer_a3=-5.7, follower=0.85, ratio=1.3, feedthrough=2e-3,
                tau=2e-9, level_shift=0.0):
    """Both chain runs of a known cascade, each in its folder under path."""
    runs = {}
    for name, ladder in model_bench.ladders().items():
        runs[name] = path / name
        runs[name].mkdir()
        write_chain_run(runs[name], ladder, a1, a3, gain, mixer_a3, follower, ratio, feedthrough, tau, level_shift)
    return runs


def write_chain_run(path, ladder, a1, a3, gain, mixer_a3, follower, ratio, feedthrough, tau, level_shift):
    levels, steps, leads = ladder
    stop = steps[-1] + leads[-1] + model_bench.WINDOW
    time = np.arange(0, stop + 1e-12, 10e-12)
    rf, lo = 2.44e9, 2.43e9
    emf = np.zeros_like(time)
    source = np.zeros_like(time)
    mix = np.zeros_like(time)
    common_mode = np.full_like(time, 0.9)
    for level, step in zip(levels, steps):
        after = time >= step
        amplitude = model_fit.available_to_emf(level + level_shift)
        emf[after] = amplitude
        lna = model_fit.held_fundamental(a1, a3, ratio * amplitude)
        mix[after] = model_fit.held_fundamental(gain, mixer_a3, lna)
        target = 0.9 - 0.3 * mix[after][0]
        common_mode[after] = target + (common_mode[after][0] - target) * np.exp(-(time[after] - step) / tau)
    source = emf * np.sin(2 * np.pi * rf * time)
    pin = ratio * source
    lna = a1 * pin + a3 * pin ** 3
    lo_p = 0.28 * np.sin(2 * np.pi * lo * time)
    mix = mix * np.cos(2 * np.pi * (rf - lo) * time) + feedthrough * 2 * lo_p
    output = follower * mix
    columns = [source, pin, lna, common_mode + mix / 2, common_mode - mix / 2, lo_p, -lo_p,
               common_mode - 0.4 + output / 2, common_mode - 0.4 - output / 2]
    np.savetxt(path / "chain.txt", np.column_stack([v for column in columns for v in (time, column)]), fmt="%.10g")
    (path / "chain_setup.txt").write_text(f"{rf} {lo}\n")


def test_chain_blocks_fit_known_parameters_at_the_knee(tmp_path, short_ladder):
    fit = model_bench.chain_blocks(write_chain(tmp_path))
    assert fit["pin_ratio"] == pytest.approx(1.3, rel=1e-3)
    assert fit["lna_a1"] == pytest.approx(9.0, rel=1e-3)
    assert fit["lna_a3"] == pytest.approx(-150.0, rel=0.1)
    # The knee's amplitudes are interpolated between two levels, and the
    # nearest cubic shares the mixer's small interpolation error among all.
    assert fit["mixer_gain"] == pytest.approx(1.7, rel=5e-3)
    assert fit["mixer_a3"] == pytest.approx(-5.7, rel=0.1)
    assert fit["ifbuf_gain"] == pytest.approx(0.85, rel=1e-3)
    assert abs(fit["ifbuf_a3"]) < 1e-3
    assert fit["ifbuf_knee_gain_db"] == pytest.approx(20 * np.log10(0.85), abs=1e-3)
    assert fit["mixer_feedthrough"] == pytest.approx(2e-3, rel=1e-3)
    assert fit["lo_amplitude"] == pytest.approx(0.28, rel=1e-3)
    # the knee of the known cascade, between -32 and -28 dBm
    levels = np.array([-45.0, *SHORT_LADDER])
    gains = 20 * np.log10(fit["ladder"]["output"] / fit["ladder"]["pin"])
    small_signal = 1.3 * model_fit.available_to_emf(-45.0)
    known = model_fit.held_fundamental(1.7, -5.7, model_fit.held_fundamental(9.0, -150.0, small_signal))
    assert gains[0] == pytest.approx(20 * np.log10(0.85 * known / small_signal), abs=0.005)
    assert -32 < fit["knee_dbm"] < -28
    assert fit["knee_dbm"] == pytest.approx(model_fit.knee(levels, gains)[0])
    assert fit["if_high"] == pytest.approx(model_fit.at_level(levels, fit["ladder"]["mix"], fit["knee_dbm"],
                                                              logarithmic=True))
    assert fit["common_mode_low"] > fit["common_mode_high"]
    for steps in fit["settling"].values():
        assert max(step["time_constant"] for step in steps) < 4e-9


def test_chain_blocks_reject_a_level_that_did_not_take(tmp_path, short_ladder):
    runs = write_chain(tmp_path, level_shift=0.5)
    with pytest.raises(ValueError):
        model_bench.chain_blocks(runs)


def test_chain_blocks_reject_a_missing_file(tmp_path, short_ladder):
    runs = write_chain(tmp_path)
    (runs["chain_middle"] / "chain.txt").unlink()
    with pytest.raises(ValueError):
        model_bench.chain_blocks(runs)


def test_chain_blocks_reject_a_garbled_setup(tmp_path, short_ladder):
    runs = write_chain(tmp_path)
    (runs["chain_lower"] / "chain_setup.txt").write_text("2.44e9\n")
    with pytest.raises(ValueError):
        model_bench.chain_blocks(runs)


def test_chain_sources_add_up_to_each_level():
    for name, (levels, steps, leads) in model_bench.ladders().items():
        fields = model_bench.chain_fields(name)
        lines = fields["LADDER"].splitlines()
        assert len(lines) == len(levels)
        amplitudes = [float(line.split("sin(0 ")[1].split()[0]) for line in lines]
        assert np.cumsum(amplitudes) == pytest.approx(model_fit.available_to_emf(levels), rel=1e-8)
        delays = [float(line.split()[-1].rstrip("n)")) * 1e-9 for line in lines]
        assert delays == pytest.approx(steps)
        assert all(abs(step * 2.44e9 - round(step * 2.44e9)) < 1e-6 for step in steps)
        assert fields["STOP"] == f"{1e9 * (steps[-1] + leads[-1] + model_bench.WINDOW):.9g}n"
        # one node from rf_source through every source to ground
        nodes = [line.split()[1:3] for line in lines]
        assert nodes[0][0] == "rf_source" and nodes[-1][1] == "0"
        assert all(nodes[i][1] == nodes[i + 1][0] for i in range(len(nodes) - 1))


def test_ladder_windows_follow_their_steps():
    runs = model_bench.ladders()
    assert list(runs) == ["chain_lower", "chain_middle", "chain_upper"]
    assert runs["chain_lower"][0][0] == model_bench.SMALL_SIGNAL_DBM
    levels = [level for run in runs.values() for level in run[0]]
    assert levels == [model_bench.SMALL_SIGNAL_DBM, *model_bench.LADDER_DBM]
    for levels, steps, leads in runs.values():
        assert np.all(np.diff(levels) > 0)
        assert all(steps[i] + leads[i] + model_bench.WINDOW <= steps[i + 1] + 1e-15 for i in range(len(steps) - 1))
        assert model_bench.LO_ALONE_START + model_bench.LO_ALONE_PERIODS / 2.43e9 <= steps[0]
    # the strong levels are the slowest to simulate, so the later runs are shorter
    stops = {name: steps[-1] + leads[-1] for name, (_, steps, leads) in runs.items()}
    assert stops["chain_upper"] <= stops["chain_middle"] <= stops["chain_lower"]


def test_ladder_refuses_an_empty_run(monkeypatch):
    monkeypatch.setattr(model_bench, "CHAIN_RUNS", {"chain_lower": -np.inf, "chain_middle": -27.0,
                                                    "chain_upper": -10.0})
    with pytest.raises(ValueError):
        model_bench.ladders()


def settling_steps(*time_constants):
    return [{"shift": -0.05, "time_constant": value, "drift": -1e-4 * i} for i, value in enumerate(time_constants)]


def test_settling_figures_take_the_worst_in_either_order():
    leads = [50e-9, 25e-9, 25e-9]
    first = {"mix": settling_steps(2e-9, 3e-9, 1e-9), "if": settling_steps(1e-9, 1e-9, 4e-9)}
    second = {"if": settling_steps(1e-9, 1e-9, 4e-9), "mix": settling_steps(3e-9, 2e-9, 1e-9)}
    assert model_bench.settling_figures(first, leads) == pytest.approx((4e-9, 6.25, 2e-4))
    assert model_bench.settling_figures(second, leads) == pytest.approx((4e-9, 6.25, 2e-4))


def test_settling_figures_count_each_lead_in_its_own_time_constants():
    # the slowest step is not the one with the least lead
    assert model_bench.settling_figures({"mix": settling_steps(9e-9, 6e-9)}, [50e-9, 25e-9])[:2] == \
        pytest.approx((9e-9, 25 / 6))
    assert model_bench.settling_figures({"mix": settling_steps(6e-9, 9e-9)}, [25e-9, 50e-9])[:2] == \
        pytest.approx((9e-9, 25 / 6))
    # a step that settles at once counts as one 10 ps step
    assert model_bench.settling_figures({"mix": settling_steps(0.0)}, [50e-9])[1] == pytest.approx(5000)
    with pytest.raises(ValueError):
        model_bench.settling_figures({"mix": settling_steps(2e-9)}, [50e-9, 25e-9])
    with pytest.raises(ValueError):
        model_bench.settling_figures({}, [50e-9])


# -28 dBm comparison run

def write_conv(path, level_dbm, gain_db=19.0, ratio=1.74):
    time = np.arange(0, 250e-9 + 1e-12, 10e-12)
    rf, lo = 2.44e9, 2.43e9
    pin = ratio * model_fit.available_to_emf(level_dbm)
    rf_in = pin * np.sin(2 * np.pi * rf * time)
    output = pin * 10 ** (gain_db / 20) * np.cos(2 * np.pi * (rf - lo) * time)
    lo_p = 0.28 * np.sin(2 * np.pi * lo * time)
    supply = np.full_like(time, 1.2)
    current = np.full_like(time, 1e-3)
    columns = [rf_in, 0.5 * rf_in, 0.3 + output / 2, 0.3 - output / 2, lo_p, -lo_p, supply,
               current, current, current, current]
    np.savetxt(path / "conv.txt", np.column_stack([v for column in columns for v in (time, column)]), fmt="%.10g")
    (path / "conv_setup.txt").write_text(f"{rf} {lo}\n")


def test_large_signal_run_reads_the_transistors_gain(tmp_path):
    write_conv(tmp_path, -28.0)
    gain, drift = model_bench.large_signal_run(tmp_path, 1.74 * model_fit.available_to_emf(-28.0))
    assert gain == pytest.approx(19.0, abs=1e-3)
    assert abs(drift) < 1e-5


def test_large_signal_run_refuses_another_level(tmp_path):
    write_conv(tmp_path, -55.0)
    with pytest.raises(ValueError):
        model_bench.large_signal_run(tmp_path, 1.74 * model_fit.available_to_emf(-28.0))


# run decks

def test_deck_puts_the_netlist_before_the_circuits(tmp_path):
    template = tmp_path / "t.sp"
    template.write_text("a title\n.include $ROOT/circuits/frontend.sp\nr1 a 0 1\n$LADDER\n.end\n")
    text = model_bench.deck(template, "/h/header.spice", "/h/cells.spice", {"level": 0.5}, {"LADDER": "v1 a 0 1"})
    lines = text.splitlines()
    assert lines[0] == "a title"
    assert lines.index(".include /h/cells.spice") < lines.index(f".include {model_bench.ROOT}/circuits/frontend.sp")
    assert "v1 a 0 1" in lines and "$LADDER" not in text
    assert lines[-2:] == [".param level=0.5", ".end"]
    assert lines.count(".end") == 1


def test_deck_refuses_a_field_it_lacks(tmp_path):
    template = tmp_path / "t.sp"
    template.write_text("a title\nr1 a 0 1\n.end\n")
    with pytest.raises(ValueError):
        model_bench.deck(template, "/h/header.spice", "/h/cells.spice", fields={"LADDER": "v1 a 0 1"})


def test_chain_deck_takes_the_ladder_and_the_stop_time(tmp_path):
    for name in model_bench.ladders():
        text = model_bench.deck(model_bench.DECKS["chain"], "/h/header.spice", "/h/cells.spice",
                                fields=model_bench.chain_fields(name))
        assert "$LADDER" not in text and "$STOP" not in text
        assert f"tran 5p {model_bench.chain_fields(name)['STOP']} 0 10p" in text
        assert "set num_threads=1" in text


def test_engaging_levels_get_the_longer_lead():
    runs = model_bench.ladders()
    levels, steps, leads = runs["chain_lower"]
    assert leads[0] == model_bench.SMALL_SIGNAL_LEAD
    for level, lead in zip(levels[1:], leads[1:]):
        assert lead == (model_bench.ENGAGING_LEAD if level <= model_bench.ENGAGING_DBM else model_bench.LEAD)
    for name in ("chain_middle", "chain_upper"):
        levels, steps, leads = runs[name]
        assert leads == [model_bench.LATER_FIRST_LEAD] + [model_bench.LEAD] * (len(levels) - 1)
        assert steps[0] == model_bench.LATER_START
    for levels, steps, leads in runs.values():
        for earlier, later, lead in zip(steps, steps[1:], leads):
            assert later - earlier == pytest.approx(lead + model_bench.WINDOW)
        # every step falls on a whole rf period, so that the tone keeps its phase
        for step in steps:
            assert abs(step * 2.44e9 - round(step * 2.44e9)) < 1e-6



# follower run

def write_ifbuf(path, gain=0.84, cubic=-0.3, pole=800e6, mixer_pole=500e6):
    frequency = np.logspace(6, np.log10(20e9), 173)
    mix = 1 / (1 + 1j * frequency / mixer_pole)
    output = mix * gain / (1 + 1j * frequency / pole)
    np.savetxt(path / "ifbuf.txt", np.column_stack([frequency, mix.real, mix.imag, frequency, output.real,
                                                    output.imag]))
    time = np.linspace(0, 400e-9, 8001)
    amplitude = np.where(time >= 200e-9, 0.5, 0.02)
    mix = amplitude * np.sin(2 * np.pi * 10e6 * time)
    loss = 1 / np.hypot(1, 10e6 / pole)
    output = loss * (gain * mix + cubic * mix ** 3)
    columns = [0.9 + mix / 2, 0.9 - mix / 2, 0.5 + output / 2, 0.5 - output / 2]
    np.savetxt(path / "ifbuf_levels.txt", np.column_stack([v for column in columns for v in (time, column)]))
    (path / "ifbuf_op.txt").write_text("0.52 0.53 -9e-4\n")


def test_ifbuf_blocks_recover_known_parameters(tmp_path):
    write_ifbuf(tmp_path)
    fit = model_bench.ifbuf_blocks(tmp_path)
    loss = 20 * np.log10(np.hypot(1, 10e6 / 800e6))
    assert fit["ifbuf_alone_gain_db"] == pytest.approx(20 * np.log10(0.84 - 0.75 * 0.3 * 0.02 ** 2) - loss, abs=1e-3)
    assert fit["ifbuf_alone_knee_gain_db"] == pytest.approx(20 * np.log10(0.84 - 0.75 * 0.3 * 0.5 ** 2) - loss,
                                                            abs=1e-3)
    assert fit["ifbuf_pole_hz"] == pytest.approx(800e6, rel=0.02)
    assert fit["mixer_pole_hz"] == pytest.approx(500e6, rel=0.02)
    assert fit["ifbuf_common_mode"] == pytest.approx(0.525)


def test_ifbuf_blocks_reject_a_short_operating_point(tmp_path):
    write_ifbuf(tmp_path)
    (tmp_path / "ifbuf_op.txt").write_text("0.52\n")
    with pytest.raises(ValueError):
        model_bench.ifbuf_blocks(tmp_path)


# lna noise

def test_lna_noise_refers_the_density_to_the_pin(tmp_path):
    (tmp_path / "lna_noise_setup.txt").write_text("2.44e9\n")
    np.savetxt(tmp_path / "lna_noise.txt", [[2.43e9, 5e-10, 2.43e9, 5e-9], [2.44e9, 6e-10, 2.44e9, 5e-9],
                                            [2.45e9, 7e-10, 2.45e9, 5e-9]])
    fit = model_bench.lna_noise(tmp_path, 1.5)
    assert fit["lna_noise_density"] == pytest.approx(9e-10)
    assert fit["lna_nf_db"] == pytest.approx(10 * np.log10(1 + 36e-20 / (4 * 1.380649e-23 * 290 * 50)))


def test_lna_noise_needs_the_rf_point(tmp_path):
    (tmp_path / "lna_noise_setup.txt").write_text("2.5e9\n")
    np.savetxt(tmp_path / "lna_noise.txt", [[2.43e9, 5e-10, 2.43e9, 5e-9], [2.44e9, 6e-10, 2.44e9, 5e-9]])
    with pytest.raises(ValueError):
        model_bench.lna_noise(tmp_path, 1.5)
