import numpy as np
import pytest

from hodxo import MeasurementError
from hodxo import regulation
from hodxo.regulation import Evaluation

AMPCTL_NETLIST = """\
.subckt hodxo_ampctl vdd vss dp dn iclamp ibset ibota ibdet itail
xdetector vdd vss dp dn ibdet ibset vpk hodxo_peakdet
xota vdd vss vpk ibset ibota vctl hodxo_ota
XMCTL itail vctl ctlsource iclamp sg13_hv_pmos w=40u l=1u ng=1 m=1
.ends
"""
F_BENCH = 73e6  # the de-Qed run sits below f0


# NETLIST AND NODE NAMES
def test_ampctl_netlist_passes():
    regulation.check_ampctl(AMPCTL_NETLIST)


def test_ampctl_ports_out_of_order_fail():
    text = AMPCTL_NETLIST.replace("iclamp ibset ibota", "ibset iclamp ibota", 1)
    with pytest.raises(MeasurementError, match="ports are"):
        regulation.check_ampctl(text)


def test_ampctl_without_ota_output_fails():
    with pytest.raises(MeasurementError, match="no node vctl"):
        regulation.check_ampctl(AMPCTL_NETLIST.replace("vctl", "vgate"))


def test_missing_ampctl_fails():
    with pytest.raises(MeasurementError, match="no subckt hodxo_ampctl"):
        regulation.check_ampctl(AMPCTL_NETLIST.replace("hodxo_ampctl", "hodxo_other"))


def test_node_names():
    assert regulation.ampctl_node("vpk", "xamp") == "xamp.vpk"
    assert regulation.ampctl_node("ibset", "xamp") == "ibset"
    assert regulation.ampctl_node("vctl", "xdut.xamp") == "xdut.xamp.vctl"
    assert regulation.ampctl_node("ibset", "xdut.xamp") == "xdut.ibset"


# DECK TEXT
def test_held_tail_deck():
    deck = regulation.held_tail_deck(["/run/header.spice", "/run/cells.spice"], 3.6, 22e-6,
                                     290e-6, "held.txt")
    lines = deck.splitlines()
    assert not lines[0].startswith((".", "*"))
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert ".param supply=3.6" in lines
    assert "itail vdd itail 2.2e-05" in lines
    assert "xdummy itail_dummy itail_dummy 0 0 " + regulation.DUMMY_MASTER in lines
    assert "vstart motional3 xn pwl(0 2.9 0.1n 0)" in lines
    assert "wrdata held.txt v(xamp.vpk) v(ibset) i(vclamp) i(vstart) v(dp) v(dn)" in lines
    assert ".lib" not in deck
    assert deck.rstrip().endswith(".end")


def test_clamp_deck_lets_the_ampctl_feed_the_core():
    deck = regulation.clamp_deck(["cells.spice"], 3.0)
    assert "vtail itail_amp itail 0" in deck.splitlines()
    assert "itail vdd itail" not in deck
    assert "vstart" not in deck


def test_sweep_deck_forces_the_ota_output():
    deck = regulation.sweep_deck(["cells.spice"], 3.0, 20e-6, "vtoi.txt", "master.txt")
    lines = deck.splitlines()
    assert "vforce xamp.vctl 0 0" in lines
    assert "dc vforce 0 3 0.005" in lines
    assert "dc itail 1e-05 3e-05 2e-07" in lines


def test_zc_deck_drives_current_into_xp():
    deck = regulation.zc_deck(["cells.spice"], 3.0, 20e-6, "zc.txt")
    lines = deck.splitlines()
    assert "iac xn xp dc 0 ac 1" in lines
    assert "rm xp motional1 200" not in lines
    assert "ac lin 5 7.66e+07 7.7e+07" in lines


def test_macro_deck_starts_at_the_regulated_point():
    deck = regulation.macro_deck(["cells.spice", "hodxo.spice"], 3.3, 1.11, 2.05, 300e-6,
                                 "macro.txt")
    lines = deck.splitlines()
    assert "xdut vdd 0 xp xn clk hodxo" in lines
    assert ".ic v(xdut.xamp.vctl)=1.11 v(xdut.xamp.vpk)=2.05" in lines
    assert "vstart motional3 xn pwl(0 3 0.1n 0)" in lines
    assert "tran 2e-10 1e-05 5e-06" in lines


