# =============================================================================
# test_measure.py  Checks of the Pirvel measurement code
# =============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

# Plain `pytest` puts tests/ rather than the work tree on the path, so the
# package is added here to run the same under `pytest` and `python -m pytest`.
ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from pirvel.measure import (  # noqa: E402
    Conversion,
    crossing_time,
    crossing_times,
    jitter_figures,
    ktc_noise_voltage,
    line_figures,
    parse_printed,
    read_line_crossings,
    read_wrdata,
    require,
    transfer_error,
    conversion_energy,
    thermometer_code,
    underflow_code,
)

CASES = ROOT / "tests" / "cases"
PS    = 1e-12


# =============================================================================
# Line figures
# =============================================================================

def line_times(delays_ps, begin_ps, with_dummies=True, dummy_ps=60.0):
    """Crossing times (s) of a line whose active stages have the given delays."""
    nodes = np.concatenate(([begin_ps], begin_ps + np.cumsum(delays_ps)))
    if with_dummies:
        nodes = np.append(nodes, nodes[-1] + dummy_ps)
    return nodes * PS


def ramp(start_ps=67.0, stop_ps=55.0):
    return np.full(64, start_ps), np.full(64, stop_ps)


def test_line_uniform_ramp_gives_exact_lsb():
    start, stop = ramp()
    figures = line_figures(line_times(start, 0.0), line_times(stop, 300.0),
                           with_dummies=True)

    assert figures.lsb_ps == pytest.approx(12.0, abs=1e-6)
    assert np.allclose(figures.start_delay_ps, 67.0)
    assert np.allclose(figures.stop_delay_ps, 55.0)
    assert np.allclose(figures.vernier_ps, 12.0)
    assert figures.dnl_lsb.size == 62
    assert figures.codes[0] == 1 and figures.codes[-1] == 62
    assert figures.dnl_max_lsb == pytest.approx(0.0, abs=1e-6)
    assert figures.first_quarter_ps == pytest.approx(12.0, abs=1e-6)
    assert figures.last_quarter_ps == pytest.approx(12.0, abs=1e-6)


def test_line_without_dummies_matches():
    start, stop = ramp()
    figures = line_figures(line_times(start, 0.0, with_dummies=False),
                           line_times(stop, 300.0, with_dummies=False),
                           with_dummies=False)
    assert figures.lsb_ps == pytest.approx(12.0, abs=1e-6)


def test_line_swapped_lines_give_negative_lsb():
    start, stop = ramp()
    figures = line_figures(line_times(stop, 300.0), line_times(start, 0.0),
                           with_dummies=True)
    assert figures.lsb_ps == pytest.approx(-12.0, abs=1e-6)
    assert not 8.0 <= figures.lsb_ps <= 20.0


@pytest.mark.parametrize("wide, narrow", [(10, 40), (40, 10)])
def test_line_worst_dnl_and_code(wide, narrow):
    start, stop = ramp()
    start[wide] += 6.0
    start[narrow] += 3.0
    figures = line_figures(line_times(start, 0.0), line_times(stop, 300.0),
                           with_dummies=True)

    lsb = (62 * 12.0 + 18.0 + 15.0) / 64
    assert figures.lsb_ps == pytest.approx(lsb, abs=1e-6)
    assert figures.dnl_max_code == wide
    assert figures.dnl_max_lsb == pytest.approx(18.0 / lsb - 1.0, abs=1e-6)
    assert figures.dnl_lsb[narrow - 1] == pytest.approx(15.0 / lsb - 1.0, abs=1e-6)


def test_line_narrow_stage_is_worst():
    start, stop = ramp()
    start[20] -= 9.0
    start[50] += 6.0
    figures = line_figures(line_times(start, 0.0), line_times(stop, 300.0),
                           with_dummies=True)
    lsb = (62 * 12.0 + 3.0 + 18.0) / 64
    assert figures.dnl_max_code == 20
    assert figures.dnl_max_lsb == pytest.approx(1.0 - 3.0 / lsb, abs=1e-6)


def test_line_end_stages_move_lsb_but_are_no_codes():
    start, stop = ramp()
    start[0] += 20.0
    start[63] += 20.0
    start[62] += 2.0
    figures = line_figures(line_times(start, 0.0), line_times(stop, 300.0),
                           with_dummies=True)
    lsb = (61 * 12.0 + 2 * 32.0 + 14.0) / 64
    assert figures.lsb_ps == pytest.approx(lsb, abs=1e-6)
    assert figures.dnl_max_code == 62
    assert figures.dnl_max_lsb == pytest.approx(14.0 / lsb - 1.0, abs=1e-6)


