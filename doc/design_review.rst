Design review
=============

The plan was reviewed once before design work, by reading and arithmetic, against its
requirements. The table keeps each fault found, the fix that went into the plan, and the
test or run of this project that covers it. No limit of the specification was eased by a fix.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - One code steers a unit from TB to TA, so it moves the load current difference by
       2 I_LSB and the offset by 2 I_LSB/Gm1. Sized as step x Gm1 the step was 1.0 mV at
       tt and 1.2 mV at ff_hot.
     - high
     - I_LSB = step x Gm1 / 2, step about 0.6 mV at tt.
     - ``trim`` bench prints ``step_mv`` at every corner of ``signoff run``.
   * - R2
     - A sign-only search stops on the last code before the zero crossing, so the residual
       spans a whole step, and six bits cannot meet both the trim range and the residual
       limit over temperature.
     - high
     - A half cell (I_LSB/2) sits on TB while CAL and on TA after DONE, so the trim
       applied in buffer mode lies half a step above the last code that the search
       tested, and the residual is within half a step. The top bench prints the residual as a
       magnitude (``offset_mv``).
     - Row ``offset_trimmed`` (8 samples, 3 corners) of ``signoff run``, and the cases of
       the ``logic`` bench with offsets just above and just below each code boundary (row
       ``logic_bench``).
   * - R3
     - Parking the detector's AC-coupled input node with a device to a rail leaks up to
       1.1 nA at ff_hot, which flips decisions below 1.3 mV of offset.
     - high
     - The node touches only the coupling capacitor, the inverter gate and the AZ switch.
       It is parked by closing AZ and pulling the inverter's output while DETEN is low.
     - ``det`` bench (own row ``det_sign``): ramps equal to +/-0.2 mV of offset read with
       the right sign at every corner.
   * - R4
     - Settling measured against the output's own final value reads a slow tail as fast,
       an output that never moves as 0 us, and a part stuck in CAL as passing.
     - medium
     - Band centred on VIN's final value plus the pre-step offset, a window of at least
       twice the limit, and no figure without a half-step crossing, a band exit and a final
       value within 1% of the target.
     - ``tests/test_measure.py`` (exponential, slewed ramp, slow tail, stuck trace, clipped
       step, swapped edges, both orders, garbled and missing input).
   * - R5
     - In d_cosim the two-state model sees no falling edge on an RST_N that is low from
       time zero, so a reset released before the first rising clock never acts.
     - medium
     - RST_N is held low across two rising clock edges after VDD and IREF settle. The top
       bench prints no figure unless the first decision began at 100000 with CAL = 1 and
       DONE rose with CAL low.
     - ``top`` bench through ``python3 -m alcub.measure top`` and its pytest cases, and
       the Icarus reset test of the ``logic`` bench with a release before the first edge
       (row ``logic_reset``).
   * - R6
     - At VIN = 0.9 V and VDD = 1.08 V the input pair keeps only 75-85 mV of Vds, which
       halves the first-stage gain.
     - medium
     - Input pair Vds of at least 120 mV there, with the pair near W/L = 1 and a sparser
       load. The loop bench prints ``vds_in_mv``.
     - ``loop`` bench at vin = 0.6 and 0.9 V at every corner (127 mV at ss_cold). The
       crossing run at ff, 85 C, 1.08 V was run once outside CI and gave 190 mV.
   * - R7
     - With 63 DAC unit instances and a fine time step one top run takes 4-10 min, so the
       mismatch rows alone overrun the CI time.
     - low
     - DAC bits are one device each (2^k units) in simulation, and the top deck's maximum
       step is 1 us. One top run must stay within 3 min of CPU.
     - The top run prints its CPU time into its log. The README records the CI time.

Review of the first cut
-----------------------

