import os
import re
import shutil
import subprocess
import sys
from dataclasses import asdict, dataclass, fields
from pathlib import Path

import numpy as np

from hodxo import MeasurementError
from hodxo import resonator
from hodxo import shared
from hodxo.decks import fill, include_lines
from hodxo.ngspice import read_figures, read_wrdata
from hodxo.pulling import zc_from_ac
from hodxo.search import find_root, interpolate_zero
from hodxo.waveform import POINTS_PER_PERIOD, crossings

# AMPCTL NODES
AMPCTL = "hodxo_ampctl"
AMPCTL_PORTS = ("vdd", "vss", "dp", "dn", "iclamp", "ibset", "ibota", "ibdet", "itail")
DETECTED = "vpk"  # OTA input, held peak of the drains
SET_POINT = "ibset"  # OTA input, ibset across the replica rppd
OTA_OUTPUT = "vctl"  # gate of the steering pair

# HELD-TAIL TRANSIENT
# The de-Qed resonator starts near its regulated swing and settles within about
# 15 periods at tt, so 40 periods leave two clean windows at the end.
RUN_PERIODS = 40
AVERAGE_PERIODS = 8
STEP = 0.1e-9
RELEASE = 0.1e-9  # fall of the motional branch's start source
MOTIONAL_PER_TAIL = 17.0  # first guess of motional amplitude over master current, tt
SETTLED_VOLTS = 0.5e-3  # largest change of the error between the last two windows
SIGN_WINDOWS = 20  # windows of the same drift that still leave the error's sign
RESTARTS = 2  # further runs from the last swing while the error still moves

# SEARCH
BRACKET = (0.3, 1.0)  # of the clamp current
TOLERANCE = 1e-3
MAX_EVALUATIONS = 10

# V-TO-I AND MASTER SWEEPS
SWEEP_STEP = 5e-3  # V
RAIL_MARGIN = 0.3  # V
MASTER_SPAN = (0.5, 1.5)  # of the regulated tail
MASTER_POINTS = 101

# WHOLE MACRO
MACRO_TAIL = "xdut.itail"  # gate of the core's tail master
MACRO_STOP = 10e-6
MACRO_STEP = 0.2e-9  # 65 points a period are plenty for mean power and tail
MACRO_WINDOW = 5e-6  # last part of the run that is judged
TAIL_BLOCK = 0.25e-6  # averaging block of the tail reading
TAIL_DRIFT_PCT = 1.0

# ZC
AC_SPAN = 0.4e6  # Hz, centred on f0
AC_POINTS = 5

# HELD TAIL OF OTHER BENCHES
HELD_TAIL = re.compile(r"^\.param\s+tail_ua\s*=\s*(\S+)", re.MULTILINE)
HELD_TAIL_TOLERANCE_PCT = 2.0

# CORE NOISE
# The sweep starts seven decades below f0, so that f0 lies on its grid.
NOISE_START = resonator.F0 / 1e7
NOISE_STOP = resonator.F0 * 10
NOISE_POINTS = 10  # per decade
PORT_FREQUENCY = 1e3  # Hz, coupling capacitors open

DUMMY_MASTER = "sg13_hv_nmos w=10u l=1u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u"
FATAL = re.compile(r"^\s*(error|fatal)\b|timestep too small|aborted|no such vector",
                   re.IGNORECASE | re.MULTILINE)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)(.*)$", re.IGNORECASE | re.MULTILINE)


# NETLIST CHECKS
def subckt_body(netlist_text, name):
    for match in SUBCKT.finditer(netlist_text):
        if match.group(1).lower() == name.lower():
            end = re.compile(r"^\.ends\b", re.IGNORECASE | re.MULTILINE).search(
                netlist_text, match.end())
            if end is None:
                raise MeasurementError(f"subckt {name} has no .ends")
            return match.group(2).split(), netlist_text[match.end():end.start()]
    raise MeasurementError(f"no subckt {name} in the netlist")


def check_ampctl(netlist_text):
    ports, body = subckt_body(netlist_text, AMPCTL)
    if tuple(port.lower() for port in ports) != AMPCTL_PORTS:
        raise MeasurementError(
            f"{AMPCTL} ports are {' '.join(ports)}, expected {' '.join(AMPCTL_PORTS)}")
    tokens = set(body.lower().split())
    for node in (DETECTED, OTA_OUTPUT):
        if node not in tokens:
            raise MeasurementError(f"no node {node} inside {AMPCTL}")


