"""Datasheet plots from a fresh run."""

import argparse
import re
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image

ROOT = Path(__file__).resolve().parent.parent.parent
LIMITS = ROOT / "signoff/vesh.limits.toml"

# hold edges of bench/settle.sp and the instants of their final values, in ns
SETTLE_STEPS = {"step A (+FS)": (212.525, 262.525), "step B (-FS)": (276.025, 326.025)}
READ_NS = 10.0

SIZE_INCHES = (8, 5)
DPI = 100
plt.rcParams["axes.titlesize"] = 11


def read_columns(path):
    rows = [line.split() for line in path.read_text().splitlines()[1:] if line.strip()]
    return np.array(rows, dtype=float).T


def read_figures(log):
    figures = {}
    for line in log.read_text().splitlines():
        match = re.match(r"(\w+)\s*=\s*([-+.\deE]+)(\s|$)", line.strip())
        if match:
            figures[match[1]] = float(match[2])
    return figures


def limit(row):
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    entry = next(spec for spec in rows if spec["name"] == row)
    return entry.get("max", entry.get("min"))


def netlist_label(run):
    # The run's own netlist copies tell whether the OTA core came from its layout
    core = run / "netlists/ota_core.spice"
    if core.exists() and "extracted" in core.read_text().splitlines()[0]:
        return "OTA core extracted, rest schematic"
    return "schematic"


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)

    # reduce to a 64-colour palette, which keeps each file near 20 kB
    Image.open(path).convert("RGB").quantize(colors=64).save(path, optimize=True)
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)")


def phase_deg(response):
    return np.degrees(np.unwrap(np.angle(response)))


def settling(run, out):
    colors = {"tt": "tab:blue", "ss_hot": "tab:red"}
    styles = ["-", "--"]
    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    for corner, color in colors.items():
        time, output = read_columns(run / f"spec/settle/{corner}/settle_output.txt")
        time = time * 1e9
        reported = read_figures(run / f"spec/settle/{corner}/run.log")["error_mv"]
        worst = 0.0

        # compare each step with its value after the 50 ns hold
        for (label, (edge, final)), style in zip(SETTLE_STEPS.items(), styles):
            window = (time >= edge) & (time <= edge + 30)
            error_mv = 1e3 * np.abs(output[window] - np.interp(final, time, output))
            axes.semilogy(time[window] - edge, error_mv, style, color=color, lw=1.2,
                          label=f"{corner}, {label}")
            worst = max(worst, 1e3 * abs(np.interp(edge + READ_NS, time, output)
                                         - np.interp(final, time, output)))
        print(f"settle {corner}: {worst:.4f} mV at {READ_NS:g} ns (run printed {reported:g} mV)")

    axes.axhline(limit("settling"), color="k", lw=1, ls=":")
    axes.axvline(READ_NS, color="k", lw=1, ls="-.")
    axes.text(0.3, limit("settling") * 1.3, f"limit {limit('settling'):g} mV", fontsize=9)
    axes.text(READ_NS + 0.3, 3e2, f"read at {READ_NS:g} ns", fontsize=9)
    axes.set_xlim(0, 30)
    axes.set_ylim(1e-4, 2e3)
    axes.set_xlabel("time after the hold edge (ns)")
    axes.set_ylabel("|output error| (mV)")
    axes.set_title(f"Settling after the hold edge, tt and ss_hot ({netlist_label(run)})")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper right", fontsize=9)
    save(figure, out / "settling.png")


def ota_open_loop(run, out):
    frequency, real, imaginary = read_columns(run / "spec/ota_ac/tt/ota_open_loop.txt")
    response = real + 1j * imaginary
    gain_db = 20 * np.log10(np.abs(response))
    figures = read_figures(run / "spec/ota_ac/tt/run.log")
    print(f"ota_ac tt: {gain_db[0]:.2f} dB at {frequency[0]:g} Hz (run printed {figures['gain_db']:g} dB)")

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=SIZE_INCHES)
    top.semilogx(frequency, gain_db, color="tab:blue")
    top.axhline(limit("ota_gain"), color="k", lw=1, ls=":")
    top.text(2, limit("ota_gain") - 12, f"limit {limit('ota_gain'):g} dB min", fontsize=9)
    top.axvline(figures["ugf"], color="k", lw=1, ls="-.")
    top.text(figures["ugf"] * 1.15, 40, f"unity gain\n{figures['ugf_mhz']:.0f} MHz", fontsize=9)
    top.text(2, gain_db[0] - 12, f"{gain_db[0]:.1f} dB at {frequency[0]:g} Hz", fontsize=9)
    top.set_ylabel("gain (dB)")
    top.set_title(f"OTA open loop, tt ({netlist_label(run)})")
    bottom.semilogx(frequency, phase_deg(response), color="tab:red")
    bottom.axvline(figures["ugf"], color="k", lw=1, ls="-.")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    for axes in (top, bottom):
        axes.grid(True, which="both", alpha=0.3)
    save(figure, out / "ota_open_loop.png")


