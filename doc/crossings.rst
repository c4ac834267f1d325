Corner crossings
================

The three corners of signoff/alcub.toml pair slow process with the lowest supply and cold,
and fast process with the highest supply and hot, each with its own passives. The
specification's ranges also allow the four crossings below, so each block's shortest bench
and the top bench are run there once, outside CI. The configuration
crossings/alcub_crossings.toml includes signoff/alcub.toml, adds these corners and holds
every figure to the same rows. It is kept out of signoff/ because CI runs every
configuration there.

============ ======= ====== ===== =============
crossing     process supply temp  res, cap, hbt
============ ======= ====== ===== =============
ss_cold_high ss      1.32 V -40 C wcs
ff_hot_low   ff      1.08 V 85 C  bcs
ss_cold_bcs  ss      1.08 V -40 C bcs
ff_hot_wcs   ff      1.32 V 85 C  wcs
============ ======= ====== ===== =============

Running them
------------

The run is one command::

    make crossings

It calls ``signoff sim crossings/alcub_crossings.toml loop settle small_step trim det power
bias top --corner ss_cold_high,ff_hot_low,ss_cold_bcs,ff_hot_wcs --samples 0 -j 2 --out
build/crossings``, writes build/crossings.log and exits non-zero when a row is missed at a
crossing. The benches cover the blocks as follows: loop (amplifier, at VIN 0.6 and 0.9 V),
settle and small_step (buffer), trim (trim DAC), det (detector), bias (bias distribution and
device headroom), power and top (whole circuit with the logic in d_cosim). alcub_sw has no
bench of its own and is exercised by settle and top. The whole run took 87 s of wall time on
two cores, and each top run 19-22 s of ngspice analysis time.

Results
-------

The schematic figures come from the recipe of ``make crossings`` run once at commit 50b4a4e,
with the final amplifier, bias and trim DAC and every block as a schematic. The rows marked
extracted come from the same command with only loop, settle, small_step and top, after
alcub_ota got its layout key (commit da58faa), so that the drawn core is simulated from its
Magic extraction and every other block stays a schematic (``--out build/crossings_extracted``,
100 s of wall time, top runs 30-37 s). Where a cell holds two numbers, they are for VIN at 0.6
and 0.9 V.

=================================== =============== ============= =========== ============= ===========
figure                              limit           ss_cold_high  ff_hot_low  ss_cold_bcs   ff_hot_wcs
=================================== =============== ============= =========== ============= ===========
top.settle_us, schematic            <= 40           6.09          4.92        4.92          5.45
top.settle_us, extracted            <= 40           7.89          6.26        7.89          5.68
top.offset_mv, schematic            <= 0.8          0.18          0.13        0.16          0.19
top.offset_mv, extracted            <= 0.8          0.19          0.14        0.16          0.20
top.offset_raw_mv, schematic        reported        0.06          0.24        0.09          0.18
top.code, schematic and extracted                   32            32          32            32
settle.settle_us, schematic         <= 40           6.07          4.93        4.91          5.29
settle.settle_us, extracted         <= 40           7.79          6.27        7.79          5.70
loop.pm_deg, schematic              >= 55           77.8 / 77.4   76.5 / 75.8 73.0 / 73.4   79.6 / 79.2
loop.pm_deg, extracted              >= 55           78.3 / 78.0   77.1 / 76.4 73.6 / 74.1   80.0 / 79.6
loop.gain_db, schematic             >= 80           118.4 / 117.6 90.0 / 87.1 116.9 / 115.2 86.1 / 91.4
loop.gain_db, extracted             >= 80           119.9 / 119.3 93.5 / 90.4 118.4 / 116.7 89.7 / 94.9
loop.ugf_khz, schematic                             229 / 237     196 / 202   279 / 290     160 / 165
loop.ugf_khz, extracted                             229 / 237     197 / 204   280 / 292     160 / 165
loop.vds_in_mv, schematic           >= 120 at 0.9 V 629 / 362     455 / 191   392 / 127     691 / 425
loop.vds_in_mv, extracted           >= 120 at 0.9 V 640 / 373     463 / 199   403 / 138     699 / 433
small_step.overshoot_pct, schematic <= 10           0.45          1.08        **11.55**     0.005
small_step.overshoot_pct, extracted <= 10           1.91          3.18        **14.52**     0.35
trim.range_mv                       >= 12           15.28         23.28       15.28         23.44
trim.step_mv                                        0.490         0.746       0.490         0.751
det.sign_ok                         1               1             1           1             1
power.power_uw                      reported        6.08          5.76        4.88          7.16
bias.headroom_mv                    >= 50           202 / 258     64.3 / 64.3 199 / 243     64.5 / 64.6
bias.bias_err_pct                   <= 10           3.7 / 3.8     2.7 / 6.0   3.9 / 3.9     2.7 / 6.0
=================================== =============== ============= =========== ============= ===========

