* =============================================================================
* coil_pi.spice  Pi model of the oscillator's differential spiral
* =============================================================================
* A 200 um octagonal differential spiral, three turns of 10 um met5 over met4,
* with a patterned poly ground shield. It is a model only and stays outside the
* drawn oscillator core.
*
* rs carries the met5 temperature coefficients of the kit's ngspice R and C
* model parameters (tc1rm5 = 3.5e-3/K, tc2rm5 = -7.5e-7/K^2) about the default
* TNOM of 27 C, so Q falls to 8.7 at 105 C and rises to 14.4 at -40 C.

.subckt coil_pi a b vss
ls    a  m   1.49n   $ three turns at 200 um outer diameter
rs    m  b   4.26    tc1=3.5e-3 tc2=-7.5e-7  $ Q = 2*pi*5G*1.49n/4.26 = 11 at 5 GHz and 27 C
csa   a  sa  80f     $ half of about 160 fF of met5 over the shield
rsa   sa vss 40      $ shield strips to their ground ring
csb   b  sb  80f
rsb   sb vss 40
.ends coil_pi
