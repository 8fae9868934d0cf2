// =============================================================================
// fb_step.va  Step bound at the behavioural feedback edge
// =============================================================================
`include "disciplines.vams"

// ngspice's truncation check does not see the behavioural feedback edge, so
// the settling run's largest step alone would place it, to within several ps
// at 50 ps. Near each rising edge the step is held to resolution, and between
// edges it ends where the window opens. The resolution is kept for hold after
// each edge, over the PFD reset pulse and the pump's switching, because steps
// chosen there by the truncation check change whenever the edge moves a little
// and move the pump's charge by a fraction of a fC, which the loop integrates
// as a drift of vctrl. The resolution also holds while rst is high, so that
// the retiming flops release the loop as they do at the transistor run's fine
// steps. While rst falls the step is held to release_resolution, because the
// phase starts to run on that edge and a coarse step moves every later edge.
// The module draws no current.
module fb_step(phase, freq, rst, vdd);
    inout phase, freq, rst, vdd;
    electrical phase, freq, rst, vdd;

    parameter real ratio              = 32;
    parameter real window             = 75e-12 from (0:inf);
    parameter real resolution         = 25e-12 from (0:inf);
    parameter real release_resolution = 5e-12 from (0:inf);
    parameter real hold               = 0 from [0:inf);

    real rate, fraction, ahead, behind;

    analog begin
        rate     = max(V(freq), 1e-6) * 1e9 / ratio;
        fraction = V(phase) - floor(V(phase));
        ahead    = (1 - fraction) / rate;
        behind   = fraction / rate;

        if (V(rst) > 0.02 * V(vdd) && V(rst) < 0.98 * V(vdd))
            $bound_step(release_resolution);
        else if (V(rst) >= 0.98 * V(vdd) || ahead < window || behind < max(window, hold))
            $bound_step(resolution);
        else
            $bound_step(max(ahead - window, resolution));

        I(phase, freq) <+ 0;
        I(rst, vdd) <+ 0;
    end
endmodule
