Design failures
===============

Each failure met while building ALCUB, with its cause and the fix. Figures come from
schematic runs at the corner named.

Cascoded NMOS reference in weak inversion
-----------------------------------------

The first alcub_bias put a wide-swing cascode on the VBN leg. At 50 nA the unit's Vgs is only
0.19 V at tt and 0.10 V at ff 85 C, below the cascode's source level of 0.23 V, so the leg's
cascode ran in triode and the copies carried 53-58 nA instead of 50 nA. The reference is now a
plain stack of two diodes, and VBNC comes from a separate leg whose lower diode is a quarter as
strong.

Self-cascode for VBNC
---------------------

A self-cascode stack for VBNC gave only 30-70 mV of drain level in weak inversion. Reaching
0.2 V would need a W/L ratio near 2000. Two diodes in series replaced it.

Nanoamp diode mirror for the trim DAC
-------------------------------------

A diode carrying the 1.1 nA LSB sits at a Vgs of 6-20 mV at ff 85 C for any length from 0.3 to
4 um, so it runs in triode while its copy at 0.7 V of Vds carries 4 to 10 times more. The DAC
now takes one 90 nA tail at an ordinary current density and splits it among the bit devices by
width, all gates at VBT and all sources on the tail's drain.

Trim bench figures lost between operating points
------------------------------------------------

In benches/trim.sp, vectors made with ``let`` vanished after the next ``op`` and the deck
stopped with "vector not available". Each offset is now kept in a ``set`` variable.

Search walked to the wrong end
------------------------------

The first whole-circuit run at tt ended on code 63 with 15 mV of offset left. A higher code
steers more current into TA and lowers the offset, and DOUT is high when OUT rose in phase B
(four inversions through the detector), so the logic must keep a bit when DOUT is high. The
keep rule in alcub_cal was inverted (``keep = det``).

Half cell on the wrong side
---------------------------

A successive-approximation search always ends on the last code before the zero crossing, so
the half cell must add half a code after calibration. With the half cell on TA while CAL the
residual was 1 to 1.5 codes (0.62 mV at tt, 0.86 mV at ff_hot). The half cell now sits on TB
while CAL and on TA after DONE, which gave code 32 and 0.14 mV at tt.

Repeated time rows in waveform files
------------------------------------

ngspice writes two rows with the same time at breakpoints where the logic switches, and
measure.py first refused such files as "time does not increase". It now keeps the later row
of a repeated pair and refuses only time that runs backwards.

Verilator library name
----------------------

``ngspice vlnggen`` names its output after a ``.v`` source, so with ``.sv`` sources it wrote a
file called ``.so``. The make rule renames it to ``build/alcub_cal_cosim.so``.

