#!/usr/bin/env python3
"""Production trim of a simulated lot on the real-number model: the share of parts within 5 mV."""
import argparse
import csv
import math
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from invox import trim  # noqa: E402

SOURCES = [ROOT / "model" / name for name in ("integrator.sv", "ladder3_model.sv", "ladder3_lot.sv")]
LIMIT_MV = 5.0
TEMPS = {"tt_cold": -40, "tt": 27, "tt_hot": 85}
SUPPLIES = (1.62, 1.98)


class LotError(Exception):
    pass


def untrimmed_rms_mv(mismatch_md):
    """RMS output offset before trim (mV) from the mean and sigma of |offset| in doc/mismatch.md."""
    text = pathlib.Path(mismatch_md).read_text()
    rows = re.findall(r"^\| offset_untrimmed \| mV \| ([^|]+)\| ([^|]+)\| ([^|]+)\| ([^|]+)\|", text, re.M)
    if len(rows) != 1:
        raise LotError(f"{mismatch_md}: no single offset_untrimmed row")
    try:
        mean, sigma = float(rows[0][2]), float(rows[0][3])
    except ValueError:
        raise LotError(f"{mismatch_md}: offset_untrimmed row is garbled") from None
    if not (mean > 0 and sigma >= 0):
        raise LotError(f"{mismatch_md}: offset_untrimmed mean {mean} and sigma {sigma}")
    # for a zero-mean offset the RMS of its magnitude is its sigma
    return math.sqrt(mean ** 2 + sigma ** 2)


def trim_steps_mv(transfer_csv):
    """Output offset per code (mV) at each temperature, the slope of a straight-line fit."""
    with open(transfer_csv, newline="") as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    if len(rows) != 32:
        raise LotError(f"{transfer_csv}: {len(rows)} codes, 32 expected")
    steps = {}
    for corner, temp in TEMPS.items():
        try:
            codes = np.array([int(row["code"]) for row in rows])
            levels = np.array([float(row[corner]) for row in rows])
        except (KeyError, TypeError, ValueError):
            raise LotError(f"{transfer_csv}: column {corner} missing or garbled") from None
        if sorted(codes) != list(range(32)) or not np.all(np.isfinite(levels)):
            raise LotError(f"{transfer_csv}: codes or levels of {corner} are not valid")
        steps[temp] = float(np.polyfit(codes, levels, 1)[0])
    return steps


def parameters_with_step(params_text, step_mv):
    lines = params_text.splitlines()
    found = [k for k, line in enumerate(lines) if line.split()[:1] == ["trim_step"]]
    if len(found) != 1:
        raise LotError("parameter file has no single trim_step")
    lines[found[0]] = f"trim_step {step_mv * 1e-3:.9g}"
    return "\n".join(lines) + "\n"


class Model:
    """The compiled lot testbench in a folder of its own."""

    def __init__(self, folder, params_text):
        self.folder = pathlib.Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.params_text = params_text
        self.binary = self.folder / "ladder3_lot.vvp"
        self.binary.unlink(missing_ok=True)
        done = subprocess.run(["iverilog", "-g2012", "-o", str(self.binary)] + [str(s) for s in SOURCES],
                              capture_output=True, text=True)
        if done.returncode != 0:
            raise LotError(f"iverilog failed: {done.stderr.strip()}")

    def offsets_mv(self, name, step_mv, offsets_v, codes):
        """Output offset (mV) of each part, from the OTAs' input offsets (V) and its code."""
        params = self.folder / f"{name}.params"
        params.write_text(parameters_with_step(self.params_text, step_mv))
        lot = self.folder / f"{name}.lot"
        lot.write_text("".join(f"p{k} {o[0]:.9g} {o[1]:.9g} {o[2]:.9g} {int(c)}\n"
                               for k, (o, c) in enumerate(zip(offsets_v, codes))))
        out = self.folder / f"{name}.out"
        out.unlink(missing_ok=True)
        done = subprocess.run(["vvp", "-n", str(self.binary), f"+ladder_params={params}", f"+lot={lot}",
                               f"+offsets={out}"], capture_output=True, text=True)
        if done.returncode != 0 or "FATAL" in done.stdout or not out.exists():
            raise LotError(f"model run {name} failed: {(done.stdout + done.stderr).strip()[-400:]}")
        values = {}
        for line in out.read_text().splitlines():
            part, value = line.split()
            values[int(part[1:])] = float(value) * 1e3
        if sorted(values) != list(range(len(codes))) or not all(map(math.isfinite, values.values())):
            raise LotError(f"model run {name} wrote {len(values)} of {len(codes)} parts")
        return np.array([values[k] for k in range(len(codes))])


