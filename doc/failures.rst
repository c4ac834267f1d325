Design failures
===============

Each failure met while building ALCUB, with its cause and the fix, grouped by block. Figures
come from schematic runs at the corner named.

Bias (alcub_bias)
-----------------

Cascoded NMOS reference in weak inversion
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first alcub_bias put a wide-swing cascode on the VBN leg. At 50 nA the unit's Vgs is only
0.19 V at tt and 0.10 V at ff 85 C, below the cascode's source level of 0.23 V, so the leg's
cascode ran in triode and the copies carried 53-58 nA instead of 50 nA. The reference is now a
plain stack of two diodes, and VBNC comes from a separate leg whose lower diode is a quarter as
strong.

Self-cascode for VBNC
~~~~~~~~~~~~~~~~~~~~~

A self-cascode stack for VBNC gave only 30-70 mV of drain level in weak inversion. Reaching
0.2 V would need a W/L ratio near 2000. Two diodes in series replaced it.

NMOS DIBL in the bias copies
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bias bench on the first cut (schematic) found the VBPC leg 28% high at tt and 62% high at
ff_hot, and the NMOS sinks of the amplifier 11-31 mV beyond 4.4 kT/q at ff_hot, where VBN was
98 mV and VBNC 0.25 V. The kit's NMOS gains 60% of current between 0.2 and 0.9 V of drain as a
1/2 um unit, so a copy is only as good as the match of its drain to the reference diode's.
The VBN unit is now 1/48 um (its Vgs at ff_hot rises to 0.23 V), VBNC is a replica of the
reference stack so that every cascoded copy sits at VBN, and the VBPC leg's sink got a cascode
from IREF. The largest error is now 6.0% (amplifier tail, ff_hot, VIN = 0.9 V) and the smallest
amplifier margin 65 mV (bias bench, ff_hot).

A cascode for the VBPC leg that cannot saturate at ss
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The PMOS stack that makes VBPC leaves 0.20 V at ss_cold, below the level of the new cascode's
source, so that cascode runs in triode there (bias bench, ss_cold). Dropping it would put the
sink at VBPC, which gave +7.7% at ff_hot against 0.0% with the cascode. The cascode stays, and
at ss_cold its sink sees 0.20 V, 115 mV beyond 4.4 kT/q, and runs 3% low.

One wide finger against a two-finger diode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The VBT leg's source as one 3.6 um finger carried 4-7% less than 1.8 times the VBP diode's two
2 um fingers (bias bench, all corners). It is now two 1.8 um fingers, within 1.7%.

Amplifier (alcub_ota)
---------------------

Wide PMOS fingers
~~~~~~~~~~~~~~~~~

A single sg13_lv_pmos finger wider than about 16 um carried about a hundredth of the current
per um that a narrower copy carries in the model. A 45 um stage-2 device gave 0.84 uA at a Vsg
where a copy of the load would give 5 uA. Wide PMOS devices are now repeated 8 um fingers
(m= on the kit device), and no single finger is widened.

Slew-rate enhancer limit cycle
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A 2/0.5 um enhancer pull-up delivered up to 75 uA, and at the 0.9 V level the output
oscillated with a 2.5 us period. A 1/2 um pull-up ended it, and the overshoot is now about
15 mV (settle bench, tt).

Enhancer half on at rest
~~~~~~~~~~~~~~~~~~~~~~~~

The enhancer compared its sense current against a plain unit sink, whose current doubled at
1 V of drain (NMOS DIBL, gds/ID about 0.9 /V). The pull-up sat half on at rest with its gate at
0.92 V, and the phase margin moved with VIN. It now senses with a full copy of M8 against a
cascoded unit, and the gate rests at 1.19 V.

Feed-forward gate leakage capped the DC gain
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The gate-drain tunnelling of the feed-forward device M11 (about 100 pS at ff_hot), multiplied
by the gain from v1 to OUT (about 16,000), loaded v1. The first-stage gain fell to 2.4 and the
DC gain to 88 dB at ff_hot. Fingers of 4/0.5 um halve that conductance, which gave 91.8 dB.

Input pair headroom
~~~~~~~~~~~~~~~~~~~

A 7/6 um pair with an 8/1 um load kept only 88 mV of Vds at ss_cold with VIN = 0.9 V, below
the 120 mV that finding R6 asks for. The pair is now 4/10 um (W/L 0.4, the same area) with a
sparser load of two 8/2 um fingers, which gives 127 mV. The tail went to 8 units to keep Gm1.

Load flicker noise
~~~~~~~~~~~~~~~~~~

Small load fingers put the 10 kHz input noise at 195-237 nV/rtHz. Growing the load area to
32 um2 brought it to 168 nV/rtHz (noise bench, tt).

Pair dummies on the TA columns (layout)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first drawing of the ABBA pair ended each row with a dummy finger that shared the outer
TA column and had its gate on VSS. LVS refused it with "sg13_lv_nmos: 11 in the layout, 10 in
the schematic" (signoff run --only drc,lvs on the drawn core, against the schematic without
its wire estimates), because a dummy with only its source and drain shorted is still a
device on TA. With the gate on TA as well LVS dropped them, but then each dummy gate loads TA.
The dummies now stand apart at the least Activ gap (0.24 um) with every terminal on VSS.

Via stacks under the minimum metal area (layout)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the same first run DRC reported M2.d at the Metal1-to-Metal3 stacks where the tie strips
meet the VSS trunk, and M4.d at the 1 x 1 Metal3-to-Metal5 stacks of the capacitor straps. The
intermediate pads of a 1 x 1 via_stack are smaller than 0.144 um2. The tie strip stacks got a
Metal2 patch, and the capacitor straps use 2 x 2 stacks.

Substrate ties of the long units (layout)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The upright 1/48 um units (M5, M7, M13) first had substrate ties only at the two sides of
their 40 um wide array. The kit's DRC passed, because its LU.b flags only an N+ Activ shape that
lies wholly beyond 20 um of a tie, and each unit's Activ ends next to the strip below. The own
LU.b measure (layout/rules.py) checks every point and read 20.56 um at the middle of the array.
A ptap1 now follows each group of units, and the worst distance is 14.0 um.

