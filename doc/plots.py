#!/usr/bin/env python3
"""Datasheet plots: `collect` copies figures from the runs into doc/data, `draw` makes the PNGs from there."""
import argparse
import csv
import math
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
TRANSISTOR_ROWS = ("gain_1k", "atten_12k", "psrr_1k", "psrr_code0", "psrr_code31", "psrr_20k", "noise",
                   "noise_schematic")
# the worst of a row's samples is the lowest for these, the highest for the others
LOWEST_WORST = {"psrr_1k", "psrr_code0", "psrr_code31", "psrr_20k", "atten_12k"}
MISMATCH_ROWS = ("psrr_1k", "offset_trimmed", "offset_untrimmed")
NOISE_LINE = re.compile(r"^noise: OTA ([123]) .*; white ([0-9.]+) nV/rtHz, bandwidth ([0-9.]+) MHz, "
                        r"flicker corner ([0-9.]+) kHz;", re.M)
NOISE_HEAD = re.compile(r"^noise: estimate .*; (-?[0-9.]+) C, Cu ([0-9.]+) pF,", re.M)
# the noise command's two figures and their bands
NOISE_BANDS = (("noise_uvrms", "0.3 to 3.4 kHz"), ("noise_3k_uvrms", "0.3 to 3 kHz"))


class DataError(Exception):
    pass


# reading the runs

def read_values(path):
    """Rows of signoff's values.csv as (row, corner, sample or None, value)."""
    path = pathlib.Path(path)
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DataError(f"{path}: not a values table")
        found = []
        for row in reader:
            words = (row["where"] or "").split()
            if not words:
                raise DataError(f"{path}: row {row['row']} has no corner")
            match = re.search(r"sample (\d+)", row["where"])
            try:
                value = float(row["value"])
            except (TypeError, ValueError):
                raise DataError(f"{path}: row {row['row']} at {row['where']}: value {row['value']!r}") from None
            if not math.isfinite(value):
                raise DataError(f"{path}: row {row['row']} at {row['where']} is not finite")
            found.append((row["row"], words[0], int(match.group(1)) if match else None, value))
    return found


def worst_by_corner(values, rows=TRANSISTOR_ROWS, corners=CORNERS):
    """The worst value of each row at each corner; a row missing at a corner is left out."""
    table = {}
    for row, corner, _, value in values:
        if row not in rows or corner not in corners:
            continue
        pick = min if row in LOWEST_WORST else max
        table[(row, corner)] = pick(table.get((row, corner), value), value)
    return table


def read_noise_log(path):
    """Temperature (C), unit capacitor (F) and each OTA's (white V/rtHz, bandwidth Hz, corner Hz)."""
    text = pathlib.Path(path).read_text()
    heads = NOISE_HEAD.findall(text)
    otas = NOISE_LINE.findall(text)
    if len(heads) != 1 or sorted(number for number, *_ in otas) != ["1", "2", "3"]:
        raise DataError(f"{path}: noise figures missing or repeated")
    temp, cu = float(heads[0][0]), float(heads[0][1]) * 1e-12
    triples = [(float(white) * 1e-9, float(bandwidth) * 1e6, float(corner) * 1e3)
               for _, white, bandwidth, corner in sorted(otas)]
    return temp, cu, triples


def noise_density(path, freq):
    from invox import charge, noise
    temp, cu, otas = read_noise_log(path)
    ladder = charge.Ladder(charge.Capacitors(cu=cu))
    return noise.output_density(freq, temp, otas, ladder)


def read_parameters(path):
    """The model's parameter file as a dict, as a model bench wrote it."""
    values = {}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            name, value = words
            values[name] = float(value)
        except ValueError:
            raise DataError(f"{path}:{number}: not 'name value'") from None
    return values


def model_response(run, freq, folder):
    """Gain (dB) of the model with the parameters of each corner's model run, with the output's hold."""
    from invox import charge, model
    hold = np.abs(np.sinc(freq / charge.CLOCK_HZ))
    columns = []
    for corner in CORNERS:
        values = read_parameters(run / "spec" / "model" / corner / "model_parameters.txt")
        gains = model.response(pathlib.Path(folder) / corner, values, [float(f) for f in freq])
        columns.append(20 * np.log10(np.abs(gains) * hold))
    return columns


