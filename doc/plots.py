#!/usr/bin/env python3
# =============================================================================
# plots.py  Datasheet table and plots from a CI run
# =============================================================================

from __future__ import annotations

import argparse
import csv
import io
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT          = Path(__file__).resolve().parent.parent
DOC           = ROOT / "doc"
MACRO_CONFIG  = ROOT / "signoff" / "pirvel.toml"
LINE_CONFIG   = ROOT / "signoff" / "pv_line.toml"

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
RECORD_HEADER = ["code", "hits", "dnl_lsb", "inl_lsb"]   # as pirvel.model.density_table writes it
TYPICAL       = "typical"
CODES         = 64
FIRST_CODE    = 1
LAST_CODE     = CODES - 2
DNL_TOLERANCE = 0.02

WIDTH_IN      = 6.0
HEIGHT_IN     = 4.0
DPI           = 100

TABLE_FILE     = "characteristics.rst"
LSB_FILE       = "lsb.rst"
LSB_PNG        = "lsb_corners.png"
TRANSFER_FILE  = "transfer.rst"
TRANSFER_PNG   = "transfer.png"
LINEARITY_FILE = "linearity.rst"
LINEARITY_PNG  = "linearity.png"

# Benches that hold no transistors, and the one bench whose figure mixes two
# sources. Every other source is read from the configuration, so a bench that
# is neither listed here nor configured stops the script.
OTHER_SOURCES = {
    "model": "model",
    "logic": "model",
    "flow":  "routed control",
}
MIXED_SOURCES = {
    "jitter":  "schematic noise, extracted step",
    "pair":    "pairs cut from the extracted line",
    "buffers": "schematic buffers, pairs cut from the extracted line",
}


class DatasheetError(Exception):
    """A missing file or a garbled row, column or value."""


# =============================================================================
# Rows of the configurations
# =============================================================================

@dataclass(frozen=True)
class Row:
    label: str
    name: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str
    corners: tuple[str, ...]
    conditions: str
    stretch: bool
    source: str


