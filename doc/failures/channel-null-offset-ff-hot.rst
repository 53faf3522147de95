Channel: nulls end 3 codes off at ff_hot
========================================

The channel bench nulls a gauge 47.3 Ohm high and one 46.9 Ohm high, and make spread nulls nine
pre-strains from -65.3 to +65.4 Ohm at each locked corner. Every null at tt and ss_cold ends 1
or 2 codes above its target. At ff_hot 46.9 Ohm (bench) and -61.8 Ohm (spread) end 3 codes
above, and so did -2.1, -50.0, 33.0 and 55.9 Ohm in six further runs at ff_hot on commit 23580d6,
so row main is missed there.

Two things add up. The search keeps the last code with vout above vmm, which is the code below
the channel's null, while the target is the code nearest the bridge's null from the DAC sweep.
That alone costs 0 or 1 code, depending on where the null falls inside a code. The gain stage
also has a systematic input offset, which puts the channel's null above the bridge's. One offset
a corner explains every run (the bench pair, the spread and the further runs):

| corner | LSB at the bridge | channel null above bridge null | input offset |
|---|---|---|---|
| tt | 20.3 uV | 2.08 to 2.16 codes | 42 to 44 uV |
| ss_cold | 16.5 uV | 1.60 to 1.75 codes | 26 to 29 uV |
| ff_hot | 25.0 uV | 2.87 to 3.05 codes | 72 to 76 uV |

With about 2.95 codes at ff_hot, a gauge whose bridge null lies between about 0.1 and 0.5 of a
code above a whole code ends 3 codes off, about 40% of all gauges. At tt the offset leaves 2
codes at most, but a third code is less than 0.4 code (8 uV) away.

The offset came from sw3 opening into a bare op-amp output, and Ca on a_out removed it (design
note "Gain stage: systematic offset from sw3 opening into a bare op-amp output"), leaving about
1 uV at every corner. make spread at commit c1b6efd, with Ca and the extracted gain_core, then
ended 26 of its 27 runs within one code of the target at all three corners (0 or 1 code, the
final code never above the target), and the 27th was stopped by ngspice (design note "Channel
runs: ngspice stops at the first clock edge"). The channel bench now holds the null to one
code with the project row main_one_code. make spread at commit 29eea28, in which the channel
bench repeats a stopped run, ended all 27 runs within one code (12 on the target, 15 one code
below it, none above).