def test_start_volts_of_the_de_qed_branch():
    # 1/(omega0 Cm) is Q Rm at resonance, 10 kohm at Q = 50
    assert regulation.start_volts(290e-6) == pytest.approx(2.9, rel=1e-9)


# HELD-TAIL TRACE
def held_trace(error, drift, periods=20.25, points=200):
    # Samples crowd where cos is -1, as a variable-step run crowds them at fast edges.
    u = np.linspace(0.25, periods, int(periods * points)) / F_BENCH
    t = u + 0.3 / (2 * np.pi * F_BENCH) * np.sin(2 * np.pi * F_BENCH * u)
    ripple = 2e-3 * np.cos(2 * np.pi * F_BENCH * t)
    return {"time": t,
            "v(xamp.vpk)": 2.0 + error + drift * t + ripple,
            "v(ibset)": np.full_like(t, 2.0),
            "i(vclamp)": 33.7e-6 + 1e-6 * np.cos(2 * np.pi * F_BENCH * t),
            "i(vstart)": 300e-6 * np.sin(2 * np.pi * F_BENCH * t),
            "v(dp)": 2.8 + 0.25 * np.cos(2 * np.pi * F_BENCH * t),
            "v(dn)": 2.8 - 0.25 * np.cos(2 * np.pi * F_BENCH * t)}


def test_held_tail_figures_of_a_known_trace():
    evaluation = regulation.held_tail_figures(held_trace(10e-3, 0.0), 20e-6)
    assert evaluation.error == pytest.approx(10e-3, abs=2e-5)
    assert evaluation.change == pytest.approx(0.0, abs=2e-5)
    assert evaluation.motional == pytest.approx(300e-6, rel=2e-3)
    assert evaluation.clamp == pytest.approx(33.7e-6, rel=1e-3)
    assert evaluation.detected == pytest.approx(2.01, abs=2e-5)
    assert evaluation.drain == pytest.approx(0.5, rel=2e-3)
    assert evaluation.drain_dc == pytest.approx(2.8, abs=1e-4)
    assert evaluation.tail == 20e-6


def test_held_tail_figures_weight_by_time():
    trace = held_trace(10e-3, 0.0)
    plain_mean = np.mean(trace["v(xamp.vpk)"] - trace["v(ibset)"])
    assert abs(plain_mean - 10e-3) > 1e-4
    assert regulation.held_tail_figures(trace, 20e-6).error == pytest.approx(10e-3, abs=2e-5)


def test_held_tail_figures_see_the_sign_and_drift():
    # Rising crossings at 1 to 20 periods: the last window spans 12 to 20, the one before 4 to 12.
    drift = 1e4  # V/s
    evaluation = regulation.held_tail_figures(held_trace(-5e-3, drift), 20e-6)
    assert evaluation.error == pytest.approx(-5e-3 + drift * 16 / F_BENCH, abs=2e-5)
    assert evaluation.change == pytest.approx(drift * 8 / F_BENCH, abs=2e-5)


def test_held_tail_without_oscillation_fails():
    trace = held_trace(0.0, 0.0, periods=10.25)
    with pytest.raises(MeasurementError, match="motional periods"):
        regulation.held_tail_figures(trace, 20e-6)


# SEARCH
def fake_evaluate(root, calls, change=0.0):
    def evaluate(tail, motional):
        calls.append((tail, motional))
        return Evaluation(tail=tail, error=12e3 * (tail - root), change=change,
                          motional=300e-6 * tail / root, clamp=34e-6, detected=2.0,
                          drain=0.5 * tail / root, drain_dc=2.8)
    return evaluate


def test_search_finds_the_root():
    calls = []
    tail, nearest, count, settled = regulation.search_tail(fake_evaluate(17.5e-6, calls), 3.0, 34e-6)
    assert tail == pytest.approx(17.5e-6, rel=1e-3)
    assert count == len(calls)
    assert calls[0] == (pytest.approx(0.3 * 34e-6),
                        pytest.approx(regulation.MOTIONAL_PER_TAIL * 0.3 * 34e-6))
    assert calls[2][1] == pytest.approx(300e-6)  # scaled from the nearer end
    assert nearest.tail == pytest.approx(17.5e-6, rel=1e-3)
    assert nearest in settled and len(settled) == count


def test_search_without_enough_clamp_current_fails():
    with pytest.raises(MeasurementError, match="below the set-point at the full clamp"):
        regulation.search_tail(fake_evaluate(40e-6, []), 3.0, 34e-6)