def _read_toml(path: Path) -> dict:
    if not path.is_file():
        raise DatasheetError(f"{path}: file not found")
    try:
        with path.open("rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from error


def _included(config_path: Path, root: Path) -> tuple[dict, dict]:
    config = _read_toml(config_path)
    if "include" not in config:
        raise DatasheetError(f"{config_path}: no included limits file")
    return config, _read_toml(root / config["include"])


def _holds_line(bench: dict, root: Path) -> bool:
    if "command" in bench:
        return "pv_line" in bench.get("cell", [])
    if "deck" not in bench:
        raise DatasheetError(f"bench {bench['name']} has neither deck nor command")
    deck = root / bench["deck"]
    if not deck.is_file():
        raise DatasheetError(f"{deck}: deck of bench {bench['name']} not found")
    text = deck.read_text()
    return "pv_line" in text or "pv_afe" in text


def _source(bench_name: str, config: dict, kind: str, root: Path) -> str:
    if bench_name in OTHER_SOURCES:
        return OTHER_SOURCES[bench_name]
    if bench_name in MIXED_SOURCES:
        return MIXED_SOURCES[bench_name]

    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    if bench_name not in benches:
        raise DatasheetError(f"bench {bench_name} is neither configured nor a known model bench")

    # Kind analog simulates the drawn block's extracted netlist, and in the
    # macro configuration the line takes its layout key.
    if kind == "analog":
        return "extracted line"
    drawn = any(cell.get("name") == "pv_line" and "layout" in cell
                for cell in config.get("cell", []))
    if drawn and _holds_line(benches[bench_name], root):
        return "extracted line"
    return "schematic"


def _conditions(spec: dict, corners: tuple[str, ...], every: tuple[str, ...],
                bench: dict | None) -> str:
    if bench is not None and "no_corners" in bench:
        return "one run, no corner"
    where = "every corner" if corners == every else ", ".join(corners)
    if "statistic" in spec:
        return f"{where}, {spec['statistic']} of {spec['samples']} samples"
    if "samples" in spec:
        return f"{where}, {spec['samples']} mismatch samples"
    return where


def _limit(spec: dict, key: str, label: str) -> float | None:
    if key not in spec:
        return None
    value = spec[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DatasheetError(f"row {label}: {key} is not a number")
    return float(value)


def load_rows(config_path: Path, root: Path = ROOT, suffix: str = "") -> tuple[list[Row], tuple[str, ...]]:
    """Rows of one configuration and its limits file, in file order, with its corners."""
    config, limits = _included(config_path, root)
    kind = limits.get("kind", config.get("kind", ""))
    every = tuple(corner["name"] for corner in limits.get("corner", []))
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    if not every:
        raise DatasheetError(f"{config_path}: no corners")

    rows = []
    for spec in limits.get("spec", []) + config.get("spec", []):
        if "name" not in spec or "figure" not in spec:
            raise DatasheetError(f"{config_path}: a row without name or figure")
        name = spec["name"]
        label = f"{name} {suffix}".strip()
        bench_name = spec["figure"].split(".")[0]
        corners = tuple(spec.get("corners", every))
        unknown = [corner for corner in corners if corner not in every]
        if unknown:
            raise DatasheetError(f"row {label}: unknown corner {unknown[0]}")

        minimum = _limit(spec, "min", label)
        maximum = _limit(spec, "max", label)
        if minimum is None and maximum is None:
            raise DatasheetError(f"row {label}: no limit")

        rows.append(Row(
            label      = label,
            name       = name,
            figure     = spec["figure"],
            minimum    = minimum,
            maximum    = maximum,
            unit       = spec.get("unit", ""),
            corners    = corners,
            conditions = _conditions(spec, corners, every, benches.get(bench_name)),
            stretch    = bool(spec.get("stretch", False)),
            source     = _source(bench_name, config, kind, root),
        ))
    return rows, every


# =============================================================================
# Values file
# =============================================================================

@dataclass(frozen=True)
class Value:
    value: float
    unit: str


def read_values(path: Path, corners: tuple[str, ...]) -> dict[tuple[str, str], Value]:
    """Figures of one values.csv, keyed by row and corner."""
    if not path.is_file():
        raise DatasheetError(f"{path}: file not found")

    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    if len(lines) == 1:
        raise DatasheetError(f"{path}: no figures")

    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(fields)} columns, expected {len(VALUES_HEADER)}")
        row, where, text, unit, netlist = (field.strip() for field in fields)

        place = where.split(",")[0].strip()
        corner = corner_of(place)
        if not row:
            raise DatasheetError(f"{path}:{number}: no row name")
        if corner not in corners:
            raise DatasheetError(f"{path}:{number}: unknown corner '{where}'")
        if not netlist:
            raise DatasheetError(f"{path}:{number}: no netlist")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: value '{text}' is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: value '{text}' is not finite")
        if (row, place) in values:
            raise DatasheetError(f"{path}:{number}: second figure of {row} at {place}")

        values[(row, place)] = Value(value, unit)
    return values


def corner_of(place: str) -> str:
    """The corner of a figure's place: a row judged on every mismatch sample
    gives one figure a sample, at "typical sample 3", and the others one at a
    corner. A place of neither form is returned whole, to fail as unknown."""
    sample = re.fullmatch(r"(\S+) sample [1-9][0-9]*", place)
    return sample.group(1) if sample else place


# =============================================================================
# Characteristics table
# =============================================================================

@dataclass(frozen=True)
class Entry:
    row: Row
    minimum: float | None
    typical: float | None
    maximum: float | None
    missing: tuple[str, ...]
    met: bool

    @property
    def status(self) -> str:
        if len(self.missing) == len(self.row.corners):
            text = "not met, no figure in this run"
        elif self.missing:
            text = f"not met, no figure at {', '.join(self.missing)}"
        else:
            text = "met" if self.met else "not met"
        return f"{text} (stretch)" if self.row.stretch else text


def check_known(rows: list[Row], values: dict[tuple[str, str], Value], path: Path) -> None:
    """A figure of a row that no configuration holds means the files have drifted."""
    names = {row.name for row in rows}
    unknown = sorted({name for name, _ in values if name not in names})
    if unknown:
        raise DatasheetError(f"{path}: row {unknown[0]} is in no configuration")


def characterise(row: Row, values: dict[tuple[str, str], Value]) -> Entry:
    """Minimum, typical and maximum of one row over its corners, and its verdict."""
    stray = [place for (name, place) in values
             if name == row.name and corner_of(place) not in row.corners]
    if stray:
        raise DatasheetError(f"row {row.label}: figure at {stray[0]}, where the row is not judged")

    # Per-sample figures of a corner go in as their mean, and their extremes
    # as the row's Min and Max.
    found = {}
    every = []
    for corner in row.corners:
        figures = [(place, value) for (name, place), value in values.items()
                   if name == row.name and corner_of(place) == corner]
        for place, value in figures:
            if value.unit != row.unit:
                raise DatasheetError(f"row {row.label}: unit '{value.unit}' at {place}, "
                                     f"expected '{row.unit}'")
        if figures:
            numbers = [value.value for _, value in figures]
            found[corner] = sum(numbers) / len(numbers)
            every += numbers
    missing = tuple(corner for corner in row.corners if corner not in found)

    if not found:
        return Entry(row, None, None, None, missing, False)

    low = min(every)
    high = max(every)
    met = ((row.minimum is None or low >= row.minimum)
           and (row.maximum is None or high <= row.maximum))

    # A single figure goes under Typ at typical and under its bound elsewhere,
    # since a row judged at one other corner gives its worst case.
    typical = found.get(TYPICAL)
    if len(found) == 1 and len(every) > 1:
        return Entry(row, low, typical, high, missing, met and not missing)
    if len(found) == 1:
        if typical is not None:
            return Entry(row, None, typical, None, missing, met and not missing)
        return Entry(row,
                     low if row.minimum is not None else None,
                     None,
                     high if row.maximum is not None else None,
                     missing, met and not missing)
    return Entry(row, low, typical, high, missing, met and not missing)


def _number(value: float | None) -> str:
    return "" if value is None else f"{value:.4g}"


def _cell(text: str) -> str:
    # A cell of punctuation alone (a unit of %) reads as a section rule in RST
    if text and not any(char.isalnum() for char in text):
        return "\\" + text
    return text


def _limit_text(row: Row) -> str:
    if row.minimum is not None and row.maximum is not None:
        return f"{row.minimum:g} to {row.maximum:g}"
    if row.maximum is not None:
        return f"max {row.maximum:g}"
    return f"min {row.minimum:g}"


def table_rst(entries: list[Entry], run: str) -> str:
    """The electrical characteristics as an RST list-table."""
    header = ["Row", "Conditions", "Limit", "Min", "Typ", "Max", "Unit", "Source", "Status"]
    lines = [
        f".. Generated by doc/plots.py from the {run}. Do not edit.",
        "",
        f".. list-table:: Electrical characteristics, {run}",
        "   :header-rows: 1",
        "   :widths: 14 22 9 7 7 7 6 14 14",
        "",
    ]
    body = [header] + [[entry.row.label, entry.row.conditions, _limit_text(entry.row),
                         _number(entry.minimum), _number(entry.typical), _number(entry.maximum),
                         entry.row.unit, entry.row.source, entry.status]
                        for entry in entries]
    for cells in body:
        lines.append(f"   * - {cells[0]}")
        lines.extend(f"     - {_cell(cell)}".rstrip() for cell in cells[1:])
    return "\n".join(lines) + "\n"


# =============================================================================
# Code-density record
# =============================================================================

@dataclass(frozen=True)
class Record:
    hits: list[int]
    dnl: list[float]
    inl: list[float]


def density_dnl(hits: list[int]) -> list[float]:
    """DNL of codes 1 to 62 from their hits, each width over the mean width."""
    inner = hits[FIRST_CODE:LAST_CODE + 1]
    mean = sum(inner) / len(inner)
    if mean <= 0:
        raise DatasheetError("record has no hits in codes 1 to 62")
    return [count / mean - 1.0 for count in inner]


def read_record(path: Path) -> Record:
    """The model's code-density record, codes 1 to 62 checked against their hits."""
    if not path.is_file():
        raise DatasheetError(f"{path}: file not found")

    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or [field.strip() for field in lines[0]] != RECORD_HEADER:
        raise DatasheetError(f"{path}: header is not {','.join(RECORD_HEADER)}")

    rows = {}
    overflow = None
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(RECORD_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(fields)} columns, expected {len(RECORD_HEADER)}")
        code_text, hits_text, dnl_text, inl_text = (field.strip() for field in fields)
        try:
            code = int(code_text)
            hits = int(hits_text)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: code or hits is not an integer") from None
        if not 0 <= code <= CODES or hits < 0:
            raise DatasheetError(f"{path}:{number}: code {code} or hits {hits} out of range")
        if code in rows or (code == CODES and overflow is not None):
            raise DatasheetError(f"{path}:{number}: second row of code {code}")

        # Code 64 is the overflow flag's row, with no DNL or INL
        if code == CODES:
            if dnl_text or inl_text:
                raise DatasheetError(f"{path}:{number}: the overflow row has a DNL or INL")
            overflow = hits
            continue

        # The end codes are open, so their DNL and INL may be left empty
        linearity = []
        for text, column in ((dnl_text, "dnl"), (inl_text, "inl")):
            if not text and code in (0, CODES - 1):
                linearity.append(math.nan)
                continue
            try:
                value = float(text)
            except ValueError:
                raise DatasheetError(f"{path}:{number}: {column} '{text}' is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}:{number}: {column} '{text}' is not finite")
            linearity.append(value)
        rows[code] = (hits, *linearity)

    absent = [code for code in range(CODES) if code not in rows]
    if absent:
        raise DatasheetError(f"{path}: no row for code {absent[0]} ({len(absent)} codes missing)")

    hits = [rows[code][0] for code in range(CODES)]
    dnl = [rows[code][1] for code in range(CODES)]
    inl = [rows[code][2] for code in range(CODES)]

    for code, expected in zip(range(FIRST_CODE, LAST_CODE + 1), density_dnl(hits)):
        if abs(dnl[code] - expected) > DNL_TOLERANCE:
            raise DatasheetError(f"{path}: dnl of code {code} is {dnl[code]:.4g}, "
                                 f"its hits give {expected:.4g}")
    return Record(hits, dnl, inl)


def transitions_lsb(hits: list[int]) -> list[float]:
    """Input at each code's lower edge, in mean code widths from the record's start."""
    inner = hits[FIRST_CODE:LAST_CODE + 1]
    mean = sum(inner) / len(inner)
    if mean <= 0:
        raise DatasheetError("record has no hits in codes 1 to 62")
    edges = []
    total = 0
    for count in hits[:-1]:
        total += count
        edges.append(total / mean)
    return edges


# =============================================================================
# Plots
# =============================================================================

def _pyplot():
    try:
        import matplotlib
    except ImportError:
        raise DatasheetError("matplotlib is not installed; run make datasheet, which installs it") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    return pyplot


def _png(figure, run: str) -> bytes:
    buffer = io.BytesIO()
    figure.tight_layout()
    figure.savefig(buffer, format="png", dpi=DPI,
                   metadata={"Description": f"Generated by doc/plots.py from the {run}"})
    return buffer.getvalue()


def _finish(pyplot, figure, axes, title: str, run: str) -> bytes:
    """Title naming the run, grid and legend, then the PNG of a one-panel plot."""
    axes.set_title(f"{title}, {run}", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="lower right")
    data = _png(figure, run)
    pyplot.close(figure)
    return data


def plot_lsb(corners: tuple[str, ...], series: list[tuple[str, dict[str, float]]],
             row: Row, run: str) -> bytes:
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=(WIDTH_IN, HEIGHT_IN))
    positions = range(len(corners))

    # Each series is nudged sideways so that equal figures stay visible
    for number, ((label, figures), marker) in enumerate(zip(series, ("o", "s"))):
        shift = 0.08 * (2 * number - 1)
        points = [(index + shift, figures[corner])
                  for index, corner in enumerate(corners) if corner in figures]
        axes.plot([index for index, _ in points], [value for _, value in points],
                  marker=marker, linestyle="none", label=label)

    for bound in (row.minimum, row.maximum):
        axes.axhline(bound, color="tab:red", linestyle="--", linewidth=1)
        axes.annotate(f"limit {bound:g} {row.unit}", (-0.45, bound),
                      xytext=(0, 3), textcoords="offset points", ha="left",
                      fontsize=8, color="tab:red")
    axes.set_xticks(list(positions), corners)
    axes.set_xlim(-0.5, len(corners) - 0.5)
    axes.set_ylabel(f"LSB ({row.unit})")
    axes.set_ylim(0, row.maximum * 1.25)
    return _finish(pyplot, figure, axes, "LSB over the corners", run)