Small steps overshoot with and without the enhancer
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The small_step bench on the first cut read 13-22% overshoot at tt and 43-46% at ss_cold on
rising 10 mV steps. Taking the enhancer's pull-up out still left 17-26%, so the enhancer was
not the whole cause. A 10 mV step at this bandwidth asks the output for about 1.3 uA into
100 pF, more than the 1.1 uA that M10 carried at rest, so the step cut M8 off and the mirror
came back late. Longer M9/M10 (4/4 um) made it 22-33%, and a 50 nA keep-alive current into the
mirror 26-44%. Doubling the output stage (M8, M9, M10, M11 and the M12 copy) brought it to
0.1-0.4%, raised the phase margin from 67 to 77 deg and cost about 1.2 uA (power bench, tt).

Enhancer ringing at ss, 1.32 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a cascoded sink against the M8 copy, the boost node had no low-impedance path and swung
from 1.19 to about 0.7 V on a 10 mV step at tt. At ss, 1.32 V, -40 C the rising 0.3 V step
rang near 1 MHz and settled in 10.0 us (settle bench). The doubled output stage alone still gave 9.6 us
there. A diode (M15) now sits on the boost node and M14 mirrors it 100 times, so the pull-up
follows v2 without delay and stops at 100 times the threshold current. The same step settles
in 6.1 us at that crossing.

Enhancer threshold too low for large steps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With one unit (50 nA) as the threshold, the diode-limited enhancer acted too late on a rising
0.3 V step, v2 wound up to VDD during slewing, and the output overshot 42 mV at tt and 43 mV
at ff, 1.08 V (settle bench). Two units (trip below a quarter of M8's rest current, up to
10 uA) gave 18 mV at tt and 22 mV at ff, 1.08 V, with 10 mV steps still below 1.1%.

Tail cascode out of headroom
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss_cold with VIN = 0.6 V the tail node sits at 0.29 V, and the first cut's cascode kept
17 mV of Vds there (bias bench). No VBNC can hold a sink and a cascode each 50 mV beyond
4.4 kT/q in 0.29 V, so the tail is now a single 1/48 um sink, whose DIBL keeps it within 6% of
0.8 IREF over 0.29-0.68 V of drain.

Small steps overshoot at ss, -40 C with bcs capacitors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At the crossing ss_cold_bcs (ss, 1.08 V, -40 C, bcs passives) the rising 10 mV steps overshot
9.3% about 0.6 V and 11.6% about 0.9 V on the schematic, and 12.5% and 14.5% with the
extracted core (small_step bench, `signoff sim crossings/alcub_crossings.toml small_step`).
Falling steps stayed below 1.7%. The same bench at ss_cold, where only the capacitors differ,
read 0.7%.

The cause is the third stage running out of current. A rising step of the output is pulled
up mostly by M10 letting go, because CC1 holds TB and the feed-forward device M11 gains
only 80 nA (TB moved by about 1 mV). At the start of the step the output needs
C_L x dV x 2 pi f_u = 100 pF x 10 mV x 2 pi x 285 kHz = 1.8 uA, as much as M10's rest
current there (1.78 uA).
M10 fell to 0.38 uA and M8 to 67 nA, 19% of its rest current, while v2 wound up by 44 mV. In
weak inversion gm follows the current, so the third stage lost four fifths of its gm and the
inner loop its damping. On the way back v2 swung 7 mV below its rest level, M10 ran at
2.2 uA and the output rang at about 1 MHz. The crossing is the worst case because Gm1 has
its highest gm/ID at -40 C and the bcs CC1 is 10% smaller, so f_u reaches 280-292 kHz
(loop bench), while M10's rest current is a ratio of M11 to M6 and does not follow f_u. At
ss_cold the same step took M8 down to 26% of its rest current, and the response stayed
clean, so the overshoot sets in sharply. The enhancer plays no part. Its boost node fell
only to 0.98 V and M14 never conducted, and with M14 shrunk to one 0.15 um finger the
overshoot was 12.3%.

A third stage at 1.5 times its current (M11 at 24 fingers, with M8, M9, M10, M12 and the M13
units scaled to match) gave 1.9% on the schematic. It drew 1.1 uA more at ss_cold_bcs and
would add half again to the gate tunnelling of M11 that loads v1 at ff_hot, so it was not
kept. We grew CC1 instead, which brings f_u back towards the sized value that a Gm1 of
4.6 uS instead of 3.6 uS had overrun. On the schematic at ss_cold_bcs a side of 52 um read
3.6% (with an 8% dip after the peak), 54 um 0.58%, 56 um 0.11% and 58 um 0.005%. With the
extracted core 56 um read 1.39% and 58 um 0.65%. CC1 is now 58 x 58 um (5.0 pF). Extracted,
the worst overshoot over the three corners and four crossings is 0.65%, the phase margin is
81-84 deg and f_u 113-203 kHz. The price is settling time. On the extracted core the 0.3 V
step now settles in 11.5 us at tt and 11.9 us at worst (ss_cold_high), where the crossings
read at most 7.8 us before.

Mid-size rising steps overshoot (enhancer lag and v2 wind-up)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The step_sweep bench (30, 100 and 200 mV up from 0.6 V and down from 0.9 V, and back) found
rising steps overshooting far beyond 10% with CC1 at 5.0 pF. On the extracted core the worst
step read 23% at tt, 61% at ss_cold and 77% at ss_cold_bcs (each 30 mV into
0.9 V), and 5.6% at ff_hot. On the schematic ss_cold read 37%. Falling steps stayed below
0.1% everywhere (`signoff sim signoff/alcub.toml step_sweep`, and the crossings file for
ss_cold_bcs).

Two effects add up. A rising step larger than about 10 mV cuts M8 off, and v2 winds up to VDD.
It comes back only after TB has reversed, that is once the output is already at its final
value, so M10 stays off and the pull-up keeps running for the recovery time. With M14 reduced
to one 0.15 um finger (no enhancer) a 100 mV step still overshot 23% at tt and 24% at ss_cold
on the schematic. The enhancer then makes it worse. Its boost node starts from VDD and falls
through M14's 50 um2 of gate on at most 100 nA, so M14 turns on about 0.75 us after M8 cuts
off. On a 30 mV step at ss_cold that is when the output has nearly arrived, and M14 then
delivers 6-8 uA for about 0.25 us (18 mV). M14 stops only once v2 has come down from VDD,
M8 surges, and the cycle repeats two or three times. The pull-up does not follow v2 without
delay, as the netlist comment claimed.

Attempts, on the schematic with the step_sweep edges (worst rising step):

