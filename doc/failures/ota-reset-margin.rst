Op-amps: reset-loop margin and Rz
=================================

With the 1000/1 um pair, the 140/1 um second stage and Rz of 9 squares (2.4 kOhm), the reset
loop of ota had 54.6 deg of phase margin at ff_hot with 6.15 uA of bias, and 52.2 deg at 5 uA
(plain ngspice runs of the draft ota bench, build/explore). The loop gain lost 10 deg at a
third of its crossover, so a pole sat near 1.7 MHz. 1/gm2 is about 1.8 kOhm, and at 2.4 kOhm
the zero of Rz and Cc lay near 10 MHz and did nothing.

Sweeping Rz at ff_hot with 6.15 uA gave:

| Rz | squares | reset margin | crossover |
|---|---|---|---|
| 2.4 kOhm | 9 | 54.6 deg | 1.50 MHz |
| 3.7 kOhm | 14 | 68.9 deg | 1.57 MHz |
| 5.2 kOhm | 20 | 83.4 deg | 1.80 MHz |
| 6.8 kOhm | 26 | 93.0 deg | 2.25 MHz |

Rz adds its own thermal noise at the output and moves the crossover up, so we took 13 squares
(3.5 kOhm) with the 140/1 um second stage, which holds 73 to 76 deg at the corners.
