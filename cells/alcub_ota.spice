* ALCUB amplifier: flipped three-stage RNMC-FF with slew-rate enhancer
.subckt alcub_ota VDD VSS INP INN OUT TA TB VBN VBNC VBP VBPC

* stage 1
xm1 TA INN tail VSS sg13_lv_nmos w=4u l=10u ad=1.16p as=1.16p pd=8.58u ps=8.58u        $ 42 um2 for offset, W/L near 1 keeps Vds at 0.9 V in
xm2 TB INP tail VSS sg13_lv_nmos w=4u l=10u ad=1.16p as=1.16p pd=8.58u ps=8.58u        $ Gm1 4.2 uS at 150 nA (sizing.py)
xm3 TA TA VDD VDD sg13_lv_pmos w=8u l=2u ad=2.32p as=2.32p pd=16.6u ps=16.6u m=2          $ sparse load, low Vsg for pair headroom
xm4 TB TA VDD VDD sg13_lv_pmos w=8u l=2u ad=2.32p as=2.32p pd=16.6u ps=16.6u m=2
xm5 tailc VBN VSS VSS sg13_lv_nmos w=1u l=2u ad=0.29p as=0.29p pd=2.58u ps=2.58u m=8  $ 6 units, 300 nA tail
xm5c tail VBNC tailc VSS sg13_lv_nmos w=1u l=1u ad=0.29p as=0.29p pd=2.58u ps=2.58u m=8

* stage 2
xm6 v2 TB VDD VDD sg13_lv_pmos w=8u l=2u ad=2.32p as=2.32p pd=16.6u ps=16.6u m=12     $ six load fingers, 900 nA, Gm2 21 uS (sizing.py)
xm7 sink2 VBN VSS VSS sg13_lv_nmos w=1u l=2u ad=0.29p as=0.29p pd=2.58u ps=2.58u m=24 $ 18 units, 900 nA
xm7c v2 VBNC sink2 VSS sg13_lv_nmos w=1u l=1u ad=0.29p as=0.29p pd=2.58u ps=2.58u m=24 $ cascode for stage 2 gain

* stage 3 and feed-forward
xm8 mirror v2 VDD VDD sg13_lv_pmos w=3.2u l=1u ad=0.928p as=0.928p pd=6.98u ps=6.98u  $ gm/ID 25 at I3/r = 225 nA (sizing.py)
xm9 mirror mirror VSS VSS sg13_lv_nmos w=1.6u l=2u ad=0.464p as=0.464p pd=3.78u ps=3.78u $ gm/ID 25, pole near 6 MHz
xm10 OUT mirror VSS VSS sg13_lv_nmos w=1.6u l=2u ad=0.464p as=0.464p pd=3.78u ps=3.78u m=4 $ r = 4, Gm3 22 uS
xm11 OUT TB VDD VDD sg13_lv_pmos w=4u l=0.5u ad=1.16p as=1.16p pd=8.58u ps=8.58u m=8 $ Gmf = Gm3, 880 nA at the load Vsg (sizing.py), 930 nA simulated
* Short fingers for M11 because its gate-drain tunnelling, times the gain from v1 to OUT,
* loads v1 and capped the DC gain near 88 dB at ff_hot with 8u/1u fingers.

* slew-rate enhancer
xm12 boost v2 VDD VDD sg13_lv_pmos w=3.2u l=1u ad=0.928p as=0.928p pd=6.98u ps=6.98u $ copy of M8 against one unit, trips when M8 falls below 22%
xm13 boostc VBN VSS VSS sg13_lv_nmos w=1u l=2u ad=0.29p as=0.29p pd=2.58u ps=2.58u   $ one unit
xm13c boost VBNC boostc VSS sg13_lv_nmos w=1u l=1u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ cascode, the unit alone doubles its current at 1 V
xm14 OUT boost VDD VDD sg13_lv_pmos w=1u l=4u ad=0.29p as=0.29p pd=2.58u ps=2.58u    $ pull-up helper, long so it cannot overdrive the 100 pF into a limit cycle

* compensation
xc1 TB OUT cap_cmim w=52.3u l=52.3u   $ CC1 3.5 pF (sizing.py, eq. 29)
xc2 TB v2 cap_cmim w=11.5u l=11.5u    $ CC2 0.2 pF, down from 0.3 pF (sizing.py) for phase margin at ff_hot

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
