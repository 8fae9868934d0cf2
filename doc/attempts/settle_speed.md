# Speed of the settling run

The settling run of the loop bench was to become at least five times faster
than the run of commit 10ad9f5, which modelled the oscillator at the tank's
frequency with 50 ps steps over 2 us. Every time below is the CPU time of
the tt settling deck that `signoff sim signoff/koupresetpll.toml loop
--corner tt` wrote, run again outside the bench with ngspice's `rusage
everything` on the 8-core AMD EPYC machine of 2026-12-21, two decks at a time
on two cores.

## Starting point

The deck of 10ad9f5 took 574.5 s (169764 Newton iterations, 45831 accepted
time points).

## Attempts

The table below gives each attempt against that deck.

| Attempt | CPU time at tt | Faster by | Kept |
|---|---|---|---|
| Oscillator at the feedback rate with a step bound at its edge, 1 ns largest step, ends once quiet (commit f32afa0) | 193.6 s, 57774 iterations, 12855 points | 3.0 | yes |
| KLU in place of the sparse solver | 159.8 s against 187.8 s for the deck above in the same pairing, with the same iterations and points | 3.5 | yes |
| Step bound held for 0.5, 0.4 or 0.3 ns after each fb edge in place of 0.8 ns (250 ns copies) | not timed alone, accepted points 10 % fewer | about 3.9 if time follows the points | no |

The shorter holds moved vctrl by up to 3.1 mV during the first 250 ns and
by 0.2 to 0.6 mV at its end, which is the step-pattern drift that the hold
was set to remove (design failures, section 6, Bench run time). ngspice's
bypass moved vctrl by 0.74 mV in the same copy and was not tried further. KLU moved no fb
edge by more than 1e-6 ps and vctrl by less than 1 nV.

## Where the time goes

Device evaluation takes three quarters of the time (145 of 193.6 s for the
deck of e109fba, whose settling run is that of f32afa0), and each accepted time point takes about 4.5 Newton
iterations. The deck holds 577 transistors, of which 269 do not switch after
the release (the control ties and buffers, the bias block, the DAC and the
feedback divider that loads rst_fb_r). A reference cycle takes about 74 time
points: 36 at the 25 ps steps held around the fb edge and over the PFD reset
pulse, about 16 at the reference's falling edge, where the PFD and the
retiming flops switch, and the rest in the pump's recovery. Five times would
need a lighter load on rst_fb_r than the whole feedback divider, or fewer
held steps without the drift, and neither has been shown to leave the
settling figures as they are.
