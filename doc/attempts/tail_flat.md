# Flat and quiet oscillator tail

The tail current of the oscillator should stay within 5 % over -40 to 105 C
and 1.71 to 1.89 V at every corner (tail_flat), its gate filter should have
its corner near 10 kHz, and a bypass timed from en should let the tail wake
within 0.2 us (tail_wake). The landed core keeps its x44 mirror at l = 0.5
and its 22.4 k gate filter. Only the flat reference in the bias block
(circuits/bias.spice) has landed. The redesigned core described below was
built and measured on branches that did not land, because it pulled the bias
block's ib_vco output out of compliance (attempt 3).

## 1. Starting point

Held runs of the vco bench's deck on the extracted core of 5798dee (band and
control held, steady start at the held point, `signoff sim` through a
scratch configuration at each temperature) gave the figures below. The
review's finding R12 read -3.03 % at tt and -3.30 % at ss.

| Corner, band, vctrl | f at (1.71 V, -40 C) | f at (1.89 V, 105 C) | Move | Tail current |
|---|---|---|---|---|
| tt, band 8, 0.70 V | 5.08390 GHz | 4.93576 GHz | -2.91 % | 2.646 to 4.528 mA |
| ss, band 9, 0.95 V | 5.09417 GHz | 4.92135 GHz | -3.39 % | 2.156 to 3.853 mA |

## 2. Attempt 1: flat reference (landed)

ib_vco is now a gate-source voltage over res_high_po, which falls with
temperature, plus a weak-inversion gate-source difference over res_high_po
less a beta multiplier copy, which rises. Both terms follow the resistor
corner. The bias bench's own row bias_vco_flat reads the spread over the
four supply and temperature ends, given in the table below (bench bias at
0813fdf of branch ref).

| Corner | Spread | ib_vco | ib_vco within 0.5 % after en |
|---|---|---|---|
| tt | 0.524 % | 100.7 to 101.3 uA | 0.084 to 0.105 us |
| ss | 0.875 % | 89.5 to 90.3 uA | 0.096 to 0.109 us |
| ff | 0.329 % | 117.0 to 117.4 uA | 0.063 to 0.099 us |

Its noise into the core's diode at 27 C fell from 243, 100 and 54 pA/rtHz
at 10 k, 100 k and 1 MHz to 16.8, 7.9 and 5.6 pA/rtHz at tt (scratch .noise
decks). On the landed core the model bench at tt then read jitter 0.63 ps
(1.64 ps before), osc_drift 1.28 % (2.81 %), preset_error 1.27 % (2.8 %) and
hold_ramp -400 mV (-1078 mV) (model bench at tt, commit cf3ab2e, against the rows' first runs on 5798dee's core). The
x44 mirror at l = 0.5 still spreads 27 to 31 % fed by an ideal flat 100 uA
(diagnostic decks on the core of 5798dee), because the tail device keeps
only 0.16 to 0.25 V and runs in triode.

## 3. Attempt 2: drain-matched mirror, slow filter and bypass (not landed)

The mirror moved to l = 1 at ratio 34, with its diode held at the tail's
drain voltage by a replica of a pair device (xmpc) whose gate sits on the
tank common mode, the pair bodies on the tail, a 2.1 M filter with about
14 pF of tail gate (near 5 kHz), and a PMOS bypass released by an RC timer
from en. The wake bench (tail_wake, osc_startup and tail_flat) read the
figures below on the drawn core of branch tail (netlist 7c77463).

| Corner, temperature | tail_wake | tail_flat |
|---|---|---|
| ss, 105 C | 0.268 us | 3.33 % |
| ss, -40 C | no figure, the tail gate ended 55 mV off its diode at the release | 3.33 % |
| tt, -40 C | 0.213 us | 9.58 % |
| ff, -40 C | 0.126 us | 19.8 % |
| ff, 105 C | 0.280 us | 19.8 % |

With the reference at 88 uA at ss and 119 to 122 uA at ff, ratio 34 (the
least that kept core_swing near 0.95 V at ss, 105 C) leaves the tank
voltage-limited at -40 C and 1.71 V at tt and ff. The tail then keeps under
0.1 V, and the replica's error of a few mV moves the current by several %.
The vco bench read osc_device_voltage met at every end (1.943 V at ff and
105 C) and push_ratio 0.24 to 0.30 when hot, but 2.125 at ss and 1.05 at ff
when cold.

## 4. Attempt 3: twice the reference and a transmission-gate bypass (not landed)

Two copies of the flat cell (200 uA) at ratio 17 doubled the mirror diode's
gm, an NMOS from an inverted ready joined the PMOS bypass, and the gate
reference was held at ground in standby. The wake bench read 0.193 us at tt
and -40 C, 0.192 us at tt and 105 C, 0.150 us at ff and 105 C and 0.258 us
at ss and 105 C (branch wk at 224607d and its successors). At ss and -40 C
the diode's gate still moved 2.4 mV after the release at 0.54 us.

The bias bench then failed at ss on the redesigned core, with the reference
at 100 uA as well as at 200 uA: its ib_vco fell from 174 to 159 uA after
start-up (from 88 to 73 uA at 100 uA). With the tank nodes tied and no
oscillation the tail keeps 0.03 V, the replica holds the diode there, and
the diode's gate, which is ib_vco, falls to 0.50 V, below the compliance of
the reference's output device (its source sits at 0.50 to 0.58 V). In the
oscillating core at ss and -40 C the same node sat at 0.58 V. A drain-matched
mirror therefore needs a floor on its diode's gate, or a tail that is not
voltage-limited when cold.

## 5. Outcome

The flat reference has landed. tail_flat and tail_wake are not built in the
landed core and stand in signoff/pending. The remaining levers are a core
supply regulator (so the tank is not voltage-limited when cold and pushing
falls), a floor on the mirror diode's gate, and a reference whose level
holds across process corners so that one ratio suits ss and ff.
