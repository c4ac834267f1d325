"""Plot of the whole-circuit run: calibration, then the steps."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from alcub import measure


def main(source, target):
    try:
        trace = measure.read_table(source)
        code = measure.codes(trace)
        cal = measure.logic(trace, "cal")
    except measure.MeasureError as error:
        raise SystemExit(f"plot_top: {error}")
    time_ms = trace["time"] * 1e3

    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(7, 6),
                                                  gridspec_kw={"height_ratios": [1, 1.4, 1.4]})
    middle.sharex(top)
    top.step(time_ms, code, where="post", color="black")
    top.plot(time_ms, 63 * cal, color="tab:orange", lw=0.8, label="CAL")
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

    figure.suptitle("ALCUB self-trim and 0.3 V steps into 100 pF (tt, extracted core)", fontsize=10)
    figure.tight_layout()
    figure.savefig(target, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 -m alcub.plot_top TOP.DAT PNG")
    main(*sys.argv[1:])
