// dco_model.h: the logic bench's behavioural DCO and phase detector.
//
// DCO period, in ps:  T(c, f, kick) = off + t0[c] - lsb[c] * (f + kick_lsb * kick), kick the
//   fraction (0..1) of the reference cycle the kick is on;
//   t0[c], lsb[c]  band c's period at f = 0 and its fine LSB, each band a straight line through the
//           model bench's tt measurement at f = 0 and 255 (tb/bands_tt.h, generated with the
//           logic's start bands and default band step by rtl/start_band.py from the same table);
//   off     a shift of every band, which places a case's target where the case wants it.
// Detector, per reference cycle (ref rise k to k + 1), as doc/conventions.md states it:
//   phase e = t(fb rise) - t(ref rise); it grows by N * (T - Tref / N) a cycle (+ ring noise of
//   sigma ps rms a cycle, gaussian); after a restart it starts from d0 (the restart latency), so
//   after k comparisons it is d0 + k * N * (T - Tref / N); dec = (e > 0), captured at ref fall,
//   held a period;
//   kick = captured dec AND kick_en, two-sided, for the whole period after the capture (ref fall
//   k + 0.5 to fall k + 1.5): the kick capacitor's full swing is kick_lsb fine LSB of period
//   (KICK_LSB = 0.46 unless a case sets it), so a whole period of kick moves the phase by
//   -N * kick_lsb * lsb against no kick. kick_en moves on a ref rise, so both halves of cycle k see the kick_en after rise k:
//   the first half (rise k to fall k + 0.5) kicks on the capture of fall k - 0.5, the second half
//   (fall k + 0.5 to rise k + 1) on the capture of fall k + 0.5; each half moves the phase by
//   -0.5 * N * kick_lsb * lsb.
#pragma once
#include <cmath>
#include <cstdint>

#include "bands_tt.h"

struct Rng {  // xorshift64*, fixed seeds
    uint64_t s;
    explicit Rng(uint64_t seed) : s(seed ? seed : 0x9E3779B97F4A7C15ull) {}
    uint64_t next() {
        s ^= s >> 12; s ^= s << 25; s ^= s >> 27;
        return s * 0x2545F4914F6CDD1Dull;
    }
    double uniform() { return (next() >> 11) * (1.0 / 9007199254740992.0); }  // [0, 1)
    double gauss() {                                                            // Box-Muller
        double u1 = uniform(), u2 = uniform();
        if (u1 < 1e-300) u1 = 1e-300;
        return std::sqrt(-2.0 * std::log(u1)) * std::cos(6.283185307179586 * u2);
    }
};

struct DcoModel {
    static constexpr double T_REF = 4000.0;    // ps, 250 MHz
    static constexpr double KICK_LSB = 0.46;     // the kick's full swing, fine LSB of period
    double kick_lsb = KICK_LSB;
    double t0[64];
    double lsb[64];
    double off = 0.0;

    DcoModel() {
        for (int c = 0; c < 64; ++c) {
            t0[c] = bands_tt::T0_PS[c];
            lsb[c] = bands_tt::LSB_PS[c];
        }
    }
    // kick: the fraction of the period the kick is on (0..1)
    double period(int c, int f, double kick) const {
        return off + t0[c] - lsb[c] * (f + kick_lsb * kick);
    }
    // the fine code (real) of band c whose period is the target; outside 0..255 if c misses it
    double code_for(int c, int n) const { return (off + t0[c] - T_REF / n) / lsb[c]; }
    // shift every band so that band c at fine code fc has the target period
    void place(int c, double fc, int n) { off = T_REF / n - (t0[c] - lsb[c] * fc); }
};

// The detector and the DCO's restart, advanced one reference cycle at a time around the logic.
struct Loop {
    const DcoModel &dco;
    Rng rng;
    double d0;            // ps: phase after a restart (restart latency; the bench's bias)
    double sigma;         // ps rms of ring noise added to the phase each cycle
    bool enr = false;     // en retimed on the ref rise (dco_core's flop)
    double phase = 0.0;   // ps, e at the next ref rise
    bool dec_held = false;

    Loop(const DcoModel &d, uint64_t seed, double d0_ps, double sigma_ps)
        : dco(d), rng(seed), d0(d0_ps), sigma(sigma_ps) {}

    // At a ref rise: the DCO's flop takes en (the logic's output before this edge), the PFD
    // compares. Returns the comparison that the flop in uo_latch captures at the next fall.
    bool edge(bool en_logic) {
        bool was = enr;
        enr = en_logic;
        if (was && enr) return phase > 0.0;      // a comparison
        if (was && !enr) return rng.next() & 1;  // the PFD's reset races this edge: garbage
        return false;                            // parked, or the restart edge (not compared)
    }
    // The kick of the cycle after a ref rise, as a fraction of the cycle (0, 0.5 or 1): kick_en
    // is the logic's after that rise, held is the capture of the last fall (dec_held, the first
    // half), cmp the comparison of this rise, captured at the coming fall (the second half).
    static double kick_frac(bool kick_en, bool held, bool cmp) {
        return kick_en ? 0.5 * (int(held) + int(cmp)) : 0.0;
    }
    // The cycle after the ref rise, with the logic's codes after that edge and the kick fraction.
    void cycle(int n, int c, int f, double kick, bool restarted) {
        if (!enr) return;
        if (restarted) phase = d0;
        phase += n * (dco.period(c, f, kick) - DcoModel::T_REF / n) + sigma * rng.gauss();
    }
    // The same cycle on a period (ps, kick included) from another DCO: tb_ramp's measured table.
    void cycle_with(int n, double period, bool restarted) {
        if (!enr) return;
        if (restarted) phase = d0;
        phase += n * (period - DcoModel::T_REF / n) + sigma * rng.gauss();
    }
};
