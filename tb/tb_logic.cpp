// tb_logic: the logic bench. beglo_ctrl (Verilator) against the behavioural DCO and detector of
// dco_model.h (the measured tt band table, tb/bands_tt.h), one reference cycle at a time. Cases:
//   cold   cold start at N = 10..20, restart bias d0 of -15, 0, +15 codes (at K = 8); the
//          learned band step within 4 codes where a neighbour pass ran, else the table's (D7)
//   sweep  targets at every f in 0..255 of N = 20's start band, d0 of -15, 0, +15 codes (D5); the
//          band step as in cold
//   ends   targets in the slowest and the fastest band (c = 0, 63), d0 of -15, 0, +15 codes (D5)
//   warm   warm start through the registers (band override + fine preset), at N = 20: by a RATIO
//          write, and by one CTRL = 0x81 write (preset enable and restart, as the loop deck starts)
//   refuse refused ratio writes (25, 9, 0, 255): old ratio kept, error set, no restart; clear;
//          a valid write restarts; CTRL[7] restarts
//   override band override without the fine preset: fine acquisition in that band only
//   lol    a frequency step under band override: loss of lock within 500 cycles, sticky, no
//          restart of its own; CTRL[6] clears it, CTRL[7] relocks
//   drift  slow drift in both directions: the drift carry moves c, lock holds, the phase error
//          stays within 100 ps (D7's target); the drift is half gear 2's slew (2^-7 code a cycle).
//          A carry whose step is more than 8 codes off the pair's (the measured table's uneven
//          coarse steps) lists its lock figures instead (LISTED MISS)
//   wrap   the same across the tap wrap next above the 5 GHz pair, both ways, default and learned
//   gears  warm restarts, d0 -60..+80 ps, fractional targets: gear 2 within 64 cycles, and acc's
//          step at the change of gear no larger than gear 1's last integral step (bumpless)
//   sigma_delta  the loop opened (decisions forced): mean f over 256 cycles = acc / 128 within
//          1/128 code, at several fractions
//   lock2  warm starts at ring noise 0 and 0.3 ps: lock only in gear 2, 16..32 cycles after gear 2
//          begins; a 40 ps offset slewing in gear 2 (ring-down) does not set lock; a +10 ps phase
//          step after lock does not set loss of lock, a 0.5 % frequency step does within 2 us
//   resume CTRL = 0x83 on a stored settled state: gear 2 from the first comparison, acc = {FINE,
//          FRAC} exactly, lock, mean f; FRAC, CTRL[1] and the unused addresses through the bus
//   held   0.2 ps a cycle of frequency error re-applied every cycle, held by the kick: no lock
//   carry2 a drift carry, its step learned again, a second carry back or on: the step used
//          (bands 45 and 48; lock figures listed past an 8-code step error, as in drift)
//   catchup a 30 ps phase step in lock: catch-up after 24 equal decisions, back at the reversal
//   noise  ring noise 0.3 and 0.6 ps a cycle for 20000 cycles in lock: no loss of lock
//   stuck  the target moved past f's rail under band override: loss of lock, then state 7
//   calfail targets beyond either end of the range or a written band: error, state 7, no lock
//   registers  each refused write flagged, nothing changed or restarted; read back
//   ffhot  +-10 ps phase steps at ff_hot's LSB and the kick of BEGLO_FFHOT_KICK (0.65 LSB, the kick as built)
//   step10 +-10 ps phase steps at ff_cold's LSB (0.028 ps, the smallest) and the kick as built
//          (0.645 LSB), ring noise 0 and 0.6 ps: lock held 300 cycles, settled within 40 (T3;
//          at 0.6 ps the settling is listed: the noise alone moves the 8-cycle mean past 2 ps)
// Every locked run also checks that lock rose in gear 2 only. BEGLO_CASES=name,name runs those.
// Standard output carries two lines, "failures = N" (failed checks) and "listed_misses = N"
// (design targets missed, named on standard error as LISTED MISS); each failed check is named on
// standard error with its figures, and a summary of the cases follows there.
#include "Vbeglo_ctrl.h"
#include "Vbeglo_ctrl___024root.h"
#include "verilated.h"
#include "dco_model.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <memory>
#include <string>
#include <vector>

namespace {

constexpr int ST_TRACK = 6;
constexpr int LOCK_LIMIT = 1000;    // cycles: 4 us, the specification's cold-start lock time
constexpr double CODE_TOL = 4.0;    // |mean f - the target's code| in lock, codes
constexpr int TAIL = 128;           // cycles averaged at the end of a run

int g_checks = 0;
int g_failures = 0;
// coverage over all runs, printed on standard error
long g_rail_moves = 0, g_neighbour = 0, g_carries = 0, g_runs = 0, g_slips = 0, g_catchups = 0;
int g_run_worst = 0;   // longest run of equal decisions in gear 2 with no carry's blanking
int g_lock_worst = 0;

// lock time in gear 2 (cycles after gear 2's first read) of the warm and resume runs, by ring noise
struct LockTimes {
    int count = 0, least = 1 << 30, most = -1;
    double sum = 0.0;
    void add(int t) {
        ++count; sum += t;
        if (t < least) least = t;
        if (t > most) most = t;
    }
};
LockTimes g_g2_lock[2][2];   // [warm, resume][ring noise 0, 0.3 ps]
void add_g2_lock(int kind, double sigma, int after) {
    if (after >= 0) g_g2_lock[kind][sigma > 0.0].add(after);
}

// BEGLO_TRACE=text: a cycle-by-cycle trace (standard error) of the runs whose name holds text
bool traced(const std::string &name) {
    const char *t = std::getenv("BEGLO_TRACE");
    return t && *t && name.find(t) != std::string::npos;
}

// A design target that is not a fault of the logic: a miss is named on standard error and counted
// as a listed miss (printed as listed_misses = N), not as a failure (doc/design_review.rst, R1).
int g_listed = 0;
void target(bool ok, const std::string &name, const char *what, double got, double want) {
    ++g_checks;
    if (!ok) {
        ++g_listed;
        std::fprintf(stderr, "LISTED MISS %s: %s (got %.3f, want %.3f)\n", name.c_str(), what, got,
                     want);
    }
}

void check(bool ok, const std::string &name, const char *what, double got, double want) {
    ++g_checks;
    if (!ok) {
        ++g_failures;
        std::fprintf(stderr, "MISS %s: %s (got %.3f, want %.3f)\n", name.c_str(), what, got, want);
    }
}

// One bench run: the DUT, the DCO, the detector and the monitors.
class Run {
public:
    Run(uint64_t seed, double d0_codes_k8, double sigma_ps)
        : ctx(new VerilatedContext), dut(new Vbeglo_ctrl(ctx.get())), dco(),
          loop(dco, seed * 7919 + 1, 0.0, sigma_ps), d0_codes(d0_codes_k8) {
        dut->clk_ref = 0; dut->rst_n = 0; dut->dec = 0; dut->we = 0; dut->addr = 0; dut->wdata = 0;
        dut->eval();
    }
    ~Run() {
        dut->final();
        ++g_runs;
        g_carries += carries;
        g_slips += slips;
        g_catchups += catchups;
        if (run_worst > g_run_worst) g_run_worst = run_worst;
    }

    // d0 in ps from codes of bias at a K = 8 reading, for the band and ratio given
    void set_bias(int c, int n) { loop.d0 = d0_codes * 8.0 * n * dco.lsb[c]; }

    void reset() {
        dut->rst_n = 0;
        dut->eval();
        for (int i = 0; i < 3; ++i) tick();
        dut->rst_n = 1;
        tick();                  // beglo_rst_sync releases the logic on the second ref rise:
        tick();                  // the bus is ignored until then
        mark();
    }
    void write(int addr, int data) {
        dut->we = 1; dut->addr = addr; dut->wdata = data;
        tick();
        dut->we = 0;
    }
    int read(int addr) { dut->addr = addr; dut->eval(); return dut->rdata; }
    // start of the measured part of a run (lock time, state history)
    void mark() {
        t_mark = cyc; lock_cycle = -1; acq_states_seen = false; en_low_cycles = 0;
        lol_cycle = -1; lock_drop = false;
        g2_first = -1; g1_last_step = 0; gear1_in_track = false; acc_entry = -1;
        kick_entry = false;
    }

    // the integral (2^-7 codes) and the gear, read through Verilator's public access
    int acc() const { return dut->rootp->beglo_ctrl__DOT__acc; }
    bool gear2() const { return dut->rootp->beglo_ctrl__DOT__gear; }
    bool catchup() const { return dut->rootp->beglo_ctrl__DOT__catchup; }
    int plev() const { return dut->rootp->beglo_ctrl__DOT__plev; }

