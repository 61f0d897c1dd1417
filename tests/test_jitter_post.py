# =============================================================================
# test_jitter_post.py  Checks of the jitter bench's post script
# =============================================================================

import importlib.util
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

SPEC = importlib.util.spec_from_file_location("jitter_post", ROOT / "benches" / "jitter_post.py")
jitter_post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(jitter_post)

BOLTZMANN = 1.380649e-23


def bench_log(**changes):
    """Printed lines of a run: start crossings 0.2 ps each, stop crossings 0.1 ps."""
    values = {
        "jitter_lsb_ps":        "12.5",
        "start_freeze_noise_v": "4e-3",
        "start_second_noise_v": "2e-3",
        "stop_first_noise_v":   "1e-3",
        "stop_second_noise_v":  "3e-3",
        "start_freeze_slope":   "-2e10",
        "start_second_slope":   "1e10",
        "stop_first_slope":     "-1e10",
        "stop_second_slope":    "3e10",
        "stop_second_node_f":   "5e-15",
    }
    values.update(changes)
    lines = ["Circuit: * jitter", "starts              =  4.417484e-10"]
    lines += [f"{name} = {value}" for name, value in values.items() if value is not None]
    lines.append("Note: Simulation executed from .control section")
    return "\n".join(lines) + "\n"


# =============================================================================
# Known answers
# =============================================================================

def test_known_sum_over_crossings():
    result = jitter_post.conversion_jitter(bench_log(), 25.0)

    # 128 start crossings of 0.2 ps and 130 stop crossings of 0.1 ps
    rms_ps = math.sqrt(128 * 0.2 ** 2 + 130 * 0.1 ** 2)
    assert result.crossings == 258
    assert result.figures.rms_s == pytest.approx(rms_ps * 1e-12, rel=1e-9)
    assert result.figures.rms_lsb == pytest.approx(rms_ps / 12.5, rel=1e-9)
    assert result.lsb_ps == 12.5
    for kind, sigma in (("start_freeze", 200.0), ("start_second", 200.0),
                        ("stop_first", 100.0), ("stop_second", 100.0)):
        assert result.sigma_fs[kind] == pytest.approx(sigma, rel=1e-9)


@pytest.mark.parametrize("quiet, loud", [("start", "stop"), ("stop", "start")])
def test_stage_counts_are_not_swapped(quiet, loud):
    # One line silent, the other at 1 mV over 1e10 V/s (0.1 ps a crossing).
    changes = {}
    for kind, _ in jitter_post.CROSSINGS:
        line = kind.split("_")[0]
        changes[f"{kind}_noise_v"] = "0" if line == quiet else "1e-3"
        changes[f"{kind}_slope"] = "1e10"
    result = jitter_post.conversion_jitter(bench_log(**changes), 25.0)

    crossings = 2 * (65 if loud == "stop" else 64)
    assert result.figures.rms_s == pytest.approx(math.sqrt(crossings) * 1e-13, rel=1e-9)


def test_falling_slope_counts_as_its_size():
    rising = jitter_post.conversion_jitter(bench_log(start_freeze_slope="2e10"), 25.0)
    falling = jitter_post.conversion_jitter(bench_log(), 25.0)
    assert rising.figures.rms_s == pytest.approx(falling.figures.rms_s, rel=1e-12)


def test_probe_against_ktc():
    result = jitter_post.conversion_jitter(bench_log(), 85.0)
    ktc = math.sqrt(BOLTZMANN * (85.0 + 273.15) / 5e-15)
    assert result.probe_ktc_uv == pytest.approx(ktc * 1e6, rel=1e-9)
    assert result.probe_noise_uv == pytest.approx(3000.0, rel=1e-9)
    assert result.probe_cap_ff == pytest.approx(5.0, rel=1e-9)


# =============================================================================
# Bad runs
# =============================================================================