Every row is met at every crossing except small_step_overshoot at ss_cold_bcs. There a
rising 10 mV step about 0.9 V overshoots by 11.55% on the schematic and 14.52% with the
extracted core, and about 0.6 V by 9.34% and 12.47%. Falling steps stay below 1.7%. The loop
bench shows 73-74 deg of phase margin at the same crossing, so the overshoot does not come
from a small phase margin. The bcs passives make CC1 and CC2 10% smaller, and the UGF is
highest there (280-292 kHz). The case stays in as a row of crossings/alcub_crossings.toml, and it is
listed as not met. The power limit of the specification holds at 1.2 V and 27 C only, so the
power figures above are reported.

First cut
---------

The first run, on the first-cut circuit (commit 429651c, schematic, the same command without
small_step and bias, 82 s of wall time), met every row except one. The det bench stopped at
ss_cold_bcs with "Timestep too small ... trouble with node iref" and printed no sign_ok. Its
cause and fix are in doc/failures.rst under the detector. Its settling figures were read
before the settling measure required a dwell in the band and interpolated on the log of the
error.

================ ============= =========== ============= ===========
figure           ss_cold_high  ff_hot_low  ss_cold_bcs   ff_hot_wcs
================ ============= =========== ============= ===========
top.settle_us    10.47         5.65        4.99          7.08
top.offset_mv    0.19          0.23        0.17          0.29
settle.settle_us 9.97          5.68        4.99          6.44
loop.pm_deg      67.9 / 67.6   65.9 / 65.1 60.6 / 60.9   71.3 / 70.9
loop.gain_db     119.4 / 118.7 95.1 / 91.9 117.2 / 115.5 91.8 / 96.5
loop.vds_in_mv   629 / 362     455 / 190   393 / 127     691 / 425
trim.range_mv    14.20         24.69       14.11         25.07
det.sign_ok      1             1           no figure     1
power.power_uw   4.64          4.47        3.72          5.57
================ ============= =========== ============= ===========

Not run at the crossings: the noise bench, the mismatch samples of top (``--samples 0``) and
the extracted core in trim, det, power and bias.



Device headroom
---------------

Every current source and cascode of the amplifier, every copy in alcub_bias and the trim
DAC's tail is meant to sit at least 50 mV beyond its saturation voltage at every corner and at
both ends of the input range. In weak inversion PSP's vdss is close to 4.4 kT/q, which we take
as the estimate: 88 mV at ss_cold (-40 C), 114 mV at tt (27 C) and 136 mV at ff_hot (85 C).

The NMOS of this kit keeps a large DIBL even at long lengths. A 1/2 um unit at 50 nA carries
60% more current at 0.9 V of drain than at 0.2 V, a 1/48 um unit about 15% more. The bias
therefore uses one 1/48 um NMOS unit for VBN, the reference diode included, and holds every
cascoded copy's drain at VBN itself (VBNC is a replica of the reference stack). The
amplifier's tail has no cascode, because at ss_cold with VIN = 0.6 V its drain sits at
0.29 V, which cannot hold two devices 50 mV beyond saturation. It follows the input over
0.29-0.68 V, and the long unit keeps its current within 6% of its ratio there. The PMOS of
this kit changes its current by less than 2% between 0.1 and 1.1 V of drain.

The table gives Vds and the margin beyond 4.4 kT/q, both in mV, in buffer mode at code
100000 with VIN at 0.6 and 0.9 V. It comes from the schematic, ``signoff sim
signoff/alcub.toml bias --corner CORNER --schematic`` at tt, ss_cold and ff_hot, and the
values are node voltages. The row headroom (figure bias.headroom_mv) takes the smallest
margin of the six amplifier devices.

