alpine-gauge datasheet
======================

One strain-gauge readout channel: a quarter bridge amplified by 70, nulled by an 8-bit current
DAC, and held for the chip's ADC at 2 kHz. Every figure on this page comes from the CI run of
commit 4fb1a4e (`.ci/run` in a clean clone) on the schematic netlists, with estimated wire loads
and no layout. The noise figure is an estimate from .noise in the two phases.

Operating conditions
--------------------

| quantity | range |
|---|---|
| vdd | 2.8 to 3.3 V |
| vddd (logic and DAC inputs) | 1.08 to 1.32 V |
| temperature | 0 to 70 C |
| bridge | one 5 kOhm gauge and three 5 kOhm resistors, 100 uA excitation |
| clk | 2 kHz, phase 1 while high |
| load on vout | the ADC's 5 pF and its comparator |

Figures
-------

| figure | tt | worst | where |
|---|---|---|---|
| gain, bridge to held output | 69.87 | 69.61 | ss_cold |
| input offset, mean plus 3 sigma (30 samples) | 39.4 uV | | tt |
| input noise per held sample (estimate) | 17.6 uV rms | 18.2 uV rms | ff_hot, 70 C |
| settling of a 175 mV held step to 0.1% | 8.0 us | 9.8 us | ss_cold, 70 C |
| supply current, excluding the excitation | 201.7 uA | | tt |
| DAC DNL, nominal devices | 0.09 LSB | 0.097 LSB | ff_hot |
| DAC DNL with mismatch, mean plus 3 sigma | 0.33 LSB | | tt |
| DAC reach each way | 103 Ohm | 83.9 Ohm | ss_cold |
| worst phase margin of the four loops | 79.6 deg | 79.55 deg | ff_hot |
| bias start-up after a 1 us or 1 ms ramp | 20.7 us | 25.6 us | ss_cold |
| null of a gauge 47.3 Ohm high, distance from the target code | 1 | 2 | ff_hot |
| held 400-microstrain step after the null | 7.29 mV | | tt |

The crossings beyond the locked corners (slow transistors with fast passives, fast transistors
with slow passives at 0 C, fast and hot at 2.8 V, and the level shifters at vddd 1.08 V against
vdd 3.3 V) meet every row that their benches print. The phase margins, at the locked corners as
at the crossings, come from the loop bench run again with `signoff sim` at commit b20a0c0, on the
same netlists, after its operating point was made to start from a power-up transient. They lie
between 79.55 deg (ff_hot, and fast and hot at 2.8 V) and 80.24 deg. sweeps/crossings.txt holds
the record of the crossings. The lowest DAC reach of all, 80.6 Ohm, is at fast transistors with wcs
passives at 0 C.

Two benches changed after that CI run, and their figures above will change with the next one.
The gain bench now steps the gauge by 42 Ohm, because the 4.2 Ohm step read the gain only to
about 0.4%. In signoff sim of commit 23580d6 the gain is 69.88 at tt and 69.85 at ss_cold, the
worst corner, against 69.61 from the smaller step. The channel bench now also nulls a gauge
46.9 Ohm high and gives the worse of the two nulls. In signoff sim of commit 3e8e88e that is
2 codes at tt and ss_cold and 3 codes at ff_hot, where the gain stage's input offset of about
74 uV is not cancelled yet. make spread records the nulls of nine more pre-strains at each
corner in sweeps/spread.txt.

Curves
------

.. image:: img/dac_transfer.png

The DAC's transfer into a balanced bridge at tt, with its DNL on the right axis. A higher code
moves current from bp to bn and lowers v(bp) - v(bn) by about 20 uV a code.

.. image:: img/settle.png

vout after clk falls into phase 2, with 2.5 mV at the bridge (about 175 mV held), tt, 70 C.

.. image:: img/null_search.png

The code of the whole channel on transistors at tt, with null_search running in Icarus. Eight
successive-approximation periods are followed by fine steps, each decided by a vote of three to
five samples.

Ports of alpine_gauge
---------------------

| port | direction | meaning |
|---|---|---|
| vdd, vss | supply | 2.8 to 3.3 V |
| vddd | supply | logic supply of the DAC inputs and the clock buffer |
| bp, bn | in | bridge midpoints; the DAC's currents leave through them |
| clk | in | 2 kHz sample clock at vddd level |
| d0 to d7 | in | DAC code at vddd level, from null_search |
| vout | out | held output, valid while clk is low |
| vmm | out | the reference of vout, 0.4 vdd, for the ADC's comparator |
