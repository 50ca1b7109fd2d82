import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import __main__ as post
from measure import cmloop, headroom, noise, settle, spectrum, spread, twoport, wrdata

CASES = Path(__file__).parent / "cases"


def write_columns(path, scale, columns, complex_values=False):
    table = []
    for column in columns:
        table.append(scale)
        if complex_values:
            table += [np.real(column), np.imag(column)]
        else:
            table.append(column)
    np.savetxt(path, np.column_stack(table))


# wrdata files

def test_read_rejects_missing_file(tmp_path):
    with pytest.raises(ValueError):
        wrdata.read(tmp_path / "absent.txt", ["v(a)"])


def test_read_rejects_text(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("1 2\nthree four\n")
    with pytest.raises(ValueError):
        wrdata.read(path, ["v(a)"])


def test_read_rejects_nan_and_wrong_width(tmp_path):
    path = tmp_path / "nan.txt"
    path.write_text("0 1\n1 nan\n")
    with pytest.raises(ValueError):
        wrdata.read(path, ["v(a)"])
    path.write_text("0 1 0 2\n1 1 1 2\n")
    with pytest.raises(ValueError):
        wrdata.read(path, ["v(a)"])


def test_read_complex_columns(tmp_path):
    path = tmp_path / "s.txt"
    scale = np.array([1e9, 2e9])
    write_columns(path, scale, [np.array([0.1 + 0.2j, 0.3 - 0.4j])], complex_values=True)
    data = wrdata.read(path, ["s11"], complex_values=True)
    assert data["s11"][1] == pytest.approx(0.3 - 0.4j)


# tones

def uneven_time(stop, count, seed=1):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, count)
    time = np.concatenate([[0], np.cumsum(steps)])
    return time * stop / time[-1]


def test_tone_amplitude_and_phase():
    time = uneven_time(250e-9, 60000)
    value = 0.37 * np.cos(2 * np.pi * 2.44e9 * time + 0.5) + 0.2 * np.cos(2 * np.pi * 2.43e9 * time)
    amplitude = spectrum.tone(time, value, 2.44e9, 150e-9, 250e-9)
    assert abs(amplitude) == pytest.approx(0.37, rel=1e-3)
    shifted = amplitude * np.exp(-2j * np.pi * 2.44e9 * 150e-9)
    assert np.angle(shifted) == pytest.approx(0.5, abs=1e-2)


def test_tone_ignores_what_would_alias_at_a_coarse_grid():
    time = uneven_time(250e-9, 60000)
    value = 0.01 * np.cos(2 * np.pi * 10e6 * time) + 0.3 * np.cos(2 * np.pi * 650e6 * time)
    assert abs(spectrum.tone(time, value, 10e6, 150e-9, 250e-9)) == pytest.approx(0.01, rel=1e-3)


def test_tone_needs_whole_periods_inside_the_run():
    time = np.linspace(0, 250e-9, 5001)
    with pytest.raises(ValueError):
        spectrum.tone(time, np.sin(time), 15e6, 150e-9, 250e-9)
    with pytest.raises(ValueError):
        spectrum.tone(time, np.sin(time), 10e6, 200e-9, 300e-9)


def write_conv_run(folder, board_rf=None, if_common_mode=0.6, if_offset=0.0, lo_at_rf_in=0.0):
    time = uneven_time(250e-9, 60000)
    rf = 1e-3 * np.cos(2 * np.pi * 2.44e9 * time) + lo_at_rf_in * np.cos(2 * np.pi * 2.43e9 * time + 0.7)
    if board_rf is None:
        board_rf = 2e-3 * np.cos(2 * np.pi * 2.44e9 * time)
    intermediate = 5e-3 * np.cos(2 * np.pi * 10e6 * time) + if_offset / 2
    lo = 0.3 * np.sin(2 * np.pi * 2.43e9 * time)
    supply = np.full_like(time, 1.2)
    currents = [np.full_like(time, amps) for amps in (2.5e-3, 2e-3, 0.6e-3, 0.3e-3)]
    write_columns(folder / "conv.txt", time,
                  [rf, board_rf, if_common_mode + intermediate, if_common_mode - intermediate, lo, -lo, supply]
                  + currents)
    (folder / "conv_setup.txt").write_text("2.44E+09 2.43E+09\n")
    return time


