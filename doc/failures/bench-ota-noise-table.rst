Op-amp testbench: the noise table came from the wrong plot
==========================================================

The ota bench first wrote its noise spectra with `setplot noise1`, and later with
`setplot previous`, after each `noise`. ngspice numbers its plots with one counter for every
analysis, so after the ten loop-gain analyses the spectra were noise11 and noise13, and
`setplot previous` picked the AC plot of the open-loop copies. One run wrote 327 MB of transient
vectors instead. After `noise` the integrated plot is current, so the bench now destroys it,
which leaves the spectra current.

The rppd model names its noise sources with spaces ("body 1/f noise"), so the header of the table
cannot be split on blanks. scripts/ota_noise.py starts a new name only at a word that begins with
onoise_ or inoise_, and checks that the sources add up to ngspice's total at every frequency.