def ampctl_node(name, instance):
    # Every deck here wires a port of hodxo_ampctl to the net of the same name one
    # level up, and ngspice names a port by that outer net.
    if name in AMPCTL_PORTS:
        parent = instance.rpartition(".")[0]
        return f"{parent}.{name}" if parent else name
    return f"{instance}.{name}"


# DECK TEXT
def number(value):
    return f"{value:.6g}"


def deck_head(title, includes, supply):
    return fill("head.sp", title=title, includes=include_lines(includes), supply=number(supply))


def blocks(tail):
    # Without a held tail the ampctl feeds the core as in the macro.
    if tail is None:
        tail_feed = "vtail itail_amp itail 0"
    else:
        tail_feed = (f"vamp itail_amp itail_dummy 0\n"
                     f"xdummy itail_dummy itail_dummy 0 0 {DUMMY_MASTER}\n"
                     f"itail vdd itail {number(tail)}")
    return fill("blocks.sp", ampctl=AMPCTL, tail_feed=tail_feed)


def resonator_pins(start=None, release=RELEASE):
    pins = fill("resonator_pins.sp", c0=number(resonator.C0), c_pad=number(resonator.C_PAD))
    if start is None:
        return pins
    branch = fill("motional_branch.sp", q=number(resonator.Q_BENCH), rm=number(resonator.RM),
                  lm=number(resonator.lm(resonator.Q_BENCH)),
                  cm=number(resonator.cm(resonator.Q_BENCH)), start=number(start),
                  release=f"{release * 1e9:g}n")
    return pins + "\n" + branch


def pll_load():
    return fill("pll_load.sp")


def start_volts(motional_amplitude):
    return motional_amplitude / (resonator.OMEGA0 * resonator.cm(resonator.Q_BENCH))


def run_length():
    stop = RUN_PERIODS / resonator.F0
    # The de-Qed run sits below f0, so keep a little more than two windows.
    record_from = stop - 2.6 * AVERAGE_PERIODS / resonator.F0
    return stop, record_from


def core_deck(name, title, includes, supply, tail, start=None, release=RELEASE, **values):
    return fill(name, head=deck_head(title, includes, supply), blocks=blocks(tail),
                resonator_pins=resonator_pins(start, release), pll_load=pll_load(), **values)


def held_tail_deck(includes, supply, tail, motional_amplitude, data, step=STEP):
    stop, record_from = run_length()
    return core_deck("held_tail.sp", "hodxo held-tail transient", includes, supply, tail,
                     start=start_volts(motional_amplitude),
                     detected=ampctl_node(DETECTED, "xamp"),
                     set_point=ampctl_node(SET_POINT, "xamp"), step=number(step),
                     stop=number(stop), record_from=number(record_from), data=data)


def clamp_deck(includes, supply):
    return core_deck("clamp.sp", "hodxo clamp current at zero swing", includes, supply, None,
                     control=ampctl_node(OTA_OUTPUT, "xamp"))


def sweep_deck(includes, supply, tail, vtoi_data, master_data, span=MASTER_SPAN):
    low, high = (factor * tail for factor in span)
    step = (high - low) / (MASTER_POINTS - 1)
    return core_deck("sweep.sp", "hodxo V-to-I and tail master", includes, supply, tail,
                     control=ampctl_node(OTA_OUTPUT, "xamp"), rail=number(supply),
                     sweep_step=number(SWEEP_STEP), vtoi_data=vtoi_data, low=number(low),
                     high=number(high), step=number(step), master_data=master_data)


def zc_deck(includes, supply, tail, data):
    low, high = resonator.F0 - AC_SPAN / 2, resonator.F0 + AC_SPAN / 2
    return core_deck("zc.sp", "hodxo Zc at a held tail", includes, supply, tail,
                     points=AC_POINTS, low=number(low), high=number(high), data=data)


def noise_deck(includes, supply, tail, data):
    return core_deck("noise.sp", "hodxo core noise at a held tail", includes, supply, tail,
                     port_frequency=number(PORT_FREQUENCY), points=NOISE_POINTS,
                     low=number(NOISE_START), high=number(NOISE_STOP), data=data)


