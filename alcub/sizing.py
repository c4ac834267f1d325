"""RNMC-FF sizing after Giustolisi and Palumbo, "A gm/ID-Based Design Strategy for IoT and
Ultra-Low-Power OTAs with Fast-Settling and Large Capacitive Loads", Sections 3.2-3.5."""

import argparse
import math

from alcub.gmid import Tables

BOLTZMANN = 1.380649e-23
UNIT_CURRENT = 50e-9

# design point
BETA = 1.0
EPSILON = 0.01
STEP = 0.3
GAMMA = 25.0
CC2 = 0.3e-12
MIRROR_RATIO = 4
SETTLE_TIME = 6e-6
LOAD = 100e-12
NOISE_DENSITY = 200e-9
TEMPERATURE = 300.0
KE = 8 / 3
KI = 9 / 4

# geometry choices
PAIR_W, PAIR_L = 7.0, 6.0
LOAD_W, LOAD_L = 8.0, 1.0
FEEDFORWARD_W, FEEDFORWARD_L = 4.0, 0.5
STAGE3_L = 1.0
MIRROR_L = 2.0
CMIM_DENSITY = 1.5e-15


def stage_figures():
    # eq. 22 with the step in place of VDD
    saturation = 2 / (BETA * GAMMA)
    slew_term = STEP / saturation - (1 + math.log(STEP / saturation))
    gbw = (abs(math.log(EPSILON)) + slew_term) / SETTLE_TIME

    # eq. 29
    load_ratio = LOAD / CC2
    x = math.sqrt(KE * (1 + 1 / MIRROR_RATIO) * load_ratio / (2 / BETA + KE * KI))
    cc1 = x * CC2

    # eqs. 30 and 24
    gm1 = max(cc1 * gbw / BETA, 32 / 3 * BOLTZMANN * TEMPERATURE / NOISE_DENSITY**2)

    # eqs. 16 and 17
    y = (x + KE * KI * load_ratio) / (x + load_ratio)
    z = KE**2 * KI * load_ratio * (x + load_ratio) / (x**2 * (x + KE * KI * load_ratio))
    return {"gbw": gbw, "cc1": cc1, "gm1": gm1, "gm2": y * BETA * gm1, "gm3": z * BETA * gm1}


def units(current):
    return max(1, round(current / UNIT_CURRENT))


def devices(tables, figures, corner="tt"):
    rows = []

    # input pair: fixed area near W/L = 1, so its gm/ID follows from its density
    current1 = figures["gm1"] / GAMMA
    for _ in range(20):
        ratio, vgs = tables.gmid_at_density(corner, "nmos", PAIR_L, current1 / PAIR_W)
        current1 = figures["gm1"] / ratio
    tail_units = 2 * math.ceil(current1 / UNIT_CURRENT)
    current1 = tail_units * UNIT_CURRENT / 2
    ratio, vgs = tables.gmid_at_density(corner, "nmos", PAIR_L, current1 / PAIR_W)
    rows.append(("M1 M2 pair", "nmos", PAIR_W, PAIR_L, current1, ratio * current1, vgs))
    rows.append(("M5 tail", "nmos", tail_units, 2.0, 2 * current1, None, None))

    ratio, vgs = tables.gmid_at_density(corner, "pmos", LOAD_L, current1 / LOAD_W)
    rows.append(("M3 M4 load", "pmos", LOAD_W, LOAD_L, current1, ratio * current1, vgs))

    # Stage 2 and feed-forward repeat the load finger at its Vsg. A single sg13_lv_pmos
    # finger much wider than 10 um loses most of its current in the model, so never widen.
    fingers6 = round(figures["gm2"] / GAMMA / current1)
    current2 = fingers6 * current1
    rows.append((f"M6 stage 2 x{fingers6}", "pmos", LOAD_W, LOAD_L, current2, ratio * current2, vgs))
    rows.append(("M7 stage 2 sink", "nmos", units(current2), 2.0, current2, None, None))

    # M11 uses short fingers to halve its gate-drain tunnelling from OUT
    finger11 = FEEDFORWARD_W * tables.density_at_vgs(corner, "pmos", FEEDFORWARD_L, vgs)
    fingers11 = int(figures["gm3"] / GAMMA / finger11)
    current3 = fingers11 * finger11
    ratio11, _ = tables.gmid_at_density(corner, "pmos", FEEDFORWARD_L, finger11 / FEEDFORWARD_W)
    rows.append((f"M11 feed-forward x{fingers11}", "pmos", FEEDFORWARD_W, FEEDFORWARD_L, current3,
                 ratio11 * current3, vgs))

    current8 = current3 / MIRROR_RATIO
    vgs8, density8, _ = tables.at_gmid(corner, "pmos", STAGE3_L, GAMMA)
    width8 = current8 / density8
    rows.append(("M8 stage 3", "pmos", width8, STAGE3_L, current8, GAMMA * current8, vgs8))

    vgs9, density9, _ = tables.at_gmid(corner, "nmos", MIRROR_L, GAMMA)
    width9 = current8 / density9
    rows.append(("M9 mirror in", "nmos", width9, MIRROR_L, current8, GAMMA * current8, vgs9))
    rows.append(("M10 mirror out", "nmos", MIRROR_RATIO * width9, MIRROR_L, current3,
                 GAMMA * current3, vgs9))

    # enhancer sense copies M8 against one unit, so it trips when M8 falls to about 22%
    rows.append(("M12 enhancer sense", "pmos", width8, STAGE3_L, UNIT_CURRENT, None, None))
    rows.append(("M13 enhancer sink", "nmos", 1, 2.0, UNIT_CURRENT, None, None))
    return rows


def main():
    parser = argparse.ArgumentParser(description="RNMC-FF stage sizing")
    parser.add_argument("tables", help="folder holding gmid.npz")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    tables = Tables(args.tables)
    figures = stage_figures()

    print(f"GBW  {figures['gbw'] / (2 * math.pi) / 1e3:7.1f} kHz")
    print(f"CC1  {figures['cc1'] * 1e12:7.2f} pF  ({figures['cc1'] / CMIM_DENSITY:.0f} um2)")
    print(f"CC2  {CC2 * 1e12:7.2f} pF  ({CC2 / CMIM_DENSITY:.0f} um2)")
    for stage in ("gm1", "gm2", "gm3"):
        print(f"G{stage[1:]}  {figures[stage] * 1e6:7.2f} uS  I = {figures[stage] / GAMMA * 1e9:6.0f} nA"
              " at gm/ID = 25")
    print()
    print(f"{'device':20s} {'type':5s} {'W um':>7s} {'L um':>5s} {'I nA':>7s} {'gm uS':>7s} {'Vgs V':>6s}")
    total = 0.0
    for name, kind, width, length, current, gm, vgs in devices(tables, figures, args.corner):
        gm_text = f"{gm * 1e6:7.2f}" if gm else "      -"
        vgs_text = f"{vgs:6.3f}" if vgs is not None else "     -"
        size = f"{width:7.2f}" if "tail" not in name and "sink" not in name else f"{width:4.0f} un"
        print(f"{name:20s} {kind:5s} {size:>7s} {length:5.1f} {current * 1e9:7.0f} {gm_text} {vgs_text}")
        if name.split()[0] in ("M5", "M7", "M11", "M8", "M13"):
            total += current
    print(f"\nquiescent current {total * 1e6:.2f} uA ({args.corner})")


if __name__ == "__main__":
    main()
