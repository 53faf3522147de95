Noise bench: voltage on the inputs is not charge on them
========================================================

The first noise bench integrated the noise voltage between the two amplifier inputs in phase 2
and referred it to the input. It gave 93 uV at tt, with most of it above 100 kHz at 3 to 4
nV/sqrt(Hz) out to 1 GHz. That part is the kT/C of the few femtofarads on each input, which the
switches charge through a few hundred ohms. It moves the input and the bottom plate of C1
together, so it changes no charge on the input and never reaches vout.

What the opening of sw3 freezes is the charge on the inverting input,
C1 (v(a_inn) - v(c1_bot)) + C2 (v(a_inn) - v(c2_bot)), less the same on the non-inverting input.
The bench now integrates that combination (with C1 as 70 of the 71 units), and the same for Csh
and Csh' when p1a falls. With ideal bias sources the estimate fell to 16 uV at tt.
