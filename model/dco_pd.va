// dco_pd: BEGLO phase-domain DCO
`include "constants.vams"
`include "disciplines.vams"

module dco_phase(vdd, vss, enr, c5, c4, c3, c2, c1, c0, fine7, fine6, fine5, fine4, fine3, fine2, fine1, fine0, kick, out);
inout vdd, vss, enr, c5, c4, c3, c2, c1, c0, fine7, fine6, fine5, fine4, fine3, fine2, fine1, fine0, kick, out;
electrical vdd, vss, enr, c5, c4, c3, c2, c1, c0, fine7, fine6, fine5, fine4, fine3, fine2, fine1, fine0, kick, out;
// the phase state x: the DCO's phase less f0 t, in cycles (1 V a cycle)
electrical x;

// reference and restart
parameter real f0 = 5e9 from (0:inf);            // N x 250 MHz: the reference's phase rate in DCO cycles
parameter real tref = 4e-9 from (0:inf);
parameter real tref_offset = 0;                  // the reference rises at (k + 0.5) tref + tref_offset
parameter real tq = 15e-12 from [0:inf);         // ref rise to enr rise
parameter real tstart = 28e-12 from [0:inf);     // ref rise to the first DCO edge after a restart
parameter real tkick = 0.027e-12 from [0:inf);   // kick = 1 shortens the period by this

