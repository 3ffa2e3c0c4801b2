# gm/ID sweep and table reader tests

import math
import os

import numpy as np
import pytest

from vesh import ngspice
from vesh.gmid import LENGTHS_UM, VDS_V, DeviceModel, parse_wrdata, sweep
from vesh.tables import COLUMNS, GmidTable, TableError, load_table

LENGTHS = (0.5, 1.0, 2.0)
DRAINS = (0.2, 0.6)
CHECK_VGS = (0.2, 0.35, 0.5, 0.7, 1.0)
CHECK_GM_ID = (6.0, 10.0, 16.0, 22.0)


def relative_error(value, expected):
    return abs(value / expected - 1)


@pytest.fixture(scope="module")
def synthetic_tables(tmp_path_factory):
    from conftest import EKV_N, EKV_P

    folder = tmp_path_factory.mktemp("synthetic")
    return {
        "n": (EKV_N, GmidTable(sweep(EKV_N.device("ekv_n"), folder, LENGTHS, DRAINS, jobs=2))),
        "p": (EKV_P, GmidTable(sweep(EKV_P.device("ekv_p"), folder, LENGTHS, DRAINS, jobs=2))),
    }


# synthetic device with a known answer

@pytest.mark.parametrize("polarity", ["n", "p"])
def test_synthetic_sweep_matches_formula(synthetic_tables, polarity):
    model, table = synthetic_tables[polarity]
    assert table.lengths == list(LENGTHS)
    assert table.vds_values == list(DRAINS)
    for l_um in LENGTHS:
        for vds in DRAINS:
            curve = table.curve(l_um, vds)
            for vgs in CHECK_VGS:
                index = int(np.argmin(abs(curve.vgs_v - vgs)))
                assert curve.vgs_v[index] == pytest.approx(vgs, abs=1e-9)
                assert relative_error(curve.gm_id[index], model.gm_id(vgs)) < 0.01
                assert relative_error(curve.id_w_ua_um[index], model.id_w_ua_um(vgs, vds, l_um)) < 0.01
                assert relative_error(curve.gm_gds[index], model.gm_gds(vgs, vds)) < 0.01
                assert relative_error(curve.ft_ghz[index], model.ft_ghz(vgs, vds, 10.0, l_um)) < 0.01
    print(f"{polarity}-type synthetic device recovered at {len(CHECK_VGS)} VGS points per curve")


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_synthetic_lookup_inverts_gm_id(synthetic_tables, polarity):
    model, table = synthetic_tables[polarity]
    for gm_id in CHECK_GM_ID:
        vgs = model.vgs_at(gm_id)
        point = table.lookup(1.0, 0.2, gm_id)
        assert point.vgs_v == pytest.approx(vgs, abs=1e-3)
        assert relative_error(point.id_w_ua_um, model.id_w_ua_um(vgs, 0.2, 1.0)) < 0.01
        assert relative_error(point.gm_gds, model.gm_gds(vgs, 0.2)) < 0.01
        assert relative_error(point.ft_ghz, model.ft_ghz(vgs, 0.2, 10.0, 1.0)) < 0.01
        print(f"gm/ID {gm_id}: VGS {point.vgs_v:.4f} V, ID/W {point.id_w_ua_um:.4g} uA/um")


def test_synthetic_length_scaling(synthetic_tables):
    _, table = synthetic_tables["n"]
    short = table.lookup(0.5, 0.6, 12.0).id_w_ua_um
    long = table.lookup(2.0, 0.6, 12.0).id_w_ua_um
    assert short / long == pytest.approx(4.0, rel=0.01)


def test_lookup_outside_monotonic_range(synthetic_tables):
    _, table = synthetic_tables["n"]
    with pytest.raises(TableError, match="outside"):
        table.lookup(1.0, 0.2, 60.0)
    with pytest.raises(TableError, match="outside"):
        table.lookup(1.0, 0.2, 0.5)
    with pytest.raises(TableError, match="no curve"):
        table.lookup(0.7, 0.2, 12.0)


# kit devices

@pytest.mark.parametrize("name", ["sg13_lv_nmos", "sg13_lv_pmos"])
def test_kit_table_grid(kit_tables, name):
    table = GmidTable(kit_tables[name])
    for l_um in (0.13, 0.2, 0.3, 0.5, 1.0, 2.0):
        assert any(math.isclose(l_um, length) for length in table.lengths)
    assert table.vds_values == [0.15, 0.2, 0.3, 0.6]
    for curve in table.curves.values():
        assert curve.vgs_v[0] == 0.0 and curve.vgs_v[-1] == pytest.approx(1.2)
        assert np.max(np.diff(curve.vgs_v)) <= 0.010 + 1e-9
    print(f"{name}: L {table.lengths} um, VDS {table.vds_values} V")