def write_csv(path, header, rows, note):
    lines = [f"# {note}", ",".join(header)]
    lines += [",".join(f"{value:.6g}" if isinstance(value, float) else str(value) for value in row) for row in rows]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def read_csv(path):
    with pathlib.Path(path).open(newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    reader = csv.DictReader(lines)
    rows = list(reader)
    if not rows:
        raise DataError(f"{path}: no rows")
    return reader.fieldnames, rows


def collect(args):
    data = pathlib.Path(args.data)
    data.mkdir(parents=True, exist_ok=True)
    run = pathlib.Path(args.run)

    # transistor figures at the sign-off corners
    table = worst_by_corner(read_values(run / "spec" / "values.csv"))
    rows = [(row, corner, table[(row, corner)]) for row in TRANSISTOR_ROWS for corner in CORNERS
            if (row, corner) in table]
    if not any(row == "gain_1k" for row, _, _ in rows):
        raise DataError(f"{run}: no passband figures")
    write_csv(data / "transistor.csv", ("row", "corner", "value"), rows,
              f"worst figure of each row and corner, from {args.label}; written by doc/plots.py collect")

    # the model's response at each corner
    freq = np.arange(250.0, 20001.0, 250.0)
    columns = model_response(run, freq, ROOT / "build" / "plots")
    write_csv(data / "model_response.csv", ("freq_hz",) + CORNERS,
              [(float(f),) + tuple(float(c[k]) for c in columns) for k, f in enumerate(freq)],
              f"model gain (dB) with the output's hold, parameters from the model runs of {args.label}; "
              f"written by doc/plots.py collect")

    # noise density at 85 C
    freq = np.geomspace(100.0, 64e3, 200)
    columns = [noise_density(run / "spec" / "noise" / f"{corner}_temp_85" / "command.log", freq) * 1e9
               for corner in CORNERS]
    write_csv(data / "noise_density.csv", ("freq_hz",) + CORNERS,
              [(float(f),) + tuple(float(c[k]) for c in columns) for k, f in enumerate(freq)],
              f"output noise density (nV/rtHz, differential, 85 C, estimate by kT/C folding) from the "
              f"noise parameters of {args.label}; written by doc/plots.py collect")

    # mismatch samples
    if args.mismatch:
        samples = {}
        for row, _, sample, value in read_values(pathlib.Path(args.mismatch) / "spec" / "values.csv"):
            if row in MISMATCH_ROWS and sample is not None:
                samples.setdefault(sample, {})[row] = value
        complete = sorted(k for k, found in samples.items() if set(found) == set(MISMATCH_ROWS))
        if len(complete) < 2:
            raise DataError(f"{args.mismatch}: fewer than two complete mismatch samples")
        write_csv(data / "mismatch.csv", ("sample",) + MISMATCH_ROWS,
                  [(k,) + tuple(samples[k][row] for row in MISMATCH_ROWS) for k in complete],
                  f"mismatch samples of {args.mismatch_label}; written by doc/plots.py collect")


def read_response5(path):
    """(frequency Hz, held gain dB) rows of the variant's model_response.csv, in rising frequency."""
    header, rows = read_csv(path)
    if header is None or not {"frequency_hz", "held_gain_db"} <= set(header):
        raise DataError(f"{path}: not a model response table")
    table = []
    for row in rows:
        try:
            freq, gain = float(row["frequency_hz"]), float(row["held_gain_db"])
        except (TypeError, ValueError):
            raise DataError(f"{path}: row {row} is not two numbers") from None
        if not (math.isfinite(freq) and math.isfinite(gain)):
            raise DataError(f"{path}: row {row} is not finite")
        table.append((freq, gain))
    table.sort()
    if len({freq for freq, _ in table}) != len(table):
        raise DataError(f"{path}: a frequency appears twice")
    return table


def collect5(args):
    """The variant's transistor points and model response at the three corners."""
    data = pathlib.Path(args.data)
    data.mkdir(parents=True, exist_ok=True)
    run = pathlib.Path(args.run)
    rows5 = ("gain_1k", "atten_8k", "model_gain", "ripple", "noise", "power", "startup")
    values = read_values(run / "spec" / "values.csv")
    table = {}
    for row, corner, _, value in values:
        if row in rows5 and corner in CORNERS:
            table[(row, corner)] = value
    missing = [(row, corner) for row in ("gain_1k", "atten_8k") for corner in CORNERS if (row, corner) not in table]
    if missing:
        raise DataError(f"{run}: no figure for {missing}")
    write_csv(data / "cheb5_transistor.csv", ("row", "corner", "value"),
              [(row, corner, table[(row, corner)]) for row in rows5 for corner in CORNERS if (row, corner) in table],
              f"figures of the variant's rows at each corner, from {args.label}; written by doc/plots.py collect5")

    responses = [read_response5(run / "spec" / "model" / corner / "model_response.csv") for corner in CORNERS]
    freq = [f for f, _ in responses[0]]
    if any([f for f, _ in response] != freq for response in responses):
        raise DataError(f"{run}: the corners' model responses have different frequencies")
    write_csv(data / "cheb5_response.csv", ("freq_hz",) + CORNERS,
              [(f,) + tuple(response[k][1] for response in responses) for k, f in enumerate(freq)],
              f"variant model gain (dB) with the output's hold, from the model runs of {args.label}; "
              f"written by doc/plots.py collect5")


# drawing

def figure():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    pyplot.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    fig, axes = pyplot.subplots(figsize=(5.0, 3.0), dpi=110)
    return pyplot, fig, axes


def save(pyplot, fig, path):
    fig.tight_layout()
    fig.savefig(path)
    pyplot.close(fig)


def transistor_points(data, name="transistor.csv"):
    _, rows = read_csv(data / name)
    return {(row["row"], row["corner"]): float(row["value"]) for row in rows}


def draw_responses(rows, points, stop, names, floor, out):
    """The model at each corner from 0 to 20 kHz and over the passband, the transistor points on both.

    stop is (row, kHz, limit dB) of the stopband point and its row's limit line.
    """
    stop_row, stop_khz, limit_db = stop
    freq = np.array([float(row["freq_hz"]) for row in rows])
    for name, low, high, detail in ((names[0], 0, 20e3, False), (names[1], 0, 4e3, True)):
        pyplot, fig, axes = figure()
        for corner in CORNERS:
            gain = np.array([float(row[corner]) for row in rows])
            keep = (freq >= low) & (freq <= high)
            axes.plot(freq[keep] / 1e3, gain[keep], label=f"model, {corner}")
        for corner, marker in zip(CORNERS, "os^"):
            if ("gain_1k", corner) in points:
                axes.plot(1.0, points[("gain_1k", corner)], marker, color="k", fillstyle="none",
                          label=f"transistors, {corner}")
            if not detail and (stop_row, corner) in points:
                axes.plot(stop_khz, -points[(stop_row, corner)], marker, color="k", fillstyle="none")
        axes.set_xlabel("frequency (kHz)")
        axes.set_ylabel("gain (dB)")
        if detail:
            axes.set_ylim(-0.4, 0.4)
            axes.axvspan(0.3, 3.4, color="tab:green", alpha=0.08)
        else:
            axes.set_ylim(floor, 5)
            axes.axhline(-limit_db, color="tab:red", lw=0.8, ls="--")
        axes.legend(fontsize=6, ncol=2)
        save(pyplot, fig, out / name)


def draw_response(data, out):
    _, rows = read_csv(data / "model_response.csv")
    draw_responses(rows, transistor_points(data), ("atten_12k", 12.0, 28), ("response.png", "passband.png"), -70,
                   out)


def draw_response5(data, out):
    _, rows = read_csv(data / "cheb5_response.csv")
    points = transistor_points(data, "cheb5_transistor.csv")
    draw_responses(rows, points, ("atten_8k", 8.0, 40), ("cheb5_response.png", "cheb5_passband.png"), -100, out)


def draw_psrr(data, out):
    points = transistor_points(data)
    labels = (("psrr_1k", "1 kHz, code 16"), ("psrr_code0", "1 kHz, code 0"), ("psrr_code31", "1 kHz, code 31"),
              ("psrr_20k", "20 kHz, code 16"))
    pyplot, fig, axes = figure()
    width = 0.2
    for index, (row, label) in enumerate(labels):
        heights = [points.get((row, corner), np.nan) for corner in CORNERS]
        axes.bar(np.arange(len(CORNERS)) + (index - 1.5) * width, heights, width, label=label)
    axes.axhline(50, color="tab:red", lw=0.8, ls="--")
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_ylabel("supply rejection (dB)")
    axes.set_ylim(0, 100)
    axes.legend(fontsize=6, ncol=2)
    save(pyplot, fig, out / "psrr.png")


def draw_noise(data, out):
    _, rows = read_csv(data / "noise_density.csv")
    freq = np.array([float(row["freq_hz"]) for row in rows])
    pyplot, fig, axes = figure()
    for corner in CORNERS:
        axes.loglog(freq, [float(row[corner]) for row in rows], label=corner)
    axes.axvspan(300, 3400, color="tab:green", alpha=0.08)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (nV/rtHz)")
    axes.legend(fontsize=6)
    save(pyplot, fig, out / "noise.png")


def draw_trim(data, out):
    header, rows = read_csv(data / "trim_transfer.csv")
    temps = {"tt_cold": "-40 C", "tt": "27 C", "tt_hot": "85 C"}
    pyplot, fig, axes = figure()
    codes = [int(row["code"]) for row in rows]
    for corner in header[1:]:
        axes.plot(codes, [float(row[corner]) for row in rows], ".-", ms=3, label=temps.get(corner, corner))
    axes.set_xlabel("trim code")
    axes.set_ylabel("output offset (mV)")
    axes.legend(fontsize=6)
    save(pyplot, fig, out / "trim.png")


def draw_mismatch(data, out):
    _, rows = read_csv(data / "mismatch.csv")
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    pyplot.rcParams.update({"font.size": 8})
    fig, axes = pyplot.subplots(1, 3, figsize=(6.0, 2.2), dpi=110)
    for axis, (row, label) in zip(axes, (("psrr_1k", "supply rejection (dB)"),
                                         ("offset_untrimmed", "offset before trim (mV)"),
                                         ("offset_trimmed", "offset after trim (mV)"))):
        axis.hist([float(sample[row]) for sample in rows], bins=10)
        axis.set_xlabel(label)
    axes[0].set_ylabel("samples")
    save(pyplot, fig, out / "mismatch.png")


def swing_levels(data):
    """The measured levels of swing.csv by corner, each as (output Vpp, THD held, THD whole), in its order."""
    _, rows = read_csv(data / "swing.csv")
    found = {}
    for row in rows:
        if row.get("status") == "failed":
            continue
        if row.get("status") != "ok" or row.get("corner") not in CORNERS:
            raise DataError(f"swing.csv: row {row} is neither a measured nor a failed level of a corner")
        try:
            point = tuple(float(row[name]) for name in ("out_held_vpp", "thd_held_db", "thd_whole_db"))
        except (TypeError, ValueError):
            raise DataError(f"swing.csv: row {row} has a missing or garbled figure") from None
        if not all(math.isfinite(value) for value in point):
            raise DataError(f"swing.csv: row {row} is not finite")
        found.setdefault(row["corner"], []).append(point)
    if not found:
        raise DataError("swing.csv: no measured level")
    return found


def draw_swing(data, out):
    levels = swing_levels(data)
    pyplot, fig, axes = figure()
    for corner, color in zip(CORNERS, ("tab:blue", "tab:orange", "tab:green")):
        if corner not in levels:
            continue
        vpp, held, whole = zip(*levels[corner])
        axes.plot(vpp, held, ".-", color=color, ms=4, label=f"{corner}, held samples")
        axes.plot(vpp, whole, ".--", color=color, ms=3, lw=0.8, label=f"{corner}, whole record")
    axes.axhline(-40, color="tab:red", lw=0.8, ls="--", label="1% THD")
    axes.set_xlabel("output level (Vpp differential)")
    axes.set_ylabel("THD, harmonics 2 to 9 (dB)")
    axes.legend(fontsize=6, ncol=2)
    save(pyplot, fig, out / "swing.png")


# dynamic range

def dynamic_range_db(level_vrms, noise_uvrms):
    """The 1% level (Vrms) over the in-band noise (uVrms), in dB."""
    for value, name in ((level_vrms, "level"), (noise_uvrms, "noise")):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise DataError(f"{name} {value!r} must be a finite positive number")
    return 20 * math.log10(level_vrms / (noise_uvrms * 1e-6))


def read_noise_bands(runs, corners=CORNERS):
    """Both noise figures (uVrms) of each corner's noise run at 85 C, from the runs' command logs."""
    found = {}
    for run in runs:
        for corner in corners:
            log = pathlib.Path(run) / "spec" / "noise" / f"{corner}_temp_85" / "command.log"
            if not log.is_file():
                continue
            text = log.read_text()
            figures = []
            for name, _ in NOISE_BANDS:
                values = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
                if len(values) != 1:
                    raise DataError(f"{log}: {len(values)} lines of {name}, one expected")
                try:
                    figures.append(float(values[0]))
                except ValueError:
                    raise DataError(f"{log}: {name} {values[0]!r} is not a number") from None
            if corner in found:
                raise DataError(f"noise at {corner} is in more than one of the runs")
            found[corner] = tuple(figures)
    if not found:
        raise DataError(f"no noise run at 85 C in {', '.join(str(run) for run in runs)}")
    return found


def dynamic_ranges(limits, noise):
    """(corner, band, output level Vrms, noise uVrms, dynamic range dB) wherever both are known."""
    _, rows = read_csv(limits)
    table = []
    for row in rows:
        corner = row["corner"]
        if corner not in noise:
            continue
        level = float(row["out_vrms_diff"])
        for (_, band), figure in zip(NOISE_BANDS, noise[corner]):
            table.append((corner, band, level, figure, dynamic_range_db(level, figure)))
    if not table:
        raise DataError(f"{limits}: no corner with a noise figure")
    return table


def print_ranges(args):
    for corner, band, level, figure, value in dynamic_ranges(args.limits, read_noise_bands(args.noise)):
        print(f"{corner}: 1% level {level:.4f} Vrms differential out, noise {figure:.2f} uVrms over {band}, "
              f"dynamic range {value:.2f} dB")


def draw(args):
    data, out = pathlib.Path(args.data), pathlib.Path(args.out)
    steps = [("model_response.csv", draw_response), ("transistor.csv", draw_psrr), ("noise_density.csv", draw_noise),
             ("trim_transfer.csv", draw_trim), ("mismatch.csv", draw_mismatch), ("swing.csv", draw_swing),
             ("cheb5_response.csv", draw_response5)]
    missing = [name for name, _ in steps if not (data / name).exists()]
    for name, step in steps:
        if name not in missing:
            step(data, out)
    if missing:
        raise DataError(f"no data for the plots of {', '.join(missing)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    gather = commands.add_parser("collect")
    gather.add_argument("--run", default="build/signoff/ladder", help="the ladder configuration's sign-off run")
    gather.add_argument("--label", required=True, help="which run it was, for the files' first line")
    gather.add_argument("--mismatch", help="the folder of make mismatch")
    gather.add_argument("--mismatch-label", default="make mismatch")
    gather.add_argument("--data", default="doc/data")
    gather5 = commands.add_parser("collect5", help="the fifth-order variant's figures and model response")
    gather5.add_argument("--run", default="build/signoff/cheb5", help="the variant's sign-off run")
    gather5.add_argument("--label", required=True, help="which run it was, for the files' first line")
    gather5.add_argument("--data", default="doc/data")
    plot = commands.add_parser("draw")
    plot.add_argument("--data", default="doc/data")
    plot.add_argument("--out", default="doc")
    ranges = commands.add_parser("range", help="dynamic range at 1% THD over the noise in both bands")
    ranges.add_argument("--limits", default="doc/data/swing_limit.csv")
    ranges.add_argument("--noise", nargs="+", default=["build/signoff/ladder"],
                        help="runs with the noise bench at 85 C (a sign-off run or signoff sim --out folders)")
    args = parser.parse_args(argv)
    try:
        {"collect": collect, "collect5": collect5, "draw": draw, "range": print_ranges}[args.command](args)
    except (DataError, OSError, KeyError, ValueError) as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