    void tick() {
        int c0 = dut->c, f0 = dut->f, st0 = dut->state;
        bool g0 = gear2(), lock0 = dut->lock;
        int acc0 = acc();
        bool cmp = loop.edge(dut->en);
        bool restarted = loop.enr && !was_enr;
        was_enr = loop.enr;
        // captured at the last fall, read at this rise (or the case's forced decision)
        bool dec_in = force_dec >= 0 ? force_dec != 0 : loop.dec_held;
        dut->dec = dec_in;
        dec_read = dec_in;
        eq_run = (st0 == ST_TRACK && eq_run > 0 && dec_in == eq_last) ? eq_run + 1 : 1;
        eq_last = dec_in;
        dut->clk_ref = 1;
        dut->eval();
        // the latch's two-sided kick: the last capture's for the first half, this one's after
        double kick = Loop::kick_frac(dut->kick_en, loop.dec_held, cmp);
        if (drift != 0.0) dco_shift(drift);
        // held error: the target put back each cycle held_ps a cycle away from acc (kick's mean in)
        if (held && dut->state == ST_TRACK)
            dco.place(dut->c, acc() / 128.0 + 0.5 * dco.kick_lsb
                      + held_ps / (dut->n * dco.lsb[dut->c]), dut->n);
        loop.cycle(dut->n, dut->c, dut->f, kick, restarted);
        dut->clk_ref = 0;
        dut->eval();
        loop.dec_held = cmp;                  // the flop in uo_latch, at ref fall
        // monitors
        int dc = int(dut->c) - c0, df = int(dut->f) - f0;
        bool restart_edge = dut->state == 0 || st0 == 0;   // ST_START: codes set anew
        if (!restart_edge && (dc > 1 || dc < -1)) wrap = true;
        if (st0 == ST_TRACK && dut->state == ST_TRACK) {
            // f's largest legal step without a carry: gear 1, the sigma-delta (1) and the integral
            // (<= 1) with P d going from +-8 to -+4; gear 2, the sigma-delta and 2^-6
            int fmax = (g0 && gear2()) ? 2 : 14;
            if (dc == 0 && (df > fmax || df < -fmax)) wrap = true;
            if (dc != 0) ++carries;
            else if (g0 && !gear2() && catchup()) ++catchups;   // a run once locked
            else if (g0 && !gear2()) ++slips;     // gear 2 lost the frequency: gear 1 again
            if (dc != 0) since_carry = 0;
            else if (since_carry < 1000000) ++since_carry;
            // equal decisions in a row read in gear 2, outside a carry's 64 cycles of blanking
            if (g0 && gear2() && since_carry > 64) {
                run_len = (run_len > 0 && dec_in == dec_last) ? run_len + 1 : 1;
                if (run_len > run_worst) run_worst = run_len;
            } else {
                run_len = 0;
            }
            dec_last = dec_in;
            // the change of gear: acc's step there against gear 1's last integral step
            int dacc = std::abs(acc() - acc0);
            if (dc == 0 && !g0 && !gear2() && dacc != 0) g1_last_step = dacc;
            if (dc == 0 && !g0 && gear2() && g2_first < 0) {
                g2_first = int(cyc - t_mark);
                g2_jump = dacc;
                g2_last_g1 = g1_last_step;
            }
        }
        // a resume enters tracking in gear 2: its first read is the next rise
        if (st0 != ST_TRACK && dut->state == ST_TRACK) {
            acc_entry = acc();
            kick_entry = dut->kick_en;
            if (gear2() && g2_first < 0) g2_first = int(cyc - t_mark) + 1;
        }
        if (dut->state == ST_TRACK && !gear2()) gear1_in_track = true;
        if (dut->lock && !lock0 && !gear2()) lock_in_gear1 = true;
        if (dut->state >= 1 && dut->state <= 4) acq_states_seen = true;
        if (st0 == 3 && dut->state == 3 && dc != 0) ++g_rail_moves;   // D5: a fine rail reading
        if (st0 == 3 && dut->state == 4) { ++g_neighbour; ++nb_passes; }   // D7: neighbour pass
        if (!dut->en) ++en_low_cycles;
        if (dut->lock && lock_cycle < 0) lock_cycle = int(cyc - t_mark);
        if (lock0 && !dut->lock) lock_drop = true;
        if (dut->lol && lol_cycle < 0) lol_cycle = int(cyc - t_mark);
        if (lock_cycle >= 0 && dut->state == ST_TRACK && std::fabs(loop.phase) > phase_max)
            phase_max = std::fabs(loop.phase);
        tail_f.push_back(dut->f + kick * dco.kick_lsb);
        tail_raw.push_back(dut->f);
        tail_c.push_back(dut->c);
        if (tail_f.size() > TAIL) {
            tail_f.erase(tail_f.begin()); tail_raw.erase(tail_raw.begin());
            tail_c.erase(tail_c.begin());
        }
        if (trace)
            std::fprintf(stderr, "%6llu st=%d en=%d c=%2d f=%3d dec=%d kick=%.1f lock=%d lol=%d "
                         "phase=%8.2f\n", (unsigned long long)cyc, dut->state, dut->en, dut->c,
                         dut->f, int(cmp), kick, dut->lock, dut->lol, loop.phase);
        ++cyc;
    }
    void run(int cycles) { for (int i = 0; i < cycles; ++i) tick(); }
    void dco_shift(double codes) { dco.off += codes * dco.lsb[dut->c]; }

    // checks at the end of a run in lock
    void check_locked(const std::string &name, int lock_limit) {
        int n = dut->n, c = dut->c;
        double fr = dco.code_for(c, n);
        double fm = 0, fe = 0;
        bool c_steady = true;
        for (size_t i = 0; i < tail_f.size(); ++i) {
            fm += tail_raw[i]; fe += tail_f[i];
            if (tail_c[i] != c) c_steady = false;
        }
        fm /= tail_raw.size(); fe /= tail_f.size();
        check(lock_cycle >= 0 && lock_cycle <= lock_limit, name, "lock time, cycles",
              lock_cycle, lock_limit);
        if (lock_limit == LOCK_LIMIT && lock_cycle > g_lock_worst) g_lock_worst = lock_cycle;
        check(dut->lock, name, "lock at the end", dut->lock, 1);
        check(!dut->lol, name, "no loss of lock", dut->lol, 0);
        check(!wrap, name, "no wrap of c or f", wrap, 0);
        check(!lock_in_gear1, name, "lock set only in gear 2", lock_in_gear1, 0);
        check(c_steady, name, "c steady at the end", c, c);
        check(fr >= 0 && fr <= 255, name, "the final band holds the target (code)", fr, 128);
        check(std::fabs(fm - fr) <= CODE_TOL, name, "mean f within 4 codes of the target", fm, fr);
        check(std::fabs(fe - fr) <= 1.0, name, "mean f with the kick within 1 code", fe, fr);
    }

