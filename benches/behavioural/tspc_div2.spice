* =============================================================================
* tspc_div2.spice  Behavioural stand-in for the TSPC divide-by-2
* =============================================================================
.subckt tspc_div2 clk rst out vdd vss
cm m vss 10f
rm m vss 1g
cs s vss 10f
rs s vss 1g
bm vss m i = 1m*(0.5 - 0.5*tanh(40*(v(clk) - 0.3*v(vdd))))*(v(vdd)*(1 - (0.5 + 0.5*tanh(20*(v(s) - 0.5*v(vdd))))) - v(m))
bs vss s i = 1m*((1 - (0.5 + 0.5*tanh(20*(v(rst) - 0.5*v(vdd)))))*(0.5 + 0.5*tanh(40*(v(clk) - 0.7*v(vdd))))*(v(vdd)*(0.5 + 0.5*tanh(20*(v(m) - 0.5*v(vdd)))) - v(s)) + (0.5 + 0.5*tanh(20*(v(rst) - 0.5*v(vdd))))*(v(vdd) - v(s)))
bo out vss v = v(vdd)*(0.5 + 0.5*tanh(20*(v(s) - 0.5*v(vdd))))
.ends tspc_div2
