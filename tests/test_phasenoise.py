from pathlib import Path

import numpy as np
import pytest

from hodxo import MeasurementError
from hodxo import phasenoise
from hodxo import regulation
from hodxo import resonator
from hodxo.corners import worst
from hodxo.ngspice import read_raw

CASES = Path(__file__).parent / "cases"


# LOADED Q
def test_loaded_q_at_3_ms():
    # 2/gm = 666.7 ohm, so QL = 2000 x 200/866.7 = 461.5. The design review's finding D7
    # quotes 464 for this case, 0.5 % higher.
    assert phasenoise.loaded_q(3e-3) == pytest.approx(461.54, abs=0.01)
    assert phasenoise.loaded_q(3e-3) == pytest.approx(464, rel=0.01)


def test_loaded_q_from_port_resistance():
    # 666.7 ohm across the port is 2/gm at 3 mS
    assert phasenoise.pair_gm(2 / 3e-3) == pytest.approx(3e-3)
    with pytest.raises(MeasurementError, match="port resistance"):
        phasenoise.pair_gm(-290.0)


# LEESON
def test_leeson_worked_by_hand():
    # T 300 K, F 15, Po 10 uW: 2kT(1 + F)/Po = 2 x 1.380649e-23 x 300 x 16/1e-5 = 1.3254e-14
    # 100 kHz, QL 500: 1 + (76.8e6/(2 x 500 x 1e5))^2 = 1.5898, fc 2 kHz: 1.02
    # 1.3254e-14 x 1.5898 x 1.02 = 2.1493e-14, so -136.677 dBc/Hz
    # 1 kHz: 1 + 76.8^2 = 5899.2 and 1 + 2 = 3, so 2.3457e-10 or -96.297 dBc/Hz
    arguments = dict(factor=15, power=10e-6, q_loaded=500, flicker_corner=2e3, temperature=300)
    assert phasenoise.phase_noise_dbc(100e3, **arguments) == pytest.approx(-136.677, abs=1e-3)
    assert phasenoise.phase_noise_dbc(1e3, **arguments) == pytest.approx(-96.297, abs=1e-3)


def test_floor_is_2kt_not_kt_over_2():
    # Far out with F = 0 and no flicker the floor is 2kT/Po = 8.283894e-16, -150.818 dBc/Hz
    level = phasenoise.phase_noise_dbc(1e9, 0, 10e-6, 1e6, 0, 300)
    assert level == pytest.approx(-150.818, abs=1e-3)


def test_noise_factor_and_carrier():
    # 4kTRm at 300.15 K is 3.3152e-18 V^2/Hz, so 5.39e-17 V^2/Hz is F = 16.26
    factor = phasenoise.noise_factor(5.39e-17, phasenoise.kelvin(27))
    assert factor == pytest.approx(16.258, abs=1e-3)
    # 1/2 x (296 uA)^2 x 200 ohm
    assert phasenoise.carrier_power(296e-6) == pytest.approx(8.7616e-6)


@pytest.mark.parametrize("name, value", [("offset", 0.0), ("power", -1e-6), ("q_loaded", 0.0)])
def test_leeson_rejects_nonsense(name, value):
    arguments = dict(offset=1e5, factor=15, power=10e-6, q_loaded=500, flicker_corner=2e3,
                     temperature=300)
    arguments[name] = value
    with pytest.raises(MeasurementError, match="expected a positive value"):
        phasenoise.phase_noise_dbc(**arguments)


# WORST
@pytest.mark.parametrize("order", [1, -1])
def test_worst_phase_noise_is_the_highest(order):
    results = [("tt", -136.99), ("ss_cold", -134.2), ("ff_cold", -137.5)]
    assert worst(dict(results[::order]), "max") == ("ss_cold", -134.2)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_contributor_comes_first(order):
    frequency = np.array([1e6, 1e8])
    devices = [("n.xtail.m1", np.array([1.0, 3.0])), ("n.xload.r1", np.array([2.0, 1.0]))]
    noise = phasenoise.CoreNoise(frequency=frequency, emf=np.array([3.0, 4.0]),
                                 devices=dict(devices[::order]), poly=np.array([2.0, 1.0]))
    assert noise.shares(1e6) == [("n.xload.r1", pytest.approx(2 / 3)),
                                 ("n.xtail.m1", pytest.approx(1 / 3))]
    assert noise.shares(1e8) == [("n.xtail.m1", 0.75), ("n.xload.r1", 0.25)]


# FLICKER CORNER
def test_flicker_corner_of_a_known_spectrum():
    frequency = 7.68 * 10 ** (np.arange(81) / 10)
    white = 2.7e-15 * (1 + 1500 / frequency)
    # The baseband EMF falls past the coupling corner and rises again near f0.
    emf = white / (1 + (frequency / 1e6) ** 2) + 5e-17 * (frequency / 76.8e6) ** 2
    assert phasenoise.flicker_corner(frequency, emf) == pytest.approx(1500, rel=0.01)


