Corner crossings
================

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
