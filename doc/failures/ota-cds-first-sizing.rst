Op-amp for double sampling: first sizing short of beta x GBW, margin and noise
==============================================================================

The first sizing of ota for the double-sampled phase 1 kept the old topology and gave it a
1/f budget: a 400/4 um pmos pair at 10 uA a side, a plain 20/10 um nmos mirror, a 40/2 um
second stage at 40 uA, 28 pF of Cc and 11.5 squares of rppd for Rz (65 uA in all). It was
tried in plain ngspice runs of a draft of the ota bench with the sizes written into the cells
(build/explore, not a signoff run), at tt and 37 C:

| figure | found | needed |
|---|---|---|
| beta x GBW | 11.6 kHz | 15 kHz |
| reset-loop phase margin | 57.1 deg | 60 deg |
| op-amp noise, two samples 175 us apart, at the input | 4.79 uV | about 4.5 uV |
| its 1/f part | 2.66 uV, 2.3 uV from the mirror | 3 uV |

The hv pmos reaches a gm/Id of only 15.5 per volt (gm1 of 0.15 mS) at 10 uA with W/L = 100,
so the GBW came out at 0.87 MHz. The second stage was in moderate inversion (gm2 near 0.38 mS),
which put the second pole near 1.7 MHz with 35.5 pF in reset. The mirror's gm was close to the
pair's, so its 1/f noise reached the input almost undivided.

We moved the pair to 1000/1 um at 12.5 uA (gm/Id near 20), degenerated the mirror with 12 kOhm
of rppd, widened the second stage to 140/1 um at 35 uA and raised Rz (design note "Op-amps:
reset-loop margin and Rz"). The figures of the sizing that followed are in the op-amp design note.
