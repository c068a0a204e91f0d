import argparse
import functools
import re
import sys
from pathlib import Path

import numpy as np

from hodxo import MeasurementError
from hodxo import phasenoise
from hodxo import resonator
from hodxo.corners import worst
from hodxo.ngspice import read_figures

CORNER_ORDER = ("tt", "ss_hot", "ss_cold", "ff_cold")
POWERUP_CORNERS = ("tt", "ss_cold")
COLORS = {"tt": "tab:blue", "ss_hot": "tab:red", "ss_cold": "tab:cyan", "ff_cold": "tab:green"}

# LIMITS
PN_LIMIT = (100e3, -135.0)  # Hz, dBc/Hz
PN_STRETCH = (1e3, -110.0)
PN_OFFSETS = np.logspace(2, 7, 251)  # Hz
PN_CHECK = 0.01  # dB between the printed figure and the model
LOOP_GAIN_LIMIT = 2.5
DUTY_LIMITS = (45.0, 55.0)  # %
SETTLED_PCT = 1.0

# PICTURE
SIZE = (6.4, 4.2)  # in
DPI = 100
GENERATOR = "doc/curves.py"

# INPUT FILES
PHASE_NOISE_FIGURES = ["pn_100k_dbc", "pn_1k_dbc", "noise_factor", "po_uw", "q_loaded",
                       "flicker_corner_hz"]
POWERUP_FIGURES = ["regulated_tail_ua", "settle_us"]
STARTUP_FIGURES = ["growth_us", "dead_us", "approach_us"]
ZC_COLUMNS = ["tail_ua", "re_ohm", "im_ohm"]
ENVELOPE_COLUMNS = ["time_us", "motional_ua", "control_v", "tail_ua"]
LOOP_COLUMNS = ["frequency_hz", "magnitude_db", "phase_deg"]
POWERUP_COLUMNS = ["time_us", "tail_ua", "envelope_v", "control_v", "detected_v"]
TEMPERATURE_LINE = re.compile(r"^\s*\.temp\s+(\S+)\s*$", re.IGNORECASE)


# READERS
def read_columns(path, names, gaps=()):
    # The first column is the scale and must not fall. Only the columns in gaps may hold
    # nan, because the power-up record has no tail current while the supply ramps.
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as failure:
        raise MeasurementError(f"{path}: {failure.strerror.lower()}") from None
    rows = [(number, line.split()) for number, line in enumerate(lines, start=1) if line.strip()]
    if not rows:
        raise MeasurementError(f"{path}: empty file")
    _, header = rows[0]
    if header != names:
        raise MeasurementError(f"{path}: header {' '.join(header)}, expected {' '.join(names)}")
    if len(rows) < 3:
        raise MeasurementError(f"{path}: fewer than 2 data rows")

    values = np.empty((len(rows) - 1, len(names)))
    for index, (number, tokens) in enumerate(rows[1:]):
        if len(tokens) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(tokens)} columns, expected {len(names)}")
        for column, token in enumerate(tokens):
            try:
                value = float(token)
            except ValueError:
                raise MeasurementError(f"{path}:{number}: '{token}' is not a number") from None
            if np.isinf(value) or (np.isnan(value) and names[column] not in gaps):
                raise MeasurementError(f"{path}:{number}: {names[column]} is {token}")
            values[index, column] = value

    if np.any(np.diff(values[:, 0]) < 0):
        raise MeasurementError(f"{path}: {names[0]} falls")
    for column in gaps:
        if np.all(np.isnan(values[:, names.index(column)])):
            raise MeasurementError(f"{path}: {column} holds no number")
    return {name: values[:, column] for column, name in enumerate(names)}


