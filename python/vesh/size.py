# OTA sizing from gm/ID tables

import argparse
import csv
import io
import shlex
import sys
import tomllib
from pathlib import Path

from .tables import TableError, load_table

DEVICE_TYPES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
FIELDS = ("name", "type", "role", "gm_id", "l_um", "id_ua", "vds")
NUMBERS = ("gm_id", "l_um", "id_ua", "vds")
OUTPUT = (
    "name", "type", "role", "l_um", "vds_v", "gm_id", "id_ua", "id_w_ua_um", "w_um",
    "vgs_v", "gm_us", "gm_gds", "ft_ghz",
)


class PlanError(ValueError):
    pass


def read_plan(path):
    path = Path(path)
    if not path.is_file():
        raise PlanError(f"plan {path} not found")
    try:
        plan = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise PlanError(f"plan {path} is not valid TOML: {error}") from error
    stray = sorted(set(plan) - {"corner", "device"})
    if stray:
        raise PlanError(f"plan {path} has unknown top-level keys {', '.join(stray)}")
    devices = plan.get("device")
    if not isinstance(devices, list) or not devices:
        raise PlanError(f"plan {path} has no [[device]] entries")

    # check every device entry
    names = set()
    for index, device in enumerate(devices, start=1):
        label = f"device {index} ({device.get('name', 'unnamed')})"
        missing = [key for key in FIELDS if key not in device]
        if missing:
            raise PlanError(f"{path}: {label} lacks {', '.join(missing)}")
        unknown = sorted(set(device) - set(FIELDS))
        if unknown:
            raise PlanError(f"{path}: {label} has unknown keys {', '.join(unknown)}")
        if device["type"] not in DEVICE_TYPES:
            raise PlanError(f"{path}: {label} has type {device['type']!r}, expected nmos or pmos")
        for key in NUMBERS:
            value = device[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
                raise PlanError(f"{path}: {label} needs a positive number for {key}, not {value!r}")
        if device["name"] in names:
            raise PlanError(f"{path}: device name {device['name']} appears twice")
        names.add(device["name"])
    return plan


def size_devices(plan, tables_dir):
    corner = plan.get("corner", "tt")
    tables = {}
    results = []
    for device in plan["device"]:
        kind = DEVICE_TYPES[device["type"]]
        if kind not in tables:
            tables[kind] = load_table(tables_dir, kind, corner)
        table = tables[kind]
        try:
            point = table.lookup(device["l_um"], device["vds"], device["gm_id"])
        except TableError as error:
            raise PlanError(f"device {device['name']}: {error}") from error
        width = round(device["id_ua"] / point.id_w_ua_um, 2)
        if width <= 0:
            raise PlanError(f"device {device['name']} rounds to zero width")
        results.append({
            "name": device["name"],
            "type": device["type"],
            "role": device["role"],
            "l_um": device["l_um"],
            "vds_v": device["vds"],
            "gm_id": device["gm_id"],
            "id_ua": device["id_ua"],
            "id_w_ua_um": round(point.id_w_ua_um, 4),
            "w_um": width,
            "vgs_v": round(point.vgs_v, 4),
            "gm_us": round(device["gm_id"] * device["id_ua"], 1),
            "gm_gds": round(point.gm_gds, 2),
            "ft_ghz": round(point.ft_ghz, 3),
        })
    return results, tables


def format_csv(results, comments):
    buffer = io.StringIO()
    for text in comments:
        buffer.write(f"# {text}\n")
    writer = csv.DictWriter(buffer, fieldnames=OUTPUT, lineterminator="\n")
    writer.writeheader()
    writer.writerows(results)
    return buffer.getvalue()


def format_table(results):
    widths = {key: max(len(key), *(len(str(row[key])) for row in results)) for key in OUTPUT}
    lines = ["  ".join(key.ljust(widths[key]) for key in OUTPUT)]
    lines += ["  ".join(str(row[key]).ljust(widths[key]) for key in OUTPUT) for row in results]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vesh.size", description="Size OTA devices from gm/ID tables.")
    parser.add_argument("plan", help="TOML plan of devices")
    parser.add_argument("--tables", required=True, help="folder of gm/ID tables")
    parser.add_argument("--out", required=True, help="CSV file to write")
    args = parser.parse_args(argv)
    command = "python3 -m vesh.size " + shlex.join(sys.argv[1:] if argv is None else argv)

    try:
        plan = read_plan(args.plan)
        results, tables = size_devices(plan, args.tables)
    except (PlanError, TableError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # write sizes with their provenance
    sources = ", ".join(
        f"{table.path.name} ({table.meta.get('temp_c', '?')} C, swept at W {table.meta.get('w_um', '?')} um)"
        for table in tables.values()
    )
    comments = [
        "Generated file. Edit the plan and rerun the command below instead.",
        "W is ID over ID/W from the gm/ID tables, rounded to 0.01 um. PMOS vgs_v and vds_v are magnitudes.",
        f"command: {command}",
        f"plan: {args.plan}",
        f"tables: {sources}",
    ]
    Path(args.out).write_text(format_csv(results, comments))
    print(format_table(results))
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