def run_lot(model, steps, sigma_out_mv, parts, seed, supply_mv):
    # input offset sigma of one OTA, from the output sigma and each OTA's DC gain to the output
    unit = np.eye(3) * 1e-3
    gains = model.offsets_mv("gains", steps[27], unit, [trim.MID_CODE] * 3)
    zero = model.offsets_mv("zero", steps[27], np.zeros((1, 3)), [trim.MID_CODE])[0]
    gains = gains - zero
    sigma_v = sigma_out_mv * 1e-3 / math.sqrt(float(np.sum(gains ** 2)))

    offsets = np.random.default_rng(seed).normal(0.0, sigma_v, size=(parts, 3))
    middle = [trim.MID_CODE] * parts
    at_mid = model.offsets_mv("choose_16", steps[27], offsets, middle)
    at_end = model.offsets_mv("choose_31", steps[27], offsets, [trim.LAST_CODE] * parts)

    codes, refused, saturated = [], 0, 0
    for mid, end in zip(at_mid, at_end):
        try:
            chosen = trim.choose(mid, end, trim.MID_CODE, trim.LAST_CODE)
        except ValueError:
            refused += 1
            codes.append(trim.MID_CODE)
            continue
        saturated += chosen.saturated
        codes.append(chosen.code)

    rows = []
    for temp in sorted(steps):
        held = np.abs(model.offsets_mv(f"hold_{temp}", steps[temp], offsets, codes)) + supply_mv
        for vdd in SUPPLIES:
            rows.append({"temp_c": temp, "vdd_v": vdd, "parts": parts,
                         "within_5mv": int(np.sum(held <= LIMIT_MV)),
                         "share_pct": round(100.0 * float(np.mean(held <= LIMIT_MV)), 2),
                         "worst_mv": round(float(held.max()), 3)})
    summary = {"sigma_ota_mv": sigma_v * 1e3, "untrimmed_worst_mv": float(np.abs(at_mid).max()),
               "refused": refused, "saturated": saturated}
    return rows, summary


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True, help="model_parameters.txt of a model run at tt")
    parser.add_argument("--transfer", default=str(ROOT / "doc" / "data" / "trim_transfer.csv"))
    parser.add_argument("--mismatch", default=str(ROOT / "doc" / "mismatch.md"))
    parser.add_argument("--parts", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--supply-mv", type=float, default=0.25,
                        help="offset move from 1.8 V to either supply end, added to every part's magnitude")
    parser.add_argument("--folder", default="build/lot")
    parser.add_argument("--out", default=str(ROOT / "doc" / "data" / "lot.csv"))
    args = parser.parse_args(argv)
    if args.parts < 1 or not args.supply_mv >= 0:
        parser.error("need at least one part and a supply move of zero or more")
    try:
        model = Model(args.folder, pathlib.Path(args.params).read_text())
        rows, summary = run_lot(model, trim_steps_mv(args.transfer), untrimmed_rms_mv(args.mismatch),
                                args.parts, args.seed, args.supply_mv)
    except (LotError, OSError) as error:
        sys.exit(f"lot: {error}")
    with open(args.out, "w", newline="") as handle:
        handle.write(f"# {args.parts} model parts, seed {args.seed}, OTA offset sigma "
                     f"{summary['sigma_ota_mv']:.3f} mV, supply move {args.supply_mv} mV; written by make lot\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]), lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)
    print(f"lot: OTA offset sigma {summary['sigma_ota_mv']:.3f} mV, worst untrimmed {summary['untrimmed_worst_mv']:.2f} mV, "
          f"{summary['saturated']} at an end of the range, {summary['refused']} refused")
    for row in rows:
        print(f"lot: {row['temp_c']:+d} C {row['vdd_v']} V: {row['within_5mv']} of {row['parts']} within "
              f"{LIMIT_MV} mV ({row['share_pct']}%), worst {row['worst_mv']} mV")
    return 1 if summary["refused"] else 0


if __name__ == "__main__":
    sys.exit(main())
