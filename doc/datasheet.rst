alpine-gauge datasheet
======================

alpine-gauge is one readout channel for a resistive strain gauge in a quarter bridge, for an
implantable load logger on IHP SG13G2. It amplifies the bridge difference by 70 in an
offset-cancelled switched-capacitor gain stage and holds each sample for the chip's ADC at
2 kHz. Before a measurement an 8-bit current DAC, set by a successive-approximation search in
SystemVerilog (null_search), cancels the gauge's tolerance and pre-strain over +/-66 Ohm of gauge
error. The analog part uses sg13_hv MOS, rppd resistors and MIM capacitors only.

Every figure on this page comes from the CI run of commit efe2986 (`.ci/run` in a clean
clone), unless its sentence names another run. In that run gain_core is drawn and simulated from
its extraction (capacitance only), and bias, ota, ota_sh, dac and phases are simulated from their
schematic netlists. The model's figures come from a real-number SystemVerilog model whose
parameters are simulated at each corner in the same run. The noise figure is an estimate from
.noise in the phase-1 state, weighted for the two samples of each period, since ngspice has no
periodic noise analysis (design note "Output correlated double sampling").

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
     - analog supply, 2.8 to 3.3 V, 107 uA at tt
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
     - reference of vout, 0.4 vdd, for the ADC's comparator. vmm and the inner level vbr belong
       to one channel: the stage kicks both by up to about 100 mV at the start of reset, so
       neither may be shared with another channel or loaded (design note "vbr and vmm after a
       held sample")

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

clk runs at 2 kHz. Phase 1 (clk high) is split in two. In R, the first t_R after clk rises, the
amplifier has just left reset and rests at its reset level plus all that froze on its inputs
when its reset switch opened; the sample-and-hold resets and takes that level. In S, the rest of
phase 1, the bottom plates of C1 and C1' move from vbr to the bridge and the amplifier's output
moves by 70 (v(bp) - v(bn)); the sample-and-hold follows the difference from the R level. In
phase 2 (clk low) the sample-and-hold holds S minus R on vout and the amplifier resets and stores
its op-amp's offset. vout is valid through phase 2, and the ADC should take it after the held
output has settled. t_R comes from a bias current into MIM against a drop across rppd, so it
follows the amplifier's time constant over the corners.

::

   clk  __/""""""""""""""""""""""""""""""""""""""""""""""\_______________________________________/""
          |<-- R -->|<--------------- S -------------->|<-- phase 2: amplifier resets, vout held ->|
   p2a  ""\_______________________________________________/"""""""""""""""""""""""""""""""""""""\__
   p2d  """\______________________________________________/""""""""""""""""""""""""""""""""""""""\_
   p1a  ______/"""""""""""""""""""""""""""""""""""""""""\_________________________________________
   p1d  ______/""""""""""""""""""""""""""""""""""""""""""\________________________________________
   ph   "\_____________/""""""""""""""""""""""""""""""""""""""""""""""""""""""""""""""""""""""\___
   ra   ____/"""""""\_________________________________________________________________________/""
   rd   ____/""""""""\________________________________________________________________________/""
   pr   """"""""""""""\_________________________________/"""""""""""""""""""""""""""""""""""""""""""
   ps   _______________/""""""""""""""""""""""""""""""\___________________________________________
   ADC                                                                                ^ decides

The diagram gives the order of the edges, not their spacing. At each edge the advanced phase
(p1a, p2a, ra) falls before the delayed one (p1d, p2d, rd, pr), so the switches on the op-amp
inputs open before the others, and the two phases of each pair (p1d and p2d, rd and ph, pr and
ps) never overlap. ph covers S and phase 2 without a break, and pr covers phase 2 and R.

t_R is 72.7 us at tt, 87.4 us at ss_cold and 59.3 us at ff_hot (phases bench).

.. list-table::
   :header-rows: 1
   :widths: 50 12 22 10

   * - interval
     - tt
     - worst
     - unit
   * - non-overlap of p1d and p2d (row phase_gap, at least 200 ns)
     - 444.5
     - 355.8 at ff_hot
     - ns
   * - p1a and p2a down before p1d and p2d leave 90% (row phase_advance, at least 100 ns)
     - 244.3
     - 198.0 at ff_hot
     - ns
   * - non-overlap of rd and ph, and of pr and ps (own row phase_gap_split, at least 200 ns)
     - 441.2
     - 355.4 at ff_hot
     - ns
   * - ra down before rd and pr, and p1a before ps (own row phase_advance_split, at least 100 ns)
     - 244.6
     - 197.7 at ff_hot
     - ns
   * - length of S (own row phase_s, at least 160 us)
     - 176.6
     - 161.7 at ss_cold
     - us
   * - t_R over the amplifier's phase-1 time constant (own row reset_length, at least 7)
     - 8.63 to 9.40
     - 8.53 at ss_cold, 70 C
     - 
   * - vout within 0.1% of a 175 mV step after clk falls (row settling, at most 20 us)
     - 4.24 to 4.35
     - 5.31 at ss_cold, 70 C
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
that the bench's own DAC sweep finds, with the null at 185.71 (curve below). Without noise the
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
amplifier's inputs, Csh and Cf of the sample-and-hold, both op-amps' DC gain, the sign of each
stage, the residual offset, vmm and the noise of a held sample. The model bench measures all of
them at each corner (the signs from the gain bench), and the model's gain then agrees with the
transistors' to within 0.19% (row model_gain). The design note "Real-number model" gives its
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
and averages over two sample periods at tt. The plan's target was 150 uA, its aim 100 uA.

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - block
     - current (uA)
   * - op-amp of the amplifier (ota)
     - 64.88
   * - op-amp of the sample-and-hold (ota_sh)
     - 19.96
   * - bias, with the vmm and vbr dividers
     - 19.74
   * - DAC
     - 1.52
   * - phase generator
     - 1.16
   * - gain_core (switch leakage)
     - under 0.001
   * - sum of the blocks
     - 107.26
   * - the channel as one instance (row supply_current)
     - 107.26

Area and MIM
------------

gain_core is drawn (layout/gain_core.py) in 256.9 x 455.3 um (0.117 mm2), with DRC free of
violations under the kit's deck with its recommended rules, an LVS match of 192 devices and 26
ports, and 3,448 fF of wiring in its extraction (capacitance only). The other blocks are not drawn
yet.

The kit's recommended rule MIM.gR flags more than 174,800 um2 of MIM in a layout, as a limit per
chip. `make mim` adds the channel's MIM from the netlists, gain_core's from its layout script:

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - block
     - MIM (um2)
   * - gain_core, as drawn: C1, C1', C2, C2', Csh, Cf and their twins, with dummy strips
     - 59,493
   * - ota: Cc of 28 pF
     - 18,660
   * - ota_sh: Cc of 10 pF
     - 6,659
   * - phases: the timer's 6 pF and the delays
     - 4,361
   * - bias: filter and start-up
     - 3,429
   * - dac
     - 0
   * - the channel
     - 92,602, 53% of MIM.gR

make test fails above 120,000 um2. Both Cc stay on MIM, because an sg13_hv MOS capacitor between
an op-amp's first-stage output and its output has only 0.4 to 0.85 V across it, too little to
invert it. vmm and vbr are decoupled by pmos to vdd (45 fingers of 10 x 10 um each), which have
1.7 to 3.0 V across them. The 18 gauges of the logger share one channel through a multiplexer,
so one channel's MIM is the readout's share of the chip.

Curves
------

.. image:: img/dac_transfer.png

The DAC's transfer into a balanced bridge at tt, with its DNL on the right axis.

.. image:: img/null_search.png

The code of the whole channel on transistors at tt, with null_search running in Icarus inside
ngspice, for a gauge 47.3 Ohm high. Eight successive-approximation samples are followed by the
fine walk of one code a sample, and the code then goes to the average of its last 16 codes.

.. image:: img/settle.png

One sample period with 2.5 mV at the bridge (about 175 mV held), tt, 70 C: a_out rests at its
reset level in R, moves by the signal in S, and returns to reset in phase 2, while vout follows
the difference from the R level through S and holds it in phase 2.

.. image:: img/noise.png

Noise per held sample referred to the input at 70 C, by contribution: the amplifier's noise in
phase 1 through the two samples R and S (what froze in reset cancels), the sample-and-hold's own
noise frozen at the end of R and in hold, both divided by 70. The total is their root sum of
squares: 6.41, 6.55 and 6.80 uV at ss_cold, tt and ff_hot.

.. image:: img/gain_core.png

gain_core as drawn: the common-centroid array of C1, C1', C2 and C2' with its dummy strips, the
sample-and-hold pair, and the switch rows.