@pytest.mark.parametrize("name", ["sg13_lv_nmos", "sg13_lv_pmos"])
def test_kit_gm_is_derivative_of_id(kit_tables, name):
    table = GmidTable(kit_tables[name])
    for l_um in (0.13, 0.5, 2.0):
        curve = table.curve(l_um, 0.3)
        slope = np.gradient(np.log(curve.id_w_ua_um), curve.vgs_v)
        inside = (curve.gm_id > 5) & (curve.gm_id < 25)
        worst = np.max(abs(slope[inside] / curve.gm_id[inside] - 1))
        print(f"{name} L {l_um}: gm against dln(ID)/dVGS within {100 * worst:.2f} %")
        assert worst < 0.02


@pytest.mark.parametrize("name", ["sg13_lv_nmos", "sg13_lv_pmos"])
def test_kit_gds_is_derivative_of_id(tmp_path, name):
    from vesh.gmid import kit_device

    step = 0.004
    table = GmidTable(sweep(kit_device(name), tmp_path, (1.0,), (0.3 - step / 2, 0.3 + step / 2), jobs=2))
    low, high = (table.curve(1.0, vds) for vds in table.vds_values)
    current = np.array([row[3] for row in _rows(table.path)])
    count = len(low.vgs_v)
    difference = (current[count:] - current[:count]) / step
    gds = np.array([row[5] for row in _rows(table.path)])
    mean = (gds[count:] + gds[:count]) / 2
    inside = (low.vgs_v > 0.4) & (low.vgs_v < 1.0)
    worst = np.max(abs(difference[inside] / mean[inside] - 1))
    print(f"{name}: gds against dID/dVDS within {100 * worst:.2f} %")
    assert worst < 0.03


def test_kit_cgg_matches_ac(kit_tables, tmp_path):
    ngspice.write_spiceinit(tmp_path, ngspice.kit_osdi_files())
    library = ngspice.pdk_root() / "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
    deck = tmp_path / "cgg.sp"
    deck.write_text("\n".join([
        "gate capacitance from AC",
        f".lib {library} mos_tt",
        ".temp 27",
        "vd d 0 0.3",
        "vg g 0 dc 0.6 ac 1",
        "x0 d g 0 0 sg13_lv_nmos w=10u l=0.5u",
        ".control",
        "ac lin 1 1e6 1e6",
        "let cgg = imag(i(vg))/(2*pi*1e6)",
        "print cgg",
        ".endc",
        ".end",
    ]) + "\n")
    log = ngspice.run_deck(deck, tmp_path)
    ac = abs(float(next(line for line in log.splitlines() if line.startswith("cgg")).split("=")[1]))
    table = GmidTable(kit_tables["sg13_lv_nmos"])
    row = next(r for r in _rows(table.path) if r[0] == 0.5 and r[1] == 0.3 and abs(r[2] - 0.6) < 1e-9)
    print(f"Cgg from AC {ac:.4e} F, from the table {row[6]:.4e} F")
    assert relative_error(row[6], ac) < 0.01


def test_default_grid_covers_required_points():
    assert set((0.13, 0.2, 0.3, 0.5, 1.0, 2.0)) <= set(LENGTHS_UM)
    assert VDS_V == (0.15, 0.2, 0.3, 0.6)


def _rows(path):
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    return [tuple(float(value) for value in line.split(",")) for line in lines[1:]]


# sweep failures

def test_missing_ngspice_fails(tmp_path, monkeypatch, ekv_n):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.SimulationError, match="ngspice was not found"):
        sweep(ekv_n.device("ekv_n"), tmp_path, (1.0,), (0.3,), jobs=1)
    assert not list(tmp_path.glob("*.csv"))


def test_missing_pdk_fails(monkeypatch):
    from vesh.gmid import kit_device

    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ngspice.SimulationError, match="PDK_ROOT"):
        kit_device("sg13_lv_nmos")


def test_failed_run_writes_no_table(tmp_path, ekv_n):
    good = ekv_n.device("ekv_n")
    stale = tmp_path / "ekv_n_broken.csv"
    stale.write_text("old table\n")
    broken = DeviceModel(
        name="ekv_n", polarity="n", corner="broken", instance=good.instance,
        vectors={**good.vectors, "gm": ("v(x{k}.nothere)",)}, header=good.header,
    )
    with pytest.raises(ngspice.SimulationError, match="error"):
        sweep(broken, tmp_path, (1.0,), (0.3,), jobs=1)
    assert not list(tmp_path.glob("*.csv"))