The first cut was reviewed on the schematic, by its netlists, its waveforms and runs of every
block's bench at the three corners and at four corner crossings. Every binding row was met, and
the faults below were found. Their runs and figures before and after are in doc/crossings.rst
and doc/failures.rst.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R8
     - The slew-rate enhancer tripped on 10 mV steps, which overshot 14.7% at tt and 52.5% at
       ss_cold. At ss, 1.32 V, -40 C the 0.3 V step rang at about 1 MHz and took 10 us.
     - high
     - The enhancer compares a copy of M8 with two bias units, so it acts only once M8 falls
       below a quarter of its rest current, and a diode on the boost node limits its pull-up
       to 10 uA. The output stage runs at twice its sized current, and CC1 went from 3.6 to
       5.0 pF after the small step still overshot 14.5% at ss, -40 C with bcs capacitors.
     - Own row ``small_step_overshoot`` (benches/small_step.sp, at most 10% of a 10 mV step)
       at every corner, the fourth corner ss_cold_bcs included. Settle and small_step at the
       four crossings (``make crossings``).
   * - R9
     - The settling measure read a ring that never settles as 189 us with exit status 0, read
       1 us rows about 0.1 us late, and took truncated numbers.
     - medium
     - The output must stay in the band for 20 us before the window ends, the band exit is
       interpolated on the log of the error, and every field must have the file's wrdata form.
     - tests/test_measure.py: ringing that never stays in the band, dwell too short and long
       enough, exit between coarse rows, truncated and cut numbers, unterminated last row.
   * - R10
     - Once alcub_ota has its layout key, a patch to its netlist reaches no simulation and only
       fails LVS.
     - medium
     - The circuit fault is aimed at a block that stays schematic, and the drawn core's fault at
       its layout script.
     - Fault ``det_zero_polarity`` (zeroing gates with inverted controls, caught by
       ``det_sign``) in signoff/alcub.toml, fault ``pair_gate_swap`` (one input finger on the
       wrong input, caught by LVS) in signoff/alcub_ota.toml.
   * - R11
     - The tail cascode ran in triode at ss_cold, the NMOS sinks kept 16-36 mV beyond vdss at
       ff_hot, the DAC tail moved I_LSB by -11% to +14%, and the VBPC leg ran up to 66% high.
     - high
     - One 1/48 um NMOS unit for VBN, because this kit's NMOS keeps a large DIBL. VBNC is a
       replica of the reference stack, so every cascoded copy sits at VBN. The tail has no
       cascode (its drain is 0.29 V at ss_cold with VIN = 0.6 V). The DAC tail is 1/32 um.
     - Own rows ``headroom`` (at least 50 mV beyond 4.4 kT/q) and ``bias_error`` (at most 10%)
       of benches/bias.sp at every corner, VIN 0.6 and 0.9 V. Device table in
       doc/crossings.rst.
   * - R12
     - The det bench stopped with "Timestep too small" at ss, 1.08 V, -40 C with bcs passives.
     - medium
     - The solver's largest step spanned the detector's 0.1 us decision edge. The bench now
       holds it to 0.05 us.
     - ``det_sign`` at every corner, the fourth corner ss_cold_bcs included.
   * - R13
     - In buffer mode the operating point converged only with a nodeset, and ngspice silently
       took a transient point.
     - low
     - Every bench with ``op``, ``.ac`` or ``.noise`` starts both amplifier inputs and the
       output at the buffer's level.
     - Logs of loop, trim, noise and bias at the three corners show no fallback.

Review of the amplifier and bias change
---------------------------------------

The change made for R8 and R11 (tail without a cascode, 1/48 um NMOS units, the replica VBNC
leg, the output stage at twice its current and the new enhancer) was reviewed from the
specification and the change alone, with schematic runs of the buffer at eight corners
(operating points, trim codes, loop gain, steps, start-up at ss_cold and recovery from an
overload). Mismatch, noise, the calibration loop and the extracted core were not part of it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - Rising steps of 30 to 200 mV overshoot. At ss_cold a 0.60 to 0.63 V step cuts M8 off,
       v2 winds up to VDD, and the enhancer's pull-up turns on about 0.8 us late, so OUT peaks
       62% above its final value (57% at 50 mV, 34% at 100 mV). The 10 mV and 0.3 V steps
       stay inside their rows.
     - medium
     - A clamp holds v2 within about 180 mV of its rest level, at a level that a replica of
       M8's current density sets, so M8 never cuts off for long. Stage 2 runs at 3 uA, and
       the enhancer's pull-up has 0.3 um fingers and its boost node is drawn away from v2 and
       the mirror node. The worst rising step overshoots 5.7% (ss_cold_bcs, extracted).
     - Own row ``step_overshoot`` (benches/step_sweep.sp, at most 10% of 30, 100 and 200 mV
       steps) at every corner.
   * - R15
     - The estimated wire capacitors were removed from cells/alcub_ota.spice, while the
       specification simulates schematics with estimated wire loads.
     - low
     - None. Every bench simulates the drawn core's extraction, and the netlist serves LVS,
       where an ideal element fails.
     - The layout key of alcub_ota in signoff/alcub.toml, and the LVS of
       signoff/alcub_ota.toml.

The review found these sound, from its own runs: the tail current (399-433 nA over eight
corners, 4.8% over the input range at ss_cold), the trim range (at least 15.0 mV each way)
and step (0.48-0.76 mV), phase margin 76-80 deg and DC gain at least 86.1 dB with CC1 at
3.6 pF, power 6.0 uW at tt, the enhancer off at rest at every corner (M8 at least 2.8 times
its threshold), the bias settling within 17.4 us of power-up at ss_cold, and recovery from an
output overload within 6.8 us.

Review of the v2 clamp
----------------------

