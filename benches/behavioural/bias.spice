* =============================================================================
* bias.spice  Behavioural stand-in for the bias block
* =============================================================================
.subckt bias en ib_cp ib_dac ib_vco ib_buf vdd vss
bcp  ib_cp  vss i = 20u*(0.5 + 0.5*tanh(20*(v(en) - 0.5*v(vdd))))*tanh(v(ib_cp)/0.1)
bdac ib_dac vss i = 20u*(0.5 + 0.5*tanh(20*(v(en) - 0.5*v(vdd))))*tanh(v(ib_dac)/0.1)
bvco ib_vco vss i = 100u*(0.5 + 0.5*tanh(20*(v(en) - 0.5*v(vdd))))*tanh(v(ib_vco)/0.1)
bbuf vdd ib_buf i = 100u*(0.5 + 0.5*tanh(20*(v(en) - 0.5*v(vdd))))*tanh((v(vdd) - v(ib_buf))/0.1)
.ends bias
