stage power-up: the held gain stage ramped up from zero, whose end state seeds the operating point of the loop and noise benches

.include stage.inc

* The bias starts within 26 us at every corner (startup bench), so 300 us leaves only the
* nodes behind the 1 GH paths unsettled, and the Newton solve from these nodesets finishes those.
.control
tran 0.5u 300u uic
wrnodev stage_powerup.txt
.endc
.end
