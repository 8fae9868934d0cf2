* =============================================================================
* div4.spice  Behavioural stand-in for the static divide-by-4
* =============================================================================
.subckt div4 clk rst out vdd vss
cm1 m1 vss 10f
rm1 m1 vss 1g
cs1 s1 vss 10f
rs1 s1 vss 1g
bm1 vss m1 i = 1m*(0.5 - 0.5*tanh(40*(v(clk) - 0.3*v(vdd))))*(v(vdd)*(0.5 - 0.5*tanh(40*(v(s1) - 0.3*v(vdd)))) - v(m1))
bs1 vss s1 i = 1m*((1 - (0.5 + 0.5*tanh(20*(v(rst) - 0.5*v(vdd)))))*(0.5 + 0.5*tanh(40*(v(clk) - 0.7*v(vdd))))*(v(vdd)*(0.5 + 0.5*tanh(20*(v(m1) - 0.5*v(vdd)))) - v(s1)) + (0.5 + 0.5*tanh(20*(v(rst) - 0.5*v(vdd))))*(v(vdd) - v(s1)))
cm2 m2 vss 10f
rm2 m2 vss 1g
cs2 s2 vss 10f
rs2 s2 vss 1g
bm2 vss m2 i = 1m*(0.5 - 0.5*tanh(40*(v(s1) - 0.3*v(vdd))))*(v(vdd)*(1 - (0.5 + 0.5*tanh(20*(v(s2) - 0.5*v(vdd))))) - v(m2))
bs2 vss s2 i = 1m*((1 - (0.5 + 0.5*tanh(20*(v(rst) - 0.5*v(vdd)))))*(0.5 + 0.5*tanh(40*(v(s1) - 0.7*v(vdd))))*(v(vdd)*(0.5 + 0.5*tanh(20*(v(m2) - 0.5*v(vdd)))) - v(s2)) + (0.5 + 0.5*tanh(20*(v(rst) - 0.5*v(vdd))))*(v(vdd) - v(s2)))
bo out vss v = v(vdd)*(0.5 + 0.5*tanh(20*(v(s2) - 0.5*v(vdd))))
.ends div4
