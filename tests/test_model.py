# Behavioural model tests

import copy
import dataclasses
import math

import numpy as np
import pytest

from vesh import model
from vesh.model import ModelError, fit_hold_transfer, fit_settling, held_samples, load_parameters, settling_error
from vesh.spectrum import analyse, power_bins

BOLTZMANN = 1.380649e-23
COMMON_MODE = 0.6
AMPLITUDE = 0.4
PEAK = AMPLITUDE / 2
RATE = 40e6
SHORT = (64, 29)
OMEGA = 2 * math.pi * SHORT[1] * RATE / SHORT[0]

TRACK_LEVELS = np.linspace(0.35, 0.85, 9)
HOLD_LEVELS = np.linspace(-0.42, 0.42, 9)
SWITCH_OHM = 30.0
SOURCE_OHM = 50.0
SAMPLE_F = 1.0e-12
BOTTOM_F = 80e-15
TOP_OHM = 100.0
TOP_F = 1.25e-12
TAU_TRACK = (SOURCE_OHM + SWITCH_OHM) * (SAMPLE_F + BOTTOM_F) + TOP_OHM * SAMPLE_F

# settled long before the read instant at 10 ns
FAST = (2e9, 0.1e-9, 0.05e-9)
FAST_TIMES = np.arange(151) * 10e-12


def closed_form_error(step, slew, tau, start, time):
    """Error at one instant, written out case by case."""
    size = abs(step)
    if time <= start:
        error = size
    elif size > slew * tau:
        knee_time = start + (size - slew * tau) / slew
        if time < knee_time:
            error = size - slew * (time - start)
        else:
            error = slew * tau * math.exp(-(time - knee_time) / tau)
    else:
        error = size * math.exp(-(time - start) / tau)
    return math.copysign(error, step) if step else 0.0


def hold_section(settled, settling=FAST, times=FAST_TIMES, start=0.0, read_s=10e-9, inputs=HOLD_LEVELS):
    settled = np.asarray(settled, dtype=float)
    read = [value - closed_form_error(value - start, *settling, read_s) for value in settled]
    step = [settled[-1] - closed_form_error(settled[-1] - start, *settling, time) for time in times]
    return {
        "input_v": list(inputs),
        "settled_v": list(settled),
        "read_v": read,
        "start_v": start,
        "step_time_s": list(times),
        "step_v": step,
    }


def ideal():
    """Constant switch and parasitic, unity hold, settled long before the read, no hold noise."""
    return {
        "corner": "tt",
        "temperature_k": 300.0,
        "clock": {"sample_rate_hz": RATE, "track_s": 11.9e-9, "read_s": 10e-9},
        "input": {"common_mode_v": COMMON_MODE, "source_ohm": SOURCE_OHM},
        "track": {
            "level_v": list(TRACK_LEVELS),
            "switch_ohm": [SWITCH_OHM] * len(TRACK_LEVELS),
            "bottom_f": [BOTTOM_F] * len(TRACK_LEVELS),
            "sample_f": SAMPLE_F,
            "top_ohm": TOP_OHM,
            "top_f": TOP_F,
        },
        "hold": hold_section(HOLD_LEVELS),
        "noise": {"hold_v": 0.0},
    }


def toml_value(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (list, tuple, np.ndarray)):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    return repr(float(value)) if isinstance(value, (float, np.floating)) else repr(value)


def write_parameters(folder, data, name="parameters.toml"):
    lines = [f"{key} = {toml_value(value)}" for key, value in data.items() if not isinstance(value, dict)]
    for section, table in data.items():
        if isinstance(table, dict):
            lines += ["", f"[{section}]"] + [f"{key} = {toml_value(value)}" for key, value in table.items()]
    path = folder / name
    path.write_text("\n".join(lines) + "\n")
    return path


def load(folder, data, name="parameters.toml"):
    return load_parameters(write_parameters(folder, data, name))


def record(parameters, noise=False, seed=1, **options):
    return held_samples(parameters, SHORT[0], SHORT[1], noise=noise, seed=seed, **options)


def third_dbc(samples):
    return model.harmonic_dbc(samples, SHORT[1], 3)


