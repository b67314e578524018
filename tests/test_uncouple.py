# ------------------------------------------------------------------------
# test_uncouple.py         tests of the n1 to n2 coupling removal
# ------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "runs"))
import uncouple  # noqa: E402

NETLIST = [
    ".subckt arbquad_core vdd vss n1 n2\n",
    "X0 n2 n1g s2s vss sky130_fd_pr__nfet_01v8 w=5 l=0.5\n",
    "Cw1 n1g n2 8e-15\n",
    "Cw2 n2h n1 1e-15\n",
    "Cw3 n1 vout 3e-15\n",
    "Cw4 n2 vss 5e-15\n",
    ".ends\n",
]


def test_couplings_between_the_groups_move_to_ground():
    kept, moved = uncouple.uncouple(NETLIST)
    assert moved == pytest.approx(9e-15)
    assert "Cw1_0 n1g vss 8e-15\n" in kept
    assert "Cw1_1 n2 vss 8e-15\n" in kept
    assert "Cw2_0 n2h vss 1e-15\n" in kept
    assert "Cw2_1 n1 vss 1e-15\n" in kept
    assert not any(line.startswith(("Cw1 ", "Cw2 ")) for line in kept)


def test_other_capacitors_and_devices_stay():
    kept, _ = uncouple.uncouple(NETLIST)
    for line in (NETLIST[1], NETLIST[4], NETLIST[5]):
        assert line in kept


def test_a_garbled_value_fails():
    with pytest.raises(ValueError):
        uncouple.uncouple(["Cw1 n1 n2 8f\n"])


def test_a_netlist_without_the_coupling_fails(tmp_path):
    source = tmp_path / "core.spice"
    source.write_text("".join(NETLIST[:2] + NETLIST[4:]))
    done = subprocess.run([sys.executable, os.path.join(ROOT, "runs", "uncouple.py"), str(source), str(tmp_path / "out.spice")],
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert not (tmp_path / "out.spice").exists()


def test_a_missing_netlist_fails(tmp_path):
    done = subprocess.run([sys.executable, os.path.join(ROOT, "runs", "uncouple.py"), str(tmp_path / "none.spice"),
                           str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert done.returncode != 0
