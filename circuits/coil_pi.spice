* =============================================================================
* coil_pi.spice  Pi model of the oscillator's differential spiral
* =============================================================================
* A 250 um octagonal differential spiral, three turns of 10 um met5 over met4,
* with a patterned poly ground shield. It is a model only and stays outside the
* drawn oscillator core.

.subckt coil_pi a b vss
ls    a  m   2.0n    $ three turns at 250 um outer diameter
rs    m  b   5.71    $ Q = 2*pi*5G*2n/5.71 = 11 at 5 GHz
csa   a  sa  100f    $ half of about 200 fF of met5 over the shield
rsa   sa vss 40      $ shield strips to their ground ring
csb   b  sb  100f
rsb   sb vss 40
.ends coil_pi