def loop_gain(run, out):
    frequency, real, imaginary = read_columns(run / "spec/loop/tt/loop_gain.txt")
    response = real + 1j * imaginary
    gain_db = 20 * np.log10(np.abs(response))
    phase = phase_deg(response)
    figures = read_figures(run / "spec/loop/tt/run.log")

    # first fall through 0 dB, as the testbench measures it
    index = np.nonzero((gain_db[:-1] > 0) & (gain_db[1:] <= 0))[0][0]
    span = slice(index, index + 2)
    crossover = np.exp(np.interp(0, gain_db[span][::-1], np.log(frequency[span])[::-1]))
    margin = 180 + np.interp(np.log(crossover), np.log(frequency), phase)
    print(f"loop tt: crossover {crossover / 1e6:.1f} MHz, margin {margin:.1f} deg "
          f"(run printed {figures['crossover_mhz']:g} MHz, {figures['pm_deg']:g} deg)")

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=SIZE_INCHES)
    top.semilogx(frequency, gain_db, color="tab:blue")
    top.axhline(0, color="k", lw=0.8)
    top.set_ylabel("loop gain (dB)")
    top.set_title(f"Hold-state loop gain, tt ({netlist_label(run)})")
    bottom.semilogx(frequency, phase, color="tab:red")
    bottom.axhline(-180, color="k", lw=0.8)
    bottom.annotate("", xy=(crossover, margin - 180), xytext=(crossover, -180),
                    arrowprops={"arrowstyle": "<->", "color": "k"})
    bottom.text(crossover / 1.3, -150, f"phase margin {margin:.1f} deg", fontsize=9, ha="right")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    for axes in (top, bottom):
        axes.axvline(crossover, color="k", lw=1, ls="-.")
        axes.grid(True, which="both", alpha=0.3)
    top.text(crossover * 1.2, 40, f"crossover\n{crossover / 1e6:.0f} MHz", fontsize=9)
    save(figure, out / "loop_gain.png")


def hold_noise(run, out):
    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    for folder, label, color in (("tt_temp_85", "tt, 85 C", "tab:red"), ("tt", "tt, 27 C", "tab:gray")):
        # join the two noise runs at 1 MHz
        low = read_columns(run / f"spec/noise/{folder}/noise_density_low.txt")
        high = read_columns(run / f"spec/noise/{folder}/noise_density_high.txt")
        frequency = np.concatenate([low[0][:-1], high[0]])
        density = np.concatenate([low[1][:-1], high[1]]) * 1e9
        figures = read_figures(run / f"spec/noise/{folder}/run.log")
        print(f"noise {label}: hold {figures['hold_uv']:g} uV, kT/C {figures['ktc_uv']:g} uV, "
              f"held sample {figures['noise_uv']:g} uV")
        axes.loglog(frequency, density, color=color,
                    label=f"{label}: hold {figures['hold_uv']:.1f} uV rms, "
                          f"with kT/C {figures['noise_uv']:.1f} uV rms")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("differential output noise (nV/\u221aHz)")
    axes.set_title(f"Output noise in hold, tt at 85 C and 27 C ({netlist_label(run)})")
    axes.text(0.02, 0.04, "From .noise in the hold state, not a periodic noise analysis.\n"
              "The held sample adds kT/C to the noise integrated from 1 kHz to 10 GHz.",
              transform=axes.transAxes, fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="upper right", fontsize=9)
    save(figure, out / "hold_noise.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--settle", type=Path, default=ROOT / "build/plots/settle",
                        help="signoff sim folder of settle at tt and ss_hot")
    parser.add_argument("--small-signal", type=Path, default=ROOT / "build/plots/small_signal",
                        help="signoff sim folder of ota_ac, loop and noise at tt")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    args = parser.parse_args()

    settling(args.settle, args.out)
    ota_open_loop(args.small_signal, args.out)
    loop_gain(args.small_signal, args.out)
    hold_noise(args.small_signal, args.out)


if __name__ == "__main__":
    main()
