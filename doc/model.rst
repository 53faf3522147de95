Real-number model
=================

model/alpine_gauge_model.sv describes one channel as a few equations on real numbers, and
model/adc_sign.sv is the ADC's sign decision. Together with rtl/null_search.sv they run in Icarus
in a fraction of a second, where the same search on transistors takes minutes. Every parameter of
the model is a block figure that the model bench measures at the corner it runs, so the model
follows the transistors from corner to corner instead of a hand estimate.

Equations
---------

The bridge gives 25 uA times the gauge error, and the DAC adds its currents through the bridge's
2.5 kOhm:

    vbridge = I_ARM x gauge error + R_BRIDGE x (I_REST + sum over the bits of -I_BITk if bit k is 1, +I_BITk if 0)

A bit at 1 steers its current into bn, which lowers v(bp) - v(bn), so a higher code lowers vout.
I_REST is what is left of I(bp) - I(bn) at code 0 once every bit is counted.

In phase 1 (clk high) the amplifier gives

    a_out = vmm + GAIN_AMP x (vbridge + VOS),  GAIN_AMP = (C1/C2) / (1 + (C1 + C2 + C_INN) / (A0_AMP x C2))

and at the falling clk edge the sample-and-hold holds

    vout = vmm + GAIN_SH x GAIN_AMP x (vbridge + VOS + noise),  GAIN_SH = 1 / (1 + (1 + C_SH_INN/C_SH) / A0_SH)

until the next rising edge, when vout returns to vmm. The noise is a normal draw of NOISE_RMS for
each held sample, seeded by NOISE_SEED and referred to the input. adc_sign latches vout > vmm on
the rising edge of its strobe, which the testbenches place 200 us into phase 2 as the transistor
benches do.

Parameters
----------

scripts/model.py finds every parameter at signoff's corner and writes them to
model_parameters.txt in its run folder.

| parameter | what it is | where it comes from |
|---|---|---|
| I_BIT0 to I_BIT7 | each bit's current | bias and DAC into the bench bridge, a transient through codes 0, 1, 2, 4 ... 128 and 255, currents read from the 0 V sources into outa and outb; a bit alone changes I(bp) - I(bn) by twice its current |
| I_REST | the rest at code 0 | the same run, I(bp) - I(bn) at code 0 less the sum of the bits |
| C1 | a_inn to c1_bot | gain_core in $SIGNOFF_NETLIST, kit capacitors and wiring between the two nets |
| C2 | the feedback capacitor | a_inn to c2_bot and a_inn to a_out, kit capacitors and wiring |
| C_INN | the rest on a_inn | every other capacitor on a_inn, the 0.84 pF to a_inp among them |
| C_SH, C_SH_INN | Csh, and the rest on s_inn | s_inn to csh_bot, and every other capacitor on s_inn |
| A0_AMP, A0_SH | DC gain of each op-amp | both op-amps on the bias, at vmm, open at DC (benches/openloop.sp), read at 10 mHz |
| VOS | input offset of the held output | the gain bench's vos_sys_uv |
| VMM | vmm | the open-loop deck's operating point |

Each kit capacitor (cap_cmim, cparasitic) of each size found in gain_core is simulated at the
corner at 1 kHz, so the cap corner (0.9 times at bcs, 1.1 times at wcs) reaches the model. Plain
capacitors of the extraction count as written. In CI gain_core is the extracted netlist, and a
--schematic run reads the xschem netlist the same way.

The model leaves out what is small against the row's 1%. The 49 fF between a_inn and c1d_bot
(and its twin) couples bp into the inverting input, which lowers the gain by about 0.05%. The
bridge is taken as linear, although a gauge 66 Ohm off gives 0.33% less than 25 uA times its
error. The DAC's finite output resistance shows up as I_REST and as the difference at code 255
between the measured current and the sum of the parts, which the bench prints as
superposition_lsb (0.04 to 0.10 LSB).

The bench
---------

The model bench is a command bench of the channel's configuration. At each corner it runs, in
this order, the capacitor deck, the DAC deck, the open-loop power-up and measurement, and the gain
bench's own deck with its 42 Ohm step and 1 us maximum step (design note "Time step of the gain
bench"). It then runs two Icarus testbenches with the parameters as -P overrides:

- benches/model_gain_tb.sv applies the gain bench's stimulus (code 128, the gauge 42 Ohm up
  between two held samples, the same read times) and prints gain_model. gain_err_pct is
  |gain_model - gain| / gain x 100 against the transistor gain of the same run.
- benches/model_null_tb.sv runs null_search around the model and adc_sign, noiseless, for 36
  gauges from -66 to +66 Ohm (both ends and 34 values between, spaced unevenly so that they fall
  at different places between codes). A second model held in phase 1 sweeps the code to find the
  target, the code whose output lies nearest vmm. null_err_codes is the worst distance from it.