def test_line_quarter_steps():
    start = np.concatenate((np.full(16, 70.0), np.full(32, 67.0), np.full(16, 65.0)))
    stop = np.full(64, 55.0)
    figures = line_figures(line_times(start, 0.0), line_times(stop, 300.0),
                           with_dummies=True)
    assert figures.first_quarter_ps == pytest.approx(15.0, abs=1e-6)
    assert figures.last_quarter_ps == pytest.approx(10.0, abs=1e-6)


def test_line_rejects_bad_crossings():
    start, stop = ramp()
    good_start = line_times(start, 0.0)
    good_stop = line_times(stop, 300.0)

    missing = good_start.copy()
    missing[20] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        line_figures(missing, good_stop, with_dummies=True)

    disordered = good_stop.copy()
    disordered[[30, 31]] = disordered[[31, 30]]
    with pytest.raises(ValueError, match="not strictly increasing"):
        line_figures(good_start, disordered, with_dummies=True)

    with pytest.raises(ValueError, match="expected 65"):
        line_figures(good_start, good_stop, with_dummies=False)
    with pytest.raises(ValueError, match="empty"):
        line_figures([], good_stop, with_dummies=True)
    with pytest.raises(ValueError, match="missing"):
        line_figures(None, good_stop, with_dummies=True)
    with pytest.raises(ValueError, match="True or False"):
        line_figures(good_start, good_stop, with_dummies=None)


# =============================================================================
# Transfer error
# =============================================================================

def transfer_set(offset_index=None, shift=0):
    """21 in-range conversions on code = 3 + interval / 12.5 ps, an underflow and an overflow."""
    conversions = []
    for index in range(21):
        code = 3 + index + (shift if index == offset_index else 0)
        conversions.append(Conversion(12.5 * index, "in_range", code, False, True))
    conversions.append(Conversion(-50.0, "underflow", 0, False, True))
    conversions.append(Conversion(900.0, "overflow", 63, True, True))
    return conversions


def test_transfer_exact_line():
    figures = transfer_error(transfer_set())
    assert figures.worst_error_lsb == pytest.approx(0.0, abs=1e-9)
    assert figures.lsb_ps == pytest.approx(12.5, abs=1e-9)
    assert figures.offset_code == pytest.approx(3.0, abs=1e-9)
    assert figures.faults == ()


@pytest.mark.parametrize("shift", [2, -2])
@pytest.mark.parametrize("reverse", [False, True])
def test_transfer_one_point_off(reverse, shift):
    conversions = transfer_set(offset_index=10, shift=shift)
    if reverse:
        conversions.reverse()
    figures = transfer_error(conversions)

    # The middle point has leverage 1/21, so the line moves by shift/21 everywhere.
    assert figures.worst_error_lsb == pytest.approx(2.0 * 20 / 21, abs=1e-9)
    assert figures.lsb_ps == pytest.approx(12.5, abs=1e-9)
    assert figures.offset_code == pytest.approx(3.0 + shift / 21, abs=1e-9)
    errors = [point.error_lsb for point in figures.points if point.kind == "in_range"]
    assert sorted(errors)[-2] == pytest.approx(2.0 / 21, abs=1e-9)
    for point in figures.points:
        if point.kind != "in_range":
            assert math.isnan(point.error_lsb)


@pytest.mark.parametrize("position, replacement", [
    (5,  Conversion(62.5, "in_range", None, False, True)),
    (5,  Conversion(62.5, "in_range", 8, False, False)),
    (5,  Conversion(62.5, "in_range", 8, True, True)),
    (21, Conversion(-50.0, "underflow", 2, False, True)),
    (21, Conversion(-50.0, "underflow", 0, True, True)),
    (22, Conversion(900.0, "overflow", 63, False, True)),
    (22, Conversion(900.0, "overflow", None, True, True)),
])
def test_transfer_missing_or_wrong_flag_gives_99(position, replacement):
    conversions = transfer_set()
    conversions[position] = replacement
    figures = transfer_error(conversions)
    assert figures.worst_error_lsb == 99.0
    assert len(figures.faults) == 1
    assert figures.lsb_ps == pytest.approx(12.5, abs=1e-9)


