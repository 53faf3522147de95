Phase generator
===============

The phase generator turns the 2 kHz clock into the switch phases of the gain stage. For the
output's double sampling, phase 1 (clk high, 250 us) is split into R, the first t_R after clk
rises, and S, the rest. In R the amplifier is out of reset while C1 and C1' stay on vbr, and the
sample-and-hold resets and takes that level. In S the bottom plates go to the bridge, and the
sample-and-hold's feedback capacitor Cf moves from vmm to s_out, so the held output carries S
minus R. t_R comes from a timer that tracks the amplifier's settling, and every edge of a switch
phase is ordered by delays of a few hundred nanoseconds.

The sheet is written by tools/sheets/gen_phases.py (`make sheets`), because its delay cells
repeat eleven times.

Phases
------

| phase | high while | drives in gain_core |
|---|---|---|
| p1a, p1a_b | phase 1, falls first at its end | sw6: takes the S sample |
| p1d, p1d_b | phase 1 | sw4: C2 across the amplifier |
| p2a (p2a_b unused) | phase 2, falls first at its end | sw3: amplifier reset |
| p2d, p2d_b | phase 2 | sw5: C2 on vmm |
| ra | R, falls first at t_R | sw7: sample-and-hold reset |
| rd | R | sw8: Cf on vmm |
| pr | phase 2 and R, without a break at the clk rise | sw2: C1 on vbr |
| ps | S | sw1: C1 on the bridge |
| ph, ph_b | S and phase 2, without a break at the clk fall | sw9: Cf from s_inn to s_out |

Over one period the phases are high as follows (x is high):

| interval | p1a, p1d | ra, rd | pr | ps | ph | p2a, p2d | gain stage |
|---|---|---|---|---|---|---|---|
| R, 0 to t_R after the clk rise | x | x | x | | | | amplifier settles, sample-and-hold takes the R level |
| S, t_R to the clk fall | x | | | x | x | | amplifier takes the bridge, sample-and-hold holds S minus R |
| phase 2, clk low | | | x | | x | x | amplifier resets, vout held for the ADC |

Each of the three edges follows one pattern. The advanced phase falls at once, the delayed
phases fall one advance later, and the phases of the next interval rise one gap after the phase
they must not overlap:

| edge | at once | one advance later | one gap later |
|---|---|---|---|
| clk rise | p2a and ph fall | p2d falls | ra and rd rise (after ph), p1a and p1d rise (after p2d) |
| end of R | ra falls | rd and pr fall | ph rises (after rd), ps rises (after pr) |
| clk fall | p1a falls | p1d and ps fall | p2a and p2d rise (after p1d), pr rises (after ps) |

pr stays high across the clk rise and ph across the clk fall, since the signal that drives each
of them does not change at that edge.

Logic
-----

clk passes two inverters on vddd, the only load of the pin, and a cross-coupled level shifter to
vdd, which gives ck and ck_b. Three non-overlapping pairs are built on three signals: p1d and p2d
on ck, rd and ph on r (clk high and R not over), and ps and pr on s (clk high and R over). In
each pair a NOR gate lets a phase rise only while the other phase's gap copy is low, for example
n1 = NOR(ck_b, x2), where x2 is p2d with its fall delayed by a gap. The advanced phase is that
NOR output buffered, and the delayed phase is the same output with its fall delayed by an
advance. r and s come from a latch that the timer sets at t_R and that ck_b clears, so a slow
comparator edge or noise near the threshold cannot toggle R and S.

Each delay is a current-starved cell. While its input is high, an nmos holds a small MIM at 0 V.
When the input falls, four current units (0.25 uA at tt) charge the MIM towards vdd, and a
1 um long inverter flips once the node passes its threshold. Rises pass at once. The MIM is tied
to vdd, so at power-up the node follows vdd and every delayed phase and gap copy starts low.
Without bias current a delay never ends, which holds a phase on rather than letting two overlap.
The advance cells have 4.6 x 4.6 um of MIM (32 fF) and the gap cells 6.6 x 6.6 um (65 fF).

Timer
-----

ib takes its current from vdd through two stacked pmos diodes, four units of 1/4 um with a
cascode diode of 1/1 um, and the bias block sinks 0.25 uA at tt from it (ib_ph). Every current
of the timer is a count of these units, each cascoded like the reference. The netlist draws a
count of units as one device with that many fingers (ng), which simulates as fast as one device
and keeps each finger's size:

| branch | units | current at tt | role |
|---|---|---|---|
| reference (ib) | 4 | 0.25 uA | sets vpb and the cascode gate |
| threshold | 8 | 0.5 uA | into R_REF, 4 x 728 um of 0.5 um rppd (1.5 MOhm), gives vref near 0.7 V |
| ramp | 1 | 62.5 nA | into C_TIMER, 4 x 1.5 pF of MIM, from 0 V at the clk rise |
| comparator tail | 4 | 0.25 uA | pmos pair on vc and vref |
| second stage | 2 | 0.125 uA | nmos sized as the pair's load, so it flips where the pair balances |

C_TIMER is held at 0 V through phase 2. After the clk rise, vc reaches vref when

    t_R = C_TIMER x 8 I_unit x R_REF / I_unit = 8 x R_REF x C_TIMER

so the unit current, and with it the bias block's spread, drops out. The amplifier's phase-1
loop has the time constant tau = 1 / (2 pi beta GBW). Its GBW is gm / Cc, the bias current goes
about as kT/(q R_bias) and gm as I/(n kT/q), so tau goes as n x R_bias x Cc. R_bias is rppd and
Cc is MIM, as are R_REF and C_TIMER, so t_R follows the loop across the corners of the
passives, which set most of the spread (rppd and cap_cmim each move by 10% at wcs and bcs). A
threshold made from a MOS threshold or a fraction of vdd would not follow it.

