# ALCUB

ALCUB is a micropower unity-gain buffer IP on IHP SG13G2 (sg13_lv MOS, cap_cmim) for
loop-powered sensor transmitters. It drives 100 pF, settles 0.3 V steps between 0.6 and 0.9 V
to 1% well inside 40 us on about 7 uA, runs from 1.08 to 1.32 V over -40 to 85 C, and trims its
own offset after reset. The amplifier is a three-stage OTA with reverse nested Miller
compensation and a feed-forward stage (RNMC-FF), sized by gm/ID on ngspice tables of this kit
from the settling time with slew included. A SystemVerilog successive-approximation search
sets a 6-bit current-steering trim DAC on the first-stage load. In simulation the search runs
in ngspice through d_cosim with Verilator, with every analog block as transistors.

The amplifier core (alcub_ota with CC1, CC2 and a common-centroid input pair) is drawn from the
kit's PCells by layout/alcub_ota.py, and every bench simulates its Magic extraction. The other
blocks are hand-written schematics, simulated with junction areas and estimated wire loads.

## Block diagram

```
                 IREF 0.5 uA
                    |
              +-----v------+  VBN VBNC VBP VBPC VBT VBD
              | alcub_bias |---------------------------------+
              +------------+                                 |
 VIN ---+                  +-----------+   TA TB  +----------v----+
        |  +----------+ INP|           |<---------| alcub_trimdac |<-- T5..T0, CAL
 VCM ---+->| alcub_sw |--->| alcub_ota |          +---------------+
           |  (TGs)   | INN| RNMC-FF   |---+--- VOUT --- 100 pF
           |          |<---|           |   |
           +----------+    +-----------+   |   +-----------+
              ^ CAL PHB                    +-->| alcub_det |--> DOUT
              |                                +-----------+
           +--+-----------------+  AZ DETEN          ^
           |  alcub_cal (SAR)   |--------------------+
           |  SystemVerilog     |<-- CLK 2 kHz, RST_N, DOUT
           +--------------------+--> T5..T0, CAL, AZ, PHB, DETEN, DONE
```

| cell | file | job |
|---|---|---|
| alcub_bias | cells/alcub_bias.spice | cascoded mirrors from IREF, every bias current a ratio of it |
| alcub_ota | cells/alcub_ota.spice, layout/alcub_ota.py | flipped RNMC-FF OTA with slew-rate enhancer, CC1 5.0 pF and CC2 0.2 pF as cap_cmim; drawn |
| alcub_trimdac | cells/alcub_trimdac.spice | 6-bit binary steering DAC into TA/TB plus the half cell |
| alcub_sw | cells/alcub_sw.spice | transmission gates with their own complements and break-before-make |
| alcub_det | cells/alcub_det.spice | AC-coupled, auto-zeroed, current-starved inverter detector, off after DONE |
| alcub (top) | cells/alcub.spice | wiring only |
| alcub_cal | rtl/alcub_cal.sv | the search, one bit a clock, MSB first from 100000 |

`alcub/sizing.py` carries out the design procedure of Giustolisi and Palumbo, "A gm/ID-Based
Design Strategy for IoT and Ultra-Low-Power OTAs with Fast-Settling and Large Capacitive
Loads" (Sections 3.2-3.5), on the tables that `alcub/gmid.py` makes, and prints every stage's
gm, current and W/L. The cell departs from it where the corners asked for it, each time with
its reason in the netlist: the output stage runs at twice and stage 2 at three times the sized
current, CC1 is 5.0 pF instead of 3.6 pF, and a clamp keeps v2 from winding up on rising steps.
Design failures met on the way are in doc/failures.rst, the design reviews in
doc/design_review.rst, and the runs at the corner crossings in doc/crossings.rst.

## Pins

The top cell `alcub` (cells/alcub.spice) wires the five leaf cells. Its pins, in netlist order:

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08-1.32 V |
| VIN | input | buffer input, 0.6-0.9 V |
| VCM | input | common-mode level used during calibration (0.75 V in the benches) |
| VOUT | output | buffer output, 100 pF load |
| IREF | input | reference current, 0.5 uA into the pin |
| CAL | input | high while calibrating: INP takes VCM, the half cell sits on TB |
| AZ | input | high while the detector auto-zeroes |
| PHB | input | high in the decision phase: INN takes VCM instead of VOUT |
| DETEN | input | high enables the detector, low parks it and holds DOUT low |
| T5..T0 | input | trim code, MSB first |
| DOUT | output | detector decision, high when VOUT rose during PHB |

The calibration logic `alcub_cal` (rtl/alcub_cal.sv) drives those pins:

| port | direction | function |
|---|---|---|
| clk | input | 2 kHz bench clock |
| rst_n | input | asynchronous reset, active low, held across two rising clock edges |
| det | input | DOUT |
| trim[5:0] | output | T5..T0 |
| cal, az, phb, det_en | output | CAL, AZ, PHB, DETEN |
| done | output | high once the code is frozen |

## Calibration

