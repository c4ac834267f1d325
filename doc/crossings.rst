Corner crossings
================

signoff/alcub.toml has four corners. Next to tt, ss_cold pairs slow process with the lowest
supply and cold, and ff_hot pairs fast process with the highest supply and hot, each with
its own passives. The fourth, ss_cold_bcs, is ss_cold with bcs passives. The specification's
ranges also allow the other crossings below, so each block's shortest bench and the top bench
are run there once, outside CI. The configuration crossings/alcub_crossings.toml includes
signoff/alcub.toml (and with it ss_cold_bcs), adds ss_cold_high, ff_hot_low and ff_hot_wcs
and holds every figure to the same rows. It is kept out of signoff/ because CI runs every
configuration there.

============ ======= ====== ===== ============= ==============================
crossing     process supply temp  res, cap, hbt defined in
============ ======= ====== ===== ============= ==============================
ss_cold_high ss      1.32 V -40 C wcs           crossings/alcub_crossings.toml
ff_hot_low   ff      1.08 V 85 C  bcs           crossings/alcub_crossings.toml
ss_cold_bcs  ss      1.08 V -40 C bcs           signoff/alcub.toml
ff_hot_wcs   ff      1.32 V 85 C  wcs           crossings/alcub_crossings.toml
============ ======= ====== ===== ============= ==============================

Running them
------------

The run is one command::

    make crossings

It calls ``signoff sim crossings/alcub_crossings.toml loop settle small_step step_sweep trim
det power bias top --corner ss_cold_high,ff_hot_low,ss_cold_bcs,ff_hot_wcs --samples 0 -j 2
--out build/crossings``, writes build/crossings.log and exits non-zero when a row is missed
at a crossing. Every bench simulates the amplifier core from its Magic extraction, and every
other block stays a schematic. The same command with ``--schematic`` (and another ``--out``)
simulates cells/alcub_ota.spice instead. The benches cover the blocks as follows: loop
(amplifier, at VIN 0.6 and 0.9 V), settle, small_step and step_sweep (buffer), trim (trim
DAC), det (detector), bias (bias distribution and device headroom, the clamp's sink
included), power and top (whole circuit with the logic in d_cosim). alcub_sw has no bench of
its own and is exercised by settle and top. On two cores the run takes about 3 minutes of
wall time with the extracted core and 1.5 minutes on the schematic. Most of it goes to the
top bench, whose runs take 42-52 s of ngspice analysis time extracted and 16-19 s on the
schematic.

Results
-------

Both runs were made at commit 9cf59d1 on the final circuit (CC1 at 5.0 pF, stage 2 at 3 uA,
the v2 clamp). The extracted lines come from ``make crossings`` itself (build/crossings.log,
190 s of wall time including the extraction). The schematic lines come from the same
``signoff sim`` command with ``--schematic --out build/crossings_schematic`` (86 s). Where a
cell holds two numbers, they are for VIN at 0.6 and 0.9 V.

