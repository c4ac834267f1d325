* ALCUB amplifier: flipped three-stage RNMC-FF with slew-rate enhancer
.subckt alcub_ota VDD VSS INP INN OUT TA TB VBN VBNC VBP VBPC

* stage 1
xm1 TA INN tail VSS sg13_lv_nmos w=4u l=10u ad=1.16p as=1.16p pd=8.58u ps=8.58u          $ 40 um2 for offset, W/L 0.4 for drain headroom at 0.9 V in
xm2 TB INP tail VSS sg13_lv_nmos w=4u l=10u ad=1.16p as=1.16p pd=8.58u ps=8.58u          $ Gm1 4.5 uS at 200 nA (sizing.py)
xm3 TA TA VDD VDD sg13_lv_pmos w=8u l=2u ad=2.32p as=2.32p pd=16.6u ps=16.6u m=2         $ sparse load for headroom, 32 um2 for flicker
xm4 TB TA VDD VDD sg13_lv_pmos w=8u l=2u ad=2.32p as=2.32p pd=16.6u ps=16.6u m=2
xm5 tailc VBN VSS VSS sg13_lv_nmos w=1u l=2u ad=0.29p as=0.29p pd=2.58u ps=2.58u m=8     $ 8 units, 400 nA, above eq. 30 for noise
xm5c tail VBNC tailc VSS sg13_lv_nmos w=1u l=1u ad=0.29p as=0.29p pd=2.58u ps=2.58u m=8

* stage 2
xm6 v2 TB VDD VDD sg13_lv_pmos w=8u l=2u ad=2.32p as=2.32p pd=16.6u ps=16.6u m=10        $ ten load fingers, 1 uA, Gm2 26 uS (sizing.py)
xm7 sink2 VBN VSS VSS sg13_lv_nmos w=1u l=2u ad=0.29p as=0.29p pd=2.58u ps=2.58u m=20    $ 20 units, 1 uA
xm7c v2 VBNC sink2 VSS sg13_lv_nmos w=1u l=1u ad=0.29p as=0.29p pd=2.58u ps=2.58u m=20   $ cascode for stage 2 gain

* feed-forward
* Short fingers because the gate-drain tunnelling of M11, times the gain from v1 to OUT,
* loads v1. With 8u/1u fingers it held the DC gain near 88 dB at ff_hot.
xm11 OUT TB VDD VDD sg13_lv_pmos w=4u l=0.5u ad=1.16p as=1.16p pd=8.58u ps=8.58u m=8     $ Gmf = Gm3, 1.1 uA at the load Vsg; the table's 10 um fingers give 9

* stage 3
xm8 mirror v2 VDD VDD sg13_lv_pmos w=3.9u l=1u ad=1.13p as=1.13p pd=8.38u ps=8.38u       $ gm/ID 25 at I3/r = 280 nA (sizing.py)
xm9 mirror mirror VSS VSS sg13_lv_nmos w=2u l=2u ad=0.58p as=0.58p pd=4.58u ps=4.58u     $ gm/ID 25, pole near 6 MHz
xm10 OUT mirror VSS VSS sg13_lv_nmos w=2u l=2u ad=0.58p as=0.58p pd=4.58u ps=4.58u m=4   $ r = 4, Gm3 28 uS

* slew-rate enhancer
xm12 boost v2 VDD VDD sg13_lv_pmos w=3.9u l=1u ad=1.13p as=1.13p pd=8.38u ps=8.38u      $ copy of M8 against one unit, trips when M8 falls below 20%
xm13 boostc VBN VSS VSS sg13_lv_nmos w=1u l=2u ad=0.29p as=0.29p pd=2.58u ps=2.58u       $ one unit
xm13c boost VBNC boostc VSS sg13_lv_nmos w=1u l=1u ad=0.29p as=0.29p pd=2.58u ps=2.58u   $ cascode, the unit alone doubles its current at 1 V
xm14 OUT boost VDD VDD sg13_lv_pmos w=1u l=2u ad=0.29p as=0.29p pd=2.58u ps=2.58u        $ enhancer pull-up, limited so it cannot ring the 100 pF

* compensation
xc1 TB OUT cap_cmim w=49u l=49u       $ CC1 3.6 pF (sizing.py, eq. 29)
xc2 TB v2 cap_cmim w=11.5u l=11.5u    $ CC2 0.2 pF, down from 0.3 pF for least settling time

* wire estimates
cw_tail tail VSS 2f
cw_tailc tailc VSS 1f
cw_ta TA VSS 2f
cw_tb TB VSS 3f
cw_v2 v2 VSS 3f
cw_sink2 sink2 VSS 1f
cw_mirror mirror VSS 2f
cw_boost boost VSS 1f
cw_boostc boostc VSS 1f
cw_out OUT VSS 5f
.ends
