#!/usr/bin/env python3
"""Step the 1 kHz input level at each corner until THD on the held samples passes 1%."""
import argparse
import csv
import math
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import tone  # noqa: E402

CONFIG = "sweeps/swing.toml"
BENCH = "swing"
LIMIT_DB = -40.0
FIGURES = ("in_vpp", "out_held_vpp", "outp_held_min_v", "outp_held_max_v", "outn_held_min_v", "outn_held_max_v",
           "thd_held_db", "thd_whole_db")
LEVEL_COLUMNS = ("corner", "ain_v", "vpp_diff", "status") + FIGURES + ("reason",)
LIMIT_COLUMNS = ("corner", "ain_v", "vpp_diff", "vrms_diff", "out_vrms_diff", "below_ain_v", "above_ain_v")
NGSPICE_ERROR = re.compile(r"^.*(error|aborted|timestep too small|singular|failed).*$", re.M | re.I)


class SwingError(Exception):
    pass


def levels(start, step, limit):
    """Input amplitudes per side (V) from start to limit, rounded so that folder names stay short."""
    if not (start > 0 and step > 0 and limit >= start):
        raise SwingError(f"levels from {start} by {step} to {limit} V are not valid")
    count = int(math.floor((limit - start) / step + 1e-9)) + 1
    return [round(start + k * step, 6) for k in range(count)]


def text_of(ain):
    return f"{ain:g}"


def record_end(wave):
    """Time (s) of a wave file's last row, or None for a file with no data row."""
    lines = [line for line in wave.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        return None
    try:
        return float(lines[-1].split()[0])
    except ValueError:
        return None


def failure(folder, log_text, corner, ain):
    """Why the deck of one level did not run to the end of the tone window, or None if it did."""
    wave = folder / "wave.txt"
    end = record_end(wave) if wave.is_file() else None
    if end is not None and end >= tone.TONE_WINDOW[1] - 1e-12:
        return None
    where = f"{BENCH} {corner} ain={text_of(ain)}:"
    reasons = [line.split(":", 1)[1].strip() for line in log_text.splitlines() if line.startswith(where)]
    run_log = folder / "run.log"
    if run_log.is_file():
        reasons += [match.strip() for match in NGSPICE_ERROR.findall(run_log.read_text())[:3]]
    record = "no wave file" if not wave.is_file() else (
        "an empty wave file" if end is None else f"a record that ends at {end * 1e3:.4f} ms")
    return "; ".join([f"{record}, before the window's end at {tone.TONE_WINDOW[1] * 1e3:.4f} ms"] + reasons)


def measure_level(folder, log_text, corner, ain):
    """The figures of one level, or the reason why its deck failed."""
    result = {"corner": corner, "ain_v": ain, "vpp_diff": 4 * ain}
    reason = failure(folder, log_text, corner, ain)
    if reason:
        return dict(result, status="failed", reason=reason)
    try:
        figures = tone.swing(folder)
    except (OSError, KeyError, ValueError) as error:
        raise SwingError(f"{corner} ain = {text_of(ain)} V: no figures from {folder}: {error}") from None
    for name in FIGURES:
        if not math.isfinite(figures[name]):
            raise SwingError(f"{corner} ain = {text_of(ain)} V: {name} is not finite")
    return dict(result, status="ok", reason="", **figures)


def run_levels(corner, amplitudes, jobs, runs):
    """One signoff sim of a few levels at once, then each level's result."""
    out = runs / corner / f"ain_{text_of(amplitudes[0])}"
    out.parent.mkdir(parents=True, exist_ok=True)
    log = out.parent / f"{out.name}.log"
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner,
               "--at", "ain=" + ",".join(text_of(ain) for ain in amplitudes), "-j", str(jobs), "--out", str(out)]
    with open(log, "w") as handle:
        subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT, check=False)
    log_text = log.read_text()
    results = []
    for ain in amplitudes:
        folder = out / "spec" / BENCH / f"{corner}_ain_{text_of(ain)}"
        if not folder.is_dir():
            raise SwingError(f"{corner} ain = {text_of(ain)} V: signoff made no run folder {folder} (log {log})")
        results.append(measure_level(folder, log_text, corner, ain))
    return results


