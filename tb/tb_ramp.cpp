// tb_ramp: the temperature ramp on a measured DCO table
#include "Vbeglo_ctrl.h"
#include "Vbeglo_ctrl___024root.h"
#include "verilated.h"
#include "dco_model.h"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <memory>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

constexpr int BANDS = 64;
constexpr int CODES = 256;
constexpr int ST_FAIL = 7;
constexpr double GUARD_HI = 247.0;     // beglo_ctrl's drift carry up at acc's integer part >= 247
constexpr double GUARD_LO = 8.0;       // and down at <= 8
constexpr double G2_SLEW = 1.0 / 128;  // gear 2's integral: 2^-7 code a cycle at most
constexpr int LOCK_LIMIT = 2500;       // cycles from reset (10 us) for the cold start's lock flag
constexpr int LEAD = 256;              // cycles in lock before the ramp starts
constexpr int HOLD = 4096;             // cycles held at the ramp's end
constexpr double PAST = 24.0;          // codes the ramp runs on past the second carry's guard
constexpr long REPORT = 65536;         // cycles between progress lines
constexpr int CARRY_LINES = 8;         // band changes reported one by one
constexpr double SHARE_TOP = 4.0;      // shares searched for the guards (the move extended beyond the other end)

// A run that can't make its figures (exit 1), and a table or an argument that is wrong (exit 2)
struct Failed : std::runtime_error {
    using std::runtime_error::runtime_error;
};
struct BadInput : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// The DCO as a table: every band's period (ps) at f = 0..255, here at the corner's temperature and
// there at the other end for a few bands; s (0..1) is the ramp's share of the move
struct Table {
    int ratio = 0;
    long seed = -1;
    double kick_ps = NAN, d0_ps = NAN, m_ps = NAN, w_ps = NAN;
    std::vector<double> here[BANDS], there[BANDS];

    double period(int c, int f, double s) const {
        if (s == 0.0) return here[c][f];
        if (there[c].empty())
            throw Failed("band " + std::to_string(c) + " has no period at the other end");
        return here[c][f] + s * (there[c][f] - here[c][f]);
    }
    // the real code of band c whose period less half the kick (its mean in lock) is Tref / N; the
    // end slopes beyond 0..255
    double code(int c, double s) const {
        double tgt = DcoModel::T_REF / ratio + 0.5 * kick_ps;
        double p0 = period(c, 0, s), p255 = period(c, CODES - 1, s);
        if (tgt >= p0) return -(tgt - p0) / (p0 - period(c, 1, s));
        if (tgt <= p255) return CODES - 1 + (p255 - tgt) / (period(c, CODES - 2, s) - p255);
        int lo = 0, hi = CODES - 1;
        while (hi - lo > 1) {
            int mid = (lo + hi) / 2;
            (period(c, mid, s) > tgt ? lo : hi) = mid;
        }
        double pl = period(c, lo, s), ph = period(c, hi, s);
        return lo + (pl - tgt) / (pl - ph);
    }
    // the share s in 0..top at which band c's code, moving in direction dir, reaches want; -1 if
    // it does not by top
    double share_for(int c, double want, double top, int dir) const {
        auto past = [&](double s) { return (code(c, s) - want) * dir >= 0.0; };
        if (!past(top)) return -1.0;
        double lo = 0.0, hi = top;
        for (int i = 0; i < 60; ++i) (past((lo + hi) / 2) ? hi : lo) = (lo + hi) / 2;
        return hi;
    }
};

std::string where(const std::string &path, int ln) { return path + " line " + std::to_string(ln); }

