# Spectrum measurement tests

import math

import numpy as np
import pytest

from vesh import spectrum
from vesh.spectrum import SpectrumError, analyse, read_samples, startup_residue

AMPLITUDE = 0.4
SEED = 20261225


def tone(count, bin_index, spurs=(), offset=0.6, phase=0.3):
    """Return a coherent tone plus spurs given as (bin, level in dBc)."""
    n = np.arange(count)
    signal = offset + AMPLITUDE * np.sin(2 * np.pi * bin_index * n / count + phase)
    for index, (spur_bin, level_dbc) in enumerate(spurs):
        amplitude = AMPLITUDE * 10 ** (level_dbc / 20)
        signal = signal + amplitude * np.sin(2 * np.pi * spur_bin * n / count + 1.1 + index)
    return signal


# SFDR

@pytest.mark.parametrize("count, bin_index", [(64, 29), (4096, 1857)])
def test_third_harmonic_at_70_dbc(count, bin_index):
    result = analyse(tone(count, bin_index, [(3 * bin_index, -70.0)]))
    aliased = (3 * bin_index) % count
    aliased = min(aliased, count - aliased)
    print(f"N {count}: fundamental {result.fundamental_bin}, spur {result.spur_bin}, SFDR {result.sfdr_db:.3f} dB")
    assert result.fundamental_bin == bin_index
    assert result.spur_bin == aliased
    assert result.sfdr_db == pytest.approx(70.0, abs=0.1)


def test_factor_of_two_in_harmonic_is_caught():
    base = analyse(tone(64, 29, [(87, -70.0)])).sfdr_db
    doubled = analyse(tone(64, 29, [(87, -70.0 + 20 * math.log10(2))])).sfdr_db
    assert base - doubled == pytest.approx(6.02, abs=0.05)
    assert doubled < 64.5


def test_largest_spur_wins_among_harmonics_and_others():
    spurs = [(58, -80.0), (87, -75.0), (11, -72.0), (30, -90.0)]
    result = analyse(tone(64, 29, spurs))
    assert result.spur_bin == 11
    assert result.sfdr_db == pytest.approx(72.0, abs=0.1)


@pytest.mark.parametrize("low, high", [(-71.0, -74.0), (-74.0, -71.0)])
def test_spur_below_or_above_fundamental(low, high):
    result = analyse(tone(64, 29, [(9, low), (31, high)]))
    assert result.spur_bin == (9 if low > high else 31)
    assert result.sfdr_db == pytest.approx(71.0, abs=0.1)


def test_swapped_bin_is_found():
    placed = analyse(tone(64, 29, [(23, -68.0), (19, -78.0)]))
    swapped = analyse(tone(64, 29, [(19, -68.0), (23, -78.0)]))
    assert (placed.spur_bin, swapped.spur_bin) == (23, 19)
    assert placed.sfdr_db == pytest.approx(68.0, abs=0.1)
    assert swapped.sfdr_db == pytest.approx(68.0, abs=0.1)


def test_spur_at_nyquist_counts_as_a_tone():
    n = np.arange(64)
    level = AMPLITUDE * 10 ** (-66 / 20)
    samples = tone(64, 29) + level * np.cos(np.pi * n)
    result = analyse(samples)
    assert result.spur_bin == 32
    assert result.sfdr_db == pytest.approx(66.0 - 10 * math.log10(2), abs=0.1)


def test_fundamental_is_found_from_data():
    for bin_index in (1, 7, 29, 31):
        assert analyse(tone(64, bin_index, [(5 if bin_index != 5 else 6, -60.0)])).fundamental_bin == bin_index
    with pytest.raises(SpectrumError, match="expected bin 28"):
        analyse(tone(64, 29, [(3, -60.0)]), expected_bin=28)


def test_dc_is_excluded():
    result = analyse(tone(64, 29, [(5, -70.0)], offset=5.0))
    assert result.fundamental_bin == 29
    assert result.sfdr_db == pytest.approx(70.0, abs=0.1)


# SNDR

