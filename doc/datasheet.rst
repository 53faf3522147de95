alpine-gauge datasheet
======================

alpine-gauge is one readout channel for a resistive strain gauge in a quarter bridge, for an
implantable load logger on IHP SG13G2. It amplifies the bridge difference by 70 in an
offset-cancelled switched-capacitor gain stage and holds each sample for the chip's ADC at
2 kHz. Before a measurement an 8-bit current DAC, set by a successive-approximation search in
SystemVerilog (null_search), cancels the gauge's tolerance and pre-strain over +/-66 Ohm of gauge
error. The analog part uses sg13_hv MOS, rppd resistors and MIM capacitors only.

Every figure on this page comes from the CI run of commit 2d8ec5c (`.ci/run` in a clean
clone), unless its sentence names another run. In that run gain_core is drawn and simulated from
its extraction (capacitance only), and bias, ota, dac and phases are simulated from their
schematic netlists. The model's figures come from a real-number SystemVerilog model whose
parameters are simulated at each corner in the same run. The noise figure is an estimate from
.noise in the two phases, since ngspice has no periodic noise analysis.

Pins and supplies
-----------------

.. list-table::
   :header-rows: 1
   :widths: 14 10 60

   * - pin
     - type
     - function
   * - vdd
     - supply
     - analog supply, 2.8 to 3.3 V, about 0.2 mA
   * - vss
     - supply
     - ground of the channel and of the bridge
   * - vddd
     - supply
     - logic supply of the DAC's inputs and the clock input, 1.08 to 1.32 V
   * - bp, bn
     - analog in/out
     - the bridge's midpoints (bn on the gauge's side); the DAC's currents leave through them
   * - clk
     - digital in
     - 2 kHz sample clock at vddd level, phase 1 while high
   * - d0 to d7
     - digital in
     - DAC code at vddd level, from null_search
   * - vout
     - analog out
     - held output, vmm + 70 (v(bp) - v(bn)), valid while clk is low; drives the ADC's 5 pF
   * - vmm
     - analog out
     - reference of vout, 0.4 vdd, for the ADC's comparator

null_search runs on vddd beside the channel and its pins are those of the logic.

.. list-table::
   :header-rows: 1
   :widths: 14 10 60

   * - pin
     - direction
     - function
   * - clk
     - in
     - the channel's clk; the code changes on its rising edge
   * - rst_n
     - in
     - asynchronous reset, low active, released on the second rising clk edge after it rises
   * - start
     - in
     - a search starts at the first rising clk edge that samples start high after one that
       sampled it low; a new start restarts a running search
   * - cmp
     - in
     - the ADC's sign decision, 1 while vout is above vmm
   * - code[7:0]
     - out
     - DAC code, to d7 to d0; 128 after reset
   * - busy, done
     - out
     - a search is running; the last search has ended
   * - range_err
     - out
     - asserted with done when the null lies beyond code 0 or 255

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 50

   * - quantity
     - range
   * - vdd
     - 2.8 to 3.3 V
   * - vddd
     - 1.08 to 1.32 V
   * - temperature
     - 0 to 70 C
   * - bridge
     - one 5 kOhm gauge (gauge factor 2.1) and three 5 kOhm resistors, 100 uA excitation
   * - load on vout
     - the ADC's 5 pF and its comparator
   * - locked corners
     - tt (3.0 V, 37 C), ss_cold (ss, 2.8 V, 0 C, wcs passives), ff_hot (ff, 3.3 V, 70 C, bcs
       passives)

Timing
------

clk runs at 2 kHz. While it is high (phase 1) the amplifier amplifies the bridge difference and
the sample-and-hold tracks the amplifier. While it is low (phase 2) the amplifier resets and
stores its op-amp's offset, and the sample-and-hold turns its capacitor onto vout. vout is
therefore valid through phase 2, and the ADC should take it after the held output has settled.
The phase generator makes two advanced phases, whose switches open first, and two delayed ones.

