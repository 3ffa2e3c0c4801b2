# Sampled-data model of the track-and-hold

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np
from numpy.polynomial import Polynomial, polynomial
from scipy.constants import k as BOLTZMANN
from scipy.optimize import least_squares

from vesh.spectrum import SpectrumError, analyse, power_bins

AMPLITUDE_V = 0.4
SHORT_RECORD = (64, 29)
LONG_RECORD = (4096, 1856)
SEED = 20261225

STEPS_PER_TAU = 20
MAX_TRACK_STEPS = 200_000
MAX_DEGREE = 4
MAX_SLOW_DEGREE = 5
MIN_LEVELS = 5
MIN_STEP_POINTS = 6
HOLD_ITERATIONS = 50
FIT_EVALUATIONS = 200

LARGEST_CAPACITANCE_F = 1e-9
TEMPERATURE_RANGE_K = (200.0, 500.0)

KEYS = {
    None: ("corner", "temperature_k"),
    "clock": ("sample_rate_hz", "track_s", "read_s"),
    "input": ("common_mode_v", "source_ohm"),
    "track": ("level_v", "switch_ohm", "bottom_f", "sample_f", "top_ohm", "top_f"),
    "hold": ("input_v", "settled_v", "read_v", "start_v", "step_time_s", "step_v"),
    "noise": ("hold_v",),
}


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Clock:
    sample_rate_hz: float
    track_s: float
    read_s: float


@dataclass(frozen=True)
class Input:
    common_mode_v: float
    source_ohm: float


@dataclass(frozen=True)
class Track:
    level_v: np.ndarray
    switch_ohm: np.ndarray
    bottom_f: np.ndarray
    sample_f: float
    top_ohm: float
    top_f: float


@dataclass(frozen=True)
class Hold:
    input_v: np.ndarray
    settled_v: np.ndarray
    read_v: np.ndarray
    start_v: float
    step_time_s: np.ndarray
    step_v: np.ndarray


@dataclass(frozen=True)
class Noise:
    hold_v: float


@dataclass(frozen=True)
class Parameters:
    path: Path
    corner: str
    temperature_k: float
    clock: Clock
    input: Input
    track: Track
    hold: Hold
    noise: Noise


@dataclass(frozen=True)
class HoldTransfer:
    offset_v: float
    gain: np.ndarray
    worst_v: float


@dataclass(frozen=True)
class Settling:
    slew_v_per_s: float
    tau_s: float
    start_s: float
    slow: np.ndarray
    worst_v: float


@dataclass(frozen=True)
class Figures:
    sfdr_64_db: float
    spur_bin_64: int
    hd3_64_dbc: float
    sndr_4096_db: float
    sfdr_4096_db: float
    ktc_uv: float
    hold_uv: float
    noise_uv: float
    slew_v_per_ns: float
    tau_ns: float
    start_ns: float
    slow_residue_uv: float
    settle_fit_uv: float
    hold_gain: float
    offset_mv: float


# parameter file

