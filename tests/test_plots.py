# =============================================================================
# test_plots.py  Checks of the datasheet table and record readers
# =============================================================================

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from pirvel import model  # noqa: E402

# doc/ is not a package, so the script is loaded from its path
_spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(_spec)
sys.modules["plots"] = plots
_spec.loader.exec_module(plots)

MACRO_CONFIG = ROOT / "signoff" / "pirvel.toml"
LINE_CONFIG  = ROOT / "signoff" / "pv_line.toml"


@pytest.fixture(scope="module")
def macro():
    return plots.load_rows(MACRO_CONFIG)


def row_named(rows, name):
    return next(row for row in rows if row.name == name)


def entry_for(macro, case, name):
    rows, corners = macro
    values = plots.read_values(CASES / case, corners)
    return plots.characterise(row_named(rows, name), values)


# =============================================================================
# Rows and sources
# =============================================================================

def test_rows_follow_the_configuration(macro):
    rows, corners = macro
    names = [row.name for row in rows]

    assert corners == ("typical", "slow_hot", "slow_cold", "fast_cold", "fast_hot")
    assert names[:2] == ["lsb", "dnl"]
    assert {"model_lsb", "flow_slack_fast", "buffer_skew", "underflow", "offset"} <= set(names)

    lsb = row_named(rows, "lsb")
    assert (lsb.minimum, lsb.maximum, lsb.unit) == (8.0, 20.0, "ps")
    assert row_named(rows, "offset").minimum == -1.0
    assert row_named(rows, "energy_low").stretch


def test_sources_of_the_rows(macro):
    rows, _ = macro
    sources = {row.name: row.source for row in rows}

    assert sources["lsb"] == "extracted line"
    assert sources["convert"] == "extracted line"
    assert sources["powerdown"] == "extracted line"
    assert sources["stage_sigma"] == "pairs cut from the extracted line"
    assert sources["buffer_skew"] == "schematic buffers, pairs cut from the extracted line"
    assert sources["jitter"] == "schematic noise, extracted step"
    assert sources["model_lsb"] == "model"
    assert sources["flow_route"] == "routed control"

    line_rows, _ = plots.load_rows(LINE_CONFIG, suffix="(line alone)")
    assert [(row.label, row.source) for row in line_rows] == [("lsb (line alone)", "extracted line")]


# =============================================================================
# Minimum, typical and maximum
# =============================================================================

@pytest.mark.parametrize("case", ["datasheet_values_forward.csv", "datasheet_values_reverse.csv"])
def test_known_spread_in_both_orders(macro, case):
    lsb = entry_for(macro, case, "lsb")
    assert (lsb.minimum, lsb.typical, lsb.maximum) == (8.5, 12.0, 19.5)
    assert lsb.status == "met"

    offset = entry_for(macro, case, "offset")
    assert (offset.minimum, offset.typical, offset.maximum) == (-0.75, -0.5, 0.25)
    assert offset.status == "not met"


def test_one_corner_rows(macro):
    sigma = entry_for(macro, "datasheet_values_forward.csv", "stage_sigma")
    assert (sigma.minimum, sigma.typical, sigma.maximum) == (None, 2.1, None)

    powerdown = entry_for(macro, "datasheet_values_forward.csv", "powerdown")
    assert (powerdown.minimum, powerdown.typical, powerdown.maximum) == (None, None, 150.0)
    assert powerdown.status == "met"


def test_missing_corner_is_not_met(macro):
    lsb = entry_for(macro, "datasheet_values_missing_corner.csv", "lsb")
    assert (lsb.minimum, lsb.typical, lsb.maximum) == (8.5, 12.0, 17.25)
    assert lsb.missing == ("slow_hot",)
    assert lsb.status == "not met, no figure at slow_hot"


def test_absent_row_is_not_met(macro):
    model = entry_for(macro, "datasheet_values_forward.csv", "model_inl")
    assert model.status == "not met, no figure in this run (stretch)"


def test_figure_outside_either_bound_fails(macro, tmp_path):
    rows, corners = macro
    lsb = row_named(rows, "lsb")
    for low, high in ((7.5, 12.0), (8.5, 20.5)):
        path = tmp_path / "values.csv"
        path.write_text("row,where,value,unit,netlist\n"
                        + "".join(f"lsb,{corner},{value},ps,schematic\n"
                                  for corner, value in zip(corners, (12.0, high, 15.0, low, 9.0))))
        assert not plots.characterise(lsb, plots.read_values(path, corners)).met


