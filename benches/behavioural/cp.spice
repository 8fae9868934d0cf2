* =============================================================================
* cp.spice  Behavioural stand-in for the charge pump
* =============================================================================
.subckt cp up upb dn dnb out en icp1 icp0 ibias vdd vss
rbias vdd ibias 50k
bpump out vss i = 200u*(0.7 + 0.3*(0.5 + 0.5*tanh(20*(v(icp0) - 0.5*v(vdd)))) + 0.7*(0.5 + 0.5*tanh(20*(v(icp1) - 0.5*v(vdd)))) + 0.3*(0.5 + 0.5*tanh(20*(v(icp0) - 0.5*v(vdd))))*(0.5 + 0.5*tanh(20*(v(icp1) - 0.5*v(vdd)))))
+ * (0.5 + 0.5*tanh(20*(v(en) - 0.5*v(vdd)))) * ((0.5 + 0.5*tanh(20*(v(dn) - 0.5*v(vdd))))*tanh(v(out)/0.15) - (0.5 + 0.5*tanh(20*(v(up) - 0.5*v(vdd))))*tanh((v(vdd)-v(out))/0.15))
.ends cp