def test_flicker_corner_fit_that_misses_fails():
    frequency = 10 ** (np.arange(1, 5, 0.25))
    emf = 1e-15 * (1 + (1e3 / frequency) ** 2)
    with pytest.raises(MeasurementError, match="misses"):
        phasenoise.flicker_corner(frequency, emf)


def test_flicker_corner_of_a_rising_spectrum_fails():
    frequency = 10 ** (np.arange(1, 5, 0.25))
    emf = np.where(frequency < 1e3, 1e-15, 4e-15)
    with pytest.raises(MeasurementError, match="no white level and flicker part"):
        phasenoise.flicker_corner(frequency, emf)


def test_flicker_corner_without_points_fails():
    with pytest.raises(MeasurementError, match="fewer than 4"):
        phasenoise.flicker_corner(np.array([1e5, 1e6, 1e7]), np.ones(3))


# NOISE RUN
def test_noise_deck_reads_the_open_port():
    deck = regulation.noise_deck(["cells.spice"], 3.3, 16.95e-6, "noise.raw")
    lines = deck.splitlines()
    assert "itail vdd itail 1.695e-05" in lines
    assert "iac xn xp dc 0 ac 1" in lines
    assert "motional" not in deck
    assert "set sqrnoise" in lines
    assert "noise v(xp,xn) iac dec 10 7.68 7.68e+08 1" in lines
    assert lines.index("set filetype=ascii") < lines.index("write noise.raw")


def test_f0_lies_on_the_noise_grid():
    decades = np.log10(resonator.F0 / regulation.NOISE_START)
    assert decades * regulation.NOISE_POINTS == pytest.approx(70)


# NOISE OUTPUT
def test_noise_output_by_device():
    noise = phasenoise.core_noise(*read_raw(CASES / "noise.asciiraw"))
    assert noise.frequency[5] == pytest.approx(1e6)
    assert noise.at(1e6) == pytest.approx(8.26106344e-16)

    # The rhigh gate resistor dominates the follower's output, its rppd load hardly shows.
    shares = noise.shares(1e6)
    assert [name for name, _ in shares] == ["n.xr2.nr1", "n.xm1.nsg13_hv_nmos", "n.xr1.nr1"]
    assert shares[0][1] == pytest.approx(0.9487, abs=1e-4)
    assert sum(share for _, share in shares) == pytest.approx(1.0)
    assert noise.at(1e6, noise.poly) / noise.at(1e6) == pytest.approx(0.9441, abs=1e-4)


def test_noise_output_missing_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        read_raw(tmp_path / "noise.asciiraw")


def test_noise_output_of_another_analysis_fails():
    with pytest.raises(MeasurementError, match="expected real data"):
        read_raw(CASES / "noise_acplot.asciiraw")


def test_noise_output_truncated_fails():
    with pytest.raises(MeasurementError, match="values, 8 points of 34 variables need 272"):
        read_raw(CASES / "noise_truncated.asciiraw")


def test_negative_thermal_noise_fails():
    names, table = read_raw(CASES / "noise_negative.asciiraw")
    message = r"nsg13_hv_nmos_idid is -7.2e-18 V\^2/Hz at 1e\+06 Hz"
    with pytest.raises(MeasurementError, match=message):
        phasenoise.core_noise(names, table)


@pytest.mark.parametrize("old, new, message", [
    ("", "", "empty file"),
    ("Variables:", "Vectors:", "no variables"),
    ("No. Points: 8", "No. Points: eight", "no count"),
    ("\t2\tonoise_n.xm1", "\t3\tonoise_n.xm1", "expected variable 2"),
    ("3.263464710897977e-17", "3.26346471O897977e-17", "is not a number"),
    ("3.263464710897977e-17", "nan", r"onoise_n.xm1.nsg13_hv_nmos_flicker at point 5: 'nan'"),
    (" 5\t1.000000000000001e+06", " 6\t1.000000000000001e+06", "value 0 of point 5"),
])
def test_noise_output_garbled_fails(tmp_path, old, new, message):
    text = (CASES / "noise.asciiraw").read_text()
    assert old in text
    path = tmp_path / "noise.asciiraw"
    path.write_text(text.replace(old, new) if old else "")
    with pytest.raises(MeasurementError, match=message):
        read_raw(path)


def test_noise_output_without_total_fails():
    names, table = read_raw(CASES / "noise.asciiraw")
    names = ["onoise_total" if name == "onoise_spectrum" else name for name in names]
    with pytest.raises(MeasurementError, match="no onoise_spectrum"):
        phasenoise.core_noise(names, table)


def test_noise_output_with_a_device_left_out_fails():
    names, table = read_raw(CASES / "noise.asciiraw")
    keep = [index for index, name in enumerate(names) if not name.startswith("onoise_n.xr2")]
    with pytest.raises(MeasurementError, match="do not add up"):
        phasenoise.core_noise([names[index] for index in keep], table[keep])


def test_silent_poly_resistors_fail():
    names, table = read_raw(CASES / "noise.asciiraw")
    table = table.copy()
    for index, name in enumerate(names):
        if name.endswith("body thermal noise"):
            table[index] = 0
    with pytest.raises(MeasurementError, match="poly resistors make no noise"):
        phasenoise.core_noise(names, table)