def macro_deck(includes, supply, control, detected, motional_amplitude, data):
    return fill("macro.sp",
                head=deck_head("hodxo whole macro from its regulated point", includes, supply),
                resonator_pins=resonator_pins(start_volts(motional_amplitude)),
                pll_load=pll_load(), control_node=ampctl_node(OTA_OUTPUT, "xdut.xamp"),
                control=number(control), detected_node=ampctl_node(DETECTED, "xdut.xamp"),
                detected=number(detected), tail_gate=MACRO_TAIL, step=number(MACRO_STEP),
                stop=number(MACRO_STOP), record_from=number(MACRO_STOP - MACRO_WINDOW),
                data=data)


# MEASUREMENTS
def uniform(t, v, begin, end, cycle):
    count = max(int(round((end - begin) / cycle * POINTS_PER_PERIOD)), 2)
    grid = begin + (np.arange(count) + 0.5) * (end - begin) / count
    return grid, np.interp(grid, t, v)


@dataclass
class Evaluation:
    tail: float  # A
    error: float  # V, detected minus set-point
    change: float  # V, error in the last window minus the one before
    motional: float  # A, amplitude of the fundamental
    clamp: float  # A
    detected: float  # V
    drain: float  # V, amplitude of the fundamental of dp - dn
    drain_dc: float  # V, mean of dp and dn


def held_tail_figures(trace, tail):
    t = trace["time"]
    motional_current = trace["i(vstart)"]
    detected = trace[f"v({ampctl_node(DETECTED, 'xamp')})"]
    error = detected - trace[f"v({ampctl_node(SET_POINT, 'xamp')})"]

    # WINDOWS OF WHOLE PERIODS
    rising = crossings(t, motional_current, 0.0, "rising")
    if rising.size < 2 * AVERAGE_PERIODS + 1:
        raise MeasurementError(
            f"{rising.size} motional periods recorded at {tail * 1e6:.3f} uA, "
            f"need {2 * AVERAGE_PERIODS + 1} (no oscillation?)")
    last = rising[-AVERAGE_PERIODS - 1:]
    before = rising[-2 * AVERAGE_PERIODS - 1:-AVERAGE_PERIODS]
    cycle = (last[-1] - last[0]) / AVERAGE_PERIODS

    # MEANS AND FUNDAMENTAL
    _, error_last = uniform(t, error, last[0], last[-1], cycle)
    _, error_before = uniform(t, error, before[0], before[-1], cycle)
    grid, current = uniform(t, motional_current, last[0], last[-1], cycle)
    _, clamp = uniform(t, trace["i(vclamp)"], last[0], last[-1], cycle)
    _, held = uniform(t, detected, last[0], last[-1], cycle)
    _, drain_p = uniform(t, trace["v(dp)"], last[0], last[-1], cycle)
    _, drain_n = uniform(t, trace["v(dn)"], last[0], last[-1], cycle)
    motional = 2 * abs(np.mean(current * np.exp(-2j * np.pi * grid / cycle)))
    drain = 2 * abs(np.mean((drain_p - drain_n) * np.exp(-2j * np.pi * grid / cycle)))
    return Evaluation(tail=tail, error=float(np.mean(error_last)),
                      change=float(np.mean(error_last) - np.mean(error_before)),
                      motional=float(motional), clamp=float(np.mean(clamp)),
                      detected=float(np.mean(held)), drain=float(drain),
                      drain_dc=float(np.mean(drain_p + drain_n) / 2))


def ota_output_at(control, itail, tail):
    control = np.asarray(control, dtype=float)
    itail = np.asarray(itail, dtype=float)
    if np.max(itail) < tail:
        raise MeasurementError(
            f"the V-to-I gives at most {np.max(itail) * 1e6:.3f} uA, "
            f"below the regulated {tail * 1e6:.3f} uA")
    if np.min(itail) > tail:
        raise MeasurementError(
            f"the V-to-I gives at least {np.min(itail) * 1e6:.3f} uA, "
            f"above the regulated {tail * 1e6:.3f} uA")
    return interpolate_zero(control, itail - tail)


def check_rails(control, supply):
    if control < RAIL_MARGIN or control > supply - RAIL_MARGIN:
        raise MeasurementError(
            f"OTA output at regulation is {control:.3f} V on a {supply:.2f} V supply, "
            f"less than {RAIL_MARGIN} V from a rail")