The fix of R14 (the v2 clamp with its replica stack, stage 2 at 3 uA and the shorter enhancer
devices) was reviewed the same way, from the specification and the change alone, with
schematic runs at the four corners and the three crossings: operating points at VIN 0.6, 0.75
and 0.9 V, loop gain, one transient of 18 steps of 10-300 mV both ways, noise at tt and
ss_cold, and start-up at ss_cold_bcs and ff_hot. It found no case that misses a row, and three
faults in the comments. Its runs were made on the clamp with the cascode that R18 removed.
The configuration's rows were run again after the removal.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - The netlist said MREF runs at 12 times MC's density. At tt MREF carries 1.06 nA and MC
       1.02 nA a square, so they share one density and MREF is 12 times MC's size.
     - low
     - Comment corrected.
     - Reading of cells/alcub_ota.spice.
   * - R17
     - The netlist gave MC 4-5 nA at rest. Over the corners and the input range it carries
       3.5 nA (ff, 0.6 V) to 6.6 nA (ss, 1.32 V, -40 C, 0.9 V), because v2's rest level moves
       about 6 mV with the input.
     - low
     - Comment corrected.
     - Reading of cells/alcub_ota.spice.
   * - R18
     - The cascode of the clamp's sink sat in triode at ss_cold (clamp node 0.264 V, 3 mV above
       the cascode's source).
     - low
     - The cascode is gone. The unit alone carries 8.3% more than 50 nA at ff_hot, which moves
       the clamp level by about 3 mV.
     - Own rows ``headroom`` and ``bias_error`` of benches/bias.sp, which now include the
       clamp's unit.

Found sound by the same runs: rising and falling steps of 10-300 mV overshoot at most 0.33%
at all seven corners (50-55% for 30 mV steps at ss_cold_bcs without the clamp), the 0.3 V
step settles within 7.65 us, phase margin 78.8-83.1 deg with 14.8-16.7 dB of gain margin, DC
gain at least 85.4 dB, noise 168.8 nV/rtHz at tt, power 8.54 uW at tt, and the clamp can only
sink current from v2, so it cannot latch. The mismatch of the replica MA against M8 was not
simulated (about 3.3 mV of Vsg at one sigma, from the kit's matching figure, which would put
MC near 10 nA at three sigma), and recovery from a railed output was left to the whole-circuit
bench, where the output rails in each phase B of the calibration.

Review of the reset synchroniser and the phase gates
----------------------------------------------------