# =============================================================================
# Garbled values
# =============================================================================

def test_garbled_columns_fail(macro):
    _, corners = macro
    with pytest.raises(plots.DatasheetError, match="6 columns"):
        plots.read_values(CASES / "datasheet_values_garbled.csv", corners)


@pytest.mark.parametrize("line, message", [
    ("lsb,typical,1z.0,ps,schematic", "not a number"),
    ("lsb,typical,nan,ps,schematic", "not finite"),
    ("lsb,tipical,12.0,ps,schematic", "unknown corner"),
    ("lsb,typical,12.0,ps,", "no netlist"),
    ("model_inl,typical sample x,0.5,LSB,schematic", "unknown corner"),
    ("model_inl,tipical sample 1,0.5,LSB,schematic", "unknown corner"),
    ("model_inl,typical sample 0,0.5,LSB,schematic", "unknown corner"),
])
def test_garbled_value_fails(macro, tmp_path, line, message):
    _, corners = macro
    path = tmp_path / "values.csv"
    path.write_text(f"row,where,value,unit,netlist\n{line}\n")
    with pytest.raises(plots.DatasheetError, match=message):
        plots.read_values(path, corners)


def test_duplicate_wrong_unit_and_header_fail(macro, tmp_path):
    rows, corners = macro
    path = tmp_path / "values.csv"

    path.write_text("row,where,value,unit,netlist\nlsb,typical,12,ps,schematic\nlsb,typical,13,ps,schematic\n")
    with pytest.raises(plots.DatasheetError, match="second figure"):
        plots.read_values(path, corners)

    path.write_text("row,where,value,unit,netlist\nlsb,typical,12,ns,schematic\n")
    with pytest.raises(plots.DatasheetError, match="unit"):
        plots.characterise(row_named(rows, "lsb"), plots.read_values(path, corners))

    path.write_text("row,corner,value,unit,netlist\nlsb,typical,12,ps,schematic\n")
    with pytest.raises(plots.DatasheetError, match="header"):
        plots.read_values(path, corners)

    path.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(plots.DatasheetError, match="no figures"):
        plots.read_values(path, corners)


def test_per_sample_figures_give_their_extremes_and_mean(macro, tmp_path):
    rows, corners = macro
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "model_inl,typical sample 1,0.5,LSB,schematic\n"
                    "model_inl,typical sample 2,1.5,LSB,schematic\n"
                    "model_inl,typical sample 3,0.7,LSB,schematic\n")
    entry = plots.characterise(row_named(rows, "model_inl"), plots.read_values(path, corners))
    assert (entry.minimum, entry.maximum) == (0.5, 1.5)
    assert entry.typical == pytest.approx(0.9)
    assert not entry.met
    assert entry.status == "not met (stretch)"


def test_second_figure_of_a_sample_fails(macro, tmp_path):
    _, corners = macro
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "model_inl,typical sample 1,0.5,LSB,schematic\n"
                    "model_inl,typical sample 1,0.6,LSB,schematic\n")
    with pytest.raises(plots.DatasheetError, match="second figure"):
        plots.read_values(path, corners)


def test_figure_at_a_corner_the_row_skips_fails(macro, tmp_path):
    rows, corners = macro
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nenergy,slow_hot,3.0,pJ,schematic\n")
    with pytest.raises(plots.DatasheetError, match="not judged"):
        plots.characterise(row_named(rows, "energy"), plots.read_values(path, corners))


def test_row_in_no_configuration_fails(macro, tmp_path):
    rows, corners = macro
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nlsb_trimmed,typical,12.0,ps,schematic\n")
    with pytest.raises(plots.DatasheetError, match="lsb_trimmed is in no configuration"):
        plots.check_known(rows, plots.read_values(path, corners), path)


# =============================================================================
# Table
# =============================================================================

