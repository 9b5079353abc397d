#!/usr/bin/env python3
"""Bench `div`: the programmable divider (cells/div.sp over div_tspc and div_cnt) at one corner.

Each case is a plain ngspice transient of one divider: en rises while clk is low, the first rising
clk edge (an ideal square wave, 10 ps edges) follows T_SETUP later, and the run lasts until three fb
periods have passed. Edges are read at vdd/2 from the written waveform. A case divides right when fb
rises first N clk periods after the first clk edge after en (edges counted from that one as 0: on
edge N), then on edges 2N and 3N, with no other rising edge, each within one clk period after its
clk edge. (dco_core's first out rise after enr is the restart's own edge: cells/div.sp says why the
first fb comes N periods after it.)

Figures (standard output, `name = number`):
  fmax_ghz      highest clk frequency at which N = 10 and N = 20 both divide right, on a 0.25 GHz
                grid from 3 to 20 GHz, found by bisection (six or seven frequencies; N = 20 is run
                only where N = 10 passed, since N = 10 failed first at every corner of the CI run
                on record); 0 when nothing from 3 GHz up passes. Where passing falls with the clock
                this is the figure that the former walk in 1 GHz and then 0.25 GHz steps found from
                6 GHz up, with 10 to 15 frequencies.
  count_errors  cases that divide wrong among N = 10..20 at 5.0 GHz and N = 10 at 2.5 GHz
  latency_ps    first fb rise less the first clk rise less N clk periods, N = 20, 5 GHz: the
                divider's part of the restart latency d0 (clk edge to fb edge)
  power_uw      the divider's supply power at 5 GHz, N = 20, over two whole fb periods after the first

Runs under `signoff sim signoff/beglo.toml div --corner C` ($SIGNOFF_HEADER, $SIGNOFF_NETLIST,
$SIGNOFF_DIR, $SIGNOFF_VDD), or by hand with those variables set. Every file goes to $SIGNOFF_DIR;
progress goes to standard error; any failed simulation or missing edge exits non-zero.
"""
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.getcwd()                       # signoff starts a command bench in the project root
RUN = HEADER = NETLIST = None            # from signoff's environment, in main()
VDD = 0.7

T_EN = 300e-12        # en rises here (5 ps ramp), clk low before
T_SETUP = 10e-12      # en (50 %) to the first rising clk edge (50 %): in dco_core the first out rise
                      # follows enr through the ring's enable NAND and the out inverter
T_EDGE = 10e-12       # clk rise and fall, 0-100 %, about the ring's own edges
C_FB = 1.15e-15       # on fb: the route to the PFD (1 fF, cells/beglo.sp) and the PFD's input inverter
                      # (2+2 fins at l=20n, about 0.15 fF); the cell carries fb's local wire
TMAX = 4e-12          # largest time step (trap); edges are interpolated at vdd/2
F_GRID = [3.0e9 + 0.25e9 * k for k in range(69)]   # fmax's grid: 3 .. 20 GHz in 0.25 GHz steps
SIDE = 2              # count cases run side by side
T_RAMP = 50e-12       # supply and ratio inputs ramp up from 0 at the start: the run begins with
                      # 'uic' (no operating point), the way the chip powers up; en = 0 presets the
                      # divider long before T_EN. (The operating point does not converge at -40 C:
                      # the TSPC stack nodes between two off devices are set by leakage alone.)


def fail(msg):
    print("div bench: " + msg, file=sys.stderr)
    sys.exit(1)


def include_line(value):
    """$SIGNOFF_HEADER and $SIGNOFF_NETLIST name files; include each file they list."""
    out = []
    for item in value.split():
        if os.path.isfile(item):
            out.append(".include %s" % os.path.abspath(item))
    if not out:
        fail("no file in %r" % value)
    return "\n".join(out)


def run_case(name, f_hz, n):
    """One transient; returns (t_clk_rises, t_fb_rises, t, i_vdd) or exits on a failed run."""
    period = 1.0 / f_hz
    t_first = T_EN + T_SETUP
    t_stop = t_first + (3 * n + 1) * period + 50e-12     # fb on edges N, 2N, 3N counted from 0
    bits = [(n >> k) & 1 for k in (4, 3, 2, 1, 0)]
    deck = os.path.join(RUN, name + ".sp")
    dat = os.path.join(RUN, name + ".dat")
    log = os.path.join(RUN, name + ".log")
    ramp = "PWL(0 0 %.3e {vdd})" % T_RAMP
    nsrc = "\n".join("Vn%d n%d 0 %s" % (4 - k, 4 - k, ramp if b else "0")
                     for k, b in enumerate(bits))
    text = f"""* div bench case {name}: N = {n}, clk {f_hz / 1e9:.3f} GHz
{include_line(HEADER)}
{include_line(NETLIST)}
.include {ROOT}/cells/div.sp
Vdd vdd 0 {ramp}
Ven en 0 PWL(0 0 {T_EN - 2.5e-12:.4e} 0 {T_EN + 2.5e-12:.4e} {{vdd}})
Vclk clk 0 PULSE(0 {{vdd}} {t_first - T_EDGE / 2:.4e} {T_EDGE:.3e} {T_EDGE:.3e} {period / 2 - T_EDGE:.4e} {period:.4e})
{nsrc}
X1 vdd 0 clk en n4 n3 n2 n1 n0 fb div
Cfb fb 0 {C_FB:.3e}
.options method=trap
.control
set wr_singlescale
tran 1p {t_stop:.4e} 0 {TMAX:.1e} uic
wrdata {dat} v(clk) v(fb) i(Vdd)
.endc
.end
"""
    with open(deck, "w") as fh:
        fh.write(text)
    if os.path.exists(dat):
        os.remove(dat)
    with open(log, "w") as fh:
        rc = subprocess.run(["ngspice", "-b", deck], cwd=RUN, stdout=fh, stderr=subprocess.STDOUT).returncode
    logtext = open(log, errors="replace").read().lower()
    bad = any(line.startswith("error") for line in logtext.splitlines())
    if rc != 0 or bad or "aborted" in logtext or "timestep too small" in logtext or not os.path.exists(dat):
        fail("simulation %s failed (rc %d), see %s" % (name, rc, log))
    d = np.loadtxt(dat)
    t = d[:, 0]
    if t[-1] < 0.999 * t_stop:
        fail("simulation %s stopped at %.3g s of %.3g s" % (name, t[-1], t_stop))
    return rises(t, d[:, 1]), rises(t, d[:, 2]), t, d[:, 3]


