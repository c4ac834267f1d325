# ALCUB

ALCUB is a micropower unity-gain buffer IP on IHP SG13G2 (sg13_lv MOS, cap_cmim) for
loop-powered sensor transmitters. It drives 100 pF, settles 0.3 V steps between 0.6 and 0.9 V
to 1% well inside 40 us on about 4 uA, runs from 1.08 to 1.32 V over -40 to 85 C, and trims its
own offset after reset. The amplifier is a three-stage OTA with reverse nested Miller
compensation and a feed-forward stage (RNMC-FF), sized by gm/ID on ngspice tables of this kit
from the settling time with slew included. A SystemVerilog successive-approximation search
sets a 6-bit current-steering trim DAC on the first-stage load. In simulation the search runs
in ngspice through d_cosim with Verilator, with every analog block as transistors.

This is the first cut. Every block is a hand-written schematic, nothing is drawn yet, and
every figure below comes from the schematic.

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
| alcub_ota | cells/alcub_ota.spice | flipped RNMC-FF OTA with slew-rate enhancer, CC1 3.6 pF and CC2 0.2 pF as cap_cmim |
| alcub_trimdac | cells/alcub_trimdac.spice | 6-bit binary steering DAC into TA/TB plus the half cell |
| alcub_sw | cells/alcub_sw.spice | transmission gates with their own complements and break-before-make |
| alcub_det | cells/alcub_det.spice | AC-coupled, auto-zeroed, current-starved inverter detector, off after DONE |
| alcub (top) | cells/alcub.spice | wiring only |
| alcub_cal | rtl/alcub_cal.sv | the search, one bit a clock, MSB first from 100000 |

`alcub/sizing.py` carries out the design procedure of Giustolisi and Palumbo, "A gm/ID-Based
Design Strategy for IoT and Ultra-Low-Power OTAs with Fast-Settling and Large Capacitive
Loads" (Sections 3.2-3.5), on the tables that `alcub/gmid.py` makes, and prints every stage's
gm, current and W/L. Design failures met on the way are in doc/failures.rst, and the review of
the plan is in doc/design_review.rst.

## Results

Every figure is from the schematic (no layout is drawn yet). The column "run" names the run
that made it: **CI** is `signoff run signoff/alcub.toml` inside `make check`, in a clean clone
(2026-12-24, 165 s), and **crossing** is `signoff sim signoff/alcub.toml loop --corner ff_hot
--at vdd=1.08`, run once outside CI. Corners: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C),
ff_hot (ff, 1.32 V, 85 C). The rows of the specification are in signoff/alcub.limits.toml.

| figure | limit | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|---|
| whole circuit after self-trim, settling of both steps (top.settle_us) | <= 40 us | 6.64 us | 5.99 us | 5.98 us | CI |
| final trim code, no mismatch (top.code) | | 32 | 32 | 32 | CI |
| residual offset after self-trim, 8 mismatch samples (top.offset_mv) | <= 0.8 mV | 0.28 mV worst | 0.26 mV worst | 0.31 mV worst | CI |
| offset before trim, 8 mismatch samples (top.offset_raw_mv) | reported | -1.9 to 1.6 mV over all 24 | | | CI |
| settling to 1%, buffer mode, 0.6 <-> 0.9 V (settle.settle_us) | <= 40 us (stretch <= 20 us at tt) | 6.63 us | 5.97 us | 5.98 us | CI |
| unity-gain phase margin at vin 0.6 / 0.9 V (loop.pm_deg) | >= 55 deg | 67.5 / 67.1 | 66.5 / 66.7 | 66.5 / 65.9 | CI |
| open-loop DC gain at vin 0.6 / 0.9 V (loop.gain_db) | >= 80 dB | 108.7 / 107.7 | 117.0 / 115.4 | 91.8 / 96.5 | CI |
| unity-gain frequency at vin 0.6 / 0.9 V (loop.ugf_khz) | | 207 / 209 kHz | 224 / 228 kHz | 203 / 205 kHz | CI |
| input pair Vds at vin 0.9 V (loop.vds_in_mv) | >= 120 mV (finding R6) | 272 mV | 127 mV | 425 mV; 190 mV at 1.08 V | CI; crossing |
| power, calibration off, bias and IREF included (power.power_uw) | <= 20 uW at tt | 4.54 uW | 3.72 uW | 5.57 uW | CI |
| trim range, smaller excursion from mid-code (trim.range_mv) | >= 12 mV | 19.4 mV | 14.1 mV | 25.1 mV | CI |
| trim step, one code (trim.step_mv) | about 0.6 mV at tt (finding R1) | 0.62 mV | 0.45 mV | 0.80 mV | CI |
| input noise at 10 kHz, `.noise` (noise.vn_nv) | <= 300 nV/rtHz at tt | 170 nV/rtHz | 142 nV/rtHz | 194 nV/rtHz | CI |
| detector reads +/-0.2 mV of offset (det.sign_ok, own row) | 1 | 1 | 1 | 1 | CI |

One whole-circuit run (4.7 ms of circuit time, 1 us maximum step) takes 31-34 s of ngspice
analysis time on one core (CI, top logs). The phase margin and the settling rows are the
specification's on the extracted core. They are met here on the schematic only, and the drawn
core stands in signoff/pending. Not built yet, and listed there too: the model and its
agreement row, the 1000-sample yield, the logic bench and its Icarus reset test, the stock
flow and its slack, the four planted faults, and the crossing runs of every block.

## Running it

The main job simulates the whole circuit at typical (power-up from 0 V, reset, self-trim, then
0.6 -> 0.9 -> 0.6 V steps into 100 pF) and plots it to build/top/top.png:

    make top

The tests run the measure's pytest cases and then `signoff run` on each configuration in
signoff/, and print signoff/pending:

    make check

Both commands build what they need first (`make` builds the gm/ID tables and the Verilator
library of the logic, and installs the Python packages of requirements.txt). `.ci/run` calls
`make check`. A CI run takes about 3 minutes on 8 cores (165 s and 186 s in two runs on clean clones, 2026-12-24).

![Self-trim and steps at typical](doc/top_tt.png)

The plot comes from `make top` (schematic, tt, no mismatch). The search walks 32, 48, 40, 36,
34, 33 and ends on code 32. In each phase B the open-loop output runs towards a rail at a
rate set by the offset, and the detector reads the direction.

## Sign-off

The project needs `signoff`, the project's tested sign-off command, installed on the
machine. Only SIGNOFF PASS, the last line of `signoff run`, is signed off. Until the drawn core,
the model, the logic bench and the stock flow exist, the run ends in SIGNOFF OPEN, and
signoff/pending lists every row and part that is not met or not built, with its reason.

The benches are plain ngspice decks in benches/. The settling and offset figures come from
`alcub/measure.py`, which runs as the benches' post step and is tested in tests/test_measure.py.

| bench | what it runs | figures |
|---|---|---|
| top | whole circuit with the logic in d_cosim | settle_us, offset_mv, offset_raw_mv, code |
| settle | buffer mode at code 100000, both step directions | settle_us, settle_rise_us, settle_fall_us |
| loop | loop broken at the OTA's inverting input, `.ac` at {vin} | gain_db, pm_deg, ugf_khz, gm_db, vds_in_mv |
| power | buffer mode after calibration, transient average | power_uw |
| trim | unity gain on VCM at codes 0, 32 and 63 | range_mv, step_mv |
| noise | `.noise` of the buffer at VCM | vn_nv |
| det | detector alone, ramps of +/-0.2 mV of offset over phase B | sign_ok |