.. list-table::
   :header-rows: 1

   * - change
     - tt
     - ss_cold
     - ss_cold_bcs
   * - none
     - 23%
     - 37%
     -
   * - M14 at 5 fingers (2.5 uA)
     - 11%
     - 16%
     -
   * - M14 and M15 at 0.13 um (fast boost node, 10 uA)
     - 19%
     - 48%
     -
   * - stage 2 at 2 uA (M6 m=20, M7 and M7c 40 units)
     - 0.6%
     - 13%
     - 32%
   * - stage 2 at 2 uA, M14 and M15 at 0.13 um
     -
     - 3.3%
     - 16%
   * - stage 2 at 3 uA, M14 and M15 at 0.13 um, M14 14 fingers (7 uA)
     - 0.0%
     -
     - 4.4%
   * - stage 2 at 3 uA, M14 and M15 at 0.3 um, M14 14 fingers (7 uA)
     -
     -
     - 4.7%

A faster stage 2 pulls v2 back from VDD sooner, and the short enhancer devices cut the lag of
the boost node. M14 and M15 at 0.13 um break M1.b (Metal1 space, 60 places) in the drawn row
at the gate contacts, 0.2 um still does, and 0.3 um passes DRC. The last variant, drawn and
extracted, read 0.5% at ss_cold but 16.8% at ss_cold_bcs. Removing the extracted coupling
capacitance of the boost node alone brought that to 9.7%. The boost track couples about
10 fF each to v2 and to the mirror node in the shared PMOS row, and a boost trunk moved next
to VDD left 16.5%. This variant is not taken into the netlist. Its loop, gain, power and top
runs are still to be made, and the boost track needs to be drawn away from v2 and the mirror
node.

v2 clamp against the wind-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With stage 2 at 3 uA and the short enhancer devices the schematic still read 9.1% at
ss_cold_bcs (rising 100 mV step into 0.9 V, `signoff sim signoff/alcub.toml step_sweep
--schematic`). v2 ran up to 1.047 V of the 1.08 V supply and M8 was cut off. TB crossed its
rest level with the output still 27 mV short, but v2 needed another 0.45 us to come down, and
the enhancer's M14 held its full 7 uA until then.

A clamp now holds v2 near its rest level. MC (PMOS, source on v2, drain on VSS) has its gate
on a replica stack of its own. MA runs at M8's current density, so its drain follows v2's rest
level over the corners (within 3 to 13 mV of VBP, which the bias cell sets the same way), and
MREF at 12 times MC's density puts MC at 4-5 nA at rest (schematic, tt, ff_hot, ss_cold_bcs).
A 50 nA unit at VBN feeds the stack, and no port or loop is added. On a rising 100 mV step v2
now stops about 170 mV above its rest level (0.84 V at ss_cold_bcs, extracted), and v2 turns
back right after TB does. Without the enhancer and with stage 2 at 1 uA, the same clamp gave
19-23% on the schematic at tt, ss_cold and ss_cold_bcs, because TB itself still ran 28 mV low
while the feed-forward device M11 did the slewing. Stage 2 at 3 uA is kept.

On the schematic the worst rising step then read 0.41% at ss_cold_bcs. Drawn with the boost
node out of the shared row (M12 with M6 and M11, M15 with M14, the boost trunk between the VSS
and VDD trunks), the extracted core read 5.7% at ss_cold_bcs and below 0.001% at tt, ss_cold,
ff_hot, ss_cold_high, ff_hot_low and ff_hot_wcs. The 60 stage-2 sink units first left 32
places beyond LU.b (layout/rules.py), so the unit array now has a tie after every 20 units.
The price is power, 8.5 uW at tt instead of 6.0 uW. The 0.3 V step now settles in 6.3 us at
tt and 7.6 us at worst (ff_hot_wcs), the phase margin is 79-83 deg and the DC gain at least
88.9 dB (ff_hot), all extracted.

Clamp sink's cascode in triode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The v2 clamp's replica stack first had a cascoded 1/48 um unit below it. Its node sits two
PMOS Vsg below VDD, 0.26 V at ss_cold, so the cascode had 3 mV of Vds and the headroom row
read -85 mV there (bias bench, extracted core, VIN 0.6 and 0.9 V). The cascode is gone. The
unit alone carries 8.3% more than its 50 nA at ff_hot, where the node sits near 0.96 V, and
that moves the clamp level by about 3 mV. Headroom is now 64 mV at worst (ff_hot) and the
bias error 8.3% (ff_hot, the clamp unit).

Light-load oscillation of the drawn core (layout)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 3-7 pF on the output the drawn core never settled after a 10 mV step and kept
oscillating. We ran a ring deck (the whole circuit in buffer mode, a 10 mV step at 10 us,
VOUT peak to peak from 30 to 50 us) with `signoff sim signoff/alcub.toml`, which simulates the
extracted core. On the drawing of bab993b it read 35.8, 27.2 and 18.2 mV at 3, 5 and 7 pF and
0.04 mV at 10 pF (tt). The schematic of the same commit read 0 mV at 3 pF (``--schematic``).

The cause is the stage-3 mirror pole. It must stay well above the loop that CC1 closes around
stage 3 at a light load, near Gm3 / (2 pi C_L), about 3 MHz at 3 pF. M9 and M10 had 2/2 um
fingers, so the mirror node already carried a large gate, and the drawing added 76 fF of
wiring to it, because the node ran on Metal2 tracks across two rows out to a Metal3 trunk of
its own. The 76 fF alone, added to the mirror node of the schematic, gave 27.2 mV at 3 pF (tt).

The fix is in both places. In cells/alcub_ota.spice M9 and M10 are 1/1 um fingers (two and
eight), which keeps the mirror ratio and the current density with a quarter of the gate on the
node. In layout/alcub_ota.py the M9/M10 row sits right under the PMOS row that holds M8, M9's
drain columns go up to the gate track, and the node's two tracks meet on a Metal3 spine of
about 6 um across the tie strips instead of a trunk. Every row now ends flush with the trunks,
which shortens the other nodes' tracks as well. The boost node keeps 0.63 fF of coupling to v2
and less than 0.01 fF to the mirror node. Extracted wiring capacitance against the drawing of
bab993b (`signoff run signoff/alcub_ota.toml`, and the old drawing extracted against its own
schematic):

