import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location(
    "sim_netlist", Path(__file__).parents[1] / "layout" / "sim_netlist.py")
sim_netlist = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sim_netlist)

FINGER = "sg13_hv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.45u pre_layout=0"


def test_parallel_fingers_become_one_device():
    lines = [
        ".subckt core d g s b",
        f"X0 d g s b {FINGER}",
        f"X1 s g d b {FINGER}",
        "Cw0 d s 1f",
        ".ends",
    ]
    merged = sim_netlist.merge(lines)
    devices = [line for line in merged if line.startswith("X")]
    assert len(devices) == 1
    assert "ng=2" in devices[0] and "w=2e-05" in devices[0] and "l=0.45u" in devices[0]
    assert "Cw0 d s 1f" in merged


def test_other_lengths_stay_apart():
    lines = [f"X0 d g s b {FINGER}", f"X1 d g s b {FINGER.replace('l=0.45u', 'l=1u')}"]
    assert len(sim_netlist.merge(lines)) == 2


def test_shorted_dummies_are_dropped():
    lines = [f"X0 pw pw pw pw {FINGER}", "X1 vss vss vss rhigh l=20u w=0.5u",
             "X2 a b vss rhigh l=20u w=0.5u"]
    assert sim_netlist.merge(lines) == ["X2 a b vss rhigh l=20u w=0.5u"]


def test_unparsed_value_fails():
    with pytest.raises(ValueError):
        sim_netlist.merge([f"X0 d g s b {FINGER.replace('3.4p', '3.4q')}"])


def test_floating_bodies_and_small_caps_are_dropped():
    lines = ["Cw0 a b 2f", "Cw1 a body 3f", "Cw2 a vss 0.05f", "Rfloat0 body 0 1e15"]
    kept, dropped = sim_netlist.drop_small_caps(lines)
    assert kept == ["Cw0 a b 2f"]
    assert abs(dropped - 3.05e-15) < 1e-20