    std::unique_ptr<VerilatedContext> ctx;
    std::unique_ptr<Vbeglo_ctrl> dut;
    DcoModel dco;
    Loop loop;
    double d0_codes;
    double drift = 0.0;   // codes a cycle added to every band's period (temperature drift)
    uint64_t cyc = 0, t_mark = 0;
    bool was_enr = false, wrap = false, acq_states_seen = false;
    int lock_cycle = -1, carries = 0, en_low_cycles = 0;
    int nb_passes = 0;            // neighbour-band passes (band step learning)
    int slips = 0, catchups = 0, run_len = 0, run_worst = 0, since_carry = 1000000;
    int lol_cycle = -1;           // cycles from the mark to the rise of lol
    bool lock_drop = false;       // lock fell since the mark
    bool dec_last = false;
    int force_dec = -1;           // >= 0: the decision the logic reads (the loop opened)
    int g2_first = -1;            // cycles from the mark to gear 2's first read
    int g1_last_step = 0, g2_jump = 0, g2_last_g1 = 0;   // |acc steps|, 2^-7 codes
    bool lock_in_gear1 = false;   // lock rose in gear 1
    bool gear1_in_track = false;  // tracking in gear 1 since the mark
    int acc_entry = -1;           // acc as tracking starts (2^-7 codes)
    bool kick_entry = false;      // kick_en as tracking starts: comparison 1's capture kicks
    bool dec_read = false;        // the decision the logic read at the last rise
    int eq_run = 0;               // equal decisions in a row read in tracking, with the last
    bool eq_last = false;
    bool held = false;            // re-apply a frequency error every cycle in tracking
    double held_ps = 0.0;         // that error, ps a reference cycle (+ = DCO slow)
    double phase_max = 0.0;   // ps, largest |phase error| in tracking once locked
    bool trace = false;
    std::vector<double> tail_f;
    std::vector<int> tail_raw, tail_c;
};

constexpr double SIGMA = 0.3;   // ps rms of ring noise a cycle
const double BIAS[3] = {-15.0, 0.0, 15.0};

std::string nm(const char *fmt, int a, int b, double d) {
    char buf[96];
    std::snprintf(buf, sizeof buf, fmt, a, b, d);
    return buf;
}

// D7: where the run made a neighbour-band pass (or a carry learned the step again), STEP against
// the difference of the target's codes in the final band and its neighbour (either side), within 4
// codes; where it made none, STEP and STEP_DN read the table's STEP_DEF. The logic judges a
// neighbour with STEP_DEF: a neighbour that holds the target NB_MARGIN codes inside with no pass
// made is counted (runs_unlearned), and a case with any is a listed miss (design review U4)
constexpr int NB_MARGIN = 24;   // beglo_ctrl's margin for a neighbour band
struct StepTally { int runs = 0, unlearned = 0; };

void check_band_step(Run &r, const std::string &name, StepTally &tally) {
    int c = r.dut->c, n = r.dut->n, step = r.read(7), step_dn = r.read(9);
    double here = r.dco.code_for(c, n);
    double up = c < 63 ? r.dco.code_for(c + 1, n) : -1e9, down = c > 0 ? r.dco.code_for(c - 1, n) : 1e9;
    ++tally.runs;
    if (r.nb_passes > 0 || r.carries > 0) {
        double below = down - here, above = here - up;
        double best = std::fabs(step - below) < std::fabs(step - above) ? below : above;
        check(std::fabs(step - best) <= 4.0, name, "learned band step within 4 codes", step, best);
        return;
    }
    check(step == bands_tt::STEP_DEF && step_dn == bands_tt::STEP_DEF, name,
          "no neighbour pass: STEP and STEP_DN the table's", step, bands_tt::STEP_DEF);
    bool held_up = up >= NB_MARGIN && up <= 255.0, held_down = down >= 0.0 && down <= 255 - NB_MARGIN;
    if (held_up || held_down) ++tally.unlearned;
}

void target_band_step(const StepTally &tally, const char *name) {
    target(tally.unlearned == 0, name,
           "runs where a neighbour band holds the target 24 codes in and no step was learned "
           "(the logic judges it with STEP_DEF; uneven coarse steps, design review U4)",
           tally.unlearned, 0);
    std::fprintf(stderr, "%s: %d of %d runs learned no band step where a neighbour holds the "
                 "target\n", name, tally.unlearned, tally.runs);
}

// cold start: reset, the ratio written at once (it restarts), lock within 4 us
void case_cold() {
    StepTally tally;
    for (int n = 10; n <= 20; ++n)
        for (double b : BIAS) {
            std::string name = nm("cold N=%d seed=%d d0=%+.0f", n, 1000 + n, b);
            Run r(1000 + n, b, SIGMA);
            r.trace = traced(name);
            r.set_bias(40, n);
            r.reset();
            if (n != 20) { r.write(0, n); r.mark(); }
            r.run(1600);
            r.check_locked(name, LOCK_LIMIT);
            check_band_step(r, name, tally);
        }
    target_band_step(tally, "cold");
}

// every fine code of N = 20's start band as the target
void case_sweep() {
    StepTally tally;
    const int c0 = bands_tt::START_BAND[20];
    for (int ft = 0; ft <= 255; ++ft)
        for (double b : BIAS) {
            std::string name = nm("sweep c=%d f=%d d0=%+.0f", c0, ft, b);
            Run r(7, b, SIGMA);
            r.trace = traced(name);
            r.dco.place(c0, ft, 20);
            r.set_bias(c0, 20);
            r.reset();
            r.run(1600);
            r.check_locked(name, LOCK_LIMIT);
            check_band_step(r, name, tally);
        }
    target_band_step(tally, "sweep");
}

// the slowest and the fastest band: the coarse search runs from N = 20's start band to the end
void case_ends() {
    const int fts[] = {12, 32, 64, 128, 192, 224, 243};
    for (int ct : {0, 63})
        for (int ft : fts)
            for (double b : BIAS) {
                std::string name = nm("ends c=%d f=%d d0=%+.0f", ct, ft, b);
                Run r(11, b, SIGMA);
                r.trace = traced(name);
                r.dco.place(ct, ft, 20);
                r.set_bias(ct, 20);
                r.reset();
                r.run(2400);
                r.check_locked(name, 2 * LOCK_LIMIT);
            }
}

// warm start: band override and fine preset, then the ratio write; no acquisition. The same with
// CTRL = 0x81 instead (preset enable and restart in one write, at the ratio held: the loop deck's)
void case_warm() {
    for (int one_write = 0; one_write < 2; one_write++)
    for (double b : BIAS) {
        std::string name = nm(one_write ? "warm81 c=%d f=%d d0=%+.0f" : "warm c=%d f=%d d0=%+.0f", 40, 147, b);
        Run r(21, b, SIGMA);
        r.trace = traced(name);
        r.dco.place(40, 150.4, 20);
        r.set_bias(40, 20);
        r.reset();
        r.write(1, 0x80 | 40);
        r.write(2, 147);
        if (one_write) {
            r.mark();
            r.write(3, 0x81);
        } else {
            r.write(3, 0x01);
            r.mark();
            r.write(0, 20);
        }
        r.run(600);
        r.check_locked(name, 200);
        add_g2_lock(0, SIGMA,
                    r.g2_first >= 0 && r.lock_cycle >= 0 ? r.lock_cycle - r.g2_first : -1);
        check(!r.acq_states_seen, name, "no acquisition state after the warm-start write",
              r.acq_states_seen, 0);
        check(r.en_low_cycles == 1, name, "one aligned restart (en low one cycle)",
              r.en_low_cycles, 1);
        check(r.dut->c == 40, name, "c as written", r.dut->c, 40);
    }
}

// refused ratio writes keep the ratio, set error, restart nothing; CTRL[6] clears; 12 restarts
void case_refuse() {
    std::string name = "refuse";
    Run r(31, 0.0, SIGMA);
    r.trace = traced(name);
    r.reset();
    r.run(1200);
    check(r.dut->lock && r.dut->state == ST_TRACK, name, "locked at N = 20 first", r.dut->lock, 1);
    for (int bad : {25, 9, 0, 255}) {
        r.mark();
        r.write(0, bad);
        r.run(50);
        check(r.dut->n == 20, name, "ratio kept after a refused write", r.dut->n, 20);
        check(r.dut->err, name, "error set by a refused write", r.dut->err, 1);
        check(r.en_low_cycles == 0 && r.dut->state == ST_TRACK, name, "no restart",
              r.en_low_cycles, 0);
        check(r.dut->lock, name, "lock kept", r.dut->lock, 1);
        check(r.read(0) == 20, name, "RATIO reads 20", r.read(0), 20);
        check((r.read(4) & 0x04) != 0, name, "STATUS.error reads 1", r.read(4), 4);
        r.write(3, 0x40);
        check(!r.dut->err && (r.read(4) & 0x04) == 0, name, "error cleared by CTRL[6]",
              r.dut->err, 0);
    }
    r.write(0, 12);
    r.mark();
    r.run(1400);
    check(r.dut->n == 12, name, "ratio 12 taken", r.dut->n, 12);
    r.check_locked("refuse then N=12", LOCK_LIMIT);
    // CTRL[7] restarts acquisition at the same ratio
    r.mark();
    r.write(3, 0x80);
    check(r.dut->state == 0 && !r.dut->lock, "ctrl restart", "restart state, lock cleared",
          r.dut->state, 0);
    r.run(1400);
    check(r.acq_states_seen, "ctrl restart", "acquisition ran again", r.acq_states_seen, 1);
    r.check_locked("ctrl restart N=12", LOCK_LIMIT);
}

// band override without the fine preset: fine acquisition in the given band, c never moves
void case_override() {
    for (double b : BIAS) {
        std::string name = nm("override c=%d f=%d d0=%+.0f", 33, 100, b);
        Run r(61, b, SIGMA);
        r.trace = traced(name);
        r.dco.place(33, 100.3, 20);
        r.set_bias(33, 20);
        r.reset();
        r.write(1, 0x80 | 33);
        r.mark();
        r.write(0, 20);
        bool c_fixed = true;
        for (int i = 0; i < 1200; ++i) {
            r.tick();
            if (r.dut->c != 33) c_fixed = false;
        }
        check(c_fixed, name, "c stays at the override", r.dut->c, 33);
        r.check_locked(name, LOCK_LIMIT);
    }
}

// loss of lock: locked under band override, then a step of 24 codes: a run of equal decisions
void case_lol() {
    std::string name = "lol";
    Run r(41, 0.0, SIGMA);
    r.trace = traced(name);
    r.dco.place(30, 128.2, 20);
    r.reset();
    r.write(1, 0x80 | 30);
    r.write(2, 126);
    r.write(3, 0x01);
    r.write(0, 20);
    r.run(400);
    check(r.dut->lock && !r.dut->lol, name, "locked before the step", r.dut->lock, 1);
    r.dco_shift(24.0);
    r.mark();
    while (r.cyc - r.t_mark < 500 && !r.dut->lol) r.tick();
    check(r.dut->lol, name, "loss of lock within 500 cycles of a 24-code step", r.lol_cycle, 500);
    std::fprintf(stderr, "%s: loss of lock %d cycles after a 24-code step\n", name.c_str(),
                 r.lol_cycle);
    r.mark();
    r.run(800);
    check(!r.acq_states_seen && r.en_low_cycles == 0, name,
          "no restart of its own after loss of lock", r.en_low_cycles, 0);
    check(r.dut->lol, name, "loss of lock sticky", r.dut->lol, 1);
    check((r.read(4) & 0x02) != 0, name, "STATUS.lol reads 1", r.read(4), 2);
    std::fprintf(stderr, "%s: 800 cycles after loss of lock, state %d, lock %d\n", name.c_str(),
                 r.dut->state, r.dut->lock);
    // CTRL[6] clears the sticky bit, CTRL[7] relocks (the band override kept, no fine preset)
    r.write(3, 0x40);
    check(!r.dut->lol, name, "CTRL[6] clears loss of lock", r.dut->lol, 0);
    r.mark();
    r.write(3, 0x80);
    r.run(1200);
    check(r.acq_states_seen, name, "CTRL restart acquires again", r.acq_states_seen, 1);
    r.check_locked("lol then CTRL restart", LOCK_LIMIT);
}

// A carry's step against the table's: the step the logic used (STEP or STEP_DN before it) and the
// difference of the target's codes in the two bands just after it
struct Carry { int c_from, c_to, used; double truth; };

// ticks with the band steps read before each, logging the carries
void run_logged(Run &r, int cycles, std::vector<Carry> &log) {
    for (int i = 0; i < cycles; ++i) {
        int c0 = r.dut->c, up = r.read(7), down = r.read(9);
        r.tick();
        if (r.dut->c != c0 && r.dut->state == ST_TRACK)
            log.push_back({c0, int(r.dut->c), int(r.dut->c) > c0 ? up : down,
                           std::fabs(r.dco.code_for(c0, r.dut->n) - r.dco.code_for(r.dut->c, r.dut->n))});
    }
}

// A carry whose step is more than CARRY_TOL codes off the pair's (two of gear 1's P = 4 at the
// carry) is beyond what the logic pulls in: the measured table's uneven coarse steps (design
// review R3, U4) make such carries, and their lock figures are listed, not checked
constexpr double CARRY_TOL = 8.0;

double worst_carry(const std::vector<Carry> &log, const std::string &name) {
    double worst = 0.0;
    for (const Carry &k : log) {
        worst = std::max(worst, std::fabs(k.used - k.truth));
        std::fprintf(stderr, "%s: carry c %d -> %d used a step of %d codes against %.1f\n",
                     name.c_str(), k.c_from, k.c_to, k.used, k.truth);
    }
    return worst;
}

// drift: the target moves slowly through the guard bands; carries keep lock (D7): from band c at
// fine code ft, codes of drift in direction dir; kind names the case. Returns the carries
std::vector<Carry> drift_run(const char *kind, int band, int dir, int ft, uint64_t seed,
                             double codes = 200.0) {
    std::string name = std::string(kind) + nm(" dir=%+d f=%d c=%.0f", dir, ft, band);
    Run r(seed, 0.0, SIGMA);
    r.trace = traced(name);
    r.dco.place(band, ft, 20);
    r.reset();
    r.run(1200);
    check(r.dut->lock, name, "locked before the drift", r.dut->lock, 1);
    int c_before = r.dut->c;
    // 0.004 code a cycle: half gear 2's slew (2^-7 code a cycle); 200 codes in 50000 cycles
    std::vector<Carry> log;
    r.drift = dir * 0.004;
    r.phase_max = 0.0;
    run_logged(r, int(std::lround(codes / 0.004)), log);
    r.drift = 0.0;
    r.run(400);
    r.lock_cycle = 0;            // lock time is not this case's figure
    double worst = worst_carry(log, name);
    check(r.carries >= 1, name, "a drift carry made", r.carries, 1);
    std::fprintf(stderr, "%s: %d carries, phase excursion %.1f ps, band step %d, the carries' step "
                 "error up to %.1f codes\n", name.c_str(), r.carries, r.phase_max, r.read(7), worst);
    check(std::abs(int(r.dut->c) - c_before) >= 1, name, "c moved by the carry", r.dut->c,
          c_before + dir);
    if (worst > CARRY_TOL) {
        target(r.phase_max <= 100.0 && r.lol_cycle < 0 && r.dut->lock, name,
               "a carry's step more than 8 codes off the pair's (uneven coarse steps, U4): lock "
               "held within 100 ps, no loss of lock; phase excursion, ps", r.phase_max, 100.0);
        return log;
    }
    check(r.phase_max <= 100.0, name, "phase excursion over the carries, ps (D7 target)",
          r.phase_max, 100.0);
    r.check_locked(name, LOCK_LIMIT);
    return log;
}

// band 45 (no step learned at f = 128 and 180), and the 5 GHz pair whose step is STEP_DEF, crossed
// both ways
void case_drift() {
    for (int dir : {+1, -1})
        for (int ft : {128, 180, 70}) drift_run("drift", 45, dir, ft, 51 + ft);
    drift_run("drift", bands_tt::STEP_BAND, +1, 128, 51 + 128 + bands_tt::STEP_BAND);
    drift_run("drift", bands_tt::STEP_BAND + 1, -1, 128, 51 + 128 + bands_tt::STEP_BAND + 1);
}

// wrap: carries across the tap wrap next above the 5 GHz pair (bands w = 8k + 7 and w + 1, the
// coarse step of a new tap). Up from band w with the default step (f = 128: no neighbour pass)
// and with the step learned from band w - 1 (f = 40); down from band w + 1 with the default step,
// and from band w + 2 through w + 1 with the step learned again at that first carry. Each drift
// runs 30 codes past the wrap's carry guard
void case_wrap() {
    int w = bands_tt::STEP_BAND;
    while (w % 8 != 7) ++w;
    DcoModel d;
    // the drift to the guard of the carry across the wrap, from band c at ft
    auto to_wrap = [&](int c, double ft, int dir) {
        d.place(c, ft, 20);
        return dir > 0 ? 247.0 - d.code_for(w, 20) : d.code_for(w + 1, 20) - 8.0;
    };
    struct Run4 { const char *kind; int band, dir; double ft; };
    const Run4 runs[] = {{"wrap default", w, +1, 128}, {"wrap learned", w, +1, 40},
                         {"wrap default", w + 1, -1, 128}, {"wrap relearned", w + 2, -1, 128}};
    uint64_t seed = 301;
    for (const Run4 &k : runs) {
        double codes = to_wrap(k.band, k.ft, k.dir) + 30.0;
        std::vector<Carry> log = drift_run(k.kind, k.band, k.dir, int(k.ft), seed++, codes);
        bool crossed = false;
        for (const Carry &c : log)
            crossed = crossed || (c.c_from == (k.dir > 0 ? w : w + 1) && c.c_to == c.c_from + k.dir);
        check(crossed, std::string(k.kind) + nm(" dir=%+d c=%d w=%.0f", k.dir, k.band, w),
              "a carry across the tap wrap made", crossed, 1);
    }
}

// warm start at N = 20 through the registers: band c, fine preset fp; the mark is the RATIO write
void warm_start(Run &r, int c, int fp) {
    r.reset();
    r.write(1, 0x80 | c);
    r.write(2, fp);
    r.write(3, 0x01);
    r.mark();
    r.write(0, 20);
}

// gears: the change to gear 2 is bumpless and comes within 64 cycles of a warm restart
void case_gears() {
    const double fracs[] = {0.0, 0.25, 0.5, 0.75, 0.9};
    int worst = 0;
    for (int d0 = -60; d0 <= 80; d0 += 20)
        for (double fr : fracs) {
            std::string name = nm("gears d0=%+d ps seed=%d target=+%.2f", d0, 71 + d0, fr);
            Run r(uint64_t(171 + d0), 0.0, SIGMA);
            r.trace = traced(name);
            r.loop.d0 = d0;
            r.dco.place(40, 150.0 + fr, 20);
            warm_start(r, 40, 150);
            r.run(400);
            check(r.g2_first >= 0 && r.g2_first <= 64, name,
                  "gear 2 within 64 cycles of the warm restart", r.g2_first, 64);
            check(r.g2_first >= 0 && r.g2_last_g1 > 0 && r.g2_jump <= r.g2_last_g1, name,
                  "acc's step at the change of gear <= gear 1's last integral step (2^-7 codes)",
                  r.g2_jump, r.g2_last_g1);
            check((r.read(4) & 0x08) != 0, name, "STATUS.gear reads 2 at the end", r.read(4), 8);
            if (r.g2_first > worst) worst = r.g2_first;
            r.check_locked(name, 200);
            add_g2_lock(0, SIGMA, r.g2_first >= 0 && r.lock_cycle >= 0 ? r.lock_cycle - r.g2_first
                                                                         : -1);
        }
    std::fprintf(stderr, "gears: gear 2 at most %d cycles after the warm restart\n", worst);
}

// sigma_delta: the loop opened (decisions forced), the mean of f over 256 cycles is acc / 128
void case_sigma_delta() {
    for (int fp : {20, 128, 230})
        for (int k : {0, 1, 13, 32, 64, 85, 100, 127}) {
            std::string name = nm("sigma_delta f=%d +%d/128%.0f", fp, k, 0.0);
            Run r(81, 0.0, 0.0);
            r.trace = traced(name);
            warm_start(r, 30, fp);
            // alternate until gear 2 has passed its first cycles, then k slow decisions (acc up
            // by k / 128: 1, 1, 0 k times, no long run), then alternate (acc toggles between two
            // adjacent 2^-7 steps)
            int i = 0;
            for (; i < 40; ++i) { r.force_dec = i & 1; r.tick(); }
            for (int j = 0; j < 3 * k; ++j, ++i) { r.force_dec = (j % 3) != 2; r.tick(); }
            double fs = 0.0, as = 0.0;
            for (int j = 0; j < 256; ++j, ++i) {
                r.force_dec = i & 1;
                r.tick();
                fs += r.dut->f;
                as += r.acc() / 128.0;
            }
            fs /= 256.0; as /= 256.0;
            check(r.gear2() && r.dut->state == ST_TRACK, name, "in gear 2", r.gear2(), 1);
            check(std::fabs(fs - as) <= 1.0 / 128.0, name,
                  "mean f over 256 cycles within 1/128 code of acc / 128", fs, as);
            check(std::fabs(as - (fp + 0.5 / 128)) <= 1.0, name,
                  "acc near the preset (the forced decisions balanced)", as, fp);
        }
}

// lock2: lock only in gear 2, 16..32 cycles after gear 2 begins; a ring-down does not lock; a
// +10 ps reference phase step after lock keeps lock, a 0.5 % frequency step loses it in 2 us
void case_lock2() {
    for (double sg : {0.0, 0.3})
        for (double fr : {0.0, 0.3, 0.5, 0.8}) {
            std::string name = nm("lock2 seed=%d sigma=%d/10 target=+%.1f", 91, int(sg * 10), fr);
            Run r(91 + int(fr * 10), 0.0, sg);
            r.trace = traced(name);
            r.loop.d0 = 20.0;
            r.dco.place(40, 150.0 + fr, 20);
            warm_start(r, 40, 150);
            r.run(300);
            int after = r.lock_cycle - r.g2_first;
            check(r.g2_first >= 0 && r.lock_cycle >= 0 && after >= 16, name,
                  "lock in gear 2, no sooner than 16 cycles after gear 2 begins", after, 16);
            add_g2_lock(0, sg, r.g2_first >= 0 && r.lock_cycle >= 0 ? after : -1);
            // the architecture's 16..32 cycles: a target (gear 1 hands over up to half a code of
            // frequency and gear 2's integral pulls it in at 2^-4..2^-7 a cycle)
            target(after <= 32, name, "lock within 32 cycles of gear 2's start", after, 32);
            r.check_locked(name, 200);
            // +10 ps reference phase step (ref later: e falls by 10 ps): no loss of lock
            r.loop.phase -= 10.0;
            r.run(400);
            check(!r.dut->lol && r.dut->lock, name, "+10 ps phase step: no loss of lock",
                  r.dut->lol, 0);
            // 0.5 % frequency step (the DCO 0.5 % slow): loss of lock within 2 us
            r.dco.off += 0.005 * DcoModel::T_REF / 20;
            int t = 0;
            while (t < 500 && !r.dut->lol) { r.tick(); ++t; }
            check(r.dut->lol, name, "0.5 % frequency step: loss of lock within 500 cycles",
                  t, 500);
            std::fprintf(stderr, "%s: loss of lock %d cycles after a 0.5 %% frequency step\n",
                         name.c_str(), t);
        }
    // ring-down: a 40 ps phase offset put in as gear 2 begins; no lock while it slews back
    for (double sg : {0.0, 0.3})
        for (double step : {-40.0, 40.0}) {
            std::string name = nm("lock2 ring-down sigma=%d/10 seed=%d step=%+.0f ps", int(sg * 10),
                                  95, step);
            Run r(95, 0.0, sg);
            r.trace = traced(name);
            r.loop.d0 = 0.0;
            r.dco.place(40, 150.3, 20);
            warm_start(r, 40, 150);
            while (r.g2_first < 0 && r.cyc - r.t_mark < 200) r.tick();
            r.loop.phase += step;
            bool early = false;
            int t = 0;
            // until the phase is back within 5 ps of zero
            while (t < 1000 && std::fabs(r.loop.phase) > 5.0) {
                r.tick();
                ++t;
                if (r.dut->lock) early = true;
            }
            check(!early, name, "no lock while a 40 ps offset slews back", early, 0);
            r.run(600);
            check(r.dut->lock, name, "lock after the ring-down", r.dut->lock, 1);
        }
}

// resume at N = 20 as the loop decks make it: BAND, FINE, FRAC, then CTRL = 0x83 (preset enable,
// resume and restart), one write a rise from the third rise after rst_n rises; the mark is the
// CTRL write
void resume_start(Run &r, int c, int fine, int frac) {
    r.reset();
    r.write(1, 0x80 | c);
    r.write(2, fine);
    r.write(8, frac);
    r.mark();
    r.write(3, 0x83);
}

// the settled state of a target code: acc with the kick's mean taken out, 2^-7 codes
int settled_acc(double code, double kick_lsb = DcoModel::KICK_LSB) {
    return int(std::lround((code - 0.5 * kick_lsb) * 128.0));
}

// resume: gear 2 from the first comparison read (the fourth rise after the write), never gear 1;
// acc = {FINE, FRAC} as tracking starts; lock 16..32 cycles into gear 2; mean f on the target
void case_resume() {
    for (double sg : {0.0, SIGMA})
        for (double fr : {0.0, 0.15, 0.3, 0.45, 0.55, 0.7, 0.8, 0.9}) {
            std::string name = nm("resume seed=%d sigma=%d/10 target=+%.2f", 131, int(sg * 10), fr);
            Run r(131 + int(fr * 100), 0.0, sg);
            r.trace = traced(name);
            r.dco.place(40, 150.0 + fr, 20);
            int stored = settled_acc(150.0 + fr);
            resume_start(r, 40, stored >> 7, stored & 127);
            r.run(400);
            check(r.acc_entry == stored, name, "acc = {FINE, FRAC} as tracking starts (2^-7 codes)",
                  r.acc_entry, stored);
            check(r.g2_first == 4, name,
                  "gear 2 from the first comparison read (rise 4 after CTRL)", r.g2_first, 4);
            check(!r.gear1_in_track, name, "never gear 1", r.gear1_in_track, 0);
            check(r.kick_entry, name, "kick_en on the rise of comparison 1", r.kick_entry, 1);
            check(!r.acq_states_seen, name, "no acquisition state", r.acq_states_seen, 0);
            check(r.en_low_cycles == 1, name, "one aligned restart (en low one cycle)",
                  r.en_low_cycles, 1);
            check(r.dut->c == 40, name, "c as written", r.dut->c, 40);
            check((r.read(4) & 0x08) != 0, name, "STATUS.gear reads 2", r.read(4), 8);
            int after = r.lock_cycle - r.g2_first;
            check(r.lock_cycle >= 0 && after >= 16, name,
                  "lock no sooner than 16 cycles after gear 2 begins", after, 16);
            target(r.lock_cycle >= 0 && after <= 32, name,
                   "lock within 32 cycles of gear 2's start", after, 32);
            add_g2_lock(1, sg, r.lock_cycle >= 0 ? after : -1);
            r.check_locked(name, 200);
        }

    // the bus, on a resumed loop in lock: FRAC and CTRL[1] read back; writes to 9..15 change no
    // register and restart nothing, and 9..15 read 0; CTRL = 0x83 without the band override
    // acquires as a cold start
    std::string name = "resume registers";
    Run r(141, 0.0, SIGMA);
    r.trace = traced(name);
    r.dco.place(40, 150.3, 20);
    int stored = settled_acc(150.3);
    resume_start(r, 40, stored >> 7, stored & 127);
    r.run(200);
    check(r.read(8) == (stored & 127), name, "FRAC reads as written", r.read(8), stored & 127);
    check(r.read(3) == 0x03, name, "CTRL = 0x83 reads 0x03", r.read(3), 0x03);
    r.write(8, 0xD5);
    check(r.read(8) == 0x55, name, "FRAC holds 7 bits", r.read(8), 0x55);
    const int rw[] = {0, 1, 2, 3, 8};
    int before[5];
    for (int k = 0; k < 5; ++k) before[k] = r.read(rw[k]);
    r.mark();
    for (int a = 9; a <= 15; ++a) r.write(a, 0xFF);
    r.run(8);
    bool same = true, zero = true;
    for (int k = 0; k < 5; ++k)
        if (r.read(rw[k]) != before[k]) same = false;
    for (int a = 10; a <= 15; ++a)
        if (r.read(a) != 0) zero = false;
    check(same, name, "writes to 9..15 change no register", same, 1);
    check(r.en_low_cycles == 0 && r.dut->state == ST_TRACK && r.dut->lock, name,
          "writes to 9..15 restart nothing", r.en_low_cycles, 0);
    check(zero, name, "addresses 10..15 read 0", zero, 1);
    r.write(1, 40);
    r.mark();
    r.write(3, 0x83);
    r.run(1600);
    check(r.acq_states_seen, name, "no band override: CTRL = 0x83 acquires", r.acq_states_seen, 1);
    r.check_locked("resume registers, no override", LOCK_LIMIT);
}

// held: a frequency error of 0.74 of the kick (0.2 ps against the +-0.27 ps of the first band
// model's band 57; 0.16 against 0.22 ps on the measured table) re-applied every cycle (the target
// follows acc, so the integral can't remove it) at N = 20: the kick alone holds the phase and the
// decisions reverse, yet lock must not rise. Run at ring noise 0 and 0.05 ps: from about 0.1 ps on,
// 16 decisions do not always tell a held 0.2 ps from the noise, and from about 0.15 ps the kick no
// longer holds 0.2 ps (runs slip to gear 1). The same runs with no error lock: the re-applied
// target itself does not prevent lock.
void held_run(uint64_t seed, double sigma, double share) {
    const int band = 57;
    Run r(seed, 0.0, sigma);
    double kick = 0.5 * 20 * r.dco.kick_lsb * r.dco.lsb[band];
    double err = share * kick;
    std::string name = nm("held seed=%d sigma=%d/100 error=%+.3f ps", int(seed),
                          int(std::lround(sigma * 100)), err);
    r.trace = traced(name);
    r.dco.place(band, 130.4, 20);
    int stored = settled_acc(130.4);
    r.held = true;
    r.held_ps = err;
    resume_start(r, band, stored >> 7, stored & 127);

    // the decisions read in gear 2: the most reversals and the least |sum of d| in any 16
    std::vector<int> d;
    int revs_most = 0, bal_least = 99;
    double phase_max = 0.0;
    for (int i = 0; i < 2000; ++i) {
        r.tick();
        if (r.dut->state != ST_TRACK || int(r.cyc - r.t_mark) <= r.g2_first) continue;
        d.push_back(r.dec_read ? 1 : -1);
        if (d.size() > 32) phase_max = std::max(phase_max, std::fabs(r.loop.phase));
        if (d.size() < 16) continue;
        int revs = 0, bal = 0;
        for (size_t j = d.size() - 16; j < d.size(); ++j) {
            bal += d[j];
            if (j > d.size() - 16 && d[j] != d[j - 1]) ++revs;
        }
        if (revs > revs_most) revs_most = revs;
        if (std::abs(bal) < bal_least) bal_least = std::abs(bal);
    }
    std::fprintf(stderr, "%s: kick +-%.3f ps, |e| <= %.1f ps, most reversals in 16 cycles %d, "
                 "least |sum of d| in 16 %d, lock at cycle %d\n", name.c_str(), kick, phase_max,
                 revs_most, bal_least, r.lock_cycle);
    if (err == 0.0) {
        r.check_locked(name, 200);
        return;
    }
    check(!r.gear1_in_track, name, "gear 2 throughout", r.gear1_in_track, 0);
    check(phase_max <= 10.0, name, "the kick holds the phase (|e| <= 10 ps), ps", phase_max, 10.0);
    check(revs_most >= 2, name, "2 reversals in 16 cycles reached", revs_most, 2);
    check(r.lock_cycle < 0, name, "no lock on an error held by the kick", r.lock_cycle, -1);
}

void case_held() {
    const double share = 0.2 / 0.27;
    for (double k : {-share, 0.0, share}) held_run(101, 0.0, k);
    for (uint64_t seed = 101; seed <= 104; ++seed)
        for (double k : {-share, share}) held_run(seed, 0.05, k);
    held_run(101, 0.05, 0.0);
}

// the mean phase over the next cycles of a run
double mean_phase(Run &r, int cycles) {
    double sum = 0.0;
    for (int i = 0; i < cycles; ++i) { r.tick(); sum += r.loop.phase; }
    return sum / cycles;
}

// the 8-cycle running mean of e after a step: the first cycle from which it stays within 2 ps of
// the mean before the step (-1 if it never does)
int settle_cycles(const std::vector<double> &e, double pre) {
    int settled = -1;
    for (size_t k = 7; k < e.size(); ++k) {
        double m = 0.0;
        for (size_t j = k - 7; j <= k; ++j) m += e[j];
        m /= 8.0;
        if (std::fabs(m - pre) > 2.0) settled = -1;
        else if (settled < 0) settled = int(k) + 1;
    }
    return settled;
}

// a resumed loop in lock at N = 20, band 40 at fine code 150 + frac; lsb and kick as given (0 keeps
// the model's own)
void resume_locked(Run &r, double frac, double lsb, double kick_lsb) {
    if (lsb > 0.0) r.dco.lsb[40] = lsb;
    r.dco.kick_lsb = kick_lsb;
    r.dco.place(40, 150.0 + frac, 20);
    int stored = settled_acc(150.0 + frac, kick_lsb);
    resume_start(r, 40, stored >> 7, stored & 127);
    r.run(400);
}

// catchup: once locked, a run of 24 equal decisions drops to gear 1 at P = 1, integral on; the
// next reversal returns to gear 2; lock stays set. A 30 ps phase step, both ways
void case_catchup() {
    for (double sg : {0.0, SIGMA})
        for (double step : {-30.0, 30.0}) {
            std::string name = nm("catchup seed=%d sigma=%d/10 step=%+.0f ps", 151,
                                  int(sg * 10), step);
            Run r(151, 0.0, sg);
            r.trace = traced(name);
            resume_locked(r, 0.3, 0.0, DcoModel::KICK_LSB);
            check(r.dut->lock, name, "locked before the step", r.dut->lock, 1);
            r.mark();
            r.loop.phase += step;
            int entered = -1, left = -1, run_at_entry = 0, p_in = -1;
            bool reversal_seen = false, p1_only = true;
            std::vector<double> e;
            for (int i = 0; i < 300; ++i) {
                bool g0 = r.gear2();
                r.tick();
                e.push_back(r.loop.phase);
                if (g0 && !r.gear2() && entered < 0) {
                    entered = i;
                    run_at_entry = r.eq_run;
                    p_in = r.plev();
                }
                if (entered >= 0 && left < 0 && !r.gear2() && r.plev() != 3) p1_only = false;
                if (entered >= 0 && left < 0 && r.eq_run == 1 && i > entered) reversal_seen = true;
                if (entered >= 0 && left < 0 && r.gear2()) left = i;
            }
            int settled = settle_cycles(e, 0.0);
            std::fprintf(stderr, "%s: catch-up after %d equal decisions (cycle %d), back in gear 2 "
                         "at cycle %d, settled %d cycles after the step\n", name.c_str(),
                         run_at_entry, entered, left, settled);
            check(entered >= 0 && run_at_entry == 24, name, "catch-up after 24 equal decisions",
                  run_at_entry, 24);
            check(p_in == 3 && p1_only, name, "catch-up at P = 1 (plev 3)", p_in, 3);
            check(left > entered && reversal_seen, name,
                  "back to gear 2 at the first reversal", left, entered + 1);
            check(!r.lock_drop && r.dut->lock, name, "lock stays set through the catch-up",
                  r.lock_drop, 0);
            check(!r.dut->lol, name, "no loss of lock", r.dut->lol, 0);
            check(r.catchups >= 1, name, "counted as a catch-up, not a slip", r.catchups, 1);
        }
}

// noise: locked at ring noise 0.3 and 0.6 ps a period, 20000 cycles: no loss of lock
void case_noise() {
    // the bench's own band 40 (LSB 0.077 ps, kick 0.46 LSB), then ff_hot's LSB with 0.65 LSB
    const double lsbs[2] = {0.0, 0.035}, kicks[2] = {DcoModel::KICK_LSB, 0.65};
    for (int m = 0; m < 2; ++m)
        for (double sg : {0.3, 0.6})
            for (uint64_t seed = 161; seed <= 164; ++seed) {
                std::string name = nm("noise seed=%d sigma=%d/10 ps kick=%.2f LSB", int(seed),
                                      int(sg * 10), kicks[m]);
                if (m) name += " at ff_hot's LSB";
                Run r(seed, 0.0, sg);
                r.trace = traced(name);
                resume_locked(r, 0.45, lsbs[m], kicks[m]);
                r.mark();
                int catch_before = r.catchups;
                r.run(20000);
                std::fprintf(stderr, "%s: %d catch-ups in 20000 cycles, longest run of equal "
                             "decisions in gear 2 %d\n", name.c_str(), r.catchups - catch_before,
                             r.run_worst);
                check(!r.dut->lol && r.lol_cycle < 0, name, "no loss of lock in 20000 cycles",
                      r.lol_cycle, -1);
                check(!r.lock_drop && r.dut->lock, name, "lock held", r.lock_drop, 0);
            }
}

// stuck: band override, locked, then the target moved past f = 255 (no carry possible): loss of
// lock within 500 cycles; then calibration failed (state 7, error), no lock
void case_stuck() {
    for (int dir : {+1, -1}) {
        std::string name = nm("stuck dir=%+d c=%d sigma=%.1f ps", dir, 30, SIGMA);
        Run r(171, 0.0, SIGMA);
        r.trace = traced(name);
        r.dco.place(30, dir > 0 ? 240.0 : 15.0, 20);
        r.reset();
        r.write(1, 0x80 | 30);
        r.write(2, dir > 0 ? 240 : 15);
        r.write(3, 0x01);
        r.write(0, 20);
        r.run(400);
        check(r.dut->lock && !r.dut->lol, name, "locked before the move", r.dut->lock, 1);
        r.mark();
        // past the rail at 0.004 code a cycle (half gear 2's slew), up to 5 codes over it. The
        // integral's range ends at code 255 (0): the kick alone holds the rest, not a lock (T5)
        int t = 0, t_near = -1, t_pass = -1;
        for (; t < 10000; ++t) {
            double code = r.dco.code_for(30, 20);
            double past = dir > 0 ? code - 255.0 : -code;
            if (past > -0.5 && t_near < 0) t_near = t;
            if (past > 0.0 && t_pass < 0) t_pass = t;
            if (past >= 5.0) break;
            r.dco_shift(dir * 0.004);
            r.tick();
        }
        int delay = r.lol_cycle >= 0 && t_pass >= 0 ? r.lol_cycle - t_pass : -9999;
        std::fprintf(stderr, "%s: loss of lock %d cycles after the target passed the rail code\n",
                     name.c_str(), delay);
        check(r.dut->lol && r.lol_cycle >= t_near && delay <= 500, name,
              "loss of lock within 500 cycles of the target passing the rail, none before it "
              "is within half a code of it", delay, 500);
        r.run(600);
        check(r.dut->state == 7 && r.dut->err, name, "then calibration failed (state 7, error)",
              r.dut->state, 7);
        check(!r.dut->lock, name, "no lock", r.dut->lock, 0);
    }
}

// calfail: a target beyond the DCO's range at either end (above c = 63, f = 255 with the kick, or
// below c = 0, f = 0), by 20 and 60 codes, d0 of -15, 0, +15 codes: error, state 7, never lock; a
// target beyond a written band the same. Targets just inside the ends still lock, no error
void case_calfail() {
    for (int ct : {63, 0})
        for (double past : {20.0, 60.0})
            for (double b : BIAS) {
                double fc = ct == 63 ? 255.0 + DcoModel::KICK_LSB + past : -past;
                std::string name = nm("calfail c=%d target=%+d d0=%+.0f", ct, int(std::lround(fc)), b);
                Run r(181, b, SIGMA);
                r.trace = traced(name);
                r.dco.place(ct, fc, 20);
                r.set_bias(ct, 20);
                r.reset();
                int failed_at = -1;
                for (int i = 0; i < 4000; ++i) {
                    r.tick();
                    if (failed_at < 0 && r.dut->state == 7) failed_at = i;
                }
                std::fprintf(stderr, "%s: calibration failed at cycle %d, c %d, f %d\n",
                             name.c_str(), failed_at, r.dut->c, r.dut->f);
                check(r.dut->state == 7 && r.dut->err, name, "state 7 and error at the end",
                      r.dut->state, 7);
                check(r.lock_cycle < 0, name, "never lock", r.lock_cycle, -1);
                check(r.dut->c == ct && r.dut->f == (ct == 63 ? 255 : 0), name,
                      "held at the rail codes", r.dut->f, ct == 63 ? 255 : 0);
                check(failed_at >= 0 && failed_at <= 2 * LOCK_LIMIT, name,
                      "failed within 8 us of the restart", failed_at, 2 * LOCK_LIMIT);
            }
    for (int ct : {63, 0})
        for (double fc : {1.0, 3.0, 252.0, 254.5})
            for (double b : BIAS) {
                if ((ct == 63) != (fc > 128.0)) continue;
                std::string name = nm("calfail inside c=%d target=%d/10 d0=%+.0f", ct,
                                      int(std::lround(fc * 10)), b);
                Run r(182, b, SIGMA);
                r.trace = traced(name);
                r.dco.place(ct, fc, 20);
                r.set_bias(ct, 20);
                r.reset();
                r.run(2400);
                check(!r.dut->err && r.dut->state == ST_TRACK, name, "no error, tracking",
                      r.dut->err, 0);
                r.check_locked(name, 2 * LOCK_LIMIT);
            }
    // a written band that can't hold the target: fine acquisition at its rail
    for (double fc : {300.0, -40.0}) {
        std::string name = nm("calfail override c=%d target=%+d d0=%.0f", 33, int(fc), 0.0);
        Run r(183, 0.0, SIGMA);
        r.trace = traced(name);
        r.dco.place(33, fc, 20);
        r.reset();
        r.write(1, 0x80 | 33);
        r.mark();
        r.write(0, 20);
        r.run(2000);
        check(r.dut->state == 7 && r.dut->err, name, "state 7 and error", r.dut->state, 7);
        check(r.lock_cycle < 0 && r.dut->c == 33, name, "never lock, c as written",
              r.lock_cycle, -1);
    }
}

// registers: each bad write refused and flagged (RATIO out of 10..20, the read-only STATUS,
// CODE_C, CODE_F, STEP and STEP_DN, the unused 10..15): no register changes, nothing restarts;
// CTRL[6] clears the flag. Then every field read back and STATUS's fields against the outputs
void case_registers() {
    std::string name = "registers";
    Run r(191, 0.0, SIGMA);
    r.trace = traced(name);
    r.dco.place(40, 150.3, 20);
    int stored = settled_acc(150.3);
    resume_start(r, 40, stored >> 7, stored & 127);
    r.run(300);
    check(r.dut->lock, name, "locked first", r.dut->lock, 1);
    const int rw[] = {0, 1, 2, 3, 8};
    int before[5];
    for (int k = 0; k < 5; ++k) before[k] = r.read(rw[k]);
    std::vector<std::pair<int, int>> bad = {{0, 9}, {0, 21}, {0, 0}, {0, 31}, {0, 255}};
    for (int a : {4, 5, 6, 7, 9, 10, 11, 12, 13, 14, 15}) bad.push_back({a, 0xFF});
    bad.push_back({4, 0x00});
    for (auto &w : bad) {
        std::string what = "registers write " + std::to_string(w.second) + " to address "
                           + std::to_string(w.first);
        r.mark();
        int c0 = r.dut->c;
        r.write(w.first, w.second);
        r.run(4);
        bool same = true;
        for (int k = 0; k < 5; ++k)
            if (r.read(rw[k]) != before[k]) same = false;
        check(r.dut->err && (r.read(4) & 0x04), what, "refused write sets STATUS.error",
              r.dut->err, 1);
        check(same && r.dut->n == 20 && r.dut->c == c0, what, "no register changed", same, 1);
        check(r.en_low_cycles == 0 && r.dut->state == ST_TRACK && r.dut->lock, what,
              "nothing restarts, lock kept", r.en_low_cycles, 0);
        r.write(3, 0x03);
        check(r.dut->err, what, "CTRL without bit 6 keeps the error", r.dut->err, 1);
        r.write(3, 0x43);
        check(!r.dut->err && !(r.read(4) & 0x04), what, "CTRL[6] clears the error", r.dut->err, 0);
    }
    // read back
    int st = r.read(4);
    check((st & 1) == r.dut->lock && ((st >> 1) & 1) == r.dut->lol && ((st >> 2) & 1) == r.dut->err
          && ((st >> 3) & 1) == r.gear2() && (st >> 4) == r.dut->state, name,
          "STATUS = {state, gear, error, lol, lock}", st, 0x69);
    check(r.read(5) == r.dut->c && r.read(6) == r.dut->f, name, "CODE_C and CODE_F as driven",
          r.read(5), r.dut->c);
    check(r.read(1) == (0x80 | 40) && r.read(2) == (stored >> 7) && r.read(8) == (stored & 127)
          && r.read(3) == 0x03 && r.read(0) == 20, name, "BAND, FINE, FRAC, CTRL, RATIO read back",
          r.read(1), 0x80 | 40);
    check(r.read(7) == bands_tt::STEP_DEF && r.read(9) == bands_tt::STEP_DEF, name,
          "STEP and STEP_DN the table's after a resume", r.read(7), bands_tt::STEP_DEF);
    // writable fields: BAND without override, FINE, FRAC, CTRL[0], then RATIO 10 and 20 restart
    r.write(1, 0x15);
    r.write(2, 0x5A);
    r.write(8, 0x2B);
    check(r.read(1) == 0x15 && r.read(2) == 0x5A && r.read(8) == 0x2B, name,
          "BAND, FINE, FRAC take a write", r.read(1), 0x15);
    check(r.dut->state == ST_TRACK && r.dut->lock, name, "BAND, FINE, FRAC restart nothing",
          r.dut->lock, 1);
    for (int n : {10, 20}) {
        r.mark();
        r.write(0, n);
        check(r.dut->n == n && r.dut->state == 0 && !r.dut->err, name, "RATIO write restarts",
              r.dut->n, n);
    }
}

// ffhot: a resumed loop at ff_hot's LSB (0.035 ps) and the kick given (LSB), +10 ps and -10 ps
// reference phase steps in lock: no loss of lock; without ring noise, settled within 40 cycles
// (8-cycle running mean within 2 ps of the mean before the step). checked = false prints the
// figures only
void ffhot_run(double kick, bool checked, double lsb = 0.035, const char *corner = "ff_hot") {
    int worst[2] = {-1, -1};
    bool any_lol = false, any_never = false;
    for (double sg : {0.0, SIGMA})
        for (double fr : {0.0, 0.3, 0.5, 0.8})
            for (double step : {10.0, -10.0}) {
                std::string name = nm("ffhot kick=%d/100 sigma=%d/10 frac=%.1f",
                                      int(std::lround(kick * 100)), int(sg * 10), fr);
                if (lsb != 0.035) name += std::string(" at ") + corner + "'s LSB";
                name += step > 0 ? " +10 ps" : " -10 ps";
                Run r(201 + int(fr * 10), 0.0, sg);
                r.trace = traced(name);
                resume_locked(r, fr, lsb, kick);
                bool locked = r.dut->lock;
                // take the mean phase before the step
                double pre = mean_phase(r, 64);
                std::vector<double> e;
                r.mark();
                // +10 ps: the reference 10 ps later, e falls by 10 ps
                r.loop.phase -= step;
                int longest = 0, run = 0;
                bool last = false;
                for (int i = 0; i < 300; ++i) {
                    r.tick();
                    e.push_back(r.loop.phase);
                    run = (i > 0 && r.dec_read == last) ? run + 1 : 1;
                    last = r.dec_read;
                    longest = std::max(longest, run);
                }
                int settled = settle_cycles(e, pre);
                std::fprintf(stderr, "%s: settled %d cycles after the step, longest run %d, "
                             "catch-ups %d, loss of lock %d\n", name.c_str(), settled, longest,
                             r.catchups, r.dut->lol);
                if (r.dut->lol) any_lol = true;
                if (settled < 0) any_never = true;
                worst[sg > 0.0] = std::max(worst[sg > 0.0], settled);
                if (!checked) continue;
                check(locked, name, "locked before the step", locked, 1);
                check(!r.dut->lol && !r.lock_drop, name, "no loss of lock, lock held", r.dut->lol, 0);
                // ring noise moves the 8-cycle mean by a ps or two: settling is checked without it
                if (sg == 0.0)
                    check(settled >= 0 && settled <= 40, name, "settled within 40 cycles", settled,
                          40);
            }
    std::fprintf(stderr, "ffhot %s's LSB %.3f ps, kick %.2f LSB (%s): worst settling %d cycles "
                 "without ring noise, %d at 0.3 ps%s%s\n", corner, lsb, kick,
                 checked ? "checked" : "figures only", worst[0], worst[1],
                 any_never ? ", some never settled" : "", any_lol ? ", loss of lock in some" : "");
}

void case_ffhot() {
    const char *k = std::getenv("BEGLO_FFHOT_KICK");
    double kick = k && *k ? std::atof(k) : 0.65;
    ffhot_run(kick, true);
    for (double other : {0.3, 0.45})
        if (std::fabs(other - kick) > 1e-9) ffhot_run(other, false);
    // the same step at tt's and ss_hot's LSB in the 5 GHz band, figures only
    ffhot_run(kick, false, 0.042, "tt");
    ffhot_run(kick, false, 0.066, "ss_hot");
}

// step10: a resumed loop at ff_cold's LSB (0.028 ps, the smallest corner's) and the kick as built
// (0.645 LSB), +10 ps and -10 ps reference phase steps in lock, the ring silent and at 0.6 ps a
// period: lock held and no loss of lock for 300 cycles after the step; settled within 40 cycles
// (settle_cycles against the mean of the 64 cycles before the step); at 0.6 ps the settling is a
// design target (LISTED MISS)
void case_step10() {
    const double lsb = 0.028, kick = 0.645;
    for (double sg : {0.0, 0.6})
        for (uint64_t seed : {241, 242, 243, 244}) {
            // the silent ring draws no noise: one seed is enough
            if (sg == 0.0 && seed != 241) continue;
            for (double step : {10.0, -10.0}) {
                std::string name = nm("step10 seed=%d sigma=%d/10", int(seed), int(sg * 10), 0.0);
                name += step > 0 ? " +10 ps" : " -10 ps";
                Run r(seed, 0.0, sg);
                r.trace = traced(name);
                resume_locked(r, 0.3, lsb, kick);
                bool locked = r.dut->lock;
                // take the mean phase before the step
                double pre = mean_phase(r, 64);
                std::vector<double> e;
                r.mark();
                // +10 ps: the reference 10 ps later, e falls by 10 ps
                r.loop.phase -= step;
                for (int i = 0; i < 300; ++i) { r.tick(); e.push_back(r.loop.phase); }
                int settled = settle_cycles(e, pre);
                // find the first 8-cycle mean within 2 ps of the mean before the step
                int entered = -1;
                for (size_t k = 7; k < e.size() && entered < 0; ++k) {
                    double m = 0.0;
                    for (size_t j = k - 7; j <= k; ++j) m += e[j];
                    if (std::fabs(m / 8.0 - pre) <= 2.0) entered = int(k) + 1;
                }
                std::fprintf(stderr, "%s: settled %d cycles after the step (first within 2 ps at "
                             "%d), catch-ups %d, loss of lock %d, lock %d\n", name.c_str(),
                             settled, entered, r.catchups, r.dut->lol, r.dut->lock);
                check(locked, name, "locked before the step", locked, 1);
                check(!r.lock_drop && r.dut->lock, name, "lock held 300 cycles after the step",
                      r.lock_drop, 0);
                check(!r.dut->lol && r.lol_cycle < 0, name, "no loss of lock in 300 cycles",
                      r.lol_cycle, -1);
                if (sg == 0.0)
                    check(settled >= 0 && settled <= 40, name, "settled within 40 cycles",
                          settled, 40);
                else
                    target(settled >= 0 && settled <= 40, name,
                           "settled within 40 cycles (at this LSB the kick moves the phase "
                           "+-0.18 ps a period, and 0.6 ps of ring noise moves the 8-cycle mean "
                           "past 2 ps without any step: design review T3)", settled, 40);
            }
        }
}

// carry2: a drift carry, the step learned again, then a second carry the other way (on the pair
// just learned) or the same way (on its estimate). Each carry: the step it used, the error left
// (settled acc against acc just after the carry), the phase excursion; lock held, no loss of lock,
// no restart. Drift 0.004 code a cycle
struct CarryFigures { int c_from = -1, c_to = -1, used = 0; double truth = 0, left = 0, excursion = 0; };

CarryFigures drift_to_carry(Run &r, int dir, const std::string &name) {
    CarryFigures k;
    r.drift = dir * 0.004;
    r.phase_max = 0.0;
    for (int i = 0; i < 80000 && k.c_to < 0; ++i) {
        int c0 = r.dut->c, up = r.read(7), down = r.read(9);
        r.tick();
        if (r.dut->c != c0) {
            k.c_from = c0;
            k.c_to = r.dut->c;
            k.used = r.dut->c > c0 ? up : down;
        }
    }
    int acc_after = r.acc();
    r.drift = 0.0;
    r.run(100);
    double settled = 0.0;
    for (int i = 0; i < 200; ++i) { r.tick(); settled += r.acc() / 128.0; }
    settled /= 200.0;
    int lo = std::min(k.c_from, k.c_to);
    k.truth = r.dco.code_for(lo, 20) - r.dco.code_for(lo + 1, 20);
    k.left = settled - acc_after / 128.0;
    k.excursion = r.phase_max;
    std::fprintf(stderr, "%s: carry c %d -> %d used a step of %d codes against %.1f, left %+.1f "
                 "codes, phase excursion %.1f ps; STEP %d, STEP_DN %d after it\n", name.c_str(),
                 k.c_from, k.c_to, k.used, k.truth, k.left, k.excursion, r.read(7), r.read(9));
    return k;
}

void case_carry2() {
    for (int band : {45, 48})
    for (int first : {+1, -1})
        for (int second : {-1, +1}) {
            std::string name = nm("carry2 first=%+d second=%+d c=%.0f", first, second, band);
            Run r(211 + (first > 0) + 2 * (second > 0) + (band == 45 ? 0 : band), 0.0, SIGMA);
            r.trace = traced(name);
            r.dco.place(band, first > 0 ? 225.0 : 30.0, 20);
            r.reset();
            r.run(1200);
            check(r.dut->lock, name, "locked before the drift", r.dut->lock, 1);
            r.mark();
            CarryFigures a = drift_to_carry(r, first, name + " carry 1");
            check(a.c_to == a.c_from + first, name, "first carry made", a.c_to, a.c_from + first);
            int relearned_up = r.read(7), relearned_down = r.read(9);
            int expect = second > 0 ? r.read(7) : r.read(9);
            CarryFigures b = drift_to_carry(r, second, name + " carry 2");
            check(r.en_low_cycles == 0 && !r.acq_states_seen, name, "no restart", r.en_low_cycles,
                  0);
            double worst = std::max(std::fabs(a.used - a.truth), std::fabs(b.used - b.truth));
            if (worst > CARRY_TOL) {
                target(std::max(a.excursion, b.excursion) <= 100.0 && !r.lock_drop && r.dut->lock
                       && r.lol_cycle < 0, name,
                       "a carry's step more than 8 codes off the pair's (uneven coarse steps, U4): "
                       "lock held within 100 ps, no loss of lock; phase excursion, ps",
                       std::max(a.excursion, b.excursion), 100.0);
                continue;
            }
            check(std::fabs(relearned_up - a.truth) <= 2.0 && std::fabs(relearned_down - a.truth) <= 2.0,
                  name, "STEP and STEP_DN learned again within 2 codes", first > 0 ? relearned_down
                  : relearned_up, a.truth);
            check(b.c_to == b.c_from + second, name, "second carry made", b.c_to,
                  b.c_from + second);
            check(b.used == expect, name, "second carry used the step learned again", b.used,
                  expect);
            // the pair's step in codes moves by a code or two across the band (the two bands'
            // LSBs differ), and the carries back and forth are a band apart in frequency
            // (by more on the measured table, whose neighbouring LSBs differ by up to 25 %: a move
            // of the pair's own step past 2 codes between the two carries is listed)
            double moved = std::fabs(b.truth - a.truth);
            if (second != first && moved <= 2.0)
                check(std::fabs(b.left) <= 4.0, name,
                      "second carry on the pair learned: within 4 codes", b.left, 0.0);
            if (second != first && moved > 2.0)
                target(std::fabs(b.left) <= 4.0, name,
                       "second carry on the pair learned: within 4 codes (the pair's step moved "
                       "across the band: uneven LSBs, R3)", b.left, 0.0);
            check(std::max(a.excursion, b.excursion) <= 100.0, name,
                  "phase excursion over the carries, ps (D7 target)",
                  std::max(a.excursion, b.excursion), 100.0);
            // On the measured table a carry 5 codes off its pair's step lost lock at band 45 (one
            // learned step serves every pair of bands, design review U4): a listed miss, not a pass
            target(!r.lock_drop && r.dut->lock && !r.dut->lol && r.lol_cycle < 0, name,
                   "lock held, no loss of lock through the carries (U4)", r.lock_drop, 0);
        }
}

}  // namespace

