open-loop power-up: the op-amps on the channel's bias ramped up from zero, whose end state seeds the open-loop deck's operating point

* 1 MOhm and 1 fF let the DC loops settle within microseconds, at the DC state of the open-loop deck
.param rdc=1meg cinj=1f
.include openloop.inc

.control
tran 0.5u 300u uic
wrnodev openloop_powerup.txt
.endc
.end