def test_search_above_the_set_point_at_the_low_end_fails():
    with pytest.raises(MeasurementError, match="exceeds the set-point"):
        regulation.search_tail(fake_evaluate(5e-6, []), 3.0, 34e-6)


def test_search_restarts_an_unsettled_run_from_its_swing():
    calls = []
    settled = fake_evaluate(17.5e-6, calls)

    def evaluate(tail, motional):
        evaluation = settled(tail, motional)
        if len(calls) == 1:
            evaluation.change, evaluation.motional = 10e-3, 123e-6
        return evaluation

    tail, _, runs, _ = regulation.search_tail(evaluate, 3.0, 34e-6)
    assert tail == pytest.approx(17.5e-6, rel=1e-3)
    assert calls[1] == (calls[0][0], 123e-6)
    assert runs == len(calls) == 4


def test_search_on_an_unsettled_run_near_the_set_point_fails():
    # Both ends lie far enough from the set-point to keep their sign; the third run does not.
    calls = []
    with pytest.raises(MeasurementError, match="after 3 runs"):
        regulation.search_tail(fake_evaluate(17.5e-6, calls, change=2e-3), 3.0, 34e-6)
    assert len(calls) == 2 + 1 + regulation.RESTARTS


def test_search_keeps_a_slowly_drifting_end_for_its_sign():
    calls = []
    drifting = fake_evaluate(17.5e-6, calls)

    def evaluate(tail, motional):
        evaluation = drifting(tail, motional)
        if tail == pytest.approx(34e-6):
            evaluation.change = evaluation.error / (regulation.SIGN_WINDOWS + 1)
        return evaluation

    tail, _, runs, _ = regulation.search_tail(evaluate, 3.0, 34e-6)
    assert tail == pytest.approx(17.5e-6, rel=1e-3)
    assert [call[0] for call in calls].count(pytest.approx(34e-6)) == 1


def test_search_restarts_an_end_that_drifts_fast():
    calls = []
    drifting = fake_evaluate(17.5e-6, calls)

    def evaluate(tail, motional):
        evaluation = drifting(tail, motional)
        if tail == pytest.approx(34e-6):
            evaluation.change = evaluation.error / (regulation.SIGN_WINDOWS - 1)
        return evaluation

    with pytest.raises(MeasurementError, match="after 3 runs"):
        regulation.search_tail(evaluate, 3.0, 34e-6)


# V-TO-I AND RAILS
def test_ota_output_at_the_regulated_tail():
    control = np.linspace(0, 3, 601)
    itail = np.clip(34e-6 - 25e-6 * (control - 0.4), 0, 34e-6)
    assert regulation.ota_output_at(control, itail, 17.5e-6) == pytest.approx(1.06, abs=1e-6)


def test_ota_output_out_of_reach_fails():
    control = np.linspace(0, 3, 601)
    itail = np.clip(34e-6 - 25e-6 * (control - 0.4), 0, 34e-6)
    with pytest.raises(MeasurementError, match="at most 34.000 uA"):
        regulation.ota_output_at(control, itail, 40e-6)


@pytest.mark.parametrize("control", [0.25, 2.75])
def test_ota_output_near_a_rail_fails(control):
    with pytest.raises(MeasurementError, match="from a rail"):
        regulation.check_rails(control, 3.0)


def test_ota_output_in_range_passes():
    regulation.check_rails(1.1, 3.0)


# WHOLE MACRO
def master():
    current = np.linspace(10e-6, 30e-6, 101)
    return current, 0.6 + 1e4 * current


def macro_trace(ramp_volts):
    t = np.linspace(5e-6, 10e-6, 40001)
    return {"time": t,
            "i(vdd)": -1.3e-3 + 0.2e-3 * np.sin(2 * np.pi * 2 * F_BENCH * t),
            "v(xdut.itail)": 0.8 + ramp_volts * (t - t[0]) / (t[-1] - t[0])}


def test_macro_figures_of_a_known_trace():
    # A ramp of 2 mV on the gate is 0.2 uA, 1% of 20 uA by the end; the last block centres at 97.5%.
    figures = regulation.macro_figures(macro_trace(2e-3), 3.3, 20e-6, *master())
    assert figures["power_mw"] == pytest.approx(4.29, rel=1e-3)
    assert figures["tail_ua"] == pytest.approx(20.1, rel=1e-4)
    assert figures["tail_drift_pct"] == pytest.approx(0.975, rel=1e-3)