def plot_transfer(record: Record, run: str) -> bytes:
    pyplot = _pyplot()
    edges = transitions_lsb(record.hits)
    figure, axes = pyplot.subplots(figsize=(WIDTH_IN, HEIGHT_IN))

    xs = [0.0]
    ys = [0]
    for code, edge in enumerate(edges, start=1):
        xs += [edge, edge]
        ys += [code - 1, code]
    xs.append(edges[-1] + 1.0)
    ys.append(CODES - 1)
    axes.plot(xs, ys, linewidth=1, label="model")

    # End-point line through the first and last transitions
    axes.plot([edges[0], edges[-1]], [1, CODES - 1], linestyle="--", linewidth=1,
              color="tab:gray", label="end-point line")
    axes.set_xlabel("input from the start of the record (LSB)")
    axes.set_ylabel("code")
    return _finish(pyplot, figure, axes, "Transfer curve of the model", run)


def plot_linearity(record: Record, run: str) -> bytes:
    pyplot = _pyplot()
    codes = list(range(FIRST_CODE, LAST_CODE + 1))
    figure, (upper, lower) = pyplot.subplots(2, 1, sharex=True, figsize=(WIDTH_IN, HEIGHT_IN))

    upper.bar(codes, [record.dnl[code] for code in codes], width=0.8)
    upper.set_ylabel("DNL (LSB)")
    upper.set_title(f"Code-density linearity of the model, {run}", fontsize=9)
    lower.plot(codes, [record.inl[code] for code in codes], marker=".", linewidth=1)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    for axes in (upper, lower):
        axes.axhline(0, color="black", linewidth=0.5)
        axes.grid(alpha=0.3)
    data = _png(figure, run)
    pyplot.close(figure)
    return data


