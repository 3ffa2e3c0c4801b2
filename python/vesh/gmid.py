# gm/ID sweep of the sg13_lv devices

import argparse
import math
import shlex
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ngspice
from .tables import table_path, write_table

LENGTHS_UM = (0.13, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5, 0.75, 1.0, 1.5, 2.0)
VDS_V = (0.15, 0.2, 0.3, 0.6)
VGS_MAX_V = 1.2
VGS_STEP_V = 0.005
WIDTH_UM = 10.0
TEMP_C = 27.0
RAIL_V = 1.2
MAX_JOBS = 4
CORNERS = ("tt", "ss", "ff", "sf", "fs")

QUANTITIES = ("id", "gm", "gds", "cgg")


@dataclass(frozen=True)
class DeviceModel:
    """A four-terminal device as the sweep sees it.

    instance is one netlist line with {k}, {w} and {l} (um) on nodes d g s b.
    vectors names, for every quantity, the ngspice vectors (with {k}) whose
    sum gives it. id must be positive for either polarity.
    """

    name: str
    polarity: str
    corner: str
    instance: str
    vectors: dict
    header: tuple = ()
    osdi_files: tuple = ()


def kit_device(name, corner="tt"):
    if name not in ("sg13_lv_nmos", "sg13_lv_pmos"):
        raise ValueError(f"unknown kit device {name}")
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner}, expected one of {', '.join(CORNERS)}")
    library = ngspice.pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    if not library.is_file():
        raise ngspice.SimulationError(f"model library {library} not found")
    model = f"@n.x{{k}}.n{name}"

    # Total gate capacitance is the intrinsic cgg plus both overlaps, which matches Im(Ig)/(2 pi f) in AC.
    return DeviceModel(
        name=name,
        polarity="n" if name.endswith("nmos") else "p",
        corner=corner,
        instance=f"x{{k}} d g s b {name} w={{w}}u l={{l}}u",
        vectors={
            "id": (f"{model}[ids]",),
            "gm": (f"{model}[gm]",),
            "gds": (f"{model}[gds]",),
            "cgg": (f"{model}[cgg]", f"{model}[cgsol]", f"{model}[cgdol]"),
        },
        header=(f".lib {library} mos_{corner}",),
        osdi_files=ngspice.kit_osdi_files(),
    )


def vgs_points(vgs_max=VGS_MAX_V, step=VGS_STEP_V):
    count = int(round(vgs_max / step))
    return count + 1