def rises(t, v):
    th = VDD / 2
    i = np.where((v[:-1] < th) & (v[1:] >= th))[0]
    return t[i] + (th - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i])


def check(name, f_hz, n):
    """True when the case divides right; also returns the latency and the run's data."""
    ck, fb, t, i = run_case(name, f_hz, n)
    period = 1.0 / f_hz
    ok = len(fb) == 3
    edges = [int(np.searchsorted(ck, x)) - 1 for x in fb]      # last clk edge before each fb rise
    if ok:
        ok = edges == [n, 2 * n, 3 * n]
        ok = ok and all(x - ck[e] < period for x, e in zip(fb, edges))
    lat = fb[0] - ck[0] - n * period if len(fb) else float("nan")
    print("  %-12s N=%2d f=%6.3f GHz: fb on clk edges %s, latency %.1f ps -> %s"
          % (name, n, f_hz / 1e9, edges, lat * 1e12, "ok" if ok else "WRONG"), file=sys.stderr)
    return ok, lat, fb, t, i


def highest_pass(passes, grid):
    """Highest point of an ascending grid at which passes() holds, by bisection (the ends are
    tested only when the search reaches them); 0.0 when none passes. Assumes passing falls with
    the grid: it tests about log2(len(grid)) points."""
    if not grid or any(b <= a for a, b in zip(grid, grid[1:])):
        raise ValueError("the grid must be ascending and not empty")
    lo, hi = -1, len(grid)                           # lo passes, hi fails (or lies off the grid)
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if passes(grid[mid]):
            lo = mid
        else:
            hi = mid
    return grid[lo] if lo >= 0 else 0.0


def main():
    global RUN, HEADER, NETLIST, VDD
    try:
        RUN, HEADER, NETLIST = (os.environ[k] for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
        VDD = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as exc:
        fail("signoff's environment is missing or garbled (%s): run through signoff" % exc)
    os.makedirs(RUN, exist_ok=True)
    figures = {}

    # ---- count errors, latency and power ----
    # run the count cases side by side, one ngspice thread each
    cases = [("cnt_n%d_5g" % n, 5.0e9, n) for n in range(10, 21)] + [("cnt_n10_2g5", 2.5e9, 10)]
    with ThreadPoolExecutor(SIDE) as pool:
        results = list(pool.map(lambda case: check(*case), cases))
    errors = 0
    for n, (ok, lat, fb, t, i) in zip(range(10, 21), results[:-1]):
        errors += 0 if ok else 1
        if n == 20:
            if not ok:
                fail("N = 20 at 5 GHz divides wrong: no latency or power figure")
            figures["latency_ps"] = lat * 1e12
            m = (t >= fb[0]) & (t <= fb[2])
            p = -VDD * np.trapezoid(i[m], t[m]) / (t[m][-1] - t[m][0])
            figures["power_uw"] = p * 1e6
    errors += 0 if results[-1][0] else 1
    figures["count_errors"] = errors

    # ---- fmax: bisection on the 0.25 GHz grid, N = 10 first ----
    def passes(f):
        tag = ("%.2f" % (f / 1e9)).replace(".", "g")
        return check("fmax_n10_" + tag, f, 10)[0] and check("fmax_n20_" + tag, f, 20)[0]

    figures["fmax_ghz"] = highest_pass(passes, F_GRID) / 1e9

    for k in ("fmax_ghz", "count_errors", "latency_ps", "power_uw"):
        v = figures.get(k)
        if v is None or not np.isfinite(v):
            fail("figure %s missing" % k)
    print("fmax_ghz = %.2f" % figures["fmax_ghz"])
    print("count_errors = %d" % figures["count_errors"])
    print("latency_ps = %.2f" % figures["latency_ps"])
    print("power_uw = %.2f" % figures["power_uw"])


if __name__ == "__main__":
    main()