@pytest.mark.parametrize("changes, message", [
    ({"stop_first_noise_v": None},     "stop_first_noise_v"),
    ({"jitter_lsb_ps": None},          "jitter_lsb_ps"),
    ({"start_second_slope": "abc"},    "start_second_slope"),
    ({"stop_second_slope": "nan"},     "stop_second_slope"),
    ({"start_freeze_slope": "0"},      "zero"),
    ({"jitter_lsb_ps": "-12.0"},       "positive"),
    ({"stop_first_noise_v": "-1e-3"},  "negative"),
    ({"stop_second_node_f": "0"},      "positive"),
])
def test_bad_values_fail(changes, message):
    with pytest.raises(ValueError, match=message):
        jitter_post.conversion_jitter(bench_log(**changes), 25.0)


def test_failed_measure_fails():
    text = bench_log() + "Error: measure  start_second_slope  when(WHEN) : out of interval\n"
    with pytest.raises(ValueError, match="start_second_slope"):
        jitter_post.conversion_jitter(text, 25.0)


def test_empty_log_and_bad_temperature_fail():
    with pytest.raises(ValueError):
        jitter_post.conversion_jitter("", 25.0)
    with pytest.raises(ValueError, match="temperature"):
        jitter_post.conversion_jitter(bench_log(), "hot")


# =============================================================================
# Line step and printed figures
# =============================================================================

def line_log(a2=1.0e-10, a6=4.6e-10, b2=4.0e-10, b6=7.2e-10):
    return "\n".join(f"{name} = {value:.6e}" for name, value in
                     (("a2_s", a2), ("a6_s", a6), ("b2_s", b2), ("b6_s", b6))) + "\n"


def test_line_step_of_known_crossings():
    # 360 ps over four start stages against 320 ps over four stop stages
    assert jitter_post.line_step(line_log()) == pytest.approx(10.0, abs=1e-9)


@pytest.mark.parametrize("changes, message", [
    ({"b6": 4.5e-10}, "out of order"),
    ({"a6": 4.2e-10, "b6": 7.6e-10}, "not positive"),
])
def test_line_step_bad_crossings_fail(changes, message):
    with pytest.raises(ValueError, match=message):
        jitter_post.line_step(line_log(**changes))


def test_line_step_missing_crossing_fails():
    with pytest.raises(ValueError, match="b6_s"):
        jitter_post.line_step("a2_s = 1e-10\na6_s = 4.6e-10\nb2_s = 4e-10\nb6_s = failed\n")


def test_line_step_replaces_the_chain_step(capsys):
    result = jitter_post.conversion_jitter(bench_log(), 25.0, lsb_ps=25.0)
    rms_ps = math.sqrt(128 * 0.2 ** 2 + 130 * 0.1 ** 2)
    assert result.figures.rms_lsb == pytest.approx(rms_ps / 25.0, abs=1e-6)

    jitter_post.print_figures(result, 12.5)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["rms_lsb"]) == pytest.approx(rms_ps / 25.0, abs=1e-4)
    assert float(printed["chain_lsb_ps"]) == pytest.approx(12.5)
    assert printed["crossings"] == "258"


# =============================================================================
# Series resistors of the start stage
# =============================================================================

START_LEAF = """.subckt pv_start_stage A Y F EN ENB T LRST VVDD VSS
XM4 YI N1 VVDD VVDD sg13_lv_pmos w=0.9u l=0.13u
XM5 YI N1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XR1 YI Y VSS rppd w=0.5u l=2u
.ends
.subckt pv_stop_stage A Y F EN VVDD VSS
XR9 A Y VSS rppd w=0.5u l=2u
.ends
"""

RESISTOR = jitter_post.SeriesResistor("xr1", "yi")


def summary(**changes):
    """Noise summary of the second start fixture: the resistor gives 0.5 mV in all."""
    values = {
        "onoise_total":                                              "2e-3",
        "onoise_total_n.xnoise2.xr1.nr1":                            "3.16e-2",
        "onoise_total_n.xnoise2.xr1.nr1_body thermal noise":         "3e-4",
        "onoise_total_n.xnoise2.xr1.nr1_end 1 resistance thermal noise": "4e-4",
        "onoise_total_n.xnoise2.xr1.nr1_body 1/f noise":             "0",
        "inoise_total_n.xnoise2.xr1.nr1_body thermal noise":         "9e-2",
        "onoise_total_n.xnoise1.xr1.nr1_body thermal noise":         "7e-4",
        "onoise_total_n.xnoise2.xm4.nsg13_lv_pmos_idid":             "1e-3",
    }
    values.update(changes)
    return "\n".join(f"{name} = {value}" for name, value in values.items()
                     if value is not None) + "\n"


