* levels above the leaves for the MIM total: two op-amps under a stage, one reference beside it
.subckt stage vdd vss in out
xcore vdd vss in mid out core
xamp vdd vss mid x1 amp
xamp2 vdd vss x1 out amp
xw_out out vss cparasitic c=30f
.ends
.subckt top vdd vss in out
xref vdd vss ref refs
xstage vdd vss in out stage
.ends