def test_conv_figures(tmp_path, capsys):
    write_conv_run(tmp_path)
    assert post.main(["conv", str(tmp_path)]) == 0
    figures = printed(capsys)
    assert figures["gain_db"] == pytest.approx(20.0, abs=0.02)
    assert figures["power_mw"] == pytest.approx(6.48, rel=1e-3)
    assert figures["if_amplitude_mv"] == pytest.approx(10.0, rel=2e-3)


def test_lo_leakage_of_a_known_tone(tmp_path, capsys):
    # 10 mV peak across 50 ohm is 1 uW, beside a stronger rf tone one bin away
    time = uneven_time(250e-9, 60000)
    board_rf = 10e-3 * np.cos(2 * np.pi * 2.43e9 * time + 1.1) + 30e-3 * np.cos(2 * np.pi * 2.44e9 * time)
    write_conv_run(tmp_path, board_rf=board_rf, lo_at_rf_in=4e-3)
    assert post.main(["conv", str(tmp_path)]) == 0
    figures = printed(capsys)
    assert figures["lo_leakage_dbm"] == pytest.approx(-30.0, abs=0.02)
    assert figures["lo_at_rf_in_mv"] == pytest.approx(4.0, rel=1e-3)


def test_no_lo_at_the_source_reads_far_below(tmp_path, capsys):
    write_conv_run(tmp_path)
    assert post.main(["conv", str(tmp_path)]) == 0
    figures = printed(capsys)
    assert figures["lo_leakage_dbm"] < -120
    assert figures["lo_at_rf_in_mv"] < 1e-4


def test_if_common_mode_ignores_the_differential_signal(tmp_path, capsys):
    write_conv_run(tmp_path, if_common_mode=0.62)
    assert post.main(["conv", str(tmp_path)]) == 0
    quiet = printed(capsys)["if_common_mode_v"]
    write_conv_run(tmp_path, if_common_mode=0.62, if_offset=0.1)
    assert post.main(["conv", str(tmp_path)]) == 0
    offset = printed(capsys)["if_common_mode_v"]
    assert quiet == pytest.approx(0.62, abs=1e-5)
    assert offset == pytest.approx(0.62, abs=1e-5)


def test_if_common_mode_is_taken_over_the_gain_window(tmp_path, capsys):
    time = write_conv_run(tmp_path)
    # a common mode that steps at 150 ns is read at its later level
    data = np.loadtxt(tmp_path / "conv.txt")
    step = np.where(time < 150e-9, 0.3, 0.0)
    data[:, 5] += step
    data[:, 7] += step
    np.savetxt(tmp_path / "conv.txt", data)
    assert post.main(["conv", str(tmp_path)]) == 0
    assert printed(capsys)["if_common_mode_v"] == pytest.approx(0.6, abs=1e-3)


def test_conv_refuses_lo_above_rf(tmp_path):
    time = np.linspace(0, 250e-9, 20001)
    write_columns(tmp_path / "conv.txt", time, [np.zeros_like(time)] * 11)
    (tmp_path / "conv_setup.txt").write_text("2.42E+09 2.43E+09\n")
    assert post.main(["conv", str(tmp_path)]) == 1


def test_conv_without_board_rf_fails(tmp_path, capsys):
    write_conv_run(tmp_path)
    data = np.loadtxt(tmp_path / "conv.txt")
    np.savetxt(tmp_path / "conv.txt", np.delete(data, [2, 3], axis=1))
    assert post.main(["conv", str(tmp_path)]) == 1
    assert "expected 22 columns" in capsys.readouterr().err


def test_conv_with_a_garbled_board_rf_fails(tmp_path, capsys):
    write_conv_run(tmp_path)
    lines = (tmp_path / "conv.txt").read_text().splitlines()
    words = lines[100].split()
    words[3] = "nan"
    lines[100] = " ".join(words)
    (tmp_path / "conv.txt").write_text("\n".join(lines) + "\n")
    assert post.main(["conv", str(tmp_path)]) == 1
    assert "not finite" in capsys.readouterr().err