def test_table_names_its_run_and_holds_every_row(macro):
    rows, corners = macro
    values = plots.read_values(CASES / "datasheet_values_forward.csv", corners)
    text = plots.table_rst([plots.characterise(row, values) for row in rows], "CI run of commit abc1234")
    lines = text.splitlines()

    assert lines[0] == ".. Generated by doc/plots.py from the CI run of commit abc1234. Do not edit."
    assert ".. list-table:: Electrical characteristics, CI run of commit abc1234" in lines
    assert text.count("   * - ") == len(rows) + 1
    assert "   * - lsb\n     - every corner\n     - 8 to 20\n     - 8.5\n     - 12\n     - 19.5\n" in text
    assert "     - \\%\n" in text


# =============================================================================
# Code-density record
# =============================================================================

def test_known_record():
    record = plots.read_record(CASES / "density_known.csv")
    dnl = plots.density_dnl(record.hits)

    assert dnl[20 - 1] == pytest.approx(0.62)
    assert dnl[40 - 1] == pytest.approx(-0.62)
    assert max(abs(value) for index, value in enumerate(dnl) if index not in (19, 39)) == pytest.approx(0.0)
    assert record.inl[30] == pytest.approx(0.62)

    edges = plots.transitions_lsb(record.hits)
    assert edges[0] == pytest.approx(0.5)
    assert edges[20] == pytest.approx(0.5 + 19 + 1.62)
    assert edges[-1] == pytest.approx(0.5 + 62)


def test_record_as_the_model_bench_writes_it(tmp_path):
    # A ramp with a known 12 ps LSB into overflow (code 64), through the
    # writer that the model bench uses
    intervals = np.arange(0.0, 65 * 12.0, 0.05)
    codes = np.minimum(intervals // 12.0, 64).astype(int)
    figures = model.code_density(codes, 0.0, 65 * 12.0)
    assert figures.lsb_ps == pytest.approx(12.0, rel=1e-3)
    path = tmp_path / "record.csv"
    path.write_text(model.density_table(figures))
    assert path.read_text().splitlines()[-1].startswith("64,")

    record = plots.read_record(path)
    assert max(abs(value) for value in plots.density_dnl(record.hits)) < 0.01
    assert max(abs(record.inl[code]) for code in range(1, 63)) < 0.01


def test_garbled_record_fails():
    with pytest.raises(plots.DatasheetError, match="dnl '0.0O00' is not a number"):
        plots.read_record(CASES / "density_garbled.csv")


def edited_record(tmp_path, code, line):
    lines = (CASES / "density_known.csv").read_text().splitlines()
    if line is None:
        del lines[code + 1]
    else:
        lines[code + 1] = line
    path = tmp_path / "density.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("code, line, message", [
    (20, "20,1620,1.2400,0.6200", "its hits give 0.62"),
    (20, "20,1620,-0.6200,0.6200", "its hits give 0.62"),
    (33, None, "no row for code 33"),
    (33, "33,-5,0.0,0.62", "out of range"),
    (33, "32,1000,0.0,0.62", "second row of code 32"),
    (33, "33,1000,,0.62", "not a number"),
    (33, "65,1000,,", "out of range"),
    (33, "64,1000,0.1,", "overflow row has a DNL"),
])
def test_inconsistent_record_fails(tmp_path, code, line, message):
    with pytest.raises(plots.DatasheetError, match=message):
        plots.read_record(edited_record(tmp_path, code, line))


# =============================================================================
# Command line
# =============================================================================

def run_main(tmp_path, **changes):
    arguments = {
        "--values":      CASES / "datasheet_values_forward.csv",
        "--line-values": CASES / "datasheet_line_values.csv",
        "--record":      CASES / "density_known.csv",
        "--run":         "CI run of commit abc1234",
        "--out":         tmp_path / "out",
    }
    arguments.update(changes)
    argv = [str(item) for pair in arguments.items() for item in pair]
    return plots.main(argv)


@pytest.mark.parametrize("changes", [
    {"--values": "tests/cases/no_such_values.csv"},
    {"--line-values": CASES / "datasheet_values_garbled.csv"},
    {"--record": CASES / "density_garbled.csv"},
    {"--record": "build/model/no_such_density.csv"},
    {"--run": " "},
])
def test_failure_writes_nothing(tmp_path, capsys, changes):
    assert run_main(tmp_path, **changes) == 1
    assert "nothing written" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()
