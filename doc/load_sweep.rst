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

The ring and loop groups run at VIN = 0.6 and 0.9 V. With ``LOAD_SWEEP_JOBS=8`` the run took
about 15 minutes of wall time. Most of it goes to the ring bench of range1_below, whose 5 ns
time step meets a ringing output, and to the 34 step sweeps.

Results
-------

The run was made at commit 45b3e79 with ``make load-sweep LOAD_SWEEP_JOBS=8`` (extracted core,
other blocks schematic), on the amplifier with the clamp-driven anti-windup and the hold switch
closed between OUTA and the load. The hold rows of the loop and ring benches run in the same
groups with HOLD high, and the tables leave those runs out. Between the rows, each cell gives
the worst overshoot of the twelve steps of the sweep in % of its step and the slowest settling
to 1% of its own size in us.

===== ====== ============= ============= ============= =============
range load   tt            ss_cold       ff_hot        ss_cold_bcs
===== ====== ============= ============= ============= =============
0     22 pF  0.064 / 5.6   0.053 / 5.5   0.069 / 5.7   0.058 / 4.5
0     47 pF  0.028 / 5.6   0.028 / 5.7   0.034 / 5.6   0.029 / 4.7
0     150 pF 0.0094 / 6.0  0.11 / 7.0    0.011 / 6.1   0.19 / 6.2
1     150 pF 0.015 / 5.7   0.015 / 5.7   0.015 / 5.7   0.016 / 4.7
1     330 pF 0.0069 / 6.0  0.0071 / 6.1  0.0068 / 6.1  0.0043 / 5.2
1     470 pF 0.0049 / 6.8  0.005 / 6.8   0.005 / 6.9   0.013 / 6.2
1     680 pF 0.0034 / 8.2  0.014 / 8.5   0.0038 / 8.2  0.13 / 8.1
===== ====== ============= ============= ============= =============

Every load between the rows behaves like the rows at the range's ends. No step overshoots by
more than 0.19% (range 0 at 150 pF, ss_cold_bcs), and the slowest step settles in 8.5 us
(range 1 at 680 pF, ss_cold).

Beyond the ranges, the ring and the margins are the worse of the two input levels, and range 0
above 220 pF also gets the step sweep. A dash marks a load with no step sweep.

===== ====== =========== =========== =============================== ================ ========
range load   corner      ring mV p-p PM deg / GM dB                  overshoot %      settle us
===== ====== =========== =========== =============================== ================ ========
0     330 pF tt          0.00020     74.0 / 33.6                     –                –
0     330 pF ff_hot      0.00008     71.7 / 33.0                     –                –
0     330 pF ss_cold_bcs 0.00010     72.6 / 28.4                     –                –
0     470 pF tt          0.00031     71.1 / 33.9                     2.63 (up30_high) 12.2
0     470 pF ff_hot      0.00022     67.9 / 35.1                     3.94 (up30_low)  12.6
0     470 pF ss_cold_bcs 0.00076     70.9 / 28.4                     1.98 (up30_high) 14.6
0     1 nF   tt          0.00085     67.8 / 34.2                     2.79 (up30_high) 24.0
0     1 nF   ff_hot      0.0015      60.6 / 36.7                     4.74 (up30_low)  24.7
0     1 nF   ss_cold_bcs 0.011       71.1 / 28.4                     1.25 (up30_high) 30.4
1     2 pF   tt          246         no margin (unstable inner loop) –                –
1     2 pF   ff_hot      266         no margin (unstable inner loop) –                –
1     2 pF   ss_cold_bcs 179         no margin (unstable inner loop) –                –
1     10 pF  tt          101         no margin (unstable inner loop) –                –
1     10 pF  ff_hot      124         no margin (unstable inner loop) –                –
1     10 pF  ss_cold_bcs 75          86.9 / 29.5 at one VIN only     –                –
1     47 pF  tt          0.00004     87.7 / 18.4                     –                –
1     47 pF  ff_hot      0.00015     87.6 / 14.0                     –                –
1     47 pF  ss_cold_bcs 0.00005     86.5 / 19.4                     –                –
===== ====== =========== =========== =============================== ================ ========

Range 1 must not drive loads below 100 pF. It oscillates at 2 pF (179-266 mV p-p) and 10 pF
(75-124 mV). alcub.measure loop refuses its loop gain for a pole in the right half plane,
except at 10 pF and ss_cold_bcs at one input level, where the ring bench shows the oscillation.
At 47 pF range 1 is now stable (below 0.0002 mV of ringing, at least 14.0 dB of gain margin),
where it rang 29-35 mV p-p before the hold switch: the switch's R_on between OUTA and the load
keeps the light load off the output stage at high frequency. No row is run there.

Range 0 stays stable up to 1 nF, with at most 0.011 mV of ringing (1 nF, ss_cold_bcs), and its
phase margin falls with the load only to 60.6-74.0 deg (43.4-49.3 deg before the switch). The
step sweep overshoots 2.0-3.9% at 470 pF and 1.2-4.7% at 1 nF, worst on the 30 mV rising steps,
and settles within 14.6 us at 470 pF and 30.4 us at 1 nF. Range 1 is the range for those
loads, and no row of range 0 is run above 220 pF.