@pytest.mark.parametrize("divisor", [2, 0.5])
def test_transfer_scaled_lsb_gives_99(divisor):
    # Half the codes (an encoder counting every other bit) or twice as many
    # still lie on a straight line, but the fitted LSB leaves 8 to 20 ps.
    conversions = [Conversion(12.5 * index, "in_range", int(3 + index / divisor), False, True)
                   for index in range(0, 21, 2)]
    figures = transfer_error(conversions)
    assert figures.lsb_ps == pytest.approx(12.5 * divisor, abs=1e-9)
    assert figures.worst_error_lsb == 99.0
    assert "outside 8 to 20 ps" in figures.faults[0]


@pytest.mark.parametrize("lsb_ps", [8.5, 19.5])
def test_transfer_lsb_near_the_bounds_passes(lsb_ps):
    conversions = [Conversion(lsb_ps * index, "in_range", index, False, True)
                   for index in range(0, 60, 5)]
    figures = transfer_error(conversions)
    assert figures.lsb_ps == pytest.approx(lsb_ps, abs=1e-9)
    assert figures.worst_error_lsb == pytest.approx(0.0, abs=1e-9)


def test_transfer_stuck_code_gives_99():
    conversions = [Conversion(25.0 * index, "in_range", 17, False, True)
                   for index in range(10)]
    figures = transfer_error(conversions)
    assert figures.worst_error_lsb == 99.0
    assert "do not rise" in figures.faults[0]


def test_transfer_rejects_bad_input():
    with pytest.raises(ValueError, match="no conversions"):
        transfer_error([])
    with pytest.raises(ValueError, match="at least 3"):
        transfer_error(transfer_set()[:2])
    with pytest.raises(ValueError, match="outside 0 to 63"):
        transfer_error(transfer_set() + [Conversion(20.0, "in_range", 64, False, True)])
    with pytest.raises(ValueError, match="kind"):
        transfer_error(transfer_set() + [Conversion(20.0, "inrange", 4, False, True)])
    with pytest.raises(ValueError, match="not finite"):
        transfer_error(transfer_set() + [Conversion(math.nan, "in_range", 4, False, True)])
    with pytest.raises(ValueError, match="not a Conversion"):
        transfer_error(transfer_set() + [(20.0, "in_range", 4, False, True)])
    with pytest.raises(ValueError, match="equal"):
        transfer_error([Conversion(20.0, "in_range", 4, False, True)] * 3)


# =============================================================================
# Jitter
# =============================================================================

def test_jitter_sums_in_quadrature():
    figures = jitter_figures(np.array([3e-3, 4e-3]), np.array([1e9, -1e9]), lsb_ps=10.0)
    assert np.allclose(figures.sigma_s, [3e-12, 4e-12], rtol=0, atol=1e-18)
    assert figures.rms_s == pytest.approx(5e-12, rel=1e-12)
    assert figures.rms_lsb == pytest.approx(0.5, rel=1e-12)


def test_ktc_of_one_picofarad():
    assert ktc_noise_voltage(27.0, 1e-12) == pytest.approx(64.37e-6, rel=1e-3)
    assert ktc_noise_voltage(85.0, 1e-12) > ktc_noise_voltage(-40.0, 1e-12)


def test_jitter_rejects_bad_input():
    with pytest.raises(ValueError, match="zero"):
        jitter_figures([1e-3, 1e-3], [1e9, 0.0], lsb_ps=12.0)
    with pytest.raises(ValueError, match="negative"):
        jitter_figures([-1e-3], [1e9], lsb_ps=12.0)
    with pytest.raises(ValueError, match="expected 2"):
        jitter_figures([1e-3, 1e-3], [1e9], lsb_ps=12.0)
    with pytest.raises(ValueError, match="empty"):
        jitter_figures([], [], lsb_ps=12.0)
    with pytest.raises(ValueError, match="not finite"):
        jitter_figures([np.nan], [1e9], lsb_ps=12.0)
    with pytest.raises(ValueError, match="positive"):
        jitter_figures([1e-3], [1e9], lsb_ps=0.0)
    with pytest.raises(ValueError, match="positive"):
        ktc_noise_voltage(27.0, 0.0)
    with pytest.raises(ValueError, match="absolute zero"):
        ktc_noise_voltage(-300.0, 1e-12)


# =============================================================================
# ngspice printed output
# =============================================================================

