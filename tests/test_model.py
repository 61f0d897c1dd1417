# =============================================================================
# test_model.py  Checks of the model parameters and figures
# =============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from pirvel import model  # noqa: E402

CASES = ROOT / "tests" / "cases"


# =============================================================================
# Synthetic converter
# =============================================================================

def converter(intervals, edges):
    """Codes 0 to 64 of an ideal thermometer with transitions at edges (64 values, the last into overflow)."""
    return np.searchsorted(np.asarray(edges), np.asarray(intervals), side="right")


def parameters(**changes):
    values = dict(corner="typical", source="extracted", buffer_start_ps=45.0,
                  buffer_stop_ps=47.0, offset_ps=-1.0, start_ps=(88.0,) * 66,
                  stop_ps=(76.0,) * 66, release_ns=31.35, guard_ns=2.67)
    values.update(changes)
    return model.Parameters(**values)


# =============================================================================
# Loaded delays
# =============================================================================

def test_loaded_delays_reads_each_line():
    start = 1e-12 * (100 + 88.0 * np.arange(11))
    stop = 1e-12 * (300 + 76.0 * np.arange(11))
    assert model.loaded_delays(start, stop, 2, 9) == pytest.approx((88.0, 76.0))
    # Swapped lines give a negative step, not the same one
    swapped = model.loaded_delays(stop, start, 2, 9)
    assert swapped[0] - swapped[1] == pytest.approx(-12.0)


def test_loaded_delays_rejects_short_or_disordered_input():
    start = 1e-12 * (100 + 88.0 * np.arange(5))
    with pytest.raises(ValueError, match="need crossings"):
        model.loaded_delays(start, start, 2, 9)
    with pytest.raises(ValueError, match="not positive"):
        model.loaded_delays(start[::-1], start, 1, 3)


# =============================================================================
# Offset search
# =============================================================================

def run_search(boundary, low=0.0, high=60.0, runs=8):
    search = model.OffsetSearch(low, high, runs)
    while not search.done:
        delay = search.next_delay()
        search.record(delay, delay > boundary, 30.0 - delay)
    return search


def test_search_finds_the_boundary():
    search = run_search(22.3)
    assert abs(search.boundary_ps() - 22.3) < 60.0 / 2 ** 8
    assert search.measured_offset_ps() == pytest.approx(30.0 - search.boundary_ps())


def test_search_fails_outside_its_range():
    with pytest.raises(ValueError, match="every run passed"):
        run_search(-5.0).boundary_ps()
    with pytest.raises(ValueError, match="every run failed"):
        run_search(80.0).boundary_ps()


def test_search_rejects_contradicting_runs():
    search = model.OffsetSearch(0.0, 60.0, 4)
    search.record(30.0, True, 1.0)
    with pytest.raises(ValueError, match="failed but"):
        search.record(40.0, False, None)


def test_model_offset_follows_the_sign_of_each_term():
    start, stop = [78.0, 88.0, 88.0], [67.0, 76.0, 76.0]
    # ta = 45 + 78 + 88, tb = 22 + 47 + 67 + 76
    assert model.model_offset_ps(22.0, 2, 45.0, 47.0, start, stop) == pytest.approx(-1.0)
    assert model.model_offset_ps(22.0, 2, 47.0, 45.0, start, stop) == pytest.approx(3.0)
    with pytest.raises(ValueError):
        model.model_offset_ps(22.0, 4, 45.0, 47.0, start, stop)


# =============================================================================
# Parameter file
# =============================================================================

def test_parameter_file_round_trip(tmp_path):
    written = parameters(start_ps=tuple(80.0 + index for index in range(66)))
    path = model.write_parameters(tmp_path / "typical.params", written, {"offset_ps": "note"})
    read = model.read_parameters(path)
    assert read == written
    assert read.step_ps == pytest.approx(np.mean(np.arange(1, 65) + 80.0) - 76.0)


def test_parameter_file_rejects_garbled_input(tmp_path):
    with pytest.raises(ValueError, match="holds 3 values"):
        model.read_parameters(CASES / "model_params_short.txt")
    with pytest.raises(ValueError, match="does not exist"):
        model.read_parameters(tmp_path / "missing.params")
    text = model.parameter_text(parameters())
    (tmp_path / "missing_key.params").write_text(text.replace("guard_ns", "# guard_ns"))
    with pytest.raises(ValueError, match="lacks guard_ns"):
        model.read_parameters(tmp_path / "missing_key.params")
    (tmp_path / "unknown.params").write_text(text + "jitter_ps 1.0\n")
    with pytest.raises(ValueError, match="unknown key"):
        model.read_parameters(tmp_path / "unknown.params")
    with pytest.raises(ValueError, match="not positive"):
        model.parameter_text(parameters(stop_ps=(76.0,) * 65 + (-1.0,)))


# =============================================================================
# Ramp figures
# =============================================================================