def read_temperature(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as failure:
        raise MeasurementError(f"{path}: {failure.strerror.lower()}") from None
    found = {match.group(1) for match in map(TEMPERATURE_LINE.match, lines) if match}
    if len(found) != 1:
        raise MeasurementError(f"{path}: {len(found)} .temp values, expected one")
    token = found.pop()
    try:
        return float(token)
    except ValueError:
        raise MeasurementError(f"{path}: .temp {token} is not a number") from None


def corners_in(folder):
    found = [path.name for path in Path(folder).iterdir() if path.is_dir()]
    known = [corner for corner in CORNER_ORDER if corner in found]
    return known + sorted(set(found) - set(known))


def corner_tables(folder, file_name, names):
    # Mismatch sample folders such as tt_sample_3 are no corners of their own.
    corners = [corner for corner in corners_in(folder) if "_sample_" not in corner]
    if not corners:
        raise MeasurementError(f"{folder}: no corner folders")
    return {corner: read_columns(Path(folder) / corner / file_name, names) for corner in corners}


# PHASE NOISE
def phase_noise_corner(folder):
    folder = Path(folder)
    log = folder / "command.log"
    figures = read_figures(log, PHASE_NOISE_FIGURES)
    celsius = read_temperature(folder / "header.spice")
    model = dict(factor=figures["noise_factor"], power=figures["po_uw"] * 1e-6,
                 q_loaded=figures["q_loaded"], flicker_corner=figures["flicker_corner_hz"],
                 temperature=phasenoise.kelvin(celsius))

    # The bench rounds what it prints, so the model must give back its two printed levels.
    for name, offset in (("pn_100k_dbc", 100e3), ("pn_1k_dbc", 1e3)):
        level = phasenoise.phase_noise_dbc(offset, **model)
        if abs(level - figures[name]) > PN_CHECK:
            raise MeasurementError(
                f"{log}: {name} = {figures[name]} but the model gives {level:.3f} from the "
                f"printed figures at {celsius:g} C")
    level = np.array([phasenoise.phase_noise_dbc(offset, **model) for offset in PN_OFFSETS])
    return {"celsius": celsius, "pn_100k_dbc": figures["pn_100k_dbc"], "level": level}


def phase_noise_curves(spec):
    folder = Path(spec) / "phasenoise"
    corners = {corner: phase_noise_corner(folder / corner) for corner in corners_in(folder)}
    if "tt" not in corners:
        raise MeasurementError(f"{folder}: no tt corner")
    worst_corner, _ = worst({corner: data["pn_100k_dbc"] for corner, data in corners.items()},
                            "max")
    shown = ["tt"] + ([worst_corner] if worst_corner != "tt" else [])
    return {corner: corners[corner] for corner in shown}, worst_corner


# DUTY
def duty_samples(spec):
    folder = Path(spec) / "duty"
    samples = {}
    for path in folder.glob("*_sample_*"):
        number = path.name.rsplit("_", 1)[1]
        if not number.isdigit():
            raise MeasurementError(f"{path}: sample folder without a number")
        samples[int(number)] = read_figures(path / "post.log", ["duty_pct"])["duty_pct"]
    if not samples:
        raise MeasurementError(f"{folder}: no mismatch sample folders")
    return np.array([samples[number] for number in sorted(samples)])


# START-UP MODEL
def startup_runs(spec):
    tables = corner_tables(Path(spec) / "startmodel", "envelope.csv", ENVELOPE_COLUMNS)
    for corner, table in tables.items():
        table.update(read_figures(Path(spec) / "startmodel" / corner / "command.log",
                                  STARTUP_FIGURES))
    return tables


# POWER-UP
def powerup_files(corners=POWERUP_CORNERS):
    return [f"{corner}/spec/powerup/{corner}/powerup.csv" for corner in corners]


def powerup_records(root, corners=POWERUP_CORNERS):
    records = {}
    for corner in corners:
        folder = Path(root) / corner / "spec" / "powerup" / corner
        record = read_columns(folder / "powerup.csv", POWERUP_COLUMNS, gaps=("tail_ua",))
        record.update(read_figures(folder / "command.log", POWERUP_FIGURES))
        records[corner] = record
    return records


# PLOTTING
def new_figure(rows=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3,
                         "legend.fontsize": 7, "legend.frameon": False})
    figure, axes = plt.subplots(rows, 1, figsize=SIZE, dpi=DPI, sharex=True, squeeze=False)
    return figure, list(axes[:, 0])


