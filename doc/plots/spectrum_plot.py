"""Held-sample spectrum of the transistors against the behavioural model."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "python"))

from vesh.model import LONG_RECORD, SHORT_RECORD, held_samples, load_parameters  # noqa: E402
from vesh.spectrum import analyse, power_bins  # noqa: E402

SAMPLE_RATE_MHZ = 40.0
SEED = 1


def spectrum_dbc(samples, tone_bin):
    power = power_bins(samples)
    with np.errstate(divide="ignore"):
        level = 10 * np.log10(power / power[tone_bin])
    frequency = np.arange(len(power)) * SAMPLE_RATE_MHZ / len(samples)
    return frequency[1:], level[1:]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=ROOT / "build/plots/model/spec/model/tt",
                        help="run folder of the model testbench at tt")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/spectrum.png")
    args = parser.parse_args()

    # read the transistor run and the parameters that the testbench wrote
    transistors = np.loadtxt(args.run / "transistor_samples.txt")
    parameters = load_parameters(args.run / "model_parameters.toml")
    count, tone_bin = SHORT_RECORD
    short = analyse(transistors, expected_bin=tone_bin)
    print(f"spectrum: transistors {count} samples, SFDR {short.sfdr_db:.2f} dB")

    # model records, without noise at 64 samples and with noise at 4096
    quiet = held_samples(parameters, count, tone_bin, noise=False, seed=SEED)
    quiet_result = analyse(quiet, expected_bin=tone_bin)
    print(f"spectrum: model {count} samples without noise, SFDR {quiet_result.sfdr_db:.2f} dB")
    long_count, long_bin = LONG_RECORD
    model = held_samples(parameters, long_count, long_bin, noise=True, seed=SEED)
    long = analyse(model, expected_bin=long_bin)
    print(f"spectrum: model {long_count} samples, SNDR {long.sndr_db:.2f} dB, SFDR {long.sfdr_db:.2f} dB")

    # plot both against frequency
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    frequency, level = spectrum_dbc(model, long_bin)
    axes.plot(frequency, level, color="0.6", linewidth=0.6,
              label=f"model, {long_count} samples with noise: SNDR {long.sndr_db:.1f} dB")
    frequency, level = spectrum_dbc(transistors, tone_bin)
    axes.plot(frequency, level, "o-", color="C0", markersize=3, linewidth=0.8,
              label=f"transistors, {count} samples: SFDR {short.sfdr_db:.1f} dB")
    frequency, level = spectrum_dbc(quiet, tone_bin)
    axes.plot(frequency, level, "s", color="C3", markersize=4, fillstyle="none",
              label=f"model, {count} samples without noise: SFDR {quiet_result.sfdr_db:.1f} dB")
    axes.set_xlim(0, SAMPLE_RATE_MHZ / 2)
    axes.set_ylim(-160, 10)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("level (dBc)")
    axes.set_title("Held samples of an 18.125 MHz tone at 40 MS/s, tt\n"
                   "transistors: OTA core extracted, rest schematic. Model: parameters from tt block runs", fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"spectrum: wrote {args.out} ({args.out.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
