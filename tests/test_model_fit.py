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

def write_chain(path, a1=9.0, a3=-150.0, gain=1.7, mixer_a3=-0.5, ratio=1.3, feedthrough=2e-3):
    time = np.linspace(0, 500e-9, 100001)
    rf, lo = 2.44e9, 2.43e9
    emf = np.where(time >= 350e-9, model_fit.available_to_emf(model_bench.HIGH_DBM),
                   np.where(time >= 200e-9, model_fit.available_to_emf(model_bench.LOW_DBM), 0.0))
    source = emf * np.sin(2 * np.pi * rf * time)
    pin = ratio * source
    lna = a1 * pin + a3 * pin ** 3
    peak = ratio * emf * a1 + 0.75 * a3 * (ratio * emf) ** 3
    lo_p = 0.28 * np.sin(2 * np.pi * lo * time)
    mix = ((gain * peak + 0.75 * mixer_a3 * peak ** 3) * np.cos(2 * np.pi * (rf - lo) * time)
           + feedthrough * 2 * lo_p)
    columns = [source, pin, lna, 0.9 + mix / 2, 0.9 - mix / 2, lo_p, -lo_p]
    np.savetxt(path / "chain.txt", np.column_stack([v for column in columns for v in (time, column)]))
    (path / "chain_setup.txt").write_text(f"{rf} {lo}\n")


def test_chain_blocks_recover_known_parameters(tmp_path):
    write_chain(tmp_path)
    fit = model_bench.chain_blocks(tmp_path)
    assert fit["pin_ratio"] == pytest.approx(1.3, rel=1e-3)
    assert fit["lna_a1"] == pytest.approx(9.0, rel=1e-3)
    assert fit["lna_a3"] == pytest.approx(-150.0, rel=0.01)
    assert fit["mixer_gain"] == pytest.approx(1.7, rel=1e-3)
    assert fit["mixer_a3"] == pytest.approx(-0.5, rel=0.02)
    assert fit["mixer_feedthrough"] == pytest.approx(2e-3, rel=1e-3)
    assert fit["lo_amplitude"] == pytest.approx(0.28, rel=1e-3)


def test_chain_blocks_reject_a_missing_file(tmp_path):
    (tmp_path / "chain_setup.txt").write_text("2.44e9 2.43e9\n")
    with pytest.raises(ValueError):
        model_bench.chain_blocks(tmp_path)


def test_chain_blocks_reject_a_garbled_setup(tmp_path):
    write_chain(tmp_path)
    (tmp_path / "chain_setup.txt").write_text("2.44e9\n")
    with pytest.raises(ValueError):
        model_bench.chain_blocks(tmp_path)


# run decks

def test_deck_puts_the_netlist_before_the_circuits(tmp_path):
    template = tmp_path / "t.sp"
    template.write_text("a title\n.include $ROOT/circuits/frontend.sp\nr1 a 0 1\n.end\n")
    text = model_bench.deck(template, "/h/header.spice", "/h/cells.spice", {"level": 0.5})
    lines = text.splitlines()
    assert lines[0] == "a title"
    assert lines.index(".include /h/cells.spice") < lines.index(f".include {model_bench.ROOT}/circuits/frontend.sp")
    assert lines[-2:] == [".param level=0.5", ".end"]
    assert lines.count(".end") == 1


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
    assert fit["ifbuf_gain"] == pytest.approx(0.84, rel=2e-3)
    assert fit["ifbuf_a3"] == pytest.approx(-0.3, rel=0.02)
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
