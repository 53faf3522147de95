Design review of the plan
=========================

The plan was reviewed before any circuit was drawn, by readers who had no part in it and were
given only the specification and the plan. They worked concrete cases through it by hand and
reported faults that they could show. A second reading of the plan and the specification later
added the cases N1 to N4. The table keeps each finding, the fix that the plan took, the test or
run that covers it, and its status after the CI run named in each section.

Findings of the first review
----------------------------

Each status in this section and the next is from the CI run of commit 4fb1a4e, on the schematic,
except those of R7, N2 and N4, which are from the CI run of commit 2d8ec5c.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 24 24

   * - id
     - failing case
     - severity
     - fix
     - covered by, status
   * - R1
     - The DAC sign was backwards. With the gauge 20 Ohm high the first trial leaves vout above
       vmm, the search keeps every bit and ends at 255, about 100 codes from the null.
     - serious
     - A higher code steers more current into bn and lowers vout. The search keeps a trial bit
       when cmp is 1.
     - Slope sign printed by the dac bench; the channel bench (rows main_tt and main) nulls a
       gauge 47.3 Ohm high on transistors. Met: slope -1 at every corner, null within 1 code at
       tt and 2 at ff_hot.
   * - R2
     - The DAC reach fell to 57 Ohm at ss_cold, because a beta multiplier gives 0.68 of its
       typical current there.
     - serious
     - Unit current of 4.2 nA at tt, reach budgeted at the slowest corner.
     - Row dac_range at every corner. Met: 83.9 Ohm at ss_cold, 80.6 Ohm at the slowest crossing.
   * - R3
     - The op-amp offset was stored at one input common mode and used at another, which turns
       a 2% gds mismatch into 360 uV (3 sigma) of offset.
     - serious
     - C1 and C1' return to vbr in reset, a level near the bridge common mode, so both op-amp
       inputs stay at vmm in both phases.
     - Row offset, 30 mismatch samples at tt; row gain. Met: 39.4 uV, gain 69.6 to 69.9.
   * - R4
     - vmm carried C1 into the op-amp's own + input in reset, a lag of about 42 degrees at the
       crossover.
     - serious
     - C1 and C1' return to vbr, and vmm and vbr come from separate decoupled dividers.
     - Row stability, with the real bias block inside the loop. Met: 79.56 deg at tt,
       79.67 deg at ss_cold and 79.55 deg at ff_hot (loop bench at b20a0c0).
   * - R5
     - Unmatched capacitance between the two op-amp input nets, times the old common-mode step,
       gave 87 uV from 7.5 fF of wiring on C2.
     - moderate
     - The step is gone with R3. The input nets carry equal wire loads and are to be routed as
       mirror images.
     - Row offset on the extracted core, met: 32.6 uV (mean plus 3 sigma, 30 samples at tt) in a
       whole run of signoff/alpine_gauge.toml with gain_core extracted.
   * - R6
     - A 2 um sw3 passing vmm has about 3 kOhm at ss_cold and 2.8 V, which puts the second
       pole of the reset loop under the crossover (41 degrees).
     - serious
     - sw3 and sw3' are equal single 12/0.45 um devices, under 500 Ohm at ss_cold.
     - Row stability, with sw3 and the real capacitors in the loop. Met: the reset loop is the
       worst of the four, with 79.55 to 79.67 deg at the locked corners and up to 80.24 deg at
       the crossings (loop bench at b20a0c0).
   * - R7
     - The fine steps wrapped from 255 to 0 and an out-of-range gauge was not reported.
     - serious
     - The fine steps stop at 0 and 255, and range_err is asserted with done when the search
       ends at a rail with cmp pointing outward (with the averaged walk of L1: when the walk
       pushes outward at a rail in more than half of its 16 samples).
     - The logic bench around the model: targets -1 and 256 end at the rail with range_err,
       targets 0 and 255 without, and cmp stuck at 0 and at 1 ends at code 0 and 255 with
       range_err (rows logic_bench and logic_null); the reset bench (row logic_reset). Met in the
       CI run of commit 2d8ec5c: the four nulls past and inside the rails and both stuck comparators end as required, logic_bench 0 failed cases, logic_null 2 codes, logic_reset 0 unknown bits in 48 checks.
   * - R8
     - Phase-1 settling did not follow from the plan's numbers.
     - moderate
     - GBW of 480 kHz or more at tt.
     - Row gain at every corner, met; the ota bench prints 567 kHz of GBW at tt.
   * - R9
     - The MIM area was 0.32 mm2 with spacing and dummies, not 0.2 mm2.
     - moderate
     - Area restated.
     - The drawn gain_core is 419.7 x 563.1 um with 155,192 um2 of MIM.
   * - R10
     - The noise sum at ff_hot is about 17 uV, 15% under the limit.
     - moderate
     - Cc stays at 80 pF or more and C1 at 105 pF.
     - Row noise at 70 C at every corner. Met: 18.2 uV at ff_hot, after the bias filter.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 24 24

   * - id
     - failing case
     - severity
     - fix
     - covered by, status
   * - N1
     - The DNL row is measured on nominal devices, so it sees only the systematic part. A DAC
       whose units mismatch by 0.4 LSB would still print about 0.3 LSB.
     - serious
     - A second DAC bench with fixed-seed mismatch samples.
     - Project row dnl_mismatch: 30 samples at tt, mean plus 3 sigma of the worst-code DNL. Met:
       0.33 LSB.
   * - N2
     - The search must cancel the gauge error and the channel's own offset. A gauge 66 Ohm off
       with 300 uV of offset of the same sign needs 78 Ohm of reach.
     - serious
     - The DAC unit is sized for 78 Ohm of reach at its worst corner.
     - Rows dac_range and dac_reach_margin: 83.9 Ohm at ss_cold. The logic bench's case N2
       (66 Ohm with 300 uV of offset of the same sign at 83.9 Ohm of reach, both signs) and row
       model_reach_with_offset (the same at every corner's own reach): met in the CI run of commit
       2d8ec5c, the logic bench's pair within one code and without range_err, and no range_err at
       any corner.
   * - N3
     - The beta multiplier's current is lowest with fast transistors and slow resistors at
       0 C, a crossing that no locked corner takes.
     - serious
     - That crossing joins the crossing runs of the bias, the DAC and the op-amp.
     - The bias current goes as kT/(qR), so the crossing is no lower than ss_cold. make crossings,
       recorded in sweeps/crossings.txt: 80.6 Ohm of reach there.
   * - N4
     - At the slow corner one code is about 14 uV against about 12 uV rms of noise, so single
       noisy decisions can end a null 3 codes off.
     - serious
     - First each fine step was a vote of five samples. That still left about 1 null in 230
       three codes off at the noise row's limit (L1), so the fine walk now averages 16 samples.
     - The logic bench nulls 1000 seeded targets with 20 uV rms of noise at 12.9 uV a code
       (1.55 codes rms), rows logic_bench and logic_null; make nulls records 1000 more at each
       corner's own figures (sweeps/nulls.txt). Met in the CI run of commit 2d8ec5c: of the logic bench's 1000 noisy nulls 613 end on the target, 376 one code off, 11 two codes off and none further, and make nulls leaves none of its 3000 more than one code off.

Findings of the review of the first cut
---------------------------------------

The first cut (the CI run of commit 357c4cb, on the schematic) was read as a designer would read
it: netlists, bench logs at the three corners, the gain bench's waveforms, and whole-channel runs
at pre-strains it had not run. The plan for the drawn core and the closing of the corners were
then worked through by hand calculation. Each status below is from the CI run of commit 4b32ae6,
with gain_core extracted and the other blocks from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 24 24

   * - id
     - failing case
     - severity
     - fix
     - covered by, status
   * - S1
     - The loop bench found no operating point at 0 C with wcs passives (ss_cold and two
       crossings), so the stability row was unmeasured at the worst corner.
     - serious
     - The circuit has its operating point there. The bias has a fold near 0.53 V of supply at
       0 C that source and gmin stepping cannot cross, and a chip crosses it by powering up. The
       loop bench now powers its circuit up in a transient and starts the operating point from
       there, with the operating-point check kept.
     - Row stability at every corner: met, 79.15 deg at tt and 79.20 deg at ss_cold and ff_hot, with
       op_bad = 0 at each. make crossings at commit 37028b1 (sweeps/crossings.txt) gives 79.20 to
       79.88 deg at the four crossings. The noise bench met the same failure at ss and 70 C and
       starts from the same power-up (design note "Noise bench: the operating point at ss and
       70 C").
   * - S2
     - Systematic input offset of 27, 43 and 70 uV at ss_cold, tt and ff_hot, about 3 codes at
       ff_hot. sw3 opened into the bare op-amp output, which its own charge kicked down by
       about 50 mV while sw3 was still on, while sw3' opened into vmm's 20 pF.
     - serious
     - Ca, 10.4 pF of MIM from a_out to vss in gain_core, so both reset switches open into stiff
       nodes.
     - Project row offset_systematic (within 13 uV at every corner) on the gain bench, project
       row main_one_code, and a second channel pre-strain 0.4 Ohm from the first: met, 0.95, 1.14
       and 2.01 uV at ss_cold, tt and ff_hot; main_one_code 1 code (tt and ff_hot, 0 at ss_cold).
   * - S3
     - Whole-channel runs at pre-strains never run before ended up to 3 codes off at ff_hot, and
       one stopped ngspice with "timestep too small" at a clock edge.
     - serious
     - The 3 codes were the offset of S2. The stop is a failure of ngspice's Newton iteration at
       the first clock edge, where clk turns on the gates of the phase generator's input; it
       also stops the offset bench, which has no co-simulation, and it moves with any change of
       the time grid. The channel and offset benches repeat such a run on finer grids (0.7 us,
       then 0.5 us) and print how many repeats it took.
     - make spread (outside CI, sweeps/spread.txt) at nine pre-strains from -65.3 to +65.4 Ohm
       at three corners: all 27 runs within one code at commit 29eea28
       (12 on the target, 15 one code below), one of them (tt, -61.8 Ohm) repeated once. Again
       with the averaged fine walk of L1 at commit e72f337: all 27 within one code (15 on the
       target, 12 one code off), two runs repeated once. In the CI run of 4b32ae6 the channel
       bench needed no repeat and the offset bench repeated sample 24 twice, and the same in the
       CI run of 2d8ec5c.
   * - S4
     - The loop bench's Middlebrook lines had the wrong sign in Ti until a late reading, and no
       test would have caught it.
     - moderate
     - The injections and formulas live in one include that the bench and a deck of known loop
       gain share.
     - make middlebrook-test in make test, which fails on a flipped Ti or Tv, a doubled T, a
       failed measure or a missing figure: met, the known loop reads 38.062 dB, 66.66 kHz
       and 57.20 deg against 38.062 dB, 66.58 kHz and 57.20 deg.
   * - S5
     - The gain bench's figure moved with its time step by 0.2% (69.87 at 1 us, 70.02 at
       0.1 us).
     - moderate
     - The held samples carry about 30 uV of numerical scatter that follows the time points at
       the clock edges, so a 7.3 mV step reads the gain only to 0.4%. The bench now steps the
       gauge by 42 Ohm (73 mV held), which reads the same gain within 0.04 from 1 us down to
       0.1 us at every corner. The design note "Time step of the gain bench" has the table.
     - Rows gain, offset_systematic and model_gain: gain met, 69.75 to 69.80 V/V over the
       corners at the converged step; offset_systematic as S2; model_gain met, 0.029 to 0.082%
       over the corners (CI run of commit 2d8ec5c).
   * - D1
     - The kit's recommended rule MIM.gR flags more than 174,800 um2 of MIM. Full-size dummy
       units around the array would have taken gain_core to about 205,000 um2.
     - serious
     - Dummies are 4 um MIM strips on vss, and the layout script prints its MIM total and stops
       above 170,000 um2. Cc and the reference decoupling must leave MIM or shrink before the
       ota or the bias is drawn.
     - DRC of gain_core in signoff/gain_core.toml: no violation, with 162,138 um2 of MIM in
       gain_core. The channel as netlisted holds about 295,100 um2 of MIM (304,100 with gain_core's
       dummy strips), so Cc and the decoupling must still leave MIM or shrink before the ota or the
       bias is drawn. The datasheet states the total against the rule and the plan (Cc of the
       amplifier and the decoupling on MOS, the sample-and-hold's Cc near 10 pF), which would
       leave about 172,200 um2; see also L4.
   * - D2
     - The offset target of the first cut was the tt figure of vos_uv, which also holds the
       DAC's half code at code 128, so a bound on it would pass 24 uV at ff_hot and fail
       -6 uV at ss_cold.
     - serious
     - As S2, the project row reads vout/70 - v(bp,bn) from the gain bench.
     - As S2: met, as S2.

Findings of the reading of the model, the logic and the flow
------------------------------------------------------------

The model, the logic's benches and the flow were read as the first cut was: the testbenches, the
logs of their runs, and hand or Python counts of the cases that they could miss. Each status is
from the CI run of commit 2d8ec5c.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 24 24

   * - id
     - failing case
     - severity
     - fix
     - covered by, status
   * - L1
     - With the noise row's limit on every held sample (20 uV rms) and the least reach that the
       nulling range allows (12.9 uV a code), fine votes of five that stop at the first reversal
       end about 1 null in 230 three codes off: a wrong vote 2 codes below the null ends the
       walk there. The logic bench met it in 1 of 1000 seeded nulls, 45 of 10 000 in a longer run.
     - serious
     - The fine walk moves one code on every sample and the result is the rounded average of its
       last 16 codes, after 4 samples to reach the null. A search takes 28 periods. Design note
       "Nulling logic: at the noise limit and the least reach some nulls ended 3 codes off".
     - Rows logic_bench and logic_null: met, 0 failed cases and 2 codes at most; of 1000 noisy nulls 11 end 2 codes off and none further (10 000 in a longer run at commit 15b30a1: 75 two codes off, none further).
   * - L2
     - rst_n cleared every register directly. A release within a register's removal window of a
       rising clk edge lets some registers leave reset on that edge and others one period later,
       so the search can start with a state and a code that do not belong together.
     - moderate
     - rst_n is asserted at once and released through two registers on clk.
     - Row logic_reset (no unknown output after reset): met, 0 of 11 bits. The flow times the synchroniser's
       release as recovery and removal in rows flow_setup and flow_hold.
   * - L3
     - The logic's inputs come with the bench's 10 ns edges, beyond the 2.51 ns slew limit of the
       kit's Liberty, so the first cell behind clk, cmp, rst_n and start is timed by
       extrapolation.
     - minor
     - None in the block. The chip's own drivers set these edges, which the top level must settle.
     - Design note "Closing null_search in the stock OpenROAD flow"; no row judges slew.
   * - L4
     - MIM.gR is a limit per chip. gain_core alone holds 162,138 um2 of its 174,800 um2, so a chip
       with a second channel breaks the rule with the cores alone, whatever Cc and the decoupling
       become.
     - serious for the chip
     - The plan for one channel is in the datasheet (Cc and decoupling to MOS, the sample-and-hold's
       Cc near 10 pF). More channels need C1 off MIM or a waiver of the rule.
     - The datasheet's section on area and MIM; not judged by a row.
   * - L5
     - The model's bridge is linear (25 uA times the gauge error), 0.33% above the bench's bridge
       at 66 Ohm, and it leaves out the 49 fF between a_inn and c1d_bot, about 0.05% of gain.
     - minor
     - Kept, since both lie far inside the model row's 1%. The model bench compares the gain at
       the gain bench's own step, where the linear bridge cancels.
     - Row model_gain: met, 0.029 to 0.082% over the corners.

Findings of the reading of the signed-off channel, and of the review of output double sampling
----------------------------------------------------------------------------------------------

The channel that met the specification (CI run of commit a5d8072) was read through its netlists,
its extracted gain_core, its bench decks and logs at the three corners, and the gain bench's
waveforms with more nodes saved (T1 to T5). The plan for output correlated double sampling was
then worked through by hand and with two small decks (P1 to P6). Each status is from the CI run
of commit efe2986, with gain_core extracted and the other blocks from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 24 24

   * - id
     - failing case
     - severity
     - fix
     - covered by, status
   * - T1
     - Cc and the decoupling as MOS capacitors held in inversion, the datasheet's way under
       MIM.gR, cannot work for Cc: the op-amp's out - x1 is 0.41 to 0.85 V over the corners,
       below an sg13_hv threshold, so 28 pF drawn gives 0.3 to 14 pF and the reset loop loses
       about 20 degrees. An nmos on vbr (0.23 to 0.28 V) is not inverted either.
     - serious
     - Both Cc stay on MIM (28 pF in ota, 10 pF in ota_sh). Only the decoupling of vmm and vbr,
       with 1.7 to 3.0 V across it, became pmos to vdd (45 fingers of 10 x 10 um each). The MIM
       total comes down through the double sampling instead (P rows).
     - Row stability at every corner: met, 72.4 to 73.9 deg over the corners, the least of six loops. `make mim` in make test: 92,602 um2 against
       120,000; the decoupling bench's C-V in the design note "Bias".
   * - T2
     - vmm and vbr are soft: a held sample of 0.35 V kicks them by about 150 mV at reset. Within
       one channel harmless; shared with another channel or with the ADC's reference it is
       crosstalk.
     - moderate
     - The datasheet says that vmm and vbr belong to one channel and must not be shared or
       loaded. With Ca gone the kick is smaller, and the design note "vbr and vmm after a held
       sample" shows it before and after.
     - The references bench, run outside CI (no row): at ss_cold vbr's kick went from 151.8 to
       105.3 mV and vmm's from 127.6 to 75.4 mV after a 0.29 V sample (the note names the runs).
       Open in part: the kick is still about 100 mV.
   * - T3
     - The loop bench's a0_amplify was read at 1 Hz, where its 1 GH DC path resonates with C1
       near 0.5 Hz, so it understated the loop gain by about 26 dB. No row read it.
     - moderate
     - The loop bench's DC path is 1e15 H, which puts the resonance far below 1 Hz; it covers six
       loops (reset, hold, R and S of the amplifier and the sample-and-hold) with the operating
       point check kept.
     - Row stability (least margin of the six loops) and the Middlebrook known-answer deck in
       make test: met; a0_amplify now reads 46.6 to 50.8 dB, the loop gain at 1 Hz, with the resonance near 1 mHz.
   * - T4
     - Figures in the documents that disagreed with the netlists or the run: the bias spread, the
       DAC unit (33.6 against 32.3 nA), the flow's delay (2.9 against 3.125 ns), the ota sheet's
       reset load, model_null's bound of 2 codes where its text says 1, and logs in tests/cases
       with no note of what made them.
     - moderate
     - The design notes take each figure from a named run (bias 0.815 to 1.232 of tt from the
       startup bench, DAC unit 32.4 nA from the dac bench's full scale, 3.12 ns from the flow's
       setup slack); model_null's bound is 1 code; tests/cases/README.rst says what made each
       file there.
     - The datasheet and README from the CI run: done.
   * - T5
     - The planted fault null_search_sum_narrow said that the sum wraps once the window's codes
       average more than 127; an 11-bit sum of the first 15 codes wraps near 136.5.
     - minor
     - The patch's comment now says what the slip does.
     - The fault entry: caught by row logic_bench (7 failed cases with it).
   * - P1
     - As T1, for the plan: it had the amplifier's Cc of 28 pF as a MOS capacitor.
     - serious
     - Cc on MIM in both op-amps: 18,660 um2 in ota and 6,659 um2 in ota_sh.
     - As T1.
   * - P2
     - The plan's noise table left out the op-amp's 1/f noise, 3.8 of 4.5 uV in the phase-1
       level at ff_hot; two samples about 200 us apart remove flicker only below a few kHz, so the
       total would have come to about 8.7 uV against a 6 uV target.
     - serious
     - The noise bench weights the phase-1 output spectrum by 4 sin^2(pi f T) with T from the
       phase generator at the corner, and adds the sample-and-hold's frozen part. The target is
       7 uV at ff_hot and 70 C; ota's mirror and input pair grew in area and length for the 1/f
       part.
     - Rows noise and noise_stretch at 70 C at every corner: met, 6.41 to 6.80 uV (6.80 at ff_hot), under the stretch row's 10 uV. Table by contribution in
       the design note "Output correlated double sampling".
   * - P3
     - R could not settle in the plan's 30 us: 4.7 time constants at beta GBW of 25 kHz, and
       sw3's unmatched charge, without Ca, would leave about 10 uV at the input.
     - moderate
     - t_R from the timer (8 R_REF C_TIMER, about 72 us at tt) and beta GBW of 15 kHz or more, so
       t_R is 7 time constants or more; S keeps 160 us or more.
     - Rows reset_length (at 0 and 70 C), phase_s and offset_systematic at every corner:
       met, t_R over tau 8.53 to 9.56, S 161.7 to 190.2 us, systematic offset -3.43 to +2.44 uV.
   * - P4
     - The charge-transfer sample-and-hold inverts (-Csh/Cf): without a swap of bp and bn the
       search ends at code 0 with range_err. A sample-and-hold that shorts Cf in R would also
       leave its op-amp's offset on vout at unity.
     - serious
     - C1 takes bp in S and C1' bn; the gain bench prints the signs of the amplifier and of the
       channel, and the model takes the sample-and-hold's sign and Csh/Cf from block runs. Cf's
       far plate sits on vmm in R and on s_out in S, so the op-amp's offset cancels.
     - Rows main_tt, main, main_one_code, model_gain and offset: met, every null within one code at every corner, model_gain 0.16 to 0.19%, offset -16.6 to -5.2 uV.
   * - P5
     - The plan's supply did not follow from its numbers: beta GBW of 25 kHz with 28 pF needs
       about 180 uA in the channel, over the 150 uA target.
     - moderate
     - beta GBW of 15 kHz (65 uA in ota) and ota_sh sized for its own load (20 uA).
     - Row supply_current and the datasheet's supply by block: met, 107.3 uA at tt (64.9 in ota, 20.0 in ota_sh).
   * - P6
     - MIM.gR is per chip, and the specification's later work has 18 gauges.
     - moderate
     - The 18 gauges share one channel through a multiplexer, so one channel's MIM is the
       readout's share of the chip.
     - The assembly's DRC with the recommended rules, in the next step of the work (the other
       blocks drawn and the channel assembled): open.