def test_printed_values_and_failures():
    values = parse_printed((CASES / "printed_rc.log").read_text())

    assert values["tdel"] == pytest.approx(3.497765e-11, rel=1e-9)
    assert values["TDEL"] == values["tdel"]
    assert values["vfind"] == pytest.approx(1.173129, rel=1e-9)
    assert values["twhen"] == pytest.approx(1.44978e-10, rel=1e-9)
    assert values["half"] == pytest.approx(0.6, rel=1e-9)
    assert "targ" not in values

    for name in ("tbad", "imeas", "pbad", "pgood"):
        with pytest.raises(ValueError, match="failed"):
            values[name]
        assert name not in values

    assert require(values, ["tdel", "half"]) == {"tdel": values["tdel"], "half": 0.6}
    with pytest.raises(ValueError) as caught:
        require(values, ["tdel", "tbad", "nowhere"])
    assert "tbad (failed)" in str(caught.value)
    assert "nowhere (missing)" in str(caught.value)


def test_printed_edge_cases():
    values = parse_printed("a = 1.0\nb = nan\nc = 2.0\nc = 2.5\nd = 3.0 at= 1e-9\n")
    assert values["d"] == 3.0
    with pytest.raises(ValueError, match="not finite"):
        values["b"]
    with pytest.raises(ValueError, match="both"):
        values["c"]
    with pytest.raises(ValueError, match="printed no value"):
        values["e"]
    assert values.get("e") is None
    with pytest.raises(ValueError, match=r"b \(not finite.*c \(printed as both"):
        require(values, ["a", "b", "c"])
    with pytest.raises(ValueError, match="not finite"):
        require({"x": math.inf}, ["x"])
    with pytest.raises(ValueError, match="no measure names"):
        require(values, [])
    with pytest.raises(ValueError, match="empty"):
        parse_printed("   \n")
    with pytest.raises(ValueError, match="missing"):
        parse_printed(None)


# =============================================================================
# wrdata files
# =============================================================================

def test_wrdata_columns_and_crossings_agree_with_meas():
    waves = read_wrdata(CASES / "wrdata_rc.txt")
    assert waves.values.shape == (waves.time.size, 2)
    assert waves.names == ()

    rise_in = crossing_time(waves.time, waves.values[:, 0], 0.6, "rise")
    fall_in = crossing_time(waves.time, waves.values[:, 0], 0.6, "fall")
    rise_out = crossing_time(waves.time, waves.values[:, 1], 0.6, "rise")
    assert rise_in == pytest.approx(110e-12, abs=1e-16)
    assert fall_in == pytest.approx(630e-12, abs=1e-16)

    # ngspice's own .meas on the same run printed 3.497765e-11 s.
    assert rise_out - rise_in == pytest.approx(3.497765e-11, abs=1e-16)


def test_wrdata_named_and_single_scale(tmp_path):
    named = read_wrdata(CASES / "wrdata_rc_named.txt", header=True)
    assert named.names == ("v(in)", "v(out)")
    plain = read_wrdata(CASES / "wrdata_rc.txt")
    assert np.array_equal(named.values, plain.values)

    single = tmp_path / "single.txt"
    single.write_text(" 0.0  0.0  1.0\n 1.0  1.2  0.5\n")
    waves = read_wrdata(single, single_scale=True)
    assert waves.values.shape == (2, 2)


def test_wrdata_rejects_bad_files(tmp_path):
    with pytest.raises(ValueError, match="columns"):
        read_wrdata(CASES / "wrdata_ragged.txt")
    with pytest.raises(ValueError, match="not numeric"):
        read_wrdata(CASES / "wrdata_text.txt")
    with pytest.raises(ValueError, match="not numeric"):
        read_wrdata(CASES / "wrdata_rc_named.txt")
    with pytest.raises(ValueError, match="does not exist"):
        read_wrdata(tmp_path / "absent.txt")

    empty = tmp_path / "empty.txt"
    empty.write_text("\n")
    with pytest.raises(ValueError, match="empty"):
        read_wrdata(empty)

    mixed = tmp_path / "mixed.txt"
    mixed.write_text(" 0.0  0.0  0.0  0.0\n 1.0  1.0  2.0  1.0\n")
    with pytest.raises(ValueError, match="time columns differ"):
        read_wrdata(mixed)

    backwards = tmp_path / "backwards.txt"
    backwards.write_text(" 1.0  0.0\n 0.0  1.0\n")
    with pytest.raises(ValueError, match="not strictly increasing"):
        read_wrdata(backwards)


