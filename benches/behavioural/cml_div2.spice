* =============================================================================
* cml_div2.spice  Behavioural stand-in for the CML divide-by-2
* =============================================================================
* Master and slave are track-and-hold nodes, so the toggle has real state.
.subckt cml_div2 inp inn outp outn en vdd vss
cm m vss 10f
rm m vss 1g
cs s vss 10f
rs s vss 1g
bm vss m i = 1m*(0.5 - 0.5*tanh(40*(v(inp) - v(inn) + 0.2)))*(v(vdd)*(1 - (0.5 + 0.5*tanh(20*(v(s) - 0.5*v(vdd))))) - v(m))
bs vss s i = 1m*(0.5 + 0.5*tanh(40*(v(inp) - v(inn) - 0.2)))*(v(vdd)*(0.5 + 0.5*tanh(20*(v(m) - 0.5*v(vdd)))) - v(s))
bp outp vss v = v(vdd)*(0.5 + 0.5*tanh(20*(v(s) - 0.5*v(vdd))))
bn outn vss v = v(vdd)*(1 - (0.5 + 0.5*tanh(20*(v(s) - 0.5*v(vdd)))))
bsupply vdd vss i = 2m*(0.5 + 0.5*tanh(20*(v(en) - 0.5*v(vdd))))
.ends cml_div2