.. list-table::
   :header-rows: 1

   * - node
     - bab993b (fF)
     - now (fF)
   * - mirror
     - 76.2
     - 6.7
   * - v2
     - 142.2
     - 84.1
   * - OUT
     - 116.4
     - 72.1
   * - TB
     - 159.7
     - 128.0
   * - TA
     - 75.5
     - 28.9
   * - boost
     - 50.5
     - 19.8
   * - every net
     - 1,143.5
     - 877.5

The area by LVS went from 25,228 to 24,527 um2. The ring deck on the new extracted core reads
at most 0.0001 mV at 3, 5, 7 and 10 pF at tt, ff_hot, ss_cold and ss_cold_bcs. The new fingers
alone, drawn in the old placement with 71.7 fF of wiring on the node, already read at most
0.0002 mV at tt, ff_hot and ss_cold_bcs, and the schematic with the new fingers and 76 fF added
read 0.0001 mV at 3 pF (tt). So the circuit change alone removes the oscillation, and the short
node takes 65 fF off the node on top of it.

At 100 pF the extracted core changed little (`signoff sim signoff/alcub.toml loop settle
small_step --corner tt,ff_hot`). The phase margin went from 81.2-82.1 to 81.0-81.8 deg, the
DC gain from 88.8-105.3 to 88.6-104.7 dB (the shorter M10 has less output resistance), the
0.3 V step settles in 6.12-6.25 us instead of 6.16-6.26 us, and the 10 mV steps overshoot at
most 0.002% as before. The loop bench's gain margin rose from 14.3-15.1 to 17.0-18.5 dB. The
drawn core's own row, ota_phase_margin, reads 81.1-82.2 deg.

Small steps into 220 pF at ss_cold_bcs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the output stage at twice the sized current (M11 16 fingers, M10 8), 10 mV rising steps
into 220 pF in range 0 overshot 11.8% at ss_cold_bcs (4.9% at ss_cold, 2.5% at tt, 3.4% at
ff_hot; small_step bench, schematic). The bcs CC1 lifts f_u near 200 kHz there, so the step
asks C dV 2 pi f_u, about 2.8 uA, of a stage that pulls up only by letting M10 go. At
2.5 times the current (M11 20 fingers, M10 10, r = 5, M8 unchanged) the same case reads 7.0%,
and at three times 2.0%. We kept 2.5 times, which costs 0.64 uW in range 0 (9.11 uW at tt)
and 1.4 dB of DC gain at ff_hot, VIN 0.6 V (83.4 dB), and leaves range 1 at 18.64 uW at tt.

Range 1 with stage 3 scaled in proportion
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first range 1 simply multiplied stage 3 (M8, M9, M10 and M11) by three, always on. At
1 nF and tt, with the drawing's wiring capacitance added to the schematic, a 10 mV step
overshot 15.4% and a 1 mV step 1.8% (ring test, 5 ns time step, VIN 0.75 V), so the overshoot
grows with the step and is not a lack of phase margin. During the 10 mV step v2 rose by
60 mV and the mirror node fell by 59 mV, which leaves M8 and M10 at about a sixth of their
rest current. Stage 3 pulls the output up only by letting M10 go, because CC1 holds TB
(it moved by 0.8 mV) and M11 gains a few percent. The step asks for C dV 2 pi f_u, about
9 uA at tt, against 6.6 uA at rest in M10. With the enhancer's M14 disabled the step
overshot 17.0%, so the enhancer is not the cause.

