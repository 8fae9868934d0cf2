* =============================================================================
* cml_buf.spice  Behavioural stand-in for the CML output buffer
* =============================================================================
.subckt cml_buf inp inn outp outn ibias en vdd vss
rbias ibias vss 5k
bp outp vss v = v(vdd) - 0.5 + 0.5*(0.5 + 0.5*tanh(20*(v(en) - 0.5*v(vdd))))*tanh(5*(v(inp) - v(inn)))
bn outn vss v = v(vdd) - 0.5 - 0.5*(0.5 + 0.5*tanh(20*(v(en) - 0.5*v(vdd))))*tanh(5*(v(inp) - v(inn)))
bsupply vdd vss i = 5m*(0.5 + 0.5*tanh(20*(v(en) - 0.5*v(vdd))))
.ends cml_buf
