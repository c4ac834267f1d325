"""Yield bench: the model's self-trim over 1000 samples, with the mismatch spread of the transistors."""

import csv
import math
import os
import re
import sys
import time

import numpy as np

from alcub import model
from alcub.model_bench import (VCM_V, Bench, BenchError, amplifier, figures, group, loads, offset_model,
                               operating_points, parameters_of, spice_number, subcircuit)

SAMPLES = 1000
MISMATCH_SEEDS = 16
SAMPLE_SEED = 1
LIMIT_V = 0.8e-3
TIGHT_V = 0.4e-3
DAC_CELL = "alcub_trimdac"
BIT_NET = re.compile(r"bit(\d)$")


def mismatch_header(text, seed, exists=os.path.isfile):
    """The corner's header with every library section that has a _mismatch twin switched to it."""
    lines = []
    seeded = False
    switched = 0
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0].lower() == ".lib":
            path, section = fields[1], fields[2]
            if not exists(path):
                raise BenchError(f"missing model library {path}")
            with open(path) as handle:
                sections = {match.lower() for match in re.findall(r"^\s*\.lib\s+(\S+)", handle.read(), re.I | re.M)}
            if f"{section}_mismatch".lower() in sections:
                line = f".lib {path} {section}_mismatch"
                switched += 1
        elif fields and fields[0].lower() == ".option" and re.search(r"\bseed=\d+", line):
            line = re.sub(r"\bseed=\d+", f"seed={seed}", line)
            seeded = True
        lines.append(line)
    if not switched:
        raise BenchError("no library of the header has a mismatch section")
    if not seeded:
        lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


def dac_splitters(text):
    """(name, kind, units) of the DAC's bit splitters (bit 0 first) and of its half cell."""
    bits = {}
    half = None
    for line in subcircuit(text, DAC_CELL):
        fields = line.split()
        if fields[0][0].lower() != "x" or len(fields) < 6 or not fields[5].startswith("sg13_lv_"):
            continue
        if fields[2] != "VBT" or fields[3] != "tail":
            continue
        cell = (fields[0].lower(), fields[5], int(spice_number(parameters_of(fields[6:]).get("m", "1"))))
        match = BIT_NET.match(fields[1])
        if match:
            bits[int(match.group(1))] = cell
        elif fields[1] == "half":
            half = cell
    if sorted(bits) != list(range(model.BITS)) or half is None:
        raise BenchError(f"{DAC_CELL}: splitters found for bits {sorted(bits)}, half cell {'found' if half else 'missing'}")
    return [bits[bit] for bit in range(model.BITS)], half


def mismatch_sample(bench, seed, splitters, half, pair):
    """Untrimmed offset at code 100000 with CAL high, and each trim current over Gm1, for one seed."""
    header = os.path.join(bench.folder, f"header_seed_{seed}.spice")
    with open(bench.header) as handle:
        text = mismatch_header(handle.read(), seed)
    with open(header, "w") as handle:
        handle.write(text)

    currents = [f"@n.xdut.xdac.{name}.n{kind}[ids]" for name, kind, _ in splitters + [half]]
    gains = [f"@n.xdut.xota.{device['name']}.n{device['kind']}[gm]" for device in pair]
    control = [".control", f"alter vlow dc = {bench.vdd}", "op", "let offset = v(vout) - 0.75", "print offset",
               "print " + " ".join(currents), "print " + " ".join(gains), ".endc", ".end"]
    log = bench.run(bench.deck("mismatch.sp", f"model_mismatch_{seed}", control, header=header))
    values = figures(log, ["offset"] + currents + gains)
    gm1 = sum(abs(values[name]) for name in gains) / 2
    return values["offset"], np.array([abs(values[name]) / gm1 for name in currents])


def unit_spread(shares, units):
    """Relative strength spread of one splitter unit, from the spread of the cells' shares of the tail.

    A cell of u units has a strength spread sigma_u / sqrt(u). Its share s_k = S_k / sum(S)
    then spreads by var(ds_k / s_k) = (1 - s_k)^2 sigma_k^2 + sum over j != k of s_j^2 sigma_j^2,
    and sigma_u^2 is fitted to every cell's share variance by least squares.
    """
    shares = np.asarray(shares, dtype=float)
    units = np.asarray(units, dtype=float)
    mean = np.mean(shares, axis=0)
    variance = np.var(shares / mean, axis=0, ddof=1)
    own = (1 - mean) ** 2 / units
    others = np.sum(mean ** 2 / units) - mean ** 2 / units
    coefficient = own + others
    return math.sqrt(max(0.0, float(np.dot(coefficient, variance) / np.dot(coefficient, coefficient))))