# =============================================================================
# Threshold crossings
# =============================================================================

TIME     = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
TRIANGLE = np.array([0.0, 1.0, 0.0, 1.0, 0.0])


def test_crossings_rise_fall_and_count():
    assert np.allclose(crossing_times(TIME, TRIANGLE, 0.5, "rise"), [0.5, 2.5])
    assert np.allclose(crossing_times(TIME, TRIANGLE, 0.25, "fall"), [1.75, 3.75])
    assert np.allclose(crossing_times(TIME, TRIANGLE, 0.5, "cross"), [0.5, 1.5, 2.5, 3.5])
    assert crossing_time(TIME, TRIANGLE, 0.5, "rise", number=2) == pytest.approx(2.5)
    assert crossing_time(TIME, TRIANGLE, 0.5, "fall", after=2.0) == pytest.approx(3.5)


def test_crossing_on_a_sample_counts_once():
    wave = np.array([0.0, 0.5, 0.5, 1.0, 0.5, 0.0])
    axis = np.arange(wave.size, dtype=float)
    assert np.allclose(crossing_times(axis, wave, 0.5, "rise"), [1.0])
    assert np.allclose(crossing_times(axis, wave, 0.5, "fall"), [4.0])


def test_crossings_reject_absent_or_bad_input():
    with pytest.raises(ValueError, match="2 rise crossings of 0.5, 3 requested"):
        crossing_times(TIME, TRIANGLE, 0.5, "rise", count=3)
    with pytest.raises(ValueError, match="0 rise crossings"):
        crossing_times(TIME, TRIANGLE, 2.0, "rise")
    with pytest.raises(ValueError, match="after"):
        crossing_time(TIME, TRIANGLE, 0.5, "rise", after=3.0)
    with pytest.raises(ValueError, match="not strictly increasing"):
        crossing_times(TIME[::-1], TRIANGLE, 0.5, "rise")
    with pytest.raises(ValueError, match="edge"):
        crossing_times(TIME, TRIANGLE, 0.5, "up")
    with pytest.raises(ValueError, match="not finite"):
        crossing_times(TIME, np.array([0.0, np.nan, 0.0, 1.0, 0.0]), 0.5, "rise")
    with pytest.raises(ValueError, match="expected 5"):
        crossing_times(TIME, TRIANGLE[:4], 0.5, "rise")


# =============================================================================
# Line crossing tables
# =============================================================================

def _write_table(path, start, stop):
    rows = [f" {node:.10e}  {a:.10e}  {node:.10e}  {b:.10e} "
            for node, a, b in zip(range(1, len(start) + 1), start, stop)]
    path.write_text("\n".join(rows) + "\n")
    return path


def test_line_table_ramp_gives_known_lsb(tmp_path):
    start = 1e-9 + 91e-12 * np.arange(66)
    stop = 3e-9 + 79e-12 * np.arange(66)
    table = _write_table(tmp_path / "line_crossings.txt", start, stop)
    read_start, read_stop = read_line_crossings(table)
    figures = line_figures(read_start, read_stop, with_dummies=True)
    assert figures.lsb_ps == pytest.approx(12.0, abs=1e-6)
    assert figures.dnl_max_lsb < 1e-6


def test_line_table_swapped_lines_give_negative_lsb(tmp_path):
    start = 1e-9 + 91e-12 * np.arange(66)
    stop = 3e-9 + 79e-12 * np.arange(66)
    table = _write_table(tmp_path / "line_crossings.txt", stop, start)
    figures = line_figures(*read_line_crossings(table), with_dummies=True)
    assert figures.lsb_ps == pytest.approx(-12.0, abs=1e-6)


@pytest.mark.parametrize("damage", ["missing", "short_row", "order", "text", "extra", "three"])
def test_line_table_rejects_garbled(tmp_path, damage):
    start = 1e-9 + 91e-12 * np.arange(66)
    stop = 3e-9 + 79e-12 * np.arange(66)
    table = _write_table(tmp_path / "line_crossings.txt", start, stop)
    lines = table.read_text().splitlines()
    if damage == "missing":
        del lines[40]
    elif damage == "short_row":
        lines[5] = " 6.0e+00  1.5e-09  6.0e+00 "
    elif damage == "order":
        lines[3], lines[4] = lines[4], lines[3]
    elif damage == "text":
        lines[20] = lines[20].replace("e-09", "e-O9", 1)
    elif damage == "extra":
        lines.append(" 6.7e+01  1.0e-08  6.7e+01  1.1e-08 ")
    else:
        lines = [line + f" {index + 1:.1e}  1.0e-09" for index, line in enumerate(lines)]
    table.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        read_line_crossings(table)