======================================= =============== ============= =========== ============= ===========
figure                                  limit           ss_cold_high  ff_hot_low  ss_cold_bcs   ff_hot_wcs
======================================= =============== ============= =========== ============= ===========
top.settle_us, schematic                <= 40           5.99          5.93        4.95          7.30
top.settle_us, extracted                <= 40           6.15          6.18        5.04          7.47
top.offset_mv, schematic                <= 0.8          0.19          0.16        0.16          0.21
top.offset_mv, extracted                <= 0.8          0.19          0.15        0.16          0.21
top.offset_raw_mv, schematic            reported        0.06          0.22        0.09          0.16
top.offset_raw_mv, extracted            reported        0.06          0.22        0.08          0.16
top.code, schematic and extracted                       32            32          32            32
settle.settle_us, schematic             <= 40           6.17          6.07        5.01          7.53
settle.settle_us, extracted             <= 40           6.26          6.17        5.07          7.59
loop.pm_deg, schematic                  >= 55           81.8 / 81.4   80.8 / 80.3 78.4 / 78.6   83.0 / 82.6
loop.pm_deg, extracted                  >= 55           82.3 / 82.0   81.4 / 81.0 79.1 / 79.6   83.4 / 83.1
loop.gain_db, schematic                 >= 80           113.3 / 111.7 88.8 / 86.0 111.8 / 109.0 85.4 / 90.2
loop.gain_db, extracted                 >= 80           114.3 / 112.7 92.1 / 89.1 112.7 / 109.8 88.8 / 93.4
loop.ugf_khz, schematic                                 160 / 165     136 / 139   193 / 199     111 / 115
loop.ugf_khz, extracted                                 159 / 164     136 / 140   193 / 199     111 / 114
loop.vds_in_mv, schematic               >= 120 at 0.9 V 629 / 362     455 / 191   392 / 127     691 / 425
loop.vds_in_mv, extracted               >= 120 at 0.9 V 640 / 373     463 / 199   403 / 138     699 / 433
small_step.overshoot_pct, schematic     <= 10           0             0.001       0             0.001
small_step.overshoot_pct, extracted     <= 10           0             0.002       0             0.001
step_sweep.overshoot_pct, schematic     <= 10           0.0001        0.0003      0.42          0.0001
step_sweep.overshoot_pct, extracted     <= 10           0.0003        0.0003      5.43          0.0003
trim.range_mv, schematic                >= 12           15.28         23.26       15.28         23.42
trim.range_mv, extracted                >= 12           15.40         23.34       15.40         23.51
trim.step_mv, schematic                                 0.490         0.745       0.490         0.751
trim.step_mv, extracted                                 0.494         0.748       0.494         0.754
det.sign_ok, schematic and extracted    1               1             1           1             1
power.power_uw, schematic and extracted reported        8.84          8.00        7.12          9.91
bias.headroom_mv, schematic             >= 50           202 / 258     64 / 64     175 / 175     64 / 64
bias.headroom_mv, extracted             >= 50           192 / 258     64 / 64     175 / 175     64 / 64
bias.bias_err_pct, schematic            <= 10           3.7 / 3.8     6.0 / 6.0   3.9 / 3.9     8.3 / 8.3
bias.bias_err_pct, extracted            <= 10           3.7 / 3.7     6.0 / 6.0   3.9 / 3.9     8.3 / 8.3
======================================= =============== ============= =========== ============= ===========

Every row is met at every crossing. The closest margins are at the fast crossings, where the
first-stage load M4 keeps 64 mV beyond 4.4 kT/q (row 50 mV) and the clamp's sink MCS carries
8.3% more than its ratio at ff_hot_wcs (row 10%). The step sweep overshoots only at
ss_cold_bcs, and only on rising steps. With the extracted core the worst is 5.43% for the
100 mV step back up to 0.9 V, and the 30 mV steps reach 3.15% (to 0.63 V) and 4.86% (to
0.9 V). The schematic shows 0.42% for the same 100 mV step and nothing measurable elsewhere.
No 10 mV step overshoots measurably at any crossing.

ss_cold_bcs became a corner of signoff/alcub.toml because small_step_overshoot missed its row
there with CC1 at 3.6 pF (11.55% on the schematic at commit 50b4a4e, 14.52% with the
extracted core at commit da58faa). The power limit of the specification holds at 1.2 V and
27 C only, so the power figures above are reported. Neither run covers the noise bench or the
mismatch samples of top (``--samples 0``).

Anti-windup
-----------