def tail_from_gate(gate, master_current, master_gate):
    master_gate = np.asarray(master_gate, dtype=float)
    master_current = np.asarray(master_current, dtype=float)
    if np.any(np.diff(master_gate) <= 0):
        raise MeasurementError("tail master gate voltage does not rise with its current")
    gate = np.asarray(gate, dtype=float)
    if np.min(gate) < master_gate[0] or np.max(gate) > master_gate[-1]:
        raise MeasurementError(
            f"tail master gate {np.min(gate):.4f} to {np.max(gate):.4f} V leaves the swept "
            f"{master_gate[0]:.4f} to {master_gate[-1]:.4f} V")
    return np.interp(gate, master_gate, master_current)


def macro_figures(trace, supply, tail, master_current, master_gate):
    t = trace["time"]
    # ngspice keeps its first point a step past the record start, so allow 1%.
    if t[-1] - t[0] < 0.99 * MACRO_WINDOW:
        raise MeasurementError(f"macro run holds {(t[-1] - t[0]) * 1e6:.3f} us, "
                               f"need {MACRO_WINDOW * 1e6:.3f} us")
    begin, end = max(t[-1] - MACRO_WINDOW, t[0]), t[-1]
    cycle = 1 / resonator.F0
    _, supply_current = uniform(t, trace["i(vdd)"], begin, end, cycle)
    _, gate = uniform(t, trace[f"v({MACRO_TAIL})"], begin, end, cycle)
    current = tail_from_gate(gate, master_current, master_gate)

    # TAIL BY BLOCKS
    blocks_count = int(round(MACRO_WINDOW / TAIL_BLOCK))
    block_means = np.array([np.mean(part) for part in np.array_split(current, blocks_count)])
    drift = 100 * np.max(np.abs(block_means - tail)) / tail
    return {"power_mw": -supply * float(np.mean(supply_current)) * 1e3,
            "tail_ua": float(np.mean(current)) * 1e6,
            "tail_drift_pct": float(drift)}


def supply_tag(supply):
    return f"{supply:.1f}".replace(".", "v")


# SIMULATOR
def fatal_reason(log_text, exit_code):
    # The log's own reason first, so that a caller can tell a too small step apart.
    fatal = FATAL.search(log_text)
    if fatal:
        return fatal.group(0).strip()
    if exit_code != 0:
        return f"exit {exit_code}"
    if not log_text.strip():
        return "empty log"
    return None


