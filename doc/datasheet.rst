alpine-gauge datasheet
======================

One strain-gauge readout channel: a quarter bridge amplified by 70, nulled by an 8-bit current
DAC, and held for the chip's ADC at 2 kHz. Every figure on this page comes from the CI run of
commit 4b32ae6 (`.ci/run` in a clean clone), with gain_core drawn and extracted (capacitance
only) and bias, ota, dac and phases from their schematic netlists; the DAC's and the bias's own
figures come from benches that hold no gain_core. The noise figure is an estimate from .noise in
the two phases. The curves are older, from the CI run of commit 4fb1a4e on the schematic
netlists with estimated wire loads.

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
| gain, bridge to held output | 69.75 | 69.75 | ff_hot (69.80 at ss_cold) |
| input offset, mean plus 3 sigma (30 samples) | -11.3 uV | | tt |
| systematic input offset, no mismatch | 1.14 uV | 2.01 uV | ff_hot |
| input noise per held sample (estimate) | 17.4 uV rms | 18.0 uV rms | ff_hot, 70 C |
| settling of a 175 mV held step to 0.1% | 8.1 us | 9.8 us | ss_cold, 70 C |
| supply current, excluding the excitation | 201.7 uA | | tt |
| DAC DNL, nominal devices | 0.092 LSB | 0.097 LSB | ff_hot |
| DAC DNL with mismatch, mean plus 3 sigma | 0.33 LSB | | tt |
| DAC reach each way | 103 Ohm | 83.9 Ohm | ss_cold |
| worst phase margin of the four loops | 79.15 deg | 79.15 deg | tt (79.20 at ss_cold and ff_hot) |
| bias start-up after a 1 us or 1 ms ramp | 20.7 us | 25.6 us | ss_cold |
| null of gauges 47.3 and 46.9 Ohm high, distance from the target code | 1 | 1 | tt and ff_hot |
| held 400-microstrain step after the null | 7.27 mV | | tt |

The crossings beyond the locked corners (slow transistors with fast passives, fast transistors
with slow passives at 0 C, fast and hot at 2.8 V, and the level shifters at vddd 1.08 V against
vdd 3.3 V) meet every row that their benches print in make crossings at commit 37028b1, on the
same netlists (sweeps/crossings.txt). Their phase margins lie between 79.20 and 79.88 deg, and
the lowest DAC reach of all, 80.6 Ohm, is at fast transistors with wcs passives at 0 C. make
spread at commit 29eea28 (sweeps/spread.txt) nulls nine pre-strains from -65.3 to +65.4 Ohm at
each locked corner, and all 27 end within one code of the target.

MIM area
--------

The kit's recommended rule MIM.gR flags more than 174,800 um2 of MIM in a layout. gain_core as
drawn holds 162,138 um2 (layout/gain_core.py at commit 29eea28). The channel as netlisted holds
about 295,100 um2: 153,150 um2 of capacitor units in gain_core, 2 x 53,270 um2 in the two
op-amps (their Cc), 30,110 um2 in the bias (26,680 um2 of it the decoupling of vmm and vbr, the
rest its filter and start-up capacitors) and 5,330 um2 in the phase generator's delays. With
gain_core's dummy strips it is about 304,100 um2, over the rule. Before the op-amps or the bias
are drawn, their Cc and the decoupling must leave MIM or shrink.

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