def test_macro_figures_of_a_falling_tail():
    figures = regulation.macro_figures(macro_trace(-2e-3), 3.3, 20e-6, *master())
    assert figures["tail_ua"] == pytest.approx(19.9, rel=1e-4)
    assert figures["tail_drift_pct"] == pytest.approx(0.975, rel=1e-3)


def test_macro_too_short_fails():
    trace = {name: values[-1000:] for name, values in macro_trace(0.0).items()}
    with pytest.raises(MeasurementError, match="need 5.000 us"):
        regulation.macro_figures(trace, 3.3, 20e-6, *master())


def test_tail_gate_outside_the_master_sweep_fails():
    with pytest.raises(MeasurementError, match="leaves the swept"):
        regulation.tail_from_gate([0.95], *master())


# ZC AND NGSPICE LOGS
def test_zc_from_port_voltage():
    frequency = np.linspace(76.6e6, 77.0e6, 5)
    port = np.full(5, -718.0 + 626.0j)
    assert regulation.zc_from_port(frequency, port) == pytest.approx(-718.0 + 626.0j)


@pytest.mark.parametrize("text, code, reason", [
    ("Circuit: x\nNo. of Data Rows : 10\n", 0, None),
    ("Circuit: x\nError: no such vector v(xq)\n", 0, "Error"),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-07\n", 0, "Timestep too small"),
    ("Circuit: x\n", 1, "exit 1"),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-12\nError: no such vector v(xq)\n", 1,
     "Timestep too small"),
    ("", 0, "empty log"),
])
def test_fatal_reason(text, code, reason):
    assert regulation.fatal_reason(text, code) == reason


def test_supply_tag():
    assert regulation.supply_tag(3.0) == "3v0"
    assert regulation.supply_tag(3.6) == "3v6"


# HELD TAIL OF OTHER BENCHES
DUTY_TEXT = "* HELD REGULATED TAIL\n.param tail_ua = 20.09\nitail vdd itail {tail_ua*1e-6}\n"


def test_held_tail_within_two_percent_passes():
    regulation.check_held_tail(DUTY_TEXT, "duty.sp", 20.089e-6)
    regulation.check_held_tail(DUTY_TEXT, "duty.sp", 20.09e-6 / 1.019)


def test_held_tail_of_an_old_set_point_fails():
    with pytest.raises(MeasurementError, match="set its tail_ua to 16.95"):
        regulation.check_held_tail(DUTY_TEXT, "duty.sp", 16.95e-6)
    with pytest.raises(MeasurementError, match="holds 20.090 uA"):
        regulation.check_held_tail(DUTY_TEXT, "duty.sp", 20.09e-6 / 1.021)


def test_held_tail_not_stated_fails():
    with pytest.raises(MeasurementError, match="states no .param tail_ua"):
        regulation.check_held_tail("itail vdd itail 22.5u\n", "duty.sp", 20e-6)


# HELD-TAIL RERUN
class FailingSimulator:
    includes = ["/run/header.spice", "/run/cells.spice"]

    def __init__(self, failures):
        self.failures = list(failures)
        self.decks = []

    def run(self, name, deck):
        self.decks.append(deck)
        if self.failures:
            raise MeasurementError(f"ngspice {name} failed ({self.failures.pop(0)}), see {name}.log")
        return "log"


def test_held_tail_rerun_with_half_the_step_after_a_too_small_step():
    simulator = FailingSimulator(["Timestep too small"])
    assert regulation.run_held_tail(simulator, "held_3v3_05", 3.3, 20e-6, 300e-6,
                                    "held.txt") == "log"
    assert len(simulator.decks) == 2
    assert "tran 1e-10 " in simulator.decks[0]
    assert simulator.decks[0].replace("tran 1e-10 ", "tran 5e-11 ") == simulator.decks[1]


def test_held_tail_reruns_only_once():
    simulator = FailingSimulator(["timestep too small", "timestep too small"])
    with pytest.raises(MeasurementError, match="timestep too small"):
        regulation.run_held_tail(simulator, "held_3v3_05", 3.3, 20e-6, 300e-6, "held.txt")
    assert len(simulator.decks) == 2


def test_held_tail_other_failure_is_not_rerun():
    simulator = FailingSimulator(["exit 1"])
    with pytest.raises(MeasurementError, match="exit 1"):
        regulation.run_held_tail(simulator, "held_3v3_05", 3.3, 20e-6, 300e-6, "held.txt")
    assert len(simulator.decks) == 1
