Logic benches
=============

The logic bench runs null_search in Icarus around the real-number model of the channel
(alpine_gauge_model) and the ADC's sign decision (adc_sign). The clock runs at 2 kHz with phase 1
while clk is high, and the ADC strobe rises 200 us into phase 2, so cmp changes 50 us before the
rising edge on which null_search takes it. The bench is self-checking. It prints one line for each
case with its nulls, misses, worst code error and longest search, and then the figures failures
(row logic_bench) and code_err_max (row logic_null). The reset bench is the reset test of
null_search alone and prints unknown_outputs (row logic_reset). Both are command benches of
signoff/alpine_gauge.toml with no corner, run by scripts/logic.py, which fails the run when
iverilog or vvp fails, when the testbench stops on $fatal or when a figure is missing.

Model figures
-------------

No SPICE corner bears on the logic bench, so its model takes the specification's worst figures
instead of one corner's block simulations. A short reach makes a code small against the noise,
and the noise row's limit is the most noise that a channel may have.

| figure | value | why |
|---|---|---|
| DAC | ideal binary bits, 66 Ohm of reach each way | the least that the nulling range allows; one code is 12.9 uV at the input, less than the 16.4 uV at ss_cold |
| noise | 20 uV rms on each held sample, seeded | the noise row's limit, about 1.55 codes rms |
| offset (VOS) | none, except in case N2 | an offset only moves the target; case N2 takes the offset row's 300 uV with the gauge at the end of the range |
| N2 channel | 83.9 Ohm of reach, VOS of +300 uV or -300 uV | the dac bench's reach at ss_cold in the CI run of 4b32ae6 |

The model's bridge and gain stage keep their defaults. A higher code lowers vout, and cmp is 1 when
vout is above vmm. At 66 Ohm of reach a gauge 66 Ohm low has its null at code 0 and one 66 Ohm high
at code 255.

Each channel of the bench has a noiseless twin held in phase 1, and before every null the bench
steps the twin through all 256 codes. The target is the code whose noiseless output is nearest
zero, and the code error is the distance from it (the closer target where two codes tie on a flat
DAC step). The null lies beyond a rail when the twin's cmp points outward at code 0 or 255, and
then the search must end at that rail with range_err, and otherwise without it.

A non-monotonic step can't be made by the model's binary bits at every code, so the bench adds the
faulty code's error at the bridge through the gauge tolerance. The bridge sees the same volts as it
would from the DAC.

Cases
-----

A noiseless null passes when it ends within 2 codes of its target in at most 28 periods, with
range_err as the twin calls for, and holds code, done and range_err for three periods after.

| case | nulls | what is checked |
|---|---|---|
| gauges low, targets below 128 | 7 | gauges from -65.9 to -0.4 Ohm |
| gauges high, targets above 128 | 8 | gauges from 0.4 to 65.9 Ohm |
| targets 0 and 255 | 4 | nulls 0.3 and 0.45 codes inside each rail end there without range_err |
| targets -1 and 256 | 4 | nulls 0.7 and 1.3 codes past each rail end at the rail with range_err |
| sweep over every code | 1024 | four nulls between every pair of codes, from 0.45 codes below code 0 to 0.45 above 255 |
| N2 gauge and offset, slow reach | 2 | 66 Ohm with +300 uV and -66 Ohm with -300 uV, no range_err |
| cmp stuck | 2 | cmp held at 0 ends at code 0, at 1 at code 255, both with range_err |
| scripted decisions | 3 | three decisions up and two down in every five after the coarse search (or the reverse): from code 100 the window averages to 102, from 253 to 254 and from 1 to 0, with no wrap and no range_err, because the walk pushes on a rail in only 2 or 3 of the 16 samples |
| non-monotonic DAC | 1968 | one code or every code from it up set 1 to 2 codes low, at codes 2, 64, 127, 128, 192 and 253, nulls every quarter code across it |
| noise 20 uV rms | 1000 | seeded nulls uniform over codes 4 to 251, judged on the code alone |
| start held high | 1 | a start level starts exactly one search |
| restart during search | 1 | a new start pulse six periods into a search restarts it |
| reset during search | 1 | rst_n clears the outputs at once, and no search resumes after it |

The noisy nulls are judged on the code alone, because near a rail a noisy vote can rightly flag
range_err.

Results
-------

From the CI run of commit 2d8ec5c, which ran the logic and reset benches once each. Every figure is
from the model. Every search takes 28 periods.

| case | nulls | misses | worst error | result |
|---|---|---|---|---|
| gauges low, targets below 128 | 7 | 0 | 1 code | pass |
| gauges high, targets above 128 | 8 | 0 | 1 code | pass |
| targets 0 and 255 | 4 | 0 | 1 code | pass |
| targets -1 and 256 | 4 | 0 | 0 codes | pass |
| sweep over every code | 1024 | 0 | 1 code | pass |
| N2 gauge and offset, slow reach | 2 | 0 | 1 code | pass |
| cmp stuck | 2 | 0 |  | pass |
| scripted decisions | 3 | 0 |  | pass |
| non-monotonic DAC | 1968 | 0 | 2 codes | pass |
| noise 20 uV rms | 1000 | 0 | 2 codes | pass |
| start held high | 1 | 0 |  | pass |
| restart during search | 1 | 0 |  | pass |
| reset during search | 1 | 0 |  | pass |

| row | limit | figure | status |
|---|---|---|---|
| logic_bench | 0 cases | 0 cases | met |
| logic_null | 2 codes | 2 codes | met |
| logic_reset | 0 bits | 0 bits in 48 checks | met |

Of the 1000 noisy nulls 613 ended on their target, 376 one code off, 11 two codes off and none
further. The first search, whose fine steps were votes of five samples that stopped at the first
reversal, left one of them 3 codes off, and the design note "Nulling logic: at the noise limit and
the least reach some nulls ended 3 codes off" gives the cause and the fix.

Planted fault
-------------

tests/faults/null_search_sum_narrow.patch declares the sum of the fine walk's window 11 bits wide,
where sixteen 8-bit codes need 12. The sum wraps once the window's codes average more than 127. On
commit 15b30a1 with the patch applied the logic bench fails 7 cases, with codes up to 129 from
their targets (code_err_max 129), and the fault entry in signoff/alpine_gauge.toml names row
logic_bench. The faults check of the CI run of commit 2d8ec5c caught it with 7 failed cases.

Reset bench
-----------

The reset bench starts with every input of null_search unknown and runs one clock edge so. It then
asserts rst_n with the other inputs still unknown, runs the clock in reset with defined inputs,
releases reset and runs one search. It samples every output bit after each rising edge and counts
the bits that were ever X or Z after reset was applied. It stops on $fatal when the search after
reset does not finish.