def test_line_table_absent(tmp_path):
    with pytest.raises(ValueError):
        read_line_crossings(tmp_path / "none.txt")
    with pytest.raises(ValueError):
        read_line_crossings(None)


# =============================================================================
# Conversion energy
# =============================================================================

def energy_values(code=20, vdd=1.2, done_s=84.6e-9, charge_pj=2.6):
    values = {"charge_pj": charge_pj, "done_s": done_s}
    values.update({f"t{index}_v": (vdd if index < code else 0.0) for index in range(64)})
    return values


def test_energy_of_a_good_conversion():
    figures = conversion_energy(energy_values(), 1.2, 250.0)
    assert figures.conversion_pj == pytest.approx(2.6)
    assert figures.code == 20
    assert figures.done_ns == pytest.approx(84.6)


def test_thermometer_code_counts_t62_down_only():
    assert thermometer_code([1.2] * 64, 1.2) == 63
    assert thermometer_code([1.2] * 5 + [0.0] * 59, 1.2) == 5
    assert thermometer_code([0.0] * 64, 1.2) == 0


@pytest.mark.parametrize("code", [0, 8, 40, 63])
def test_energy_code_that_does_not_fit_fails(code):
    # 250 ps reads 10.5 to 33.25 codes with an LSB of 8 to 20 ps and two codes of slack.
    with pytest.raises(ValueError, match="does not fit"):
        conversion_energy(energy_values(code=code), 1.2, 250.0)


def test_energy_dead_line_fails():
    values = energy_values(code=0)
    del values["done_s"]
    with pytest.raises(ValueError, match="done_s"):
        conversion_energy(values, 1.2, 250.0)


def test_energy_failed_measure_fails():
    text = "charge_pj = 2.6\ndone_s = failed\n" + "\n".join(
        f"t{index}_v = {1.2 if index < 20 else 0.0}" for index in range(64))
    with pytest.raises(ValueError, match="done_s"):
        conversion_energy(parse_printed(text), 1.2, 250.0)


def test_energy_bubble_and_mid_rail_fail():
    values = energy_values()
    values["t25_v"] = 1.2
    with pytest.raises(ValueError, match="thermometer"):
        conversion_energy(values, 1.2, 250.0)
    values = energy_values()
    values["t19_v"] = 0.6
    with pytest.raises(ValueError, match="neither rail"):
        conversion_energy(values, 1.2, 250.0)


def test_energy_rejects_bad_input():
    with pytest.raises(ValueError, match="not positive"):
        conversion_energy(energy_values(charge_pj=-0.1), 1.2, 250.0)
    with pytest.raises(ValueError, match="interval"):
        conversion_energy(energy_values(), 1.2, None)
    with pytest.raises(ValueError, match="holds 63"):
        thermometer_code([0.0] * 63, 1.2)


# =============================================================================
# Underflow code
# =============================================================================

def zero_values(code=0, vdd=1.2, start_s=60e-9):
    values = {"pg_v": vdd, "sa_s": start_s + 0.25e-9, "sb_s": start_s + 0.245e-9,
              "b1_s": start_s + 0.31e-9}
    values.update({f"t{index}_v": (vdd if index < code else 0.0) for index in range(64)})
    return values


@pytest.mark.parametrize("code", [0, 4])
def test_underflow_code_is_counted(code):
    assert underflow_code(zero_values(code=code), 1.2, 60e-9) == code


@pytest.mark.parametrize("name, value, match", [
    ("pg_v", 0.3, "PG reads"),
    ("sa_s", 58e-9, "sa_s"),
    ("sb_s", 62e-9, "sb_s"),
    ("b1_s", 60.1e-9, "stop line"),
])
def test_underflow_dead_or_late_macro_fails(name, value, match):
    values = zero_values()
    values[name] = value
    with pytest.raises(ValueError, match=match):
        underflow_code(values, 1.2, 60e-9)


def test_underflow_missing_buffer_edge_fails():
    values = zero_values()
    del values["sa_s"]
    with pytest.raises(ValueError, match="sa_s"):
        underflow_code(values, 1.2, 60e-9)