// band table: period at f = 0 and fine step of every band
parameter real tband0 = 5.8802e-10 from (0:inf);
parameter real tband1 = 5.8098e-10 from (0:inf);
parameter real tband2 = 5.7394e-10 from (0:inf);
parameter real tband3 = 5.6690e-10 from (0:inf);
parameter real tband4 = 5.5986e-10 from (0:inf);
parameter real tband5 = 5.5282e-10 from (0:inf);
parameter real tband6 = 5.4578e-10 from (0:inf);
parameter real tband7 = 5.3874e-10 from (0:inf);
parameter real tband8 = 5.3170e-10 from (0:inf);
parameter real tband9 = 5.2466e-10 from (0:inf);
parameter real tband10 = 5.1762e-10 from (0:inf);
parameter real tband11 = 5.1058e-10 from (0:inf);
parameter real tband12 = 5.0354e-10 from (0:inf);
parameter real tband13 = 4.9650e-10 from (0:inf);
parameter real tband14 = 4.8946e-10 from (0:inf);
parameter real tband15 = 4.8242e-10 from (0:inf);
parameter real tband16 = 4.7538e-10 from (0:inf);
parameter real tband17 = 4.6834e-10 from (0:inf);
parameter real tband18 = 4.6130e-10 from (0:inf);
parameter real tband19 = 4.5426e-10 from (0:inf);
parameter real tband20 = 4.4722e-10 from (0:inf);
parameter real tband21 = 4.4018e-10 from (0:inf);
parameter real tband22 = 4.3314e-10 from (0:inf);
parameter real tband23 = 4.2610e-10 from (0:inf);
parameter real tband24 = 4.1906e-10 from (0:inf);
parameter real tband25 = 4.1202e-10 from (0:inf);
parameter real tband26 = 4.0498e-10 from (0:inf);
parameter real tband27 = 3.9794e-10 from (0:inf);
parameter real tband28 = 3.9090e-10 from (0:inf);
parameter real tband29 = 3.8386e-10 from (0:inf);
parameter real tband30 = 3.7682e-10 from (0:inf);
parameter real tband31 = 3.6978e-10 from (0:inf);
parameter real tband32 = 3.6274e-10 from (0:inf);
parameter real tband33 = 3.5570e-10 from (0:inf);
parameter real tband34 = 3.4866e-10 from (0:inf);
parameter real tband35 = 3.4162e-10 from (0:inf);
parameter real tband36 = 3.3458e-10 from (0:inf);
parameter real tband37 = 3.2754e-10 from (0:inf);
parameter real tband38 = 3.2050e-10 from (0:inf);
parameter real tband39 = 3.1346e-10 from (0:inf);
parameter real tband40 = 3.0642e-10 from (0:inf);
parameter real tband41 = 2.9938e-10 from (0:inf);
parameter real tband42 = 2.9234e-10 from (0:inf);
parameter real tband43 = 2.8530e-10 from (0:inf);
parameter real tband44 = 2.7826e-10 from (0:inf);
parameter real tband45 = 2.7122e-10 from (0:inf);
parameter real tband46 = 2.6418e-10 from (0:inf);
parameter real tband47 = 2.5714e-10 from (0:inf);
parameter real tband48 = 2.5010e-10 from (0:inf);
parameter real tband49 = 2.4306e-10 from (0:inf);
parameter real tband50 = 2.3602e-10 from (0:inf);
parameter real tband51 = 2.2898e-10 from (0:inf);
parameter real tband52 = 2.2194e-10 from (0:inf);
parameter real tband53 = 2.1490e-10 from (0:inf);
parameter real tband54 = 2.0786e-10 from (0:inf);
parameter real tband55 = 2.0082e-10 from (0:inf);
parameter real tband56 = 1.9378e-10 from (0:inf);
parameter real tband57 = 1.8674e-10 from (0:inf);
parameter real tband58 = 1.7970e-10 from (0:inf);
parameter real tband59 = 1.7266e-10 from (0:inf);
parameter real tband60 = 1.6562e-10 from (0:inf);
parameter real tband61 = 1.5858e-10 from (0:inf);
parameter real tband62 = 1.5154e-10 from (0:inf);
parameter real tband63 = 1.4450e-10 from (0:inf);
parameter real lsb0 = 0.0514e-12 from [0:inf);
parameter real lsb1 = 0.0514e-12 from [0:inf);
parameter real lsb2 = 0.0514e-12 from [0:inf);
parameter real lsb3 = 0.0514e-12 from [0:inf);
parameter real lsb4 = 0.0514e-12 from [0:inf);
parameter real lsb5 = 0.0514e-12 from [0:inf);
parameter real lsb6 = 0.0514e-12 from [0:inf);
parameter real lsb7 = 0.0514e-12 from [0:inf);
parameter real lsb8 = 0.0514e-12 from [0:inf);
parameter real lsb9 = 0.0514e-12 from [0:inf);
parameter real lsb10 = 0.0514e-12 from [0:inf);
parameter real lsb11 = 0.0514e-12 from [0:inf);
parameter real lsb12 = 0.0514e-12 from [0:inf);
parameter real lsb13 = 0.0514e-12 from [0:inf);
parameter real lsb14 = 0.0514e-12 from [0:inf);
parameter real lsb15 = 0.0514e-12 from [0:inf);
parameter real lsb16 = 0.0514e-12 from [0:inf);
parameter real lsb17 = 0.0514e-12 from [0:inf);
parameter real lsb18 = 0.0514e-12 from [0:inf);
parameter real lsb19 = 0.0514e-12 from [0:inf);
parameter real lsb20 = 0.0514e-12 from [0:inf);
parameter real lsb21 = 0.0514e-12 from [0:inf);
parameter real lsb22 = 0.0514e-12 from [0:inf);
parameter real lsb23 = 0.0514e-12 from [0:inf);
parameter real lsb24 = 0.0514e-12 from [0:inf);
parameter real lsb25 = 0.0514e-12 from [0:inf);
parameter real lsb26 = 0.0514e-12 from [0:inf);
parameter real lsb27 = 0.0514e-12 from [0:inf);
parameter real lsb28 = 0.0514e-12 from [0:inf);
parameter real lsb29 = 0.0514e-12 from [0:inf);
parameter real lsb30 = 0.0514e-12 from [0:inf);
parameter real lsb31 = 0.0514e-12 from [0:inf);
parameter real lsb32 = 0.0514e-12 from [0:inf);
parameter real lsb33 = 0.0514e-12 from [0:inf);
parameter real lsb34 = 0.0514e-12 from [0:inf);
parameter real lsb35 = 0.0514e-12 from [0:inf);
parameter real lsb36 = 0.0514e-12 from [0:inf);
parameter real lsb37 = 0.0514e-12 from [0:inf);
parameter real lsb38 = 0.0514e-12 from [0:inf);
parameter real lsb39 = 0.0514e-12 from [0:inf);
parameter real lsb40 = 0.0514e-12 from [0:inf);
parameter real lsb41 = 0.0514e-12 from [0:inf);
parameter real lsb42 = 0.0514e-12 from [0:inf);
parameter real lsb43 = 0.0514e-12 from [0:inf);
parameter real lsb44 = 0.0514e-12 from [0:inf);
parameter real lsb45 = 0.0514e-12 from [0:inf);
parameter real lsb46 = 0.0514e-12 from [0:inf);
parameter real lsb47 = 0.0514e-12 from [0:inf);
parameter real lsb48 = 0.0514e-12 from [0:inf);
parameter real lsb49 = 0.0514e-12 from [0:inf);
parameter real lsb50 = 0.0514e-12 from [0:inf);
parameter real lsb51 = 0.0514e-12 from [0:inf);
parameter real lsb52 = 0.0514e-12 from [0:inf);
parameter real lsb53 = 0.0514e-12 from [0:inf);
parameter real lsb54 = 0.0514e-12 from [0:inf);
parameter real lsb55 = 0.0514e-12 from [0:inf);
parameter real lsb56 = 0.0514e-12 from [0:inf);
parameter real lsb57 = 0.0514e-12 from [0:inf);
parameter real lsb58 = 0.0514e-12 from [0:inf);
parameter real lsb59 = 0.0514e-12 from [0:inf);
parameter real lsb60 = 0.0514e-12 from [0:inf);
parameter real lsb61 = 0.0514e-12 from [0:inf);
parameter real lsb62 = 0.0514e-12 from [0:inf);
parameter real lsb63 = 0.0514e-12 from [0:inf);