def test_conv_without_its_setup_fails(tmp_path):
    write_conv_run(tmp_path)
    (tmp_path / "conv_setup.txt").write_text("2.44E+09\n")
    assert post.main(["conv", str(tmp_path)]) == 1
    (tmp_path / "conv_setup.txt").unlink()
    assert post.main(["conv", str(tmp_path)]) == 1


# noise figure

def test_noise_figure_of_a_3_db_circuit():
    density = np.sqrt(4 * noise.BOLTZMANN * 290 * 50)
    assert noise.noise_figure_db(density) == pytest.approx(10 * np.log10(2), abs=1e-6)
    assert noise.noise_figure_db(density, source_ohms=100) == pytest.approx(10 * np.log10(1.5), abs=1e-6)


def test_noise_figure_rejects_bad_noise():
    with pytest.raises(ValueError):
        noise.noise_figure_db(-1e-9)
    with pytest.raises(ValueError):
        noise.noise_figure_db(np.nan)


def test_cascade_estimate_scales_the_mixer_share():
    lna_db, held_db = 10 * np.log10(1.5), 10 * np.log10(1.6)
    expected = 10 * np.log10(1.5 + 0.1 * np.pi ** 2 / 4)
    assert noise.cascade_estimate_db(lna_db, held_db) == pytest.approx(expected, abs=1e-9)
    with pytest.raises(ValueError):
        noise.cascade_estimate_db(held_db, lna_db)


def write_noise_run(folder, frequency, lna_gain, held_gain):
    """Three points of each pass. The lna's input noise is that of a 3 dB
    circuit at the middle point and twice that elsewhere."""
    points = np.array([2.43e9, 2.44e9, 2.45e9])
    density = np.sqrt(4 * noise.BOLTZMANN * 290 * 50)
    lna = np.where(np.isclose(points, frequency), density, 2 * density)
    write_columns(folder / "noise.txt", points, [lna, lna * lna_gain])
    write_columns(folder / "noise_held.txt", points, [1.2 * lna, 1.2 * lna * held_gain])
    (folder / "noise_setup.txt").write_text(f"{frequency:.6e}\n")
    (folder / "noise_supply.txt").write_text("2.3e-3 1.7e-3 6e-4 1.3e-4\n")


