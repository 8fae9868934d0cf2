# Supply pushing of the oscillator

The own row osc_pushing holds the magnitude of the supply pushing below the
tuning gain, both taken at the lock point (the band and control voltage
nearest mid-window for 5.0 GHz). The vco bench prints push_mhz_per_v from
two held runs with every supply 50 mV either side, kvco_lock_mhz_per_v from
two held runs 0.1 V either side of the lock voltage, and their ratio.

## Starting point

The third review measured -382 MHz/V at ss and -40 C (band 7, 0.75 V)
against 171 MHz/V of gain, with the varactor gates biased at 0.8 and 0.53 of
vdd through a resistor string.

## Attempt 1: gate bias from a current reference

The gates were moved to a reference made from a copy of the tail mirror
(25 uA) through two resistors into an NMOS diode, so that they no longer
follow vdd as a divider does. The figures below come from copies of the vco
bench's deck for band 7 at 0.75 V, ss at -40 C and 1.71 V, with the supply
stepped 50 mV either way, on the netlist of the bench run build/v2ss.

| Netlist | Pushing (MHz/V) | Tail current (mA) |
|---|---|---|
| Gate reference, as built | -382.8 | 1.739 to 1.873 |
| Gate bias held by ideal sources (diagnostic only) | -323.3 | 1.738 to 1.875 |

The gate reference now adds only -60 MHz/V. The rest comes through the tail
current, which rises by 1.34 mA for each volt of supply, times the tail
pushing of about -135 MHz/mA that also dominates the jitter (see the jitter
attempts). Stepping the core's supply alone and the bias block's supply
alone (band 15, 0.5 V, same corner) gave -114 and -98 MHz/V. The core's
share is the tail mirror, which keeps only 0.33 V across it at 1.71 V and
-40 C, so it works at the edge of saturation. The bias block's share is its
beta multiplier, which has no cascodes.

## Attempt 2: pair bodies on the tail

Tying the PMOS pair's n-well to the tail removes its body effect and was
expected to give the tail more headroom. In the same deck the pushing grew
to -441.1 MHz/V (tail 1.747 to 1.904 mA), so it was not kept.

## Attempt 3: a longer tail

The tail mirror and its diode at l = 1 um (four 810 um devices and a
96 um diode, the same ratio) raised the tail's output resistance. In the
same deck the pushing fell to -305.9 MHz/V, but the tail current still rose
by 1.6 mA/V (2.006 to 2.166 mA), and the gain at that point is about
150 MHz/V, so the ratio stays near 2. The four-fold gate area also slows the
mirror's filter node, which the 0.2 us bias start cannot spare. It was not
kept.

## Where it stands

Two later changes, made for the jitter and for the extracted core, lowered
the pushing. The gate reference became two stacked diodes with no resistor,
so it follows the supply by about 0.1 V/V, and the bias block's beta
multiplier was drawn at twice its width and length, which cut its own
supply dependence. On the re-centred extracted core the vco bench gives
-183 to -222 MHz/V against 114 to 147 MHz/V of gain at lock, a ratio of
1.34 to 1.71 over tt, ss and ff at -40 and 105 C (runs build/e3tt,
build/e3ss, build/e3ff). Stepping the core's supply and the bias block's
supply apart at ss and 105 C (band 8, 0.886 V) gives -184 and -14 MHz/V:
the tail current rises 3.2 mA for each volt, because the tail mirror keeps
little voltage across it at 1.71 V.

Meeting the row needs the tail current to move by less than about
1.5 mA/V of supply at every corner. That takes a regulated supply or a
cascoded tail for the core, for which 1.71 V leaves no headroom, so the row
stays on signoff/pending with these figures.

## Attempt 4: flat tail reference

With the flat reference of doc/attempts/tail_flat.md the clean-clone CI run
of 4bd785c read push_ratio 1.682 at ss and -40 C and 1.079 at ff and -40 C,
and 0.61 at best when hot. The landed mirror keeps 0.16 to 0.25 V, so the
tail still follows the supply through its drain when cold. A drain-matched
mirror on a branch that did not land read 0.24 to 0.30 when hot but 2.125
at ss and -40 C, where the tank is voltage-limited. A core supply regulator
(signoff/pending, core_regulator) remains the fix.