================== ========= ======================= ========= ========= =========== =========== ========== ==========
device             cell      role                    tt 0.6    tt 0.9    ss_cold 0.6 ss_cold 0.9 ff_hot 0.6 ff_hot 0.9
================== ========= ======================= ========= ========= =========== =========== ========== ==========
M4                 amplifier first-stage load output 301 / 187 301 / 187 395 / 307   395 / 307   200 / 65   200 / 65
M5                 amplifier tail, no cascode        354 / 240 619 / 505 288 / 199   552 / 464   419 / 283  684 / 548
M7                 amplifier stage-2 sink            298 / 184 298 / 184 339 / 251   339 / 251   257 / 121  257 / 121
M7c                amplifier stage-2 cascode         573 / 459 579 / 465 325 / 237   331 / 243   826 / 691  833 / 698
M13                amplifier enhancer sink           305 / 191 304 / 191 349 / 260   348 / 260   261 / 125  261 / 125
M13c               amplifier enhancer cascode        886 / 772 884 / 770 722 / 634   720 / 632   1049 / 913 1047 / 912
xmr_mirror         bias      reference diode (VBN)   285 / 172 285 / 172 340 / 251   340 / 251   232 / 96   232 / 96
xm1_sink           bias      VBP leg sink            297 / 183 297 / 183 339 / 251   339 / 251   255 / 119  255 / 119
xm1_sink_cascode   bias      VBP leg cascode         582 / 468 582 / 468 328 / 240   328 / 240   842 / 706  842 / 706
xm2_sink           bias      VBPC leg sink           286 / 172 286 / 172 204 / 115   204 / 115   249 / 113  249 / 113
xm2_sink_cascode   bias      VBPC leg cascode        234 / 120 234 / 120 1 / -87     1 / -87     604 / 468  604 / 468
xm3_source         bias      VBNC leg source         687 / 573 687 / 573 403 / 314   403 / 314   965 / 829  965 / 829
xm4_source         bias      VBD leg source          322 / 208 322 / 208 411 / 322   411 / 322   225 / 89   225 / 89
xm4_source_cascode bias      VBD leg cascode         687 / 573 687 / 573 378 / 290   378 / 290   997 / 861  997 / 861
xm5_source         bias      VBT leg source          322 / 208 322 / 208 410 / 322   410 / 322   225 / 89   225 / 89
xm5_source_cascode bias      VBT leg cascode         573 / 459 573 / 459 311 / 222   311 / 222   842 / 706  842 / 706
xtail              trim DAC  tail                    224 / 111 224 / 111 162 / 73    162 / 73    281 / 145  281 / 145
================== ========= ======================= ========= ========= =========== =========== ========== ==========

Two entries need a word. The VBPC leg's cascode runs in triode at ss_cold, because the PMOS
stack that makes VBPC leaves only 0.20 V there, below the cascode's source level. Its sink
then sees those 0.20 V, still 115 mV beyond saturation, and carries 3% less than its ratio.
At tt and ff_hot the cascode holds the sink at VBN against 0.5-0.85 V of VBPC, where a plain
sink would carry up to 8% more. The trim DAC's tail gets its drain level from the splitter
above it, whose W/L is 1000 times the tail's, so it sits about 7 kT/q above ground.

The copies' currents against their ratios of IREF, in percent, come from the same runs. The
bench repeats each copy with its gate, source and drain forced to the measured node voltages
and reads the current from a bench source, so the figures stand on an extracted core too. The
row bias_error (figure bias.bias_err_pct) takes the largest magnitude.

======================== ====== ====== =========== =========== ========== ==========
copy                     tt 0.6 tt 0.9 ss_cold 0.6 ss_cold 0.9 ff_hot 0.6 ff_hot 0.9
======================== ====== ====== =========== =========== ========== ==========
amplifier tail, 0.8 IREF 1.2    5.1    -1.1        3.7         2.7        6.0
stage-2 sink, 2 IREF     0.2    0.2    0.0         0.0         0.1        0.1
enhancer sink, 0.2 IREF  0.3    0.3    0.2         0.2         0.2        0.2
VBP leg, 0.2 IREF        0.1    0.1    0.0         0.0         0.1        0.1
VBPC leg, 0.1 IREF       -0.1   -0.1   -3.0        -3.0        0.0        0.0
VBNC leg, 0.1 IREF       1.4    1.4    -0.1        -0.1        2.1        2.1
VBD leg, 0.1 IREF        0.1    0.1    0.0         0.0         0.1        0.1
VBT leg, 0.18 IREF       1.3    1.3    0.8         0.8         1.7        1.7
trim DAC tail, 0.18 IREF -0.4   -0.4   -3.9        -3.9        2.4        2.4
======================== ====== ====== =========== =========== ========== ==========

The first cut, measured with this bench adapted to its node names on the schematic (its tail
cascode included), left that cascode 17 mV of Vds at ss_cold with VIN = 0.6 V (72 mV short of
4.4 kT/q) and the NMOS sinks 11-31 mV beyond it at ff_hot. Its VBPC leg ran 28% high at tt and
62% high at ff_hot, and its DAC tail moved from -12% to +12% around the 90 nA it was meant to
carry.

======================= ====== ====== =========== =========== ========== ==========
figure                  tt 0.6 tt 0.9 ss_cold 0.6 ss_cold 0.9 ff_hot 0.6 ff_hot 0.9
======================= ====== ====== =========== =========== ========== ==========
headroom_mv, first cut  27     108    -72         171         11         19
headroom_mv, now        184    184    199         243         65         65
bias_err_pct, first cut 27.9   27.9   20.9        20.9        61.9       61.9
bias_err_pct, now       1.4    5.1    3.9         3.9         2.7        6.0
======================= ====== ====== =========== =========== ========== ==========

The first cut's bias_err_pct counts its DAC tail against the VBT leg's 100 nA, so it reads
20.9% at ss_cold where the tail was 12% below its intended 90 nA. Nothing here comes from an
extracted layout.
