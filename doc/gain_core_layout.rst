gain_core layout
================

gain_core is drawn by layout/gain_core.py from the kit's PCells, and `make layout` writes
build/layout/gain_core.gds. Everything is placed about one vertical axis at x = 0. The inverting
side (C1, C2, Csh, Cf and sw1 to sw9) sits at +x, and every twin sits at the mirrored place at -x.
From the bottom edge up there are the sample-and-hold capacitors, the sample-and-hold's switch
row, the phase lines, the amplifier's switch row and the amplifier's capacitor array.

.. image:: img/gain_core.png

The picture is the GDS as `make layout-picture` draws it.

Amplifier array
---------------

C1, C1', C2 and C2' are one array of 12 x 12 cap_cmim units of 18.2 x 18.2 um (0.5 pF) at a
20.7 um pitch. The array is written out in the script as twelve strings, one per row, so the
placement can be read at a glance. C1 takes the units where row plus column is even and C1' those
where it is odd. C2 and C2' take the two lower units of the middle four (row 5, columns 6 and 5),
and the two upper ones are dummies with both plates on vss. That gives 70 units each for C1 and
C1', and both centroids fall on the centre of the array. C2 and C2' sit half a pitch
either side of it.

A ring of 2.4 um MIM strips on vss closes the array, 2.5 um from the units, so the outer units see
the same neighbour spacing as the inner ones. We went no narrower because the PCell's top plate
drops below the 1.64 um of TM1.a on a 2.2 um strip. A ring of full-size dummy units round this
array alone would have taken 52 units, or 17,224 um2 of MIM.

Between units there is room for neither a TopMetal1 track (4.92 um) nor a Metal5 track, so the
wiring runs over the array on TopMetal2 and under it on Metal4. Every column carries two
TopMetal2 wires, a_inn 5 um left of the column's centre and a_inp 5 um right of it, and two Metal4
wires, c1_bot 6 um left and c1d_bot 6 um right. Each unit is tied to its own net's wire by a pair
of TopVia2 and four Via4. Since each net runs over every column, a_inn sees the plates of C1' as
a_inp sees those of C1. C2 and C2' take their bottom plates down on Metal4 wires of
their own, 2.5 um off the middle columns' centres, and the centre dummies use the same wires
upwards to the top strip.

Below the array the columns meet buses on TopMetal1 (top plates) and Metal3 (bottom plates). On
each half the net whose wires end first takes the upper bus, so the two nets change places at
the axis, where each crosses the other's wire once on a 20.7 um bridge. The innermost wires of
a_inn and a_inp carry on to the bottom edge at x = +5.35 and -5.35 um.

Sample-and-hold array
---------------------

Csh, Cf and their twins are 24 units of the same size, in two blocks of 3 x 4 either side of the
axis. Within the +x block Csh and Cf alternate in a checkerboard, with the same pattern in the
top and bottom rows and the inverse in the two middle rows, so the two share one centroid and
their ratio, which sets the sample-and-hold's gain, does not see a linear gradient. The -x block
holds Csh' and Cf' as the mirror image. Each block has its own ring of 2.4 um strips.

The inner strips of the two blocks stand 18 um apart, and a_inn and a_inp pass down that channel to the bottom edge,
with the vss legs of the two inner strips beside them. Every column of a block has one TopMetal2
wire for its top plates (s_inn or s_inp) and two Metal4 wires, one each for Csh's and Cf's bottom
plates. The top-plate wires meet a TopMetal2 bus below the block, whose middle column takes the
port to the edge. The inner column's wire also runs up to sw7. No net of either block crosses the
axis.

Switches and tracks
-------------------

The switches are one table in the script, a line for each switch and its twin with its size, row,
slot and nets. The amplifier's row has sw3 nearest the axis, then sw1, sw2, sw4, sw5, sw4_p and
sw5_p, with drains and sources up towards its Metal2 tracks. The sample-and-hold's row has sw7,
sw9, sw9_p, sw8, sw6 and sw6_p, facing down towards its own tracks. A switch and its twin always
land on the two halves of one track pair, for example a_out at +x and vmm at -x at the same
height, so their wiring is the mirror image of each other.

The 17 phase and supply tracks run between the two rows: vss and vdd on the outside, the
amplifier's phases (ps, pr, p2a, p1d, p1d_b, p2d, p2d_b) next to its row and the
sample-and-hold's (p1a, p1a_b, ra, rd, ph, ph_b) next to its own. Where a_inn and a_inp cross
them, a 5 um Metal5 plate on vss lies between the input wire and the tracks. No clock line runs
beside an input wire.

