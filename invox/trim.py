"""Production offset trim: the 5-bit code from the output offset measured at two codes."""
import argparse
import csv
import math
import numbers
import sys
from dataclasses import dataclass

MID_CODE = 16
LAST_CODE = 31
# output offset per code, from the trim DAC step and the last OTA's first-stage gm
SLOPE_MV = 1.5
SLOPE_SPREAD = (0.5, 2.0)
OFFSET_LIMIT_MV = 100.0


@dataclass(frozen=True)
class Trim:
    code: int
    residual_mv: float
    slope_mv: float
    saturated: bool


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise TypeError(f"{name} must be a number, not {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} is {value}")
    return value


def _code(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise TypeError(f"{name} must be a whole code, not {value!r}")
    value = int(value)
    if not 0 <= value <= LAST_CODE:
        raise ValueError(f"{name} = {value} is outside 0 to {LAST_CODE}")
    return value


def choose(offset_a_mv, offset_b_mv, code_a=MID_CODE, code_b=LAST_CODE, expected_slope_mv=SLOPE_MV):
    """Trim code from the differential output offsets (mV) measured at code_a and code_b.

    The code is offset binary (0 to 31, 16 mid-scale) and the offset moves linearly with it, to first
    order. We fit the line through the two points and take the code whose predicted offset is nearest
    zero, the one nearer mid-scale on a tie.

    expected_slope_mv is the nominal change of output offset per code, with its sign. The fitted slope
    must have that sign and lie within 0.5 to 2 times its size, and both offsets within 100 mV, or the
    measurement is refused. When the offset is beyond the trim range the end code comes back with
    saturated set.
    """
    offset_a = _number(offset_a_mv, "offset_a_mv")
    offset_b = _number(offset_b_mv, "offset_b_mv")
    code_a = _code(code_a, "code_a")
    code_b = _code(code_b, "code_b")
    expected = _number(expected_slope_mv, "expected_slope_mv")
    if expected == 0:
        raise ValueError("expected slope must not be zero")
    if code_a == code_b:
        raise ValueError(f"both offsets measured at code {code_a}")
    for value, name in ((offset_a, "offset_a_mv"), (offset_b, "offset_b_mv")):
        if abs(value) > OFFSET_LIMIT_MV:
            raise ValueError(f"{name} = {value} mV is beyond +/-{OFFSET_LIMIT_MV} mV")

    # line through the two points
    slope = (offset_b - offset_a) / (code_b - code_a)
    ratio = slope / expected
    if not SLOPE_SPREAD[0] <= ratio <= SLOPE_SPREAD[1]:
        raise ValueError(f"slope {slope:.4g} mV/code against {expected:.4g} expected (ratio {ratio:.3g})")

    def predicted(code):
        return offset_a + slope * (code - code_a)

    # nearest code, ties toward mid-scale
    ideal = code_a - offset_a / slope
    low = min(max(math.floor(ideal), 0), LAST_CODE)
    high = min(max(math.ceil(ideal), 0), LAST_CODE)
    code = min((low, high), key=lambda c: (abs(predicted(c)), abs(c - MID_CODE)))
    # saturated when even the end code leaves more than half a step
    saturated = ideal < -0.5 or ideal > LAST_CODE + 0.5
    return Trim(code=code, residual_mv=predicted(code), slope_mv=slope, saturated=saturated)


LOT_COLUMNS = ("part", "offset16_mv", "offset_end_mv", "end_code")
CODE_COLUMNS = ("part", "code", "residual_mv", "slope_mv", "saturated")


def _lot_row(row, expected_slope_mv):
    """Trim of one lot row (a dict of strings), or ValueError naming what is wrong."""
    if None in row or any(row.get(name) is None for name in LOT_COLUMNS):
        raise ValueError("wrong number of fields")
    try:
        offset16 = float(row["offset16_mv"])
        offset_end = float(row["offset_end_mv"])
    except ValueError:
        raise ValueError(f"offsets {row['offset16_mv']!r}, {row['offset_end_mv']!r} are not numbers") from None
    text = row["end_code"].strip()
    if text not in (str(0), str(LAST_CODE)):
        raise ValueError(f"end code {text!r} is neither 0 nor {LAST_CODE}")
    return choose(offset16, offset_end, MID_CODE, int(text), expected_slope_mv)


def trim_lot(lines, expected_slope_mv=SLOPE_MV):
    """Codes for a lot from CSV lines with the header part,offset16_mv,offset_end_mv,end_code.

    Returns (trimmed, refused): trimmed is a list of (part, Trim) in the order of the file, refused a
    list of (part, reason). A refused part gets no code; the others are not held up by it.
    """
    reader = csv.DictReader(lines, skipinitialspace=True)
    if reader.fieldnames is None or tuple(name.strip() for name in reader.fieldnames) != LOT_COLUMNS:
        raise ValueError(f"lot header must be {','.join(LOT_COLUMNS)}, not {reader.fieldnames}")
    trimmed, refused, seen = [], [], set()
    for line_number, row in enumerate(reader, start=2):
        part = (row.get("part") or "").strip() or f"line {line_number}"
        if part in seen:
            refused.append((part, f"line {line_number}: part listed twice"))
            continue
        seen.add(part)
        try:
            trimmed.append((part, _lot_row(row, expected_slope_mv)))
        except (TypeError, ValueError) as error:
            refused.append((part, f"line {line_number}: {error}"))
    return trimmed, refused


def lot_main(args):
    try:
        with open(args.lot, newline="") as lot:
            trimmed, refused = trim_lot(lot, args.slope)
    except (OSError, ValueError) as error:
        print(f"trim: lot refused: {error}", file=sys.stderr)
        return 2
    with open(args.codes, "w", newline="") if args.codes else sys.stdout as out:
        writer = csv.writer(out, lineterminator="\n")
        writer.writerow(CODE_COLUMNS)
        for part, result in trimmed:
            writer.writerow((part, result.code, f"{result.residual_mv:.3f}", f"{result.slope_mv:.4f}",
                             int(result.saturated)))
    for part, reason in refused:
        print(f"trim: part {part} refused, no code: {reason}", file=sys.stderr)
    saturated = sum(result.saturated for _, result in trimmed)
    print(f"trim: {len(trimmed)} parts coded ({saturated} at an end of the range), {len(refused)} refused",
          file=sys.stderr)
    return 1 if refused else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m invox.trim", description=__doc__)
    parser.add_argument("--offset16", type=float, help="output offset at code 16, mV")
    parser.add_argument("--offsetEnd", type=float, help="output offset at the end code, mV")
    parser.add_argument("--end", type=int, choices=(0, LAST_CODE), help="end code measured")
    parser.add_argument("--slope", type=float, default=SLOPE_MV, help="expected mV per code, signed")
    parser.add_argument("--lot", help="CSV of parts: " + ",".join(LOT_COLUMNS))
    parser.add_argument("--codes", help="CSV written for the lot (default: standard output)")
    args = parser.parse_args(argv)
    if args.lot is not None:
        if any(value is not None for value in (args.offset16, args.offsetEnd, args.end)):
            parser.error("--lot takes no single-part offsets")
        return lot_main(args)
    if args.codes is not None:
        parser.error("--codes goes with --lot")
    if any(value is None for value in (args.offset16, args.offsetEnd, args.end)):
        parser.error("--offset16, --offsetEnd and --end are needed for one part")
    try:
        result = choose(args.offset16, args.offsetEnd, MID_CODE, args.end, args.slope)
    except (TypeError, ValueError) as error:
        print(f"trim refused: {error}", file=sys.stderr)
        return 1
    note = " saturated" if result.saturated else ""
    print(f"code {result.code} residual_mv {result.residual_mv:.3f} slope_mv {result.slope_mv:.4f}{note}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
