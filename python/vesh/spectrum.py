# SFDR and SNDR of coherent tones

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

MIN_SAMPLES = 16


class SpectrumError(ValueError):
    pass


@dataclass(frozen=True)
class Spectrum:
    samples: int
    fundamental_bin: int
    spur_bin: int
    sfdr_db: float
    sndr_db: float


def power_bins(samples):
    """Return the one-sided power of bins 0 to N/2 in units of mean square."""
    count = len(samples)
    power = np.abs(np.fft.rfft(samples)) ** 2 / count**2
    power[1:count // 2] *= 2
    return power


def check_samples(samples):
    data = np.asarray(samples, dtype=float)
    if data.ndim != 1:
        raise SpectrumError(f"samples must be one-dimensional, not of shape {data.shape}")
    count = len(data)
    if count < MIN_SAMPLES:
        raise SpectrumError(f"{count} samples, at least {MIN_SAMPLES} are needed")
    if count & (count - 1):
        raise SpectrumError(f"{count} samples is not a power of two, so the record is not a whole coherent set")
    if not np.all(np.isfinite(data)):
        raise SpectrumError("samples hold NaN or infinite values")
    return data


def analyse(samples, expected_bin=None):
    data = check_samples(samples)
    power = power_bins(data)

    # find the fundamental, DC excluded
    ac = power[1:]
    if not np.any(ac > 0):
        raise SpectrumError("the samples hold no tone")
    fundamental = 1 + int(np.argmax(ac))
    if expected_bin is not None and fundamental != expected_bin:
        raise SpectrumError(f"fundamental found in bin {fundamental}, expected bin {expected_bin}")

    # compare against every other bin
    others = power.copy()
    others[0] = 0.0
    others[fundamental] = 0.0
    spur = int(np.argmax(others))
    rest = float(np.sum(others))
    if others[spur] <= 0 or rest <= 0:
        raise SpectrumError("the spectrum holds nothing but the fundamental, so SFDR and SNDR are unbounded")
    return Spectrum(
        samples=len(data),
        fundamental_bin=fundamental,
        spur_bin=spur,
        sfdr_db=10 * math.log10(power[fundamental] / others[spur]),
        sndr_db=10 * math.log10(power[fundamental] / rest),
    )


def startup_residue(samples, tone_bin, harmonics=5, head=8, fitted=48):
    """Return the largest residue of the first head samples against a fit on the last fitted.

    The fit holds dc and the tone's harmonics up to the given order, so that a record that
    starts before the held output is stationary shows its start-up error here.
    """
    data = check_samples(samples)
    count = len(data)
    if not 0 < tone_bin < count / 2:
        raise SpectrumError(f"tone bin {tone_bin} is not between 0 and {count // 2} exclusive")
    if harmonics < 1 or head < 1 or fitted < 1:
        raise SpectrumError("harmonics, head and fitted samples must each be at least one")
    if 2 * harmonics + 1 > fitted:
        raise SpectrumError(f"{fitted} fitted samples cannot fix {2 * harmonics + 1} terms")
    if head + fitted > count:
        raise SpectrumError(f"{head} head and {fitted} fitted samples overlap in a record of {count}")

    # basis of dc and harmonics, each aliased into the record
    n = np.arange(count)
    columns = [np.ones(count)]
    for order in range(1, harmonics + 1):
        phase = 2 * np.pi * order * tone_bin * n / count
        if np.allclose(np.sin(phase), 0.0):
            columns.append(np.cos(phase))
        else:
            columns += [np.cos(phase), np.sin(phase)]
    basis = np.column_stack(columns)

    # fit the tail, then read the head against it
    tail = slice(count - fitted, count)
    coefficients, _, rank, _ = np.linalg.lstsq(basis[tail], data[tail], rcond=None)
    if rank < basis.shape[1]:
        raise SpectrumError("the harmonics alias onto one another, so the fit is not unique")
    residue = data[:head] - basis[:head] @ coefficients
    return float(np.max(np.abs(residue)))


def sfdr_db(samples):
    return analyse(samples).sfdr_db


def sndr_db(samples):
    return analyse(samples).sndr_db


def read_samples(path):
    """Read one column of samples, or two columns of time and value."""
    path = Path(path)
    if not path.is_file():
        raise SpectrumError(f"sample file {path} not found")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith(("#", "*")):
            continue
        fields = text.replace(",", " ").split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SpectrumError(f"{path} line {number} is not numeric: {text!r}") from None
        if len(values) not in (1, 2):
            raise SpectrumError(f"{path} line {number} has {len(values)} columns, expected 1 or 2")
        if rows and len(values) != len(rows[0]):
            raise SpectrumError(f"{path} line {number} has {len(values)} columns, earlier lines {len(rows[0])}")
        if not all(math.isfinite(value) for value in values):
            raise SpectrumError(f"{path} line {number} holds NaN or infinite values")
        rows.append(values)
    if not rows:
        raise SpectrumError(f"{path} holds no samples")
    data = np.array(rows)
    if data.shape[1] == 2:
        if np.any(np.diff(data[:, 0]) <= 0):
            raise SpectrumError(f"{path} time column is not strictly increasing")
        return data[:, 1]
    return data[:, 0]


def read_held_samples(path, count):
    """Read the held samples that a testbench echoed as 'held_sample INDEX VALUE' lines."""
    path = Path(path)
    if not path.is_file():
        raise SpectrumError(f"run log {path} not found")
    indices = []
    values = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0] != "held_sample":
            continue
        if len(fields) != 3:
            raise SpectrumError(f"{path} line {number} is not 'held_sample INDEX VALUE': {line.strip()!r}")
        try:
            index = int(fields[1])
            value = float(fields[2])
        except ValueError:
            raise SpectrumError(f"{path} line {number} is not numeric: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise SpectrumError(f"{path} line {number} holds NaN or infinite values")
        indices.append(index)
        values.append(value)
    if len(values) != count:
        raise SpectrumError(f"{path} holds {len(values)} held samples, expected {count}")
    if any(later - earlier != 1 for earlier, later in zip(indices, indices[1:])):
        raise SpectrumError(f"{path} held sample indices are not consecutive")
    return np.array(values)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vesh.spectrum", description="SFDR and SNDR of a coherent tone record.")
    parser.add_argument("file", help="text file of samples, or of time and value")
    parser.add_argument("--bin", type=int, default=None, help="expected fundamental bin")
    args = parser.parse_args(argv)
    try:
        result = analyse(read_samples(args.file), expected_bin=args.bin)
    except SpectrumError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"samples = {result.samples}")
    print(f"fundamental_bin = {result.fundamental_bin}")
    print(f"spur_bin = {result.spur_bin}")
    print(f"sfdr_db = {result.sfdr_db:.2f}")
    print(f"sndr_db = {result.sndr_db:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
