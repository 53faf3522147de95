* The operating point of the held gain stage (stage.inc) in the phase that the deck has set, shared
* by the loop and noise benches. Where vmm is off 0.4 vdd by more than 20 mV, or an op-amp output
* off vmm by more than 50 mV, ngspice has landed somewhere that is not the circuit's, and op_bad
* (set to 0 by the deck before the first include) becomes 1 for the rest of the deck.
.control
op
if abs(v(vmm) - 0.4*v(vdd)) gt 0.02
  set op_bad = 1
end
if abs(v(a_out) - v(vmm)) gt 0.05
  set op_bad = 1
end
if abs(v(vout) - v(vmm)) gt 0.05
  set op_bad = 1
end
.endc