The amplifier gained the clamp-driven anti-windup (doc/failures.rst, "Large steps into large
loads") after the runs above, so the three crossings outside signoff/alcub.toml were run again
on it, with the same benches and every row of the configuration as it now stands, the
load-range rows included. The command was the one of ``make crossings`` with ``--corner
ss_cold_high,ff_hot_low,ff_hot_wcs -j 8`` (build/crossings.log, started at commit 0d12728,
whose circuit is that of the CI runs of 8bb4277 and 8170603, extracted core, other blocks
schematic). ss_cold_bcs is a corner of the CI run. Each cell is the worst over the row's loads
and input levels.

======================= =============== ============ ========== ==========
row                     limit           ss_cold_high ff_hot_low ff_hot_wcs
======================= =============== ============ ========== ==========
function                <= 40 us        6.51         6.64       7.81
settle                  <= 40 us        6.48         6.61       7.79
phase_margin            >= 55 deg       83.0         81.8       83.7
dc_gain                 >= 80 dB        111.4        86.6       86.3
range0_phase_margin     >= 55 deg       76.9         74.8       78.5
range0_gain_margin      >= 10 dB        17.4         16.3       17.5
range0_ring             <= 0.01 mV      0.00013      0.00015    0.00039
range0_settle           <= 40 us        9.10         9.55       10.24
range0_small_step       <= 10 %         0.001        0.001      0.001
range0_step_overshoot   <= 10 %         0.008        0.008      0.009
range0_step_settle      <= 40 us        6.88         7.23       7.96
range1_phase_margin     >= 55 deg       79.3         76.1       79.8
range1_gain_margin      >= 10 dB        10.7         11.7       11.9
range1_dc_gain          >= 80 dB        115.2        87.6       87.3
range1_ring             <= 0.01 mV      0.00011      0.00018    0.00023
range1_settle           <= 40 us        15.43        15.65      15.72
range1_small_step       <= 10 %         0.001        0.002      0.002
range1_step_overshoot   <= 10 %         0.022        0.029      0.022
range1_step_settle      <= 40 us        10.76        10.94      11.27
step_overshoot          <= 10 %         0.019        0.022      0.019
step_settle             <= 40 us        5.38         5.62       6.84
trim_range              >= 12 mV        15.4         23.3       23.5
headroom                >= 50 mV        192          64         64
bias_error              <= 10 %         3.7          6.0        8.3
range0_supply           8.0 uA at tt    7.14         8.01       8.12
range1_power            20 uW at tt     19.5         17.4       21.6
======================= =============== ============ ========== ==========

Every row is met at the three crossings. The supply rows are set at 1.2 V and 27 C, so their
figures here are reported: at the fast crossings range 0 draws 8.0-8.1 uA and range 1 at
1.32 V 21.6 uW, where tt gives 7.59 uA and 18.64 uW. The least gain margin of range 1 is
10.7 dB at ss_cold_high (100 pF, VIN 0.9 V), as at ss_cold_bcs in the CI run. The run leaves
out the noise bench and the mismatch samples of top (``--samples 0``).

Hold switch
-----------

The background mode added the hold switch, so the hold and switch benches were run at the
three crossings outside signoff/alcub.toml (``signoff sim crossings/alcub_crossings.toml hold
hold_switch --corner ss_cold_high,ff_hot_low,ff_hot_wcs --samples 0``, at commit eb9c5e4,
extracted core, other blocks schematic).

========================= ============ ============ ========== ==========
figure                    limit        ss_cold_high ff_hot_low ff_hot_wcs
========================= ============ ============ ========== ==========
hold droop, 100 pF (uV)   <= 50        10.4         3688       291
hold step, 100 pF (mV)    <= 0.1       0.004        3.64       0.296
hold settle, 100 pF (us)  <= 40        1.61         1.45       0.76
hold droop, 10 pF (uV)    reported     103          26620      2874
R_on range 0 (kOhm)       reported     2.04         1.37       0.78
R_on range 1 (kOhm)       reported     0.51         0.34       0.19
========================= ============ ============ ========== ==========

ss_cold_high meets the rows. ff_hot_wcs misses the droop and step rows as ff_hot does. At
ff_hot_low the open switch is far worse: with VIN and VOUT at 0.9 V and VDD at 1.08 V the
gate PMOS sit only 0.18 V past off at 85 C and their channels leak about 1 nA per um, so a
held level within about 0.36 V of VDD cannot be kept at a fast, hot, low-supply part. Both
misses are listed with the droop row in signoff/pending.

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
0.29-0.68 V, and the long unit keeps its current within 6% of its ratio there. The clamp's
sink MCS has no cascode either (see below). The PMOS of this kit changes its current by less
than 2% between 0.1 and 1.1 V of drain.

The table gives Vds and the margin beyond 4.4 kT/q, both in mV, in buffer mode at code
100000 with VIN at 0.6 and 0.9 V. It comes from the schematic at commit 9cf59d1, ``signoff
sim signoff/alcub.toml bias --corner tt,ss_cold,ff_hot,ss_cold_bcs --schematic -j 2``, and
the values are node voltages. ss_cold_bcs has no columns because every Vds and current error
there equals the ss_cold one. The two corners share the MOS models, supply and temperature,
and only the passives differ. The row headroom (figure bias.headroom_mv) takes the smallest
margin of the seven amplifier devices, which is MCS at ss_cold and M4 at ff_hot.

================== ========= ======================= ========= ========= =========== =========== ========== ==========
device             cell      role                    tt 0.6    tt 0.9    ss_cold 0.6 ss_cold 0.9 ff_hot 0.6 ff_hot 0.9
================== ========= ======================= ========= ========= =========== =========== ========== ==========
M4                 amplifier first-stage load output 301 / 187 301 / 187 395 / 307   395 / 307   200 / 64   200 / 64
M5                 amplifier tail, no cascode        354 / 240 619 / 505 288 / 199   552 / 464   419 / 283  684 / 548
M7                 amplifier stage-2 sink, 60 units  298 / 184 298 / 184 339 / 251   339 / 251   257 / 121  257 / 121
M7c                amplifier stage-2 cascode         573 / 459 579 / 465 325 / 237   331 / 243   827 / 691  834 / 698
M13                amplifier enhancer sink           304 / 191 304 / 191 348 / 260   348 / 260   261 / 125  261 / 125
M13c               amplifier enhancer cascode        886 / 772 884 / 770 722 / 634   720 / 632   1049 / 914 1048 / 912
MCS                amplifier clamp sink, no cascode  601 / 487 601 / 487 264 / 175   264 / 175   953 / 817  953 / 817
xmr_mirror         bias      reference diode (VBN)   285 / 172 285 / 172 340 / 251   340 / 251   231 / 96   231 / 96
xm1_sink           bias      VBP leg sink            297 / 183 297 / 183 339 / 251   339 / 251   254 / 119  254 / 119
xm1_sink_cascode   bias      VBP leg cascode         582 / 468 582 / 468 328 / 240   328 / 240   842 / 706  842 / 706
xm2_sink           bias      VBPC leg sink           286 / 172 286 / 172 204 / 115   204 / 115   249 / 113  249 / 113
xm2_sink_cascode   bias      VBPC leg cascode        234 / 120 234 / 120 1 / -87     1 / -87     604 / 468  604 / 468
xm3_source         bias      VBNC leg source         687 / 573 687 / 573 403 / 314   403 / 314   965 / 829  965 / 829
xm4_source         bias      VBD leg source          322 / 208 322 / 208 410 / 322   410 / 322   225 / 89   225 / 89
xm4_source_cascode bias      VBD leg cascode         687 / 573 687 / 573 378 / 290   378 / 290   998 / 862  998 / 862
xm5_source         bias      VBT leg source          322 / 208 322 / 208 410 / 322   410 / 322   224 / 89   224 / 89
xm5_source_cascode bias      VBT leg cascode         573 / 459 573 / 459 311 / 222   311 / 222   842 / 707  842 / 707
xtail              trim DAC  tail                    224 / 111 224 / 111 162 / 73    162 / 73    281 / 145  281 / 145
================== ========= ======================= ========= ========= =========== =========== ========== ==========

Three entries need a word. The VBPC leg's cascode runs in triode at ss_cold, because the PMOS
stack that makes VBPC leaves only 0.20 V there, below the cascode's source level. Its sink
then sees those 0.20 V, still 115 mV beyond saturation, and carries 3% less than its ratio.
At tt and ff_hot the cascode holds the sink at VBN against 0.5-0.85 V of VBPC, where a plain
sink would carry up to 8% more. The trim DAC's tail gets its drain level from the splitter
above it, whose W/L is 1000 times the tail's, so it sits about 7 kT/q above ground. The
clamp node sits two PMOS Vsg below VDD, which leaves MCS 0.26 V at ss_cold and no room for a
cascode. Without one its drain moves from 0.26 V at ss_cold to 0.95 V at ff_hot, and its
current goes from 1.6% below to 8.3% above its 50 nA, the largest error in the table.

The copies' currents against their ratios of IREF, in percent, come from the same runs. The
bench repeats each copy with its gate, source and drain forced to the measured node voltages
and reads the current from a bench source, so the figures stand on an extracted core too. The
row bias_error (figure bias.bias_err_pct) takes the largest magnitude.

======================== ====== ====== =========== =========== ========== ==========
copy                     tt 0.6 tt 0.9 ss_cold 0.6 ss_cold 0.9 ff_hot 0.6 ff_hot 0.9
======================== ====== ====== =========== =========== ========== ==========
amplifier tail, 0.8 IREF 1.1    5.0    -1.1        3.7         2.4        5.7
stage-2 sink, 6 IREF     0.1    0.1    0.0         0.0         -0.2       -0.2
enhancer sink, 0.2 IREF  0.2    0.2    0.1         0.1         -0.1       -0.1
clamp sink, 0.1 IREF     4.8    4.8    -1.6        -1.6        8.3        8.3
VBP leg, 0.2 IREF        0.1    0.1    0.0         0.0         -0.3       -0.3
VBPC leg, 0.1 IREF       -0.2   -0.2   -3.0        -3.0        -0.4       -0.4
VBNC leg, 0.1 IREF       1.3    1.3    -0.1        -0.1        1.7        1.7
VBD leg, 0.1 IREF        0.1    0.1    -0.1        -0.1        -0.3       -0.3
VBT leg, 0.18 IREF       1.2    1.2    0.8         0.8         1.4        1.4
trim DAC tail, 0.18 IREF -0.5   -0.5   -3.9        -3.9        2.1        2.1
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
headroom_mv, now        184    184    175         175         64         64
bias_err_pct, first cut 27.9   27.9   20.9        20.9        61.9       61.9
bias_err_pct, now       4.8    5.0    3.9         3.9         8.3        8.3
======================= ====== ====== =========== =========== ========== ==========

The first cut's bias_err_pct counts its DAC tail against the VBT leg's 100 nA, so it reads
20.9% at ss_cold where the tail was 12% below its intended 90 nA. Nothing in this section
comes from an extracted layout.

Load ranges
-----------

The load-range rows were run at the crossings once as well, at commit b939252 on the final
circuit with range 1 drawn, by the command above with ``ring`` among the benches and
``-j 7`` (build/crossings.log, 331 s of wall time). Every bench simulated the extracted core,
with the other blocks as schematics. The table gives the worst value at each crossing over
the row's loads and input levels. Every row holds at every crossing. range1_power is bound at
tt alone (18.64 uW in the CI run), and at the crossings it is only recorded, 21.61 uW at
ff_hot_wcs. The two step-overshoot rows are reported and bind nothing.

======================== ========= ============= =========== ============ ===========
row                      limit     ss_cold_high  ff_hot_low  ss_cold_bcs  ff_hot_wcs
======================== ========= ============= =========== ============ ===========
range0_phase_margin      >= 55     77.2          74.9        73.1         78.6
range0_gain_margin       >= 10     17.2          16.1        15.3         17.3
range0_ring              <= 0.01   0.00008       0.00011     0.00009      0.00014
range0_settle            <= 40     7.76          8.93        7.43         9.28
range0_small_step        <= 10     0.00          0.00        5.74         0.00
range1_phase_margin      >= 55     79.5          76.2        75.5         79.9
range1_gain_margin       >= 10     14.0          13.5        13.0         14.4
range1_dc_gain           >= 80     115.2         88.0        111.7        87.6
range1_ring              <= 0.01   0.00011       0.00021     0.00008      0.00021
range1_settle            <= 40     12.08         13.54       11.12        14.83
range1_small_step        <= 10     0.00          0.00        1.02         0.00
range1_power             tt only   19.52         17.34       15.56        21.61
range0_step_overshoot    reported  13.1          19.2        25.4         11.1
range1_step_overshoot    reported  41.0          43.4        46.7         34.9
top.settle_us (function) <= 40     6.12          6.09        5.11         7.56
======================== ========= ============= =========== ============ ===========