class Reader:
    def __init__(self, path, data):
        self.path = path
        self.data = data

    def fail(self, name, text):
        raise ModelError(f"{self.path}: {name} {text}")

    def raw(self, section, key):
        name = f"[{section}] {key}" if section else key
        table = self.data if section is None else self.data.get(section)
        if table is None:
            raise ModelError(f"{self.path}: section [{section}] is missing, so {name} cannot be read")
        if not isinstance(table, dict):
            self.fail(f"[{section}]", f"must be a section, not a {type(table).__name__}")
        if key not in table:
            self.fail(name, "is missing")
        return name, table[key]

    def check_number(self, name, value):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            self.fail(name, f"must be a number, not {type(value).__name__} {value!r}")
        if not math.isfinite(value):
            self.fail(name, f"is {value}, not a finite number")
        return float(value)

    def check_range(self, name, values, positive, largest):
        if positive and np.any(values <= 0):
            self.fail(name, f"must be positive, not {values[values <= 0][0]:g}")
        if largest is not None and np.any(values > largest):
            self.fail(name, f"of {values[values > largest][0]:g} is not plausible in SI units (above {largest:g})")

    def text(self, section, key):
        name, value = self.raw(section, key)
        if not isinstance(value, str) or not value.strip():
            self.fail(name, f"must be a non-empty string, not {value!r}")
        return value

    def number(self, section, key, positive=False, largest=None):
        name, value = self.raw(section, key)
        value = self.check_number(name, value)
        self.check_range(name, np.array([value]), positive, largest)
        return value

    def numbers(self, section, key, positive=False, largest=None, increasing=False, fewest=None, like=None):
        name, value = self.raw(section, key)
        if not isinstance(value, list):
            self.fail(name, f"must be a list of numbers, not {type(value).__name__} {value!r}")
        values = np.array([self.check_number(f"{name}[{index}]", item) for index, item in enumerate(value)])
        if like is not None and len(values) != len(like[1]):
            self.fail(name, f"has {len(values)} values, but {like[0]} has {len(like[1])}")
        if fewest is not None and len(values) < fewest:
            self.fail(name, f"has {len(values)} levels, at least {fewest} are needed")
        if increasing and np.any(np.diff(values) <= 0):
            index = int(np.argmax(np.diff(values) <= 0))
            self.fail(name, f"is not strictly increasing ({values[index]:g} then {values[index + 1]:g})")
        self.check_range(name, values, positive, largest)
        return values

    def check_keys(self):
        for key, value in self.data.items():
            if key in KEYS:
                if isinstance(value, dict):
                    for inner in value:
                        if inner not in KEYS[key]:
                            self.fail(f"[{key}] {inner}", "is not a known key")
            elif key not in KEYS[None]:
                self.fail(key, "is not a known key or section")


def load_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"parameter file {path} not found")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: does not parse as TOML ({error})") from None
    reader = Reader(path, data)
    reader.check_keys()

    corner = reader.text(None, "corner")
    temperature = reader.number(None, "temperature_k", positive=True)
    low, high = TEMPERATURE_RANGE_K
    if not low <= temperature <= high:
        reader.fail("temperature_k", f"of {temperature:g} is not a temperature in kelvin between {low:g} and {high:g}")

    # clock
    rate = reader.number("clock", "sample_rate_hz", positive=True)
    track_s = reader.number("clock", "track_s", positive=True)
    read_s = reader.number("clock", "read_s", positive=True)
    period = 1.0 / rate
    if track_s >= period:
        reader.fail("[clock] track_s", f"of {track_s:g} s is not shorter than the sample period {period:g} s")
    if read_s >= period:
        reader.fail("[clock] read_s", f"of {read_s:g} s lies outside the sample period (0, {period:g}) s")
    clock = Clock(rate, track_s, read_s)

    source = Input(reader.number("input", "common_mode_v"), reader.number("input", "source_ohm", positive=True))

    # track
    levels = reader.numbers("track", "level_v", increasing=True, fewest=MIN_LEVELS)
    like = ("[track] level_v", levels)
    track = Track(
        level_v=levels,
        switch_ohm=reader.numbers("track", "switch_ohm", positive=True, like=like),
        bottom_f=reader.numbers("track", "bottom_f", positive=True, largest=LARGEST_CAPACITANCE_F, like=like),
        sample_f=reader.number("track", "sample_f", positive=True, largest=LARGEST_CAPACITANCE_F),
        top_ohm=reader.number("track", "top_ohm", positive=True),
        top_f=reader.number("track", "top_f", positive=True, largest=LARGEST_CAPACITANCE_F),
    )
    if track.top_f < track.sample_f:
        reader.fail("[track] top_f", f"of {track.top_f:g} F is smaller than [track] sample_f {track.sample_f:g} F, which it contains")

    # hold
    inputs = reader.numbers("hold", "input_v", increasing=True, fewest=MIN_LEVELS)
    if np.min(np.abs(inputs)) > 1e-9 * np.max(np.abs(inputs)):
        reader.fail("[hold] input_v", "must include the level 0")
    like = ("[hold] input_v", inputs)
    settled = reader.numbers("hold", "settled_v", like=like)
    read = reader.numbers("hold", "read_v", like=like)
    start = reader.number("hold", "start_v")
    times = reader.numbers("hold", "step_time_s", increasing=True, fewest=MIN_STEP_POINTS)
    if times[0] < 0:
        reader.fail("[hold] step_time_s", f"must not be negative, not {times[0]:g}")
    step = reader.numbers("hold", "step_v", like=("[hold] step_time_s", times))
    hold = Hold(inputs, settled, read, start, times, step)

    hold_noise = reader.number("noise", "hold_v")
    if hold_noise < 0:
        reader.fail("[noise] hold_v", f"must not be negative, not {hold_noise:g}")

    return Parameters(path, corner, temperature, clock, source, track, hold, Noise(hold_noise))


