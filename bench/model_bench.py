#!/usr/bin/env python3
"""Model testbench: block runs, the 64-sample transistor run and the behavioural model at one corner."""
import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

import numpy as np  # noqa: E402

from vesh.characterise import CharacterisationError, figure, records, rewrite_deck, run_deck  # noqa: E402
from vesh.model import ModelError, figures, load_parameters  # noqa: E402
from vesh.spectrum import SpectrumError, analyse, read_held_samples  # noqa: E402

CELLS = ("bootstrap_switch", "sampler", "ota_core", "bias_gen", "clock_gen")
BENCH = ROOT / "bench"

# the sfdr testbench's tone: 29 cycles in 64 samples at 40 MS/s
SAMPLE_RATE = 40e6
SAMPLES = 64
TONE_BIN = 29
COMMON_MODE = 0.6
SOURCE_OHM = 50.0
READ_S = 10e-9


def progress(text):
    print(text, file=sys.stderr, flush=True)


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise CharacterisationError(f"{', '.join(missing)} not set; run this testbench through signoff")
    return {name: os.environ[name] for name in names}


def simulate(env, template, name, substitutions=()):
    text, found = rewrite_deck(BENCH / template, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], CELLS)
    for old, new in substitutions:
        if old not in text:
            raise CharacterisationError(f"{template} holds no {old!r} to set")
        text = text.replace(old, new)
    progress(f"model: {name} from {template} ({', '.join(found)})")
    log = run_deck(text, env["SIGNOFF_DIR"], name)
    progress(f"model: {name} done")
    return log


# block runs

def switch_table(log):
    rows = records(log, "switch_level", 5, count=9, source="switch run")
    level = [row[1] for row in rows]
    ron_p = [row[2] for row in rows]
    ron_n = {round(row[3], 6): row[4] for row in rows}
    mirror = max(abs(ron_n[round(v, 6)] - r) for v, r in zip(level, ron_p) if round(v, 6) in ron_n)
    track, lag, vcmt = records(log, "track_window", 3, count=1, source="switch run")[0]
    return level, ron_p, mirror, track, lag, vcmt


def caps_table(log, level):
    top_ohm = records(log, "top_switch", 1, count=1, source="caps run")[0][0]
    rows = records(log, "cap_level", 4, count=9, source="caps run")
    cap_level = [row[1] for row in rows]
    sample_f = float(np.mean([row[2] for row in rows]))
    bottom_f = np.interp(level, cap_level, [row[3] for row in rows])
    return top_ohm, sample_f, [float(value) for value in bottom_f]


def hold_table(log):
    rows = sorted(records(log, "hold_level", 5, count=11, source="hold run"), key=lambda row: row[1])
    step = records(log, "step_point", 2, count=121, source="hold run")
    return {
        "input_v": [row[1] for row in rows],
        "settled_v": [row[1] + 1e-6 * row[4] for row in rows],
        "read_v": [row[1] + 1e-6 * row[3] for row in rows],
        "start_v": 1e-6 * float(np.mean([row[2] for row in rows])),
        "step_time_s": [row[0] for row in step],
        "step_v": [row[1] for row in step],
    }


def noise_terms(log):
    lines = [line for line in log.splitlines() if line.startswith("feedback factor")]
    if len(lines) != 1:
        raise CharacterisationError(f"noise run holds {len(lines)} feedback factor lines, expected one")
    words = lines[0].replace(",", " ").split()
    try:
        top_f = float(words[words.index("plate") + 1])
    except (ValueError, IndexError):
        raise CharacterisationError(f"noise run: top-plate capacitance not read from {lines[0]!r}") from None
    return top_f, figure(log, "hold_uv", source="noise run") * 1e-6, figure(log, "ktc_uv", source="noise run")


def transistor_samples(folder):
    samples = read_held_samples(folder / "transistors.log", count=SAMPLES)
    np.savetxt(folder / "transistor_samples.txt", samples, header="held differential output, V")
    return samples


# parameter file

