* =============================================================================
* vco_core.spice  Behavioural stand-in for the LC oscillator core
* =============================================================================
.subckt vco_core outp outn vctrl b3 b2 b1 b0 ibias en vdd vss
rbias vdd ibias 10k
cvar vctrl vss 0.25p
cphase phase vss 1n
rphase phase vss 1g
bphase vss phase i = u(time - 1e-15)*1n*(0.5 + 0.5*tanh(20*(v(en) - 0.5*v(vdd))))*(5.0e9 + 150e6*(v(vctrl) - 0.85)
+ - 80e6*(8*(0.5 + 0.5*tanh(20*(v(b3) - 0.5*v(vdd)))) + 4*(0.5 + 0.5*tanh(20*(v(b2) - 0.5*v(vdd)))) + 2*(0.5 + 0.5*tanh(20*(v(b1) - 0.5*v(vdd)))) + (0.5 + 0.5*tanh(20*(v(b0) - 0.5*v(vdd)))) - 7.5))
bp outp vss v = 0.7 + 0.45*sin(6.283185307*v(phase))
bn outn vss v = 0.7 - 0.45*sin(6.283185307*v(phase))
bsupply vdd vss i = 3.5m*(0.5 + 0.5*tanh(20*(v(en) - 0.5*v(vdd))))
.ends vco_core
