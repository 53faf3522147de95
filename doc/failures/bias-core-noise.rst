Bias: the core's noise doubled the sampled noise
================================================

With ideal current sources feeding the op-amps the noise bench gave 16 uV at tt. With the
transistor bias it gave 30 uV (the first bias cut 35 uV), above the specification's 20 uV. The
contributions listed the bias core, its resistor and the op-amp sinks near the top: the core's
current noise modulates the op-amp's tail and second stage, and in the reset loop that reaches
the charge frozen on the inputs up to the loop's crossover near 250 kHz.

The op-amp sinks now take vn through 400 kOhm and 5 pF (80 kHz), which brings the estimate to
17.6 uV at tt, 17.1 uV at ss_cold and 18.2 uV at ff_hot (noise bench, schematic). The price is in
start-up. A sink in weak inversion is within 1% of its current only once its gate is within
0.35 mV of vn, about seven time constants, so the startup bench reads 16 to 26 us instead of
under 1 us. With 800 kOhm it read up to 43 us at ss_cold, close to the 50 us limit, so the filter
was halved.
