* =============================================================================
* osc_divider.spice  Behavioural oscillator and divide-by-32 for settling
* =============================================================================
* The oscillator runs at f0 at vmid and follows vctrl with the gain measured
* around the lock voltage. Its phase is integrated in feedback cycles. While
* rst is high the phase holds at psi0 and fb is held high, as the transistor
* dividers are, so psi0 places the first fb edge where the divider puts it.
.subckt osc_divider vctrl rst fb vdd vss
+ f0=5e9 kvco=150e6 vmid=0.85 cvar=0.3p

* Varactor load on the control node
cvar   vctrl vss {cvar}

* Frequency (GHz) and phase (feedback cycles)
bfreq  freq  vss v = (f0 + kvco*(v(vctrl) - vmid))/1e9
cphase phase vss 1n
rphase phase vss 1g
bphase vss phase i = u(time - 1e-15)*1n*1e9/32*v(freq)*(0.5 - 0.5*tanh(20*(v(rst) - 0.5*v(vdd))))

* Feedback clock, high for the first half of each feedback cycle
bfb    fbraw vss v = 0.5*v(vdd)*(1 + tanh(30*(sin(6.283185307*v(phase))
+                    + 1 - tanh(32*v(phase) - 4))))
rfb    fbraw fb 100
.ends osc_divider
