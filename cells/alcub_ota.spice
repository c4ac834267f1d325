* ALCUB amplifier: flipped three-stage RNMC-FF with slew-rate enhancer
.subckt alcub_ota VDD VSS INP INN OUT TA TB VBN VBNC VBP VBPC RANGE

* stage 1
xm1 TA INN tail VSS sg13_lv_nmos w=4u l=10u ad=1.16p as=1.16p pd=8.58u ps=8.58u          $ 40 um2 for offset, W/L 0.4 for drain headroom at 0.9 V in
xm2 TB INP tail VSS sg13_lv_nmos w=4u l=10u ad=1.16p as=1.16p pd=8.58u ps=8.58u          $ Gm1 4.5 uS at 200 nA (sizing.py)
xm3 TA TA VDD VDD sg13_lv_pmos w=8u l=2u ad=2.32p as=2.32p pd=16.6u ps=16.6u m=2         $ sparse load for headroom, 32 um2 for flicker
xm4 TB TA VDD VDD sg13_lv_pmos w=8u l=2u ad=2.32p as=2.32p pd=16.6u ps=16.6u m=2
* The tail has no cascode. At ss, 1.08 V, -40 C and VIN = 0.6 V its drain sits near 0.29 V,
* which cannot hold two devices 50 mV beyond saturation. The 48 um unit keeps the DIBL
* error within about 7% while the drain moves over the input range.
xm5 tail VBN VSS VSS sg13_lv_nmos w=1u l=48u ad=0.29p as=0.29p pd=2.58u ps=2.58u m=8    $ 8 units, 400 nA

* stage 2
xm6 v2 TB VDD VDD sg13_lv_pmos w=8u l=2u ad=2.32p as=2.32p pd=16.6u ps=16.6u m=30        $ 30 load fingers, 3 uA, so v2 turns back quickly after a step
xm7 sink2 VBN VSS VSS sg13_lv_nmos w=1u l=48u ad=0.29p as=0.29p pd=2.58u ps=2.58u m=60   $ 60 units, 3 uA
xm7c v2 VBNC sink2 VSS sg13_lv_nmos w=1u l=1u ad=0.29p as=0.29p pd=2.58u ps=2.58u m=60   $ holds sink2 at VBN, the reference's own Vds

* feed-forward
* Short fingers because the gate-drain tunnelling of M11, times the gain from v1 to OUT,
* loads v1. With 8u/1u fingers it held the DC gain near 88 dB at ff_hot.
xm11 OUT TB VDD VDD sg13_lv_pmos w=4u l=0.5u ad=1.16p as=1.16p pd=8.58u ps=8.58u m=20    $ Gmf = Gm3, 2.75 uA at the load Vsg

* stage 3
* The output stage runs at 2.5 times the sizing.py current. At the sized current a 10 mV
* rising step cut M8 off, and the mirror's late return overshot 17-26% of the step. At twice
* it, 220 pF at ss_cold_bcs still asked M10 for more than its rest current on a 10 mV step
* and overshot 11.8%.
xm8 mirror v2 VDD VDD sg13_lv_pmos w=3.9u l=1u ad=1.13p as=1.13p pd=8.38u ps=8.38u m=2   $ gm/ID 25 at 2 x I3/r
* The mirror pole must stay well above the loop that CC1 closes around stage 3 at a light
* load, near Gm3 / (2 pi CL), 3 MHz at 3 pF. With 2/2 um fingers and the drawing's 76 fF
* of wiring it fell to about 4 MHz, and the core oscillated below 8 pF. 1/1 um fingers keep
* the ratio and the density with a quarter of the gate.
xm9 mirror mirror VSS VSS sg13_lv_nmos w=1u l=1u ad=0.29p as=0.29p pd=2.58u ps=2.58u m=2 $ gm/ID 25, a quarter of the old gate area
xm10 OUT mirror VSS VSS sg13_lv_nmos w=1u l=1u ad=0.29p as=0.29p pd=2.58u ps=2.58u m=10 $ r = 5 by size, 2.75 uA at rest as M11

