Op-amp testbench: the DC path of the settling copy drained Cf
=============================================================

The first settling copy of ota_sh sat in S with 1 GOhm from out to the inverting input to give
that floating node a DC level, as the AC copies have. After a 0.35 V step the output read as
settled in 37.7 us rising and 15.0 us falling. The waveform showed no slow tail: the output
ran down by 116 uV a microsecond long after the step, because 0.35 V across 1 GOhm drains Cf
at 0.35 nA, and the final value taken 38 us later sat far from the output's real level.

The settling copy now follows the phases: sw7 and sw8 close through R, which sets the
inverting input, then open, and sw9 closes, so the node floats on its capacitors as it does in
gain_core. The step comes 1.8 us into S. The same sizes settle in 4.9 us both ways at tt.
