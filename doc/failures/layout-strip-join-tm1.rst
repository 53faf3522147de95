gain_core layout: leg joins too close to the hold array's top strip
==================================================================

The first run of the redrawn gain_core, with Csh, Cf and their twins in two mirrored blocks of
3 x 4 units, gave four TM1.b errors (1.64 um), one at each leg of the two dummy rings round those
blocks. Each leg joins its Metal4 to its TopMetal2 through a via stack 2.5 um above the top dummy
strip, and the stack's TopMetal1 pad is 1.9 um square. The 2.4 um strips are the kit's cmim PCell,
whose top plate on a strip that narrow is 2.52 um wide and overhangs the MIM by 0.06 um on each
long side. The pad then stood 1.49 um from the strip's plate.

The join now sits 2.8 um above the strip, and the vss track above it moved up by the same 0.3 um.
`signoff run signoff/gain_core.toml --only drc,lvs,pex` then found no violation.
