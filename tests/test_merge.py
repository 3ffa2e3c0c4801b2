# Finger merge tests

import pytest

from vesh import merge
from vesh.merge import MergeError, merge_text


def transistors(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X") and len(words) > 5 and words[5].startswith("sg13_"):
            values = {}
            for word in words[6:]:
                name, _, value = word.partition("=")
                values[name] = merge.number(value, name) if name in ("w", "l", "ng", "m", "as", "ad", "ps", "pd") else value
            found[words[0]] = (tuple(words[1:5]), values)
    return found


def merged(cases, name, fingers=False):
    text, before, after = merge_text((cases / name).read_text(), fingers)
    print(f"{name}: {before} transistors into {after}")
    return text, before, after


# known merge

def test_parallel_fingers_become_m_copies(cases):
    text, before, after = merged(cases, "merge_known.spice")
    devices = transistors(text)
    assert (before, after) == (4, 2)
    nets, values = devices["X1"]
    assert nets == ("A", "G", "VSS", "VSS")
    assert values["m"] == 3
    assert values["w"] == pytest.approx(10e-6)
    assert "ng" not in values

    # each copy carries a third of the junction on each net, the reversed finger's sides swapped
    assert values["ad"] == pytest.approx(5.7e-12 / 3)
    assert values["as"] == pytest.approx(8.7e-12 / 3)
    assert values["pd"] == pytest.approx(36e-6 / 3)
    assert values["ps"] == pytest.approx(56e-6 / 3)
    assert "X4 B G VSS VSS sg13_lv_nmos ad=1.9p pd=12u as=1.9p ps=12u w=10u l=1u pre_layout=0" in text


def test_parallel_fingers_become_one_multi_finger_device(cases):
    text, _, _ = merged(cases, "merge_known.spice", fingers=True)
    nets, values = transistors(text)["X1"]
    assert nets == ("A", "G", "VSS", "VSS")
    assert values["ng"] == 3
    assert values["w"] == pytest.approx(30e-6)
    assert "m" not in values
    assert values["ad"] == pytest.approx(5.7e-12)
    assert values["as"] == pytest.approx(8.7e-12)
    assert values["pd"] == pytest.approx(36e-6)
    assert values["ps"] == pytest.approx(56e-6)


def test_other_lines_are_kept_in_place(cases):
    text, _, _ = merged(cases, "merge_known.spice")
    lines = text.splitlines()
    assert lines[0] == "* three parallel fingers, one reversed, beside a lone device"
    assert lines[1] == "* parallel devices merged into m copies by vesh.merge"
    assert "C1 A VSS 2.5f" in lines
    assert "X5 A B cap_cmim l=4u w=4u" in lines
    assert lines[-1] == ".ends pair"
    assert [line.split()[0] for line in lines if line.startswith("X")] == ["X1", "X4", "X5"]


# devices that must stay apart

@pytest.mark.parametrize("fingers", [False, True])
def test_one_terminal_or_length_apart_is_not_merged(cases, fingers):
    text, before, after = merged(cases, "merge_apart.spice", fingers)
    assert before == after == 5
    assert text.splitlines()[2:] == (cases / "merge_apart.spice").read_text().splitlines()[1:]


@pytest.mark.parametrize("fingers", [False, True])
def test_unequal_finger_widths_are_not_merged_in_either_order(cases, fingers):
    text, before, after = merged(cases, "merge_widths.spice", fingers)
    assert before == after == 4
    widths = {name: values["w"] for name, (_, values) in transistors(text).items()}
    assert widths == pytest.approx({"X1": 10e-6, "X2": 5e-6, "X3": 5e-6, "X4": 10e-6})


def test_default_junction_geometry_is_not_merged():
    text = "\n".join([
        "* dummies with the kit's own junction geometry",
        ".subckt dummies T",
        "X1 T T T T sg13_lv_pmos ad=1.7p pd=9.4u as=0 ps=0 w=9u l=0.2u",
        "X2 T T T T sg13_lv_pmos ad=1.7p pd=9.4u as=0 ps=0 w=9u l=0.2u",
        ".ends dummies",
    ])
    _, before, after = merge_text(text)
    assert before == after == 2


# bad input

@pytest.mark.parametrize("name, message", [
    ("merge_garbled.spice", "not a number"),
    ("merge_truncated.spice", ".subckt and .ends"),
])
def test_garbled_netlist_fails(cases, tmp_path, capsys, name, message):
    out = tmp_path / "merged.spice"
    with pytest.raises(SystemExit) as stop:
        merge.main([str(cases / name), str(out)])
    print(f"{name}: {stop.value.code}")
    assert message in str(stop.value.code)
    assert not out.exists()


def test_missing_netlist_fails(tmp_path):
    out = tmp_path / "merged.spice"
    with pytest.raises(SystemExit) as stop:
        merge.main([str(tmp_path / "absent.spice"), str(out)])
    assert "no such file" in str(stop.value.code)
    assert not out.exists()


def test_command_writes_the_merged_netlist(cases, tmp_path, capsys):
    out = tmp_path / "deep" / "merged.spice"
    merge.main([str(cases / "merge_known.spice"), str(out)])
    assert "merged 4 transistors into 2" in capsys.readouterr().out
    assert out.read_text() == merge_text((cases / "merge_known.spice").read_text())[0]
