# ALCUB

ALCUB is a micropower unity-gain buffer IP on IHP SG13G2 (sg13_lv MOS, cap_cmim) for
loop-powered sensor transmitters. It drives 100 pF, settles 0.3 V steps between 0.6 and 0.9 V
to 1% well inside 40 us on about 7.6 uA, runs from 1.08 to 1.32 V over -40 to 85 C, and trims its
own offset after reset. A static pin, RANGE, selects one of two load ranges, so that the
amplifier is stable from no load (2 pF) to 1 nF. In service the trim can be checked again in
background cycles, with the output held on its load by a hold switch meanwhile, so that it
follows temperature and supply. The amplifier is a three-stage OTA with reverse nested Miller
compensation and a feed-forward stage (RNMC-FF), sized by gm/ID on ngspice tables of this kit
from the settling time with slew included. A SystemVerilog successive-approximation search
sets a 6-bit current-steering trim DAC on the first-stage load. In simulation the search runs
in ngspice through d_cosim with Verilator, with every analog block as transistors. A Python
model of settling, offset and noise (alcub/model.py) takes its parameters from block
simulations at each corner and follows the transistors' settling time at 100 pF in range 0
within 14% (13.7% at ss_cold_bcs in the CI run at 45b3e79).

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
           |  (TGs)   | INN| RNMC-FF   |---+ OUTA
           |          |<---|           |   |
           |          |    +-----------+   |
           |    hold  |<-------------------+------------+
           |   switch |--- VOUT --- 100 pF              |
           +----------+                           +-----v-----+
              ^ CAL PHB HOLD RANGE                | alcub_det |--> DOUT
              |                                   +-----------+
           +--+-----------------+  AZ DETEN             ^
           |  alcub_cal         |-----------------------+
           |  SystemVerilog     |<-- CLK 2 kHz, RST_N, DOUT, BG_REQ, LOAD, CODE
           +--------------------+--> T5..T0, CAL, AZ, PHB, DETEN, DONE, HOLD
