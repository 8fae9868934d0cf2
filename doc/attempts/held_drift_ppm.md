# Held frequency drift of the oscillator start

The own row held_drift_ppm holds the largest difference of the cycle-averaged
frequency of the core and bias deck, started as the loop bench's transistor
run starts, from that of a reference copy whose slow filters are bypassed
until steady and then released, at most 50 ppm over 75 ns. The deck is the
vco bench's, with vctrl held through the loop filter, at the loop bench's
band, preset voltage and tank common mode. Each 2 ns window of whole cycles
is corrected to the reference's vctrl by the band's gain, and the first 3 ns
are left out as the held frequency leaves them out. A tail gate started 0.5
or 20 mV off reads 265 or 10181 ppm (core and bias deck at ss and -40 C,
band 8, with the start of commit b041cf0).

## Starting point

Started from the operating point with the tank kicked, the deck at ss and
-40 C rose 520 ppm over 72 ns, and the review measured -544 ppm over 78 ns
in the tt transistor deck.

## Attempt 1: one bypassed run and a kick correction

A copy of the core with a low-passed 1 mS conductance across each filter
resistor (tail gate, varactor gates, bank plates) ran 24 ns bypassed and
8 ns released, and three short plain runs took the kick's offset off the
start values. The loop bench at tt read 178 ppm, because the gate reference
diodes have no resistor to bypass and were still settling.

## Attempt 2: extrapolation and a second bypassed run

Three averages of a 60 ns bypassed run are extrapolated node by node, and a
second 40 ns bypassed run from those values gives the start values and the
reference. The loop bench read 48.5 ppm at tt, but 563 ppm at ss, where the
kick correction of vga and vgb ran away: the diodes pull them back within a
few ns, so each correction added the same offset again.

## Attempt 3: kick correction on the floating nodes only

The kick correction is left off vga and vgb, and a slow settling is
extrapolated no further than a ratio of 0.75 between its steps. The table
below gives the loop bench with this start.

| Corner | held_drift_ppm | Run |
|---|---|---|
| tt | 27.5 | signoff sim loop --corner tt, commit 3fa4433 |
| ss | 21.1 | signoff sim loop --corner ss, commit 5f0c503 |
| ff | 53.5 | signoff sim loop --corner ff, commit 3fa4433 |

At ff the frequency after the gain correction falls by about 0.3 MHz over
the run, while vctrl returns from 20 mV above the level on int and the
varactor gates dip 1.2 mV and recover. The loop filter's own node is not
among the slow nodes that are started at their oscillating values.

## Outcome

The row is met at tt and ss and misses at ff by 3.5 ppm, so it is on
signoff/pending with the best figure. Starting vctrl at its oscillating
value as well, with the filter's charge to match, is the next step.