Ports
-----

Every port is labelled on metal at the bottom edge, which faces the op-amps and the bridge pins.
The inner nets that benches probe (c1_bot, c1d_bot, c2_bot, c2d_bot, csh_bot, cshd_bot, cf_bot,
cfd_bot) are labelled on their Metal2 tracks.

| port | layer | x at the bottom edge |
|---|---|---|
| a_inn, a_inp | TopMetal2 | +5.35, -5.35 um |
| s_inn, s_inp | TopMetal2 | +43.7, -43.7 um |
| bp, a_out, s_out, vbr, ps, pr, p2a, p1d, p2d, ra | Metal3 | +84 to +111 um, 3 um apart |
| bn, vmm, vdd, p1d_b, p2d_b, p1a, p1a_b, rd, ph, ph_b, p2a_b | Metal3 | -84 to -114 um, 3 um apart |
| vss | Metal3 | -126.65 um, the leg of the array's ring |

p2a_b is a port that no device uses, so its wire is a 3 um stub.

Matching check
--------------

Before it writes the GDS, the script checks both arrays from the unit tables and stops if a
matched set drifts. Every unit must have its twin at the mirrored place, every set must have its
number of units, C1 and C1' must have their centroids on the array's centre to one database unit,
C2 and C2' must lie within half a pitch of it, and in each sample-and-hold block the centroids of
Csh and Cf must agree to one database unit. It also stops above 60,000 um2 of MIM and writes the
MIM area beside the GDS (build/layout/gain_core.mim.txt), which `make mim` reads.

The checks read the tables, not the wiring, so the planted fault of this cell is a wiring slip. It
draws the link of C2' one column out, under column 4. The script still writes a GDS, and with the
fault applied `signoff extract signoff/gain_core.toml gain_core` at commit 92f470e finds 35 nets
against the schematic's 34, with C2' cut off from sw4', sw5' and their pmos halves.

Results
-------

Size and MIM are as the script printed them at commit 92f470e. DRC, LVS and wiring come from
`signoff run signoff/gain_core.toml --only drc,lvs,pex` at the same commit, on the extracted
layout.

| quantity | value |
|---|---|
| size | 256.9 x 455.3 um (0.117 mm2) |
| MIM | 59,493 um2: 54,986 um2 in C1, C1', C2, C2', Csh, Cf and twins, 662 um2 in the two centre dummies, 3,845 um2 in dummy strips |
| DRC, kit deck with recommended rules | no violation |
| LVS | 192 devices and 26 ports match |
| wiring from Magic's extraction, capacitance only | 3448 fF |

Twin nets
---------

Each figure below is the net's wiring capacitance to every other net except its twin, summed from
build/extracted/gain_core.spice as `signoff extract signoff/gain_core.toml gain_core` wrote it at
commit 92f470e (extracted layout, capacitance only). The last column is the capacitance between
the two twins.

| net | wiring | twin | wiring | between the twins |
|---|---|---|---|---|
| a_inn | 363.1 fF | a_inp | 363.9 fF | 416.5 fF |
| s_inn | 56.4 fF | s_inp | 56.4 fF | 0.0 fF |
| c1_bot | 582.3 fF | c1d_bot | 582.5 fF | 587.8 fF |
| c2_bot | 50.3 fF | c2d_bot | 50.1 fF | 0.8 fF |
| csh_bot | 94.2 fF | cshd_bot | 94.3 fF | 0.0 fF |
| cf_bot | 93.0 fF | cfd_bot | 93.4 fF | 0.0 fF |

The largest difference, 0.8 fF between a_inn and a_inp, is almost all in their capacitance to vss
(232.3 against 233.0 fF). Apart from the port lanes, the only shapes without a mirror image are
the two bridges where the buses cross at the axis, so that is most likely where it comes from.

The capacitance between twins comes from the checkerboard. a_inn and a_inp meet at the edges of
neighbouring top plates and where each TopMetal2 wire passes over the other net's plates, and
c1_bot and c1d_bot meet in the same way on Metal5 and Metal4. Both inputs stay at vmm in both
phases, so the 416.5 fF between them moves almost no charge. The 587.8 fF between c1_bot and
c1d_bot loads the bridge during S, when the two bottom plates sit on bp and bn.

On the inputs, a_inn sees 98.0 fF to c1_bot and 1.9 fF to c2_bot, so C1 grows by 0.28% and C2 by
0.38%, and the ratio C1/C2 falls by 0.10%. s_inn sees 9.2 fF to both csh_bot and cf_bot, so Csh
and Cf grow alike and the sample-and-hold's ratio stays at one.