def describe(result):
    head = f"{result['corner']} ain {result['ain_v']:.4f} V ({result['vpp_diff']:.2f} Vpp differential)"
    if result["status"] != "ok":
        return f"{head}: failed, {result['reason']}"
    return (f"{head}: outp {result['outp_held_min_v']:.4f} to {result['outp_held_max_v']:.4f} V, "
            f"outn {result['outn_held_min_v']:.4f} to {result['outn_held_max_v']:.4f} V held, "
            f"out {result['out_held_vpp']:.4f} Vpp held, "
            f"THD {result['thd_held_db']:.2f} dB held, {result['thd_whole_db']:.2f} dB whole record")


def show(line):
    print(line, flush=True)


def sweep_corner(corner, amplitudes, jobs, runs, report=show):
    """Levels of one corner, jobs at a time, up to the first group that holds a level at 1% or more."""
    results = []
    for first in range(0, len(amplitudes), jobs):
        group = run_levels(corner, amplitudes[first:first + jobs], jobs, runs)
        for result in group:
            report(describe(result))
        results += group
        if any(result["status"] == "ok" and result["thd_held_db"] >= LIMIT_DB for result in group):
            break
    return results


def one_percent(results, limit_db=LIMIT_DB):
    """The level where THD on the held samples reaches limit_db, linear in ain between the highest level
    below it and the first level at or above it; None if no measured level reached it."""
    measured = sorted((result for result in results if result["status"] == "ok"), key=lambda r: r["ain_v"])
    above = next((index for index, result in enumerate(measured) if result["thd_held_db"] >= limit_db), None)
    if above is None:
        return None
    if above == 0:
        raise SwingError(f"{measured[0]['corner']}: THD is {measured[0]['thd_held_db']:.2f} dB at the first "
                         f"measured level, ain = {text_of(measured[0]['ain_v'])} V, so no level brackets 1%")
    low, high = measured[above - 1], measured[above]
    share = (limit_db - low["thd_held_db"]) / (high["thd_held_db"] - low["thd_held_db"])
    ain = low["ain_v"] + share * (high["ain_v"] - low["ain_v"])
    out_vpp = low["out_held_vpp"] + share * (high["out_held_vpp"] - low["out_held_vpp"])
    return {"corner": low["corner"], "ain_v": ain, "vpp_diff": 4 * ain, "vrms_diff": math.sqrt(2) * ain,
            "out_vrms_diff": out_vpp / (2 * math.sqrt(2)), "below_ain_v": low["ain_v"], "above_ain_v": high["ain_v"]}


