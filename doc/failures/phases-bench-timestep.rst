Phase generator bench: ideal levels on the core's capacitors stop ngspice
========================================================================

The first phases bench for the split phase 1 fed gain_core's analog ports from ideal sources
(vmm at 0.4 vdd, vbr at 0.25 V) as the bench before it did, and ran on a maximum step of 0.5 us
to keep a run near one minute. At tt it passed, with t_R = 72.67 us. At ss_cold it stopped with
"Timestep too small; time = 0.00118688: trouble with node clk", at the third end of R, after
the figures of the second period had been taken (`signoff sim signoff/alpine_gauge.toml phases
--corner ss_cold --schematic` on the working tree before commit 1a90c21).

With `.option rshunt=1e13` that run finished, and a 20 fF wire load on clk was tried against the
stops at clk edges that the design note "Channel runs: ngspice stops at the first clock edge"
describes. The seven corners then stopped four times: tt at 1.17227 ms and ss_cold at
1.18695 ms (ends of R), ff_cold_slowpass at 186.95 us (first end of R) and ff_hot_low at
1.10031 ms (as p2d fell after a clk rise). ngspice named clk or xbias.p3, and at the end of R the
comparator's output was passing the threshold of the second stage's nmos, where the saved
waveforms move smoothly.

A 200 us copy of the stopped ff_cold_slowpass deck was run on five grids (maximum steps of 0.5,
0.45, 0.4, 0.35 and 0.3 us) for each change:

| change | runs stopped |
|---|---|
| none | 2 of 5 |
| gain_core left out | 0 of 5 |
| gain_core's switches left out | 0 of 5 |
| gain_core's MIM as plain capacitors | 0 of 5 |
| the bias block's vmm and vbr in place of the ideal sources | 0 of 5 |
| 100 Ohm between the ideal sources and the core | 0 of 5 |
| 50 fF in place of 5 fF on the comparator output | 4 of 5 |

The stops need the core's MIM, whose kit model puts 55 mOhm in series with each capacitor, with
its switches moving charge between those capacitors and ideal sources. The bench now feeds the
core from the bias block's own vmm and vbr, as the channel does, and the 20 fF on clk was taken
out again. That was not enough on the 0.5 us grid: the full bench stopped at tt (172.29 us) and
at ff_cold_slowpass (8.07 us, in the power-up) of seven corners. On a 200 us copy of the tt deck
with the bias levels, four of five grids stopped, none with every MIM of the deck as a plain
capacitor and two with KLU. vntol of 1e-5 stopped none of those five grids but two of five
others (0.6, 0.55, 0.25, 0.2 and 0.15 us) at tt, and five of seven at ff_cold_slowpass.

The step of 20 ns that the bench before the split used ended it. The 200 us copies of tt and
ff_cold_slowpass ran on maximum steps of 20 and 25 ns with no stop, and the whole bench at 20 ns
ran at all three corners and all four crossings (design note "Phase generator", section
"Figures"). A run now takes about five minutes.

The 0.5 us grid also scattered t_R. At ss_cold it gave 87.00 us with the bench's tolerances,
and 87.38 and 87.40 us with vntol of 1e-7 or abstol of 1e-11, against 87.39 us at 20 ns. At
ff_cold_slowpass abstol of 1e-11 gave 87.11 us and vntol of 1e-7 87.36 us, against 87.37 us, while tt and ff_hot agreed with
the 20 ns runs to 0.01 us. The comparator's output crosses the second stage's threshold over
about a microsecond, and the coarse steps through that crossing moved the trip. With 0.6 us
between t_R and the top of its window, that scatter would have hidden most of the margin.

The bench runs on a maximum step of 0.1 us since the phase generator's unit arrays became
multi-finger devices: the whole channel's CI run had grown past its time, and this bench runs
in the phases, noise and planted-fault checks at each corner. On the working tree of commit
b4cf1b7 (`signoff sim signoff/alpine_gauge.toml phases --corner tt`, and ss_cold, against the
same decks at 20 ns) the two steps gave:

| figure | tt, 20 ns | tt, 0.1 us | ss_cold, 20 ns | ss_cold, 0.1 us |
|---|---|---|---|---|
| gap_ns | 444.481 | 444.470 | 561.674 | 561.639 |
| advance_ns | 244.300 | 244.281 | 306.869 | 306.864 |
| gap_split_ns | 441.184 | 441.157 | 551.311 | 551.276 |
| advance_split_ns | 244.629 | 244.636 | 307.795 | 307.783 |
| tr_us | 72.673 | 72.677 | 87.384 | 87.388 |
| s_us | 176.630 | 176.628 | 161.753 | 161.749 |

A run took 71 s at tt in place of about 220 s, and none stopped (ff_hot as well: t_R 59.28 us,
S 190.16 us). The clk line's 0.5 pF, which ended the stops at clk edges in the channel benches,
is in this bench too.
