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

The ring and loop groups run at VIN = 0.6 and 0.9 V. The run took 2099 s of wall time on two
cores. Most of it goes to the ring bench of range1_below, whose 5 ns time step meets a
ringing output (up to 155 s of ngspice analysis time a run), and to the 34 step sweeps (29-58 s
each).

Results
-------

The run was made at commit dcd81f5 with ``make load-sweep`` (extracted core, other blocks
schematic). Between the rows, each cell gives the worst overshoot of the twelve steps of the
sweep in % of its step and the slowest settling to 1% of its own size in us.

===== ====== ============ ============ ============ ============
range load   tt           ss_cold      ff_hot       ss_cold_bcs
===== ====== ============ ============ ============ ============
0     22 pF  0.067 / 5.6  0.077 / 5.4  0.076 / 5.7  0.055 / 4.4
0     47 pF  0.041 / 5.8  0.036 / 5.7  0.039 / 5.8  0.037 / 4.8
0     150 pF 0.012 / 7.4  0.013 / 7.7  0.011 / 7.4  0.013 / 6.8
1     150 pF 0.012 / 5.6  0.018 / 5.4  0.016 / 5.7  0.019 / 4.5
1     330 pF 0.0075 / 6.6 0.0085 / 6.6 0.0074 / 6.5 0.0091 / 5.8
1     470 pF 0.0053 / 7.6 0.0061 / 7.8 0.0054 / 7.5 0.0067 / 7.1
1     680 pF 0.0037 / 9.2 0.0031 / 9.6 0.004 / 8.9  0.0047 / 8.8
===== ====== ============ ============ ============ ============

Every load between the rows behaves like the rows at the range's ends. No step overshoots by
more than 0.077% (range 0 at 22 pF, ss_cold, a rising 30 mV step about 0.9 V), and the slowest
step settles in 9.6 us (range 1 at 680 pF, ss_cold, a rising 200 mV step about 0.9 V). The
overshoot falls and the settling time grows as the load rises, in both ranges.

Beyond the ranges, the ring and the margins are the worse of the two input levels, and range 0
above 220 pF also gets the step sweep. A dash marks a load with no step sweep.

===== ====== =========== =========== =============================== ================ =================
range load   corner      ring mV p-p PM deg / GM dB                  overshoot %      settle us
===== ====== =========== =========== =============================== ================ =================
0     330 pF tt          0.000148    71.5 / 16.5                     –                –
0     330 pF ff_hot      0.000128    70.2 / 16.2                     –                –
0     330 pF ss_cold_bcs 0.000129    66.7 / 15.2                     –                –
0     470 pF tt          0.00015     65.5 / 16.5                     2.77 (up30_high) 14.1 (up200_high)
0     470 pF ff_hot      0.00014     64.1 / 16.2                     2.13 (up30_low)  13.6 (up200_high)
0     470 pF ss_cold_bcs 0.000117    59.8 / 15.2                     2.88 (up30_high) 13.8 (up200_high)
0     1 nF   tt          0.00124     49.8 / 16.4                     3.58 (up30_low)  22.6 (up200_low)
0     1 nF   ff_hot      0.00241     49.4 / 16.4                     3.38 (up30_low)  21.7 (up100_low)
0     1 nF   ss_cold_bcs 0.00259     43.9 / 15.0                     3.87 (up30_low)  22.2 (up200_low)
1     2 pF   tt          249         no margin (unstable inner loop) –                –
1     2 pF   ff_hot      275         no margin (unstable inner loop) –                –
1     2 pF   ss_cold_bcs 192         no margin (unstable inner loop) –                –
1     10 pF  tt          119         no margin (unstable inner loop) –                –
1     10 pF  ff_hot      133         no margin (unstable inner loop) –                –
1     10 pF  ss_cold_bcs 93          no margin (unstable inner loop) –                –
1     47 pF  tt          34.5        no margin (unstable inner loop) –                –
1     47 pF  ff_hot      34.5        -136.2 / -24.4                  –                –
1     47 pF  ss_cold_bcs 28.4        no margin (unstable inner loop) –                –
===== ====== =========== =========== =============================== ================ =================

Range 1 must not drive loads below 100 pF. It oscillates at every load and corner of the run,
with 192-275 mV p-p at 2 pF, 93-133 mV at 10 pF and 28-35 mV at 47 pF. alcub.measure loop
refuses its loop gain for a pole in the right half plane, except at 47 pF and ff_hot, where
the loop gain has none and gives a negative phase margin (-136.2 deg at VIN = 0.6 V, -117.8
deg at 0.9 V), so there the whole loop is unstable.

Range 0 stays stable up to 1 nF, with less than 0.003 mV of ringing, but its phase margin
falls with the load, from 66.7-71.5 deg at 330 pF to 59.8-65.5 deg at 470 pF and 43.9-49.8
deg at 1 nF (the row asks 55 deg). The gain margin stays at 15.0-16.5 dB. The step sweep
overshoots 2.1-2.9% at 470 pF and 3.4-3.9% at 1 nF, worst on the 30 mV rising steps, and
settles within 14.1 us at 470 pF and 22.6 us at 1 nF. Range 1 is the range for those loads, and no row of range
0 is run above 220 pF.

The same loop runs read 78.5 dB (VIN = 0.6 V) and 79.3 dB (0.9 V) of DC gain at ff_hot in
range 0, at every load from 330 pF to 1 nF. This is below the 80 dB of the dc_gain row, and it
does not come from the load. ``signoff sim signoff/alcub.toml loop --corner ff_hot --at
vin=0.6,0.9 -j 2`` at commit 82cdf17, which changes no cell or bench of dcd81f5, reads the
same at 100 pF in range 0 (extracted core), and 82.7 and 84.9 dB in range 1.
