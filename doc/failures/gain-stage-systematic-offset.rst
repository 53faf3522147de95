Gain stage: systematic offset from sw3 opening into a bare op-amp output
=========================================================================

The first cut held a systematic input offset of 27, 43 and 70 uV at ss_cold, tt and ff_hot
(vout/70 - v(bp,bn) in the gain bench's first held sample, schematic, CI run of 4fb1a4e). At ff_hot
that is more than three codes. The op-amp's own offset was stored and cancelled as planned, so the
error had to come from the reset switches sw3 and sw3', which open on p2a.

A scratch copy of the gain bench at tt with a 0.1 us step, saving a_inn - a_inp, a_out and vmm
around the fall of p2a, showed the mechanism. p2a falls from 3 V to 0 V in about 0.6 ns. sw3's
channel charge lands on a_out, which then carried only about 50 fF of wiring and the op-amp's
output, so a_out dipped by 54 mV while sw3 was still weakly on and pulled charge off a_inn. The
twin sw3' opens into vmm, whose 20 pF dipped by only 1.7 mV. a_inn - a_inp stepped from -12.2 uV
to -54.7 uV across the edge and stayed there. The twins did not see the same impedance, because
one side was stiff and the other was not.

Attempts, all on scratch copies of the gain bench (0.1 us step, schematic), with the
systematic offset that each gave:

.. list-table::
   :header-rows: 1

   * - attempt
     - tt
     - ss_cold
     - ff_hot
   * - first cut, for reference
     - 43.3 uV
     - 27.5 uV
     - 69.9 uV
   * - sw3' fed from an ideal copy of vmm (a diagnosis, not a design)
     - 44.3 uV
     -
     -
   * - p2a slowed to about 15 ns at the gates of sw3 and sw3' (500 kOhm in series)
     - 86.4 uV
     -
     -
   * - ideal capacitor on a_out: 2, 5, 10, 20, 40 pF
     - 6.8, 2.7, 1.1, 0.3, -0.1 uV
     - 1.1 uV (10 pF), 0.8 uV (20 pF)
     - 1.2 uV (10 pF), -0.1 uV (20 pF)

The ideal vmm changed nothing, so vmm's impedance was not the problem. A slower edge doubled the
offset, and we did not follow that case further. A capacitor on a_out removed the offset at every
corner once it reached a few picofarads.

The fix is Ca in gain_core: seven units of the array's 31.5 um MIM (10.4 pF) from a_out to vss,
placed beside sw3. sw3 now opens into a stiff node as sw3' does. The gain bench gives 0.81, 0.91
and 1.20 uV at tt, ss_cold and ff_hot (`signoff sim signoff/alpine_gauge.toml gain`, 1 us step,
schematic with Ca drawn as kit MIM). The loop bench at tt shows the reset loop at 78.4 deg against
79.6 deg before. The project row offset_systematic holds the figure within 13 uV, one code of the
specification, at every corner. Ca adds 6,950 um2 of MIM to gain_core.