def spread(bench):
    """Sigma of the untrimmed offset, and the spreads of the trim weights.

    Every trim current over Gm1 splits into a scale common to the whole DAC (its tail and
    Gm1) and each cell's share of the tail.
    """
    with open(os.path.join(bench.root, "cells", f"{DAC_CELL}.spice")) as handle:
        splitters, half = dac_splitters(handle.read())
    units = np.array([cell[2] for cell in splitters + [half]], dtype=float)
    pair = group(bench, "INP", ("TB", "tail")) + group(bench, "INN", ("TA", "tail"))
    offsets = []
    ratios = []
    for seed in range(1, MISMATCH_SEEDS + 1):
        offset, ratio = mismatch_sample(bench, seed, splitters, half, pair)
        offsets.append(offset)
        ratios.append(ratio)
    ratios = np.array(ratios)
    scale = ratios.sum(axis=1)
    shares = ratios / scale[:, None]
    unit = unit_spread(shares, units)
    return {
        "offset": float(np.std(offsets, ddof=1)),
        "scale": float(np.std(scale, ddof=1) / np.mean(scale)),
        "share": np.mean(shares, axis=0),
        "strength": unit / np.sqrt(units),
        "unit": unit,
    }


def draw_weights(weights, half, spreads, generator):
    """Weights of one sample: a common scale, and each cell's strength drawn before the tail splits."""
    strength = 1 + spreads["strength"] * generator.standard_normal(model.BITS + 1)
    split = strength / np.dot(spreads["share"], strength)
    scale = 1 + spreads["scale"] * generator.standard_normal()
    return scale * np.asarray(weights) * split[:-1], scale * half * split[-1]


def samples(nominal, spreads, count=SAMPLES, seed=SAMPLE_SEED):
    """Residual offsets of count model samples, and the initial offsets and walks that gave them."""
    generator = np.random.default_rng(seed)
    residuals = []
    walks = []
    initials = generator.normal(nominal["initial"], spreads["offset"], count)
    for initial in initials:
        weights, half = draw_weights(nominal["weights"], nominal["half"], spreads, generator)
        errors = nominal["error"] + nominal["noise"] * generator.standard_normal(model.BITS)
        code, walk = model.search(initial, weights, errors)
        residuals.append(model.buffer_offset(walk[-1][1], half, nominal["gain"]))
        walks.append(walk[:-1] + [(code, residuals[-1])])
    return np.array(residuals), initials, walks


def write_files(folder, residuals, initials, walks):
    with open(os.path.join(folder, "residuals.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["residual_mv"])
        writer.writerows([[f"{value * 1e3:.6f}"] for value in residuals])

    # the typical sample: its initial offset is the median in size
    magnitude = np.abs(initials)
    typical = int(np.argmin(np.abs(magnitude - np.median(magnitude))))
    with open(os.path.join(folder, "code_walk.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["step", "code", "offset_mv"])
        for step, (code, offset) in enumerate(walks[typical]):
            writer.writerow([step, code, f"{offset * 1e3:.6f}"])


def main():
    started = time.monotonic()
    try:
        bench = Bench()
        points = operating_points(bench)
        load = loads(bench, points[VCM_V])
        buffer = amplifier(bench, points[VCM_V], points, load)
        nominal = offset_model(bench, points[VCM_V], buffer)
        spreads = spread(bench)
        residuals, initials, walks = samples(nominal, spreads)
        within = model.share_within(residuals, LIMIT_V)
        tight = model.share_within(residuals, TIGHT_V)
        write_files(bench.folder, residuals, initials, walks)
    except (BenchError, model.ModelError, OSError) as error:
        print(f"yield bench: {error}", file=sys.stderr)
        return 1

    print("note: the decision noise is an estimate from .noise, because ngspice has no periodic noise analysis")
    result = {
        "within_pct": within,
        "within_04_pct": tight,
        "worst_mv": float(np.max(np.abs(residuals))) * 1e3,
        "offset_sigma_mv": spreads["offset"] * 1e3,
        "scale_spread_pct": spreads["scale"] * 100,
        "unit_spread_pct": spreads["unit"] * 100,
        "samples": len(residuals),
        "mismatch_seeds": MISMATCH_SEEDS,
        "simulation_s": bench.seconds,
        "wall_s": time.monotonic() - started,
    }
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