- The same testbench nulls a gauge 66 Ohm high with VOS at +300 uV, and one 66 Ohm low with VOS at
  -300 uV. That is the specification's offset limit added to the end of the nulling range, which
  takes about 78 Ohm of reach. range_errors counts every search of the bench that ended with
  range_err, since every gauge lies inside the range that the DAC must reach.

| row | figure | limit |
|---|---|---|
| model_gain | model.gain_err_pct | 1% |
| model_null (own) | model.null_err_codes | 1 code |
| model_reach_with_offset (own) | model.range_errors | 0 |

Results
-------

These figures come from the CI run of commit efe2986, in which the model bench ran at the three
corners. gain_core is the extracted layout (capacitance only), and bias, ota, ota_sh, dac and
phases are their schematics. The run time is the bench's own wall time, beside the other benches
of the run.

| corner | gain (transistors) | gain_model | gain_err_pct | null_err_codes | range_errors | reach_ohm (model) | run time |
|---|---|---|---|---|---|---|---|
| tt | 69.587 | 69.717 | 0.187 | 1 | 0 | 103.1 | 179 s |
| ss_cold | 69.620 | 69.747 | 0.182 | 1 | 0 | 83.83 | 195 s |
| ff_hot | 69.734 | 69.625 | 0.156 | 1 | 0 | 127.2 | 172 s |

| corner | C1 | C2 | C_INN | C_SH | C_F | A0_AMP | A0_SH | LSB current | VOS |
|---|---|---|---|---|---|---|---|---|---|
| tt | 35.083 pF | 0.5027 pF | 0.679 pF | 3.008 pF | 3.009 pF | 98775 | 116463 | 4.080 nA | -0.65 uV |
| ss_cold | 38.556 pF | 0.5523 pF | 0.679 pF | 3.306 pF | 3.306 pF | 117932 | 136311 | 3.301 nA | -3.43 uV |
| ff_hot | 31.609 pF | 0.4531 pF | 0.679 pF | 2.710 pF | 2.711 pF | 42895 | 85167 | 5.062 nA | 2.44 uV |

AMP_SIGN and SH_SIGN are -1 at every corner, as the gain bench prints them. Every search ended on
its target or one code from it. Without noise the fine walk dithers between the two codes around
the null and its rounded average is the upper one. The two offset cases ended within one code and
without range_err at every corner. The model's reach at ss_cold, 83.83 Ohm, agrees with the dac
bench's 83.89 Ohm there.

Before the double sampling (CI run of commit 2d8ec5c, C1 of 104.7 pF at tt and one op-amp design
for both stages) gain_err_pct was 0.029 to 0.082%.

Before the double sampling, on the schematic of gain_core (`signoff sim ... model --corner tt --schematic` at 082e5b3), the
core has no wiring capacitance, so C_INN and C_SH_INN are 0. The transistor gain there is 69.875,
the model's 69.892 and gain_err_pct 0.024%, with null_err_codes 1 and range_errors 0.

Noisy nulls
-----------

`make nulls` then nulls 1,000 gauges spread evenly over -66 to +66 Ohm at each corner's
parameters, with 20 uV rms a held sample (the noise row's limit) and seed 2026, and records the
distribution of the final code error in sweeps/nulls.txt. At commit e72f337 (the code of the CI
run of 2d8ec5c) no null of the 3,000 ended more than one code off, none ended with range_err and
every search took its 28 periods.

| corner | 0 codes | 1 code | 2 codes | more |
|---|---|---|---|---|
| tt | 712 | 288 | 0 | 0 |
| ss_cold | 689 | 311 | 0 | 0 |
| ff_hot | 758 | 242 | 0 | 0 |

With the earlier fine walk of votes of five (make nulls at 0385710) 22 to 59 nulls of each 1000
ended 2 codes off. A code at the corners is 16 to 25 uV, larger than the 12.9 uV of the logic
bench, so the same 20 uV of noise counts for less here.

Planted fault
-------------

tests/faults/dac_bit4_cell_missing.patch changes the DAC's sheet generator so that bit 4 gets one
finger of the unit cell in place of two, and regenerates xschem/dac.sch with it. Bit 4 is then
drawn with one unit cell under its cascode of two, and carries about half its current (32.3 nA
instead of 64.7 nA at tt when each unit cell was its own device, before the fault took its
present form).
The model takes the halved bit from the DAC run, so its transfer steps back by 7 LSB wherever bit 4
sets (code 15 to 16, 47 to 48 and so on) and jumps by 9 LSB wherever it clears. Near such a step
two codes far apart can both lie close to the null, and null_search can end on the wrong one.
The code then no longer tells the gauge's pre-strain, although the residual at the input stays
small. The [[fault]] entry holds the patch to row model_null. In the CI run of commit 2d8ec5c the
faults check caught it with 8 codes at every corner (gain_err_pct does not move, and range_errors
stays 0). Before the fine walk averaged its samples, a copy of the project with the patch gave
7 codes at tt (a gauge at 40.4 Ohm, target 174, final 181).