@pytest.mark.parametrize("snr_db", [50.0, 61.3])
def test_sndr_with_known_noise(snr_db):
    generator = np.random.default_rng(SEED)
    sigma = AMPLITUDE / math.sqrt(2) * 10 ** (-snr_db / 20)
    samples = tone(4096, 1857) + generator.normal(0.0, sigma, 4096)
    result = analyse(samples)
    print(f"noise sigma {1e6 * sigma:.1f} uV: SNDR {result.sndr_db:.2f} dB against {snr_db} dB")
    assert result.sndr_db == pytest.approx(snr_db, abs=0.2)


def test_sndr_catches_doubled_noise():
    generator = np.random.default_rng(SEED)
    noise = generator.normal(0.0, 200e-6, 4096)
    single = analyse(tone(4096, 1857) + noise).sndr_db
    double = analyse(tone(4096, 1857) + 2 * noise).sndr_db
    assert single - double == pytest.approx(6.02, abs=0.01)


def test_sndr_sums_spurs_and_noise():
    generator = np.random.default_rng(SEED)
    sigma = AMPLITUDE / math.sqrt(2) * 10 ** (-61.3 / 20)
    samples = tone(4096, 1857, [(3 * 1857, -67.7)]) + generator.normal(0.0, sigma, 4096)
    expected = -10 * math.log10(10 ** (-61.3 / 10) + 10 ** (-67.7 / 10))
    result = analyse(samples)
    print(f"SNDR {result.sndr_db:.2f} dB against {expected:.2f} dB")
    assert result.sndr_db == pytest.approx(expected, abs=0.2)


# bad input

@pytest.mark.parametrize("samples, message", [
    (np.zeros(64), "no tone"),
    (np.ones(64), "no tone"),
    (tone(10, 3), "at least"),
    (tone(64, 29)[:60], "power of two"),
    (np.where(np.arange(64) == 5, np.nan, tone(64, 29)), "NaN"),
    (np.full((8, 8), 0.5), "one-dimensional"),
])
def test_bad_samples_fail(samples, message):
    with pytest.raises(SpectrumError, match=message):
        analyse(samples)


# start-up residue of a record

def skirt(count, first_uv, ratio=-0.6):
    """Return an error of first_uv on sample 0 that alternates and decays by ratio a sample."""
    return 1e-6 * first_uv * ratio ** np.arange(count)


def test_stationary_record_leaves_no_residue():
    samples = tone(64, 29, [(58, -75.0), (87, -70.0), (116, -90.0), (145, -85.0)])
    residue = startup_residue(samples, 29)
    print(f"residue of a stationary record with four harmonics: {1e6 * residue:.4f} uV")
    assert residue < 1e-9


def test_known_skirt_is_read():
    samples = tone(64, 29, [(87, -70.0)]) + skirt(64, 150.0)
    residue = startup_residue(samples, 29)
    print(f"residue of a 150 uV skirt: {1e6 * residue:.3f} uV")
    assert 1e6 * residue == pytest.approx(150.0, abs=1.0)


def test_doubled_skirt_reads_twice_as_large():
    base = startup_residue(tone(64, 29) + skirt(64, -80.0), 29)
    doubled = startup_residue(tone(64, 29) + skirt(64, -160.0), 29)
    assert doubled / base == pytest.approx(2.0, rel=0.01)


def test_late_error_is_outside_the_head():
    samples = tone(64, 29)
    samples[8] += 100e-6
    samples[7] += 30e-6
    residue = startup_residue(samples, 29)
    assert 1e6 * residue == pytest.approx(30.0, abs=0.5)


def test_harmonic_fit_is_needed():
    samples = tone(64, 29, [(87, -60.0)])
    assert startup_residue(samples, 29) < 1e-9
    assert startup_residue(samples, 29, harmonics=1) > 50e-6