def test_series_resistor_of_the_start_stage():
    assert jitter_post.series_resistors(START_LEAF) == [RESISTOR]
    today = START_LEAF.replace("XR1 YI Y VSS rppd w=0.5u l=2u\n", "")
    assert jitter_post.series_resistors(today) == []


@pytest.mark.parametrize("leaf, message", [
    (START_LEAF.replace("XR1 YI Y", "XR1 YI N1"), "does not end at Y"),
    (START_LEAF.replace("XR1 YI Y", "XR1 A Y"), "joins two ports"),
    (START_LEAF.replace("pv_start_stage", "pv_other"), "no subcircuit"),
    (START_LEAF.split(".ends")[0], "no .ends"),
])
def test_misplaced_resistor_fails(leaf, message):
    with pytest.raises(ValueError, match=message):
        jitter_post.series_resistors(leaf)


def test_resistor_noise_adds_its_generators_in_power():
    # 0.3 and 0.4 mV give 0.5 mV; the device total, the input-referred lines,
    # the other fixture and the transistors are not the resistor's.
    assert jitter_post.resistor_noise(summary(), [RESISTOR]) == pytest.approx(5e-4, rel=1e-12)
    assert jitter_post.resistor_noise("", []) == 0.0


@pytest.mark.parametrize("changes, message", [
    ({"onoise_total_n.xnoise2.xr1.nr1_body thermal noise": None,
      "onoise_total_n.xnoise2.xr1.nr1_end 1 resistance thermal noise": None,
      "onoise_total_n.xnoise2.xr1.nr1_body 1/f noise": None}, "no noise summary"),
    ({"onoise_total_n.xnoise2.xr1.nr1_body thermal noise": "abc"}, "not a number"),
    ({"onoise_total_n.xnoise2.xr1.nr1_body thermal noise": "nan"}, "is nan"),
    ({"onoise_total_n.xnoise2.xr1.nr1_body thermal noise": "-3e-4"}, "is -0.0003"),
])
def test_bad_resistor_summary_fails(changes, message):
    with pytest.raises(ValueError, match=message):
        jitter_post.resistor_noise(summary(**changes), [RESISTOR])


def test_resistor_share_over_a_conversion(capsys):
    # 0.5 mV over the second start slope of 1e10 V/s is 50 fs a crossing, and
    # the 64 start stages give 0.4 ps; the whole figure does not move, because
    # start_second's noise already holds the resistor.
    plain = jitter_post.conversion_jitter(bench_log(), 25.0)
    result = jitter_post.conversion_jitter(bench_log(), 25.0, resistors=[RESISTOR],
                                           summary=summary())
    assert result.resistor_noise_uv == pytest.approx(500.0, rel=1e-9)
    assert result.resistor_sigma_fs == pytest.approx(50.0, rel=1e-9)
    assert result.resistor_noise_ps == pytest.approx(0.4, rel=1e-9)
    assert result.figures.rms_s == plain.figures.rms_s
    assert plain.resistor_noise_ps == 0.0

    jitter_post.print_figures(result, 12.5)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["resistor_noise_ps"]) == pytest.approx(0.4)
    assert float(printed["resistor_sigma_fs"]) == pytest.approx(50.0)


def test_resistor_above_its_fixture_fails():
    with pytest.raises(ValueError, match="exceeds"):
        jitter_post.conversion_jitter(bench_log(start_second_noise_v="4e-4"), 25.0,
                                      resistors=[RESISTOR], summary=summary())
    with pytest.raises(ValueError, match="no noise summary"):
        jitter_post.conversion_jitter(bench_log(), 25.0, resistors=[RESISTOR], summary="")


def test_freeze_fixture_holds_the_inverter_behind_the_resistor():
    spec = importlib.util.spec_from_file_location("jitter_bench", ROOT / "benches" / "jitter.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    cards = bench.resistor_holds([RESISTOR])
    assert "Vholdr0 xnoise1.yi 0 dc 0" in cards
    assert bench.resistor_holds([]) == []