def toml_value(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    return repr(float(value))


def write_parameters(path, sections, top):
    lines = ["# Behavioural model parameters from this corner's block runs, written by bench/model_bench.py"]
    lines += [f"{key} = {toml_value(value)}" for key, value in top.items()]
    for name, values in sections.items():
        lines += ["", f"[{name}]"] + [f"{key} = {toml_value(value)}" for key, value in values.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--blocks-only", action="store_true",
                        help="run the block runs and the model, without the 64-sample transistor run")
    args = parser.parse_args(argv)
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)

    # run the long transients two at a time, then the capacitances at the switch run's VCMT
    decks = {"hold": "model_hold.sp", "noise": "noise.sp", "switch": "model_switch.sp"}
    if not args.blocks_only:
        decks = {"transistors": "sfdr.sp", **decks}
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {name: pool.submit(simulate, env, deck, name) for name, deck in decks.items()}
        logs = {name: job.result() for name, job in jobs.items()}
    level, switch_ohm, mirror, track_s, lag_s, vcmt = switch_table(logs["switch"])
    logs["caps"] = simulate(env, "model_caps.sp", "caps", [(".param vcmt=0.44 ", f".param vcmt={vcmt:.6f} ")])
    top_ohm, sample_f, bottom_f = caps_table(logs["caps"], level)
    top_f, hold_v, noise_ktc_uv = noise_terms(logs["noise"])
    hold = hold_table(logs["hold"])

    # parameters of this corner
    parameters = folder / "model_parameters.toml"
    write_parameters(parameters, {
        "clock": {"sample_rate_hz": SAMPLE_RATE, "track_s": track_s, "read_s": READ_S},
        "input": {"common_mode_v": COMMON_MODE, "source_ohm": SOURCE_OHM},
        "track": {"level_v": level, "switch_ohm": switch_ohm, "bottom_f": bottom_f,
                  "sample_f": sample_f, "top_ohm": top_ohm, "top_f": top_f},
        "hold": hold,
        "noise": {"hold_v": hold_v},
    }, {"corner": env["SIGNOFF_CORNER"], "temperature_k": float(env["SIGNOFF_TEMP"]) + 273.15})

    # model, then the transistors against it
    model = figures(load_parameters(parameters), seed=seed)
    values = {"sndr_db": model.sndr_4096_db}
    if not args.blocks_only:
        transistors = analyse(transistor_samples(folder), expected_bin=TONE_BIN)
        values.update({
            "sfdr_agreement_db": abs(model.sfdr_64_db - transistors.sfdr_db),
            "transistor_sfdr_db": transistors.sfdr_db,
            "transistor_spur_bin": transistors.spur_bin,
        })

    # figures
    values.update({
        "model_sfdr_db": model.sfdr_64_db,
        "model_spur_bin": model.spur_bin_64,
        "model_hd3_dbc": model.hd3_64_dbc,
        "model_sfdr_4096_db": model.sfdr_4096_db,
        "ktc_uv": model.ktc_uv,
        "hold_uv": model.hold_uv,
        "model_noise_uv": model.noise_uv,
        "noise_bench_ktc_uv": noise_ktc_uv,
        "switch_ohm_mid": float(np.interp(COMMON_MODE, level, switch_ohm)),
        "switch_ohm_span": max(switch_ohm) - min(switch_ohm),
        "switch_mirror_ohm": mirror,
        "top_ohm": top_ohm,
        "sample_pf": sample_f * 1e12,
        "bottom_ff": float(np.mean(bottom_f)) * 1e15,
        "top_plate_pf": top_f * 1e12,
        "track_ns": track_s * 1e9,
        "sample_lag_ns": lag_s * 1e9,
        "slew_v_per_ns": model.slew_v_per_ns,
        "tau_ns": model.tau_ns,
        "settle_start_ns": model.start_ns,
        "slow_residue_uv": model.slow_residue_uv,
        "settle_fit_uv": model.settle_fit_uv,
        "hold_gain": model.hold_gain,
        "hold_offset_mv": model.offset_mv,
    })
    for name, value in values.items():
        if not math.isfinite(value):
            raise ModelError(f"figure {name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (CharacterisationError, ModelError, SpectrumError) as error:
        sys.exit(f"error: {error}")
