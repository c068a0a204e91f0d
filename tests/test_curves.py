import pytest

from doc import curves
from hodxo import MeasurementError

ZC_HEADER = "tail_ua re_ohm im_ohm\n"
POWERUP_HEADER = "time_us tail_ua envelope_v control_v detected_v\n"

# figures of the phasenoise bench at tt
PHASE_NOISE_LOG = """3.30 V: regulated tail 20.713 uA after 5 transients, OTA output 1.511 V
3.30 V: port 263.98 ohm at low frequency, 1 + F 11.790, motional 331.4 uA
pn_100k_dbc = -139.674
pn_1k_dbc = -104.370
noise_factor = 10.7897
po_uw = 10.9800
q_loaded = 862.11
flicker_corner_hz = 1069.5
tail_ua = 20.7128
"""
HEADER_SPICE = "* corner tt\n.lib cornerMOShv.lib mos_tt\n.temp 27\n.options reltol=1e-4\n"


# COLUMN FILES
def test_columns_by_name(tmp_path):
    path = tmp_path / "zc_tail.csv"
    path.write_text(ZC_HEADER + "10 -290.5 512\n20 -580 530.25\n\n30 -860 548\n")
    table = curves.read_columns(path, curves.ZC_COLUMNS)
    assert list(table["tail_ua"]) == [10, 20, 30]
    assert table["re_ohm"][1] == pytest.approx(-580)
    assert table["im_ohm"][2] == pytest.approx(548)


def test_columns_allow_gaps_where_named(tmp_path):
    path = tmp_path / "powerup.csv"
    path.write_text(POWERUP_HEADER + "0 nan 5.5e-05 0.1 1.98\n0.02 33.78 6e-05 0.1 1.98\n")
    table = curves.read_columns(path, curves.POWERUP_COLUMNS, gaps=("tail_ua",))
    assert table["tail_ua"][1] == pytest.approx(33.78)
    assert table["envelope_v"][0] == pytest.approx(5.5e-5)


@pytest.mark.parametrize("text, message", [
    ("", "empty file"),
    ("tail_ua re_ohm\n10 -290\n20 -580\n", "header tail_ua re_ohm, expected"),
    (ZC_HEADER + "10 -290 512\n", "fewer than 2 data rows"),
    (ZC_HEADER + "10 -290 512\n20 -580\n", r"zc_tail.csv:3: 2 columns, expected 3"),
    (ZC_HEADER + "10 -290 512\n20 -580 5x0\n", r"zc_tail.csv:3: '5x0' is not a number"),
    (ZC_HEADER + "10 nan 512\n20 -580 530\n", r"zc_tail.csv:2: re_ohm is nan"),
    (ZC_HEADER + "10 -290 512\n20 -580 inf\n", r"zc_tail.csv:3: im_ohm is inf"),
    (ZC_HEADER + "20 -580 530\n10 -290 512\n", "tail_ua falls"),
])
def test_garbled_columns_name_the_file(tmp_path, text, message):
    path = tmp_path / "zc_tail.csv"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        curves.read_columns(path, curves.ZC_COLUMNS)


def test_missing_column_file_names_it(tmp_path):
    with pytest.raises(MeasurementError, match="loop.csv: no such file"):
        curves.read_columns(tmp_path / "loop.csv", curves.LOOP_COLUMNS)


def test_gap_column_without_numbers_fails(tmp_path):
    path = tmp_path / "powerup.csv"
    path.write_text(POWERUP_HEADER + "0 nan 5.5e-05 0.1 1.98\n0.02 nan 6e-05 0.1 1.98\n")
    with pytest.raises(MeasurementError, match="tail_ua holds no number"):
        curves.read_columns(path, curves.POWERUP_COLUMNS, gaps=("tail_ua",))


def test_corner_tables_in_limit_order(tmp_path):
    for corner in ("ff_cold", "ss_hot", "tt"):
        (tmp_path / corner).mkdir()
        (tmp_path / corner / "zc_tail.csv").write_text(ZC_HEADER + "10 -290 512\n20 -580 530\n")
    assert list(curves.corner_tables(tmp_path, "zc_tail.csv", curves.ZC_COLUMNS)) == \
        ["tt", "ss_hot", "ff_cold"]


# TEMPERATURE
def test_temperature_from_header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(HEADER_SPICE.replace(".temp 27", ".TEMP -40"))
    assert curves.read_temperature(path) == -40


@pytest.mark.parametrize("text, message", [
    ("* corner tt\n", "0 .temp values"),
    (HEADER_SPICE + ".temp 125\n", "2 .temp values"),
    (HEADER_SPICE.replace("27", "hot"), ".temp hot is not a number"),
])
def test_garbled_temperature_names_the_file(tmp_path, text, message):
    path = tmp_path / "header.spice"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=f"header.spice: {message}"):
        curves.read_temperature(path)


# PHASE NOISE
def phase_noise_run(folder, log=PHASE_NOISE_LOG, header=HEADER_SPICE):
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(log)
    (folder / "header.spice").write_text(header)
    return folder


def test_phase_noise_model_gives_back_the_printed_levels(tmp_path):
    data = curves.phase_noise_corner(phase_noise_run(tmp_path / "tt"))
    assert data["celsius"] == 27
    assert data["level"].shape == curves.PN_OFFSETS.shape
    assert data["level"][0] > data["level"][-1]
    assert curves.PN_OFFSETS[-1] == pytest.approx(10e6)


