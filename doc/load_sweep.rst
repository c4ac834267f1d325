Loads between and beyond the rows
=================================

The load-range rows of signoff/alcub.toml hold each range at a few loads. The margins and the
ring run in range 0 at 2, 5, 7, 10, 100 and 220 pF and in range 1 at 100 pF, 220 pF and 1 nF,
and the step sweep runs at the ends of each range. ``make load-sweep`` fills in loads between
those rows, and runs loads beyond each range, to show what a host gets when RANGE does not
suit its load. The run is kept out of CI and gates nothing. Its rows beyond the ranges are
missed, as expected, and every result stays in build/load_sweep, from which ``make datasheet``
writes the datasheet's section on loads outside the ranges.

Running it
----------

The run is one command::

    make load-sweep

It calls ``signoff sim signoff/alcub.toml BENCHES --corner CORNERS --at cload=... --at
load_range=... --samples 0 -j 2 --out build/load_sweep/GROUP`` once for each group below,
writes each group's log to build/load_sweep/GROUP.log and its exit status to
build/load_sweep/status. A group with missed rows exits 1 and is kept, and the target fails
only when a group leaves no values.csv. Every bench simulates the amplifier core from its
Magic extraction, with the other blocks as schematics.

================= ========== ===================== ===== ================================
group             benches    loads                 RANGE corners
================= ========== ===================== ===== ================================
range0_inside     step_sweep 22, 47, 150 pF        low   tt, ss_cold, ff_hot, ss_cold_bcs
range1_inside     step_sweep 150, 330, 470, 680 pF high  tt, ss_cold, ff_hot, ss_cold_bcs
range1_below      ring, loop 2, 10, 47 pF          high  tt, ss_cold_bcs, ff_hot
range0_above      ring, loop 330 pF, 470 pF, 1 nF  low   tt, ss_cold_bcs, ff_hot
range0_above_step step_sweep 470 pF, 1 nF          low   tt, ss_cold_bcs, ff_hot
================= ========== ===================== ===== ================================

The ring and loop groups run at VIN = 0.6 and 0.9 V. With ``LOAD_SWEEP_JOBS=6`` the run took
about 15 minutes of wall time. Most of it goes to the ring bench of range1_below, whose 5 ns
time step meets a ringing output, and to the 34 step sweeps.

Results
-------

The run was made at commit 742b290 with ``make load-sweep LOAD_SWEEP_JOBS=6`` (extracted core,
other blocks schematic), on the amplifier with the clamp-driven anti-windup. Between the rows,
each cell gives the worst overshoot of the twelve steps of the sweep in % of its step and the
slowest settling to 1% of its own size in us.

===== ====== ============= ============= ============= =============
range load   tt            ss_cold       ff_hot        ss_cold_bcs
===== ====== ============= ============= ============= =============
0     22 pF  0.082 / 5.6   0.083 / 5.4   0.083 / 5.7   0.061 / 4.3
0     47 pF  0.041 / 5.6   0.042 / 5.4   0.035 / 5.6   0.042 / 4.4
0     150 pF 0.012 / 6.0   0.014 / 5.9   0.014 / 6.1   0.014 / 5.3
1     150 pF 0.016 / 5.6   0.018 / 5.4   0.016 / 5.7   0.019 / 4.3
1     330 pF 0.0074 / 6.0  0.0082 / 5.9  0.0073 / 6.1  0.0087 / 5.2
1     470 pF 0.0054 / 6.8  0.0051 / 6.8  0.0056 / 6.9  0.0062 / 6.2
1     680 pF 0.0038 / 8.3  0.0035 / 8.5  0.0037 / 8.3  0.0043 / 7.9
===== ====== ============= ============= ============= =============

Every load between the rows behaves like the rows at the range's ends. No step overshoots by
more than 0.083% (range 0 at 22 pF), and the slowest step settles in 8.5 us (range 1 at
680 pF, ss_cold, a rising 200 mV step about 0.9 V). The overshoot falls and the settling time
grows as the load rises, in both ranges.

Beyond the ranges, the ring and the margins are the worse of the two input levels, and range 0
above 220 pF also gets the step sweep. A dash marks a load with no step sweep.

===== ====== =========== =========== =============================== ================ ========
range load   corner      ring mV p-p PM deg / GM dB                  overshoot %      settle us
===== ====== =========== =========== =============================== ================ ========
0     330 pF tt          0.00019     71.2 / 16.8                     –                –
0     330 pF ff_hot      0.00015     69.4 / 16.4                     –                –
0     330 pF ss_cold_bcs 0.00012     66.3 / 15.5                     –                –
0     470 pF tt          0.00029     65.0 / 16.8                     2.48 (up30_low)  11.7
0     470 pF ff_hot      0.00020     62.9 / 16.4                     3.91 (up30_low)  12.2
0     470 pF ss_cold_bcs 0.00011     59.3 / 15.4                     2.32 (up30_low)  11.4
0     1 nF   tt          0.00072     49.3 / 16.8                     5.74 (up30_low)  22.9
0     1 nF   ff_hot      0.0035      47.1 / 16.3                     6.43 (up30_low)  23.9
0     1 nF   ss_cold_bcs 0.00031     43.4 / 15.4                     4.90 (up30_low)  22.9
1     2 pF   tt          231         no margin (unstable inner loop) –                –
1     2 pF   ff_hot      270         no margin (unstable inner loop) –                –
1     2 pF   ss_cold_bcs 179         no margin (unstable inner loop) –                –
1     10 pF  tt          113         no margin (unstable inner loop) –                –
1     10 pF  ff_hot      130         no margin (unstable inner loop) –                –
1     10 pF  ss_cold_bcs 88          no margin (unstable inner loop) –                –
1     47 pF  tt          35.3        no margin (unstable inner loop) –                –
1     47 pF  ff_hot      35.2        -121.6 / -7.7                   –                –
1     47 pF  ss_cold_bcs 29.2        no margin (unstable inner loop) –                –
===== ====== =========== =========== =============================== ================ ========

Range 1 must not drive loads below 100 pF. It oscillates at every load and corner of the run,
with 179-270 mV p-p at 2 pF, 88-130 mV at 10 pF and 29-35 mV at 47 pF. alcub.measure loop
refuses its loop gain for a pole in the right half plane, except at 47 pF and ff_hot, where
the loop gain has none and gives a negative phase margin, so there the whole loop is unstable.

Range 0 stays stable up to 1 nF, with less than 0.004 mV of ringing, but its phase margin
falls with the load, from 66.3-71.2 deg at 330 pF to 59.3-65.0 deg at 470 pF and 43.4-49.3
deg at 1 nF (the rows ask 55 deg). The gain margin stays at 15.4-16.8 dB. The step sweep
overshoots 2.3-3.9% at 470 pF and 4.9-6.4% at 1 nF, worst on the 30 mV rising steps, and
settles within 12.2 us at 470 pF and 23.9 us at 1 nF. Range 1 is the range for those loads,
and no row of range 0 is run above 220 pF.