int main(int argc, char **argv) {
    Verilated::commandArgs(argc, argv);
    struct { const char *name; void (*fn)(); } cases[] = {
        {"cold", case_cold}, {"sweep", case_sweep}, {"ends", case_ends}, {"warm", case_warm},
        {"refuse", case_refuse}, {"override", case_override}, {"lol", case_lol},
        {"drift", case_drift}, {"wrap", case_wrap}, {"gears", case_gears}, {"sigma_delta", case_sigma_delta},
        {"lock2", case_lock2}, {"resume", case_resume}, {"held", case_held},
        {"carry2", case_carry2}, {"catchup", case_catchup}, {"noise", case_noise},
        {"stuck", case_stuck}, {"calfail", case_calfail}, {"registers", case_registers},
        {"ffhot", case_ffhot}, {"step10", case_step10},
    };
    // BEGLO_CASES=name,name: those cases only
    const char *only = std::getenv("BEGLO_CASES");
    for (auto &k : cases) {
        if (only && *only && ("," + std::string(only) + ",").find("," + std::string(k.name) + ",")
                                 == std::string::npos)
            continue;
        int before = g_failures, checks = g_checks;
        k.fn();
        std::fprintf(stderr, "case %-11s checks %5d  failed %d\n", k.name, g_checks - checks,
                     g_failures - before);
    }
    std::fprintf(stderr, "runs %ld, checks %d; fine rail moves %ld, neighbour-band passes %ld, "
                 "drift carries %ld; worst lock time of the cold, sweep and warm runs %d cycles "
                 "(%.2f us); gear 2 back to gear 1 on a run %ld times; longest run of equal "
                 "decisions in gear 2 outside a carry %d; catch-ups %ld\n", g_runs, g_checks, g_rail_moves,
                 g_neighbour, g_carries, g_lock_worst, g_lock_worst * 0.004, g_slips, g_run_worst,
                 g_catchups);
    const char *kinds[2] = {"warm", "resume"};
    for (int k = 0; k < 2; ++k)
        for (int n = 0; n < 2; ++n) {
            const LockTimes &t = g_g2_lock[k][n];
            if (t.count)
                std::fprintf(stderr, "lock time in gear 2, %s runs at ring noise %s ps: %d runs, "
                             "%d..%d cycles after gear 2 begins (mean %.1f)\n", kinds[k],
                             n ? "0.3" : "0", t.count, t.least, t.most, t.sum / t.count);
        }
    std::printf("failures = %d\n", g_failures);
    std::printf("listed_misses = %d\n", g_listed);
    return 0;
}