After reset the code is 100000 and the search decides one bit a clock cycle, MSB first. In
each cycle the clock's high half auto-zeroes the detector around the closed buffer, and the low
half lets the open-loop output integrate the offset. At the next rising edge the logic keeps
the bit when DOUT is high. After bit 0 the code is frozen and the detector is turned off, so
the calibration takes seven clock edges after reset (3.5 ms).

| state | clock | CAL | AZ | PHB | DETEN | what the analog side does |
|---|---|---|---|---|---|---|
| reset, and until the first edge | either | 1 | 1 | 0 | 1 | unity gain on VCM, detector zeroing, code 100000 |
| bit k, phase A | high | 1 | 1 | 0 | 1 | unity gain on VCM, detector zeroing around VCM + Vos |
| bit k, phase B | low | 1 | 0 | 1 | 1 | both inputs on VCM, output integrates the offset |
| done | either | 0 | 0 | 0 | 0 | buffer mode, half cell on TA, code frozen |

In the whole-circuit bench PHB rises over 50 ns while AZ falls in 20 ns, so the detector stops
zeroing before the inputs move.

## Drawn core

![alcub_ota layout](doc/alcub_ota_layout.png)

`layout/alcub_ota.py` places the kit's PCells and wires them by hand into
build/gds/alcub_ota.gds (`make layout`; `make layout-png` renews the picture). The input pair
is an ABBA array of 2/10 um fingers on shared diffusion with a dummy at each end, and the PMOS
loads are an ABBA row beside it. CC1 (58 x 58 um) and CC2 are cap_cmim with the top plate on
TB. Substrate ties follow every NMOS row and every group of long 1/48 um units, and every
NWell has an ntap1. The core is 192.28 x 130.66 um, 25,123 um2 by LVS (`signoff run
signoff/alcub_ota.toml`), with 1,141 fF of extracted wiring capacitance. That is 0.5% above the
0.025 mm2 that the plan budgeted, because stage 2 grew to three times its sized current.

`signoff run signoff/alcub_ota.toml` checks the drawn core alone: DRC with the kit's deck, LVS
against cells/alcub_ota.spice, Magic's extraction, and the phase margin of the extracted OTA
at unity gain into 100 pF, biased by the schematic bias cell and loaded by the schematic trim
DAC (benches/ota_loop.sp). The project's own script layout/rules.py measures the kit's LU.b
and wide-metal spacing rules on the same GDS.

## Results

The configuration signoff/alcub.toml has four corners: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V,
-40 C, wcs passives), ff_hot (ff, 1.32 V, 85 C, bcs passives) and ss_cold_bcs (ss, 1.08 V,
-40 C, bcs passives), the crossing where the smaller CC1 once made 10 mV steps overshoot.
Every figure below comes from runs with the drawn core's extraction and the other blocks as
schematics (the det bench holds the detector alone, a schematic). All come from one run,
`signoff run signoff/alcub.toml` inside `make check` in a clean clone, at commit f9e17e6
(2026-12-25, 236 s for the whole CI), and the last row from `signoff run
signoff/alcub_ota.toml` in the same run. The offset rows are judged over 8 fixed-seed
mismatch samples at the three corners that the specification names for them, so ss_cold_bcs
has no sample there. The limits are those of signoff/alcub.limits.toml and
signoff/alcub_ota.limits.toml.

| figure | limit | tt | ss_cold | ff_hot | ss_cold_bcs | source | run |
|---|---|---|---|---|---|---|---|
| whole circuit after self-trim, settling of both steps (top.settle_us) | <= 40 us | 6.17 | 6.26 | 6.17 | 5.04 | extracted core, other blocks schematic | CI |
| settling to 1%, buffer mode, 0.6 <-> 0.9 V (settle.settle_us) | <= 40 us; stretch <= 20 us at tt | 6.29 | 6.25 | 6.16 | 5.07 | extracted core, other blocks schematic | CI |
| overshoot of 10 mV steps, % of the step (small_step.overshoot_pct) | <= 10 % | 0.001 | 0.000 | 0.001 | 0.000 | extracted core, other blocks schematic | CI |
| overshoot of 30-200 mV steps, % of the step (step_sweep.overshoot_pct) | <= 10 % | 0.000 | 0.000 | 0.000 | 5.432 | extracted core, other blocks schematic | CI |
| unity-gain phase margin, vin 0.6 / 0.9 V (loop.pm_deg) | >= 55 deg | 82.1 / 81.8 | 81.4 / 81.8 | 81.6 / 81.2 | 79.1 / 79.6 | extracted core, other blocks schematic | CI |
| open-loop DC gain, vin 0.6 / 0.9 V (loop.gain_db) | >= 80 dB | 105.3 / 104.1 | 112.6 / 109.8 | 88.8 / 93.4 | 112.7 / 109.8 | extracted core, other blocks schematic | CI |
| residual offset after self-trim, 8 mismatch samples, worst (top.offset_mv) | <= 0.8 mV | 0.28 | 0.26 | 0.41 |  | extracted core, other blocks schematic | CI |
| offset before trim, 8 mismatch samples (top.offset_raw_mv) | reported | -1.36 to 1.46 | -1.43 to 1.43 | -1.27 to 1.51 |  | extracted core, other blocks schematic | CI |
| power, calibration off, bias and IREF included (power.power_uw) | <= 20 uW at tt | 8.49 | 7.12 | 9.91 | 7.12 | extracted core, other blocks schematic | CI |
| trim range, smaller excursion from mid-code (trim.range_mv) | >= 12 mV | 19.5 | 15.4 | 23.5 | 15.4 | extracted core, other blocks schematic | CI |
| input noise at 10 kHz, `.noise` (noise.vn_nv) | <= 300 nV/rtHz at tt | 170 | 143 | 195 | 143 | extracted core, other blocks schematic | CI |
| detector reads +/-0.2 mV of offset (det.sign_ok) | 1 | 1 | 1 | 1 | 1 | schematic (detector alone) | CI |
| headroom beyond 4.4 kT/q, vin 0.6 / 0.9 V (bias.headroom_mv) | >= 50 mV | 184 / 184 | 175 / 175 | 64 / 64 | 175 / 175 | extracted core, other blocks schematic | CI |
| bias current error, vin 0.6 / 0.9 V (bias.bias_err_pct) | <= 10 % | 4.8 / 4.9 | 3.9 / 3.9 | 8.3 / 8.3 | 3.9 / 3.9 | extracted core, other blocks schematic | CI |
| phase margin of the drawn core alone, vin 0.6 / 0.9 V (ota_loop.pm_deg, signoff/alcub_ota.toml) | >= 55 deg | 82.3 / 81.9 | 82.4 / 81.9 | 81.7 / 81.3 | | extracted core, schematic bias and DAC | CI |