Four times the stage gave 5.9% at tt, but the DC gain at ff_hot, 1 nF fell to 74.2 dB at
VIN 0.6 V and 79.6 dB at 0.9 V (76.6 and 81.9 dB at three times, loop bench at 100 points a
decade with the wiring added). The DC gain at ff_hot is close to Gm1 over the gate-drain
tunnelling of M11, and that conductance follows the finger's width, not its area. One-device
runs at ff, 85 C gave 10.3 pS for a 4/0.5 um finger, 5.1 pS for 2/0.25 um and 20.8 pS for
8/1 um. Shorter fingers carry more current for their width only at ff (61 against
37.5 nA/um for 2/0.25 and 4/0.5 um at the load's Vsg) and less at ss, so no M11 scaled with
stage 3 holds 80 dB. M11 now stays as it is in range 1.

Range 1 with a fixed pull-up current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With M11 left alone, M8-M10 at four times and a PMOS source on OUT (66 fingers of 1/1 um on a
local diode fed by four VBN units) carrying the extra 6.6 uA, the loop at 1 nF read 68.4 to
73.3 deg of phase margin (tt, ss_cold, ff_hot) and 85.1 dB of DC gain at ff_hot, VIN 0.6 V.
Small steps still overshot at 1 nF: 7.6% at tt, 8.9% at ss_cold, 10.05% at ff_hot and 20.6%
at ss_cold_bcs (small_step bench with the wiring added, schematic). At ss_cold_bcs f_u
reaches 199 kHz at 1 nF because the bcs CC1 is smaller, so the step asks for about 12.5 uA
against 8.8 uA at rest. Five times the stage (11 uA at rest) still read 11.0% there. The
four-times variant already drew 18.2 uW at tt, so a class-A stage large enough for
ss_cold_bcs does not fit in 20 uW.

Range 1 push-pull pull-up at four times
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The fixed source was replaced by a pull-up that follows the slice. M15e carries a fixed
current less a copy of M8 (M12e), and M14e repeats it, so the pull-up rises as M8 falls. With
stage 3 at four times and 19 units of fixed current, every small step at 1 nF overshot less
than 0.001% at the four corners and the phase margin was 77.3-80.1 deg (tt, ff_hot,
ss_cold_bcs), but the power was 21.5 uW at tt. The pull-up doubles the stage's small-signal
gm, so the slice went down to twice the old stage 3 with M14e at 12 times M15e. That is the
design in the netlist. It drew 17.96 uW in range 1 (power bench, tt) with the output stage
at twice the sized current, and 18.64 uW once it went to 2.5 times.

Large rising steps in range 1
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At 1 nF in range 1 the rising 0.3 V step overshoots 23.5% at ss_cold to 33.4% at ff_hot with
the wiring added, although it settles to 1% in 11.8-14.1 us. The step_sweep bench at 1 nF
reads 44.8% at tt on its worst step. The design without range 1 gave 27.7% (tt) and 20.7%
(ss_cold) on the same 0.3 V step at 1 nF, and stage 3 at four times in proportion 18.6% and
15.0%. With M14 disabled the step still overshot 29.0% at tt, so the enhancer is not the
cause. No fix is in the netlist yet, and no row judges these steps in range 1.

Large steps into large loads (first-stage wind-up)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Rising steps of 30-200 mV overshot 41.7-46.7% into 1 nF in range 1 and 15.5-25.4% into 220 pF
in range 0 (step_sweep, extracted core, every corner of the landed design), but less than
0.001% at 100 pF in range 0 and at 220 pF in range 1. The dividing line is the output's
pull-up current against the first stage's Miller slew rate, I_tail / CC1 = 400 nA / 5 pF =
80 mV/us. Into 100 pF the enhancer and M11 pull up at about 97 mV/us, and into 220 pF in range
1 the slice's pull-up adds enough, so the output follows TB and TB barely moves. Into 1 nF the
pull-ups give only 22 mV/us. The output then slews at their current while the input pair keeps
pulling TB down. On a 70 mV step at tt TB fell 24 mV (0.899 to 0.875 V) in the 0.7 us that the
boost node took to fall, and then stayed there, because the current through CC1 balanced the
pair's. With TB low, v2 sat at its clamp, M8 was cut off, and M14 and M14e stayed fully on
until TB had climbed back through its rest level. That took 0.8 us after VOUT passed VIN, and
the output peaked 25 mV high. This is integrator wind-up: the first stage integrates an error
that the saturated output stage cannot act on.

Attempts, schematic, worst of the 12 edges of the step sweep:

.. list-table::
   :header-rows: 1

   * - change
     - result
   * - none
     - 42.7% (tt, 1 nF, range 1), 26.3% (ss_cold_bcs, 220 pF, range 0)
   * - M14 at four times the fingers
     - 42.8% and 22.9% at tt, because its gate load slowed the boost node as much as the
       current grew
   * - M15 at 0.15/1 um, so M14 repeats it about 1500 times
     - 0% at tt, but 26.8% at ss_cold_bcs, 220 pF, and 18.7% at 1 nF. The enhancer is all or
       nothing, and on a 30 mV step it dumped 50 uA for 0.2 us.
   * - a second enhancer sensing TA (the error) instead of v2
     - 41% at tt, 1 nF. During the slew the error stays at the 15-20 mV that balances the
       current through CC1, so it never crossed the threshold.
   * - MAW, a PMOS into TB with its gate on the boost node, at four times M15 with M15 at
       0.15/0.3 um
     - over 100%, the TB-v2-boost loop oscillated
   * - the same MAW at twice M15
     - at most 5.4% (ff_hot, 1 nF)
   * - the same MAW at three times M15
     - at most 0.5% at every corner and load, slowest step 16.8 us (ss_cold, 1 nF)

The boost-driven MAW removed the overshoot, but its design review found two faults (R34 and
R36 in doc/design_review.rst). At rest the boost node sits only 10.8 mV below VDD (M12 in
triode against M13's 100 nA) and follows TB with a gain of 57 through v2, so MAW's leakage of
1.5 nA at ff_hot acted like 2 uS on TB and the DC gain fell to 77.0 dB there (schematic, loop
bench, 100 pF, VIN 0.6 V). And while the enhancer was partly on, for example on a 0.3 V ramp
over 20 us into 1 nF, the loop from TB through v2 and boost back to TB rang near 1 MHz with
v2 swinging 63-79 mV p-p, because v2 is a high-impedance node there and the loop had two
integrators. Moving MAW onto a comparator of its own with a lower threshold (M8 below a
tenth of its rest current) kept 82.2 dB and ended the ringing at tt, but rang at 49-79 mV p-p
at ss_cold and ss_cold_bcs, or left 20% at ff_hot with less MAW current.

The design takes the anti-windup signal from the v2 clamp. MC conducts only once stage 2 is
saturated, and then it carries exactly M6's excess. Its current now flows into a diode (MX)
with one VBN unit beside it that takes the first 50 nA, MXC copies what is left into the
windup node against a 50 nA PMOS source at VBP, and MAW (half of the diode MWD there) feeds
the result into TB. The local loop passes through the clamp, which holds v2 at a low
impedance, so TB is its only slow pole. At rest MC carries 3.5-6.6 nA, below the first
threshold. MXC carries up to 14.5 nA at rest (ff_hot), more than MX because its drain sits near
VDD, and that stays below the second threshold, so the windup node sits 11 mV below VDD and
MAW, at W/L 1, leaks only about 0.25 nA into TB. Schematic runs of this design, each
against the landed design without any anti-windup:

.. list-table::
   :header-rows: 1

   * - figure
     - landed design
     - clamp-driven anti-windup
   * - worst overshoot of the 12 sweep steps, 2/100/220 pF range 0 and 100/220 pF, 1 nF range 1,
       tt, ss_cold, ff_hot, ss_cold_bcs
     - 42.7% (tt, 1 nF), 46.7% (ss_cold_bcs, 1 nF)
     - 1.96% (ss_cold_bcs, 1 nF)
   * - slowest of those steps to 1%
     - 12.2 us
     - 11.2 us (ss_cold, 1 nF); the 0.3 V step of the settle bench takes 16.1 us there
   * - DC gain at ff_hot, 100 pF, VIN 0.6 V
     - 83.4 dB
     - 83.0 dB
   * - v2 during a 0.6 to 0.9 V ramp over 20 us into 1 nF, tt / ss_cold_bcs
     - 15.7 / 23.8 mV p-p, no ringing
     - 15.3 / 17.4 mV p-p, no ringing
   * - rising 0.3 V step into 100 pF, tt
     - 6.0 us
     - 6.6 us

The figures on the extracted core are in the README, from the CI run.

Trim DAC (alcub_trimdac)
------------------------

Nanoamp diode mirror for the trim DAC
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A diode carrying the 1.1 nA LSB sits at a Vgs of 6-20 mV at ff 85 C for any length from 0.3 to
4 um, so it runs in triode while its copy at 0.7 V of Vds carries 4 to 10 times more. The DAC
now takes one 90 nA tail at an ordinary current density and splits it among the bit devices by
width, all gates at VBT and all sources on the tail's drain.

Half cell on the wrong side
~~~~~~~~~~~~~~~~~~~~~~~~~~~

A successive-approximation search always ends on the last code before the zero crossing, so
the half cell must add half a code after calibration. With the half cell on TA while CAL the
residual was 1 to 1.5 codes (0.62 mV at tt, 0.86 mV at ff_hot). The half cell now sits on TB
while CAL and on TA after DONE, which gave code 32 and 0.14 mV at tt.

Trim step after the amplifier settled
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first-cut amplifier's Gm1 came out at about 4.6 uS instead of 3.6 uS, so one code moved
the offset by only 0.57 mV at tt and the trim range at ss_cold fell to 12.8 mV, close to the
specification's 12 mV. The VBT leg went from 90 nA to 100 nA (xm5 in alcub_bias 3.6 um to
4 um wide), which gives 0.62 mV a code at tt and 14.1 mV of range at ss_cold (trim bench).

DAC tail at the splitter's level
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The 1/2 um tail sat at the drain level that the splitter gave it, about 4.2 kT/q, so it ran
near triode and its current against the VBT diode moved from -12% to +12% of the intended 90 nA
over the corners (bias bench, first cut). The tail and the VBT diode are now 1/32 um, the
splitter's W/L is 1000 times the tail's, and the tail keeps 73-145 mV beyond 4.4 kT/q and
copies the diode within 4%. The VBT leg went back to 90 nA, which gives 0.62 mV a code at tt
and 15.3 mV of range at ss_cold (trim bench).

Detector (alcub_det)
--------------------

Detector bench stopped at ss with bcs passives
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss, 1.08 V, -40 C with bcs passives (crossing ss_cold_bcs) the det bench stopped with
"Timestep too small; time = 0.000271097 ... trouble with node iref", 1.1 us after the first
AZ falling edge, and printed no sign_ok. With wcs passives it passed. The named node is only
the first one in ngspice's list that had not converged. Once AZ opens, the three stages
resolve from their trip point and stage3 and DOUT swing the supply in about 0.1 us. The
bench's output step of 0.2 us was also the solver's largest step, so one step spanned that
edge, and from the point after it ngspice converged at no step size. The passives only
decide whether the edge lands badly. In runs of the first-cut deck with the supply moved in
0.1 mV steps it stopped in 5 of 30 with bcs passives and in 1 of 30 with wcs, and with the
temperature moved in 0.013 C steps in 3 of 30 with bcs, always 0.9 to 1.2 us after an AZ
falling edge. A 2 fF load on DOUT or 10 fF on IREF only moved the failure elsewhere (1 and
2 of 30). The bench now holds the largest step to 0.05 us, half the edge. All 60 perturbed
bcs runs then finished, and the three corners and four crossings read sign_ok = 1 (`signoff
sim crossings/alcub_crossings.toml det`, schematic).

Calibration logic (alcub_cal)
-----------------------------

Search walked to the wrong end
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first whole-circuit run at tt ended on code 63 with 15 mV of offset left. A higher code
steers more current into TA and lowers the offset, and DOUT is high when OUT rose in phase B
(four inversions through the detector), so the logic must keep a bit when DOUT is high. The
keep rule in alcub_cal had the inverse, and it is now ``keep = det``.

Verilator library name
~~~~~~~~~~~~~~~~~~~~~~

``ngspice vlnggen`` names its output after a ``.v`` source, so with ``.sv`` sources it wrote a
file called ``.so``. The make rule renames it to ``build/alcub_cal_cosim.so``.

AZ pulse at the edge of DONE
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first alcub_cal decoded AZ as ``cal && (clk || !searching)``. At the edge that decides
bit 0 the clock rose before CAL fell, so AZ pulsed for a clock-to-output delay after DONE, and
the logic bench failed one check in each of its 104 cases. AZ and PHB are now the clock gated
by enables that move only at the edge where the gated level moves the same way (R20), and the
bench reads 0 failures.

Icarus $isunknown of a concatenation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In Icarus 13, ``$isunknown`` of a concatenation of the outputs returned 1 for fully known
values, so the reset test counted every output as unknown. The monitor now XOR-reduces the bits
and compares the result with x.

Density rules on a lone block
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kit's minimal KLayout deck reported 15 items on the routed alcub_cal, all global density
rules. Metal fill removed the TopMetal items, but the 13 left (Activ, GatPoly, Metal1-5 over the
chip or 800 um tiles) are met only by the chip's fill. flow/run.sh runs the deck with
``densityRules=false``, and the README lists the waiver.

Model (alcub/model.py)
----------------------

Rising step of a linear model at ff_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With only the input pair large-signal, the model put the rising 0.3 V step at 6.13 us against
5.28 us on the transistors at ff_hot (16.1%, above the 15% of model_settle). On a rising step
the v2 clamp and the slew enhancer drive the output, and the linear stages had neither. Giving
M6, M8-M10 and M11 their weak-inversion law without the clamp made it worse (18.3 us), because
v2 ran away and held TB through CC2. The clamp as an exponential device gave 8.6 us, and the
enhancer as well gave 5.73 us (8.5%). The worst corner is now ss_cold_bcs at 9.97% (model
bench, extracted core).

Decision noise read as 114 uV
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first estimate of the detector's decision noise took the square root of ngspice's
``onoise_total``, which is already an rms value, and integrated over 1 Hz to 1 GHz. The
detector's spectrum is now integrated from 1/T_B upwards, below which the auto-zero cancels it,
and the estimate is 14 uV input-referred at tt.

Yield spread drawn per bit
~~~~~~~~~~~~~~~~~~~~~~~~~~

The yield bench first read 97.3% within 0.8 mV at tt. It drew each bit's weight on its own with
a spread that included the common tail and Gm1 scale, so the bits came apart far more than they
can on one die. It now draws one common scale plus each cell's own strength, with a per-unit
spread fitted by least squares to the seeded mismatch runs, and reads 99.8%.

Benches and measurement
-----------------------

Detector delay lost to measure rounding
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The difference of two ``when`` measures in flow/det_response.sp read 0 ps, because ngspice
keeps a measure's result to seven digits at a time of several microseconds. A trig/targ
measure gives the 68 ps directly.

First decision found on a synchroniser edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

measure.py took the first rising edge after RST_N as the first decision. With the reset
synchroniser that edge belongs to the synchroniser, also at code 100000 with CAL high, so the
check of the first decision would have passed on the wrong edge. It now counts six edges back
from DONE.

Trim bench figures lost between operating points
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In benches/trim.sp, vectors made with ``let`` vanished after the next ``op`` and the deck
stopped with "vector not available". Each offset is now kept in a ``set`` variable.

Repeated time rows in waveform files
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

ngspice writes two rows with the same time at breakpoints where the logic switches, and
measure.py first refused such files as "time does not increase". It now keeps the later row
of a repeated pair and refuses only time that runs backwards.

Loop bench operating point at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the L/C loop break the DC operating point failed at ss_cold, and the transient fallback
held VCM at 0 V on the 1 F capacitor, so the bench printed 4.5 mV of pair Vds and a railed
open loop. ``.nodeset`` of VCM and VOUT to {vin} fixed it, and the settle bench got
``.nodeset v(vout)=0.6`` as well.

Offset read across the end of calibration
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first whole CI run failed offset_trimmed with 205.7 mV at ff_hot, mismatch sample 5,
although the output sat 0.29 mV above VIN after DONE. When the input switch returns INP to VIN
with the output railed at 0.96 V from the last phase B, it kicks VIN by 11 mV through the 1 k
source resistance. measure.py took any 10 mV move of VIN as the first step and averaged the
offset over the railed output. A move now has to exceed 50 mV, and the flat stretch stops 1 us
before the input's edge so that the lagging output is left out (0.29 mV from the same file).
Two pytest cases cover the kick and the lag.

Settling read from a ring that never settles
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

measure.py took the last exit from the band as the settling time even when the output
entered the band only on the last rows of the window. A 1 MHz ring 1.3 band wide read about
199 us with exit status 0. It also interpolated the band crossing linearly in the error,
which reads an exponential 0.12 us late on 1 us rows, and it accepted numbers cut short
("6.000e-01" among ten-digit values, a missing exponent digit, an unterminated last row).
The output must now stay in the band for 20 us before the window ends, the crossing is
interpolated on the log of the error, and every field must have the file's own wrdata form.
On the settle bench at tt the figure moved from 6.627 to 6.626 us (rise) and from 4.232 to
4.222 us (fall).

Loop bench fell back to a transient operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After the enhancer went to two units, the loop bench at ss_cold with VIN = 0.9 V printed
25.7 mV of pair Vds, because gmin and source stepping failed and ngspice took a transient
point (run.log). The first cut failed the same way in buffer mode at every corner without a
nodeset. Every bench with op, .ac or .noise now starts at the buffer's level on both amplifier
inputs and the output, and no log at the three corners shows the fallback.

Whole-circuit run stopped at a clock edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With CC1 at 3.6 pF and the extracted core, one of the 24 mismatch runs of the top bench
(ss_cold, sample 5) stopped with "Timestep too small; time = 0.00255004, timestep = 1.25e-18:
cause unrecorded", 37 ns after a rising clock edge, while the logic's outputs ramped. The
output sat at the low rail from the phase B before, and no node moved faster than the 20 ns
logic edges. The step that failed was about two rounding units of the time value, so we read
it as a breakpoint that landed next to the current time rather than a node that did not
converge, but the cause was not found. The same deck finished with a largest step of 0.5 us,
with 50 ns logic edges, and with the supply moved by 0.1-0.5 mV in five runs. Once CC1 went to
5.0 pF all 24 mismatch runs and the four corners finished with the deck unchanged
(``signoff run signoff/alcub.toml``), so the deck keeps its 1 us largest step, and a repeat
would show in the offset_trimmed row as a run with no value.

Margin reader blind to an unstable inner loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first margin reader took the gain margin wherever Im L changes sign with Re L negative.
On the first drawn core at 3 pF (tt) it read 87.6 deg and found no such crossing at 200 points
a decade, while the part rang at 36 mV p-p. Through the peak of |L| at 4.22 MHz (-6 dB) the
phase turned up by 161 deg, the mark of a right-half-plane pole pair: the loops that CC1 and
the feed-forward device close around stage 3 stay closed when INN is broken, so the loop gain
of an oscillating part can look stable. The reader now fails on a phase that rises by more
than 90 deg over the octave around a peak of |L|, and on a loop that starts inverted or below
0 dB. That sweep is kept as a test case that must fail, and the ring rows back the margins at
the light loads.

Operating points that fall back to a transient point (D5)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At the review, an ``op`` of the whole buffer at ss, 27 C and 1.08 V took ngspice's transient
fallback in 3 of 16 mismatch samples despite the nodeset at 0.75 V, and read 15-17 mV of
offset. ngspice reports this only as "Transient op started" in its log, so a search built on
such points would quietly pick a wrong code. The drift bench finds its codes by operating
points, so it reads both of ngspice's output streams after every run and fails on that line.
None of its code searches took the fallback (drift bench, extracted core with the other
blocks' schematics, tt, ss_cold and ff_hot, samples 1 and 2). The first CI run of the bench
then failed two of its 24 runs (ss_cold, samples 4 and one other) on the transient's own first
point: at t = 0 the supply is still 0 V while VIN and VCM sit at 0.75 V, and gmin and source
stepping gave up. That point is the power-off state, so the transient now starts from it with
``uic`` and computes no operating point at all. The ss_cold sample 4 run then ends on code 34
from 33 with 0.116 mV.

Drift bench halt read as a convergence failure
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The drift bench halts its transient after each background cycle (``stop when time > ...``)
and goes on only while the last cycle moved the code. Its first runs (drift bench at tt,
samples 1 and 2, then with one halt at most) failed on "doAnalyses: Too many iterations
without convergence", although every point had converged. On a halt ngspice prints the last
message it holds, here a leftover of the dynamic gmin stepping at the transient's first point.
The bench now accepts each of its halts, made of its own "condition met" line, one doAnalyses
line and "simulation interrupted", up to one fewer than its three cycles, and fails on any
other such line. A stop condition stays true once met, so before each resume the bench
deletes it and sets the next one. The halt logs are kept as test cases.

The bench first found the expected code with a second bisection at the corner, only to size
the run, which cost a sixth of its time. CI then ran past 30 minutes (1930 s on a clean
clone), so that bisection was dropped for the cycle-by-cycle run.

Hold switch (alcub_sw)
----------------------

The hold switch must meet two budgets that pull apart: R_on C_L of at most 2 us at each
range's largest load (about 9 kOhm at 220 pF, 2 kOhm at 1 nF, 0.6-0.9 V, every corner), and at
most 4 pA of leakage into VOUT at ff_hot while open (50 uV on 100 pF over the 1.25 ms of a
background cycle). At ss -40 C the NMOS is off over 0.6-0.9 V, so the PMOS alone sets R_on,
and at ff 85 C every micron of PMOS on VOUT leaks several pA. The leakage figures below come
from benches/hold_switch.sp, which forces OUTA and VOUT and reads the current into VOUT with
HOLD high, range 0.

First cut with the wells on VDD
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first gate had 9 um of PMOS and 2 um of NMOS, and the range 1 gate 30 um and 6 um, every
PMOS in a well on VDD and every gate at a rail. R_on at ss_cold, 0.6 V was 7.6 kOhm in range 0
and 1.7 kOhm in range 1, but the open switch put 234 pA into VOUT at ff_hot, 0.6 V, about
2.9 mV over a hold on 100 pF. The PMOS drain sees the well 0.72 V above it and the gate as
much, and both add leakage along the whole width, so the open range 1 gate costs as much in
range 0 as in range 1. The widths could not come down while the well stays on VDD.

Narrow gates balanced against the NMOS
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 3 um and 9 um of PMOS and the NMOS sized to pull back what the PMOS pushes (2.4 um and
7.2 um), still in wells on VDD, the leakage at ff_hot fell to 66 pA at 0.6 V and 18 pA at
0.9 V. The PMOS leakage falls with VOUT and the NMOS leakage rises with it, so one ratio can
only split the error between the ends. R_on at ss_cold, 0.6 V rose to 22 kOhm in range 0 and
5.5 kOhm in range 1, three times the budget, because the narrow PMOS also carries its body
effect. Dropped for the well on VIN below.

PMOS wells on VIN
~~~~~~~~~~~~~~~~~

The gate PMOS now sit in their own well on VIN, which is the held level while VIN is steady.
The drain then sees no reverse bias from the well, and the missing body effect brings R_on at
ss_cold, 0.6 V from 76 to 23 kOhm um, so the same 3 um and 9 um give 7.2 kOhm in range 0 and
1.8 kOhm in range 1, within the budget at every corner. The open switch puts +15 pA into VOUT
at 0.6 V and -17 pA at 0.9 V at ff_hot, and 88 pA at 0.6 V when OUTA sits 0.35 V above VIN,
because the well then forward-biases the OUTA side and lowers the PMOS threshold. The hold
bench at ff_hot read a droop of 187 uV at 0.6 V and 193 uV at 0.9 V, and a step of 0.19 mV at
reconnection, which is the droop given back. That is a fifteenth of the first cut, but still
four times the droop row. What remains is gate-to-drain leakage of the open devices at the
full rail swing, which a rail-driven gate cannot avoid, and 9 um of it belongs to the range 1
gate, which range 0 does not use.

A T switch with gates that follow VIN
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

We simulated the VOUT half of a T switch alone at ff_hot: the middle node held at VIN, a PMOS
in a well on VIN with its gate lifted from VIN by a PMOS follower, and an NMOS with its gate
lowered by an NMOS follower, 2.7 um of NMOS per um of PMOS. It leaked 0.01-0.30 pA per um of
PMOS over 0.6-0.9 V, so 4 pA would be within reach. It was not built, for three reasons. The
followers kept the gates only 0.26-0.34 V past off, short of the 0.36 V that the budget
assumes. Both halves are in series, so each needs twice the width for the same R_on. When VIN
steps by 0.3 V during a hold, the middle node follows it and the far PMOS comes within 0.04 V
of conduction, so at ff_hot VOUT would follow the input by tens of millivolts before HOLD
falls, and VIN's source would drive the load. The droop row stays unmet with the wells on VIN.

Well on VIN forward-biased by OUTA
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The review of the well on VIN (R51, R52 in doc/design_review.rst) found that OUTA's drains
forward-bias the well whenever OUTA runs more than a junction drop above VIN. In the first
hold after a stored code three steps off (code 29 at ff_hot, VIN 0.6 V), phase B took OUTA to
1.23 V and VOUT moved 18.7 mV on 100 pF. With VIN at 0 V through the start-up search the
amplifier fed 7.9 uA into VIN at ff_hot, could not hold OUTA at VCM, and the search ended on
code 1 with 22.9 mV of residual offset. The well now follows the higher of VIN and OUTA
through two minimum PMOS, so no drain forward-biases it by more than about a threshold. The
same two cases give 1.02 mV (VDD wells gave 1.14 mV) and code 32 with 0.278 mV (hold bench
with code 29 and top bench with VIN at 0 V until 3300 us, ff_hot, schematic). The price is
the steady droop at ff_hot, where the well now floats a little above VIN while OUTA sits at
VCM: 288 uV against 193 uV (hold bench, ff_hot, 100 pF, schematic). tt is unchanged at
27.9 uV. The row ``offset_vin_low`` keeps the start-up case.

Range 1 unstable with the output held
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With HOLD high the amplifier drives only OUTA's own few pF, and in range 1 the extra output
slice then closes an inner loop with a right-half-plane pole. The loop bench with HOLD high
and RANGE high failed at every corner and at both input levels: the phase rose 143-179 deg
above the minimum phase of |L| between 8 and 31 MHz. Every calibration runs with HOLD high, so
a part in range 1 would have trimmed itself with a ringing amplifier. The amplifier's range
input now comes from the switch cell as OTA_RANGE, high only while RANGE is high and HOLD is
low, which is the wide gate's own enable. While held, the amplifier therefore runs in range 0,
which is stable from no load; at tt, RANGE high, HOLD high and VIN = 0.6 V the loop now shows
87.9 deg and 21.3 dB. The hold rows of the loop and ring benches run in both ranges.

Loop break behind a controlled source
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Once the feedback came from OUTA, an internal net, the loop bench first closed its DC path
through a voltage-controlled copy of OUTA and the 1 GH inductor. In range 0 at 100 pF, tt, the
AC solution then fell into numerical noise from 2 to 40 kHz: the phase jumped by 180 deg
between neighbouring points, |L| read exactly 0 dB at some of them, and the reader refused the
loop as unstable (loop bench at tt, VIN 0.6 V, schematic). Range 1 happened to pass. The
inductor now taps OUTA directly (``lbreak xdut.outa vcm 1g``), which gives a smooth loop with
82.9 deg at the same point.
