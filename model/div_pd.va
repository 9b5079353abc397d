// div_pd: BEGLO phase-domain divider
`include "constants.vams"
`include "disciplines.vams"

module div_phase(vdd, vss, clk, en, n4, n3, n2, n1, n0, fb);
inout vdd, vss, clk, en, n4, n3, n2, n1, n0, fb;
electrical vdd, vss, clk, en, n4, n3, n2, n1, n0, fb;
// DCO cycles since en rose, saturating above N; clk through a low-pass (1 V a cycle)
electrical p, y;

parameter real f0 = 5e9 from (0:inf);            // N x 250 MHz, as the DCO's
parameter real latency = 21.5e-12 from [0:inf);  // DCO edge to fb rise
parameter real rise = 3.5e-12 from (0:inf);      // fb's 20-80 % rise
parameter real gate = 0.75 from (0:1);           // fb opens at this fraction of N after a restart
parameter real vsmooth = 0.01 from (0:inf);      // n bits and en: tanh steps of this width, V
parameter real gpull = 1e12 from (0:inf);        // p's reset while en is low, 1/s
parameter real gleak = 1 from [0:inf);           // the tiny DC path of p, 1/s
parameter real cp = 1e-12 from (0:inf);          // the states' scale, F
parameter real tau = 20e-12 from (0:inf);        // the low-pass of clk, for the DCO's rate
parameter real tfine = 0.5e-12 from (0:inf);     // largest step across an fb edge
parameter real window = 6e-12 from (0:inf);      // fb edge's half width for tfine (1..99 % at 3.5 ps)

real vh, run, ratio, rate, theta, steep, sat, open, half, ahead, since;

analog function real bit;
    input v, vh, w;
    real v, vh, w;
    bit = 0.5*(1 + tanh((v - vh)/w));
endfunction

analog begin
    // read en and N at vdd/2
    vh = 0.5*V(vdd, vss);
    run = bit(V(en, vss), vh, vsmooth);
    ratio = 16*bit(V(n4, vss), vh, vsmooth) + 8*bit(V(n3, vss), vh, vsmooth) + 4*bit(V(n2, vss), vh, vsmooth)
        + 2*bit(V(n1, vss), vh, vsmooth) + bit(V(n0, vss), vh, vsmooth);
    ratio = max(ratio, 1);

    // smooth the DCO's rate from clk through a low-pass: trap's derivative of clk itself rings
    // without end after a kink (a restart), and the step control then shrinks the step to
    // a fraction of a ps
    I(y, vss) <+ cp*(ddt(V(y, vss)) - (V(clk, vss) - V(y, vss))/tau);
    rate = f0 + (V(clk, vss) - V(y, vss))/tau;

    // count the phase since en rose, saturating a cycle above N
    sat = 0.5*(1 - tanh((V(p, vss) - ratio - 1)/0.25));
    I(p, vss) <+ cp*(ddt(V(p, vss)) - run*sat*rate + (1 - run)*gpull*V(p, vss) + gleak*V(p, vss));

    // the DCO's whole phase, less the latency at its own rate
    theta = V(clk, vss) + f0*$abstime - latency*rate;

    // fb rises where theta passes a multiple of N; steep sets the 20-80 % time
    steep = ln(4)*ratio/(`M_TWO_PI*f0*rise);
    open = 0.5*(1 + tanh((V(p, vss) - gate*ratio)/0.25));
    V(fb, vss) <+ vh*open*(1 + tanh(steep*sin(`M_TWO_PI*theta/ratio)));

    // bound the step across each fb edge
    half = 0.5*ratio;
    since = (theta - half*floor(theta/half))/f0;
    ahead = half/f0 - since;
    if (ahead < window || since < window)
        $bound_step(tfine);
    else
        $bound_step(max(ahead - window, tfine));
end
endmodule
