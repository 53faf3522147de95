gain_core layout: the well tap's buried layer failed NBL.a
==========================================================

The first layout of gain_core gave each pmos switch one NWell around the device and its ntap1,
reaching 1.24 um past the tap. The kit's deck grows an nBuLay inside every NWell (1.5 um in,
then 0.5 um out) and checks the width of its union with the nBuLay that ntap1 draws around
itself. The two overlapped only in part. Their union had a step at the tap's lower corner, and
across that step it was 0.98 um wide, so DRC reported 16 NBL.a errors (1.0 um), two at each of
the eight pmos.

The well now reaches 1.5 um below the device and 2.5 um past the tap, so the grown nBuLay
covers the tap's own and the union is one rectangle. `signoff run signoff/gain_core.toml
--only drc` then found no violation.
