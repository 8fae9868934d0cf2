# Integrated jitter at the slow corner

The specification's jitter row allows 1.5 ps rms from 10 kHz to 20 MHz at ss
(stretch 1.1 ps), estimated from device noise by the model bench. Every figure
below comes from `signoff sim signoff/koupresetpll.toml model --corner ss
--out build/noise/<run>` on the schematic, with the run folder named in the
text.

## Starting point

The first estimate took the slow noise of the tail current through the ISF
alone and gave 0.783 ps (run model_ss). A pushing run then showed that the
tail current moves the frequency by -136 MHz/mA through the tank amplitude
and the MOS varactors, a path that a differential kick does not reach. With
that path the same design gives 1.970 ps (run model_ss_push).

| Source | model_ss_push (ps) |
|---|---|
| Bias references, through the oscillator tail | 1.806 |
| Pump | 0.611 |
| Oscillator (pairs, tail, tank) | 0.485 |
| Filter resistors | 0.094 |
| PFD and dividers | 0.021 |
| Total | 1.970 |

At 1 MHz, 69 % of the slow noise of the oscillator's supply current comes
from the beta multiplier's diode xmn1 (4/1) in the bias block, and most of
the rest from the other devices of the beta multiplier. It reaches the tail
through the 100 uA reference and the tail mirror.

The pump noise was first scaled by the on-time duty as a whole. Its flicker
is slow against the reference period, so gating scales its amplitude by the
duty and its density by the duty squared, while white noise keeps the duty
once. This corrects the estimate, not the design. Recomputed from the decks
of model_ss_push with it, the starting design gives 1.891 ps, the pump share
falling from 0.611 to 0.258 ps. Both attempts below include it from run
model_ss_a1m on.

## Attempt 1: tail mirror ratio 45

A higher mirror ratio asks for more current than the tail's headroom passes
at ss, so the tank moves toward voltage limiting, where a change of tail
current moves the amplitude and the frequency less. The mirror diode xmpd of
vco_core went from 48/0.5 (8 fingers) to 36/0.5 (6 fingers), a ratio of 45
instead of 33.75.

Run model_ss_a1 gave 1.528 ps, and 1.421 ps with the pump correction (run
model_ss_a1m). Pushing fell from -136 to -122 MHz/mA and the swing rose from
1.24 to 1.33 V. The attempt was dropped, because at ff and -40 C the larger
tail current breaks the oscillator bench: band 0 aborts its transient with
"out of range for cosh" in the varactor model (run vco_a1_ff), while the same
deck with the old diode runs. At ff the model gave 5.19 ps (run
model_ff_a1).

## Attempt 2: ratio 38.6 and a slower tail gate filter

The mirror diode went to 42/0.5 (7 fingers), a ratio of 38.6, and the tail
gate filter resistor xrf from 20 k to 50 k, which moves the filter's corner
from 10 MHz to 4 MHz. The tail gate then settles from standby with a 40 ns
time constant, within 5 % in 120 ns, inside the 0.2 us allowed for the bias
start.

Run model_ss_a2 gave 1.133 ps, with the bias references at 1.036 ps, the
oscillator at 0.366 ps and the pump at 0.258 ps. The oscillator bench passes
at ff and -40 C (run vco_a2_ff, fmin 4.379 GHz, fmax 5.430 GHz, overlap
105.7 %, smallest swing 1.644 V).

## Attempt 3: attempt 2 in the closed loop

With attempt 2 merged, the loop bench's transistor run lost lock. The whole
deck then ran 2116 ppm above the oscillator bench at tt at the release,
against 1083 ppm with the former tail, because the larger swing pumps more
start-up charge through the varactor wells. The phase error grew from -224 to
-229 ps over ten cycles at tt and locked fell to 0 at ff (bench loop, runs
chk_loop and a clean-clone CI run stopped at the loop bench). Holding the
request back to 40 ns after start-up did not help, because the varactor gate
bias keeps drifting for hundreds of ns. The tail mirror and its gate filter
went back to ratio 33.75 and 20 k, so the jitter row is missed again.

## Result

The best figure was 1.133 ps (run model_ss_a2), with a core that the closed
loop could not hold. With the core as it stands the row is missed, at the
figure given on signoff/pending. The bias references carry most of it
through the tail. A
quieter beta multiplier in the bias block, which lies outside the oscillator
core, would remove most of it.

## Met with the drawn core

The row was met once the core was drawn and re-centred on its extracted
netlist: 1.032 ps at ss (model bench, build/m4ss), with 1.647 ps at tt and
2.693 ps at ff. The beta multiplier of the bias block was drawn at twice its
width and length, the re-centred core's pushing by the tail current fell to
-88 MHz/mA at ss, and the varactor gates moved to a two-diode reference that
the reference current's flicker hardly reaches. doc/jitter.rst gives the
figures by source.

The bias references still carry 88 % of the jitter power at tt, 82 % at ss
and 89 % at ff, through the pushing of the tail current. Of that power 40 %
is flicker and 60 % white at tt, 36 % and 64 % at ss, and 47 % and 53 % at ff
(jitter_osc_bias_flicker_ps against jitter_osc_bias_ps, 0.979 of 1.542 ps,
0.559 of 0.936 ps and 1.746 of 2.535 ps, model bench at 42a02dc for tt,
053ceb1 for ss and ee0c898 for ff). A filter on the tail gate must therefore
take out the white part inside the loop band as well as the flicker.

## Flat tail reference

The flat reference of doc/attempts/tail_flat.md carries about a fourteenth of
the old reference's noise current into the core's mirror (16.8 against 243
pA/rtHz at 10 kHz at tt, scratch .noise decks). The clean-clone CI run of
4bd785c read the jitter estimate at 0.63 ps at tt and 0.49 ps at ss, against
1.64 and 1.03 ps before.
