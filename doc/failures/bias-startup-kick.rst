Bias: a capacitive kick alone did not start the core
====================================================

The first start-up of the cascoded bias held its sense node st high through a capacitor from
vdd and a pmos that is off. Once the noise filter loaded vn with 5 pF, the 1 us supply ramp no
longer started the core: ib_amp stayed near zero until leakage started it 500 to 800 us later
(startup bench, ff_hot). The kick only lasts while the supply moves.

A weak always-on pull-up (0.5/200 um pmos) now holds st high whenever vn is low, at any ramp
rate, and leaves about 0.1 uA flowing once the core runs. The startup bench reads 16 to 26 us at
the three corners with both ramps.