def signed_third(samples):
    """Coefficient of sin(3 theta) in the record, theta the input phase at each sample."""
    theta = 2 * math.pi * SHORT[1] * np.arange(SHORT[0]) / SHORT[0]
    basis = np.column_stack([np.ones_like(theta), np.sin(theta), np.cos(theta), np.sin(3 * theta), np.cos(3 * theta)])
    return np.linalg.lstsq(basis, samples, rcond=None)[0][3]


def amplitude(samples, tone_bin):
    return math.sqrt(2 * power_bins(samples)[tone_bin])


def with_switch(data, switch):
    data["track"]["switch_ohm"] = list(switch)
    return data


def with_cubic(data, cubic, gain=1.0, offset=0.0):
    data["hold"] = hold_section(offset + gain * HOLD_LEVELS + cubic * HOLD_LEVELS**3)
    return data


# ideal case

def test_ideal_record_is_clean(tmp_path):
    samples = record(load(tmp_path, ideal()))
    result = analyse(samples, expected_bin=SHORT[1])
    expected = AMPLITUDE / math.sqrt(1 + (OMEGA * TAU_TRACK) ** 2)
    print(f"ideal: SFDR {result.sfdr_db:.1f} dB, amplitude {amplitude(samples, SHORT[1]):.9f} V against {expected:.9f} V")
    assert result.sfdr_db > 200
    assert amplitude(samples, SHORT[1]) == pytest.approx(expected, rel=1e-6)
    assert abs(np.mean(samples)) < 1e-12


def test_ideal_fits(tmp_path):
    parameters = load(tmp_path, ideal())
    transfer = fit_hold_transfer(parameters)
    settling = fit_settling(parameters)
    print(f"ideal: g {transfer.gain}, offset {transfer.offset_v:.3g} V, settling fit {settling}")
    assert transfer.gain[0] == pytest.approx(1.0, abs=1e-12)
    assert np.all(np.abs(transfer.gain[1:]) < 1e-10)
    assert abs(transfer.offset_v) < 1e-14
    assert settling.worst_v < 1e-15


# hold transfer

def test_hold_cubic_third_harmonic(tmp_path):
    levels = {}
    for cubic in (-0.02, -0.04, 0.02):
        samples = record(load(tmp_path, with_cubic(ideal(), cubic)))
        levels[cubic] = (third_dbc(samples), signed_third(samples))

    # y = x + c x^3 with x = A sin gives c A^3 / 4 at 3f over A + 3 c A^3 / 4 at f
    tracked = AMPLITUDE / math.sqrt(1 + (OMEGA * TAU_TRACK) ** 2)
    for cubic, (level, sign) in levels.items():
        expected = 20 * math.log10(abs(cubic) * tracked**2 / (4 + 3 * cubic * tracked**2))
        print(f"cubic {cubic:+.2f}/V^2: HD3 {level:.3f} dBc against {expected:.3f} dBc, sin(3 theta) term {sign:+.3e} V")
        assert level == pytest.approx(expected, abs=0.1)
        assert np.sign(sign) == -np.sign(cubic)
    assert levels[-0.04][0] - levels[-0.02][0] == pytest.approx(6.02, abs=0.1)


def test_hold_offset_and_gain_signs(tmp_path):
    for offset in (1e-3, -1e-3):
        parameters = load(tmp_path, with_cubic(ideal(), -0.01, gain=0.998, offset=offset))
        transfer = fit_hold_transfer(parameters)
        samples = record(parameters)
        print(f"offset {1e3 * offset:+.1f} mV: fitted {1e3 * transfer.offset_v:+.4f} mV, g0 {transfer.gain[0]:.6f}, record mean {1e3 * np.mean(samples):+.4f} mV")
        assert transfer.offset_v == pytest.approx(offset, rel=1e-6)
        assert transfer.gain[0] == pytest.approx(0.998, rel=1e-6)
        assert np.mean(samples) == pytest.approx(offset, rel=1e-3)


def test_hold_output_that_does_not_converge(tmp_path):
    # x - 3 x^3 folds back above 0.33 V, so no output lies on it there
    parameters = load(tmp_path, with_cubic(ideal(), -3.0))
    with pytest.raises(ModelError, match="does not converge"):
        record(parameters)


