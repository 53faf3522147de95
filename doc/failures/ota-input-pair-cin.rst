Op-amp: a long input pair eats the feedback factor
==================================================

To lower the 1/f noise we tried an input pair of 1000/4 um (100 fingers, 4000 um2 a side) with
the degenerated mirror. In a plain ngspice run of the draft ota bench at ff_hot and 70 C
(build/explore, not a signoff run) the 1/f part fell to 1.59 uV, but beta x GBW was 14.2 kHz
against a GBW of 1.32 MHz, so 1/beta had grown from 72 to 93. The pair's gate capacitance in
weak inversion, about 11 pF, sat beside C1 + C2 on the inverting input. The white part rose to
4.21 uV with the noise gain, and the whole op-amp part was 4.50 uV.

Flicker noise referred to the gate goes about as 1/(W L), and so does the input capacitance,
while gm/Id in weak inversion wants a large W/L. We kept the area near 1000 um2 and took it
short and wide: 1000/1 um gives gm/Id near 20 at 12.5 uA, a 1/f part of 1.1 uV a side and
1/beta near 77.
