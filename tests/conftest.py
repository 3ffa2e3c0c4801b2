# Shared test fixtures

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from vesh.gmid import DeviceModel  # noqa: E402
from vesh.tables import write_table  # noqa: E402

CASES = ROOT / "tests" / "cases"

# Fixed thermal voltage so the known answer does not depend on .temp
UT = 0.025865


class Ekv:
    """EKV drain current with constant output conductance and a fixed gate capacitance."""

    def __init__(self, polarity, vt, slope, i0, lam, cox_f_per_um):
        self.polarity = polarity
        self.vt = vt
        self.slope = slope
        self.i0 = i0
        self.lam = lam
        self.cox = cox_f_per_um

    def x(self, vgs):
        return (np.asarray(vgs) - self.vt) / (2 * self.slope * UT)

    def id(self, vgs, vds, w_um, l_um):
        f = np.logaddexp(0, self.x(vgs))
        return self.i0 * w_um / l_um * f**2 * (1 + self.lam * vds)

    def gm_id(self, vgs):
        x = self.x(vgs)
        return 1 / (1 + np.exp(-x)) / (self.slope * UT * np.logaddexp(0, x))

    def gm_gds(self, vgs, vds):
        return self.gm_id(vgs) * (1 + self.lam * vds) / self.lam

    def ft_ghz(self, vgs, vds, w_um, l_um):
        gm = self.gm_id(vgs) * self.id(vgs, vds, w_um, l_um)
        return gm / (2 * math.pi * self.cox * w_um) / 1e9

    def id_w_ua_um(self, vgs, vds, l_um):
        return self.id(vgs, vds, 1.0, l_um) * 1e6

    def vgs_at(self, gm_id):
        from scipy.optimize import brentq

        return brentq(lambda v: self.gm_id(v) - gm_id, self.vt - 0.4, self.vt + 1.5, xtol=1e-12)

    def subcircuit(self, name):
        """Netlist of the device, which reports gm and gds on nodes as the OSDI model does."""
        tau = 2 * self.slope * UT
        vgs, vds = ("v(g,s)", "v(d,s)") if self.polarity == "n" else ("v(s,g)", "v(s,d)")
        f = f"ln(1+exp(({vgs}-{self.vt})/{tau}))"
        sigma = f"(1/(1+exp(-({vgs}-{self.vt})/{tau})))"
        scale = f"{self.i0}*(w/l)"
        channel = ("vsense d di 0", "bch di s") if self.polarity == "n" else ("vsense di d 0", "bch s di")
        return (
            f".subckt {name} d g s b w=1 l=1",
            channel[0],
            f"{channel[1]} i = {scale}*{f}**2*(1+{self.lam}*{vds})",
            f"bgm ngm 0 v = {scale}*2*{f}*{sigma}/{tau}*(1+{self.lam}*{vds})",
            f"bgds ngds 0 v = {scale}*{f}**2*{self.lam}",
            f"cg g s {{w*1e6*{self.cox}}}",
            ".ends",
        )

    def device(self, name):
        return DeviceModel(
            name=name,
            polarity=self.polarity,
            corner="synthetic",
            instance=f"x{{k}} d g s b {name} w={{w}}u l={{l}}u",
            vectors={
                "id": ("i(v.x{k}.vsense)",),
                "gm": ("v(x{k}.ngm)",),
                "gds": ("v(x{k}.ngds)",),
                "cgg": ("@c.x{k}.cg[capacitance]",),
            },
            header=self.subcircuit(name),
        )

    def rows(self, lengths, vds_values, width_um=10.0, vgs=None):
        vgs = np.round(np.arange(0, 241) * 0.005, 6) if vgs is None else vgs
        rows = []
        for length in lengths:
            for vds in vds_values:
                current = self.id(vgs, vds, width_um, length)
                gm = self.gm_id(vgs) * current
                gds = current * self.lam / (1 + self.lam * vds)
                cgg = np.full_like(vgs, self.cox * width_um)
                for i in range(len(vgs)):
                    rows.append((
                        length, vds, vgs[i], current[i], gm[i], gds[i], cgg[i],
                        current[i] / width_um * 1e6, gm[i] / current[i], gm[i] / gds[i],
                        gm[i] / (2 * math.pi * cgg[i]) / 1e9,
                    ))
        return rows


EKV_N = Ekv("n", vt=0.40, slope=1.3, i0=0.5e-6, lam=0.2, cox_f_per_um=2.0e-15)
EKV_P = Ekv("p", vt=0.45, slope=1.4, i0=0.2e-6, lam=0.1, cox_f_per_um=2.5e-15)


@pytest.fixture
def ekv_n():
    return EKV_N


@pytest.fixture
def ekv_p():
    return EKV_P


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def analytic_tables(tmp_path):
    """Write analytic tables under the kit device names, with no simulator involved."""
    folder = tmp_path / "tables"
    folder.mkdir()
    meta = {"corner": "tt", "temp_c": "27", "w_um": "10"}
    for name, model in (("sg13_lv_nmos", EKV_N), ("sg13_lv_pmos", EKV_P)):
        rows = model.rows((0.13, 0.5, 1.0), (0.2, 0.3, 0.6))
        write_table(folder / f"{name}_tt.csv", {"device": name, **meta}, rows, ["analytic test table"])
    return folder


@pytest.fixture(scope="session")
def kit_tables(tmp_path_factory):
    """Sweep the kit devices once for the whole session."""
    from vesh.gmid import kit_device, sweep

    folder = tmp_path_factory.mktemp("kit_gmid")
    paths = {}
    for name in ("sg13_lv_nmos", "sg13_lv_pmos"):
        paths[name] = sweep(kit_device(name, "tt"), folder)
    return paths
