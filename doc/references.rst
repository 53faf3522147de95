vbr and vmm after a held sample
===============================

vbr and vmm come from rppd dividers with about 64 kOhm of source resistance and 20 pF of
decoupling each. When the amplifier resets at the fall of clk, sw3 joins the op-amp's output to
a_inn while the output still sits at its S level, and the charge that moves onto C1 and C1'
reaches vbr through sw2 and sw2', and vmm through sw3', sw5 and their twins. Both references
are kicked and settle again within a few microseconds.

Within one channel this does no harm. The kick is over long before sw3 opens again 250 us later,
vbr reaches C1 and C1' alike in R, so what is left of it cancels between the two inputs, and
vmm is the level that the sample-and-hold and the ADC both take. A second channel or the ADC's
own reference would see the kick as crosstalk, so vmm and vbr belong to one channel and must not
be shared or loaded (datasheet, pins).

The references bench (benches/references.sp) holds a gauge 170 Ohm off at code 128, which gives a
held sample near 0.29 V, the largest that a nulling search holds. It prints the largest
excursion of each reference in the first 20 us after the clock's edges and its level 1 us into
reset, against its settled level late in the hold. Before the change the same deck was run on a
worktree of commit a5d8072 (the channel with Ca, its decoupling on MIM, gain_core extracted and
the other blocks from their schematics). After it, it was run at commit 2861d3a with gain_core
extracted and the other blocks from their schematics, `signoff sim signoff/alpine_gauge.toml
references --corner C`.

.. list-table::
   :header-rows: 1

   * - corner
     - held sample
     - vbr, largest kick
     - vbr, 1 us into reset
     - vmm, largest kick
     - vmm, 1 us into reset
   * - ss_cold, before
     - 0.294 V
     - 151.8 mV
     - +149.8 mV
     - 127.6 mV
     - +126.5 mV
   * - ss_cold, after
     - 0.293 V
     - 105.3 mV
     - -103.3 mV
     - 75.4 mV
     - -74.2 mV
   * - tt, before
     - 0.293 V
     - 150.5 mV
     - +121.2 mV
     - 126.9 mV
     - +102.2 mV
   * - tt, after
     - 0.293 V
     - 96.1 mV
     - -39.6 mV
     - 66.3 mV
     - -27.3 mV
   * - ff_hot, before
     - 0.293 V
     - 149.1 mV
     - +82.7 mV
     - 126.2 mV
     - +68.5 mV
   * - ff_hot, after
     - 0.292 V
     - 87.5 mV
     - +6.1 mV
     - 57.6 mV
     - +5.1 mV

With Ca gone the kick is a third smaller on vbr and about half on vmm, and its sign has turned.
Which node's charge now sets it was not traced. It has not gone, so the rule against sharing the
references stands.