@pytest.mark.parametrize("samples, tone_bin, message", [
    (tone(64, 29)[:60], 29, "power of two"),
    (np.where(np.arange(64) == 40, np.nan, tone(64, 29)), 29, "NaN"),
    (np.full((8, 8), 0.5), 29, "one-dimensional"),
    (tone(64, 29), 0, "tone bin"),
    (tone(64, 29), 32, "tone bin"),
    (tone(32, 13), 13, "overlap"),
    (tone(64, 16), 16, "alias"),
])
def test_bad_record_fails(samples, tone_bin, message):
    with pytest.raises(SpectrumError, match=message):
        startup_residue(samples, tone_bin)


# files and command line

def test_two_column_file(tmp_path, capsys):
    samples = tone(64, 29, [(87, -70.0)])
    path = tmp_path / "tone.txt"
    path.write_text("".join(f"{i * 25e-9:.6e} {value:.12e}\n" for i, value in enumerate(samples)))
    assert np.allclose(read_samples(path), samples)
    assert spectrum.main([str(path)]) == 0
    out = capsys.readouterr().out
    sfdr = float(next(line for line in out.splitlines() if line.startswith("sfdr_db")).split("=")[1])
    assert sfdr == pytest.approx(70.0, abs=0.1)
    assert "sndr_db = " in out


def test_one_column_file(tmp_path):
    samples = tone(64, 29, [(13, -65.0)])
    path = tmp_path / "tone.txt"
    path.write_text("# held samples\n" + "".join(f"{value:.12e}\n" for value in samples))
    assert analyse(read_samples(path)).sfdr_db == pytest.approx(65.0, abs=0.1)


@pytest.mark.parametrize("name, message", [
    ("spectrum_empty.txt", "no samples"),
    ("spectrum_short.txt", "at least"),
    ("spectrum_text.txt", "not numeric"),
    ("spectrum_nan.txt", "NaN"),
    ("spectrum_columns.txt", "columns"),
    ("spectrum_time.txt", "time column"),
    ("spectrum_missing.txt", "not found"),
])
def test_bad_file_fails(cases, capsys, name, message):
    assert spectrum.main([str(cases / name)]) != 0
    error = capsys.readouterr().err
    print(error.strip())
    assert message in error


# held samples from a testbench log

def write_log(folder, lines):
    path = folder / "run.log"
    path.write_text("\n".join(["Note: Simulation executed from .control section"] + lines) + "\n")
    return path


def test_held_samples_read_in_order(tmp_path):
    tone = 0.4 * np.sin(2 * np.pi * 29 * np.arange(64) / 64)
    log = write_log(tmp_path, [f"held_sample {index + 4} {value:.9e}" for index, value in enumerate(tone)])
    samples = spectrum.read_held_samples(log, count=64)
    assert np.allclose(samples, tone, atol=1e-9)
    assert spectrum.analyse(samples).fundamental_bin == 29


def test_held_samples_missing_log(tmp_path):
    with pytest.raises(spectrum.SpectrumError, match="not found"):
        spectrum.read_held_samples(tmp_path / "run.log", count=64)


def test_held_samples_short_record(tmp_path):
    log = write_log(tmp_path, [f"held_sample {index} 0.1" for index in range(63)])
    with pytest.raises(spectrum.SpectrumError, match="63 held samples"):
        spectrum.read_held_samples(log, count=64)


def test_held_samples_garbled_value(tmp_path):
    lines = [f"held_sample {index} 0.1" for index in range(64)]
    lines[10] = "held_sample 10 nan"
    with pytest.raises(spectrum.SpectrumError, match="NaN"):
        spectrum.read_held_samples(write_log(tmp_path, lines), count=64)
    lines[10] = "held_sample 10 0.1e"
    with pytest.raises(spectrum.SpectrumError, match="not numeric"):
        spectrum.read_held_samples(write_log(tmp_path, lines), count=64)


def test_held_samples_gap_in_indices(tmp_path):
    lines = [f"held_sample {index} 0.1" for index in range(64)]
    lines[20] = "held_sample 99 0.1"
    with pytest.raises(spectrum.SpectrumError, match="consecutive"):
        spectrum.read_held_samples(write_log(tmp_path, lines), count=64)
