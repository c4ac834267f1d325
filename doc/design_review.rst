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
     - Row ``offset_trimmed`` (8 samples, 3 corners) of ``signoff run``. The logic-bench
       case with an offset just above and just below a code boundary is not built yet
       (the logic bench is listed in ``signoff/pending``).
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
     - ``top`` bench through ``python3 -m alcub.measure top`` and its pytest cases. The
       Icarus reset test with a release before the first edge is not built yet (listed in
       ``signoff/pending``).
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