# tracking

def test_switch_square_law_third_harmonic(tmp_path):
    # To first order in tau, v = v_in - tau(v_in) dv_in/dt. With tau = tau0 + tau2 a^2 sin^2 and
    # dv_in/dt = a omega cos, the error holds tau2 a^3 omega sin^2 cos = tau2 a^3 omega (cos - cos 3)/4.
    # The n side has the same tau and the opposite slope, so the difference has 2 tau2 a^3 omega / 4
    # at 3f over 2a at f, that is tau2 a^2 omega / 4.
    levels = {}
    for square in (250.0, 500.0):
        switch = SWITCH_OHM + square * (TRACK_LEVELS - COMMON_MODE) ** 2
        parameters = load(tmp_path, with_switch(ideal(), switch))
        level = third_dbc(record(parameters))
        fine = third_dbc(record(parameters, steps_per_tau=80))
        expected = 20 * math.log10(square * (SAMPLE_F + BOTTOM_F) * PEAK**2 * OMEGA / 4)
        print(f"R2 {square:.0f} ohm/V^2: HD3 {level:.4f} dBc, at 4x finer step {fine:.4f} dBc, first order {expected:.4f} dBc")
        assert level == pytest.approx(expected, abs=0.1)
        assert fine == pytest.approx(level, abs=0.001)
        levels[square] = level
    assert levels[500.0] - levels[250.0] == pytest.approx(6.02, abs=0.1)


def test_switch_linear_term_cancels(tmp_path):
    # A linear term flips sign between the sides with the input, so its first-order error is even
    # and cancels. Only the second-order term tau (tau dv_in/dt)' remains, whose tau1^2 part is
    # tau1^2 a^3 omega^2 sin cos 2 on both sides alike, giving tau1^2 a^2 omega^2 / 2 at 3f.
    linear = 100.0
    switch = SWITCH_OHM + linear * (TRACK_LEVELS - COMMON_MODE)
    samples = record(load(tmp_path, with_switch(ideal(), switch)))
    second = model.harmonic_dbc(samples, SHORT[1], 2)
    third = third_dbc(samples)
    expected = 20 * math.log10((linear * (SAMPLE_F + BOTTOM_F) * PEAK * OMEGA) ** 2 / 2)
    print(f"R1 {linear:.0f} ohm/V: HD2 {second:.1f} dBc, HD3 {third:.3f} dBc, second order {expected:.3f} dBc")
    assert second < -200
    assert third == pytest.approx(expected, abs=0.2)
    assert third < -100


def test_swing_outside_track_levels(tmp_path):
    data = ideal()
    data["track"]["level_v"] = list(np.linspace(0.45, 0.85, 9))
    with pytest.raises(ModelError, match="level_v"):
        record(load(tmp_path, data))


# settling

@pytest.mark.parametrize("step, slew, tau, start, time, expected", [
    (0.1, 0.5e9, 0.8e-9, 0.3e-9, 10e-9, 0.1 * math.exp(-9.7 / 0.8)),
    (-0.1, 0.5e9, 0.8e-9, 0.3e-9, 10e-9, -0.1 * math.exp(-9.7 / 0.8)),
    (0.42, 0.2e9, 0.8e-9, 0.3e-9, 10e-9, 0.16 * math.exp(-(10 - 1.6) / 0.8)),
    (-0.42, 0.2e9, 0.8e-9, 0.3e-9, 10e-9, -0.16 * math.exp(-(10 - 1.6) / 0.8)),
    (0.42, 0.2e9, 0.8e-9, 0.3e-9, 1.0e-9, 0.42 - 0.2 * 0.7),
    (0.42, 0.2e9, 0.8e-9, 0.3e-9, 0.2e-9, 0.42),
])
def test_settling_closed_form(step, slew, tau, start, time, expected):
    error = float(settling_error(step, slew, tau, start, time))
    print(f"step {step:+.2f} V at {1e9 * time:.1f} ns: error {error:.6e} V against {expected:.6e} V")
    assert error == pytest.approx(expected, rel=1e-12)