* slew-rate enhancer
* M12 copies M8 against two units. Only once M8 falls below 100 nA, a quarter of its rest
* current, does the difference flow in the diode M15, and M14 repeats it 70 times, up to
* 7 uA. The boost node falls through M14's gate capacitance on that difference alone, so
* M14 has 5/0.3 um fingers (21 um2 of gate) to shorten its lag. The boost node must be
* drawn away from v2 and the mirror node, because 10 fF from each turned M14 on late.
xm12 boost v2 VDD VDD sg13_lv_pmos w=3.9u l=1u ad=1.13p as=1.13p pd=8.38u ps=8.38u m=2  $ copy of M8
xm13 boostc VBN VSS VSS sg13_lv_nmos w=1u l=48u ad=0.29p as=0.29p pd=2.58u ps=2.58u m=2  $ two units, the threshold
xm13c boost VBNC boostc VSS sg13_lv_nmos w=1u l=1u ad=0.29p as=0.29p pd=2.58u ps=2.58u m=2 $ cascode, holds the units at VBN
xm15 boost boost VDD VDD sg13_lv_pmos w=1u l=0.3u ad=0.29p as=0.29p pd=2.58u ps=2.58u    $ diode, idle while M12 wins
xm14 OUT boost VDD VDD sg13_lv_pmos w=5u l=0.3u ad=1.45p as=1.45p pd=10.6u ps=10.6u m=14 $ 70 x M15, at most 7 uA into 100 pF

* compensation
* CC1 is above the 3.6 pF of eq. 29 because Gm1 came out at 4.6 uS. With 3.6 pF a rising
* 10 mV step at ss, -40 C with bcs caps (f_u near 290 kHz) asked M10 for its whole rest
* current, the third stage cut off and the output overshot 12-15%.
xc1 TB OUT cap_cmim w=58u l=58u       $ CC1 5.0 pF, GBW 145 kHz at tt with Gm1 4.6 uS
xc2 TB v2 cap_cmim w=11.5u l=11.5u    $ CC2 0.2 pF, down from 0.3 pF for least settling time

* v2 clamp
* A rising step of 30-200 mV takes v2 towards VDD and cuts M8 off. Unclamped, v2 came back only
* after TB had reversed, with the output already at its final value, and M11 and the enhancer
* kept pulling up. MC holds v2 within about 180 mV of its rest level, so it turns back
* soon after TB does. MA runs at M8's current density, so the replica node follows v2's rest
* level over the corners. MREF is 12 times MC's size, so at rest MC runs at MREF's current
* density, 3.5-6.6 nA over the corners and the input range.
xma replica replica VDD VDD sg13_lv_pmos w=1u l=1u ad=0.29p as=0.29p pd=2.58u ps=2.58u       $ 50 nA at M8's current density
xmref clamp clamp replica VDD sg13_lv_pmos w=8u l=0.5u ad=2.32p as=2.32p pd=16.6u ps=16.6u m=3 $ 48 squares, 12 x MC, sets the clamp level
* The clamp node sits two PMOS Vsg below VDD, 0.26 V at ss_cold, which leaves no room for a
* cascode. The long unit alone keeps its current within 9% of 50 nA up to 0.96 V at ff_hot,
* and 9% moves the clamp level by only 3 mV.
xmcs clamp VBN VSS VSS sg13_lv_nmos w=1u l=48u ad=0.29p as=0.29p pd=2.58u ps=2.58u            $ one unit, 50 nA
xmc excess clamp v2 VDD sg13_lv_pmos w=2u l=0.5u ad=0.58p as=0.58p pd=4.58u ps=4.58u          $ sinks M6's excess, 4 squares

* anti-windup
* While the pull-ups are fully on, the output slews at their current and not at the first
* stage's I_tail/CC1 (80 mV/us), so the pair went on integrating the error on TB. TB then had
* to climb back through its rest level before M8 conducted again, and the pull-ups held on
* past the final value: 42% on a 70 mV step into 1 nF. Stage 2 is saturated exactly when MC
* conducts, so MC's current, less a threshold, is mirrored back into TB. TB then stops falling
* once v2 reaches the clamp, and the pull-ups let go as soon as the error turns. The loop runs
* through the clamp's low impedance at v2, so it has one slow pole, TB, and does not ring.
* Each mirror has its own threshold, so the few nA that MC and MXC carry at rest leave the
* windup node within 11 mV of VDD and MAW off. Driven from the boost node instead, MAW followed TB at rest
* through M12 and cost 6 dB of DC gain at ff_hot.
xmx excess excess VSS VSS sg13_lv_nmos w=1u l=1u ad=0.29p as=0.29p pd=2.58u ps=2.58u          $ MC's current
xmxt excess VBN VSS VSS sg13_lv_nmos w=1u l=48u ad=0.29p as=0.29p pd=2.58u ps=2.58u            $ one unit takes the first 50 nA, 8x MC's rest current
xmxc windup excess VSS VSS sg13_lv_nmos w=1u l=1u ad=0.29p as=0.29p pd=2.58u ps=2.58u          $ at least MX's current once on, up to 1.7x at ff_hot through its higher drain
xmwt windup VBP VDD VDD sg13_lv_pmos w=2u l=2u ad=0.58p as=0.58p pd=4.58u ps=4.58u             $ 50 nA against MXC's 14.5 nA at rest (ff_hot, DIBL with its drain near VDD)
xmwd windup windup VDD VDD sg13_lv_pmos w=1u l=0.5u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xmaw TB windup VDD VDD sg13_lv_pmos w=0.5u l=0.5u ad=0.15p as=0.15p pd=1.6u ps=1.6u           $ half of MWD, W/L 1 so it leaks only 0.25 nA into TB at ff_hot

