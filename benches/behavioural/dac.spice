* =============================================================================
* dac.spice  Behavioural stand-in for the preset DAC
* =============================================================================
.subckt dac code5 code4 code3 code2 code1 code0 preset out ibias vdd vss
rbias vdd ibias 50k
bdac out vss i = (0.5 + 0.5*tanh(20*(v(preset) - 0.5*v(vdd)))) * (v(out) - 0.35 - (32*(0.5 + 0.5*tanh(20*(v(code5) - 0.5*v(vdd)))) + 16*(0.5 + 0.5*tanh(20*(v(code4) - 0.5*v(vdd)))) + 8*(0.5 + 0.5*tanh(20*(v(code3) - 0.5*v(vdd))))
+ + 4*(0.5 + 0.5*tanh(20*(v(code2) - 0.5*v(vdd)))) + 2*(0.5 + 0.5*tanh(20*(v(code1) - 0.5*v(vdd)))) + (0.5 + 0.5*tanh(20*(v(code0) - 0.5*v(vdd)))))/63) / 2.5k
.ends dac