def test_phase_noise_curves_show_tt_and_the_worst_corner(tmp_path):
    spec = tmp_path / "spec"
    phase_noise_run(spec / "phasenoise" / "tt")
    # ss_hot at 125 C with the figures of tt gives -138.447 dBc/Hz at 100 kHz
    hot = PHASE_NOISE_LOG.replace("-139.674", "-138.447").replace("-104.370", "-103.143")
    phase_noise_run(spec / "phasenoise" / "ss_hot", hot, HEADER_SPICE.replace("27", "125"))
    shown, worst_corner = curves.phase_noise_curves(spec)
    assert worst_corner == "ss_hot"
    assert list(shown) == ["tt", "ss_hot"]


def test_phase_noise_at_the_wrong_temperature_fails(tmp_path):
    folder = phase_noise_run(tmp_path / "ss_hot", header=HEADER_SPICE.replace("27", "125"))
    with pytest.raises(MeasurementError, match="command.log: pn_100k_dbc = -139.674 but"):
        curves.phase_noise_corner(folder)


def test_phase_noise_without_a_figure_fails(tmp_path):
    folder = phase_noise_run(tmp_path / "tt", PHASE_NOISE_LOG.replace("q_loaded", "q"))
    with pytest.raises(MeasurementError, match="command.log: no figure q_loaded"):
        curves.phase_noise_corner(folder)


# DUTY
def duty_run(spec, values):
    for number, value in enumerate(values, start=1):
        folder = spec / "duty" / f"tt_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"duty_pct = {value}\n")


def test_duty_samples_in_sample_order(tmp_path):
    values = [50.652, 49.731, 48.511, 49.019, 48.962, 49.378, 48.761, 49.665, 48.755, 50.055]
    duty_run(tmp_path, values)
    (tmp_path / "duty" / "tt").mkdir()
    assert list(curves.duty_samples(tmp_path)) == values


def test_garbled_duty_sample_names_the_file(tmp_path):
    duty_run(tmp_path, ["49.7", "fifty"])
    with pytest.raises(MeasurementError, match="tt_sample_2/post.log"):
        curves.duty_samples(tmp_path)


# POWER-UP
def powerup_run(root, log):
    for corner in curves.POWERUP_CORNERS:
        folder = root / corner / "spec" / "powerup" / corner
        folder.mkdir(parents=True)
        (folder / "powerup.csv").write_text(
            POWERUP_HEADER + "0 nan 0 0 0\n0.02 33.78 1e-4 0.1 1.98\n0.04 33.78 2e-4 0.1 1.98\n")
        (folder / "command.log").write_text(log)


def test_powerup_records_with_their_figures(tmp_path):
    powerup_run(tmp_path, "3.30 V: clamp 33.784 uA\nregulated_tail_ua = 20.7128\nsettle_us = 254.40\n")
    records = curves.powerup_records(tmp_path)
    assert list(records) == ["tt", "ss_cold"]
    assert records["ss_cold"]["regulated_tail_ua"] == pytest.approx(20.7128)
    assert records["tt"]["time_us"][-1] == pytest.approx(0.04)


def test_powerup_records_of_one_corner(tmp_path):
    powerup_run(tmp_path, "regulated_tail_ua = 21.7312\nsettle_us = 231.16\n")
    records = curves.powerup_records(tmp_path, ["tt"])
    assert list(records) == ["tt"]
    assert records["tt"]["settle_us"] == pytest.approx(231.16)


def test_powerup_without_settling_time_fails(tmp_path):
    powerup_run(tmp_path, "regulated_tail_ua = 20.7128\n")
    with pytest.raises(MeasurementError, match=r"tt/command.log: no figure settle_us"):
        curves.powerup_records(tmp_path)


# START-UP MODEL
ENVELOPE_HEADER = "time_us motional_ua control_v tail_ua\n"
STARTUP_LOG = """3.00 V: clamp 24.969 uA, start-up tail 24.969 uA, OTA output 0.039 V
startup_us = 820.00
growth_us = 23.686
dead_us = 500.00
approach_us = 296.31
"""


def startup_run(spec, corner, log=STARTUP_LOG):
    folder = spec / "startmodel" / corner
    folder.mkdir(parents=True)
    (folder / "envelope.csv").write_text(
        ENVELOPE_HEADER + "0 1e-2 0.039 24.97\n23.7 318.8 0.039 24.97\n820 318.9 1.155 21.23\n")
    (folder / "command.log").write_text(log)


def test_startup_runs_with_their_phases(tmp_path):
    startup_run(tmp_path, "ss_cold")
    startup_run(tmp_path, "tt", STARTUP_LOG.replace("500.00", "120.00"))
    runs = curves.startup_runs(tmp_path)
    assert list(runs) == ["tt", "ss_cold"]
    assert runs["tt"]["dead_us"] == pytest.approx(120)
    assert runs["ss_cold"]["dead_us"] == pytest.approx(500)
    assert runs["ss_cold"]["tail_ua"][-1] == pytest.approx(21.23)


def test_startup_run_without_a_phase_fails(tmp_path):
    startup_run(tmp_path, "tt", STARTUP_LOG.replace("dead_us = 500.00\n", ""))
    with pytest.raises(MeasurementError, match=r"tt/command.log: no figure dead_us"):
        curves.startup_runs(tmp_path)


def test_envelope_without_the_tail_fails(tmp_path):
    startup_run(tmp_path, "tt")
    path = tmp_path / "startmodel" / "tt" / "envelope.csv"
    path.write_text("time_us motional_ua control_v\n0 1e-2 0.039\n23.7 318.8 0.039\n")
    with pytest.raises(MeasurementError, match="expected time_us motional_ua control_v tail_ua"):
        curves.startup_runs(tmp_path)
