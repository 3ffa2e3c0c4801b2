# gm/ID table files

import math
import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

COLUMNS = (
    "l_um", "vds_v", "vgs_v", "id_a", "gm_s", "gds_s", "cgg_f",
    "id_w_ua_um", "gm_id", "gm_gds", "ft_ghz",
)

MIN_POINTS = 8


class TableError(ValueError):
    pass


def table_path(folder, device, corner="tt"):
    return Path(folder) / f"{device}_{corner}.csv"


def write_table(path, meta, rows, comments=()):
    """Write rows (sequences in COLUMNS order) through a temporary file."""
    path = Path(path)
    lines = [f"# {text}" for text in comments]
    lines += [f"# {key} = {value}" for key, value in meta.items()]
    lines.append(f"# rows = {len(rows)}")
    lines.append(",".join(COLUMNS))
    for row in rows:
        if len(row) != len(COLUMNS):
            raise TableError(f"row with {len(row)} values, expected {len(COLUMNS)}")
        lines.append(",".join(f"{value:.9g}" for value in row))
    partial = path.with_name(path.name + ".partial")
    partial.write_text("\n".join(lines) + "\n")
    os.replace(partial, path)
    return path


@dataclass(frozen=True)
class Point:
    vgs_v: float
    id_w_ua_um: float
    gm_gds: float
    ft_ghz: float


@dataclass(frozen=True)
class Curve:
    l_um: float
    vds_v: float
    vgs_v: np.ndarray
    id_w_ua_um: np.ndarray
    gm_id: np.ndarray
    gm_gds: np.ndarray
    ft_ghz: np.ndarray

    def monotonic_part(self):
        """Return the index range from the gm/ID peak to strong inversion."""
        start = int(np.argmax(self.gm_id))
        stop = start + 1
        while stop < len(self.gm_id) and self.gm_id[stop] < self.gm_id[stop - 1]:
            stop += 1
        return start, stop

    def at_gm_id(self, gm_id):
        start, stop = self.monotonic_part()
        falling = self.gm_id[start:stop]
        if stop - start < 2:
            raise TableError(f"no falling gm/ID range at L {self.l_um} um, VDS {self.vds_v} V")
        peak, low = falling[0], falling[-1]
        if not low <= gm_id <= peak:
            raise TableError(
                f"gm/ID {gm_id} is outside {low:.3f} to {peak:.3f} at L {self.l_um} um, VDS {self.vds_v} V"
            )

        # interpolate VGS in gm/ID, then each quantity in VGS
        vgs = float(np.interp(gm_id, falling[::-1], self.vgs_v[start:stop][::-1]))
        window = slice(start, stop)
        id_w = math.exp(np.interp(vgs, self.vgs_v[window], np.log(self.id_w_ua_um[window])))
        ft = math.exp(np.interp(vgs, self.vgs_v[window], np.log(self.ft_ghz[window])))
        gm_gds = float(np.interp(vgs, self.vgs_v[window], self.gm_gds[window]))
        return Point(vgs_v=vgs, id_w_ua_um=id_w, gm_gds=gm_gds, ft_ghz=ft)


class GmidTable:
    def __init__(self, path):
        self.path = Path(path)
        if not self.path.is_file():
            raise TableError(f"gm/ID table {self.path} not found (build it with python3 -m vesh.gmid)")
        self.meta = {}
        self.curves = {}
        self._parse(self.path.read_text())

    def _fail(self, text):
        raise TableError(f"{self.path}: {text}")

    def _parse(self, text):
        lines = text.splitlines()
        header_index = None
        for index, line in enumerate(lines):
            if line.startswith("#"):
                if "=" in line:
                    key, value = line[1:].split("=", 1)
                    self.meta[key.strip()] = value.strip()
                continue
            header_index = index
            break
        if header_index is None:
            self._fail("no column header, the file is empty or truncated")
        if tuple(lines[header_index].split(",")) != COLUMNS:
            self._fail(f"column header is {lines[header_index]!r}, expected {','.join(COLUMNS)}")
        if not self.meta.get("rows", "").isdigit():
            self._fail("no row count in the header")

        # parse rows
        body = [line for line in lines[header_index + 1:] if line.strip()]
        if len(body) != int(self.meta["rows"]):
            self._fail(f"{len(body)} rows where the header promises {self.meta['rows']}, the file is truncated")
        data = np.empty((len(body), len(COLUMNS)))
        for number, line in enumerate(body, start=header_index + 2):
            fields = line.split(",")
            if len(fields) != len(COLUMNS):
                self._fail(f"line {number} has {len(fields)} fields, expected {len(COLUMNS)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                self._fail(f"line {number} is not numeric: {line!r}")
            if not all(math.isfinite(value) for value in values):
                self._fail(f"line {number} holds NaN or infinite values: {line!r}")
            data[number - header_index - 2] = values
        column = {name: data[:, index] for index, name in enumerate(COLUMNS)}
        for name in ("id_a", "id_w_ua_um", "gm_id", "cgg_f", "ft_ghz"):
            if np.any(column[name] <= 0):
                self._fail(f"column {name} holds values at or below zero")

        # split into curves
        keys = sorted(set(zip(column["l_um"], column["vds_v"])))
        for l_um, vds in keys:
            mask = (column["l_um"] == l_um) & (column["vds_v"] == vds)
            vgs = column["vgs_v"][mask]
            if len(vgs) < MIN_POINTS:
                self._fail(f"only {len(vgs)} points at L {l_um} um, VDS {vds} V")
            if np.any(np.diff(vgs) <= 0):
                self._fail(f"VGS column is not strictly increasing at L {l_um} um, VDS {vds} V")
            self.curves[(l_um, vds)] = Curve(
                l_um=l_um,
                vds_v=vds,
                vgs_v=vgs,
                id_w_ua_um=column["id_w_ua_um"][mask],
                gm_id=column["gm_id"][mask],
                gm_gds=column["gm_gds"][mask],
                ft_ghz=column["ft_ghz"][mask],
            )

    @property
    def lengths(self):
        return sorted({float(key[0]) for key in self.curves})

    @property
    def vds_values(self):
        return sorted({float(key[1]) for key in self.curves})

    def curve(self, l_um, vds):
        for (length, drain), curve in self.curves.items():
            if math.isclose(length, l_um, rel_tol=1e-6) and math.isclose(drain, vds, rel_tol=1e-6):
                return curve
        raise TableError(
            f"{self.path}: no curve at L {l_um} um, VDS {vds} V "
            f"(L values {self.lengths}, VDS values {self.vds_values})"
        )

    def lookup(self, l_um, vds, gm_id):
        return self.curve(l_um, vds).at_gm_id(gm_id)


def load_table(folder, device, corner="tt"):
    return GmidTable(table_path(folder, device, corner))
