"""Figures that `signoff sim` leaves in its spec folder (table.md and values.csv), for the sweep reports."""
import argparse
import csv
import math
import pathlib
import statistics

TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{what}: {text!r} is not finite")
    return value


def read_table(path):
    """Rows of signoff's table.md as dictionaries, with Worst as a float or None where no figure came."""
    path = pathlib.Path(path)
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: no rows")

    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]
    if not all(line.startswith("|") and line.endswith("|") for line in lines):
        raise ValueError(f"{path}: a line is not a table row")
    if cells[0] != TABLE_COLUMNS:
        raise ValueError(f"{path}: header {cells[0]} is not {TABLE_COLUMNS}")
    if not all(set(cell) <= set("-:") and cell for cell in cells[1]):
        raise ValueError(f"{path}: second line is not the header rule")

    rows = []
    for number, row in enumerate(cells[2:], start=3):
        if len(row) != len(TABLE_COLUMNS):
            raise ValueError(f"{path}:{number}: {len(row)} cells, need {len(TABLE_COLUMNS)}")
        entry = dict(zip(TABLE_COLUMNS, row))
        if not entry["Row"] or not entry["Status"]:
            raise ValueError(f"{path}:{number}: row name or status missing")
        # a row whose bench gave no figure has an empty Worst, and its status says why
        if entry["Worst"]:
            entry["Worst"] = _number(entry["Worst"], f"{path}:{number}")
        elif entry["Status"].startswith("met"):
            raise ValueError(f"{path}:{number}: met with no figure")
        else:
            entry["Worst"] = None
        rows.append(entry)
    return rows


def is_met(row):
    """signoff's own verdict: its status begins with "met" (met, met on the schematic, ...)."""
    return row["Status"].startswith("met") and row["Worst"] is not None


def read_values(path):
    """(row, where, value, unit) of every figure in signoff's values.csv."""
    path = pathlib.Path(path)
    with open(path, newline="") as handle:
        table = list(csv.reader(handle))
    if not table or table[0] != VALUE_COLUMNS:
        raise ValueError(f"{path}: header is not {','.join(VALUE_COLUMNS)}")
    if len(table) < 2:
        raise ValueError(f"{path}: no figures")

    figures = []
    for number, row in enumerate(table[1:], start=2):
        if len(row) != len(VALUE_COLUMNS):
            raise ValueError(f"{path}:{number}: {len(row)} fields, need {len(VALUE_COLUMNS)}")
        name, where, value, unit, _ = row
        if not name or not where:
            raise ValueError(f"{path}:{number}: row or place missing")
        figures.append((name, where, _number(value, f"{path}:{number}"), unit))
    return figures


def spread(figures, rows, count):
    """Smallest, largest, mean and sigma of each named row over exactly `count` samples.

    Sigma is the sample standard deviation. A row with fewer or more figures than samples fails,
    because a sample that did not run would otherwise leave the statistics quietly short.
    """
    if count < 2:
        raise ValueError("a spread needs at least two samples")
    summary = {}
    for name in rows:
        picked = [(value, unit) for row, _, value, unit in figures if row == name]
        if len(picked) != count:
            raise ValueError(f"row {name}: {len(picked)} figures for {count} samples")
        values = [value for value, _ in picked]
        units = {unit for _, unit in picked}
        if len(units) != 1:
            raise ValueError(f"row {name}: mixed units {sorted(units)}")
        summary[name] = {
            "unit": units.pop(), "count": count, "smallest": min(values), "largest": max(values),
            "mean": statistics.fmean(values), "sigma": statistics.stdev(values)}
    return summary


def page_parser(values, samples_required=True, description=None):
    """Arguments of a page written from a make target's `signoff sim` run: its values.csv, the sample
    count, the command, its exit status, the commit, and the page."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--values", default=values, type=pathlib.Path)
    if samples_required:
        parser.add_argument("--samples", required=True, type=int)
    else:
        parser.add_argument("--samples", default=4, type=int)
    parser.add_argument("--command", required=True, help="the signoff command that made the run")
    parser.add_argument("--status", required=True, type=int, help="that command's exit status")
    parser.add_argument("--commit", required=True, help="the commit whose circuits ran, as git describes it")
    parser.add_argument("output", type=pathlib.Path)
    return parser
