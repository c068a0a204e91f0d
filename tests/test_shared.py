import json

import numpy as np
import pytest

from hodxo import MeasurementError
from hodxo import regulation
from hodxo import shared
from hodxo.regulation import Evaluation, RegulatedPoint


def point(tail=21.7e-6):
    run = Evaluation(tail=tail, error=1e-4, change=2e-5, motional=351e-6, clamp=38.5e-6,
                     detected=1.9, drain=1.2, drain_dc=1.6)
    return RegulatedPoint(supply=3.3, tail=tail, clamp=38.5e-6, clamp_control=0.77,
                          control=1.84, motional=351e-6, detected=1.9, evaluations=5,
                          master_current=np.array([10e-6, 20e-6, 30e-6]),
                          master_gate=np.array([0.81, 0.93, 1.02]), runs=[run],
                          vtoi_control=np.array([0.5, 1.0, 1.5]),
                          vtoi_current=np.array([40e-6, 30e-6, 10e-6]))


def search_once(folder, name, compute):
    return shared.once(name, compute, regulation.point_record, regulation.point_from_record,
                       "spec/amploop/tt", folder)


# ONE SEARCH A CORNER
def test_second_bench_reads_the_first_search(tmp_path):
    searches = []

    def compute():
        searches.append(1)
        return point()

    first, origin = search_once(tmp_path, "k1", compute)
    assert origin is None
    second, origin = search_once(tmp_path, "k1", compute)
    assert origin == "spec/amploop/tt"
    assert len(searches) == 1
    assert second.tail == first.tail
    assert second.runs == first.runs
    assert np.array_equal(second.master_gate, first.master_gate)
    assert isinstance(second.vtoi_current, np.ndarray)


def test_record_keeps_every_bit(tmp_path):
    made = point(tail=21.73456789012345e-6)
    search_once(tmp_path, "k1", lambda: made)
    read, _ = search_once(tmp_path, "k1", lambda: pytest.fail("searched twice"))
    assert read.tail == made.tail
    assert read.runs[0].motional == made.runs[0].motional


def test_failed_search_leaves_nothing(tmp_path):
    def fail():
        raise MeasurementError("no regulated point")

    with pytest.raises(MeasurementError):
        search_once(tmp_path, "k1", fail)
    assert not (tmp_path / "k1.json").exists()
    read, origin = search_once(tmp_path, "k1", point)
    assert origin is None and read.tail == point().tail


def test_garbled_record_fails(tmp_path):
    (tmp_path / "k1.json").write_text('{"origin": "x", "value": {"tail"')
    with pytest.raises(json.JSONDecodeError):
        search_once(tmp_path, "k1", point)


def test_key_follows_header_netlist_and_supply():
    base = shared.key("* tt\n.temp 27\n", shared.netlist_body("* bench amploop\nr1 a b 1k\n"), "3.3")
    assert base == shared.key("* tt\n.temp 27\n",
                              shared.netlist_body("* bench agreement\nr1 a b 1k\n"), "3.3")
    assert base != shared.key("* tt\n.temp 125\n", shared.netlist_body("r1 a b 1k\n"), "3.3")
    assert base != shared.key("* tt\n.temp 27\n", shared.netlist_body("r1 a b 2k\n"), "3.3")
    assert base != shared.key("* tt\n.temp 27\n", shared.netlist_body("r1 a b 1k\n"), "3.6")