# =============================================================================
# Generated fragments
# =============================================================================

def _banner(run: str) -> str:
    return f".. Generated by doc/plots.py from the {run}. Do not edit.\n\n"


def figure_rst(png: str, caption: str, run: str) -> str:
    return (_banner(run)
            + f".. figure:: {png}\n"
            + "   :width: 600px\n\n"
            + f"   {caption}, {run}.\n")


def no_record_rst(what: str, run: str) -> str:
    return _banner(run) + f"The {run} gave no code-density record of the model, so no {what} is shown.\n"


# =============================================================================
# Command line
# =============================================================================

def _lsb_series(values: dict[tuple[str, str], Value], row: Row) -> dict[str, float]:
    return {corner: values[(row.name, corner)].value
            for corner in row.corners if (row.name, corner) in values}


def build(arguments: argparse.Namespace) -> dict[str, str | bytes]:
    """Every output, keyed by file name, or an error before anything is written."""
    run = arguments.run.strip()
    if not run:
        raise DatasheetError("--run is empty")

    macro_rows, corners = load_rows(arguments.macro_config, arguments.root)
    line_rows, line_corners = load_rows(arguments.line_config, arguments.root, "(line alone)")
    macro_values = read_values(arguments.values, corners)
    line_values = read_values(arguments.line_values, line_corners)
    record = read_record(arguments.record) if arguments.record else None
    check_known(macro_rows, macro_values, arguments.values)
    check_known(line_rows, line_values, arguments.line_values)

    entries = ([characterise(row, macro_values) for row in macro_rows]
               + [characterise(row, line_values) for row in line_rows])

    macro_lsb = next((row for row in macro_rows if row.name == "lsb"), None)
    line_lsb = next((row for row in line_rows if row.name == "lsb"), None)
    if macro_lsb is None or line_lsb is None:
        raise DatasheetError("no lsb row in the configurations")
    series = [("macro (line bench, extracted line)", _lsb_series(macro_values, macro_lsb)),
              ("line alone (extracted)", _lsb_series(line_values, line_lsb))]
    if not any(figures for _, figures in series):
        raise DatasheetError("no lsb figure in either values file")

    outputs: dict[str, str | bytes] = {
        TABLE_FILE: table_rst(entries, run),
        LSB_PNG:    plot_lsb(corners, series, macro_lsb, run),
        LSB_FILE:   figure_rst(LSB_PNG, "LSB over the corners", run),
    }
    if record is None:
        outputs[TRANSFER_FILE] = no_record_rst("transfer curve", run)
        outputs[LINEARITY_FILE] = no_record_rst("DNL or INL", run)
    else:
        outputs[TRANSFER_PNG] = plot_transfer(record, run)
        outputs[TRANSFER_FILE] = figure_rst(TRANSFER_PNG, "Transfer curve of the model", run)
        outputs[LINEARITY_PNG] = plot_linearity(record, run)
        outputs[LINEARITY_FILE] = figure_rst(LINEARITY_PNG, "DNL and INL of the model", run)
    return outputs


