#!/usr/bin/env python3
"""Spectrum of the held samples that the sfdr testbench echoed into its run.log."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

from vesh.spectrum import SpectrumError, analyse, read_held_samples, startup_residue  # noqa: E402

# 18.125 MHz at 40 MS/s: 29 cycles in 64 samples
SAMPLES = 64
TONE_BIN = 29


def main():
    run_folder = os.environ.get("SIGNOFF_DIR")
    if not run_folder:
        sys.exit("SIGNOFF_DIR is not set")
    try:
        samples = read_held_samples(os.path.join(run_folder, "run.log"), count=SAMPLES)
        result = analyse(samples, expected_bin=TONE_BIN)
        residue = startup_residue(samples, TONE_BIN, harmonics=5, head=8, fitted=48)
    except SpectrumError as error:
        sys.exit(f"error: {error}")
    print(f"spur_bin = {result.spur_bin}")
    print(f"sfdr_db = {result.sfdr_db:.2f}")
    print(f"sndr_db = {result.sndr_db:.2f}")
    print(f"startup_residue_uv = {1e6 * residue:.2f}")


if __name__ == "__main__":
    main()