```

| cell | file | job |
|---|---|---|
| alcub_bias | cells/alcub_bias.spice | cascoded mirrors from IREF, every bias current a ratio of it |
| alcub_ota | cells/alcub_ota.spice, layout/alcub_ota.py | flipped RNMC-FF OTA with slew-rate enhancer and anti-windup, CC1 5.0 pF and CC2 0.2 pF as cap_cmim; drawn |
| alcub_trimdac | cells/alcub_trimdac.spice | 6-bit binary steering DAC into TA/TB plus the half cell |
| alcub_sw | cells/alcub_sw.spice | input transmission gates with their own complements and break-before-make, and the hold switch from OUTA to VOUT |
| alcub_det | cells/alcub_det.spice | AC-coupled, auto-zeroed, current-starved inverter detector, off after DONE |
| alcub (top) | cells/alcub.spice | wiring only |
| alcub_cal | rtl/alcub_cal.sv | the search, one bit a clock, MSB first from 100000, or a stored code, then background cycles, with its reset synchroniser and phase gates |

`alcub/sizing.py` carries out the design procedure of Giustolisi and Palumbo, "A gm/ID-Based
Design Strategy for IoT and Ultra-Low-Power OTAs with Fast-Settling and Large Capacitive
Loads" (Sections 3.2-3.5), on the tables that `alcub/gmid.py` makes, and prints every stage's
gm, current and W/L. The cell departs from it where the corners asked for it, each time with
its reason in the netlist: the output stage runs at twice and stage 2 at three times the sized
current, CC1 is 5.0 pF instead of 3.6 pF, and a clamp keeps v2 from winding up on rising steps.
Design failures met on the way are in doc/failures.rst, the design reviews in
doc/design_review.rst, the runs at the corner crossings in doc/crossings.rst, and the runs at
loads between the rows and beyond each range in doc/load_sweep.rst.

## Pins

The top cell `alcub` (cells/alcub.spice) wires the five leaf cells. Its pins, in netlist order:

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08-1.32 V |
| VIN | input | buffer input, 0.6-0.9 V |
| VCM | input | common-mode level used during calibration (0.75 V in the benches) |
| VOUT | output | buffer output, 2 pF-1 nF in two load ranges; held (undefined after power-up) while HOLD is high |
| IREF | input | reference current, 0.5 uA into the pin |
| CAL | input | high while calibrating: INP takes VCM, the half cell sits on TB |
| AZ | input | high while the detector auto-zeroes |
| PHB | input | high in the decision phase: INN takes VCM instead of OUTA |
| DETEN | input | high enables the detector, low parks it and holds DOUT low |
| T5..T0 | input | trim code, MSB first |
| DOUT | output | detector decision, high when OUTA rose during PHB |
| RANGE | input | load range, static: low for 2-220 pF, high for 100 pF-1 nF |
| HOLD | input | high opens the hold switch, so VOUT keeps its level on the load while the amplifier calibrates |

OUTA, the amplifier's own output, is an internal net. It feeds the detector and, in buffer mode
and phase A, the inverting input. The hold switch joins it to VOUT while HOLD is low.

The calibration logic `alcub_cal` (rtl/alcub_cal.sv) drives those pins:

| port | direction | function |
|---|---|---|
| clk | input | 2 kHz bench clock |
| rst_n | input | reset, active low, asserted at once and released on the clock by a two-stage synchroniser |
| det | input | DOUT |
| bg_req | input | asks for a background cycle, sampled at a rising edge while done is high |
| load, code[5:0] | input | with load high when rst_n is released, code is taken and the search is skipped |
| trim[5:0] | output | T5..T0 |
| cal, az, phb, det_en | output | CAL, AZ, PHB, DETEN |
| done | output | high once a code is in use, after the search or the load |
| hold | output | HOLD; high through every calibration, set with cal by reset, falls half a period after cal |

## Calibration

After reset the code is 100000 and the search decides one bit a clock cycle, MSB first. In
each cycle the clock's high half auto-zeroes the detector around the closed buffer, and the low
half lets the open-loop output integrate the offset. At the next rising edge the logic keeps
the bit when DOUT is high. After bit 0 the code is in use and the detector is turned off.
RST_N is asserted at once and released through a two-stage synchroniser, and one wait edge
follows, so DONE rises on the ninth rising edge after RST_N is released (4.5 ms at 2 kHz).
HOLD is high from reset until the falling edge after DONE, so VOUT is held, and undefined
after power-up, until half a clock period after DONE. A stored code can replace the search:
with LOAD high when RST_N is released (and until DONE), CODE is taken at the wait edge, where
DONE rises, and HOLD falls half a period later.

| state | clock | CAL | HOLD | AZ | PHB | DETEN | what the analog side does |
|---|---|---|---|---|---|---|---|
| reset, synchroniser and wait edge | either | 1 | 1 | clock | 0 | 1 | unity gain on VCM, detector zeroing while the clock is high, code 100000, VOUT held |
| bit k, phase A | high | 1 | 1 | 1 | 0 | 1 | unity gain on VCM, detector zeroing around VCM + Vos |
| bit k, phase B | low | 1 | 1 | 0 | 1 | 1 | both inputs on VCM, OUTA integrates the offset |
| first half period after DONE | high | 0 | 1 | 0 | 0 | 0 | buffer mode behind the open hold switch, OUTA settles onto VIN |
| done | either | 0 | 0 | 0 | 0 | 0 | buffer mode, half cell on TA, VOUT follows OUTA |

AZ is the clock gated by an enable and PHB the inverted clock gated by an enable and CAL. Each
enable rises only at the edge where its gated level rises and falls only where it falls, so
the gate's two inputs move the same way and neither output can glitch, whatever the skew. The
order of AZ falling and PHB rising at the falling edge is left to the gates: after mapping
onto the kit's cells they can overlap by tens of picoseconds (under about 0.3 ns), which moves
OUT by about 2 uV, far below what the detector resolves (R19 in doc/design_review.rst). In the
whole-circuit bench PHB rises over 50 ns while AZ falls in 20 ns.

In Verilator's two-state model a reset that is low from time zero gives no falling edge, so
every register also takes its reset at each active edge while it is low, and the top bench
holds RST_N low across two rising edges and releases it between them and the synchroniser's
two edges. Those four edges come every 10 us from 50 us, and the 2 kHz clock takes over with
the wait edge at 150 us, so DONE rises at 3150 us and HOLD falls at 3400 us.

### Background recalibration

The start-up trim holds only at the temperature and supply where it ran. The untrimmed offset
is flat in temperature, but the DAC's correction is a current ratio and scales with n kT/q, and
the offset also moves with the supply. A code found at 85 C and kept at -40 C can leave about
1 mV. The background mode repeats the search's decision in service, around the code in use,
and moves the code by at most one step a cycle.

A cycle is asked for with BG_REQ, which the logic samples at each rising edge while DONE is
high. With the code at k, the cycle tests k and then k + 1, one clock period each, with the
half cell on TB as in the search. The code then goes to k - 1 if k did not read positive, stays
at k if k read positive and k + 1 did not, and goes to k + 1 if both did. It saturates at
000000 and 111111, and at 111111 only k is tested. Those are the search's own decisions, so a
fixed offset leaves the code where the search would and it never hunts. A cycle never starts at
the rising edge right after CAL fell, so HOLD stays low for at least 1.5 periods between cycles,
and with BG_REQ held high the cycles follow every two periods. A reset during a cycle raises CAL
and HOLD at once and starts the search again from 100000.

| half period | CAL | HOLD | AZ | PHB | code | what happens |
|---|---|---|---|---|---|---|
| 1, clock high after the start edge | rises | rises | high | low | k | phase A: unity gain on VCM, detector zeroing |
| 2, clock low | high | high | low | high | k | phase B: OUTA integrates the offset |
| 3, clock high | high | high | high | low | k + 1 | decision on k stored, phase A |
| 4, clock low | high | high | low | high | k + 1 | phase B |
| 5, clock high | falls | high | low | low | k - 1, k or k + 1 | the amplifier returns onto VIN behind the open switch |
| 6 on | low | falls at its start | low | low | new code | VOUT follows OUTA again |

VOUT is therefore held for 2.5 clock periods a cycle (1.25 ms at 2 kHz, 1.5 periods at
111111). At 111111 half periods 3 and 4 are left out. The detector runs only during a cycle.

The hold switch (alcub_sw_hold in cells/alcub_sw.spice) is a transmission gate from OUTA to
VOUT, with a second, wider gate beside it that closes while RANGE is high. At ss and -40 C the
NMOS are off over 0.6-0.9 V, so the PMOS alone set R_on there, and at ff and 85 C every micron
of gate on VOUT leaks several pA into the held node, mostly through the gate overlap and the
drain to its well. We place the gates' PMOS in an n-well of their own that two minimum PMOS
tie to the higher of VIN and OUTA, so that it sits near the held level while VIN is steady.
VOUT's drain then sees little reverse bias from its well, and without body effect R_on falls
from 76 to 23 kOhm um at ss, -40 C and 0.6 V. A well tied to VIN alone let OUTA forward-bias it
whenever OUTA ran above VIN, in phase B and in the start-up search with VIN low (R51 and R52 in
doc/design_review.rst). The NMOS are sized so that their leakage balances the PMOS leakage at
ff, 85 C. Range 0 uses a 3 um PMOS and a 2.4 um NMOS (R_on C_L at most 1.6 us at 220 pF),
and range 1 adds 9 um and 7.2 um (1.8 us at 1 nF). If VIN moves while VOUT is held, the well pulls VOUT slowly towards the new level.

With HOLD high the amplifier drives only OUTA, the detector and the open gates, a few pF. In
range 1 its extra output slice has an unstable inner loop there, so the switch cell passes the
amplifier its range as OTA_RANGE, high only while RANGE is high and HOLD is low, and the
amplifier calibrates in range 0 in either range.

Three benches judge the mode, each listed with its rows in signoff/alcub.toml. The drift
bench (`python3 -m alcub.drift_bench`, a command bench on the configured netlist) finds, for
each mismatch sample, the code of the other end of the temperature and supply range (85 C and
1.32 V for tt and ss_cold, -40 C and 1.08 V for ff_hot) by a bisection of operating points in
phase A, which ends where the search would. It then loads that code into the whole circuit at
the corner and runs background cycles until one leaves the code alone, and prints the offset
before and after. It fails on an operating point that ngspice reached through its transient
fallback. The hold bench (benches/hold.sp) loads code 32 and runs three cycles with VIN at
0.6 V, at 0.9 V and with VIN falling by 0.3 V during the hold, and `python3 -m alcub.measure hold`
reads the droop, the step when HOLD falls and the settling after it. The hold bench steps VIN
down only. A rising step settles more slowly. The hold_switch bench
measures the switch alone: R_on closed and the current into VOUT open, with OUTA from 0.3 to
1.2 V. The loop and ring benches also run with HOLD high, and the top bench runs once with
VIN at 0 V through the search, because the switch's well must not let VIN load OUTA. In the
whole-circuit benches the reset and synchroniser edges come every 10 us before the 2 kHz clock
takes over, since they need no analog settling.

The design targets of the residual after background cycles are 0.4 mV at tt and ss_cold and
0.5 mV at ff_hot, where half a step, the input range and the detector already add to 0.43 mV.
The run in the results gives 0.27, 0.27 and 0.36 mV.

### Logic bench, reset test and stock flow

The `logic` bench (`python3 -m alcub.logic_bench`) runs rtl/alcub_cal_tb.sv in Icarus, a
self-checking testbench of alcub_cal around a behavioural buffer and detector
(rtl/alcub_cal_model.sv: DOUT is the sign of the offset less the applied trim, with the half
cell). Its cases cover offsets across the trim range in both signs, just above and just below
every code boundary, beyond the range at both ends (the code saturates at 000000 and 111111),
a reset in the middle of a search, and the phase sequence (AZ never with PHB, no zero-width
pulse on either, and none with 1 ns of skew between the clock and the enables at the gate,
DONE only with CAL low, DETEN low outside a calibration). For the background mode it covers
LOAD of several codes, tracking from two codes above and two below the right one, no hunting
at a fixed offset, both saturation ends, BG_REQ during the search and held high, an offset that
drifts up and down, a reset in each half period of a cycle, and HOLD against CAL on every
path (high through every calibration, falling half a period after CAL, low for at least 1.5
periods between cycles, the code moving by one step at most and never in phase B). It prints
the failed checks. The same command runs rtl/alcub_cal_reset_tb.sv in Icarus, four-state, with
the reset released before the first clock edge, released after two edges, held low from
time zero, with BG_REQ high after the search, and with LOAD and BG_REQ high from time zero, and
prints the outputs left unknown.

flow/run.sh takes alcub_cal through the kit's stock OpenROAD flow (ihp-sg13g2) into
build/flow: synthesis with read_slang, CORNERS = slow fast with the platform's slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, a 5% derate early and late, a clock-tree
cluster of 8, tracks on the cells' pitches, fill cells without decaps, metal fill and OR_SEED
7. The flow closes at a 5 ns clock (flow/alcub_cal_fast.sdc), because at the 2 kHz bench clock
(flow/alcub_cal.sdc) every slack would be about 250 us and say nothing. The fast SDC is
tighter than the slow one on every path, with the same minimum delays. DOUT's minimum input
delay is 60 ps, below the 68 ps by which DOUT falls after DETEN at ff and 1.32 V
(flow/det_response.sp). The script then runs the kit's minimal KLayout rule deck on the final
GDS and `python3 -m alcub.flow_report` prints the routing, antenna, rule-deck, slew, fanout,
capacitance and timing violations together, and the worst setup and hold slack of the two
corners from the flow's final timing session (flow/corner_slack.tcl).

Two things the flow does not check are waived here, each with its reason. The rule deck runs
without its global density rules (Activ, GatPoly and Metal1-5 over the chip or 800 um tiles),
which only the chip's fill can meet on a 140 um block. STA does not check AZ and PHB as clock
gates, because they drive ports and no clock-gating check is inferred; the enable rule above
keeps them glitch-free. The flow's `make lvs` fails as installed and is not run.

## Drawn core

![alcub_ota layout](doc/alcub_ota_layout.png)

`layout/alcub_ota.py` places the kit's PCells and wires them by hand into
build/gds/alcub_ota.gds (`make layout`; `make layout-png` renews the picture). The input pair
is an ABBA array of 2/10 um fingers on shared diffusion with a dummy at each end, and the PMOS
loads are an ABBA row beside it. CC1 (58 x 58 um) and CC2 are cap_cmim with the top plate on
TB. Substrate ties follow every NMOS row and every group of long 1/48 um units, and every
NWell has an ntap1. Each row ends flush with the Metal3 trunks on its right, so a track runs
only from its first device to its trunk. The stage-3 mirror node has no trunk: the M9/M10 row
sits right under the PMOS row that holds M8, and their tracks meet on a short Metal3 spine
across the tie strips, which leaves 7.5 fF of extracted wiring on the node. The anti-windup
NMOS (MX, MXC and MXT, whose 1/48 um unit lies flat between the row's tie strips) fill the
mirror row left of M9, under MC, and MWT, MWD and MAW stand left of the PMOS loads, so MAW's
drain lands on the loads' own TB track. The nets excess and windup each climb between the two
rows on a short Metal3 spine of their own, away from v2, boost and the mirror node.

The range-1 devices (the RANGE inverter, the slice gate, the stage-3 slice and the push-pull
pull-up) form a slice of their own above CC2, right of the trunks, in what was empty space
inside the bounding box. It has three rows: the slice's NMOS mirror, a PMOS row in its own
NWell, and the pull-up's sink with M13e's seven 1.5/24 um units upright beside it. Its nets
mirror1, g8, pu and range_bar stay inside the slice, and the slice reaches the trunks on
Metal4 at its left edge. Of range 1, v2 carries only xsw8's diffusion and about 9 um of wire
to it, and TB and the mirror node carry nothing. The table gives the wiring capacitance that
Magic extracts from the drawing (`signoff run signoff/alcub_ota.toml` at commit cf33157).

| node | wiring (fF) |
|---|---|
| mirror | 7.5 |
| mirror1 | 14.4 |
| g8 | 9.4 |
| pu | 16.9 |
| v2 | 87.7 |
| OUT | 92.1 |
| TB | 132.5 |
| TA | 32.5 |
| boost | 19.8 |
| excess | 4.1 |
| windup | 6.4 |
| every net | 1,062.1 |

The core is 192.28 x 128.26 um and 24,662 um2 by LVS in the same run, 1.4% below the
0.025 mm2 that the plan budgeted.

`signoff run signoff/alcub_ota.toml` checks the drawn core alone: DRC with the kit's deck, LVS
against cells/alcub_ota.spice, Magic's extraction, and the phase margin of the extracted OTA
at unity gain into 100 pF, biased by the schematic bias cell and loaded by the schematic trim
DAC (benches/ota_loop.sp). The project's own script layout/rules.py measures the kit's LU.b
and wide-metal spacing rules on the same GDS.

## Load ranges

RANGE is a static level set by the host. Low selects range 0, from no load (2 pF, the
output's own wiring) to 220 pF, and high selects range 1, from 100 pF to 1 nF, so the two
ranges overlap from 100 to 220 pF. Below that range 1 oscillates
(179-266 mV p-p at 2 pF and 75-124 mV at 10 pF on the ring bench), and RANGE must stay low for
light loads. Above 220 pF range 0 stays stable but loses phase margin, down to 60.6-71.1 deg at
1 nF, and its large steps overshoot up to 4.7% (`make load-sweep` at commit 45b3e79, tt, ff_hot
and ss_cold_bcs, extracted core, doc/load_sweep.rst), so RANGE should be high for heavy loads. Every 100 pF row above belongs to range 0.

| range | loads | RANGE | supply current at tt (power bench, calibration off) |
|---|---|---|---|
| 0 | 2-220 pF | low | 7.59 uA (9.11 uW) |
| 1 | 100 pF-1 nF | high | 15.5 uA (18.64 uW) |

In range 0 the amplifier is the three-stage core of the first specification with two changes
for light loads. CC1 closes a loop around stage 3 whose crossover sits near Gm3 / (2 pi CL),
about 3 MHz at 3 pF, and the stage-3 mirror pole must stay well above it. The mirror devices
are therefore 1/1 um fingers, and the mirror node is drawn short (7.5 fF of wiring, against
76 fF on the first drawing, which oscillated below 8 pF). The output stage runs at 2.5 times
the sized current (M11 20 fingers, M10 10), so that a 10 mV step into 220 pF at ss_cold_bcs
does not ask M10 for more than its rest current.

Range 1 leaves TB and the mirror node alone and adds a stage-3 slice with its own mirror node
(M8e, M9e, M10e, twice the old stage 3) and a push-pull pull-up. M15e carries a fixed 0.9 uA
from VBN units less a copy of M8 (M12e), and M14e repeats it twelve times, so the pull-up
rises as the slice lets go. A 10 mV step into 1 nF asks the output for about 9-12.5 uA, which
a class-A stage would only give at more than 20 uW. The slice's gates take v2 through a PMOS
switch and are parked at VDD in range 0, the pull-up's sink has an NMOS switch at VSS, and an
inverter inside the amplifier makes RANGE's complement. No switch is in series with a
compensation capacitor, where it would act as a nulling resistor. M11 is not scaled, because
at ff_hot the DC gain is about Gm1 over the gate-drain tunnelling of M11, which grows with its
width.

The benches take the load and the range as the parameters `cload` and `load_range` of
benches/fixture.inc, and a row's `at` sets them (`at = {cload = ["220p", "1n"], load_range = 1}`).
These rows hold at every corner on the extracted core, with the other blocks as schematics
and the hold switch closed between OUTA and VOUT. The table gives the worst value at each corner
over the row's points, from `signoff run signoff/alcub.toml` inside `make check` in a clean
clone at commit 45b3e79:

| row | limit | points | tt | ss_cold | ff_hot | ss_cold_bcs |
|---|---|---|---|---|---|---|
| range0_phase_margin | >= 55 deg | 2-220 pF, VIN 0.6 / 0.9 V | 77.6 | 78.0 | 76.0 | 75.5 |
| range0_gain_margin | >= 10 dB | 2-220 pF, VIN 0.6 / 0.9 V | 18.7 | 19.8 | 18.1 | 18.2 |
| range0_ring | <= 0.01 mV | 2-220 pF, VIN 0.6 / 0.9 V | 0.0002 | 0.0001 | 0.0002 | 0.0001 |
| range0_settle | <= 40 us | 2 and 220 pF | 9.40 | 9.54 | 9.61 | 9.01 |
| range0_small_step | <= 10 % | 2 and 220 pF | 0.10 | 0.48 | 0.02 | 2.77 |
| range0_step_overshoot | <= 10 % | 220 pF | 0.42 | 0.21 | 0.20 | 0.67 |
| range0_step_settle | <= 40 us | 2 and 220 pF | 7.13 | 8.42 | 7.29 | 7.67 |
| range0_supply | <= 8.0 uA at tt | 100 pF | 7.59 |  |  |  |
| range1_phase_margin | >= 55 deg | 100 pF-1 nF, VIN 0.6 / 0.9 V | 79.0 | 79.9 | 77.6 | 77.7 |
| range1_gain_margin | >= 10 dB | 100 pF-1 nF, VIN 0.6 / 0.9 V | 20.7 | 23.0 | 17.4 | 21.7 |
| range1_dc_gain | >= 80 dB | 100 pF-1 nF, VIN 0.6 / 0.9 V | 104.3 | 111.6 | 89.2 | 111.7 |
| range1_ring | <= 0.01 mV | 100 pF-1 nF, VIN 0.6 / 0.9 V | 0.0002 | 0.0001 | 0.0002 | 0.0001 |
| range1_settle | <= 40 us | 100 pF, 220 pF and 1 nF | 15.65 | 16.49 | 15.46 | 16.24 |
| range1_small_step | <= 10 % | 100 pF, 220 pF and 1 nF | 0.00 | 0.00 | 0.00 | 0.67 |
| range1_step_overshoot | <= 10 % | 100 pF, 220 pF and 1 nF | 0.50 | 0.38 | 0.53 | 1.66 |
| range1_step_settle | <= 40 us | 100 pF and 1 nF | 10.97 | 11.49 | 10.89 | 11.25 |
| range1_power | <= 20 uW at tt | 1 nF | 18.64 |  |  |  |
| step_overshoot | <= 10 % | 100 pF, range 0 | 0.01 | 0.01 | 0.02 | 0.08 |
| step_settle | <= 40 us | 100 pF, range 0 | 5.65 | 6.33 | 5.67 | 5.38 |
| model_settle_range1 | reported | 1 nF | 2.55 | 34.79 | 2.89 | 41.21 |

The step sweep steps VIN by 30, 100 and 200 mV up and down about 0.6 V and about 0.9 V, an
edge every 82 us, and step_settle is the slowest of its twelve steps to stay within 1% of its
own size. The hold switch's R_on (up to 7.2 kOhm in range 0 and 1.8 kOhm in range 1 at
ss_cold) sits between OUTA and the load. It adds a zero to the loop, so the margins rose (range
1 gain margin at least 17.4 dB, against 10.7 dB without the switch), and it slows the large
steps a little: 0.3 V into 1 nF settles in 15.5-16.5 us (15.3-16.1 us without the switch), into
220 pF in range 0 in 9.0-9.6 us (8.8-9.5 us). The ring bench reads OUTA, the amplifier's own
output. The model has no switch, so model_settle_range1 (reported) reads 34.8-41.2% at the
slow corners (R55 in doc/design_review.rst). Before the anti-windup (commit 16a4fa9) the large
steps overshot 41.7-46.7% at 1 nF and 15.5-25.4% at 220 pF in range 0. A rising 15 mV step
into 1 nF at ss_cold_bcs, a size between the small step and the sweep, overshot 7.5% on the
extracted core before the switch (R40 in doc/design_review.rst) and was not run again.

The ring bench backs the margins at every margin point, because an amplifier whose inner
loops oscillate with the outer loop broken can show a healthy margin. The first drawing was
such a case: at 3 pF its loop gain had a peak at 4.2 MHz through which the phase turned up by
161 deg (a right-half-plane pole pair), L never crossed the negative real axis, and a 10 mV
step left 36 mV of ringing. Range 1 at 2 pF is another, below its loads: at ss_cold_bcs and
VIN 0.6 V its loop read 87.0 deg and 79.5 dB while the part rang 192 mV p-p, and the phase
rose by about 100 deg between 8 and 30 MHz through no peak of |L|. `alcub.measure loop` refuses
both (see Sign-off), so such rows get no figure.

Large steps into large loads used to overshoot: rising steps of 30-200 mV reached 41.7-46.7%
into 1 nF in range 1 and 15.5-25.4% into 220 pF in range 0, though every step settled. The
cause was wind-up of the first stage. The first stage slews at I_tail / CC1 = 80 mV/us, and a
load needs C_L times that from the output while it follows (80 uA at 1 nF, 17.6 uA at 220 pF).
The pull-ups gave only about 22 uA into 1 nF, so the output slewed at their current while the
pair kept integrating the error on TB. TB then had to climb back through its rest level before
M8 conducted again, and the pull-ups stayed on past the final value. Into 100 pF in range 0 and
220 pF in range 1 the pull-ups keep up, and those steps never overshot.

The fix is an anti-windup path from the v2 clamp. MC conducts only once stage 2 is saturated,
and then it carries M6's excess current. That current, less a 50 nA threshold (MX, MXT), is
copied (MXC) against a second 50 nA threshold (MWT), and MAW feeds half of what is left into
TB, so TB stops falling once v2 reaches the clamp and the pull-ups let go as soon as the error
turns. At rest both thresholds hold the windup node 11 mV below VDD and MAW leaks about
0.25 nA at ff_hot. The loop of the path runs through the clamp's low impedance at v2, so TB is
its only slow pole and it does not ring on ramps. An earlier version drove MAW from the
enhancer's boost node; it cost 6 dB of DC gain at ff_hot and rang on ramps, and its review and
the attempts before it are in doc/design_review.rst (R34-R46) and doc/failures.rst ("Large
steps into large loads").

![Overshoot against step size](doc/step_overshoot.png)

The plot gives each step's overshoot at the ends of both ranges at tt, ss_cold and ff_hot,
from the step_sweep runs of the clean-clone CI run of 45b3e79 (extracted core, other blocks
schematic), the worse of the two input ends for each size and direction. The largest overshoot
of the run, 1.66%, is at ss_cold_bcs into 1 nF.

## Model

alcub/model.py describes the buffer by its equations. The settling part integrates four nodes
(TB, v2, the stage-3 mirror node and OUT): the input pair as I_tail tanh(Gm1 vd / I_tail), the
stage devices M6, M8-M11 by the weak-inversion law I (exp(gm v / I) - 1), the v2 clamp, the
slew enhancer and the anti-windup current that the clamp feeds back into TB, with CC1, CC2,
the loads on TB and OUT and the load capacitance, and takes the
time to stay inside 1% of the 0.3 V step in each direction. The offset part runs the sign-only
search on the DAC's per-bit weights with the half cell, the detector's error and the loop's
finite gain, and gives the worst residual over initial offsets across the trim range. It
also runs the background mode's tracking (`model.track`): from a start code, the DAC's
weights and an offset, each cycle reads the sign at k and k + 1 with the half cell and moves
the code by one step at most, so the model shows where a drifted offset leaves the code after
a given number of cycles. The noise part adds the stages' thermal noise and the pair's and loads' flicker noise at 10 kHz,
and estimates the detector's decision noise during phase B from `.noise`, because ngspice has
no periodic noise analysis.

Every parameter comes from block simulations at the corner, made by the bench that uses it
(benches/model/): operating points for every gm, gds and current, an AC run for CC1, CC2, the
output load and the node loads, a DAC run for each bit's weight, and `.noise` runs. The drawn
OTA is its extraction. The `model` bench (`python3 -m alcub.model_bench`) also simulates the
buffer's own 0.3 V step both ways on transistors and prints the model's error against it (the
larger of the two directions), the model's settling time, worst residual offset and noise.
It does the settling part at 100 pF in range 0 (`settle_err_pct`, the binding row), and the
`model_range1` bench (`python3 -m alcub.model_bench --range1`) does it again at 1 nF in range 1
(`range1_settle_err_pct`, reported). Each time the operating points, the
load run and the transistor step are simulated with that load and RANGE level, which the
bench sets in a copy of benches/fixture.inc. In range 1 the slice's M8e, M9e and M10e count
with M8, M9 and M10, because its mirror runs at the same density and follows the mirror node,
and the push-pull pull-up M14e adds twelve times the fixed 0.9 uA less its copy of M8. The
1 nF figure is reported and gates nothing. The `yield` bench (`python3 -m alcub.yield_bench`)
takes the untrimmed offset spread and the DAC's spread from 16 seeded mismatch runs, draws
1000 fixed-seed samples of the calibration, and prints the share within 0.8 mV and within
0.4 mV. Its tt run leaves the residual histogram and one code walk for the datasheet. The model's DC gain leaves out M11's gate leakage on TB, so it reads above
the loop bench's and is used only for the offset's 1/A term.

## Results

The configuration signoff/alcub.toml has four corners: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V,
-40 C, wcs passives), ff_hot (ff, 1.32 V, 85 C, bcs passives) and ss_cold_bcs (ss, 1.08 V,
-40 C, bcs passives), the crossing where the smaller CC1 once made 10 mV steps overshoot.
Every transistor figure below comes from runs with the drawn core's extraction and the other
blocks as schematics (the det bench holds the detector alone, a schematic). All come from one
run, `signoff run signoff/alcub.toml` inside `make check` in a clean clone at commit 45b3e79
(2026-12-25, 1841 s for the whole CI), which ended in SIGNOFF OPEN with only the two hold rows
of signoff/pending missed, and the phase margin of the drawn core alone from `signoff run
signoff/alcub_ota.toml` in the same run, which ended in SIGNOFF PASS. The offset and drift
rows are judged over 8 fixed-seed mismatch samples at the three corners that the
specification names for its offset rows, so ss_cold_bcs has no sample there. The limits are
those of signoff/alcub.limits.toml and signoff/alcub_ota.limits.toml and, for the background
mode, the project's own rows in signoff/alcub.toml. doc/datasheet.rst, generated from the same
run, gives every row.

| figure | limit | tt | ss_cold | ff_hot | ss_cold_bcs | source |
|---|---|---|---|---|---|---|
| whole circuit after self-trim, settling of both steps (top.settle_us) | <= 40 us | 6.59 | 7.53 | 6.65 | 6.44 | extracted core, other blocks schematic |
| settling to 1%, buffer mode, 0.6 <-> 0.9 V (settle.settle_us) | <= 40 us; stretch <= 20 us at tt | 6.56 | 7.29 | 6.62 | 6.21 | extracted core, other blocks schematic |
| overshoot of 10 mV steps, % of the step (small_step.overshoot_pct) | <= 10 % | 0.000 | 0.002 | 0.002 | 0.022 | extracted core, other blocks schematic |
| overshoot of 30-200 mV steps, % of the step (step_sweep.overshoot_pct) | <= 10 % | 0.014 | 0.013 | 0.015 | 0.076 | extracted core, other blocks schematic |
| unity-gain phase margin, vin 0.6 / 0.9 V (loop.pm_deg) | >= 55 deg | 83.2 / 82.8 | 84.1 / 82.9 | 82.5 / 82.1 | 83.2 / 81.1 | extracted core, other blocks schematic |
| open-loop DC gain, vin 0.6 / 0.9 V (loop.gain_db) | >= 80 dB | 103.8 / 102.5 | 111.4 / 108.6 | 88.0 / 93.3 | 111.4 / 108.6 | extracted core, other blocks schematic |
| residual offset after self-trim, 8 mismatch samples, worst (top.offset_mv) | <= 0.8 mV | 0.27 | 0.27 | 0.36 |  | extracted core, other blocks schematic |
| offset before trim, 8 mismatch samples (top.offset_raw_mv) | reported | -1.34 to 1.21 | -1.40 to 1.18 | -1.37 to 1.21 |  | extracted core, other blocks schematic |
| power, calibration off, bias and IREF included (power.power_uw) | <= 20 uW at tt | 9.11 | 7.59 | 10.73 | 7.59 | extracted core, other blocks schematic |
| trim range, smaller excursion from mid-code (trim.range_mv) | >= 12 mV | 19.5 | 15.4 | 23.5 | 15.4 | extracted core, other blocks schematic |
| input noise at 10 kHz, `.noise` (noise.vn_nv) | <= 300 nV/rtHz at tt | 171 | 143 | 195 | 143 | extracted core, other blocks schematic |
| detector reads +/-0.2 mV of offset (det.sign_ok) | 1 | 1 | 1 | 1 | 1 | schematic (detector alone) |
| headroom beyond 4.4 kT/q, vin 0.6 / 0.9 V (bias.headroom_mv) | >= 50 mV | 184 / 184 | 175 / 175 | 64 / 65 | 175 / 175 | extracted core, other blocks schematic |
| bias current error, vin 0.6 / 0.9 V (bias.bias_err_pct) | <= 10 % | 4.8 / 4.9 | 3.9 / 3.9 | 8.3 / 8.3 | 3.9 / 3.9 | extracted core, other blocks schematic |
| model's settling time against the transistors (model.settle_err_pct) | <= 15 % | 1.77 | 10.05 | 3.77 | 13.73 | model, fed by block runs on the extracted core |
| model's worst residual offset over the trim range (model.offset_mv) | <= 0.8 mV | 0.354 | 0.285 | 0.422 | 0.284 | model, fed by block runs on the extracted core |
| model samples within 0.8 mV after self-trim, of 1000 (yield.within_pct) | stretch >= 99.5 % | 99.9 | 100.0 | 99.8 | 100.0 | model, spread from 16 seeded mismatch runs |
| model samples within 0.4 mV after self-trim, of 1000 (yield.within_04_pct) | reported | 98.5 | 99.1 | 97.0 | 99.1 | model, spread from 16 seeded mismatch runs |
| phase margin of the drawn core alone, vin 0.6 / 0.9 V (ota_loop.pm_deg, signoff/alcub_ota.toml) | >= 55 deg | 83.2 / 82.8 | 83.3 / 82.9 | 82.5 / 82.1 |  | extracted core, schematic bias and DAC |

The background mode's rows, from the same run:

| figure | limit | tt | ss_cold | ff_hot | ss_cold_bcs | source |
|---|---|---|---|---|---|---|
| residual offset after background cycles from a code found at the other end of the range, 8 samples, worst (drift.offset_mv) | <= 0.8 mV (design 0.4, 0.4, 0.5) | 0.27 | 0.27 | 0.36 |  | extracted core, other blocks schematic |
| the same before the cycles, with the stored code (drift.offset_frozen_mv) | reported | 0.44 | 0.66 | 1.02 |  | extracted core, other blocks schematic |
| VOUT's droop while held, 100 pF (hold.droop_uv) | <= 50 uV | 27.9 | 12.3 | **288** (open) | 11.6 | extracted core, other blocks schematic |
| VOUT's step when HOLD falls, code unchanged, 100 pF (hold.step_mv) | <= 0.1 mV | 0.026 | 0.007 | **0.294** (open) | 0.007 | extracted core, other blocks schematic |
| settling after HOLD falls, VIN steady or falling 0.3 V during the hold, 100 pF (hold.settle_us) | <= 40 us | 1.74 | 3.61 | 0.89 | 3.23 | extracted core, other blocks schematic |
| droop and step at 10 pF (hold.droop_uv, hold.step_mv) | reported | 279 uV, 0.26 mV | | 2846 uV, 2.91 mV | | extracted core, other blocks schematic |
| phase margin with HOLD high, both ranges, vin 0.6 / 0.9 V (loop.pm_deg) | >= 55 deg | 87.9 | 87.2 | 87.8 | 86.7 | extracted core, other blocks schematic |
| gain margin with HOLD high (loop.gm_db) | >= 10 dB | 19.2 | 20.5 | 18.6 | 18.2 | extracted core, other blocks schematic |
| ring of OUTA with HOLD high (ring.ring_mv) | <= 0.01 mV | 0.0001 | 0.0000 | 0.0001 | 0.0000 | extracted core, other blocks schematic |
| residual offset after self-trim with VIN at 0 V through the search (top.offset_mv) | <= 0.8 mV |  |  | 0.28 |  | extracted core, other blocks schematic |
| offset change per volt of supply at code 32 (trim.supply_mv_per_v) | reported | 0.19 | 0.11 | 0.25 | 0.11 | extracted core, other blocks schematic |
| hold switch R_on, range 0 / range 1, worst of 0.6-0.9 V (hold_switch.ron0_kohm, ron1_kohm) | reported | 1.67 / 0.40 | 7.25 / 1.80 | 0.78 / 0.19 | 7.25 / 1.80 | schematic (switch alone) |
| open switch's largest current into VOUT, OUTA 0.3-1.2 V (hold_switch.leak0_pa) | reported | 247 pA | 6.8 pA | 1902 pA | 6.8 pA | schematic (switch alone) |

The residual after background cycles equals the residual after the start-up search in every
sample's worst case, because tracking leaves the code where the search would and both are read
at VIN = 0.75 V. Every one of the 24 drift runs needed at most one step. The droop at ff_hot is
the open switch's leakage, about 23 pA over the 1.25 ms hold. At the largest swings of OUTA in
phase B (1.2 V) the switch leaks nanoamperes, but a tracking cycle keeps OUTA within 0.45-0.78 V
at ff_hot.

The logic and flow rows run once, with no process corner:

| figure | limit | value | source |
|---|---|---|---|
| failed checks of the logic bench (logic.failures) | 0 | 0 | Icarus, 4524 checks in 140 cases |
| outputs unknown after reset (logic.unknown_outputs) | 0 | 0 | Icarus, five reset cases |
| routing, antenna, rule-deck and timing violations (flow.violations) | 0 | 0 | stock flow, 217 cells |
| worst setup slack, slow and fast, 5% derate, 5 ns clock (flow.setup_slack_ns) | >= 0 ns | 0.531 (slow) | stock flow |
| worst hold slack, slow and fast, 5% derate (flow.hold_slack_ns) | >= 0 ns | 0.071 (fast) | stock flow |

The model's settling times are 5.68-6.58 us against 6.21-7.29 us on the transistors. The model
has no hold switch, so its error grows where R_on is largest: 1.8% at tt, 10.1% at ss_cold and
13.7% at ss_cold_bcs, where the switch's 7.2 kOhm adds 0.7 us to the 100 pF step (R55 in
doc/design_review.rst). Its input noise is 138-189 nV/rtHz against 143-195 nV/rtHz from
`.noise`. The detector's decision noise during phase B is estimated at 12.6-15.2 uV
input-referred, from `.noise` at an operating point, because ngspice has no periodic noise
analysis. The five planted faults were caught in the same run. The crossings ss at 1.32 V, ff
at 1.08 V and ff with wcs passives are run by `make crossings` outside CI, and
doc/crossings.rst records them, with the hold and switch benches at the crossings (ff at
1.08 V misses the droop row by far, because the gate PMOS sit only 0.18 V past off there).

![Self-trim and steps at typical](doc/top_tt.png)

The plot comes from `make top` (tt, extracted core, no mismatch). The search walks 32, 48,
40, 36, 34, 33 and ends on code 32. In each phase B the open-loop output runs towards a rail
at a rate set by the offset, and the detector reads the direction.

## Running it

The main job simulates the whole circuit at typical (power-up from 0 V, reset, self-trim, then
0.6 -> 0.9 -> 0.6 V steps into 100 pF) and plots it to build/top/top.png:

    make top

The tests run the pytest cases of the measures beside `signoff run` on each configuration in
signoff/, and print the pytest log and signoff/pending:

    make check

Both commands build what they need first (`make` installs the Python packages of
requirements.txt and builds the gm/ID tables, the Verilator library of the logic and the drawn
core's GDS). `.ci/run` calls `make check`. A CI run took 1841 s on 8 cores in a clean clone
(2026-12-25, commit 45b3e79), 41 s over the 30 minutes that CI aims at, and 1890 s at commit
1876769, which changes only the documents and the datasheet generator and gave the same
spec/values.csv. At 7a0ccb0, which changes only documents and the generator's text, it took
1993 s with the same figures. Most of it goes to the
whole-circuit runs (29 top runs, 24 drift runs and 6 hold runs, 6,800 s of the 13,500 s of
run time in the sign-off, timed from their run folders) and the 80 ring runs (3,400 s). One top run takes about 75 s of
ngspice analysis time on one core with the machine otherwise idle, and about 110 s when eight
run together.

Other targets: `make logic` runs the logic bench and reset test, `make flow` the stock flow,
`make crossings` the corner crossings outside CI, `make load-sweep` the loads between the
rows and beyond each range outside CI (build/load_sweep, doc/load_sweep.rst), and
`make datasheet` writes doc/datasheet.rst and its plots from the last `signoff run` in
build/signoff and from build/load_sweep. It stops with a message when build/load_sweep is
missing, so `make load-sweep` must run first.

## Sign-off

The project needs `signoff`, the project's tested sign-off command, installed on the
machine. Only SIGNOFF PASS, the last line of `signoff run`, is signed off. signoff/pending
lists every row and part of the specification that is not met or not built, with its reason,
and `make check` prints it. The list holds two rows of the background mode that are missed at
ff_hot, hold_droop and hold_step, after five recorded attempts at the hold switch
(doc/failures.rst, "Hold switch"), and the part of the later work that is not built yet: the
layouts of the bias cell, the trim DAC, the switches and the detector. signoff/alcub.toml
therefore ends in SIGNOFF OPEN, and signoff/alcub_ota.toml in SIGNOFF PASS. Every other row of
both configurations is met.
