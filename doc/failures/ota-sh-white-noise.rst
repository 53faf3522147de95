Sample-and-hold op-amp: white noise in hold twice the budget
============================================================

The first ota_sh was a scaled ota with 3 pF of Cc, a strong-inversion 2/8 um input pair at 2.5 uA
a side, a plain 4/4 um mirror and 10 uA in the second stage (20 uA in all). It settled in 9 us and
had 73 to 85 deg of margin, but its white noise in hold, into 5 pF and referred to the channel's
input by 70, was 1.72 uV at tt and 37 C and 1.92 uV at ff_hot and 70 C against 1 uV (plain
ngspice runs of the draft ota bench, build/explore). The mirror gave most of it.

In unity feedback the first stage's noise integrates to about n kT (1 + alpha) / Cc, where alpha is
the mirror's share, and the second stage adds a few kT/CL at the output. With 3 pF and alpha
above one, the first part alone was 70 uV at the output. We raised Cc to 10 pF and put the pair in
weak inversion (40/2 um, gm1 near 36 uS, so the GBW stays near 0.6 MHz), and gave the mirror
L = 10 um with 20 kOhm of degeneration. The white part is then 0.81 uV at tt and 37 C, and
0.89 uV at ff_hot and 70 C (`signoff sim signoff/alpine_gauge.toml ota --corner ff_hot` at
commit bba5696).
