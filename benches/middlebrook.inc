* Middlebrook's double injection around one loop, shared by the loop bench and its known-answer deck
.control
set units=degrees

* Before each include the deck names the loop in mb_loop, the series source in mb_vz (+ at the
* load, - at the driver), the current source into the load in mb_iz, and the nodes in mb_drv and
* mb_load. The figures stay in the current injection's plot, named in mb_plot_<mb_loop>.
alter $mb_vz ac=1
ac dec 20 1 100meg
alter $mb_vz ac=0
set mb_vplot = $curplot
alter $mb_iz ac=1
ac dec 20 1 100meg
alter $mb_iz ac=0
set mb_plot_$mb_loop = $curplot

* loop gain T = (Tv Ti - 1)/(Tv + Ti + 2), Tv = -v(driver)/v(load), Ti = -i(driver)/i(load)
* i(vz) runs from the load to the driver, so i(driver) = -i(vz) and i(load) = 1 - i(vz)
let tv = -{$mb_vplot}.v($mb_drv)/{$mb_vplot}.v($mb_load)
let ti = i($mb_vz)/(1 - i($mb_vz))
let t = (tv*ti - 1)/(tv + ti + 2)
let db_t = db(t)
let ph_t = cph(t)

meas ac f_$mb_loop when db_t=0 fall=1
meas ac phase_$mb_loop find ph_t at=f_$mb_loop
meas ac a0_$mb_loop find db_t at=1

* cph can start a turn away at low frequency, so the phase is taken into (-360, 0] first
let mb_phase = phase_$mb_loop
let pm_$mb_loop = 180 + mb_phase - 360*ceil(mb_phase/360)
let ugf_{$mb_loop}_khz = f_$mb_loop/1e3
print pm_$mb_loop ugf_{$mb_loop}_khz
.endc