def build_deck(device, vds, lengths_um, width_um, temp_c, vgs_max, vgs_step, data_file):
    # Keep the default abstol. A tighter one sends the PSP gate nodes into gmin stepping at 85 C, which is 100 times slower.
    lines = [f"gm/ID sweep of {device.name} at VDS {vds} V", ".options reltol=1e-6"]
    lines += list(device.header)
    lines.append(f".temp {temp_c}")

    # bias sources, source and bulk at the rail
    if device.polarity == "n":
        lines += ["vsrc s 0 0", "vg g s dc 0", f"vd d s dc {vds}"]
    elif device.polarity == "p":
        lines += [f"vsrc s 0 {RAIL_V}", "vg s g dc 0", f"vd s d dc {vds}"]
    else:
        raise ValueError(f"polarity of {device.name} must be n or p, not {device.polarity!r}")
    lines.append("vb b s 0")

    # one instance per length
    for k, length in enumerate(lengths_um):
        lines.append(device.instance.format(k=k, w=f"{width_um:g}", l=f"{length:g}"))

    # save and combine vectors
    raw = []
    lets = []
    names = []
    for k in range(len(lengths_um)):
        for quantity in QUANTITIES:
            vectors = [template.format(k=k) for template in device.vectors[quantity]]
            raw += vectors
            name = f"q_{quantity}_{k}"
            lets.append(f"let {name} = " + " + ".join(vectors))
            names.append(name)
    # Sweep down from strong inversion, because the operating point at VGS 0 often needs gmin stepping.
    lines += [".control", "save " + " ".join(raw), f"dc vg {vgs_max} 0 -{vgs_step}"]
    lines += lets
    lines += ["set wr_singlescale", "set wr_vecnames", "option numdgt=12", f"wrdata {data_file} " + " ".join(names)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def parse_wrdata(path, names, points):
    path = Path(path)
    if not path.is_file():
        raise ngspice.SimulationError(f"ngspice wrote no data file {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ngspice.SimulationError(f"{path} is empty")
    header = lines[0]
    if header[1:] != names:
        raise ngspice.SimulationError(f"{path} has columns {header[1:]}, expected {names}")
    try:
        data = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise ngspice.SimulationError(f"{path} holds a value that is not a number: {error}") from error
    if data.shape != (points, len(names) + 1):
        raise ngspice.SimulationError(f"{path} holds {data.shape} values, expected {(points, len(names) + 1)}")
    if not np.all(np.isfinite(data)):
        raise ngspice.SimulationError(f"{path} holds NaN or infinite values")
    return data


def sweep_one(device, vds, lengths_um, run_dir, width_um, temp_c, vgs_max, vgs_step):
    stem = f"{device.name}_vds{vds:.3f}".replace(".", "p")
    data_file = f"{stem}.dat"
    deck_text, names = build_deck(device, vds, lengths_um, width_um, temp_c, vgs_max, vgs_step, data_file)
    deck = run_dir / f"{stem}.sp"
    deck.write_text(deck_text)
    (run_dir / data_file).unlink(missing_ok=True)
    ngspice.run_deck(deck, run_dir)
    data = parse_wrdata(run_dir / data_file, names, vgs_points(vgs_max, vgs_step))

    # derive table rows
    data = data[np.argsort(data[:, 0])]
    vgs = data[:, 0]
    rows = []
    for k, length in enumerate(lengths_um):
        column = {q: data[:, 1 + k * len(QUANTITIES) + i] for i, q in enumerate(QUANTITIES)}
        for name in ("id", "gm", "gds", "cgg"):
            if np.any(column[name] <= 0):
                raise ngspice.SimulationError(
                    f"{device.name} at L {length} um, VDS {vds} V gives {name} at or below zero"
                )
        id_w = column["id"] / width_um * 1e6
        gm_id = column["gm"] / column["id"]
        gm_gds = column["gm"] / column["gds"]
        ft = column["gm"] / (2 * math.pi * column["cgg"]) / 1e9
        for i in range(len(vgs)):
            rows.append((
                length, vds, round(vgs[i], 6), column["id"][i], column["gm"][i], column["gds"][i],
                column["cgg"][i], id_w[i], gm_id[i], gm_gds[i], ft[i],
            ))
    return rows


def sweep(device, out_dir, lengths_um=LENGTHS_UM, vds_values=VDS_V, width_um=WIDTH_UM,
          temp_c=TEMP_C, vgs_max=VGS_MAX_V, vgs_step=VGS_STEP_V, jobs=MAX_JOBS, command=None):
    """Sweep one device and write its table, returning the table path."""
    if not 1 <= jobs <= MAX_JOBS:
        raise ValueError(f"jobs must be 1 to {MAX_JOBS}")
    out_dir = Path(out_dir)
    run_dir = out_dir / f"run_{device.name}_{device.corner}"
    run_dir.mkdir(parents=True, exist_ok=True)
    ngspice.write_spiceinit(run_dir, device.osdi_files)

    # Remove the previous table first, so a failed sweep leaves none behind.
    table = table_path(out_dir, device.name, device.corner)
    table.unlink(missing_ok=True)

    # run one deck per VDS
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [
            pool.submit(sweep_one, device, vds, lengths_um, run_dir, width_um, temp_c, vgs_max, vgs_step)
            for vds in vds_values
        ]
        rows = [row for future in futures for row in future.result()]

    # write table
    meta = {
        "device": device.name,
        "polarity": device.polarity,
        "corner": device.corner,
        "temp_c": f"{temp_c:g}",
        "w_um": f"{width_um:g}",
    }
    comments = [f"gm/ID table of {device.name}, generated by ngspice, never edit"]
    if command:
        comments.append(f"command: {command}")
    return write_table(table, meta, rows, comments)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vesh.gmid", description="Build gm/ID tables of sg13_lv_nmos and sg13_lv_pmos.")
    parser.add_argument("--out", required=True, help="folder for decks and tables (under build/)")
    parser.add_argument("--corner", default="tt", choices=CORNERS)
    parser.add_argument("--temp", type=float, default=TEMP_C, help="temperature in C")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"parallel ngspice runs, at most {MAX_JOBS}")
    args = parser.parse_args(argv)
    command = "python3 -m vesh.gmid " + shlex.join(sys.argv[1:] if argv is None else argv)

    start = time.monotonic()
    try:
        for name in ("sg13_lv_nmos", "sg13_lv_pmos"):
            print(f"sweeping {name} at {args.corner}, {args.temp:g} C", flush=True)
            path = sweep(kit_device(name, args.corner), args.out, temp_c=args.temp, jobs=args.jobs, command=command)
            print(f"wrote {path}", flush=True)
    except (ngspice.SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"sweep_s = {time.monotonic() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