The window for t_R comes from two sides. The amplifier needs 7 time constants in R, which is
74 us at ss_cold for the 15 kHz of beta GBW that the gain stage is designed for there (62 us at
tt for 18 kHz, 51 us at ff_hot for 22 kHz), and S must keep 160 us of the 250 us. The design
aims at 72 us at tt and must stay within 58 to 88 us at every corner, both supplies and the
crossings. The product of rppd and MIM alone spans 0.81 to 1.21 of its typical value, so the
window leaves about 1% at each end, and the timer was built to add little spread of its own:

- all branches are units of one size with cascodes, so the ratio of 8 holds at both supplies
- the unit current drops out of t_R, and only the comparator's delay depends on it
- the comparator's second stage matches its load, so it flips where the pair balances, with no
  systematic offset against the 0.7 V threshold
- C_TIMER is 6 pF, so the junctions and wiring on vc (about 15 fF) stay near 0.25% of it

From the sizes, 8 x R_REF x C_TIMER is 72.0 us at tt (1.497 MOhm with the rppd's end
resistance, 6.01 pF with the MIM's edge). The junctions on vc and the comparator's and logic's
delays make up the rest of the 72.67 us below.

Figures
-------

The phases bench (benches/phases.sp) powers up the bias block, the phase generator and the new
gain_core (its schematic, netlisted by `make build/netlist/gain_core.spice`) and measures the
second clock period. A gap is taken from one phase at 10% of vdd to the other at 10%, and an
advance from the advanced phase at 10% to the delayed one leaving 90%. gap_split is the least
of the four new gaps (ph to rd, rd to ph, pr to ps, ps to pr) and advance_split the least of ra
to rd, ra to pr and p1a to ps. t_R runs from clk at 50% of vddd at the pin to ra at 50% of vdd,
and S from ps rising to p1a falling, both at 50%. ph and pr never dipped below 0.9999 of vdd
while they hold.

All figures are from the schematic, `signoff sim signoff/alpine_gauge.toml phases --corner
CORNER --schematic` and `signoff sim sweeps/crossings.toml phases --corner CORNER --schematic`
on the tree of commit e42e087, one corner at a time.

| corner | t_R (us) | S (us) | gap (ns) | advance (ns) | gap_split (ns) | advance_split (ns) | idle current (uA) |
|---|---|---|---|---|---|---|---|
| tt | 72.67 | 176.6 | 439.8 | 240.6 | 438.6 | 241.3 | 1.11 |
| ss_cold | 87.39 | 161.8 | 556.8 | 302.2 | 548.1 | 303.1 | 0.90 |
| ff_hot | 59.27 | 190.2 | 351.4 | 195.2 | 351.5 | 195.1 | 1.25 |
| ss_cold_fastpass | 58.62 | 190.9 | 330.8 | 179.6 | 330.4 | 180.5 | 1.00 |
| ff_cold_slowpass | 87.37 | 161.7 | 581.4 | 318.1 | 571.1 | 319.0 | 0.87 |
| ff_hot_low | 59.25 | 190.3 | 298.0 | 167.0 | 297.9 | 167.4 | 1.09 |
| ss_cold_shift | 87.42 | 161.6 | 650.0 | 352.2 | 636.4 | 352.9 | 0.91 |
| limit | 58 to 88 | at least 160 | at least 200 | at least 100 | at least 200 | at least 100 | a few uA |

The locked corners were also run at their other supply (`--at vdd=...` on the same command and
tree):

| corner | vdd (V) | t_R (us) | S (us) | gap (ns) | advance (ns) | gap_split (ns) | advance_split (ns) |
|---|---|---|---|---|---|---|---|
| tt | 2.8 | 72.66 | 176.7 | 409.7 | 223.7 | 409.4 | 224.5 |
| tt | 3.3 | 72.69 | 176.6 | 486.1 | 268.2 | 479.0 | 268.5 |
| ss_cold | 3.3 | 87.42 | 161.6 | 650.0 | 352.2 | 636.4 | 352.9 |
| ff_hot | 2.8 | 59.24 | 190.3 | 298.0 | 167.0 | 297.9 | 167.4 |

From 2.8 to 3.3 V t_R moves by 0.04% at tt.

t_R spreads from 58.62 to 87.42 us, 0.81 to 1.20 of its tt value, and ends 0.62 us inside the
window at its low end and 0.58 us at its high end. It keeps 7 time constants at the three
corners with 13.1 us (ss_cold), 10.8 us (tt) and 8.6 us (ff_hot) to spare. The gaps and
advances follow the bias current and vdd, so they are shortest in ff_hot_low (298 and 167 ns)
and longest in ss_cold_shift (650 and 352 ns). The idle current is read over 760 to 840 us,
inside S, and the period's mean is at most 1.44 uA (ff_hot).

MIM and current
---------------

| part | MIM (um2) |
|---|---|
| C_TIMER, 4 x 31.6 x 31.6 um | 3,994 |
| 5 advance cells, 4.6 x 4.6 um | 106 |
| 6 gap cells, 6.6 x 6.6 um | 261 |
| phase generator | 4,361 |

The former phase generator held 5,329 um2 in four RC delays of 2 pF. The static current is
about 1.1 uA at tt, almost all in the timer (0.25 uA of reference, 0.5 uA into R_REF, 0.25 uA
of comparator tail), against 0.37 uA before.