::

   clk   ___/""""""""""""""""""""""""""""""""""""""\______________________________________/""""""
             phase 1: amplify, S/H tracks            phase 2: reset, vout held
   p1a   __________/"""""""""""""""""""""""""""""""""\___________________________________________
   p1d   __________/"""""""""""""""""""""""""""""""""""\_________________________________________
   p2a   """""\__________________________________________/""""""""""""""""""""""""""""""""""\____
   p2d   """""""\________________________________________/""""""""""""""""""""""""""""""""""""\__
   ADC                                                                            ^ decides

The diagram gives the order of the edges, not their spacing. p1a falls before p1d, and p2a
before p2d, so the switches on the op-amp inputs open before the others. p1d and p2d never
overlap.

.. list-table::
   :header-rows: 1
   :widths: 50 12 22 10

   * - interval
     - tt
     - worst
     - unit
   * - non-overlap of p1d and p2d (row phase_gap, at least 200 ns)
     - 370.5
     - 304.5 at ff_hot
     - ns
   * - p1a and p2a down before p1d and p2d leave 90% (row phase_advance, at least 100 ns)
     - 246.6
     - 202.4 at ff_hot
     - ns
   * - vout within 0.1% of a 175 mV step after clk falls (row settling, at most 20 us)
     - 7.8 to 8.1
     - 9.8 at ss_cold, 70 C
     - us

The benches let the ADC decide 200 us into phase 2, and null_search takes that decision on the
next rising edge of clk.

The nulling search
------------------

Raising the code steers more of the DAC's current into bn than into bp, which lowers
v(bp) - v(bn) by about 20 uV a code at tt (16 uV at ss_cold) and vout by about 1.4 mV. A search
starts from code 128 and decides one bit a sample, from the MSB down, keeping a bit while the ADC
reports vout above vmm. It then walks the code by one on every sample, up while vout is above vmm
and down while it is below. After four samples the walk dithers about the null, and the result is
the rounded average of the codes it visits over the next 16 samples. The average finds the null
even where one sample's noise is larger than a code, and a DAC step that is not monotonic only
moves the dither. The walk never wraps. When it pushes outward at code 0 or 255 in more than half
of the 16 samples, the code goes to that rail and range_err is asserted with done, because the
gauge lies outside the nulling range (or is open or shorted). A search takes 28 samples (14 ms)
from the edge that starts it.

On transistors at tt the channel nulls a gauge 47.3 Ohm high and ends on code 186, the target
that the bench's own DAC sweep finds, with the null at 185.70 (curve below). Without noise the
walk dithers between the two codes around the null, and the rounded average is the upper one, so
a null ends on the code just above it, never more than one code from the target. The logic bench
runs null_search around the model with the specification's worst figures (a DAC reach of exactly
66 Ohm, so one code is 12.9 uV, and 20 uV rms of noise a sample), and the model bench runs it at
each corner's own block figures.

Real-number model
-----------------

model/alpine_gauge_model.sv is a real-number SystemVerilog model of the channel for system
simulation, with model/adc_sign.sv for the ADC's sign decision. It takes the gauge's tolerance and
strain as real inputs and the code as bits, and gives v(bp) - v(bn), the amplifier's output, vout
and vmm as reals. Its parameters are the DAC's per-bit currents, C1, C2 and the capacitance on the
op-amp inputs, both op-amps' DC gain, the residual offset, vmm and the noise of a held sample. The
model bench measures all of them at each corner, and the model's gain then agrees with the
transistors' to within 0.1% (row model_gain). The design note "Real-number model" gives its
equations and the parameters at each corner.

Figures
-------

The table holds every row of the specification and the project's own rows (marked own), with
the least, typical and greatest figure over the corners and conditions that signoff runs, and
signoff's verdict. A row that reads samples gives mean - 3 sigma, the mean and mean + 3 sigma of
its 30 mismatch samples. The logic's rows and the flow's run once, with no SPICE corner, and show
that one figure in each column. The flow times its own slow and fast standard-cell corners.

.. include:: datasheet_rows.rst

Supply current
--------------

The supply bench builds a second copy of the channel from its blocks, with a 0 V probe into each,
and averages over two sample periods at tt.

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - block
     - current (uA)
   * - op-amp of the amplifier
     - 90.03
   * - op-amp of the sample-and-hold
     - 90.03
   * - bias, with the vmm and vbr dividers
     - 19.74
   * - DAC
     - 1.52
   * - phase generator
     - 0.37
   * - gain_core (switch leakage)
     - under 0.001
   * - sum of the blocks
     - 201.68
   * - the channel as one instance (row supply_current)
     - 201.68

Area and MIM
------------

gain_core is drawn (layout/gain_core.py) in 420.4 x 563.1 um (0.237 mm2), with DRC free of
violations under the kit's deck with its recommended rules and an LVS match of 175 devices. The
other blocks are not drawn yet.

The kit's recommended rule MIM.gR flags more than 174,800 um2 of MIM in a layout, as a limit per
chip. gain_core holds 162,138 um2, its units plus the narrow dummy strips around them. The
channel as netlisted holds about 304,100 um2 with those strips: 2 x 53,270 um2 in the two
op-amps' Cc, 30,110 um2 in the bias (26,680 um2 of it the decoupling of vmm and vbr) and
5,330 um2 in the phase generator's delays. That is over the rule.

Before the op-amps and the bias are drawn, Cc and the decoupling leave MIM. The amplifier's
80 pF Cc and the 2 x 20 pF on vmm and vbr become sg13_hv MOS capacitors held in inversion, whose
7.4 nm gate oxide gives about 4.6 fF/um2, three times the density of MIM. The sample-and-hold's
op-amp takes its own Cc near 10 pF, since its noise reaches the input divided by 70, and the
phase generator's delay capacitors become MOS too. The channel would then hold about
172,200 um2 of MIM (gain_core, 6,700 um2 for 10 pF and 3,400 um2 of the bias's filter and
start-up), under the rule by 1.5%. Note that a chip with a second channel exceeds the rule with
two copies of gain_core alone, so C1's 105 pF, which the noise row sets, must then move off MIM
or the rule must be waived for the chip.

Curves
------

.. image:: img/dac_transfer.png

The DAC's transfer into a balanced bridge at tt, with its DNL on the right axis.

.. image:: img/null_search.png

The code of the whole channel on transistors at tt, with null_search running in Icarus inside
ngspice, for a gauge 47.3 Ohm high. Eight successive-approximation samples are followed by the
fine walk of one code a sample, and the code then goes to the average of its last 16 codes.

.. image:: img/settle.png

vout after clk falls into phase 2, with 2.5 mV at the bridge (about 175 mV held), tt, 70 C.

.. image:: img/noise.png

Noise per held sample referred to the input at 70 C, by contribution: the charge frozen on the
amplifier's inputs at the end of reset (kT/C of C1 and C1' and the op-amp's noise), the noise
of phase 1 that the sample-and-hold takes, and the sample-and-hold's own, which reaches the
input divided by 70. The total is their root sum of squares.

.. image:: img/gain_core.png

gain_core as drawn: the common-centroid array of C1, C1', C2 and C2' with its dummy strips, the
sample-and-hold pair, and the switch rows.