* range 1 (RANGE high, 100 pF to 1 nF)
* A 10 mV step into 1 nF asks the output for C dV 2 pi f_u, 9 to 12.5 uA over the corners.
* Stage 3 pulls up only by letting go, so a class-A stage of that rest current would cost
* more than 20 uW. We add a slice at twice the old stage 3 and a pull-up that rises as the
* slice lets go. M11 is not scaled, because the DC gain at ff_hot is Gm1 over the
* gate-drain tunnelling of M11, and that conductance grows with its width.
xinvn range_bar RANGE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xinvp range_bar RANGE VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u

* slice gate
* In range 0 the slice's gates are parked at VDD, so v2 carries one off diffusion and TB
* and the mirror node carry nothing of range 1. A PMOS alone passes v2, which sits within
* 0.45 V of VDD at every corner.
xsw8 v2 range_bar g8 VDD sg13_lv_pmos w=2u l=0.5u ad=0.58p as=0.58p pd=4.58u ps=4.58u         $ long, so the off device leaks little onto v2
xpark8 g8 RANGE VDD VDD sg13_lv_pmos w=0.5u l=0.5u ad=0.15p as=0.15p pd=1.6u ps=1.6u

* slice
* Its own mirror node keeps the extra gates and wiring off the mirror node of range 0.
xm8e mirror1 g8 VDD VDD sg13_lv_pmos w=3.9u l=1u ad=1.13p as=1.13p pd=8.38u ps=8.38u m=4   $ twice M8
xm9e mirror1 mirror1 VSS VSS sg13_lv_nmos w=1u l=1u ad=0.29p as=0.29p pd=2.58u ps=2.58u m=4 $ M9's density, so mirror1's pole sits with the mirror's
xm10e OUT mirror1 VSS VSS sg13_lv_nmos w=1u l=1u ad=0.29p as=0.29p pd=2.58u ps=2.58u m=16  $ r = 4, 5.2 uA at rest (tt)
xpark1 mirror1 range_bar VSS VSS sg13_lv_nmos w=0.5u l=0.5u ad=0.15p as=0.15p pd=1.6u ps=1.6u

* push-pull pull-up
* M15e carries the fixed 0.9 uA less a copy of M8, and M14e repeats it 12 times, so the
* pull-up gains about what the slice and M10 lose when v2 rises. At rest (tt) that is
* 0.46 uA in M15e and 5.7 uA in M14e.
xm12e pu g8 VDD VDD sg13_lv_pmos w=3.9u l=1u ad=1.13p as=1.13p pd=8.38u ps=8.38u m=2      $ copy of M8
xm13e puc VBN pus VSS sg13_lv_nmos w=1.5u l=24u ad=0.435p as=0.435p pd=3.58u ps=3.58u m=7 $ 0.9 uA on a quarter of the units' area
xm13ec pu VBNC puc VSS sg13_lv_nmos w=1u l=1u ad=0.29p as=0.29p pd=2.58u ps=2.58u m=18    $ cascode, holds the sink at VBN
xsw13 pus RANGE VSS VSS sg13_lv_nmos w=4u l=0.5u ad=1.16p as=1.16p pd=8.58u ps=8.58u       $ below 0.5 mV at 0.9 uA
xm15e pu pu VDD VDD sg13_lv_pmos w=1u l=0.5u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xm14e OUT pu VDD VDD sg13_lv_pmos w=1u l=0.5u ad=0.29p as=0.29p pd=2.58u ps=2.58u m=12     $ 12 x M15e, the slice's gain from M8 to OUT
xparkpu pu RANGE VDD VDD sg13_lv_pmos w=0.5u l=0.5u ad=0.15p as=0.15p pd=1.6u ps=1.6u
.ends
