# Coupling listing tests

import subprocess
import sys

import pytest

from vesh.couplings import CouplingError, mirrors, read_couplings, sides

from conftest import CASES, ROOT


def mirror_table(path):
    return {(mirror.stem, mirror.other): mirror for mirror in mirrors(read_couplings(path))}


def run(*args):
    return subprocess.run([sys.executable, "-m", "vesh.couplings", *map(str, args)], cwd=ROOT,
                          env={"PYTHONPATH": str(ROOT / "python")}, capture_output=True, text=True)


def test_pairs_are_summed_in_either_order():
    couplings = read_couplings(CASES / "couplings_small.spice")
    assert couplings[("VDD", "YP")] == pytest.approx(2.5)
    assert couplings[("VDD", "YN")] == pytest.approx(1.5)
    assert couplings[("VBP", "YN")] == pytest.approx(0.4)
    assert ("VSS", "VSS") not in couplings
    assert len(couplings) == 11


def test_sides_leave_out_bias_nets():
    nets = {net for pair in read_couplings(CASES / "couplings_small.spice") for net in pair}
    assert sides(nets) == ["OUT", "X", "Y"]


def test_mirror_values_and_ratios():
    table = mirror_table(CASES / "couplings_small.spice")

    larger_on_p = table["Y", "VDD"]
    assert (larger_on_p.p_ff, larger_on_p.n_ff) == pytest.approx((2.5, 1.5))
    assert larger_on_p.ratio == pytest.approx(5 / 3)
    assert larger_on_p.mismatch == pytest.approx(0.4)

    larger_on_n = table["Y", "VBP"]
    assert (larger_on_n.p_ff, larger_on_n.n_ff) == pytest.approx((0.2, 0.4))
    assert larger_on_n.ratio == pytest.approx(0.5)
    assert larger_on_n.mismatch == pytest.approx(0.5)

    same_side = table["OUT", "XP/XN"]
    assert (same_side.p_ff, same_side.n_ff) == pytest.approx((1.0, 1.0))
    cross = table["OUT", "XN/XP"]
    assert (cross.p_ff, cross.n_ff) == pytest.approx((0.6, 0.4))
    assert ("X", "OUTP/OUTN") not in table


def test_command_lists_pairs_and_mirrors():
    result = run(CASES / "couplings_small.spice")
    assert result.returncode == 0, result.stderr
    print(result.stdout)
    lines = result.stdout.splitlines()
    assert any(line.split() == ["VBP", "VDD", "3.000"] for line in lines)
    assert any(line.split() == ["between", "sides", "XP/XN:", "0.300"] for line in lines)
    assert any(line.split() == ["YP/YN", "VDD", "2.500", "1.500", "1.667", "*"] for line in lines)
    assert any(line.split() == ["OUTP/OUTN", "XP/XN", "1.000", "1.000", "1.000"] for line in lines)


@pytest.mark.parametrize("name", ["missing.spice", "couplings_garbled.spice"])
def test_bad_netlist_fails(tmp_path, name):
    result = run(CASES / name)
    print(result.stderr)
    assert result.returncode != 0
    assert result.stderr.startswith("error:")
    with pytest.raises(CouplingError):
        read_couplings(CASES / name)


def test_netlist_without_capacitors_fails(tmp_path):
    path = tmp_path / "devices_only.spice"
    path.write_text(".subckt core A B\nR0 A B 1k\n.ends\n")
    with pytest.raises(CouplingError, match="no coupling capacitor"):
        read_couplings(path)
