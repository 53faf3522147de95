loop power-up: the loop bench's circuit ramped up from zero, whose end state seeds the bench's operating point

.include loop.inc

* The bias starts within 26 us at every corner (startup bench), so 300 us leaves only the
* nodes behind the 1 GH paths unsettled, and the Newton solve from these nodesets finishes those.
.control
tran 0.5u 300u uic
wrnodev loop_powerup.txt
.endc
.end
