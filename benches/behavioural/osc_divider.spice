* =============================================================================
* osc_divider.spice  Behavioural oscillator and divide-by-32 for settling
* =============================================================================
* The oscillator runs at the frequency that node freq gives in GHz, which the
* deck computes from vctrl along the band's measured curve. Its phase is
* integrated in feedback cycles. While rst is high the phase holds at psi0 and
* fb is held high, as the transistor dividers are, so psi0 places the first
* fb edge where the divider puts it. The bench loads fb_step.osdi, whose
* instance bounds the time step at each rising fb edge and at the release.
.subckt osc_divider vctrl freq rst fb vdd vss cvar=0.3p

* Varactor load on the control node
cvar   vctrl vss {cvar}

* Phase (feedback cycles)
* rphase only gives the operating point a DC path. Keep it near 1e13,
* because the phase reaches about 625 V by 4 us, where 1g drew 4 ppm of the
* integrated frequency.
cphase phase vss 1n
rphase phase vss 1e13
bphase vss phase i = u(time - 1e-15)*1n*1e9/32*v(freq)*(0.5 - 0.5*tanh(20*(v(rst) - 0.5*v(vdd))))

* Feedback clock, high for the first half of each feedback cycle
bfb    fbraw vss v = 0.5*v(vdd)*(1 + tanh(30*(sin(6.283185307*v(phase))
+                    + 1 - tanh(32*v(phase) - 4))))
rfb    fbraw fb 100

* Step bound at the rising edge, over the PFD reset pulse after it, and at
* the release
nstep  phase freq rst vdd fb_step_bound
.model fb_step_bound fb_step ratio=32 window=75p resolution=25p release_resolution=5p hold=0.8n
.ends osc_divider
