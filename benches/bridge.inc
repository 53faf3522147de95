* quarter bridge, bench model
* the gauge sits on top of the bn arm, so a positive dr lowers v(bn) and raises v(bp) - v(bn) by about 25 uV per Ohm
.subckt bridge bp bn vss params: dr=0 rsrc=20meg
iexc vss top dc 100u
rsrc top vss {rsrc}
rgauge top bn {5k + dr}
rlow_n bn vss 5k
rtop_p top bp 5k
rlow_p bp vss 5k
.ends

* the same bridge whose gauge grows by dstep while the node step is at 1 V (a strain step)
.subckt bridge_step bp bn vss step params: dr=0 dstep=0 rsrc=20meg
iexc vss top dc 100u
rsrc top vss {rsrc}
bgauge top bn i=v(top,bn)/(5k + {dr} + {dstep}*v(step))
rlow_n bn vss 5k
rtop_p top bp 5k
rlow_p bp vss 5k
.ends