// Read the table file: "# ..." comments; one each of "ratio N", "kick_ps K" (kick = 1 shortens the
// period by K), "d0_ps D" (restart latency), "m_ps M" (detector threshold), "w_ps W" (ring noise,
// rms a reference period), "seed S"; "here C p0 .. p255" for every band, "there C p0 .. p255" for
// the bands measured at the other end; periods in ps, falling with f
Table read_table(const std::string &path) {
    std::ifstream in(path);
    if (!in) throw BadInput("cannot read the table " + path);
    Table t;
    std::string line;
    int ln = 0;
    while (std::getline(in, line)) {
        ++ln;
        // skip comments and blank lines
        std::istringstream is(line);
        std::string key;
        if (!(is >> key) || key[0] == '#') continue;
        if (key == "here" || key == "there") {
            // read one band's 256 periods and check them
            int c = -1;
            if (!(is >> c) || c < 0 || c >= BANDS) throw BadInput(where(path, ln) + ": no band 0..63");
            auto &v = (key == "here" ? t.here : t.there)[c];
            if (!v.empty()) throw BadInput(where(path, ln) + ": band " + std::to_string(c) + " given twice");
            double p;
            while (is >> p) v.push_back(p);
            if (!is.eof()) throw BadInput(where(path, ln) + ": not a number");
            if (v.size() != CODES)
                throw BadInput(where(path, ln) + ": " + std::to_string(v.size()) + " periods, not 256");
            for (int f = 0; f < CODES; ++f)
                if (!std::isfinite(v[f]) || v[f] <= 0.0 || (f > 0 && v[f] >= v[f - 1]))
                    throw BadInput(where(path, ln) + ": periods not positive and falling with f");
            continue;
        }
        // read a scalar, once
        double x;
        if (!(is >> x) || !std::isfinite(x)) throw BadInput(where(path, ln) + ": " + key + " needs a number");
        std::string rest;
        if (is >> rest) throw BadInput(where(path, ln) + ": more than one value");
        auto once = [&](bool unset) {
            if (!unset) throw BadInput(where(path, ln) + ": " + key + " given twice");
        };
        bool whole = x == std::floor(x);
        if (key == "ratio") { once(t.ratio == 0); t.ratio = whole ? int(x) : -1; }
        else if (key == "seed") { once(t.seed < 0); t.seed = whole && x >= 0 ? long(x) : -2; }
        else if (key == "kick_ps") { once(std::isnan(t.kick_ps)); t.kick_ps = x; }
        else if (key == "d0_ps") { once(std::isnan(t.d0_ps)); t.d0_ps = x; }
        else if (key == "m_ps") { once(std::isnan(t.m_ps)); t.m_ps = x; }
        else if (key == "w_ps") { once(std::isnan(t.w_ps)); t.w_ps = x; }
        else throw BadInput(where(path, ln) + ": unknown key " + key);
    }
    // check that nothing is missing
    if (t.ratio < 10 || t.ratio > 20) throw BadInput(path + ": ratio missing or not 10..20");
    if (t.seed < 0) throw BadInput(path + ": seed missing, negative or not whole");
    if (!(t.kick_ps >= 0.0) || std::isnan(t.d0_ps) || std::isnan(t.m_ps) || !(t.w_ps >= 0.0))
        throw BadInput(path + ": kick_ps, d0_ps, m_ps or w_ps missing (or kick, w negative)");
    int far = 0;
    for (int c = 0; c < BANDS; ++c) {
        if (t.here[c].empty()) throw BadInput(path + ": band " + std::to_string(c) + " has no here row");
        far += !t.there[c].empty();
    }
    if (!far) throw BadInput(path + ": no band at the other end");
    return t;
}

// beglo_ctrl against the table's DCO and the logic bench's detector, one reference cycle a tick
class Bench {
public:
    explicit Bench(const Table &tab)
        : t(tab), ctx(new VerilatedContext), dut(new Vbeglo_ctrl(ctx.get())), unused(),
          loop(unused, uint64_t(tab.seed), tab.d0_ps - tab.m_ps, tab.w_ps) {
        dut->clk_ref = 0; dut->rst_n = 0; dut->dec = 0; dut->we = 0; dut->addr = 0; dut->wdata = 0;
        dut->eval();
    }
    ~Bench() { dut->final(); }

    void tick() {
        // compare at the ref rise; the logic reads the last fall's capture
        bool cmp = loop.edge(dut->en);
        bool restarted = loop.enr && !was_enr;
        was_enr = loop.enr;
        dec_read = loop.dec_held;
        dut->dec = dec_read;
        dut->clk_ref = 1;
        dut->eval();
        // run the cycle on the table's period, the latch's two-sided kick in it
        double kick = Loop::kick_frac(dut->kick_en, loop.dec_held, cmp);
        loop.cycle_with(dut->n, t.period(dut->c, dut->f, s) - t.kick_ps * kick, restarted);
        dut->clk_ref = 0;
        dut->eval();
        loop.dec_held = cmp;
        ++cyc;
    }
    void write(int addr, int data) {
        dut->we = 1; dut->addr = addr; dut->wdata = data;
        tick();
        dut->we = 0;
    }
    int read(int addr) { dut->addr = addr; dut->eval(); return dut->rdata; }
    bool catchup() const { return dut->rootp->beglo_ctrl__DOT__catchup; }
    bool gear2() const { return dut->rootp->beglo_ctrl__DOT__gear; }
    double acc_code() const { return dut->rootp->beglo_ctrl__DOT__acc / 128.0; }

    const Table &t;
    std::unique_ptr<VerilatedContext> ctx;
    std::unique_ptr<Vbeglo_ctrl> dut;
    DcoModel unused;      // Loop's own DCO, never read: cycle_with takes the table's period
    Loop loop;
    double s = 0.0;       // the ramp's share of the move
    long cyc = 0;
    bool was_enr = false, dec_read = false;
};