def write(outputs: dict[str, str | bytes], folder: Path) -> None:
    folder.mkdir(parents=True, exist_ok=True)

    # A curve of an earlier record must not stand beside a newer table
    for stale in (TRANSFER_PNG, LINEARITY_PNG):
        if stale not in outputs:
            (folder / stale).unlink(missing_ok=True)

    for name, content in outputs.items():
        path = folder / name
        if isinstance(content, bytes):
            path.write_bytes(content)
        else:
            path.write_text(content)
        print(f"plots: wrote {path}")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Datasheet table and plots from a CI run")
    parser.add_argument("--values", type=Path, required=True, help="values.csv of pirvel.toml")
    parser.add_argument("--line-values", type=Path, required=True, help="values.csv of pv_line.toml")
    parser.add_argument("--record", type=Path, help="code-density record of the model (code,hits,dnl_lsb,inl_lsb)")
    parser.add_argument("--run", required=True, help='run that made the figures, e.g. "CI run of commit 79f4ed9"')
    parser.add_argument("--out", type=Path, default=DOC)
    parser.add_argument("--root", type=Path, default=ROOT, help=argparse.SUPPRESS)
    parser.add_argument("--macro-config", type=Path, default=MACRO_CONFIG, help=argparse.SUPPRESS)
    parser.add_argument("--line-config", type=Path, default=LINE_CONFIG, help=argparse.SUPPRESS)
    arguments = parser.parse_args(argv)

    try:
        outputs = build(arguments)
    except DatasheetError as error:
        print(f"plots: {error}; nothing written", file=sys.stderr)
        return 1
    write(outputs, arguments.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