def settling_case(tmp_path, truth, waveform):
    levels = np.round(np.linspace(-0.42, 0.42, 13), 12)
    data = ideal()
    data["hold"] = hold_section(levels, settling=waveform, times=np.arange(401) * 25e-12, inputs=levels)
    exact = hold_section(levels, settling=truth, inputs=levels)
    data["hold"]["read_v"] = exact["read_v"]
    return load(tmp_path, data)


def test_settling_fit_recovers_known_values(tmp_path):
    truth = (0.2e9, 0.8e-9, 0.3e-9)
    settling = fit_settling(settling_case(tmp_path, truth, truth))
    found = (settling.slew_v_per_s, settling.tau_s, settling.start_s)
    print(f"fit SR {1e-9 * found[0]:.5f} V/ns, tau {1e9 * found[1]:.5f} ns, t0 {1e9 * found[2]:.5f} ns, worst {1e6 * settling.worst_v:.2e} uV")
    for value, known in zip(found, truth):
        assert value == pytest.approx(known, rel=0.01)
    assert settling.worst_v < 1e-9


def test_slow_residue_carries_the_rest_of_the_read_error(tmp_path):
    # main pole from the waveform, plus a doublet residue of 20 uV/V and -300 uV/V^3 at the read
    truth = (0.2e9, 0.8e-9, 0.3e-9)
    parameters = settling_case(tmp_path, truth, truth)
    settled = parameters.hold.settled_v
    data = ideal()
    data["hold"] = hold_section(settled, settling=truth, times=np.arange(401) * 25e-12, inputs=settled)
    data["hold"]["read_v"] = list(np.array(data["hold"]["read_v"]) - (20e-6 * settled - 300e-6 * settled**3))
    settling = fit_settling(load(tmp_path, data, "doublet.toml"))
    print(f"slow residue {settling.slow}, worst {1e6 * settling.worst_v:.2e} uV")
    assert settling.slow[1] == pytest.approx(20e-6, rel=1e-6)
    assert settling.slow[3] == pytest.approx(-300e-6, rel=1e-6)
    assert settling.worst_v < 1e-12
    for value, known in zip((settling.slew_v_per_s, settling.tau_s, settling.start_s), truth):
        assert value == pytest.approx(known, rel=0.01)


# A fast step settles long before the read instant, and a slow one is still about 4 % from
# its end there, which the model must read as well.
@pytest.mark.parametrize("tau_s, exact_v, least_error_v", [(0.8e-9, 1e-12, 1e-7), (3e-9, 1e-9, 1e-3)], ids=["fast", "slow"])
def test_settling_in_record(tmp_path, tau_s, exact_v, least_error_v):
    data = ideal()
    truth = (0.5e9, tau_s, 0.15e-9)
    data["hold"] = hold_section(HOLD_LEVELS, settling=truth, times=np.arange(401) * 25e-12)
    parameters = load(tmp_path, data)
    settled = record(load(tmp_path, ideal(), "settled.toml"))
    samples = record(parameters)
    expected = settled - np.array([closed_form_error(value, *truth, 10e-9) for value in settled])
    print(f"largest read error {1e6 * np.max(np.abs(settled - samples)):.3f} uV, model off by {np.max(np.abs(samples - expected)):.2e} V")
    assert np.max(np.abs(samples - expected)) < exact_v
    assert np.max(np.abs(settled - samples)) > least_error_v


def test_step_waveform_that_does_not_settle(tmp_path):
    data = ideal()
    data["hold"]["step_v"] = list(0.4 - 0.6 * np.abs(np.linspace(-0.5, 0.5, len(FAST_TIMES))))
    with pytest.raises(ModelError, match="does not come within 5 %"):
        fit_settling(load(tmp_path, data))


# noise

NOISE_RECORD = (16384, 7424)


def noise_rms(parameters):
    count, tone_bin = NOISE_RECORD
    quiet = held_samples(parameters, count, tone_bin, noise=False, seed=1)
    noisy = held_samples(parameters, count, tone_bin, noise=True, seed=1)
    return float(np.sqrt(np.mean((noisy - quiet) ** 2)))


