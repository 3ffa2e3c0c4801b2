# Sizing script tests

import pytest

from vesh import size
from vesh.size import PlanError, read_plan, size_devices
from vesh.tables import TableError, load_table

DEVICE = {
    "name": "sink",
    "type": "nmos",
    "role": "folding current sink",
    "gm_id": 11.0,
    "l_um": 1.0,
    "id_ua": 320.0,
    "vds": 0.2,
}


def write_plan(path, devices, corner="tt"):
    lines = [f'corner = "{corner}"']
    for device in devices:
        lines.append("[[device]]")
        for key, value in device.items():
            lines.append(f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {value!r}")
    path.write_text("\n".join(lines) + "\n")
    return path


def table_point(folder, device, l_um, vds, vgs):
    curve = load_table(folder, device).curve(l_um, vds)
    index = list(curve.vgs_v).index(vgs)
    return curve.gm_id[index], curve.id_w_ua_um[index]


@pytest.mark.parametrize("kind, device", [("nmos", "sg13_lv_nmos"), ("pmos", "sg13_lv_pmos")])
def test_width_at_table_point(tmp_path, analytic_tables, kind, device):
    gm_id, id_w = table_point(analytic_tables, device, 1.0, 0.2, 0.5)
    plan = write_plan(tmp_path / "plan.toml", [{**DEVICE, "type": kind, "gm_id": float(gm_id)}])
    results, _ = size_devices(read_plan(plan), analytic_tables)
    exact = DEVICE["id_ua"] / id_w
    print(f"{kind}: ID/W {id_w:.6g} uA/um, W {results[0]['w_um']} um against {exact:.5f} um")
    assert results[0]["w_um"] == round(exact, 2)
    assert abs(results[0]["w_um"] - exact) <= 0.005 + 1e-9


def test_width_scales_with_current(tmp_path, analytic_tables):
    devices = [DEVICE, {**DEVICE, "name": "double", "id_ua": 2 * DEVICE["id_ua"]}]
    results, _ = size_devices(read_plan(write_plan(tmp_path / "plan.toml", devices)), analytic_tables)
    assert results[1]["w_um"] == pytest.approx(2 * results[0]["w_um"], abs=0.011)


@pytest.mark.parametrize("field", ["name", "type", "role", "gm_id", "l_um", "id_ua", "vds"])
def test_missing_field_fails(tmp_path, field):
    device = {key: value for key, value in DEVICE.items() if key != field}
    plan = write_plan(tmp_path / "plan.toml", [device])
    with pytest.raises(PlanError, match=f"lacks {field}"):
        read_plan(plan)


@pytest.mark.parametrize("change, message", [
    ({"type": "npn"}, "expected nmos or pmos"),
    ({"gm_id": -3.0}, "positive number"),
    ({"l_um": "long"}, "positive number"),
    ({"width": 3.0}, "unknown keys"),
])
def test_bad_field_fails(tmp_path, change, message):
    plan = write_plan(tmp_path / "plan.toml", [{**DEVICE, **change}])
    with pytest.raises(PlanError, match=message):
        read_plan(plan)


def test_stray_top_level_key_fails(tmp_path):
    plan = tmp_path / "plan.toml"
    body = "\n".join(f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {value!r}" for key, value in DEVICE.items())
    plan.write_text(f'corner = "tt"\n{body}\n[[device]]\n{body}\n')
    with pytest.raises(PlanError, match="unknown top-level keys"):
        read_plan(plan)


def test_off_grid_point_fails(tmp_path, analytic_tables):
    plan = write_plan(tmp_path / "plan.toml", [{**DEVICE, "vds": 0.25}])
    with pytest.raises(PlanError, match="no curve"):
        size_devices(read_plan(plan), analytic_tables)


def test_missing_tables_fail(tmp_path):
    plan = write_plan(tmp_path / "plan.toml", [DEVICE])
    with pytest.raises(TableError, match="not found"):
        size_devices(read_plan(plan), tmp_path / "none")


def test_missing_plan_fails(tmp_path):
    with pytest.raises(PlanError, match="not found"):
        read_plan(tmp_path / "none.toml")


def test_cli_writes_commented_csv(tmp_path, analytic_tables, capsys):
    plan = write_plan(tmp_path / "plan.toml", [DEVICE, {**DEVICE, "name": "load", "type": "pmos", "gm_id": 15.0}])
    out = tmp_path / "sizes.csv"
    status = size.main([str(plan), "--tables", str(analytic_tables), "--out", str(out)])
    assert status == 0
    lines = out.read_text().splitlines()
    assert lines[0].startswith("# Generated")
    assert any(line.startswith("# command: python3 -m vesh.size") for line in lines)
    assert f"# plan: {plan}" in lines
    header = next(line for line in lines if not line.startswith("#"))
    assert header.split(",")[:9] == list(size.OUTPUT[:9])
    assert len([line for line in lines if line.startswith(("sink,", "load,"))]) == 2
    assert "sink" in capsys.readouterr().out


def test_cli_fails_on_missing_field(tmp_path, analytic_tables, capsys):
    plan = write_plan(tmp_path / "plan.toml", [{key: value for key, value in DEVICE.items() if key != "vds"}])
    out = tmp_path / "sizes.csv"
    assert size.main([str(plan), "--tables", str(analytic_tables), "--out", str(out)]) == 1
    assert "lacks vds" in capsys.readouterr().err
    assert not out.exists()


def test_starter_plan_sizes_on_kit_tables(kit_tables):
    from pathlib import Path

    plan = read_plan(Path(__file__).resolve().parents[1] / "sizing" / "ota_plan.toml")
    results, _ = size_devices(plan, kit_tables["sg13_lv_nmos"].parent)
    for row in results:
        print(f"{row['name']}: W {row['w_um']} um, L {row['l_um']} um, gm/gds {row['gm_gds']}")
        assert row["w_um"] > 0
    assert {row["name"] for row in results} == {device["name"] for device in plan["device"]}