# track

def fit_polynomial(levels, values):
    """Least-squares polynomial, smooth so that it makes no false harmonics."""
    return Polynomial.fit(levels, values, min(MAX_DEGREE, len(levels) - 1))


def track_time_constant(parameters):
    track = parameters.track
    switch = fit_polynomial(track.level_v, track.switch_ohm)
    bottom = fit_polynomial(track.level_v, track.bottom_f)

    def tau(level):
        return (parameters.input.source_ohm + switch(level)) * (track.sample_f + bottom(level)) + track.top_ohm * track.sample_f

    return tau


def tracked_samples(parameters, count, tone_bin, amplitude=AMPLITUDE_V, phase=0.0, steps_per_tau=STEPS_PER_TAU):
    """Differential voltage on the sampling capacitors at each sampling instant."""
    clock = parameters.clock
    common = parameters.input.common_mode_v
    peak = amplitude / 2
    omega = 2 * math.pi * tone_bin * clock.sample_rate_hz / count
    tau = track_time_constant(parameters)

    # check the swing against the table
    levels = parameters.track.level_v
    if common - peak < levels[0] or common + peak > levels[-1]:
        raise ModelError(
            f"{parameters.path}: input swing {common - peak:g} to {common + peak:g} V runs outside "
            f"[track] level_v {levels[0]:g} to {levels[-1]:g} V"
        )
    shortest = float(np.min(tau(np.linspace(common - peak, common + peak, 257))))
    if shortest <= 0:
        raise ModelError(f"{parameters.path}: the fitted track time constant is not positive over the input swing")
    steps = math.ceil(steps_per_tau * clock.track_s / shortest)
    if steps > MAX_TRACK_STEPS:
        raise ModelError(f"{parameters.path}: track window needs {steps} steps, more than {MAX_TRACK_STEPS}")
    h = clock.track_s / steps

    # track each distinct phase once, because a coherent record repeats count/gcd phases
    spacing = math.gcd(tone_bin, count)
    index = (np.arange(count) * tone_bin) % count // spacing
    phases = phase + 2 * math.pi * spacing * np.arange(count // spacing) / count
    sides = np.array([[1.0], [-1.0]])

    def drive(offset):
        level = common + sides * peak * np.sin(phases + omega * offset)
        return level, 1.0 / tau(level)

    # integrate dv/dt = (v_in - v) / tau(v_in) by RK4
    level, rate = drive(-clock.track_s)
    held = level.copy()
    for step in range(steps):
        middle, middle_rate = drive(-clock.track_s + (step + 0.5) * h)
        end, end_rate = drive(-clock.track_s + (step + 1) * h)
        k1 = (level - held) * rate
        k2 = (middle - (held + 0.5 * h * k1)) * middle_rate
        k3 = (middle - (held + 0.5 * h * k2)) * middle_rate
        k4 = (end - (held + h * k3)) * end_rate
        held = held + h / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        level, rate = end, end_rate

    return (held[0] - held[1])[index]


def ktc_rms(parameters):
    track = parameters.track
    beta = track.sample_f / track.top_f
    return math.sqrt(2 * BOLTZMANN * parameters.temperature_k / (beta * track.sample_f))


# hold, static

def fit_hold_transfer(parameters):
    """Fit settled = v_os + input * G(settled), G a polynomial in the output."""
    hold = parameters.hold
    degree = min(MAX_DEGREE, len(hold.input_v) - 3)
    matrix = np.column_stack([np.ones_like(hold.input_v)] + [hold.input_v * hold.settled_v**power for power in range(degree + 1)])
    solution, _, rank, _ = np.linalg.lstsq(matrix, hold.settled_v, rcond=None)
    if rank < matrix.shape[1]:
        raise ModelError(f"{parameters.path}: [hold] settled_v does not determine the hold transfer (rank {rank} of {matrix.shape[1]})")
    worst = float(np.max(np.abs(matrix @ solution - hold.settled_v)))
    return HoldTransfer(offset_v=float(solution[0]), gain=solution[1:], worst_v=worst)


def hold_gain(transfer, output):
    return polynomial.polyval(output, transfer.gain)


def hold_output(transfer, sample):
    """Solve v_final = v_os + v_sample * G(v_final) by fixed-point iteration."""
    output = transfer.offset_v + sample * transfer.gain[0]
    for _ in range(HOLD_ITERATIONS):
        with np.errstate(over="ignore", invalid="ignore"):
            updated = transfer.offset_v + sample * hold_gain(transfer, output)
        change = float(np.max(np.abs(updated - output)))
        output = updated
        if not math.isfinite(change):
            break
        if change <= 8 * np.finfo(float).eps * max(1.0, float(np.max(np.abs(output)))):
            return output
    raise ModelError(f"hold output does not converge in {HOLD_ITERATIONS} iterations (last change {change:g} V)")


# settling

def settling_error(step, slew, tau, start, time):
    """Error left at a time after the hold edge for a step of the output, signed as the step."""
    step = np.asarray(step, dtype=float)
    size = np.abs(step)
    knee = slew * tau
    elapsed = np.asarray(time, dtype=float) - start
    slew_time = np.maximum(size - knee, 0.0) / slew
    slewing = size - slew * elapsed
    settling = np.minimum(size, knee) * np.exp(-np.maximum(elapsed - slew_time, 0.0) / tau)
    error = np.where(elapsed <= 0, size, np.where(elapsed < slew_time, slewing, settling))
    return np.sign(step) * error


def step_estimates(times, values, start):
    """Slew rate, time constant, start and target of a step waveform, to start the fit from."""
    target = float(values[-1])
    direction = 1.0 if target >= start else -1.0
    slopes = direction * np.diff(values) / np.diff(times)
    steepest = int(np.argmax(slopes))
    slew = float(slopes[steepest])
    if slew <= 0:
        raise ModelError("[hold] step_v never moves towards its last value")

    # extend the slewing line back to the start level
    middle_time = 0.5 * (times[steepest] + times[steepest + 1])
    middle_value = 0.5 * (values[steepest] + values[steepest + 1])
    start_time = middle_time - direction * (middle_value - start) / slew

    # time constant from the fall of the error from 10 % to 1 % of the step
    gap = np.abs(target - values) / abs(target - start)
    if np.any(gap[len(gap) - max(2, len(gap) // 10):] > 0.05):
        raise ModelError("[hold] step_v does not come within 5 % of its last value over its last tenth")
    later = times > times[steepest]
    ten = times[later & (gap <= 0.1)]
    one = times[later & (gap <= 0.01)]
    if not len(ten) or not len(one) or one[0] <= ten[0]:
        raise ModelError("[hold] step_v does not come within 1 % of its last value after slewing")
    return slew, (one[0] - ten[0]) / math.log(10), start_time, target


def fit_main_pole(parameters):
    """Fit SR, tau_s, t0 and the fast target to the step waveform up to the read instant."""
    hold = parameters.hold
    read_s = parameters.clock.read_s
    kept = hold.step_time_s <= read_s
    if np.count_nonzero(kept) < MIN_STEP_POINTS:
        raise ModelError(f"{parameters.path}: [hold] step_time_s holds fewer than {MIN_STEP_POINTS} points up to the read instant")
    times = hold.step_time_s[kept] * 1e9
    values = hold.step_v[kept]
    try:
        slew, tau, start, target = step_estimates(times, values, hold.start_v)
    except ModelError as error:
        raise ModelError(f"{parameters.path}: {error}") from None
    scale = abs(target - hold.start_v)

    # Fit the error on a log scale where it exceeds 0.1 % of the step, so that the exponential
    # tail weighs as much as the slewing, and the ringing and slow doublets below it do not.
    gap = np.abs(target - values)
    used = gap > 1e-3 * scale
    if np.count_nonzero(used) < MIN_STEP_POINTS:
        raise ModelError(f"{parameters.path}: [hold] step_v has fewer than {MIN_STEP_POINTS} points above 0.1 % of its step")

    def residuals(x):
        error = settling_error(x[3] - hold.start_v, x[0], x[1], x[2], times[used])
        return np.log(np.maximum(np.abs(error), 1e-12 * scale)) - np.log(np.abs(x[3] - values[used]).clip(1e-12 * scale))

    lower = np.array([1e-6, 1e-6, -times[-1], target - 0.1 * scale])
    upper = np.array([1e6, times[-1], times[-1], target + 0.1 * scale])
    guess = np.clip([slew, tau, start, target], lower + 1e-9 * np.abs(lower), upper - 1e-9 * np.abs(upper))
    try:
        result = least_squares(residuals, guess, bounds=(lower, upper), max_nfev=FIT_EVALUATIONS)
    except ValueError as error:
        raise ModelError(f"{parameters.path}: settling fit failed ({error})") from None
    if result.status <= 0 or not np.all(np.isfinite(result.x)):
        raise ModelError(f"{parameters.path}: settling fit failed ({result.message})")
    slew, tau, start, _ = (float(value) for value in result.x)
    return slew * 1e9, tau * 1e-9, start * 1e-9


def read_error(settling, step, read_s):
    """Settling error at the read instant: the main pole's, plus the slow residue."""
    main = settling_error(step, settling.slew_v_per_s, settling.tau_s, settling.start_s, read_s)
    return main + polynomial.polyval(step, settling.slow)


def fit_settling(parameters):
    """Main pole from the step waveform, slow residue from the errors at the read instant."""
    hold = parameters.hold
    read_s = parameters.clock.read_s
    slew, tau, start = fit_main_pole(parameters)

    # The gain-boosted cascodes settle partly through slow doublets, whose share at the read
    # instant depends on the step, so what the main pole leaves unexplained is a polynomial in it.
    steps = hold.settled_v - hold.start_v
    errors = hold.settled_v - hold.read_v
    residue = errors - settling_error(steps, slew, tau, start, read_s)
    degree = min(MAX_SLOW_DEGREE, len(steps) - 3)
    slow = polynomial.polyfit(steps, residue, degree)
    worst = float(np.max(np.abs(polynomial.polyval(steps, slow) - residue)))
    return Settling(slew_v_per_s=slew, tau_s=tau, start_s=start, slow=slow, worst_v=worst)


# records

def held_samples(parameters, count, tone_bin, noise, seed, amplitude=AMPLITUDE_V, phase=0.0, steps_per_tau=STEPS_PER_TAU):
    """Output at the read instant for a coherent tone at tone_bin * fs / count."""
    if not isinstance(parameters, Parameters):
        parameters = load_parameters(parameters)
    if count < 1 or not 0 < tone_bin < count / 2:
        raise ModelError(f"tone bin {tone_bin} does not lie between 0 and {count}/2")
    hold = parameters.hold

    sampled = tracked_samples(parameters, count, tone_bin, amplitude, phase, steps_per_tau)
    if np.min(sampled) < hold.input_v[0] or np.max(sampled) > hold.input_v[-1]:
        raise ModelError(
            f"{parameters.path}: samples {np.min(sampled):g} to {np.max(sampled):g} V run outside "
            f"[hold] input_v {hold.input_v[0]:g} to {hold.input_v[-1]:g} V"
        )

    # add kT/C noise from a generator of its own
    generator = np.random.default_rng(seed)
    if noise:
        sampled = sampled + generator.normal(0.0, ktc_rms(parameters), count)

    try:
        final = hold_output(fit_hold_transfer(parameters), sampled)
    except ModelError as error:
        raise ModelError(f"{parameters.path}: {error}") from None
    settling = fit_settling(parameters)
    read = final - read_error(settling, final - hold.start_v, parameters.clock.read_s)

    if noise:
        read = read + generator.normal(0.0, parameters.noise.hold_v, count)
    return read


def harmonic_dbc(samples, tone_bin, order):
    count = len(samples)
    power = power_bins(samples)
    harmonic = (order * tone_bin) % count
    harmonic = min(harmonic, count - harmonic)
    with np.errstate(divide="ignore"):
        return float(10 * np.log10(power[harmonic] / power[tone_bin]))


def figures(parameters, seed=SEED):
    if not isinstance(parameters, Parameters):
        parameters = load_parameters(parameters)
    print(f"model: {parameters.path} at corner {parameters.corner}", file=sys.stderr)
    transfer = fit_hold_transfer(parameters)
    settling = fit_settling(parameters)

    # measure both records
    try:
        count, tone_bin = SHORT_RECORD
        print(f"model: {count}-sample record, bin {tone_bin}, noise off", file=sys.stderr)
        short_record = held_samples(parameters, count, tone_bin, noise=False, seed=seed)
        short = analyse(short_record, expected_bin=tone_bin)
        third = harmonic_dbc(short_record, tone_bin, 3)
        count, tone_bin = LONG_RECORD
        print(f"model: {count}-sample record, bin {tone_bin}, noise on, seed {seed}", file=sys.stderr)
        long = analyse(held_samples(parameters, count, tone_bin, noise=True, seed=seed), expected_bin=tone_bin)
    except SpectrumError as error:
        raise ModelError(f"{parameters.path}: {error}") from None

    ktc = ktc_rms(parameters)
    return Figures(
        sfdr_64_db=short.sfdr_db,
        spur_bin_64=short.spur_bin,
        hd3_64_dbc=third,
        sndr_4096_db=long.sndr_db,
        sfdr_4096_db=long.sfdr_db,
        ktc_uv=ktc * 1e6,
        hold_uv=parameters.noise.hold_v * 1e6,
        noise_uv=math.hypot(ktc, parameters.noise.hold_v) * 1e6,
        slew_v_per_ns=settling.slew_v_per_s * 1e-9,
        tau_ns=settling.tau_s * 1e9,
        start_ns=settling.start_s * 1e9,
        slow_residue_uv=float(polynomial.polyval(np.max(parameters.hold.settled_v) - parameters.hold.start_v, settling.slow)) * 1e6,
        settle_fit_uv=settling.worst_v * 1e6,
        hold_gain=float(transfer.gain[0]),
        offset_mv=transfer.offset_v * 1e3,
    )


FORMATS = {
    "sfdr_64_db": ".2f",
    "spur_bin_64": "d",
    "hd3_64_dbc": ".2f",
    "sndr_4096_db": ".2f",
    "sfdr_4096_db": ".2f",
    "ktc_uv": ".1f",
    "hold_uv": ".1f",
    "noise_uv": ".1f",
    "slew_v_per_ns": ".4f",
    "tau_ns": ".4f",
    "start_ns": ".4f",
    "slow_residue_uv": ".3f",
    "settle_fit_uv": ".4f",
    "hold_gain": ".6f",
    "offset_mv": ".4f",
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vesh.model", description="Figures of the track-and-hold behavioural model.")
    parser.add_argument("file", help="TOML parameter file written by the model testbench")
    parser.add_argument("--seed", type=int, default=SEED, help="seed of the noise generator")
    args = parser.parse_args(argv)
    try:
        result = figures(args.file, seed=args.seed)
    except ModelError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for field in fields(result):
        print(f"{field.name} = {getattr(result, field.name):{FORMATS[field.name]}}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