def test_ktc_noise(tmp_path):
    expected = math.sqrt(2 * BOLTZMANN * 300.0 * TOP_F / SAMPLE_F**2)
    measured = noise_rms(load(tmp_path, ideal()))
    print(f"kT/C: {1e6 * measured:.2f} uV rms against {1e6 * expected:.2f} uV")
    assert model.ktc_rms(load(tmp_path, ideal())) == pytest.approx(expected, rel=1e-9)
    assert measured == pytest.approx(expected, rel=0.03)


def test_hold_noise(tmp_path):
    data = ideal()
    data["noise"]["hold_v"] = 300e-6
    expected = math.hypot(300e-6, math.sqrt(2 * BOLTZMANN * 300.0 * TOP_F / SAMPLE_F**2))
    measured = noise_rms(load(tmp_path, data))
    print(f"kT/C and hold: {1e6 * measured:.2f} uV rms against {1e6 * expected:.2f} uV")
    assert measured == pytest.approx(expected, rel=0.03)


def test_noise_off_ignores_the_seed(tmp_path):
    parameters = load(tmp_path, ideal())
    assert np.array_equal(record(parameters, seed=1), record(parameters, seed=2))
    assert not np.array_equal(record(parameters, noise=True, seed=1), record(parameters, noise=True, seed=2))


def test_seeds_on_the_figures(cases):
    first = model.figures(cases / "model_typical.toml", seed=1)
    second = model.figures(cases / "model_typical.toml", seed=2)
    print(f"seed 1: SFDR64 {first.sfdr_64_db:.6f} dB, SNDR {first.sndr_4096_db:.4f} dB; seed 2: SFDR64 {second.sfdr_64_db:.6f} dB, SNDR {second.sndr_4096_db:.4f} dB")
    assert first.sfdr_64_db == second.sfdr_64_db
    assert first.sndr_4096_db != second.sndr_4096_db


@pytest.mark.parametrize("top_before, top_after, gain_db", [(TOP_F, 2 * TOP_F, 3.01), (2 * TOP_F, 2 * TOP_F, 6.02)])
def test_sample_capacitor_doubling(tmp_path, top_before, top_after, gain_db):
    base = ideal()
    base["track"]["top_f"] = top_before
    doubled = copy.deepcopy(base)
    doubled["track"]["sample_f"] = 2 * SAMPLE_F
    doubled["track"]["top_f"] = top_after
    before = model.figures(write_parameters(tmp_path, base, "base.toml"))
    after = model.figures(write_parameters(tmp_path, doubled, "doubled.toml"))
    print(f"C_s 1 to 2 pF, C_top {1e12 * top_before:.2f} to {1e12 * top_after:.2f} pF: "
          f"kT/C {before.ktc_uv:.2f} to {after.ktc_uv:.2f} uV, SNDR {before.sndr_4096_db:.3f} to {after.sndr_4096_db:.3f} dB")
    assert after.sndr_4096_db - before.sndr_4096_db == pytest.approx(gain_db, abs=0.1)
    assert 20 * math.log10(before.ktc_uv / after.ktc_uv) == pytest.approx(gain_db, abs=0.01)


# typical file and command line

def test_typical_file(cases, capsys):
    assert model.main([str(cases / "model_typical.toml")]) == 0
    captured = capsys.readouterr()
    print(captured.out)
    values = dict(line.split(" = ") for line in captured.out.splitlines())
    names = [field.name for field in dataclasses.fields(model.Figures)]
    assert list(values) == names
    figures = {name: float(value) for name, value in values.items()}

    ktc = math.sqrt(2 * BOLTZMANN * 300.0 * 1.3e-12 / 1e-24)
    noise = math.hypot(ktc, 240e-6)
    signal = 0.9998 * AMPLITUDE / math.sqrt(2)
    assert figures["ktc_uv"] == pytest.approx(1e6 * ktc, abs=0.1)
    assert figures["noise_uv"] == pytest.approx(1e6 * noise, abs=0.1)
    assert figures["sndr_4096_db"] == pytest.approx(20 * math.log10(signal / noise), abs=0.4)
    assert figures["hold_gain"] == pytest.approx(0.9998, abs=2e-6)
    assert figures["offset_mv"] == pytest.approx(0.35, abs=1e-3)
    assert figures["slew_v_per_ns"] == pytest.approx(0.5, rel=0.01)
    assert figures["tau_ns"] == pytest.approx(0.8, rel=0.01)
    assert figures["start_ns"] == pytest.approx(0.15, rel=0.01)
    assert figures["spur_bin_64"] == 23
    assert figures["hd3_64_dbc"] == pytest.approx(-figures["sfdr_64_db"], abs=0.01)
    assert "64-sample record" in captured.err