The calibration logic gained a two-stage reset synchroniser, and AZ and PHB became clock gates
whose enables come from registers, in place of gates that decoded the clock level. The change
was reviewed by its own SystemVerilog reading in Icarus and Verilator, a Yosys and abc mapping
onto the kit's cells, and OpenSTA with the stock SDC at a 500 us period and a 5% derate. Nothing
was placed or routed for the review, and no ngspice run was made.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R19
     - The order of AZ and PHB at the falling edge is set by the mapping and the load. abc maps
       PHB to a nor2b of the clock with no inverter and AZ through an inverter, so at 5 fF PHB
       rises 15-31 ps before AZ falls (slow to fast), and at 20 fF the order flips.
     - medium
     - No interlock in the logic, which synthesis would remove. The overlap is bounded by the
       gate skew (under about 0.3 ns) and moves OUT by about 2 uV, far below what the detector
       resolves. The claim that PHB always rises after AZ falls was dropped.
     - The ``logic`` bench checks the zero-delay order. No gate-level simulation with delays
       was run.
   * - R20
     - STA checks no gate fed by the clock. The outputs drive ports, so no clock-gating check is
       inferred, and PHB could glitch where its enable rose with the clock (about 116 ps of
       clock-to-Q against 42 ps of gate delay at fast, less the tree's skew). The stock 100 us
       input delay on DOUT hid the hold path into the trim registers.
     - medium
     - Each enable rises only at the edge at which its gated level rises and falls only at the
       edge at which it falls, so both inputs of the gate move the same way and the output
       switches once. PHB is the inverted clock gated by a falling-edge enable and by CAL,
       AZ the clock gated by an enable that only a falling edge clears. DOUT gets a minimum
       input delay of 60 ps, below the 68 ps by which DOUT falls after DETEN at ff, 1.32 V
       (flow/det_response.sp).
     - The ``logic`` bench's monitor of zero-width pulses on AZ and PHB, and row
       ``flow_hold``.
   * - R21
     - An Icarus reset test that starts rst_n at 0 by declaration sees no falling edge, so a
       release at 20 us leaves CAL, DONE, trim and PHB unknown for good.
     - medium
     - The reset test drives rst_n high at time zero and low at 1 ns, and keeps the case
       held low from time zero across two edges.
     - Row ``logic_reset`` (three reset cases in Icarus).
   * - R22
     - In Verilator's two-state model the falling-edge register behind AZ takes its reset only
       at the first falling edge, so AZ is low, not high, for the first 250 us of reset.
     - low
     - None needed, because reset is held well beyond it. Noted in the RTL.
     - The whole-circuit bench.
   * - R23
     - The whole-circuit bench released rst_n in the same 50 ns as the clock's falling edge, not
       in the low phase as its comment said.
     - low
     - Release at 675 us. DONE is at 5050 us, 200 us before the first step.
     - The whole-circuit bench.

Found sound by the same runs: every phase A and phase B of the six bits is whole, DONE comes
with CAL, DET_EN and PHB low and the code frozen, a reset asserted in either phase of a search
restarts it cleanly, and a release near an edge costs at most one more edge. The longer
whole-circuit run simulates 5.7 ms in place of 4.7 ms.

Review of the load ranges
-------------------------

The signed-off design was run at loads from 2 pF to 1 nF on its extracted core, and three faults
of the part in use were found (D3, D4, D7). The change that answers them (the stage-3 mirror in
1/1 um fingers with its node drawn short, and a static RANGE pin whose range 1 raises Gm3 for
220 pF to 1 nF) was then reviewed from the specification and the change alone, with about 100
schematic runs of the whole buffer at tt, ss_cold, ff_hot and ss_cold_bcs, with the drawing's
wiring capacitance added and with its extraction, and with synthetic loops for the margin
reader. Mismatch, calibration, noise and a new drawing were not part of it. R24 to R33 are its
findings.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D3
     - With 3, 5 or 7 pF on the output the drawn core oscillated near 3-4 MHz after a 10 mV
       step (33/24/11 mV p-p at tt, 47/34/20 mV at ff_hot). The schematic rang below 0.1 uV,
       and the drawing's 76 fF on the stage-3 mirror node alone made it oscillate.
     - high
     - M9 and M10 in 1/1 um fingers (a quarter of the gate), and the mirror node drawn as a
       short local net (7.6 fF extracted). The ring at 2-7 pF is at most 0.14 uV at every
       corner on the new drawing.
     - Rows ``range0_ring`` (2, 5, 7 pF), ``range0_phase_margin`` and ``range0_gain_margin``
       (2, 5, 7, 10, 100, 220 pF), every corner, extracted core. doc/failures.rst has the runs.
   * - D4
     - At 1 nF the phase margin was 45-46 deg.
     - medium
     - Range 1 (RANGE high) adds a stage-3 slice and a push-pull pull-up (R24, R28, R29).
     - Rows ``range1_phase_margin``, ``range1_gain_margin``, ``range1_settle``,
       ``range1_small_step``, ``range1_ring`` and ``range1_power``, extracted core.
   * - D7
     - The loop bench's gain margin missed a narrow resonance: at 20 points a decade its phase
       test never fired, and it read 56-64 dB at 3-5 pF while the part oscillated.
     - medium
     - The loop bench sweeps 200 points a decade to 100 MHz and writes the complex loop gain.
       ``alcub.measure loop`` takes the gain margin wherever Im L changes sign with Re L
       negative, with 1/L interpolated between rows, and the phase margin at each 0 dB
       crossing, the smallest of each. The denser sweep alone does not see D3 (R26).
     - pytest cases of alcub/measure.py (one and two poles, a narrow resonance, both wraps,
       both orders of two crossings, missing and garbled files).
   * - R24
     - Extra range-1 fingers switched at their sources leave their gates on TB and the mirror
       node in range 0. At ff_hot, 100 pF, stage 3 at three times, the DC gain fell to
       79.2 dB at VIN 0.75 V and 76.5 dB at 0.6 V (85.1-87.5 dB without them), because the
       off M11 fingers still load TB with their gate tunnelling.
     - high
     - M11 is not scaled in range 1, and the range-1 slice has its own mirror node (mirror1)
       and its gates behind a PMOS switch from v2, parked at VDD in range 0. TB and the
       mirror node carry nothing of range 1.
     - Row ``dc_gain`` (VIN 0.6 and 0.9 V, every corner, extracted core with range 1 drawn).
   * - R25
     - The same source-switched fingers left M10's extra gates on the mirror node: range 0 at
       ss_cold_bcs, 2 pF read 9.3 dB of gain margin at VIN 0.75 V and 6.1 dB at 0.9 V.
     - high
     - As R24: the slice's mirror node is its own.
     - Row ``range0_gain_margin`` at ss_cold_bcs and both input levels.
   * - R26
     - The complex-gain reader could not see D3. On the first drawn core at 3 pF the phase
       turns up from -125 to +37 deg through a peak at 4.22 MHz (-6 dB): a right-half-plane
       pole pair of the inner loops, which stay closed when INN is broken. L never crosses
       the negative real axis, so the reader gave 87.6 deg and no gain margin while the part
       rang at 36 mV.
     - high
     - The reader refuses a loop whose phase rises by more than 90 deg over the octave around
       a peak of |L|, so the row gets no figure and fails. The ring bench backs the margins at
       the light loads.
     - pytest cases with a right-half-plane pair (Q 5 and 50) and the first drawn core's 3 pF
       sweep (tests/cases/loop_drawn_core_3pf.dat), which must fail; row ``range0_ring``.
   * - R27
     - A gain margin interpolated on dB and phase reads a sharp resonance optimistically: a
       Q 50 pair with 3.0 dB of margin read 3.3-10.3 dB at 100 points a decade.
     - medium
     - 1/L is interpolated between rows, which is linear in frequency near a pole pair.
     - pytest case: the Q 50 pair on a grid shifted five ways reads 3.0 +/- 0.3 dB.
   * - R28
     - Stage 3 at three times in range 1 overshot 15.6% (tt) and 19.0% (ss_cold) on 10 mV steps
       into 1 nF, because the step asks about 9-12.5 uA of pull-up against 6.6 uA at rest, and
       stage 3 pulls up only by letting M10 go.
     - medium
     - Range 1's slice is twice the old stage 3, and a pull-up (M15e, M14e) carries a fixed
       0.9 uA less a copy of M8, so it rises as the slice lets go. 17.96-18.64 uW at tt.
     - Rows ``range1_small_step`` and ``range1_power``.
   * - R29
     - Range-1 DC gain at ff_hot fell below 80 dB with M11 scaled (79.3 dB at VIN 0.75 V,
       76.6 dB at 0.6 V), and no row judged it.
     - medium
     - M11 is not scaled (R24). The DC gain in range 1 at 1 nF is read by the row below.
     - Row ``range1_dc_gain`` (VIN 0.6 and 0.9 V, every corner).
   * - R30
     - The plan's figures were taken at VIN 0.75 V and three corners. The DC gain is worst at
       VIN 0.6 V and the gain margin at 0.9 V and ss_cold_bcs.
     - medium
     - Every margin and ring row runs at VIN 0.6 and 0.9 V and at all four corners.
     - The range rows of signoff/alcub.toml.
   * - R31
     - The mirror node's wiring is a hard limit: 13.6 / 9.9 / 3.4 dB of gain margin at 25 /
       50 / 76 fF (ss_cold_bcs, 2 pF, VIN 0.9 V).
     - medium
     - The mirror node is drawn as a short local net (7.6 fF), and range 1 adds nothing to it.
     - Row ``range0_gain_margin`` at ss_cold_bcs, extracted core.
   * - R32
     - The plan read its DC gain at 1 Hz (101.4 dB against 106.2 dB from 0.1 Hz).
     - low
     - The loop bench reads the DC gain at 0.1 Hz.
     - Row ``dc_gain``.
   * - R33
     - The margin reader accepted a loop with its sign swapped (93.6 deg) and a loop that never
       reaches 0 dB read a 152 dB gain margin.
     - medium
     - The reader fails unless Re L is positive and |L| above 1 at the sweep's start, and
       unless |L| crosses 0 dB.
     - pytest cases of a swapped sign and of a loop that starts below 0 dB.

The review found these sound, from its own runs: wiring capacitors to ground stand in fairly
for the extraction's couplings (17.57 against 17.46 dB at 3 pF, tt), the open pin (0.1 pF)
keeps 17.5-19.5 dB of gain margin, range 0 at 220 pF keeps 68.7 deg at ss_cold_bcs, the
switches drop at most 0.6 mV at rest and 6.7 mV during a 1 nF step, the off switches' leakage
moves the offset by 23 uV at ff_hot, the ring at 1 nF dies out (0.1 uV at tt), and a 5 ns gear
step damps a 4 MHz ring by only 0.3% a period, so the ring bench cannot hide an oscillation.

Review of the large-step change
-------------------------------

Large rising steps into the largest load of each range overshot, range 1 rang below its range,
and the loop reader passed one of those rings (D8-D10). The cause of D8 is wind-up of the first
stage while the pull-ups are saturated (doc/failures.rst, "Large steps into large loads"). The
first fix, an anti-windup PMOS driven from the enhancer's boost node, was reviewed from the
specification, the plan and the change alone, with about 330 schematic runs at the four
corners and the ff, 85 C, 1.08 V crossing: step sweeps at 2-220 pF in range 0 and 100 pF-1 nF
in range 1, repeated steps, ramps, loop gain, ring, small steps, settling, trim, power and the
whole circuit at ff_hot with eight mismatch samples. It found the faults R34-R39. The fix was
then redrawn to take its signal from the v2 clamp, and that design was reviewed again (R40
onward).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D8
     - Rising 30-200 mV steps overshoot 41.7-46.7% into 1 nF in range 1 at every corner and
       15.5-25.4% into 220 pF in range 0 (extracted core), while 100 pF in range 0 and 220 pF in
       range 1 stay below 0.001%.
     - high
     - Anti-windup from the v2 clamp's current into TB (MX, MXT, MXC, MWT, MWD, MAW).
     - Rows ``range0_step_overshoot`` (220 pF) and ``range1_step_overshoot`` (100 pF, 220 pF,
       1 nF), binding at 10%, and ``step_settle``, ``range0_step_settle`` and
       ``range1_step_settle`` at 40 us; the load sweep of ``make load-sweep`` between the rows.
   * - D9
     - The ranges met only at 220 pF, and RANGE high with 2, 10 or 47 pF rings 28-275 mV p-p.
     - medium
     - Range 1 holds from 100 pF, so the ranges overlap by a factor of two. The datasheet
       gives what each range does beyond its bounds.
     - The 100 pF point of every range-1 row; ``make load-sweep`` beyond the ranges.
   * - D10
     - The loop reader read 87.0 deg and 79.5 dB at ss_cold_bcs, 2 pF, RANGE high, VIN 0.6 V
       while the part rang 192 mV p-p, because the phase rose without a peak of |L|.
     - medium
     - The reader compares the phase with the minimum phase of |L| (Bode's gain-phase
       relation) and refuses an excess phase that rises by more than 90 deg, the mark of a pole
       in the right half plane. A ring row stands at every margin row's load.
     - pytest case tests/cases/loop_range1_2pf_ss_cold_bcs.dat (refused); rows
       ``range0_ring`` and ``range1_ring`` at every margin point.
   * - R34
     - The boost-driven MAW cut the DC gain at ff_hot to 77.0 dB (range 0, VIN 0.6 V) and
       80.5 dB in range 1. At rest the boost node sat 10.8 mV below VDD and followed TB with a
       gain of 57, so MAW's 1.5 nA of leakage acted as 2 uS on TB.
     - high
     - MAW is driven from the clamp through two mirrors with a 50 nA threshold each, so MWT
       holds its gate 11 mV below VDD at rest whatever TB does. 83.0 dB at ff_hot (schematic).
     - Rows ``dc_gain`` and ``range1_dc_gain`` at ff_hot.
   * - R35
     - The locked model row failed on the boost-driven MAW (23-25%), since the model had no
       anti-windup and the 100 pF step slowed from 6.0 to 8.0 us.
     - high
     - The model carries the anti-windup current (windup_copy, i_windup_threshold,
       windup_ratio from the netlist), and the clamp-driven path leaves the 100 pF step at
       6.6 us.
     - Row ``model_settle``.
   * - R36
     - The TB-v2-boost loop rang near 1 MHz while the enhancer sat in its linear range: v2
       65-77 mV p-p on a 0.3 V ramp over 20 us into 1 nF, VOUT ripple 1.6-1.8 mV p-p.
     - medium
     - The clamp-driven path closes its loop through the clamp's low impedance, so TB is its
       only slow pole. The same ramp gives 15-17 mV p-p on v2 with no ringing (schematic).
     - Schematic ramp runs recorded in doc/failures.rst; no row.
   * - R37
     - MAW's leakage moved the offset by 0.39 mV from 27 C to 85 C at ff, half of the 0.8 mV
       budget for a code kept across temperature.
     - medium
     - The new MAW is W/L 1 and its gate sits at VDD, about 0.2 nA at ff_hot.
     - The offset rows after trim; the drift bench of the background mode, which is not built
       yet.
   * - R38
     - The 0.3 V step into 1 nF settled in 15.2-16.8 us instead of 12.4-13.0 us.
     - low
     - None needed against 40 us.
     - Row ``range1_settle``.
   * - R39
     - Figures near their limits that the change did not cause: 6.3% on 10 mV steps into 220 pF
       at ss_cold_bcs, 11.8 dB of gain margin in range 1 at 100 pF (ss_cold_bcs, VIN 0.9 V),
       7.59 uA in range 0 at tt.
     - medium
     - None; each has its row.
     - Rows ``range0_small_step``, ``range1_gain_margin`` and ``range0_supply``.

The clamp-driven anti-windup was reviewed the same way, with about 140 schematic runs at the
four corners and the three crossings: step sweeps at 2-220 pF in range 0 and 100 pF-1 nF in
range 1, steps of 5-50 mV with and without MAW, ramps of 0.3 V over 2-20 us, stairs and short
pulses, loop gain at the worst corners, ring, small steps, settling, power, bias, the model,
operating points of the new path, and the whole circuit at every corner with eight mismatch
samples and at 1 nF in range 1. It found no row missed. In phase B the output reached 1.316 V
and recovered in about 10 us, the trimmed offset stayed within 0.314 mV, and the ramps showed no
ringing and no chatter of the windup node.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R40
     - Rising steps of 12-17 mV into 1 nF at ss_cold_bcs in range 1, sizes between the small
       step and the sweep, overshoot 8.83% on the schematic (0.885 to 0.9 V), and 7.51% on the
       extracted core. The anti-windup engages but changes it by only 0.16 points.
     - medium
     - None yet. The lever is the clamp level or the enhancer's release, not the anti-windup.
     - Extracted runs of 12-17 mV steps at ss_cold_bcs, 1 nF (5.76-7.51%), outside CI; the
       rows ``range1_small_step`` (10 mV) and ``range1_step_overshoot`` (30 mV up).
   * - R41
     - An 11 mV step into 220 pF at ss_cold_bcs in range 0 overshoots 8.09% (schematic), the
       same without MAW.
     - medium
     - None, it predates the change.
     - Row ``range0_small_step``.
   * - R42
     - MXC carries 12.5-14.5 nA at rest at ff_hot and ff_hot_low, not the 8.6 nA that the
       netlist said, through DIBL with its drain near VDD. MWT's 50 nA still wins by 3.4x and
       MAW leaks 0.25 nA.
     - low
     - The comment and the failure note give the right figure.
     - Rows ``dc_gain`` and ``range1_dc_gain`` at ff_hot.
   * - R43
     - Once on, MXC carries 1.26-1.72 times MX's current, where the model takes the size ratio.
     - low
     - None. The model still follows 30 mV steps into 1 nF at ss_cold_bcs (1.77% against
       1.91%), and without the term it gives 14.6%.
     - Rows ``model_settle`` and ``model_settle_range1``.
   * - R44
     - The failure note gave 16.1 us as the sweep's slowest step; that is the 0.3 V settle
       bench. The sweep's slowest is 11.2 us.
     - low
     - Corrected.
     - Rows ``range1_step_settle`` and ``range1_settle``.
   * - R45
     - The drawing still held the boost-driven MAW.
     - low
     - The drawing has the new path, and LVS matches.
     - ``signoff run signoff/alcub_ota.toml``.
   * - R46
     - The model's DC gain reads 109.4 dB at ff_hot, the loop bench 83.0-88.7 dB.
     - low
     - None. The model uses it only for the closed-loop final value (1/A below 4 ppm either
       way), and it leaves out M11's gate tunnelling, as the README says.
     - Row ``model_offset``.

Review of the background mode
-----------------------------

The background mode was built as the plan has it (architecture, "Background recalibration"),
with the findings of the plan's reviews each covered as below. Two of its budgets, the hold
switch's leakage (M1) and its on-resistance (M2), could not both be met on this kit, and the
switch that was built departs from the plan in its well and in the amplifier's range input.
That change was reviewed from the specification, the plan and the change alone, with schematic
runs of the hold, top and switch benches at tt and ff_hot and with the wells moved back to VDD
for comparison. It found R51-R53, and a second review of the fix found R54. Mismatch, latch-up, the well's own junction to the substrate
and the range 1 hold runs at ss_cold and ff_hot were not part of it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A code found at 85 C and kept at -40 C leaves up to 0.98 mV.
     - high
     - Background cycles move the code one step a cycle until it stays.
     - Row ``drift_residual`` (binding, 8 samples at tt, ss_cold and ff_hot, from a code found
       at the other end of the temperature and supply range) and ``drift_frozen`` (reported).
   * - D2
     - The trimmed offset moves with the supply (3.6 mV/V at ss_cold at the review).
     - medium
     - Background cycles follow a slow supply change; the figure is reported.
     - Row ``supply_sensitivity`` at every corner; the drift bench finds its code at the other
       end of the supply range too.
   * - D5
     - An operating point can fall back to a transient point unseen.
     - low
     - The drift bench reads both of ngspice's output streams and fails on "Transient op
       started".
     - pytest case tests/cases/drift_search_fallback.log; doc/failures.rst.
   * - D6
     - IFOM_s fell as the corners were closed.
     - low
     - None; reported.
     - The datasheet's load-range table, from the loop runs at tt and 100 pF.
   * - M1
     - The open switch must leak at most 4 pA at ff_hot (50 uV on 100 pF over 1.25 ms).
     - high
     - Not met, see R48: 288 uV at ff_hot. tt, ss_cold and ss_cold_bcs are met.
     - Rows ``hold_droop`` and ``hold_step`` (open in signoff/pending at ff_hot);
       ``hold_switch_leakage`` (reported).
   * - M2
     - R_on C_L must stay within 2 us at each range's largest load.
     - high
     - A wider gate closes in parallel in range 1. 1.6 us at 220 pF and 1.8 us at 1 nF at
       ss_cold with VIN at the held level.
     - Rows ``range0_settle`` and ``range1_settle`` with the switch in place;
       ``hold_switch_ron_range0`` and ``hold_switch_ron_range1`` (reported).
   * - M3
     - Hold budgets at 100 pF hide the 10 pF case.
     - medium
     - Rows at 100 pF bind; 10 pF is reported.
     - Rows ``hold_droop_10p``, ``hold_step_10p`` and ``hold_settle_10p``.
   * - M4
     - A reset during a cycle must raise HOLD with CAL.
     - medium
     - HOLD is CAL or a register that follows CAL at each falling edge, both set by reset.
     - Logic bench: a reset in each half period of a cycle; top bench measure: HOLD high
       through the search and falling at the falling clock edge after DONE.
   * - M5
     - The 0.4 mV design target is out of reach at ff_hot.
     - low
     - Targets 0.4 mV at tt and ss_cold, 0.5 mV at ff_hot.
     - The datasheet's drift table against the targets.
   * - R47
     - The PHB enable stayed high after the search, so at a background cycle's first edge CAL
       rose where PHB's gated clock fell. With 1 ns of clock skew at the gate that is a PHB
       pulse, in every background case of the logic bench (28 misses).
     - medium
     - The PHB enable follows CAL at each falling edge.
     - Logic bench skew monitor; tests/cases/logic_bench_skew_misses.log.
   * - R48
     - With gates at the rails, M1 and M2 cannot both be met. At ss -40 C the NMOS is off over
       0.6-0.9 V and the PMOS needs 8.5 um for 9 kOhm (76 kOhm um), while at ff 85 C each um of
       gate on VOUT leaks 3-6 pA through its gate overlap and its drain to the well, whatever L
       is. The first cut leaked 234 pA.
     - high
     - Gate PMOS in a well of their own near the held level (no body effect, 23 kOhm um),
       NMOS sized to balance the leakage. Four more attempts are in doc/failures.rst ("Hold
       switch"). The droop stays above 50 uV at ff_hot.
     - Rows ``hold_droop`` and ``hold_step`` (open at ff_hot).
   * - R49
     - With HOLD high in range 1 the amplifier drives only OUTA, and its range 1 slice has an
       unstable inner loop: the loop bench refused every corner (phase rising 143-179 deg at
       8-31 MHz).
     - high
     - OTA_RANGE from the switch cell, high only while RANGE is high and HOLD low.
     - Rows ``hold_phase_margin``, ``hold_gain_margin`` and ``hold_ring`` in both ranges.
   * - R50
     - In a tracking cycle OUTA swings down to 0.45 V, not the plan's 0.55 V.
     - low
     - None needed; the NMOS stay 0.45 V past off.
     - Rows ``hold_droop`` and ``hold_step``.
   * - R51
     - With the well on VIN, OUTA above VIN forward-biases the gates' drains. First hold after
       a stored code three steps off (code 29, ff_hot, VIN 0.6 V): OUTA at 1.23 V, VOUT moves
       18.7 mV on 100 pF and 166 mV on 10 pF, 312 nA into VIN.
     - high
     - The well follows the higher of VIN and OUTA. The same case moves VOUT 1.02 mV (VDD
       wells 1.14 mV). The steady droop at ff_hot rises from 193 to 288 uV.
     - Hold bench with ``code = 29`` at ff_hot, outside CI (doc/failures.rst).
   * - R52
     - With the well on VIN and VIN at 0 V through the start-up search, the amplifier feeds
       7.9 uA into VIN at ff_hot and the search ends on code 1 with 22.9 mV of offset.
     - high
     - As R51: code 32 and 0.278 mV at ff_hot.
     - Row ``offset_vin_low`` (top bench with VIN at 0 V until after DONE, every corner).
   * - R53
     - R_on is reported with VIN at the held level. With VIN 0.3 V above VOUT the well is at
       VIN and R_on at ss_cold, 0.6 V is 14 kOhm in range 0 (3.1 us at 220 pF) and 3.5 kOhm in
       range 1 (3.5 us at 1 nF).
     - low
     - None; that happens only at the start of a rising step, which the settle rows cover.
     - Rows ``range0_settle`` and ``range1_settle`` (16.5 us at 1 nF, ss_cold, schematic run).

   * - R54
     - OUTA swings far beyond the plan's 0.55-0.95 V in phase B while the code is still
       several steps off, and the well follows it up. Hold bench at ff_hot with a stored code
       29 (VIN 0.6 V): OUTA 0.60-1.24 V and VOUT moves 1.02 mV in the first hold; code 35:
       OUTA down to 0.04 V and 0.2 mV. With OUTA at 1.24 V the open switch leaks 4.5 nA into
       VOUT.
     - medium
     - None now. Tracking from a code within a step keeps OUTA within 0.45-0.78 V at ff_hot,
       the case that the droop row binds, and the wells on VDD gave 1.14 mV in the same case.
       The switch bench now sweeps OUTA over 0.3-1.2 V.
     - Row ``hold_switch_leakage`` (reported, OUTA 0.3-1.2 V); hold bench with ``code`` 29 and
       35 at ff_hot, outside CI.

   * - R55
     - The model has no hold switch, so its settling error grew where R_on is largest: 10.1%
       at ss_cold and 13.7% at ss_cold_bcs against 4.6% and 5.0% before the switch, where
       7.2 kOhm adds 0.7 us to the 100 pF step (CI run at 45b3e79). The range 1 figure
       (reported) reads 34.8% and 41.2% there.
     - medium
     - None yet. The model's output load needs the switch's R_on in series, from a block run.
     - Row ``model_settle`` (limit 15%); ``model_settle_range1`` (reported).
   * - R56
     - Documents claimed hold settling for either VIN step direction and model settling within
       8%; the bench steps VIN down only; model error reaches 13.7%.
     - low
     - Statements narrowed to the runs.
     - Row ``hold_settle``; README; datasheet.

The change to the well (R51, R52) was reviewed once more in the same way. It found R54 and
confirmed that settling at 220 pF in range 0 at ss_cold does not depend on where the floating
well was left (9.35, 9.11 and 9.33 us on repeated steps), that the well floats within 0.1 V of
the signal in buffer mode, and that the tie devices put 9 pA into VIN at ff_hot while OUTA
equals VIN and up to 1 nA during a cycle. Neither review could check latch-up: the kit's MOS
model has no well-to-substrate junction or vertical PNP, and the floating well is the base of
PNPs with emitters on OUTA, VOUT and VIN. That is left for the drawn switch, with the well's
own tap.

The first review found these sound, from its own runs: a code found in range 0 serves range 1 (at
most 4.2 uV apart at code 32 at tt, ss_cold and ff_hot), the range 1 hold bench at tt (27.9 uV
and 2.8 uV of droop at 100 pF and 1 nF, 3.3 us of settling), OUTA's spikes at the CAL edges
(about 50 ns, negligible charge), VIN driven with the supply ramp (code 32 at tt and ff_hot),
forward bias on falling steps in buffer mode (0.76 nA), a RANGE change while held, and the
logic's PHB enable, reset and LOAD paths.