// the fine run's band: its own line over fine_lo..fine_hi, straight on to the band's ends outside
parameter integer fine_band = -1 from [-1:63];
parameter real fine_lo = 0 from [0:255];
parameter real fine_hi = 255 from [0:255];
parameter real fine_dlo = 0;                     // line minus the ends' line at fine_lo, s
parameter real fine_dhi = 0;                     // the same at fine_hi

// numerics
parameter real vsmooth = 0.01 from (0:inf);      // code bits and enr: tanh steps of this width, V
parameter real gpull = 1e12 from (0:inf);        // the hold's pull while enr is low, 1/s
parameter real gleak = 1 from [0:inf);           // the tiny DC path of x, 1/s
parameter real cx = 1e-12 from (0:inf);          // the state's scale, F (its currents near 1 mA)

real xref, vh, run, code_c, code_f, kicked, tband, lsb, corr, period, xhold;

analog function real bit;
    input v, vh, w;
    real v, vh, w;
    bit = 0.5*(1 + tanh((v - vh)/w));
endfunction

analog function real hat;
    input u;
    real u;
    hat = max(0, 1 - abs(u));
endfunction

analog begin
    // the reference's phase at enr's rise in DCO cycles, less whole ratios (N = f0 tref)
    xref = -f0*(0.5*tref + tref_offset + tq);
    xref = xref - f0*tref*floor(xref/(f0*tref) + 0.5);

    // read the codes at vdd/2
    vh = 0.5*V(vdd, vss);
    run = bit(V(enr, vss), vh, vsmooth);
    kicked = bit(V(kick, vss), vh, vsmooth);
    code_c = 32*bit(V(c5, vss), vh, vsmooth) + 16*bit(V(c4, vss), vh, vsmooth) + 8*bit(V(c3, vss), vh, vsmooth)
        + 4*bit(V(c2, vss), vh, vsmooth) + 2*bit(V(c1, vss), vh, vsmooth) + bit(V(c0, vss), vh, vsmooth);
    code_f = 128*bit(V(fine7, vss), vh, vsmooth) + 64*bit(V(fine6, vss), vh, vsmooth) + 32*bit(V(fine5, vss), vh, vsmooth)
        + 16*bit(V(fine4, vss), vh, vsmooth) + 8*bit(V(fine3, vss), vh, vsmooth) + 4*bit(V(fine2, vss), vh, vsmooth)
        + 2*bit(V(fine1, vss), vh, vsmooth) + bit(V(fine0, vss), vh, vsmooth);

    // interpolate the band table
    tband = tband0*hat(code_c - 0) + tband1*hat(code_c - 1) + tband2*hat(code_c - 2) + tband3*hat(code_c - 3)
        + tband4*hat(code_c - 4) + tband5*hat(code_c - 5) + tband6*hat(code_c - 6) + tband7*hat(code_c - 7)
        + tband8*hat(code_c - 8) + tband9*hat(code_c - 9) + tband10*hat(code_c - 10) + tband11*hat(code_c - 11)
        + tband12*hat(code_c - 12) + tband13*hat(code_c - 13) + tband14*hat(code_c - 14) + tband15*hat(code_c - 15)
        + tband16*hat(code_c - 16) + tband17*hat(code_c - 17) + tband18*hat(code_c - 18) + tband19*hat(code_c - 19)
        + tband20*hat(code_c - 20) + tband21*hat(code_c - 21) + tband22*hat(code_c - 22) + tband23*hat(code_c - 23)
        + tband24*hat(code_c - 24) + tband25*hat(code_c - 25) + tband26*hat(code_c - 26) + tband27*hat(code_c - 27)
        + tband28*hat(code_c - 28) + tband29*hat(code_c - 29) + tband30*hat(code_c - 30) + tband31*hat(code_c - 31)
        + tband32*hat(code_c - 32) + tband33*hat(code_c - 33) + tband34*hat(code_c - 34) + tband35*hat(code_c - 35)
        + tband36*hat(code_c - 36) + tband37*hat(code_c - 37) + tband38*hat(code_c - 38) + tband39*hat(code_c - 39)
        + tband40*hat(code_c - 40) + tband41*hat(code_c - 41) + tband42*hat(code_c - 42) + tband43*hat(code_c - 43)
        + tband44*hat(code_c - 44) + tband45*hat(code_c - 45) + tband46*hat(code_c - 46) + tband47*hat(code_c - 47)
        + tband48*hat(code_c - 48) + tband49*hat(code_c - 49) + tband50*hat(code_c - 50) + tband51*hat(code_c - 51)
        + tband52*hat(code_c - 52) + tband53*hat(code_c - 53) + tband54*hat(code_c - 54) + tband55*hat(code_c - 55)
        + tband56*hat(code_c - 56) + tband57*hat(code_c - 57) + tband58*hat(code_c - 58) + tband59*hat(code_c - 59)
        + tband60*hat(code_c - 60) + tband61*hat(code_c - 61) + tband62*hat(code_c - 62) + tband63*hat(code_c - 63);
    lsb = lsb0*hat(code_c - 0) + lsb1*hat(code_c - 1) + lsb2*hat(code_c - 2) + lsb3*hat(code_c - 3)
        + lsb4*hat(code_c - 4) + lsb5*hat(code_c - 5) + lsb6*hat(code_c - 6) + lsb7*hat(code_c - 7)
        + lsb8*hat(code_c - 8) + lsb9*hat(code_c - 9) + lsb10*hat(code_c - 10) + lsb11*hat(code_c - 11)
        + lsb12*hat(code_c - 12) + lsb13*hat(code_c - 13) + lsb14*hat(code_c - 14) + lsb15*hat(code_c - 15)
        + lsb16*hat(code_c - 16) + lsb17*hat(code_c - 17) + lsb18*hat(code_c - 18) + lsb19*hat(code_c - 19)
        + lsb20*hat(code_c - 20) + lsb21*hat(code_c - 21) + lsb22*hat(code_c - 22) + lsb23*hat(code_c - 23)
        + lsb24*hat(code_c - 24) + lsb25*hat(code_c - 25) + lsb26*hat(code_c - 26) + lsb27*hat(code_c - 27)
        + lsb28*hat(code_c - 28) + lsb29*hat(code_c - 29) + lsb30*hat(code_c - 30) + lsb31*hat(code_c - 31)
        + lsb32*hat(code_c - 32) + lsb33*hat(code_c - 33) + lsb34*hat(code_c - 34) + lsb35*hat(code_c - 35)
        + lsb36*hat(code_c - 36) + lsb37*hat(code_c - 37) + lsb38*hat(code_c - 38) + lsb39*hat(code_c - 39)
        + lsb40*hat(code_c - 40) + lsb41*hat(code_c - 41) + lsb42*hat(code_c - 42) + lsb43*hat(code_c - 43)
        + lsb44*hat(code_c - 44) + lsb45*hat(code_c - 45) + lsb46*hat(code_c - 46) + lsb47*hat(code_c - 47)
        + lsb48*hat(code_c - 48) + lsb49*hat(code_c - 49) + lsb50*hat(code_c - 50) + lsb51*hat(code_c - 51)
        + lsb52*hat(code_c - 52) + lsb53*hat(code_c - 53) + lsb54*hat(code_c - 54) + lsb55*hat(code_c - 55)
        + lsb56*hat(code_c - 56) + lsb57*hat(code_c - 57) + lsb58*hat(code_c - 58) + lsb59*hat(code_c - 59)
        + lsb60*hat(code_c - 60) + lsb61*hat(code_c - 61) + lsb62*hat(code_c - 62) + lsb63*hat(code_c - 63);

    // correct the fine run's band to its own line
    corr = 0;
    if (fine_band >= 0) begin
        if (code_f < fine_lo)
            corr = fine_dlo*code_f/max(fine_lo, 1);
        else if (code_f <= fine_hi)
            corr = fine_dlo + (fine_dhi - fine_dlo)*(code_f - fine_lo)/max(fine_hi - fine_lo, 1);
        else
            corr = fine_dhi*(255 - code_f)/max(255 - fine_hi, 1);
        corr = corr*hat(code_c - fine_band);
    end

    // the period
    period = max(tband - lsb*code_f + corr - tkick*kicked, 1e-12);

    // hold x where the first edge comes tstart after the restarting ref rise
    xhold = xref - (tstart - tq)/period;

    // integrate the phase against the reference's while enr is high
    I(x, vss) <+ cx*(ddt(V(x, vss)) - run*(1/period - f0) + (1 - run)*gpull*(V(x, vss) - xhold) + gleak*V(x, vss));

    // out carries x
    V(out, vss) <+ V(x, vss);
end
endmodule