def printed(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


@pytest.mark.parametrize("frequency", [2.44e9, 2.45e9])
def test_noise_figure_is_taken_at_the_rf_given(tmp_path, capsys, frequency):
    write_noise_run(tmp_path, frequency, lna_gain=7.0, held_gain=4.0)
    assert post.main(["noise", str(tmp_path)]) == 0
    figures = printed(capsys)
    assert figures["nf_frequency_ghz"] == pytest.approx(frequency / 1e9)
    assert figures["lna_nf_db"] == pytest.approx(10 * np.log10(2), abs=1e-4)
    assert figures["lna_gain_db"] == pytest.approx(20 * np.log10(7.0), abs=1e-4)
    assert figures["held_gain_db"] == pytest.approx(20 * np.log10(4.0), abs=1e-4)


def test_a_hold_that_did_not_take_is_refused(tmp_path, capsys):
    write_noise_run(tmp_path, 2.44e9, lna_gain=7.0, held_gain=7.0 * 1e-3)
    assert post.main(["noise", str(tmp_path)]) == 1
    with pytest.raises(ValueError, match="hold did not take"):
        noise.check_hold(16.9, 16.9 - 21.0)
    noise.check_hold(16.9, 16.9 - 19.0)
    noise.check_hold(16.9, 20.0)


def test_noise_run_without_its_frequency_fails(tmp_path):
    write_noise_run(tmp_path, 2.44e9, lna_gain=7.0, held_gain=4.0)
    (tmp_path / "noise_setup.txt").unlink()
    assert post.main(["noise", str(tmp_path)]) == 1
    (tmp_path / "noise_setup.txt").write_text("2.47e9\n")
    assert post.main(["noise", str(tmp_path)]) == 1


def test_hot_attenuator_is_referred_to_290_kelvin(tmp_path, capsys):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    shutil.copy(CASES / "attenuator.sp", tmp_path)
    (tmp_path / "noise_supply.txt").write_text("1e-3 0 0 0\n")
    subprocess.run(["ngspice", "-b", "attenuator.sp"], cwd=tmp_path, check=True,
                   capture_output=True)
    shutil.copy(tmp_path / "noise.txt", tmp_path / "noise_held.txt")
    (tmp_path / "noise_setup.txt").write_text("2.44e9\n")
    assert post.main(["noise", str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    figure = float(figures["lna_nf_db"])
    loss = 10 ** 0.6
    expected = 10 * np.log10(1 + (loss - 1) * 358.15 / 290)
    assert figure == pytest.approx(expected, abs=0.03)


# two-ports

def two_port(s11, s12, s21, s22, frequency=(1e9, 2e9, 3e9)):
    count = len(frequency)
    return twoport.network(np.array(frequency), *(np.full(count, value, dtype=complex)
                                                  for value in (s11, s12, s21, s22)))


def test_matched_attenuator_is_stable():
    attenuator = two_port(0, 0.5, 0.5, 0)
    assert twoport.rollett_k(attenuator) == pytest.approx(2.125)
    assert twoport.mu(attenuator) == pytest.approx(4.0)


def test_negative_resistance_two_port_is_unstable():
    amplifier = two_port(1.2, 0.1, 3.0, 0.3)
    assert np.all(twoport.rollett_k(amplifier) < 1)
    assert np.all(twoport.mu(amplifier) < 1)


def test_s_parameters_keep_their_ports():
    amplifier = two_port(0.1, 0.02, 4.0, 0.3)
    assert amplifier.s[0, 1, 0] == pytest.approx(4.0)
    assert amplifier.s[0, 0, 1] == pytest.approx(0.02)


@pytest.mark.parametrize("edge", [0, -1])
def test_reflection_at_either_band_edge(edge):
    frequency = np.linspace(2.40e9, 2.48e9, 17)
    s11 = np.full(17, 0.1 + 0j)
    s11[edge] = 0.5j
    band = twoport.network(frequency, s11, np.zeros(17), np.zeros(17), np.zeros(17))
    assert twoport.worst_return_loss_db(band, 2.40e9, 2.48e9) == pytest.approx(-6.0206, abs=1e-3)


def test_band_needs_nine_points_and_both_edges():
    short = two_port(0.1, 0, 0, 0, frequency=np.linspace(2.40e9, 2.48e9, 8))
    with pytest.raises(ValueError):
        twoport.worst_return_loss_db(short, 2.40e9, 2.48e9)
    low = two_port(0.1, 0, 0, 0, frequency=np.linspace(2.40e9, 2.46e9, 17))
    with pytest.raises(ValueError):
        twoport.worst_return_loss_db(low, 2.40e9, 2.48e9)


# settling

def exponential(time, start, tau, final=1e-3):
    return np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))


def test_settling_of_one_pole():
    time = np.linspace(0, 5e-6, 50001)
    current = exponential(time, 1e-6, 0.2e-6)
    assert settle.settling_time(time, current, 1e-6, 5e-6) == pytest.approx(0.2e-6 * np.log(100), rel=1e-3)


@pytest.mark.parametrize("order", [("fast", "slow"), ("slow", "fast")])
def test_worst_settling_in_both_orders(order):
    time = np.linspace(0, 5e-6, 50001)
    taus = {"fast": 0.1e-6, "slow": 0.3e-6}
    currents = {name: exponential(time, 1e-6, taus[name]) for name in order}
    worst, slowest = settle.worst_settling_time(time, currents, 1e-6, 5e-6)
    assert slowest == "slow"
    assert worst == pytest.approx(0.3e-6 * np.log(100), rel=1e-3)


def test_crossing_tells_rising_from_falling():
    time = np.linspace(0, 10e-6, 10001)
    pulse = np.where((time > 2e-6) & (time < 6e-6), 1.0, 0.0)
    assert settle.crossing(time, pulse, 0.5, rising=True) == pytest.approx(2e-6, abs=2e-9)
    assert settle.crossing(time, pulse, 0.5, rising=False) == pytest.approx(6e-6, abs=2e-9)


def test_settle_figures(tmp_path, capsys):
    time = np.linspace(0, 9e-6, 90001)
    supply = np.clip(time / 1e-6, 0, 1) * 1.08
    enable = np.where((time > 5e-6) & (time < 6e-6), 0.0, supply)
    slow = exponential(time, 1e-6, 0.25e-6, 2.5e-3)
    slow = np.where(time < 5e-6, slow, exponential(time, 6e-6, 0.25e-6, 2.5e-3))
    fast = np.where(time < 5e-6, exponential(time, 1e-6, 0.05e-6, 2e-3),
                    exponential(time, 6e-6, 0.05e-6, 2e-3))
    flat = np.where((time > 5e-6) & (time < 6e-6), 0.0, 0.5e-3)
    write_columns(tmp_path / "settle.txt", time, [supply, enable, fast, slow, flat, flat])
    assert post.main(["settle", str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["settle_us"]) == pytest.approx(0.25 * np.log(100), rel=2e-3)
    assert float(figures["en_settle_us"]) == pytest.approx(0.25 * np.log(100), rel=2e-3)
    assert float(figures["idd_ma"]) == pytest.approx(5.5, rel=1e-3)


# command line

def test_missing_folder_and_files_fail(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["settle"]) == 2
    assert post.main(["sparam", str(tmp_path)]) == 1
    assert post.main(["nonsense", str(tmp_path)]) == 2


# mismatch spread

def test_sigma_of_a_known_sample():
    assert spread.sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(1.2909944, rel=1e-6)
    assert spread.sigma([-4.0, 3.0, -2.0, 1.0]) == pytest.approx(spread.sigma([1.0, -2.0, 3.0, -4.0]))


def test_sigma_refuses_one_value_or_nan():
    with pytest.raises(ValueError):
        spread.sigma([2.0])
    with pytest.raises(ValueError):
        spread.sigma([1.0, np.nan])


def test_a_dead_operating_point_is_refused(tmp_path):
    frequency = np.array([2.43e9, 2.44e9, 2.45e9])
    write_columns(tmp_path / "noise.txt", frequency, [np.full(3, 1e-9), np.full(3, 1e-8)])
    write_columns(tmp_path / "noise_held.txt", frequency, [np.full(3, 1.1e-9), np.full(3, 1e-8)])
    (tmp_path / "noise_setup.txt").write_text("2.44e9\n")
    (tmp_path / "noise_supply.txt").write_text("2e-9 1e-9 3e-5 1e-9\n")
    assert post.main(["noise", str(tmp_path)]) == 1
    (tmp_path / "noise_supply.txt").write_text("2.3e-3 1.7e-3 6e-4 1.3e-4\n")
    assert post.main(["noise", str(tmp_path)]) == 0


# s-parameter bench

def write_sparam_run(folder, least_k_code, match_by_code):
    wide = np.logspace(8, 10, 101)
    band = np.linspace(2.40e9, 2.48e9, 17)
    for code in post.CODES:
        reverse = 0.05 if code == least_k_code else 0.01
        for name, frequency, s11 in (("wide", wide, 0.1), ("band", band, match_by_code[code])):
            columns = [np.full(len(frequency), value, dtype=complex) for value in (s11, reverse, 4.0, 0.2)]
            write_columns(folder / f"sparam_{name}_{code}.txt", frequency, columns, complex_values=True)
        (folder / f"sparam_supply_{code}.txt").write_text("2.3e-3 1.7e-3 6e-4 1.3e-4\n")


@pytest.mark.parametrize("least_k_code", ["00", "11"])
def test_sparam_takes_the_least_k_over_codes(tmp_path, capsys, least_k_code):
    match = {"00": 0.3, "01": 0.2, "10": 0.1, "11": 0.4}
    write_sparam_run(tmp_path, least_k_code, match)
    assert post.main(["sparam", str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    reverse = {"00": 0.01, "01": 0.01, "10": 0.01, "11": 0.01, least_k_code: 0.05}
    expected = {code: (1 - 0.01 - 0.04 + abs(0.1 * 0.2 - reverse[code] * 4) ** 2) / (2 * reverse[code] * 4)
                for code in post.CODES}
    assert float(figures["k_min"]) == pytest.approx(expected[least_k_code], rel=1e-5)
    assert float(figures["k_min"]) == pytest.approx(min(expected.values()), rel=1e-5)
    assert float(figures["s11_max_db"]) == pytest.approx(-20.0, abs=1e-4)


def test_sparam_refuses_a_missing_code(tmp_path):
    write_sparam_run(tmp_path, "00", {"00": 0.3, "01": 0.2, "10": 0.1, "11": 0.4})
    (tmp_path / "sparam_wide_11.txt").unlink()
    assert post.main(["sparam", str(tmp_path)]) == 1


# common-mode hold

def test_step_response_of_a_first_order_recovery():
    time = np.linspace(0, 200e-9, 20001)
    value = 0.8 + np.where(time >= 50e-9, -0.1 * np.exp(-(time - 50e-9) / 5e-9), 0.0)
    peak, overshoot, constant = cmloop.step_response(time, value, 50e-9, 100e-9)
    assert peak == pytest.approx(-0.1, rel=1e-3)
    assert overshoot == pytest.approx(0.0, abs=1e-6)
    assert constant == pytest.approx(5e-9, rel=0.02)


def test_step_response_reads_the_overshoot_of_a_ringing_recovery():
    # the step response of a second-order loop at damping 0.3 passes its
    # final value by exp(-pi * 0.3 / sqrt(1 - 0.09)) of its first swing
    time = np.linspace(0, 400e-9, 40001)
    damping, omega = 0.3, 2 * np.pi / 40e-9
    t = np.clip(time - 50e-9, 0, None)
    ringing = omega * np.sqrt(1 - damping ** 2)
    swing = -0.1 * np.exp(-damping * omega * t) * (np.cos(ringing * t)
                                                    + damping / np.sqrt(1 - damping ** 2) * np.sin(ringing * t))
    value = 0.8 + np.where(time >= 50e-9, swing, 0.0)
    peak, overshoot, _ = cmloop.step_response(time, value, 50e-9, 300e-9)
    assert peak == pytest.approx(-0.1, rel=1e-3)
    assert overshoot == pytest.approx(np.exp(-np.pi * damping / np.sqrt(1 - damping ** 2)), rel=0.02)


@pytest.mark.parametrize("sign", [1, -1])
def test_step_response_keeps_the_sign_of_the_step(sign):
    time = np.linspace(0, 200e-9, 20001)
    value = 0.8 + sign * np.where(time >= 50e-9, 0.05 * np.exp(-(time - 50e-9) / 3e-9), 0.0)
    peak, overshoot, constant = cmloop.step_response(time, value, 50e-9, 100e-9)
    assert np.sign(peak) == sign
    assert overshoot < 1e-6
    assert constant == pytest.approx(3e-9, rel=0.02)


def test_step_response_refuses_a_step_outside_the_run():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(ValueError):
        cmloop.step_response(time, np.zeros_like(time), 150e-9, 50e-9)


def write_cmloop_run(folder, slow_second=False, enable_low=True):
    time = np.linspace(1.8e-6, 4.0e-6, 220001)
    supply = np.full_like(time, 1.2)
    enable = np.where(time < 2.6e-6, 1.2, 0.0) if enable_low else supply.copy()
    common_mode = np.full_like(time, 0.93)
    held = {2.0e-6: 0.85, 2.2e-6: 0.80, 2.4e-6: 0.85, 2.5e-6: 0.93}
    level = 0.93
    for step, target in held.items():
        tau = 12e-9 if (slow_second and step == 2.4e-6) else 4e-9
        after = time >= step
        common_mode[after] = target + (level - target) * np.exp(-(time[after] - step) / tau)
        level = target
    bleed_gate = np.where((time > 2.2e-6) & (time < 2.4e-6), 0.7, 1.0)
    current = np.where(time < 2.6e-6, 2e-3, 5e-6)
    write_columns(folder / "cmloop.txt", time,
                  [supply, enable, common_mode + 0.01, common_mode - 0.01, current, bleed_gate])


def test_cmloop_figures(tmp_path, capsys):
    write_cmloop_run(tmp_path)
    assert post.main(["cmloop", str(tmp_path)]) == 0
    figures = printed(capsys)
    assert figures["quiet_common_mode_v"] == pytest.approx(0.93, abs=1e-4)
    assert figures["hold_drop_mv"] == pytest.approx(130.0, abs=0.5)
    assert figures["time_constant_ns"] == pytest.approx(4.0, rel=0.03)
    assert figures["overshoot_pct"] == pytest.approx(0.0, abs=0.01)
    assert figures["bleed_drive_v"] == pytest.approx(0.5, abs=1e-3)
    assert figures["off_bleed_drive_v"] == pytest.approx(0.2, abs=1e-3)
    assert figures["off_mix_ua"] == pytest.approx(5.0, rel=1e-3)


def test_cmloop_takes_the_slower_of_the_two_steps(tmp_path, capsys):
    write_cmloop_run(tmp_path, slow_second=True)
    assert post.main(["cmloop", str(tmp_path)]) == 0
    assert printed(capsys)["time_constant_ns"] == pytest.approx(12.0, rel=0.03)


def test_cmloop_refuses_a_run_with_en_still_high(tmp_path):
    write_cmloop_run(tmp_path, enable_low=False)
    assert post.main(["cmloop", str(tmp_path)]) == 1


def test_cmloop_without_its_probe_fails(tmp_path):
    time = np.linspace(1.8e-6, 4.0e-6, 1001)
    write_columns(tmp_path / "cmloop.txt", time, [np.ones_like(time)] * 5)
    assert post.main(["cmloop", str(tmp_path)]) == 1


# headroom

def write_headroom_run(path, probes_alive=True):
    # The lo runs at 1 GHz and the if at 50 MHz, so that each instant is
    # sampled often. The mix nodes swing 0.2 V about 0.8 V, the gm drains sit
    # at 0.3 V and dip to 0.15 V at each lo zero crossing, and the on quad
    # device's drain-source voltage is smallest at the lo peak.
    time = np.linspace(0, 250e-9, 250001)
    lo = 0.28 * np.sin(2 * np.pi * 1e9 * time)
    intermediate = 0.2 * np.sin(2 * np.pi * 50e6 * time)
    mix_p, mix_n = 0.8 + intermediate, 0.8 - intermediate
    crossing_dip = 0.15 * np.exp(-(lo / 0.05) ** 2)
    drain = 0.3 - crossing_dip if probes_alive else np.zeros_like(time)
    lna = 0.1 * np.cos(2 * np.pi * 2.44e9 * time)
    write_columns(path, time, [mix_p, mix_n, lna, drain, drain, 0.7 + lo / 2, 0.7 - lo / 2])


def test_headroom_of_known_waveforms(tmp_path):
    write_headroom_run(tmp_path / "headroom.txt")
    figures = headroom.figures(tmp_path / "headroom.txt", 2.44e9, 2.43e9)
    assert figures["mix_common_mode_v"] == pytest.approx(0.8, abs=1e-3)
    assert figures["mix_least_v"] == pytest.approx(0.6, abs=1e-3)
    assert figures["mix_least_at_if_peak_v"] == pytest.approx(0.6, abs=2e-3)
    assert figures["gm_drain_least_at_lo_crossing_v"] == pytest.approx(0.15, abs=2e-3)
    assert figures["quad_on_vds_least_v"] == pytest.approx(0.6 - 0.3, abs=5e-3)
    assert figures["lna_out_mv"] == pytest.approx(100.0, rel=1e-3)


def test_headroom_refuses_probes_that_did_not_take(tmp_path):
    write_headroom_run(tmp_path / "headroom.txt", probes_alive=False)
    with pytest.raises(ValueError):
        headroom.figures(tmp_path / "headroom.txt", 2.44e9, 2.43e9)


def test_headroom_without_its_file_fails(tmp_path):
    with pytest.raises(ValueError):
        headroom.figures(tmp_path / "headroom.txt", 2.44e9, 2.43e9)
