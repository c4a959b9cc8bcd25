"""Ramtick model block run tests"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
# The core_delay_*, noise_* and gain_* cases are written by tests/cases/make_core_delay_cases.py
# and tests/cases/make_noise_cases.py.
CASES = ROOT / "tests" / "cases"
MODEL = ROOT / "benches" / "model"

sys.path.insert(0, str(MODEL))
import amplifier_noise  # noqa: E402
import block_runs  # noqa: E402
import core_delay  # noqa: E402
import model_parameters  # noqa: E402
from amplifier_noise import NoiseError  # noqa: E402
from block_runs import RunError  # noqa: E402
from core_delay import WaveformError  # noqa: E402
from model_parameters import ParameterError  # noqa: E402

# The cases' cores, 2100 ps + 5.2 ps/mV and 2400 ps + 4.4 ps/mV from 0.25 V
GRID = [round(0.13 + 0.02 * index, 4) for index in range(13)]


def delay_p(vin):
    return 2100.0 + 5.2 * (vin * 1e3 - 250.0)


def delay_n(vin):
    return 2400.0 + 4.4 * (vin * 1e3 - 250.0)


# Core delay tables
@pytest.mark.parametrize("case", ["core_delay_line.dat", "core_delay_late_fall.dat"])
def test_delay_tables_known_cores(case):
    # late_fall puts a falling output edge in every window ahead of the rising one
    print(f"reading {case}")
    tables = core_delay.delay_tables(CASES / case)
    table_p, table_n = tables["p"], tables["n"]
    assert [vin for vin, _ in table_p] == pytest.approx(GRID, abs=1e-6)
    assert [vin for vin, _ in table_n] == pytest.approx(GRID, abs=1e-6)
    for vin, delay in table_p:
        assert delay == pytest.approx(delay_p(vin), abs=0.01)
    for vin, delay in table_n:
        assert delay == pytest.approx(delay_n(vin), abs=0.01)
    for held in ("p_held", "n_held"):
        assert [vin for vin, _ in tables[held]] == pytest.approx(GRID, abs=1e-6)
        assert core_delay.chord_ps_per_mv(tables[held]) == pytest.approx(0.0, abs=1e-4)
    # (5.2 + 4.4) ps/mV, because the cores move in opposite directions
    assert core_delay.differential_chord(table_p, table_n) == pytest.approx(4.8, abs=1e-4)


def test_delay_tables_with_cross_coupled_cores():
    # Core p moves 0.10 ps/mV with vinn and core n 0.15 ps/mV with vinp
    tables = core_delay.delay_tables(CASES / "core_delay_cross.dat")
    for vin, delay in tables["p"]:
        assert delay == pytest.approx(delay_p(vin), abs=0.01)
    for vin, delay in tables["n"]:
        assert delay == pytest.approx(delay_n(vin), abs=0.01)
    for vin, delay in tables["p_held"]:
        assert delay == pytest.approx(delay_p(0.25) + 0.10 * (vin * 1e3 - 250.0), abs=0.01)
    assert core_delay.chord_ps_per_mv(tables["p_held"]) == pytest.approx(0.10, abs=1e-4)
    assert core_delay.chord_ps_per_mv(tables["n_held"]) == pytest.approx(0.15, abs=1e-4)
    assert core_delay.fitted_ps_per_mv(tables["p_held"]) == pytest.approx(0.10, abs=1e-4)
    assert core_delay.fitted_ps_per_mv(tables["n_held"]) == pytest.approx(0.15, abs=1e-4)
    lines = core_delay.summary(tables)
    assert "+0.150 ps/mV with vinp" in lines[0] and "+0.100 ps/mV with vinn" in lines[0]


def test_fitted_slope_weighs_every_point():
    # A bent table: the chord sees only the ends, the fit the whole table
    table = [(0.13, 0.0), (0.25, 6.0), (0.37, 0.0)]
    assert core_delay.chord_ps_per_mv(table) == pytest.approx(0.0, abs=1e-9)
    assert core_delay.fitted_ps_per_mv(table) == pytest.approx(0.0, abs=1e-9)
    rising = [(0.13, 0.0), (0.25, 12.0), (0.37, 30.0)]
    assert core_delay.fitted_ps_per_mv(rising) == pytest.approx(0.125, abs=1e-9)
    with pytest.raises(WaveformError, match="two different inputs"):
        core_delay.fitted_ps_per_mv([(0.25, 1.0), (0.25, 2.0)])
    with pytest.raises(WaveformError, match="at least two points"):
        core_delay.fitted_ps_per_mv([(0.25, 1.0)])


def test_differential_chord_needs_the_span():
    table = [(0.13, 1000.0), (0.25, 1500.0), (0.37, 2000.0)]
    with pytest.raises(WaveformError, match="no point at 0.3500 V"):
        core_delay.differential_chord(table, table)


def test_delay_table_script(tmp_path):
    shutil.copy(CASES / "core_delay_line.dat", tmp_path / core_delay.FILE_NAME)
    result = subprocess.run([sys.executable, str(MODEL / "core_delay.py")], cwd=ROOT,
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                            capture_output=True, text=True)
    assert result.returncode == 0
    rows = [line.split() for line in result.stderr.splitlines() if line[:1].isdigit()]
    assert len(rows) == 13
    assert float(rows[0][1]) == pytest.approx(delay_p(0.13), abs=0.01)
    assert float(rows[-1][2]) == pytest.approx(delay_n(0.37), abs=0.01)


@pytest.mark.parametrize("case, reason", [
    ("core_delay_silent.dat", "did not fire"),
    ("core_delay_garbled.dat", "not a number"),
    ("core_delay_held_low.dat", "expected"),
    ("core_delay_fine_grid.dat", "measured conversions"),
    ("core_delay_missing.dat", "missing"),
])
def test_delay_tables_bad_inputs_fail(case, reason):
    print(f"reading {case}, which must fail")
    with pytest.raises(WaveformError, match=reason):
        core_delay.delay_tables(CASES / case)


def test_delay_tables_cut_short_fail(tmp_path):
    lines = (CASES / "core_delay_line.dat").read_text().splitlines()
    kept = [line for line in lines[1:] if float(line.split()[0]) < 300e-9]
    (tmp_path / "cut.dat").write_text("\n".join(lines[:1] + kept) + "\n")
    with pytest.raises(WaveformError, match="measured conversions"):
        core_delay.delay_tables(tmp_path / "cut.dat")


def test_deck_sources_follow_the_reader():
    deck = (MODEL / "core_delay.sp").read_text()
    start = deck.index("Vinp inp_pin")
    assert deck[start:start + len(core_delay.stimulus())] == core_delay.stimulus()
    assert f"tran 2p {core_delay.stop_time_ns():g}n 0 5p" in deck


def test_deck_matches_gain_bench():
    # Same clock, source impedance, loads and wire estimates as vcdu_gain
    gain = (ROOT / "benches" / "vcdu_gain.sp").read_text().splitlines()
    deck = (MODEL / "core_delay.sp").read_text().splitlines()
    shared = [line for line in gain if re.match(r"^(Vsupply|Ibias|Vclk|Rclk|Rin|Xdut|Xload|C)", line)]
    assert len(shared) == 16
    for line in shared:
        assert line in deck


# Noise arithmetic
def noise_mv(noise_case, gain_case):
    print(f"integrating {noise_case} against {gain_case}")
    return amplifier_noise.input_referred_mv(CASES / noise_case, CASES / gain_case)


def test_white_noise():
    # 100 nV/sqrt(Hz) over 1 kHz to 100 GHz through a gain of 10
    value, gain = noise_mv("noise_white.dat", "gain_flat_10.dat")
    assert gain == 10.0
    assert value == pytest.approx(1e3 * 100e-9 * math.sqrt(100e9 - 1e3) / 10, rel=2e-3)


def test_flicker_noise():
    # 1e-12 V2/Hz at 1 Hz falling as 1/f gives 1e-12 ln(1e8) V2
    value, _ = noise_mv("noise_flicker.dat", "gain_flat_2.dat")
    assert value == pytest.approx(1e3 * math.sqrt(1e-12 * math.log(1e8)) / 2, rel=1e-6)


def test_noise_through_one_pole():
    # 10 nV/sqrt(Hz) at the input through 20 with a 50 MHz pole
    pole = 50e6
    band = pole * (math.atan(100e9 / pole) - math.atan(1e3 / pole))
    value, gain = noise_mv("noise_pole.dat", "gain_pole.dat")
    assert gain == pytest.approx(20.0, rel=1e-6)
    assert value == pytest.approx(1e3 * 10e-9 * math.sqrt(band), rel=2e-3)


def test_rms_of_three_in_either_order():
    assert amplifier_noise.rms([0.1, 0.2, 0.4]) == pytest.approx(math.sqrt(0.21 / 3))
    assert amplifier_noise.rms([0.4, 0.2, 0.1]) == pytest.approx(math.sqrt(0.21 / 3))


def test_noise_estimate_of_a_run_folder(tmp_path):
    # White at 0.16 V, flicker at 0.25 V and one pole at 0.34 V
    pairs = {"0.16": ("noise_white.dat", "gain_flat_10.dat"),
             "0.25": ("noise_flicker.dat", "gain_flat_2.dat"),
             "0.34": ("noise_pole.dat", "gain_pole.dat")}
    for level, (noise_case, gain_case) in pairs.items():
        shutil.copy(CASES / noise_case, tmp_path / f"amplifier_noise_{level}.dat")
        shutil.copy(CASES / gain_case, tmp_path / f"amplifier_gain_{level}.dat")
    each, combined = amplifier_noise.noise_estimate(tmp_path)
    values = [noise_mv(*pairs[f"{level:.2f}"])[0] for level in amplifier_noise.INPUTS_V]
    assert [each[level][0] for level in amplifier_noise.INPUTS_V] == values
    assert combined == pytest.approx(math.sqrt(sum(value ** 2 for value in values) / 3))


@pytest.mark.parametrize("noise_case, gain_case, reason", [
    ("noise_negative.dat", "gain_flat_10.dat", "negative"),
    ("noise_unknown.dat", "gain_flat_10.dat", "not finite"),
    ("noise_short_band.dat", "gain_flat_10.dat", "band ends"),
    ("noise_white.dat", "gain_coarse.dat", "one frequency grid"),
    ("noise_missing.dat", "gain_flat_10.dat", "missing"),
    ("noise_white.dat", "noise_white.dat", "header"),
])
def test_noise_bad_inputs_fail(noise_case, gain_case, reason):
    with pytest.raises(NoiseError, match=reason):
        noise_mv(noise_case, gain_case)


def test_noise_run_folder_without_a_level_fails(tmp_path):
    for level in ("0.16", "0.25"):
        shutil.copy(CASES / "noise_white.dat", tmp_path / f"amplifier_noise_{level}.dat")
        shutil.copy(CASES / "gain_flat_10.dat", tmp_path / f"amplifier_gain_{level}.dat")
    with pytest.raises(NoiseError, match="missing"):
        amplifier_noise.noise_estimate(tmp_path)


def test_noise_deck_follows_the_arithmetic():
    deck = (MODEL / "amplifier_noise.sp").read_text()
    levels = " ".join(f"{level:.2f}" for level in amplifier_noise.INPUTS_V)
    assert f"foreach level {levels}" in deck
    sweep = f"dec 20 {amplifier_noise.BAND_LOW_HZ:g} {amplifier_noise.BAND_HIGH_HZ:g}"
    sweep = sweep.replace("1000 ", "1k ").replace("1e+11", "100G")
    assert f"ac {sweep}" in deck
    assert f"noise v(xcorep.x) vin {sweep}" in deck
    assert "klu" not in deck.lower()


# Parameter file
FIGURES = {"vdd_v": 1.08, "temp_c": 0, "stage_ps": 51.0312, "rho_outp_first": -0.04241,
           "rho_outn_first": 0.01234, "noise_p_mv": 0.1278, "noise_n_mv": 0.1301,
           "cross_held_v": 0.25, "cross_p_ps_per_mv": 0.16943, "cross_n_ps_per_mv": 0.16421}
TABLE = [(0.13, 1523.44, 1525.08), (0.15, 1620.0, 1619.5), (0.17, 1716.25, 1717.75)]


def test_parameter_text():
    text = model_parameters.format_parameters("ss_cold", FIGURES, TABLE)
    assert text == (
        "# Ramtick model parameters at ss_cold, from transistor runs of this corner (estimate for noise)\n"
        "corner ss_cold\nvdd_v 1.08\ntemp_c 0\nstage_ps 51.031\nrho_outp_first -0.0424\n"
        "rho_outn_first 0.0123\nnoise_p_mv 0.1278\nnoise_n_mv 0.1301\ncross_held_v 0.2500\n"
        "cross_p_ps_per_mv 0.16943\ncross_n_ps_per_mv 0.16421\npoints 3\n"
        "0.1300 1523.44 1525.08\n0.1500 1620.00 1619.50\n0.1700 1716.25 1717.75\n")


def test_parameter_round_trip(tmp_path):
    path = tmp_path / "model_parameters.txt"
    model_parameters.write_parameters(path, "ff_hot", FIGURES, TABLE)
    corner, figures, table = model_parameters.read_parameters(path)
    assert corner == "ff_hot"
    for name, value in FIGURES.items():
        assert figures[name] == pytest.approx(value, abs=6e-4)
    assert figures["rho_outp_first"] != figures["rho_outn_first"]
    assert figures["noise_p_mv"] == 0.1278 and figures["noise_n_mv"] == 0.1301
    assert table == [pytest.approx(row, abs=0.006) for row in TABLE]


@pytest.mark.parametrize("name, value", [("stage_ps", float("nan")), ("noise_n_mv", float("inf")),
                                         ("rho_outp_first", None), ("vdd_v", "x")])
def test_parameter_bad_figure_fails(name, value):
    figures = dict(FIGURES)
    figures[name] = value
    with pytest.raises(ParameterError, match=name):
        model_parameters.format_parameters("tt", figures, TABLE)


def test_parameter_missing_figure_fails():
    figures = {name: value for name, value in FIGURES.items() if name != "temp_c"}
    with pytest.raises(ParameterError, match="temp_c is missing"):
        model_parameters.format_parameters("tt", figures, TABLE)


@pytest.mark.parametrize("table, reason", [
    ([(0.13, 1500.0, float("nan")), (0.15, 1600.0, 1600.0)], "delay_n_ps"),
    ([(0.15, 1600.0, 1600.0), (0.13, 1500.0, 1500.0)], "does not rise"),
    ([(0.13, 1500.0, 1500.0)], "at least 2"),
])
def test_parameter_bad_table_fails(table, reason):
    with pytest.raises(ParameterError, match=reason):
        model_parameters.format_parameters("tt", FIGURES, table)


@pytest.mark.parametrize("change, reason", [
    (lambda text: text.replace("stage_ps 51.031\n", ""), "expected 'stage_ps VALUE'"),
    (lambda text: text.replace("rho_outp_first -0.0424\nrho_outn_first 0.0123",
                               "rho_outn_first 0.0123\nrho_outp_first -0.0424"),
     "expected 'rho_outp_first VALUE'"),
    (lambda text: text.replace("noise_p_mv 0.1278", "noise_p_mv nan"), "noise_p_mv is nan"),
    (lambda text: text.replace("points 3", "points 4"), "points 4"),
    (lambda text: text.replace("0.1500 1620.00", "0.1500  1620.00"), "extra space"),
    (lambda text: text + "# late comment\n", "late comment"),
])
def test_parameter_reader_rejects_damage(tmp_path, change, reason):
    path = tmp_path / "model_parameters.txt"
    path.write_text(change(model_parameters.format_parameters("tt", FIGURES, TABLE)))
    with pytest.raises(ParameterError, match=reason):
        model_parameters.read_parameters(path)


def test_reference_file(tmp_path):
    model_parameters.write_reference(tmp_path / "reference.txt", 5.14053)
    assert (tmp_path / "reference.txt").read_text() == "gain_ps_per_mv 5.1405\n"
    with pytest.raises(ParameterError):
        model_parameters.write_reference(tmp_path / "reference.txt", float("nan"))


# Deck preparation and run checks
def prepared(case, generated=("vcdu_core_ramp.spice",)):
    deck = CASES / case
    listed = block_runs.defined_subcircuits(CASES / "block_runs_netlist.spice")
    return block_runs.prepare_deck(deck, "/run/header.spice", "/run/cells.spice", "/kit/stdcell.spice",
                                   listed, generated).splitlines()


def test_prepared_deck():
    lines = prepared("block_runs_deck.sp")
    assert lines[:4] == ["Deck with the includes that block_runs.py replaces",
                         ".include /run/header.spice", ".include /run/cells.spice",
                         ".include /kit/stdcell.spice"]
    includes = [line for line in lines[4:] if line.startswith(".include")]
    assert includes == [f".include {ROOT / 'circuit' / 'vcdu_bias.spice'}", ".include vcdu_core_ramp.spice"]


@pytest.mark.parametrize("case, generated, reason", [
    ("block_runs_deck_lib.sp", (), "header supplies the models"),
    ("block_runs_deck_foreign.sp", (), "neither a circuit file"),
    ("block_runs_deck.sp", (), "neither a circuit file"),
])
def test_prepared_deck_refuses(case, generated, reason):
    with pytest.raises(RunError, match=reason):
        prepared(case, generated)


def test_ramp_port_copy():
    title, text = block_runs.ramp_port_copy().split("\n", 1)
    assert title.startswith("* Copy of vcdu_core.spice")
    assert ".subckt vcdu_core_ramp vdd vss vin clk_int clkb_int iref vcasc vtail out ramp" in text
    assert ".ends vcdu_core_ramp" in text
    assert re.search(r"\bvcdu_core\b", text) is None
    assert re.search(r"\bvcdu_wilson\b", text) is None
    assert "vcdu_wilson_ramp" in text
    # The copy differs from the schematic in its names and the port alone
    source = (ROOT / "circuit" / "vcdu_core.spice").read_text().splitlines()
    copy = text.splitlines()
    assert len(copy) == len(source)
    changed = [(a, b) for a, b in zip(source, copy) if a != b]
    assert len(changed) == 5


def test_ramp_port_copy_needs_a_ramp():
    with pytest.raises(RunError, match="no ramp node"):
        block_runs.ramp_port_copy(CASES / "block_runs_core_no_ramp.spice")


def test_spiceinit_takes_the_kits_models():
    kit = str(CASES / "kit_spiceinit")
    lines = block_runs.spiceinit_text(kit).splitlines()
    osdi = f"{kit}/ihp-sg13g2/libs.tech/ngspice/osdi"
    assert lines == ["set num_threads=1", "set ng_nomodcheck", "set norefvalue",
                     f"osdi {osdi}/psp103.osdi", f"osdi {osdi}/r3_cmc.osdi"]


def test_spiceinit_without_kit_fails(tmp_path):
    with pytest.raises(RunError, match="start-up file"):
        block_runs.spiceinit_text(str(tmp_path))


def test_clean_log():
    block_runs.check_log(CASES / "block_runs_log_clean.txt")
    text = (CASES / "block_runs_log_clean.txt").read_text()
    assert block_runs.figures_from(text, "log") == {"period_ps": 815.468, "stage_ps": 50.96675}


@pytest.mark.parametrize("case", ["block_runs_log_error.txt", "block_runs_log_timestep.txt",
                                  "block_runs_log_redefined.txt", "block_runs_log_measure.txt"])
def test_troubled_log_fails(case):
    with pytest.raises(RunError):
        block_runs.check_log(CASES / case)


def test_figure_printed_twice_fails():
    with pytest.raises(RunError, match="twice"):
        block_runs.figures_from("stage_ps = 51\nstage_ps = 52\n", "log")


def test_program_without_run_folder_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(MODEL / "block_runs.py")], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr
    assert result.stdout == ""
