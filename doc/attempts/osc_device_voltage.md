# Device voltages in the oscillator core

The own row osc_device_voltage holds the largest voltage between two
terminals of any 1.8 V device of the core at 1.95 V, the operating range of
the kit's device details (VDS, VGS and VBS up to 1.95 V; source and drain
are taken alike, and a varactor counts gate to well and well to substrate).
The vco bench reads every terminal of every such device in all 64 held runs.

## Starting point

The third review found 2.33 V on an open bank switch's drain with its gate
at 0 V at ff, 105 C and 1.71 V (band 5). The open plates were pulled to vdd
and the tank's swing rode on top of it.

## Attempt 1: open plates at vga

The bank inverters were moved from vdd to the varactor reference vga, so an
open switch's plates swing about 1 V. At the review's crossing the largest
voltage fell to 1.772 V (bench vco at ff, 105 C and 1.71 V, build/v5). At ff
and 1.89 V two other devices then led: varactor xvnb, gate to well 2.018 V
at 105 C, and pair device xmp1, 1.969 V at -40 C (build/v2ff).

## Attempt 2: lower gate reference

The upper resistor of the gate reference was shortened (l 20 to 14 um), which
brought the varactor to 1.966 V at ff and 105 C (build/v3ff). The open bank
plates at vga then rose to 1.95 V, since vga climbs to 1.2 V at ff and 105 C
with the reference current and the plates' rectified swing adds 60 mV.

## Attempt 3: open plates on the reference diode

The bank inverters now run from the reference diode node vr, which stays at
0.70 to 0.75 V over the corners, and both reference resistors were shortened
again (l 12 to 10 and 14 to 12 um). At ff and 105 C the largest voltage is
1.950 V, on a closed bank switch, gate at vdd against plates 60 mV below
ground. At ff and -40 C it is 1.969 V, from the drain of xmp1 at -0.08 V to
its n-well at vdd (build/v6ff). Narrowing the NMOS pair (40 to 32 um) to lift
the tank's common mode left xmp1 at 1.967 V. Moving the pair's n-well to the
tail removes the case, but made the supply pushing worse (see the pushing
attempts), so it was not kept.

## Where it stands

The gate reference later became two stacked diodes, and the open bank
plates now sit at its lower diode (vga, 0.77 to 0.84 V over the corners).
On the re-centred extracted core the largest voltage is 1.942 V at ff and
105 C and 1.972 V at ff and -40 C, where it is again the drain of a PMOS
pair device at 80 mV below ground against its n-well at vdd (runs
build/e3ff). Every other corner stays at 1.865 V or less.

What is left is the tank itself. At ff it swings rail to rail because the
core is deep in the voltage-limited regime (the tail gives 3.8 to 5.3 mA at
ff against 2.2 mA at ss), so the row stays on signoff/pending with 1.972 V
until the tail current stops following the beta multiplier, which is the
same open item as budget_vco_tail.

## Attempt 4: pair bodies on the tail

With the PMOS pair's bodies on the tail in an n-well of their own, a
redesigned core on a branch that did not land read 1.939 V at ff and -40 C
and 1.943 V at ff and 105 C (bench vco, branch tail), which meets the row.
That core did not land (doc/attempts/tail_flat.md, section 4), and the
landed core read 1.974 V at ff and -40 C in the clean-clone CI run of
4bd785c.