int run(const std::string &path, int rate_log2) {
    // read the table
    Table t = read_table(path);
    int there = 0;
    for (int c = 0; c < BANDS; ++c) there += !t.there[c].empty();
    std::fprintf(stderr, "tb_ramp: table %s: N = %d, kick %.4f ps, d0 %.1f ps, m %.2f ps, w %.3f ps, "
                 "seed %ld; %d bands at the other end\n", path.c_str(), t.ratio, t.kick_ps, t.d0_ps,
                 t.m_ps, t.w_ps, t.seed, there);

    // start cold: reset, then the logic acquires at the reset ratio 20 (or the table's, written)
    Bench b(t);
    b.dut->rst_n = 0;
    b.dut->eval();
    for (int i = 0; i < 3; ++i) b.tick();
    b.dut->rst_n = 1;
    b.tick();
    b.tick();
    if (t.ratio != 20) b.write(0, t.ratio);
    while (!b.dut->lock) {
        if (b.dut->state == ST_FAIL) throw Failed("the cold start's calibration failed (state 7)");
        if (b.cyc >= LOCK_LIMIT)
            throw Failed("no lock within " + std::to_string(LOCK_LIMIT) + " cycles of the reset");
        b.tick();
    }
    int c0 = b.dut->c;
    std::fprintf(stderr, "tb_ramp: cold start locked at cycle %ld (%.3f us), c = %d, f = %d, "
                 "band step %d up, %d down\n", b.cyc, b.cyc * 0.004, c0, int(b.dut->f), b.read(7),
                 b.read(9));

    // hold lock LEAD cycles at the corner's temperature
    bool lock_held = true;
    for (int i = 0; i < LEAD; ++i) {
        b.tick();
        lock_held = lock_held && b.dut->lock;
    }

    // place the ramp's end: two carries' guard in the next band and PAST codes on, at most the other end
    if (t.there[c0].empty())
        throw BadInput("band " + std::to_string(c0) + ", the lock's, has no period at the other end");
    double full = t.code(c0, 1.0) - t.code(c0, 0.0);
    if (std::fabs(full) < 1.0)
        throw BadInput("the other end moves the lock band's code by less than one code");
    int dir = full > 0 ? 1 : -1;
    int c2 = c0 + dir;
    double s_end = 1.0, need = NAN;
    if (c2 < 0 || c2 >= BANDS) {
        std::fprintf(stderr, "tb_ramp: no band beyond %d: one carry's guard at most\n", c0);
    } else {
        if (t.there[c2].empty())
            throw BadInput("band " + std::to_string(c2) + ", the first carry's, has no period at the other end");
        double s1 = t.share_for(c0, dir > 0 ? GUARD_HI : GUARD_LO, SHARE_TOP, dir);
        double s2 = t.share_for(c2, (dir > 0 ? GUARD_HI : GUARD_LO) + dir * PAST, SHARE_TOP, dir);
        if (s2 > 0.0) {
            need = std::fabs(t.code(c0, s2) - t.code(c0, 0.0));
            s_end = std::min(1.0, s2);
        }
        std::fprintf(stderr, "tb_ramp: the other end moves band %d's code by %+.1f codes; the first "
                     "carry's guard at share %.3f, the second's (band %d) and %g codes on at %.3f "
                     "(%.1f codes)%s\n", c0, full, s1, c2, PAST, s2, need,
                     s2 > 1.0 || s2 < 0.0 ? ": beyond the other end, where the ramp stops" : "");
    }
    // time the ramp: rate codes a cycle of the lock band's code, on average over the whole move
    double rate = std::ldexp(1.0, -rate_log2);
    double ds = rate / std::fabs(full);
    double span = std::fabs(t.code(c0, s_end) - t.code(c0, 0.0));
    long ramp_cycles = long(std::ceil(s_end / ds));
    std::fprintf(stderr, "tb_ramp: ramp of %.6g code a cycle (%.3g of gear 2's slew) to share %.3f "
                 "(%.1f codes, %ld cycles, %.1f us), then %d cycles held\n", rate, rate / G2_SLEW,
                 s_end, span, ramp_cycles, ramp_cycles * 0.004, HOLD);

    // ramp, then hold, watching carries, phase, decisions, lock and loss of lock
    int carries = 0, longest = 0, runlen = 0, catchups = 0;
    long gear1 = 0;
    double excursion = 0.0;
    bool last = false, lol = false, was_catch = b.catchup();
    long start = b.cyc;
    // BEGLO_RAMP_TRACE=FROM:TO traces those ramp cycles on standard error
    long trace_from = -1, trace_to = -2;
    if (const char *tr = std::getenv("BEGLO_RAMP_TRACE")) std::sscanf(tr, "%ld:%ld", &trace_from, &trace_to);
    for (long k = 1; k <= ramp_cycles + HOLD; ++k) {
        b.s = std::min(s_end, k * ds);
        int c_before = b.dut->c, up = b.read(7), down = b.read(9);
        try {
            b.tick();
        } catch (const Failed &err) {
            throw Failed(std::string(err.what()) + " at ramp cycle " + std::to_string(k) + " (share "
                         + std::to_string(b.s) + ", " + std::to_string(carries) + " band changes so far"
                         + (lol ? ", after loss of lock" : "") + ")");
        }
        runlen = (k > 1 && b.dec_read == last) ? runlen + 1 : 1;
        last = b.dec_read;
        longest = std::max(longest, runlen);
        excursion = std::max(excursion, std::fabs(b.loop.phase));
        lock_held = lock_held && b.dut->lock;
        if (b.dut->lol && !lol)
            std::fprintf(stderr, "tb_ramp: loss of lock at ramp cycle %ld (share %.3f), c = %d, e - m "
                         "%+.1f ps\n", k, b.s, int(b.dut->c), b.loop.phase);
        lol = lol || b.dut->lol;
        if (b.catchup() && !was_catch) ++catchups;
        was_catch = b.catchup();
        if (!b.gear2()) ++gear1;
        // report each carry: the step the logic used against the table's at this share
        if (b.dut->c != c_before && ++carries <= CARRY_LINES) {
            int c_new = b.dut->c;
            double truth = t.there[c_new].empty() ? NAN : std::fabs(t.code(c_before, b.s) - t.code(c_new, b.s));
            std::fprintf(stderr, "tb_ramp: carry %d at ramp cycle %ld (share %.3f): c %d -> %d, step "
                         "%d used against %.1f, largest |e - m| so far %.1f ps\n", carries, k, b.s,
                         c_before, c_new, c_new > c_before ? up : down, truth, excursion);
        }
        if (k >= trace_from && k <= trace_to)
            std::fprintf(stderr, "%7ld c=%2d f=%3d acc=%7.2f g2=%d catch=%d dec=%d lock=%d lol=%d "
                         "e-m=%9.2f\n", k, int(b.dut->c), int(b.dut->f), b.acc_code(), int(b.gear2()),
                         int(b.catchup()), int(b.dec_read), int(b.dut->lock), int(b.dut->lol), b.loop.phase);
        if (k % REPORT == 0)
            std::fprintf(stderr, "tb_ramp: ramp cycle %ld: share %.3f, c = %d, acc %.2f, e - m %+.1f ps, "
                         "lock %d\n", k, b.s, int(b.dut->c), b.acc_code(), b.loop.phase,
                         int(b.dut->lock));
    }
    std::fprintf(stderr, "tb_ramp: done at ramp cycle %ld: c = %d, f = %d, lock %d, loss of lock %d; "
                 "%d catch-ups, %ld cycles in gear 1; band step %d up, %d down\n", b.cyc - start,
                 int(b.dut->c), int(b.dut->f), int(b.dut->lock), int(b.dut->lol), catchups, gear1,
                 b.read(7), b.read(9));

    // print the figures
    std::printf("ramp_rate_codes = %.10g\n", rate);
    std::printf("ramp_rate_share = %.10g\n", rate / G2_SLEW);
    std::printf("ramp_span_codes = %.6g\n", span);
    std::printf("ramp_full_codes = %.6g\n", std::fabs(full));
    if (!std::isnan(need)) std::printf("ramp_need_codes = %.6g\n", need);
    std::printf("ramp_end_share = %.6g\n", s_end);
    std::printf("ramp_carries = %d\n", carries);
    std::printf("ramp_excursion_ps = %.6g\n", excursion);
    std::printf("ramp_longest_run = %d\n", longest);
    std::printf("ramp_lock = %d\n", int(lock_held));
    std::printf("ramp_lol = %d\n", int(lol));
    return 0;
}

}  // namespace

int main(int argc, char **argv) {
    Verilated::commandArgs(argc, argv);
    // take the table and the rate (2^-K code a cycle; K = 9 unless given)
    if (argc < 2 || argc > 3) {
        std::fprintf(stderr, "usage: %s TABLE [K]   (ramp of 2^-K code a reference cycle, K = 9)\n", argv[0]);
        return 2;
    }
    int k = argc == 3 ? std::atoi(argv[2]) : 9;
    if (k < 7 || k > 16) {
        std::fprintf(stderr, "tb_ramp: FAILED: K = %s is outside 7..16\n", argc == 3 ? argv[2] : "");
        return 2;
    }
    try {
        return run(argv[1], k);
    } catch (const Failed &err) {
        std::fprintf(stderr, "tb_ramp: FAILED: %s\n", err.what());
        return 1;
    } catch (const BadInput &err) {
        std::fprintf(stderr, "tb_ramp: FAILED: %s\n", err.what());
        return 2;
    }
}