The crossings ss at 1.32 V, ff at 1.08 V and ff with wcs passives are run by `make crossings`
outside CI, and doc/crossings.rst records them. The input noise is the `.noise` figure of the
buffer in buffer mode. The detector's noise during calibration is not simulated, because
ngspice has no periodic noise analysis.

![Self-trim and steps at typical](doc/top_tt.png)

The plot comes from `make top` (tt, extracted core, no mismatch). The search walks 32, 48,
40, 36, 34, 33 and ends on code 32. In each phase B the open-loop output runs towards a rail
at a rate set by the offset, and the detector reads the direction.

## Running it

The main job simulates the whole circuit at typical (power-up from 0 V, reset, self-trim, then
0.6 -> 0.9 -> 0.6 V steps into 100 pF) and plots it to build/top/top.png:

    make top

The tests run the pytest cases of the measures and then `signoff run` on each configuration
in signoff/, and print signoff/pending:

    make check

Both commands build what they need first (`make` installs the Python packages of
requirements.txt and builds the gm/ID tables, the Verilator library of the logic and the drawn
core's GDS). `.ci/run` calls `make check`. A CI run took 236 s on 8 cores in a clean clone
(2026-12-25). One whole-circuit run takes 39-49 s of ngspice analysis time on one core.

## Sign-off

The project needs `signoff`, the project's tested sign-off command, installed on the
machine. Only SIGNOFF PASS, the last line of `signoff run`, is signed off. While the model,
the logic bench and the stock flow are not built, `signoff run signoff/alcub.toml` ends in
SIGNOFF OPEN, and signoff/pending lists every row and part that is not met or not built, with
its reason. `signoff run signoff/alcub_ota.toml` ends in SIGNOFF PASS.

The benches are plain ngspice decks in benches/, and most of them include benches/fixture.inc
(supply, reference current, 100 pF load, calibration off, trim code). The settling and offset
figures come from `alcub/measure.py`, which runs as the benches' post step and is tested in
tests/test_measure.py.

| bench | what it runs | figures |
|---|---|---|
| top | whole circuit with the logic in d_cosim | settle_us, offset_mv, offset_raw_mv, code |
| settle | buffer mode at code 100000, both step directions | settle_us, settle_rise_us, settle_fall_us |
| small_step | 10 mV steps up and down about 0.6 and 0.9 V | overshoot_pct |
| step_sweep | 30, 100 and 200 mV steps up from 0.6 V and down from 0.9 V | overshoot_pct |
| loop | loop broken at the OTA's inverting input, `.ac` at {vin} | gain_db, pm_deg, ugf_khz, gm_db, vds_in_mv |
| bias | node voltages and replica currents of the bias in buffer mode at {vin} | headroom_mv, bias_err_pct |
| power | buffer mode after calibration, transient average | power_uw |
| trim | unity gain on VCM at codes 0, 32 and 63 | range_mv, step_mv |
| noise | `.noise` of the buffer at VCM | vn_nv |
| det | detector alone, ramps of +/-0.2 mV of offset over phase B | sign_ok |
| rules | layout/rules.py on build/gds/alcub_ota.gds | lu_b_violations, wide_space_violations |
| ota_loop | drawn core alone, loop broken at INN (signoff/alcub_ota.toml) | pm_deg, gain_db, ugf_khz |

Two planted faults check that the sign-off catches a slip: tests/faults/det_zero_polarity.patch
inverts the controls of the detector's zeroing gates (caught by `det_sign`), and
tests/faults/pair_gate_swap.patch wires one input-pair finger to the wrong input in the layout
script (caught by LVS).
