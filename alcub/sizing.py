"""RNMC-FF sizing after Giustolisi and Palumbo, "A gm/ID-Based Design Strategy for IoT and
Ultra-Low-Power OTAs with Fast-Settling and Large Capacitive Loads", Sections 3.2-3.5."""

import argparse
import math

from alcub.gmid import Tables

BOLTZMANN = 1.380649e-23
UNIT_CURRENT = 50e-9
CMIM_DENSITY = 1.5e-15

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

# geometry
# The pair runs at W/L = 0.4 so that its Vgs, not the load's Vsg, sets the drain
# headroom at VIN = 0.9 V on 1.08 V. The tail is 8 units, above eq. 30, because the
# flicker of pair and load would otherwise put the 10 kHz noise above 200 nV/rtHz.
PAIR_W, PAIR_L = 4.0, 10.0
TAIL_UNITS = 8
LOAD_W, LOAD_L, LOAD_FINGERS = 8.0, 2.0, 2
FEEDFORWARD_W, FEEDFORWARD_L = 4.0, 0.5
STAGE3_L = 1.0
MIRROR_L = 2.0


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
    return {"gbw": gbw, "cc1": cc1, "gm1": gm1, "gm2_ratio": y, "gm3_ratio": z}


def devices(tables, figures, corner="tt"):
    rows = []

    # stage 1
    tail_units = max(TAIL_UNITS, 2 * math.ceil(figures["gm1"] / GAMMA / UNIT_CURRENT / 2))
    current1 = tail_units * UNIT_CURRENT / 2
    ratio, vgs = tables.gmid_at_density(corner, "nmos", PAIR_L, current1 / PAIR_W)
    gm1 = ratio * current1
    rows.append(("M1 M2 pair", "nmos", f"{PAIR_W:.1f}", PAIR_L, current1, gm1, vgs))
    rows.append(("M5 tail", "nmos", f"{tail_units} units", 2.0, 2 * current1, None, None))

    finger = current1 / LOAD_FINGERS
    ratio, vgs = tables.gmid_at_density(corner, "pmos", LOAD_L, finger / LOAD_W)
    rows.append(("M3 M4 load", "pmos", f"{LOAD_FINGERS}x{LOAD_W:.0f}", LOAD_L, current1,
                 ratio * current1, vgs))

    # Gm2 and Gm3 follow the Gm1 that the pair gives, by eqs. 16 and 17. Stage 2 repeats
    # the load finger, because a single sg13_lv_pmos finger much wider than 10 um loses
    # most of its current in the model.
    gm2 = figures["gm2_ratio"] * BETA * gm1
    fingers6 = round(gm2 / GAMMA / finger)
    current2 = fingers6 * finger
    rows.append(("M6 stage 2", "pmos", f"{fingers6}x{LOAD_W:.0f}", LOAD_L, current2,
                 ratio * current2, vgs))
    rows.append(("M7 stage 2 sink", "nmos", f"{round(current2 / UNIT_CURRENT)} units", 2.0,
                 current2, None, None))

    # M11 uses short fingers to halve its gate-drain tunnelling from OUT
    gm3 = figures["gm3_ratio"] * BETA * gm1
    finger11 = FEEDFORWARD_W * tables.density_at_vgs(corner, "pmos", FEEDFORWARD_L, vgs)
    fingers11 = round(gm3 / GAMMA / finger11)
    current3 = fingers11 * finger11
    ratio11, _ = tables.gmid_at_density(corner, "pmos", FEEDFORWARD_L, finger11 / FEEDFORWARD_W)
    rows.append(("M11 feed-forward", "pmos", f"{fingers11}x{FEEDFORWARD_W:.0f}", FEEDFORWARD_L,
                 current3, ratio11 * current3, vgs))

    # stage 3
    current8 = current3 / MIRROR_RATIO
    vgs8, density8, _ = tables.at_gmid(corner, "pmos", STAGE3_L, GAMMA)
    width8 = current8 / density8
    rows.append(("M8 stage 3", "pmos", f"{width8:.2f}", STAGE3_L, current8, GAMMA * current8, vgs8))
    vgs9, density9, _ = tables.at_gmid(corner, "nmos", MIRROR_L, GAMMA)
    width9 = current8 / density9
    rows.append(("M9 mirror in", "nmos", f"{width9:.2f}", MIRROR_L, current8, GAMMA * current8, vgs9))
    rows.append(("M10 mirror out", "nmos", f"{MIRROR_RATIO}x{width9:.2f}", MIRROR_L, current3,
                 GAMMA * current3, vgs9))

    # enhancer sense copies M8 against one unit, so it trips when M8 falls to about 22%
    rows.append(("M12 enhancer sense", "pmos", f"{width8:.2f}", STAGE3_L, UNIT_CURRENT, None, None))
    rows.append(("M13 enhancer sink", "nmos", "1 unit", 2.0, UNIT_CURRENT, None, None))

    quiescent = 2 * current1 + current2 + current3 + current8 + UNIT_CURRENT
    return rows, {"gm1": gm1, "gm2": gm2, "gm3": gm3, "current": quiescent}


def main():
    parser = argparse.ArgumentParser(description="RNMC-FF stage sizing")
    parser.add_argument("tables", help="folder holding gmid.npz")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    tables = Tables(args.tables)
    figures = stage_figures()
    rows, realised = devices(tables, figures, args.corner)

    print("reference procedure, gm/ID = 25 /V")
    print(f"  GBW  {figures['gbw'] / (2 * math.pi) / 1e3:7.1f} kHz")
    print(f"  CC1  {figures['cc1'] * 1e12:7.2f} pF  ({figures['cc1'] / CMIM_DENSITY:.0f} um2)")
    print(f"  CC2  {CC2 * 1e12:7.2f} pF  ({CC2 / CMIM_DENSITY:.0f} um2)")
    print(f"  Gm1  {figures['gm1'] * 1e6:7.2f} uS  I1 = {figures['gm1'] / GAMMA * 1e9:.0f} nA")
    print(f"  Gm2  {figures['gm2_ratio'] * figures['gm1'] * 1e6:7.2f} uS"
          f"  I2 = {figures['gm2_ratio'] * figures['gm1'] / GAMMA * 1e9:.0f} nA")
    print(f"  Gm3  {figures['gm3_ratio'] * figures['gm1'] * 1e6:7.2f} uS"
          f"  I3 = {figures['gm3_ratio'] * figures['gm1'] / GAMMA * 1e9:.0f} nA")
    print()
    print(f"devices at {args.corner}")
    print(f"  {'device':20s} {'type':5s} {'W um':>10s} {'L um':>5s} {'I nA':>7s} {'gm uS':>7s} {'Vgs V':>6s}")
    for name, kind, width, length, current, gm, vgs in rows:
        gm_text = f"{gm * 1e6:7.2f}" if gm else "      -"
        vgs_text = f"{vgs:6.3f}" if vgs is not None else "     -"
        print(f"  {name:20s} {kind:5s} {width:>10s} {length:5.1f} {current * 1e9:7.0f} {gm_text} {vgs_text}")
    print()
    print(f"Gm1 {realised['gm1'] * 1e6:.2f} uS, Gm2 {realised['gm2'] * 1e6:.2f} uS,"
          f" Gm3 {realised['gm3'] * 1e6:.2f} uS")
    print(f"GBW with CC1 = {figures['cc1'] * 1e12:.2f} pF:"
          f" {realised['gm1'] / figures['cc1'] / (2 * math.pi) / 1e3:.0f} kHz")
    print(f"quiescent current {realised['current'] * 1e6:.2f} uA")


if __name__ == "__main__":
    main()
