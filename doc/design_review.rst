Design review of the plan
=========================

The plan was reviewed before any circuit was drawn, by readers who had no part in it and were
given only the specification and the plan. They worked concrete cases through it by hand and
reported faults that they could show. A second reading of the plan and the specification later
added the cases N1 to N4. The table keeps each finding, the fix that the plan took, the test or
run that covers it, and its status after the CI run of commit 4fb1a4e, on the schematic.

Findings of the first review
----------------------------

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
       ends at a rail with cmp pointing outward.
     - The Icarus test of null_search (targets -1, 0, 255, 256, cmp stuck at 0 and at 1), run by
       make test, passes. The rows logic_bench and logic_null around the model are pending.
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
     - Rows dac_range and dac_reach_margin. Met: 83.9 Ohm at ss_cold. A channel or model case with
       66 Ohm and 300 uV of offset is not built yet.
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
     - Each fine step is decided by a majority of five samples.
     - The Icarus test of null_search nulls 200 targets with 0.87 code rms of seeded noise. The
       logic bench around the model, with the noise figure as seeded noise, is pending.
