middlebrook_loop: a loop of known gain and phase, measured with the loop bench's Middlebrook lines

* An inverting amplifier of 1000 with poles at 1 kHz and 100 kHz drives 2.5 kOhm out into a
* 9k/1k divider, so T = 1000 x 0.1 x 10k/12.5k = 80 at DC. The injection sits between the
* amplifier's output resistance and the divider, so both injections see finite impedances.
.param gain=1000 f1=1k f2=100k rout=2.5k rtop=9k rbottom=1k
.param twopi=6.283185307179586

eamp p1 0 0 fb {gain}
rp1 p1 q1 1k
cp1 q1 0 {1/(twopi*1k*f1)}
ebuf1 p2 0 q1 0 1
rp2 p2 q2 1k
cp2 q2 0 {1/(twopi*1k*f2)}
ebuf2 amp 0 q2 0 1
rout amp drv {rout}
vz load drv dc 0 ac 0
iz 0 load dc 0 ac 0
rtop load fb {rtop}
rbottom fb 0 {rbottom}

.control
set mb_loop = known mb_vz = vz mb_iz = iz mb_drv = drv mb_load = load
.endc
.include ../../benches/middlebrook.inc
.end