def save(figure, path, label):
    import matplotlib.pyplot as plt

    figure.text(0.99, 0.01, f"{GENERATOR}, {label}", ha="right", va="bottom", fontsize=6,
                color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def color(corner):
    return COLORS.get(corner)


def draw_phase_noise(spec, path, label):
    curves, worst_corner = phase_noise_curves(spec)
    figure, (axis,) = new_figure()
    for corner, data in curves.items():
        note = ", least margin at 100 kHz" if corner == worst_corner else ""
        axis.semilogx(PN_OFFSETS, data["level"], color=color(corner),
                      label=f"{corner}, {data['celsius']:g} C{note}")
    for (offset, level), name in ((PN_LIMIT, "limit"), (PN_STRETCH, "stretch")):
        axis.plot(offset, level, "v", color="black", markersize=6)
        axis.annotate(f"{name} {level:g} dBc/Hz at {offset / 1e3:g} kHz", (offset, level),
                      xytext=(6, 4), textcoords="offset points", fontsize=7)
    axis.set_xlim(PN_OFFSETS[0], PN_OFFSETS[-1])
    axis.set_xlabel("offset from the carrier (Hz)")
    axis.set_ylabel("phase noise (dBc/Hz)")
    axis.set_title("Phase noise, Leeson model fed by .noise", fontsize=9)
    axis.legend(loc="upper right")
    save(figure, path, label)


def draw_zc_tail(spec, path, label):
    tables = corner_tables(Path(spec) / "startmodel", "zc_tail.csv", ZC_COLUMNS)
    figure, (real_axis, imaginary_axis) = new_figure(2)
    for corner, table in tables.items():
        real_axis.plot(table["tail_ua"], table["re_ohm"], color=color(corner), label=corner)
        imaginary_axis.plot(table["tail_ua"], table["im_ohm"], color=color(corner))
    real_axis.axhline(-LOOP_GAIN_LIMIT * resonator.RM, color="black", linestyle="--",
                      linewidth=0.8, label=f"loop gain {LOOP_GAIN_LIMIT:g}")
    real_axis.set_ylabel("Re(Zc) (ohm)")
    imaginary_axis.set_ylabel("Im(Zc) (ohm)")
    imaginary_axis.set_xlabel("tail current, master (uA)")
    real_axis.set_title("Core impedance Zc at f0 against the held tail current", fontsize=9)
    real_axis.legend(loc="best", ncol=2)
    save(figure, path, label)


def draw_startup(spec, path, label):
    runs = startup_runs(spec)
    figure, (motional_axis, control_axis, tail_axis) = new_figure(3)
    for corner, run in runs.items():
        motional_axis.semilogy(run["time_us"], run["motional_ua"], color=color(corner),
                               label=f"{corner}, {run['growth_us']:.0f} + {run['dead_us']:.0f} + "
                                     f"{run['approach_us']:.0f} us")
        control_axis.plot(run["time_us"], run["control_v"], color=color(corner))
        tail_axis.plot(run["time_us"], run["tail_ua"], color=color(corner))

        # ends of the growth and of the dead time
        for boundary in (run["growth_us"], run["growth_us"] + run["dead_us"]):
            for axis in (motional_axis, control_axis, tail_axis):
                axis.axvline(boundary, color=color(corner), linestyle=":", linewidth=0.8)
    motional_axis.set_ylabel("motional current (uA)")
    control_axis.set_ylabel("OTA output (V)")
    tail_axis.set_ylabel("tail, master (uA)")
    tail_axis.set_xlabel("time (us)")
    tail_axis.set_xlim(left=0)
    motional_axis.set_title("Start-up at full Q, model: growth + dead time + approach",
                            fontsize=9)
    motional_axis.legend(loc="lower right", ncol=2)
    save(figure, path, label)


def draw_powerup(root, path, label, corners=POWERUP_CORNERS):
    records = powerup_records(root, corners)
    figure, (tail_axis, envelope_axis, control_axis) = new_figure(3)
    for corner, record in records.items():
        regulated = record["regulated_tail_ua"]
        band = SETTLED_PCT / 100 * regulated
        tail_axis.plot(record["time_us"], record["tail_ua"], color=color(corner),
                       label=f"{corner}, regulated {regulated:.2f} uA")
        tail_axis.axhline(regulated, color=color(corner), linestyle="--", linewidth=0.8)
        tail_axis.axhspan(regulated - band, regulated + band, color=color(corner), alpha=0.2)
        for axis in (tail_axis, envelope_axis, control_axis):
            axis.axvline(record["settle_us"], color=color(corner), linestyle=":", linewidth=0.8)
        envelope_axis.plot(record["time_us"], record["envelope_v"], color=color(corner),
                           label=f"{corner}, settled at {record['settle_us']:.0f} us")
        control_axis.plot(record["time_us"], record["control_v"], color=color(corner),
                          label=corner)
    tail_axis.set_ylabel("tail, master (uA)")
    envelope_axis.set_ylabel("drain envelope (V)")
    control_axis.set_ylabel("OTA output (V)")
    control_axis.set_xlabel("time from the supply ramp (us)")
    control_axis.set_xlim(left=0)
    tail_axis.set_title(f"Power-up of the whole macro, band {SETTLED_PCT:g} % of the "
                        f"regulated tail", fontsize=9)
    tail_axis.legend(loc="upper right")
    envelope_axis.legend(loc="lower right")
    save(figure, path, label)


def draw_duty(spec, path, label):
    duty = duty_samples(spec)
    low, high = DUTY_LIMITS
    figure, (axis,) = new_figure()
    axis.hist(duty, bins=np.arange(low - 1, high + 1.25, 0.25), color="tab:blue",
              edgecolor="white",
              label=f"{duty.size} samples at tt, mean {np.mean(duty):.2f} %, "
                    f"sigma {np.std(duty, ddof=1):.2f} %")
    for limit in DUTY_LIMITS:
        axis.axvline(limit, color="black", linestyle="--", linewidth=0.8)
    axis.text(low, 0.97, f" {low:g} %", transform=axis.get_xaxis_transform(), va="top")
    axis.text(high, 0.97, f"{high:g} % ", transform=axis.get_xaxis_transform(), va="top",
              ha="right")
    axis.set_xlim(low - 1, high + 1)
    axis.set_ylim(0, 1.3 * axis.get_ylim()[1])
    axis.set_xlabel("duty cycle of clk (%)")
    axis.set_ylabel("samples")
    axis.yaxis.get_major_locator().set_params(integer=True)
    axis.set_title("Output duty cycle, fixed-seed mismatch samples", fontsize=9)
    axis.legend(loc="upper center")
    save(figure, path, label)


def draw_amploop(spec, path, label):
    tables = corner_tables(Path(spec) / "amploop", "loop.csv", LOOP_COLUMNS)
    figure, (magnitude_axis, phase_axis) = new_figure(2)
    for corner, table in tables.items():
        magnitude_axis.semilogx(table["frequency_hz"], table["magnitude_db"],
                                color=color(corner), label=corner)
        phase_axis.semilogx(table["frequency_hz"], table["phase_deg"], color=color(corner))
    magnitude_axis.axhline(0, color="black", linewidth=0.8)
    magnitude_axis.set_ylabel("loop gain (dB)")
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    magnitude_axis.set_title("Amplitude-loop gain at full Q, model", fontsize=9)
    magnitude_axis.legend(loc="upper right", ncol=2)
    save(figure, path, label)


# CURVES
# name, source, inputs that must exist, drawing
# A power-up run writes its whole record only at the end, so that record is what it needs.
CURVES = [
    ("phase_noise", "signoff", ["phasenoise/tt"], draw_phase_noise),
    ("zc_tail", "signoff", ["startmodel"], draw_zc_tail),
    ("startup", "signoff", ["startmodel"], draw_startup),
    ("powerup", "powerup", powerup_files(), draw_powerup),
    ("duty", "signoff", ["duty/tt_sample_1"], draw_duty),
    ("amploop", "signoff", ["amploop"], draw_amploop),
]


def arguments(argv):
    parser = argparse.ArgumentParser(description="Draw the datasheet curves of hodxo.")
    parser.add_argument("--signoff", type=Path, required=True,
                        help="output folder of a signoff run of signoff/hodxo.toml")
    parser.add_argument("--powerup", type=Path, required=True,
                        help="folder of the power-up records (build/powerup)")
    parser.add_argument("--run", required=True,
                        help='run named in each footer, for example "signoff run of ..."')
    parser.add_argument("--powerup-run", help="run named in the power-up footer, "
                                              "by default the one of --run")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    parser.add_argument("--only", nargs="+", choices=[name for name, *_ in CURVES])
    parser.add_argument("--powerup-corners", nargs="+", choices=POWERUP_CORNERS,
                        default=list(POWERUP_CORNERS),
                        help="records to draw, while another has not ended")
    parser.add_argument("--allow-missing", action="store_true",
                        help="exit with zero even when a curve had no input")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    roots = {"signoff": options.signoff / "spec", "powerup": options.powerup}
    labels = {"signoff": options.run, "powerup": options.powerup_run or options.run}
    options.out.mkdir(parents=True, exist_ok=True)

    skipped = []
    for name, source, needed, draw in CURVES:
        if options.only and name not in options.only:
            continue
        image = options.out / f"{name}.png"
        if name == "powerup":
            corners = options.powerup_corners
            needed = powerup_files(corners)
            draw = functools.partial(draw_powerup, corners=corners)
        missing = [path for path in needed if not (roots[source] / path).exists()]
        if missing:
            print(f"{image}: skipped, no {roots[source] / missing[0]}")
            skipped.append(name)
            continue
        draw(roots[source], image, labels[source])
        print(f"{image}: drawn from {roots[source]}")

    if skipped and not options.allow_missing:
        sys.exit(f"curves: {len(skipped)} skipped for want of input ({', '.join(skipped)})")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as failure:
        sys.exit(f"curves: {failure}")
