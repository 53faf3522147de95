* quarter bridge, bench model
* gauge on the top of the bn arm, so a positive dr lowers v(bn) and raises v(bp) - v(bn) by 25 uA per Ohm
.subckt bridge bp bn vss params: dr=0 rsrc=20meg
iexc vss top dc 100u
rsrc top vss {rsrc}
rgauge top bn {5k + dr}
rlow_n bn vss 5k
rtop_p top bp 5k
rlow_p bp vss 5k
.ends
