"""Plot of the whole-circuit run: calibration, then the steps."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def read(path):
    with open(path) as handle:
        names = [name.removeprefix("v(").removesuffix(")") for name in handle.readline().split()]
        data = np.loadtxt(handle)
    if data.ndim != 2 or data.shape[1] != len(names):
        raise SystemExit(f"{path}: {len(names)} names but rows of another width")
    return {name: data[:, index] for index, name in enumerate(names)}


def main(source, target):
    trace = read(source)
    time_ms = trace["time"] * 1e3
    high = trace["vdd"] / 2
    code = sum((trace[f"t{bit}"] > high).astype(int) << bit for bit in range(6))

    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(7, 6),
                                                  gridspec_kw={"height_ratios": [1, 1.4, 1.4]})
    middle.sharex(top)
    top.step(time_ms, code, where="post", color="black")
    top.plot(time_ms, 63 * (trace["cal"] > high), color="tab:orange", lw=0.8, label="CAL")
    top.set_ylabel("trim code")
    top.legend(loc="upper right", fontsize=8)

    middle.plot(time_ms, trace["vout"], lw=0.8, label="VOUT")
    middle.plot(time_ms, trace["vcm"], lw=0.8, ls="--", label="VCM")
    middle.set_ylabel("V")
    middle.set_ylim(-0.05, 1.3)
    middle.legend(loc="upper right", fontsize=8)

    steps = time_ms > time_ms[-1] - 0.48
    bottom.plot(time_ms[steps], trace["vin"][steps], lw=0.8, label="VIN")
    bottom.plot(time_ms[steps], trace["vout"][steps], lw=0.8, label="VOUT")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (ms)")
    bottom.legend(loc="upper right", fontsize=8)

    figure.suptitle("ALCUB self-trim and 0.3 V steps into 100 pF (schematic, tt)", fontsize=10)
    figure.tight_layout()
    figure.savefig(target, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 -m alcub.plot_top TOP.DAT PNG")
    main(*sys.argv[1:])
