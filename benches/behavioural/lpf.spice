* =============================================================================
* lpf.spice  Ideal stand-in for the loop filter
* =============================================================================
.subckt lpf cp int vctrl vss
c2 cp    vss 0.3p
r1 cp    int 14k
c1 int   vss 20p
r3 cp    vctrl 3k
c3 vctrl vss 0.55p
.ends lpf
