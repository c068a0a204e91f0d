import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location(
    "merge_fingers", Path(__file__).parents[1] / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

FINGER = "sg13_hv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.45u pre_layout=0"


def test_parallel_fingers_become_one_device():
    lines = [
        ".subckt core d g s b",
        f"X0 d g s b {FINGER}",
        f"X1 s g d b {FINGER}",
        "Cw0 d s 1f",
        ".ends",
    ]
    merged = merge_fingers.merge(lines)
    devices = [line for line in merged if line.startswith("X")]
    assert len(devices) == 1
    assert "ng=2" in devices[0] and "w=2e-05" in devices[0] and "l=0.45u" in devices[0]
    assert "Cw0 d s 1f" in merged


def test_other_lengths_stay_apart():
    lines = [f"X0 d g s b {FINGER}", f"X1 d g s b {FINGER.replace('l=0.45u', 'l=1u')}"]
    assert len(merge_fingers.merge(lines)) == 2


def test_shorted_dummies_are_dropped():
    lines = [f"X0 pw pw pw pw {FINGER}", "X1 vss vss vss rhigh l=20u w=0.5u",
             "X2 a b vss rhigh l=20u w=0.5u"]
    assert merge_fingers.merge(lines) == ["X2 a b vss rhigh l=20u w=0.5u"]


def test_unparsed_value_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge([f"X0 d g s b {FINGER.replace('3.4p', '3.4q')}"])