def test_ramp_reads_lsb_and_intercept():
    lsb = 12.0
    edges = 4.0 + lsb * np.arange(1, 65)
    intervals = model.ramp(-50.0, 850.0, 0.25)
    figures = model.ramp_figures(intervals, converter(intervals, edges))
    assert figures.lsb_ps == pytest.approx(lsb, abs=0.01)
    # Transition k at k LSB + 4 ps: a rounding-down converter fits -0.5 codes
    assert figures.offset_code == pytest.approx(-0.5 - 4.0 / lsb, abs=0.02)
    wide = model.ramp(-50.0, 1700.0, 0.25)
    doubled = model.ramp_figures(wide, converter(wide * 0.5, edges))
    assert doubled.lsb_ps == pytest.approx(2 * lsb, abs=0.02)


def test_ramp_rejects_falling_or_short_codes():
    intervals = model.ramp(-50.0, 850.0, 0.25)
    codes = converter(intervals, 12.0 * np.arange(1, 65))
    falling = codes.copy()
    falling[2000] -= 2
    with pytest.raises(ValueError, match="code falls"):
        model.ramp_figures(intervals, falling)
    with pytest.raises(ValueError, match="must span"):
        model.ramp_figures(intervals[:1000], codes[:1000])


def test_lsb_error_is_symmetric_in_size_only():
    assert model.lsb_error_pct(12.5, 12.0) == pytest.approx(4.1667, abs=1e-3)
    assert model.lsb_error_pct(11.5, 12.0) == pytest.approx(4.1667, abs=1e-3)
    assert model.lsb_error_pct(24.0, 12.0) == pytest.approx(100.0)
    with pytest.raises(ValueError):
        model.lsb_error_pct(12.0, 0.0)


# =============================================================================
# Code density
# =============================================================================

def bowed_edges(lsb, bow):
    """Transitions with an end-point INL of bow LSB at mid-scale."""
    k = np.arange(1, 65)
    return lsb * k + bow * lsb * np.sin(np.pi * np.clip(k - 1, 0, 62) / 62)


def test_density_reads_known_inl_and_dnl():
    lsb, low, high = 12.0, -48.0, 840.0
    intervals = model.uniform_intervals(low, high, 400_000, 7)
    figures = model.code_density(converter(intervals, bowed_edges(lsb, 0.6)), low, high)
    assert figures.inl_max_lsb == pytest.approx(0.6, abs=0.05)
    assert 22 <= figures.inl_max_code <= 40
    assert figures.lsb_ps == pytest.approx(lsb, rel=0.01)
    # The bow widens the codes below mid-scale, so INL rises there
    assert figures.inl_lsb[figures.inl_max_code - 1] > 0
    flat = model.code_density(converter(intervals, bowed_edges(lsb, 0.0)), low, high)
    assert flat.inl_max_lsb < 0.1


def test_density_picks_the_worst_code_in_either_order():
    lsb, low, high = 12.0, -48.0, 840.0
    intervals = model.uniform_intervals(low, high, 400_000, 11)
    for wide, narrow in ((10, 40), (40, 10)):
        edges = lsb * np.arange(1, 65)
        edges[wide:] += 0.4 * lsb
        edges[narrow:] -= 0.2 * lsb
        figures = model.code_density(converter(intervals, edges), low, high)
        assert figures.dnl_max_code == wide
        assert figures.dnl_max_lsb == pytest.approx(0.4, abs=0.06)


def test_density_rejects_a_record_that_misses_the_ends():
    intervals = model.uniform_intervals(20.0, 700.0, 10_000, 3)
    with pytest.raises(ValueError, match="does not reach"):
        model.code_density(converter(intervals, 12.0 * np.arange(1, 65)), 20.0, 700.0)
    with pytest.raises(ValueError, match="integers"):
        model.code_density(np.array([0.5, 64.0]), 0.0, 1.0)


# =============================================================================
# Code files
# =============================================================================

def test_code_file_reads_and_checks(tmp_path):
    sent = np.array([0.0, 0.25])
    good = tmp_path / "codes.txt"
    good.write_text("0.0000 0 0 1\n0.2500 63 1 1\n")
    codes, overflow = model.read_codes(good, sent)
    assert model.full_scale(codes, overflow).tolist() == [0, 64]
    with pytest.raises(ValueError, match="unparsed"):
        model.read_codes(CASES / "model_codes_garbled.txt", sent)
    with pytest.raises(ValueError, match="does not exist"):
        model.read_codes(tmp_path / "none.txt", sent)
    short = tmp_path / "short.txt"
    short.write_text("0.0000 0 0 1\n")
    with pytest.raises(ValueError, match="were sent"):
        model.read_codes(short, sent)
    dirty = tmp_path / "dirty.txt"
    dirty.write_text("0.0000 0 0 1\n0.2500 5 0 0\n")
    with pytest.raises(ValueError, match="clean thermometer"):
        model.read_codes(dirty, sent)
