Bias: decoupling of vmm and vbr, and the timer's sink
=====================================================

The bias block keeps its beta multiplier, its sinks and its two dividers (design note "alpine-gauge
design", section "bias"). Two things change. vmm and vbr are now decoupled by pmos transistors in
inversion in place of 20 pF of MIM each, and a fourth sink, ib_ph, feeds the phase generator's
timer. The sheet is written by tools/sheets/gen_bias.py.

| port | meaning at tt |
|---|---|
| ib_amp, ib_sh | sinks of 5 uA, one for each op-amp |
| ib_dac | sink of 0.5 uA for the DAC reference |
| ib_ph | sink of 0.25 uA for the phase generator's timer |
| vmm | 0.4 vdd from 5 x 55 kOhm, 20 pF of pmos to vdd |
| vbr | vdd / 12 from 12 x 70 kOhm, 20 pF of pmos to vdd |

MOS decoupling
--------------

Each node drives the gate of one sg13_hv pmos of 45 fingers of 10 x 10 um, the kit's widest
finger and longest gate, whose source, drain and bulk sit on vdd. More than 1 V lies across them
(vdd - vmm is 1.7 to 2.0 V, vdd - vbr 2.6 to 3.0 V), so the channel is inverted and each finger gives its oxide
capacitance, about 0.44 pF at 4.4 fF/um2. An nmos to vss would see only 0.25 V at vbr and sit
near its threshold. The 4,500 um2 of gate replace 26,680 um2 of MIM. Note that the capacitors
now tie vmm and vbr to vdd rather than to vss, so above the dividers' corner (about 120 kHz)
both levels follow the supply.

The decoupling bench (benches/decoupling.sp) forces each node in turn with a source that also
carries a 1 V AC signal at 10 kHz, over 0.3 to 0.5 of vdd for vmm and 0 to 0.25 of vdd for vbr,
and reads the capacitance from the imaginary part of the source current. It therefore sees the
whole node, the pmos and the small capacitances of the dividers and sinks. Schematic,
`signoff sim signoff/alpine_gauge.toml decoupling --corner CORNER` on the tree of commit e42e087:

| corner | vmm at 0.4 vdd (pF) | vmm over its sweep (pF) | vbr at vdd / 12 (pF) | vbr over its sweep (pF) |
|---|---|---|---|---|
| tt (3.0 V) | 19.98 | 19.80 to 20.09 | 20.28 | 20.22 to 20.28 |
| ss_cold (2.8 V) | 19.27 | 19.03 to 19.39 | 19.61 | 19.54 to 19.63 |
| ff_hot (3.3 V) | 20.76 | 20.62 to 20.84 | 20.99 | 20.96 to 20.99 |

Over the sweeps the capacitance changes by under 2% at any corner. It falls slightly as vmm rises
towards vdd, because the inversion layer thins. Between the corners it moves by -4% and +4% with
the oxide thickness of the process corner.

ib_ph
-----

ib_ph is a cascoded nmos sink of 1.25/4 um (cascode 1.25/1 um), half of ib_dac's. The startup
bench loads it with the two stacked pmos diodes of the phase generator's reference and checks it
with the other sinks. Schematic, `signoff sim signoff/alpine_gauge.toml startup --corner CORNER`
on the tree of commit e42e087:

| corner | startup (us) | ib_amp (uA) | ib_dac (uA) | ib_ph (uA) |
|---|---|---|---|---|
| tt | 20.71 | 4.98 | 0.485 | 0.235 |
| ss_cold | 25.54 | 4.06 | 0.395 | 0.190 |
| ff_hot | 15.92 | 6.14 | 0.599 | 0.291 |

At the crossings the startup bench reads 18.10 us (ss_cold_fastpass), 24.67 us
(ff_cold_slowpass), 16.44 us (ff_hot_low) and 25.08 us (ss_cold_shift). The startup row (at most
50 us) holds with about the same figures as before the change.