class Simulator:
    def __init__(self, directory, includes):
        self.directory = Path(directory)
        self.includes = [str(Path(path).resolve()) for path in includes]
        self.environment = dict(os.environ)
        self.environment.setdefault("PDK_ROOT", "/opt/pdk")
        self.environment["PDK"] = "ihp-sg13g2"
        kit_init = Path(self.environment["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
        if not kit_init.is_file():
            raise MeasurementError(f"no kit .spiceinit at {kit_init}")
        self.directory.mkdir(parents=True, exist_ok=True)
        init = self.directory / ".spiceinit"
        shutil.copyfile(kit_init, init)
        with init.open("a") as stream:
            stream.write("\nset num_threads=1\n")

    @classmethod
    def from_environment(cls, *extra):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
                   if not os.environ.get(name)]
        if missing:
            raise MeasurementError(f"not run by signoff, no {', '.join(missing)}")
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        check_ampctl(netlist.read_text())
        return cls(os.environ["SIGNOFF_DIR"],
                   [os.environ["SIGNOFF_HEADER"], netlist, *extra])

    def run(self, name, deck):
        (self.directory / f"{name}.sp").write_text(deck)
        log = self.directory / f"{name}.log"
        result = subprocess.run(["ngspice", "-b", f"{name}.sp", "-o", f"{name}.log"],
                                cwd=self.directory, env=self.environment,
                                stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True)
        text = log.read_text() if log.is_file() else ""
        reason = fatal_reason(text, result.returncode)
        if reason:
            raise MeasurementError(f"ngspice {name} failed ({reason}), see {log}")
        return text

    def path(self, name):
        return self.directory / name


# REGULATED POINT
@dataclass
class RegulatedPoint:
    supply: float
    tail: float  # A, into the core's tail master
    clamp: float  # A
    clamp_control: float  # V, OTA output at zero swing
    control: float  # V, OTA output
    motional: float  # A, from the evaluation nearest the root
    detected: float  # V
    evaluations: int
    master_current: np.ndarray
    master_gate: np.ndarray
    runs: list  # every settled Evaluation of the search
    vtoi_control: np.ndarray  # V, forced OTA output
    vtoi_current: np.ndarray  # A, into the tail master


def note(text):
    print(text, file=sys.stderr, flush=True)


def zero_swing(simulator, supply):
    tag = supply_tag(supply)
    log = simulator.run(f"clamp_{tag}", clamp_deck(simulator.includes, supply))
    figures = read_figures(log, ["clamp_ua", "startup_ua", "control_v"])
    if figures["clamp_ua"] <= 0:
        raise MeasurementError(f"clamp current is {figures['clamp_ua']:.3f} uA, bias is off")
    note(f"{supply:.2f} V: clamp {figures['clamp_ua']:.3f} uA, "
         f"start-up tail {figures['startup_ua']:.3f} uA, OTA output {figures['control_v']:.3f} V")
    return figures["clamp_ua"] * 1e-6, figures["control_v"]


def held_tail_run(simulator, supply):
    tag = supply_tag(supply)
    detected = ampctl_node(DETECTED, "xamp")
    set_point = ampctl_node(SET_POINT, "xamp")
    count = 0

    def evaluate(tail, motional):
        nonlocal count
        count += 1
        name = f"held_{tag}_{count:02d}"
        data = f"{name}.txt"
        run_held_tail(simulator, name, supply, tail, motional, data)
        trace = read_wrdata(simulator.path(data), ["time", f"v({detected})", f"v({set_point})",
                                                   "i(vclamp)", "i(vstart)", "v(dp)", "v(dn)"])
        return held_tail_figures(trace, tail)

    return evaluate


def run_held_tail(simulator, name, supply, tail, motional, data):
    # Newton can fail at the very first step after the operating point, at a few tails.
    # A rerun with half the largest step passes it and moves the error by well under
    # the search's tolerance (doc/failure-held-tail-first-step.md).
    try:
        return simulator.run(name, held_tail_deck(simulator.includes, supply, tail, motional,
                                                  data))
    except MeasurementError as failure:
        if "timestep too small" not in str(failure).lower():
            raise
        note(f"{supply:.2f} V: {name} stopped on a too small step, rerun with a "
             f"{STEP / 2 * 1e9:g} ns largest step")
        return simulator.run(name, held_tail_deck(simulator.includes, supply, tail, motional,
                                                  data, step=STEP / 2))


def search_tail(evaluate, supply, clamp):
    evaluations = []
    runs = 0

    def error(tail):
        nonlocal runs
        nearest = min(evaluations, key=lambda item: abs(item.tail - tail), default=None)
        ratio = nearest.motional / nearest.tail if nearest else MOTIONAL_PER_TAIL
        motional = ratio * tail

        # A run that starts far from its own swing may need a second start. A run
        # far from the set-point that still drifts slowly is kept for its sign, since
        # the hold capacitor creeps for long at 125 C and full clamp current.
        for _ in range(1 + RESTARTS):
            evaluation = evaluate(tail, motional)
            runs += 1
            note(f"{supply:.2f} V: tail {tail * 1e6:.3f} uA, swing over set-point "
                 f"{evaluation.error * 1e3:+.3f} mV, moved {evaluation.change * 1e3:+.3f} mV "
                 f"in the last window, motional {evaluation.motional * 1e6:.1f} uA")
            if abs(evaluation.change) <= SETTLED_VOLTS:
                break
            if SIGN_WINDOWS * abs(evaluation.change) <= abs(evaluation.error):
                break
            motional = evaluation.motional
        else:
            raise MeasurementError(
                f"the swing still moves {evaluation.change * 1e3:+.3f} mV per "
                f"{AVERAGE_PERIODS} periods at {tail * 1e6:.3f} uA after {1 + RESTARTS} runs "
                f"of {RUN_PERIODS} periods")
        evaluations.append(evaluation)
        return evaluation.error

    low, high = (factor * clamp for factor in BRACKET)
    try:
        tail = find_root(error, low, high, TOLERANCE, MAX_EVALUATIONS)
    except MeasurementError as failure:
        ends = {item.tail: item for item in evaluations}
        if high in ends and ends[high].error < 0:
            raise MeasurementError(
                f"no regulated point at {supply:.2f} V, the detected swing stays "
                f"{-ends[high].error * 1e3:.2f} mV below the set-point at the full clamp "
                f"current of {ends[high].clamp * 1e6:.3f} uA") from failure
        if low in ends and ends[low].error > 0:
            raise MeasurementError(
                f"no regulated point at {supply:.2f} V, the detected swing exceeds the "
                f"set-point by {ends[low].error * 1e3:.2f} mV already at "
                f"{low * 1e6:.3f} uA") from failure
        raise
    nearest = min(evaluations, key=lambda item: abs(item.tail - tail))
    return tail, nearest, runs, evaluations


def check_held_tail(deck, name, tail):
    found = HELD_TAIL.search(deck)
    if found is None:
        raise MeasurementError(f"{name} states no .param tail_ua")
    held = float(found.group(1)) * 1e-6
    if abs(held - tail) > HELD_TAIL_TOLERANCE_PCT / 100 * tail:
        raise MeasurementError(
            f"the regulated tail is {tail * 1e6:.3f} uA, but {name} holds {held * 1e6:.3f} uA; "
            f"set its tail_ua to {tail * 1e6:.2f}")


def regulated_point(simulator, supply):
    texts = [Path(path).read_text() for path in simulator.includes]
    name = shared.key(texts[0], shared.netlist_body(texts[1]), *texts[2:], number(supply))
    point, origin = shared.once(name, lambda: search_point(simulator, supply), point_record,
                                point_from_record, simulator.directory)
    if origin is not None:
        note(f"{supply:.2f} V: regulated tail {point.tail * 1e6:.3f} uA after "
             f"{point.evaluations} transients, searched in {origin}")
    return point


def point_record(point):
    record = {}
    for field in fields(point):
        value = getattr(point, field.name)
        if field.name == "runs":
            value = [asdict(run) for run in value]
        elif isinstance(value, np.ndarray):
            value = value.tolist()
        record[field.name] = value
    return record


def point_from_record(record):
    values = dict(record)
    values["runs"] = [Evaluation(**run) for run in record["runs"]]
    for name in ("master_current", "master_gate", "vtoi_control", "vtoi_current"):
        values[name] = np.asarray(record[name], dtype=float)
    return RegulatedPoint(**values)


def search_point(simulator, supply):
    clamp, clamp_control = zero_swing(simulator, supply)
    tail, nearest, count, settled = search_tail(held_tail_run(simulator, supply), supply, clamp)

    tag = supply_tag(supply)
    vtoi_data, master_data = f"vtoi_{tag}.txt", f"master_{tag}.txt"
    simulator.run(f"sweep_{tag}",
                  sweep_deck(simulator.includes, supply, tail, vtoi_data, master_data))
    vtoi = read_wrdata(simulator.path(vtoi_data), ["v-sweep", "i(vamp)"])
    control = ota_output_at(vtoi["v-sweep"], vtoi["i(vamp)"], tail)
    master = read_wrdata(simulator.path(master_data), ["i-sweep", "v(itail)"])
    note(f"{supply:.2f} V: regulated tail {tail * 1e6:.3f} uA after {count} transients, "
         f"OTA output {control:.3f} V")
    check_rails(control, supply)
    return RegulatedPoint(supply=supply, tail=tail, clamp=clamp, clamp_control=clamp_control,
                          control=control, motional=nearest.motional, detected=nearest.detected,
                          evaluations=count, master_current=master["i-sweep"],
                          master_gate=master["v(itail)"], runs=settled,
                          vtoi_control=vtoi["v-sweep"], vtoi_current=vtoi["i(vamp)"])


def core_impedance(simulator, supply, tail):
    tag = supply_tag(supply)
    data = f"zc_{tag}.txt"
    log = simulator.run(f"zc_{tag}", zc_deck(simulator.includes, supply, tail, data))
    figures = read_figures(log, ["vds_p", "vds_n"])
    ac = read_wrdata(simulator.path(data), ["frequency", "v(xp)", "v(xn)"])
    port = ac["v(xp)"] - ac["v(xn)"]
    zc = zc_from_port(ac["frequency"], port)
    return zc, (figures["vds_p"] + figures["vds_n"]) / 2


def zc_from_port(frequency, port_voltage):
    # The 1 A test current flows into xp, so the port voltage is Zc itself.
    return zc_from_ac(frequency, port_voltage, np.ones_like(frequency, dtype=complex))

