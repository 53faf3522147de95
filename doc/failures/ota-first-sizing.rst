Op-amp first sizing: thin gain margin and low GBW at reduced bias
=================================================================

The first sizing of the ota used 10/1 um NMOS units (5 uA each) for the mirror load and the
second stage, a 30 uA tail and a 55 uA second stage. In a plain ngspice deck of the same
topology it gave an open-loop gain of 82.7 dB at tt, only 2.7 dB above the 80 dB that the gain
budget needs. With the bias current at 0.68 of its tt value (3.4 uA, ss, 0 C, 2.8 V) the unity-gain
frequency fell to 383 kHz, so beta x GBW was 5.4 kHz against the 5.6 kHz that phase-1 settling needs.

The gain was short because 1 um NMOS devices have a low output resistance at these currents.
The GBW was short because the tail took only a third of the budget.

We moved to 2.5 uA units with L = 2 um for every mirror device (7 + 7 units of mirror load,
20 units of second stage), and gave the tail 35 uA and the second stage 50 uA, with the same
90 uA in all. The ota testbench on the schematic (`signoff sim signoff/alpine_gauge.toml ota
--corner ss_cold --at ibias=3.4u`) then shows 94.0 dB and 5.9 kHz of beta x GBW.
