gain_core layout: TopVia2 at the end of the bottom dummy strip
==============================================================

The dummy ring's bottom strip is one cmim, 405.5 um long and 4 um high, tied to vss through a
TopVia2 near each end. The via was placed 1.3 um in from the end of the MIM, as it fits in a
31.5 um unit, whose TopMetal1 plate stops 0.11 um short of the MIM. In the long strip the
PCell centres its Vmim grid and the plate on it, and the plate stops 0.69 um short, so the via
had 0.17 um of TopMetal1 around it against 0.5 um (TV2.c, one error at each end).

The script now reads the end of the plate from the PCell and puts the via 0.6 um inside it.