def commit():
    """The short commit of the worktree, marked when tracked files differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise SwingError("not a git worktree, so the run cannot name its commit")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + (" with uncommitted changes" if dirty else "")


def write_csv(path, header, rows, note, digits):
    with open(path, "w", newline="") as handle:
        handle.write(f"# {note}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(header)
        for row in rows:
            writer.writerow([f"{row[name]:.{digits[name]}f}" if name in digits and name in row else row.get(name, "")
                             for name in header])


LEVEL_DIGITS = {"ain_v": 4, "vpp_diff": 2, "in_vpp": 4, "out_held_vpp": 4, "outp_held_min_v": 4,
                "outp_held_max_v": 4, "outn_held_min_v": 4, "outn_held_max_v": 4, "thd_held_db": 2,
                "thd_whole_db": 2}
LIMIT_DIGITS = {"ain_v": 4, "vpp_diff": 3, "vrms_diff": 4, "out_vrms_diff": 4, "below_ain_v": 4, "above_ain_v": 4}


def markdown(corners, results, limits, source):
    text = [
        "# Output swing at 1% THD",
        "",
        f"Generated by `scripts/swing.py` from `make swing` at commit {source}. Edit the script or the run, not "
        "this file.",
        "",
        "The whole filter (integ2 extracted, every other cell as its schematic, ladder_ctrl cosimulated) runs "
        f"benches/swing.sp, a 1 kHz tone alone, through `signoff sim {CONFIG} {BENCH} --corner CORNER --at ain=...`. "
        "The input level starts at 1 Vpp differential (ain = 0.25 V a side) and rises by 0.25 Vpp until THD "
        "on the held samples reaches 1% (-40 dB) at the corner. THD counts harmonics 2 to 9 over the same "
        "window of 128 clock periods as the passband row.",
        "",
        "The output is a sample-and-hold waveform. A held sample is the output just before a rising clock "
        "edge, because integ3 transfers to the output in phase 1, which starts about 90 ns after that edge, "
        "so the value there has had the whole of phase 2 to settle after the termination sampling. Each "
        "sample is the mean of the last two time points before the edge, which cancels the trapezoidal "
        "rule's alternation from one time point to the next (about 15 mV differential at 3 Vpp). The "
        "whole-record THD also holds the transfer and termination glitches.",
        "",
    ]
    text += ["## 1% level", "",
             "Linear in ain between the two levels that bracket -40 dB on the held samples. The output level "
             "is the held fundamental, interpolated the same way.", "",
             "| Corner | ain (V a side) | Input (Vpp diff) | Input (Vrms diff) | Output (Vrms diff) | Bracket ain (V) |",
             "|---|---|---|---|---|---|"]
    for corner in corners:
        found = limits.get(corner)
        if found is None:
            text.append(f"| {corner} | not reached | | | | |")
        else:
            text.append(f"| {corner} | {found['ain_v']:.4f} | {found['vpp_diff']:.3f} | {found['vrms_diff']:.4f} | "
                        f"{found['out_vrms_diff']:.4f} | {found['below_ain_v']:.4f} to {found['above_ain_v']:.4f} |")
    text.append("")
    for corner in corners:
        text += [f"## {corner}", "",
                 "| ain (V) | Input (Vpp diff) | outp held (V) | outn held (V) | Output held (Vpp diff) | "
                 "THD held (dB) | THD whole (dB) |",
                 "|---|---|---|---|---|---|---|"]
        for result in (r for r in results if r["corner"] == corner):
            if result["status"] != "ok":
                reason = result["reason"].replace("|", "/")
                text.append(f"| {result['ain_v']:.4f} | {result['vpp_diff']:.2f} | failed: {reason} | | | | |")
                continue
            text.append(f"| {result['ain_v']:.4f} | {result['vpp_diff']:.2f} | "
                        f"{result['outp_held_min_v']:.4f} to {result['outp_held_max_v']:.4f} | "
                        f"{result['outn_held_min_v']:.4f} to {result['outn_held_max_v']:.4f} | "
                        f"{result['out_held_vpp']:.4f} | {result['thd_held_db']:.2f} | {result['thd_whole_db']:.2f} |")
        text.append("")
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default="tt ss_cold ff_hot")
    parser.add_argument("--start", type=float, default=0.25, help="first ain, V a side")
    parser.add_argument("--step", type=float, default=0.0625, help="ain step, V a side")
    parser.add_argument("--limit", type=float, default=1.0, help="highest ain to try, V a side")
    parser.add_argument("--levels", help="these ain values only, with commas, in place of the steps")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="levels simulated at once")
    parser.add_argument("--runs", type=pathlib.Path, default=ROOT / "build" / "swing")
    parser.add_argument("levels_csv", type=pathlib.Path)
    parser.add_argument("limits_csv", type=pathlib.Path)
    parser.add_argument("table", type=pathlib.Path)
    args = parser.parse_args(argv)

    try:
        corners = args.corners.split()
        if not corners or args.jobs < 1:
            raise SwingError("give at least one corner and one job")
        if args.levels:
            amplitudes = sorted(round(float(word), 6) for word in args.levels.split(","))
        else:
            amplitudes = levels(args.start, args.step, args.limit)
        source = commit()
        results, limits = [], {}
        for corner in corners:
            found = sweep_corner(corner, amplitudes, args.jobs, args.runs)
            results += found
            limits[corner] = one_percent(found)
            if limits[corner]:
                level = limits[corner]
                show(f"{corner} 1% THD at ain {level['ain_v']:.4f} V, {level['vpp_diff']:.3f} Vpp and "
                      f"{level['vrms_diff']:.4f} Vrms differential in, {level['out_vrms_diff']:.4f} Vrms "
                      f"differential out")
            else:
                show(f"{corner}: THD stayed under 1% up to ain = {text_of(amplitudes[-1])} V")
    except SwingError as error:
        sys.exit(f"swing: {error}")

    note = (f"make swing at commit {source}: benches/swing.sp at each input level, whole filter with integ2 "
            f"extracted; written by scripts/swing.py")
    write_csv(args.levels_csv, LEVEL_COLUMNS, results, note, LEVEL_DIGITS)
    write_csv(args.limits_csv, LIMIT_COLUMNS, [limits[c] for c in corners if limits[c]],
              note.replace("at each input level", "at 1% THD on the held samples, interpolated"), LIMIT_DIGITS)
    args.table.write_text(markdown(corners, results, limits, source) + "\n")
    print(f"swing: wrote {args.levels_csv}, {args.limits_csv} and {args.table}")
    return 0 if all(limits[c] for c in corners) else 1


if __name__ == "__main__":
    sys.exit(main())