# bad parameters

def drop(section, key):
    def change(data):
        del (data if section is None else data[section])[key]
    return change


def put(section, key, value):
    def change(data):
        (data if section is None else data[section])[key] = value
    return change


def shorten(section, key):
    def change(data):
        data[section][key] = data[section][key][:-1]
    return change


def few_hold_levels(data):
    for key in ("input_v", "settled_v", "read_v"):
        data["hold"][key] = data["hold"][key][2:6]


def swap_levels(data):
    levels = data["track"]["level_v"]
    levels[3], levels[4] = levels[4], levels[3]


def zero_bottom(data):
    data["track"]["bottom_f"][2] = 0.0


@pytest.mark.parametrize("change, key, message", [
    (drop("track", "sample_f"), "sample_f", "is missing"),
    (drop(None, "noise"), "hold_v", "section [noise] is missing"),
    (drop(None, "corner"), "corner", "is missing"),
    (put("clock", "read_s", "10 ns"), "read_s", "must be a number"),
    (put("noise", "hold_v", True), "hold_v", "must be a number"),
    (put("track", "level_v", 0.6), "level_v", "must be a list"),
    (put("input", "source_ohm", math.nan), "source_ohm", "not a finite number"),
    (put("hold", "start_v", math.inf), "start_v", "not a finite number"),
    (shorten("track", "switch_ohm"), "switch_ohm", "has 8 values"),
    (shorten("hold", "step_v"), "step_v", "has 150 values"),
    (few_hold_levels, "input_v", "at least 5"),
    (swap_levels, "level_v", "strictly increasing"),
    (put("track", "top_ohm", -100.0), "top_ohm", "must be positive"),
    (zero_bottom, "bottom_f", "must be positive"),
    (put(None, "temperature_k", 0.0), "temperature_k", "must be positive"),
    (put(None, "temperature_k", 27.0), "temperature_k", "kelvin"),
    (put("clock", "sample_rate_hz", -40e6), "sample_rate_hz", "must be positive"),
    (put("clock", "read_s", 30e-9), "read_s", "outside the sample period"),
    (put("clock", "track_s", 0.0), "track_s", "must be positive"),
    (put("track", "sample_f", 1e-6), "sample_f", "not plausible"),
    (put("track", "top_f", 0.5e-12), "top_f", "smaller than"),
    (put("track", "swich_ohm", [30.0] * 9), "swich_ohm", "not a known key"),
    (put("hold", "input_v", list(np.linspace(-0.4, 0.44, 9))), "input_v", "level 0"),
])
def test_bad_parameters(tmp_path, capsys, change, key, message):
    data = ideal()
    change(data)
    path = write_parameters(tmp_path, data, "garbled.toml")
    with pytest.raises(ModelError) as error:
        load_parameters(path)
    print(error.value)
    assert key in str(error.value)
    assert message in str(error.value)
    assert "garbled.toml" in str(error.value)
    assert model.main([str(path)]) != 0
    assert key in capsys.readouterr().err


def test_unparsable_and_missing_files(tmp_path, capsys):
    path = write_parameters(tmp_path, ideal())
    path.write_text(path.read_text().replace("read_s = 1e-08", "read_s = 10 ns"))
    with pytest.raises(ModelError, match="does not parse as TOML"):
        load_parameters(path)
    assert model.main([str(path)]) != 0
    assert model.main([str(tmp_path / "absent.toml")]) != 0
    error = capsys.readouterr().err
    print(error.strip())
    assert "absent.toml not found" in error