def test_netlist_error_fails(tmp_path, ekv_n):
    good = ekv_n.device("ekv_n")
    broken = DeviceModel(
        name="ekv_n", polarity="n", corner="broken", instance="x{k} d g s b no_such_model w={w}u l={l}u",
        vectors=good.vectors, header=good.header,
    )
    with pytest.raises(ngspice.SimulationError):
        sweep(broken, tmp_path, (1.0,), (0.3,), jobs=1)
    assert not list(tmp_path.glob("*.csv"))


def test_reversed_current_fails(tmp_path, ekv_n):
    good = ekv_n.device("ekv_n")
    header = tuple(line.replace("vsense d di 0", "vsense di d 0") for line in good.header)
    reversed_device = DeviceModel(
        name="ekv_n", polarity="n", corner="reversed", instance=good.instance,
        vectors=good.vectors, header=header,
    )
    with pytest.raises(ngspice.SimulationError, match="at or below zero"):
        sweep(reversed_device, tmp_path, (1.0,), (0.3,), jobs=1)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("v-sweep q_id_0\n0 1\n", "expected"),
    ("v-sweep q_id_0 q_gm_0\n0 1 abc\n", "not a number"),
    ("v-sweep q_id_0 q_gm_0\n0 1 nan\n1 1 1\n", "NaN"),
])
def test_unparsed_output_fails(tmp_path, text, message):
    path = tmp_path / "out.dat"
    path.write_text(text)
    with pytest.raises(ngspice.SimulationError, match=message):
        parse_wrdata(path, ["q_id_0", "q_gm_0"], 2)


def test_missing_output_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="no data file"):
        parse_wrdata(tmp_path / "none.dat", ["q_id_0"], 2)


# garbled tables

def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError, match="not found"):
        load_table(tmp_path, "sg13_lv_nmos")


def _garble(analytic_tables, edit):
    path = analytic_tables / "sg13_lv_nmos_tt.csv"
    lines = path.read_text().splitlines()
    header = next(index for index, line in enumerate(lines) if line.startswith(COLUMNS[0]))
    path.write_text("\n".join(edit(lines, header)) + "\n")
    return path


def _swap_vgs(lines, header):
    first, second = lines[header + 10].split(","), lines[header + 11].split(",")
    first[2], second[2] = second[2], first[2]
    lines[header + 10], lines[header + 11] = ",".join(first), ",".join(second)
    return lines


def _put_nan(lines, header):
    fields = lines[header + 40].split(",")
    fields[8] = "nan"
    lines[header + 40] = ",".join(fields)
    return lines


GARBLES = {
    "truncated mid-line": (lambda lines, header: lines[:header + 100] + [lines[header + 100][:20]], "truncated"),
    "short row": (lambda lines, header: lines[:header + 7] + [lines[header + 7].rsplit(",", 1)[0]] + lines[header + 8:], "fields"),
    "truncated at a row": (lambda lines, header: lines[:header + 100], "truncated"),
    "empty": (lambda lines, header: [], "empty"),
    "header only": (lambda lines, header: lines[:header], "empty or truncated"),
    "NaN entry": (_put_nan, "NaN"),
    "non-numeric": (lambda lines, header: lines[:header + 5] + ["0.13,0.2,x" + lines[header + 5][9:]] + lines[header + 6:], "not numeric"),
    "non-monotonic VGS": (_swap_vgs, "not strictly increasing"),
    "wrong columns": (lambda lines, header: lines[:header] + ["l_um,vgs_v"] + lines[header + 1:], "column header"),
}


@pytest.mark.parametrize("case", sorted(GARBLES))
def test_garbled_table_fails(analytic_tables, case):
    edit, message = GARBLES[case]
    path = _garble(analytic_tables, edit)
    with pytest.raises(TableError, match=message):
        GmidTable(path)


def test_analytic_table_reads(analytic_tables, ekv_n):
    table = load_table(analytic_tables, "sg13_lv_nmos")
    point = table.lookup(0.5, 0.3, 12.0)
    assert relative_error(point.id_w_ua_um, ekv_n.id_w_ua_um(ekv_n.vgs_at(12.0), 0.3, 0.5)) < 0.01


def test_environment_has_pdk():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must be set for the kit sweep tests"
