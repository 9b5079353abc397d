"""Phase-domain DCO and divider: fit, include file and free-running check."""
from __future__ import annotations

import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import deck  # noqa: E402
import numerics  # noqa: E402
import reference  # noqa: E402
import waves  # noqa: E402

FREF = 250e6
TREF = 1 / FREF
BANDS = 64
FINE_MAX = 255
OSDI_DIR = ROOT / "build" / "osdi"
MODULES = ("dco_pd", "div_pd")         # model/<name>.va -> build/osdi/<name>.osdi
WRAPPERS = ROOT / "model" / "phase_pd.sp"
R_SOURCE = 100.0                       # fb's source resistance in div_pd (model/phase_pd.sp)
FB_LOAD = 1e-15                        # fb's wire in cells/beglo.sp (Cwfb)


class PointSetError(ValueError):
    """A measured point set that is missing a key or holds a value the fit can't use."""


# ---------------------------------------------------------------------------------------------
# fit

@dataclass
class Fit:
    """The fitted DCO and divider; periods and delays in s."""
    source: str
    f0: float
    vdd: float
    tband: list          # period at f = 0, every band 0..63
    lsb: list            # fine step, every band (the line through the band's ends)
    bands_given: list
    fine_band: int
    fine_lo: int
    fine_hi: int
    fine_slope: float    # the fine run's line: period = fine_icpt + fine_slope * f
    fine_icpt: float
    tkick: float
    tstart: float
    tq: float
    latency: float
    fb_edge: float
    ref_offset: float = 0.0   # the ideal reference's rise to the buffered ref's, at the DCO's flop

    @property
    def ratio(self):
        return int(round(self.f0 / FREF))

    @property
    def lsb_fine(self):
        """The fine band's step, from its own line (the LSB of the checks)."""
        return -self.fine_slope

    def correction(self, f):
        """The fine band's own line less its ends' line: zero at f = 0 and 255, linear between."""
        dlo, dhi = self._fine_offsets()
        lo, hi = self.fine_lo, self.fine_hi
        if f < lo:
            return dlo * f / max(lo, 1)
        if f <= hi:
            return dlo + (dhi - dlo) * (f - lo) / max(hi - lo, 1)
        return dhi * (FINE_MAX - f) / max(FINE_MAX - hi, 1)

    def _fine_offsets(self):
        c = self.fine_band
        ends = lambda f: self.tband[c] - self.lsb[c] * f
        line = lambda f: self.fine_icpt + self.fine_slope * f
        return line(self.fine_lo) - ends(self.fine_lo), line(self.fine_hi) - ends(self.fine_hi)

    def period(self, c, f, kick=0):
        """The model's period at codes (c, f, kick), as model/dco_pd.va computes it."""
        if not (0 <= c <= BANDS - 1 and 0 <= f <= FINE_MAX and 0 <= kick <= 1):
            raise ValueError(f"codes out of range: c = {c}, f = {f}, kick = {kick}")
        hat = lambda u: max(0.0, 1.0 - abs(u))
        tb = sum(self.tband[k] * hat(c - k) for k in range(BANDS))
        ls = sum(self.lsb[k] * hat(c - k) for k in range(BANDS))
        corr = self.correction(f) * hat(c - self.fine_band)
        return max(tb - ls * f + corr - self.tkick * kick, 1e-12)

    def code_for(self, freq):
        """The fine band's fine code for freq, on its own line (not rounded)."""
        return (1 / freq - self.fine_icpt) / self.fine_slope

    def model_cards(self, fb_load=FB_LOAD):
        """The two .model lines: dco_pd_fit (module dco_phase) and div_pd_fit (div_phase). The
        divider's latency is the measured one less its source resistance into fb_load, so that fb
        at the load comes the measured latency after the DCO edge."""
        dlo, dhi = self._fine_offsets()
        dco = [f"f0={self.f0:.10g}", f"tref={TREF:.10g}", f"tref_offset={self.ref_offset:.6e}", f"tq={self.tq:.6e}",
               f"tstart={self.tstart:.6e}", f"tkick={self.tkick:.6e}"]
        dco += [f"tband{c}={self.tband[c]:.12e}" for c in range(BANDS)]
        dco += [f"lsb{c}={self.lsb[c]:.12e}" for c in range(BANDS)]
        dco += [f"fine_band={self.fine_band}", f"fine_lo={self.fine_lo}", f"fine_hi={self.fine_hi}",
                f"fine_dlo={dlo:.12e}", f"fine_dhi={dhi:.12e}"]
        div = [f"f0={self.f0:.10g}", f"latency={self.latency - R_SOURCE * fb_load:.6e}", f"rise={self.fb_edge:.6e}"]
        return [".model dco_pd_fit dco_phase", *_continued(dco), ".model div_pd_fit div_phase", *_continued(div)]

    def write(self, path, ratio=None, fb_load=FB_LOAD):
        """The include file for a deck: the two models and the wrappers dco_pd and div_pd of
        model/phase_pd.sp, with the flop's tq. f0 must be N x 250 MHz (N = 10..20, and ratio when
        given). The deck loads the compiled models itself (load_lines())."""
        n = self.f0 / FREF
        if abs(n - round(n)) > 1e-9 or not 10 <= round(n) <= 20:
            raise PointSetError(f"f0 = {self.f0:.6g} Hz is not N x 250 MHz with N = 10..20")
        if ratio is not None and round(n) != ratio:
            raise PointSetError(f"f0 = {self.f0:.6g} Hz is not {ratio} x 250 MHz")
        wrappers = WRAPPERS.read_text()
        wrappers, k = re.subn(r"(?m)^(\.subckt dco_pd .* )tq=\S+$", rf"\g<1>tq={self.tq:.6e}", wrappers)
        if k != 1:
            raise RuntimeError(f"{WRAPPERS}: dco_pd's tq parameter was not found")
        lines = ["* phase_pd fit: BEGLO phase-domain DCO and divider", f"* from {self.source}",
                 f"* N = {round(n)}, f0 = {self.f0 / 1e9:.4g} GHz; fine band {self.fine_band}, "
                 f"LSB {self.lsb_fine * 1e12:.4f} ps", *self.model_cards(fb_load), wrappers]
        Path(path).write_text("\n".join(lines) + "\n")
        return Path(path)


def _continued(params, width=6):
    return ["+ " + " ".join(params[i:i + width]) for i in range(0, len(params), width)]


def fit(points) -> Fit:
    """The fitted model from a measured point set (a dict, as tests/cases/dco_points_tt.json):

        source        str    the run the points come from
        f0            Hz     N x 250 MHz, the reference's phase rate in DCO cycles
        vdd           V      the supply
        bands         {c: [T at f = 0, T at f = 255]}, s; c = 0..63 (keys may be strings), two
                             bands or more; T at 0 above T at 255
        fine          {"c": band, "codes": [f, ...], "periods": [T, ...]}: the band of the fine run
                             (one of bands), two codes or more, periods in s
        kick          s      kick = 1 shortens the period by this
        tstart        s      ref rise to the first out rise after a restart
        tq            s      ref rise to enr's rise
        div_latency   s      DCO out rise to fb rise
        fb_edge       s      fb's 20-80 % rise

    Bands not given take a straight line through their neighbours (beyond the table's ends, its
    end slope), for both ends of each band. The fine band is its own least-squares line over the
    fine codes and straight on from there to its measured ends. Missing keys, codes out of range,
    non-finite, negative or non-monotonic values raise PointSetError."""
    if not isinstance(points, dict):
        raise PointSetError("the point set is not a dict")
    need = ("source", "f0", "vdd", "bands", "fine", "kick", "tstart", "tq", "div_latency", "fb_edge")
    missing = [k for k in need if k not in points]
    if missing:
        raise PointSetError(f"the point set lacks {', '.join(missing)}")
    if not isinstance(points["source"], str) or not points["source"].strip():
        raise PointSetError("source is not a name")
    scalar = {k: _number(points, k) for k in ("f0", "vdd", "kick", "tstart", "tq", "div_latency", "fb_edge")}
    for k in ("f0", "vdd", "fb_edge", "tstart", "tq"):
        if scalar[k] <= 0:
            raise PointSetError(f"{k} = {scalar[k]} is not positive")
    for k in ("kick", "div_latency"):
        if scalar[k] < 0:
            raise PointSetError(f"{k} = {scalar[k]} is negative")
    if scalar["tq"] < 3e-12:
        raise PointSetError(f"tq = {scalar['tq']:.3g} s is shorter than the retiming bridges' 3 ps")

    # read the band ends
    raw = points["bands"]
    if not isinstance(raw, dict) or len(raw) < 2:
        raise PointSetError("bands needs two bands or more")
    ends = {}
    for key, val in raw.items():
        c = _code(key, BANDS - 1, "band")
        if not isinstance(val, (list, tuple)) or len(val) != 2:
            raise PointSetError(f"band {key}: not [T at f = 0, T at f = 255]")
        t0, t1 = (_finite(v, f"band {key}") for v in val)
        if not 0 < t1 < t0:
            raise PointSetError(f"band {key}: periods {t0:.4g}, {t1:.4g} s are not positive and falling with f")
        if c in ends:
            raise PointSetError(f"band {c} given twice")
        ends[c] = (t0, t1)

    # fill every band: a line through the neighbours, the end slope beyond the table for f = 0
    # and the end band's own span below it (the two columns' end slopes differ, and over 50 bands
    # of extrapolation their lines cross)
    given = sorted(ends)
    cs = np.array(given, float)
    full = {}
    for j in (0, 1):
        ys = np.array([ends[c][j] for c in given])
        full[j] = [_line_through(cs, ys, c) for c in range(BANDS)]
    for c in range(BANDS):
        if not given[0] <= c <= given[-1]:
            end = given[0] if c < given[0] else given[-1]
            full[1][c] = full[0][c] - (ends[end][0] - ends[end][1])
    tband = full[0]
    lsb = [(full[0][c] - full[1][c]) / FINE_MAX for c in range(BANDS)]
    if min(full[1]) <= 0 or min(lsb) < 0:
        raise PointSetError("the band table's extrapolation gives a period <= 0 or a rising one")

    # the fine run's line
    fine = points["fine"]
    if not isinstance(fine, dict) or not {"c", "codes", "periods"} <= set(fine):
        raise PointSetError("fine needs c, codes and periods")
    fc = _code(fine["c"], BANDS - 1, "fine band")
    if fc not in ends:
        raise PointSetError(f"the fine band {fc} is not among the bands")
    codes, periods = fine["codes"], fine["periods"]
    if not isinstance(codes, list) or not isinstance(periods, list) or len(codes) != len(periods):
        raise PointSetError("fine codes and periods are not lists of one length")
    codes = [_code(f, FINE_MAX, "fine code") for f in codes]
    periods = [_finite(p, "fine period") for p in periods]
    if len(set(codes)) < 2 or len(set(codes)) != len(codes):
        raise PointSetError("the fine run needs two distinct codes or more, each once")
    if min(periods) <= 0:
        raise PointSetError("a fine period is not positive")
    slope, icpt = np.polyfit(codes, periods, 1)
    if slope >= 0:
        raise PointSetError("the fine run's period does not fall with f")

    # the buffered reference's lag behind the deck's ideal reference: the tree's buffer and refbuf
    # (a point set without ref_delay comes from a deck without the buffer: no lag)
    offset = 0.0
    if "ref_delay" in points:
        rd = _number(points, "ref_delay")
        if not 0 < rd < 100e-12:
            raise PointSetError(f"ref_delay = {rd:.3g} s is not a buffer's delay")
        offset = reference.DRIVER_DELAY + rd

    return Fit(source=points["source"], f0=scalar["f0"], vdd=scalar["vdd"], tband=tband, lsb=lsb,
               bands_given=given, fine_band=fc, fine_lo=min(codes), fine_hi=max(codes),
               fine_slope=float(slope), fine_icpt=float(icpt), tkick=scalar["kick"], tstart=scalar["tstart"],
               tq=scalar["tq"], latency=scalar["div_latency"], fb_edge=scalar["fb_edge"], ref_offset=offset)


def _number(points, key):
    return _finite(points[key], key)


def _finite(v, what):
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        raise PointSetError(f"{what}: {v!r} is not a finite number")
    return float(v)


def _code(v, top, what):
    """An integer code 0..top, from an int or a string of digits (JSON keys)."""
    if isinstance(v, str) and re.fullmatch(r"\d+", v.strip()):
        v = int(v)
    if isinstance(v, bool) or not isinstance(v, int) or not 0 <= v <= top:
        raise PointSetError(f"{what} {v!r} is not a code 0..{top}")
    return v


def _line_through(cs, ys, c):
    """ys at c: between given bands a line through the two either side, beyond them the end's."""
    if c <= cs[0]:
        i = 0
    elif c >= cs[-1]:
        i = len(cs) - 2
    else:
        i = int(np.searchsorted(cs, c, side="right")) - 1
        i = min(i, len(cs) - 2)
    return float(ys[i] + (ys[i + 1] - ys[i]) * (c - cs[i]) / (cs[i + 1] - cs[i]))


def load(path) -> Fit:
    """fit() of a point set in a JSON file."""
    try:
        points = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as e:
        raise PointSetError(f"{path}: {e}") from None
    return fit(points)


# ---------------------------------------------------------------------------------------------
# decks

def osdi_files():
    """The compiled models (make va); a missing one raises."""
    files = [OSDI_DIR / f"{m}.osdi" for m in MODULES]
    missing = [str(f) for f in files if not f.is_file()]
    if missing:
        raise FileNotFoundError(f"compiled models missing ({', '.join(missing)}): run `make va`")
    return files


def load_lines():
    """The deck's first lines after the title: ngspice 45 loads the OSDI files before it reads the
    circuit (pre_osdi), beside the BSIM-CMG file that .spiceinit loads. The deck's own .control
    block (run, write) may follow further down."""
    return [".control", *[f"pre_osdi {f}" for f in osdi_files()], ".endc"]


def spiceinit(folder):
    """A .spiceinit as signoff's (one thread, xtrtol 7, BSIM-CMG's OSDI), for runs by hand;
    returns the environment for ngspice."""
    env = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in env:
        (Path(folder) / ".spiceinit").write_text(
            f"set num_threads=1\nset ng_nomodcheck\n{numerics.SPICEINIT}\n"
            f"osdi {os.environ.get('PDK_ROOT', '/opt/pdk')}/asap7/models/osdi/bsimcmg.osdi\n")
        env["SPICE_USERINIT_DIR"] = str(folder)
    return env


def bits_pwl(name, width, changes):
    """PWL sources name<k> for a code that takes value v from time t: changes [(t, v), ...], the
    first at t = 0; 20 ps edges."""
    lines = []
    for k in range(width):
        lvl = lambda v: "{vdd}" if (v >> k) & 1 else "0"
        pts = [f"0 {lvl(changes[0][1])}"]
        for (t, v), (_, last) in zip(changes[1:], changes[:-1]):
            if (v >> k) & 1 != (last >> k) & 1:
                pts += [f"{t:.6e} {lvl(last)}", f"{t + 20e-12:.6e} {lvl(v)}"]
        lines.append(f"V{name}{k} {name}{k} 0 pwl({' '.join(pts)})")
    return lines


def ref_pwl(tstop, tr=10e-12):
    """The ideal reference: rises (mid-swing) at (k + 0.5) TREF before tstop, 50 % duty, tr edges."""
    rises = [t for t in deck.ref_rises(tstop) if t < tstop]
    return deck.ref_pwl(rises, tr), rises


def pair_deck(title, include, fit_: Fit, c_changes, f_changes, kick_changes, en_pwl, tstop):
    """dco_pd and div_pd alone: the ideal reference, the codes by PWL, N from f0, fb into its
    wire, at the loop deck's numerics (model/numerics.py, breakpoints included)."""
    ref, rises = ref_pwl(tstop)
    n = fit_.ratio
    lines = [f"* {title}", *load_lines(), f".param vdd={fit_.vdd:g}", f".include {include}",
             "Vdd vdd 0 {vdd}", f"Vref ref 0 {ref}", f"Ven en 0 {en_pwl}",
             *bits_pwl("c", 6, c_changes), *bits_pwl("f", 8, f_changes), *bits_pwl("kick", 1, kick_changes),
             *[f"Vn{k} n{k} 0 {'{vdd}' if (n >> k) & 1 else 0}" for k in range(5)],
             "Xdco vdd 0 en ref c5 c4 c3 c2 c1 c0 f7 f6 f5 f4 f3 f2 f1 f0 kick0 out enr dco_pd",
             "Xdiv vdd 0 out enr n4 n3 n2 n1 n0 fb div_pd",
             f"Cwfb fb 0 {FB_LOAD:g}",
             *numerics.breakpoints(rises, tstop),
             f".options {numerics.OPTIONS}",
             f".tran {numerics.MAXSTEP / 4:.3e} {tstop:.6e} 0 {numerics.MAXSTEP:.3e} uic",
             ".save v(out) v(fb) v(enr) v(ref) v(en)",
             ".control", "set filetype=binary", "run", "write pair.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_deck(folder, name, text, minutes=10):
    """Run a deck in folder; returns (vectors, seconds). A time-out, an error in the log or a
    missing or short raw file raises (ngspice can abort and still exit 0)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    env = spiceinit(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    raw = folder / "pair.raw"
    deck.write_text(text)
    if raw.exists():
        raw.unlink()
    t0 = time.time()
    with open(log, "w") as fh:
        try:
            rc = subprocess.call(["ngspice", "-b", deck.name], cwd=folder, stdout=fh, stderr=subprocess.STDOUT,
                                 timeout=minutes * 60, env=env)
        except subprocess.TimeoutExpired:
            raise RuntimeError(f"ngspice on {deck} passed its {minutes:g} minutes; see {log}") from None
    seconds = time.time() - t0
    out = log.read_text(errors="replace")
    bad = re.search(r"(?im)^.*(timestep too small|singular matrix|simulation\(s\) aborted|error|"
                    r"unknown subckt|unknown model|could not find|fatal|can't find|cannot open).*$", out)
    if rc != 0 or bad or not raw.exists():
        raise RuntimeError(f"ngspice failed on {deck} (rc {rc}{': ' + bad.group(0).strip() if bad else ''}); see {log}")
    v = waves.read_raw(raw)
    return v, seconds


# ---------------------------------------------------------------------------------------------
# checks

def compile_models():
    """make va (OpenVAF, into build/osdi/); returns the compiled files."""
    subprocess.run(["make", "-s", "va"], cwd=ROOT, check=True, stdout=sys.stderr)
    return osdi_files()


def freerun_check(fit_: Fit, folder, window=40e-9, settle=1e-9, log=sys.stderr):
    """The model free running with en high at the fine band, f = 0, 128, 255 and f = 128 with
    kick = 1, each for window: each period from the phase state's slope over the window (less
    settle after the change) against Fit.period. Returns (rows, seconds per simulated ns, LSB);
    rows are (f, kick, model period, fit period, error) in s."""
    c = fit_.fine_band
    Path(folder).mkdir(parents=True, exist_ok=True)
    include = fit_.write(Path(folder) / "phase_fit.sp")
    codes = [(0, 0), (128, 0), (FINE_MAX, 0), (128, 1)]
    t_first = 2 * TREF
    starts = [t_first + j * window for j in range(len(codes))]
    tstop = starts[-1] + window
    text = pair_deck("phase_pd free-running check", include, fit_, [(0, c)],
                     [(0 if j == 0 else t, f) for j, (t, (f, _)) in enumerate(zip(starts, codes))],
                     [(0 if j == 0 else t, k) for j, (t, (_, k)) in enumerate(zip(starts, codes))],
                     "dc {vdd}", tstop)
    print(f"[phase_model] free-running check: band {c}, {len(codes)} codes of {window * 1e9:g} ns", file=log, flush=True)
    v, seconds = run_deck(folder, "freerun", text)
    t, x = v["time"], v["v(out)"]
    if t[-1] < tstop * (1 - 1e-9):
        raise RuntimeError(f"the free-running run stopped at {t[-1]:.4e} s of {tstop:.4e}")
    rows = []
    for (f, k), t0 in zip(codes, starts):
        a, b = t0 + settle, t0 + window - 20e-12
        rate = (np.interp(b, t, x) - np.interp(a, t, x)) / (b - a)
        model = 1 / (rate + fit_.f0)
        rows.append((f, k, model, fit_.period(c, f, k), model - fit_.period(c, f, k)))
    return rows, seconds / (tstop * 1e9), fit_.lsb_fine


def restart_check(fit_: Fit, folder, tstop=200e-9, codes=None, log=sys.stderr):
    """The pair free running at codes (c, f), by default the fine band's code nearest f0, then en
    low for one reference cycle: fb's first rise after the restarting reference rise against
    tstart + N T + div_latency. Returns (measured, expected, seconds per simulated ns, period), in s."""
    c, f = codes or (fit_.fine_band, int(round(min(max(fit_.code_for(fit_.f0), 0), FINE_MAX))))
    Path(folder).mkdir(parents=True, exist_ok=True)
    include = fit_.write(Path(folder) / "phase_fit.sp")
    k_low = int(tstop / TREF / 2)               # en falls at this reference rise's fall
    t_fall = (k_low + 1) * TREF                 # mid-cycle, between two rises
    t_rise = t_fall + TREF
    t_restart = (k_low + 2.5) * TREF            # the first rise that sees en high again
    en = f"pwl(0 {{vdd}} {t_fall:.6e} {{vdd}} {t_fall + 20e-12:.6e} 0 {t_rise:.6e} 0 {t_rise + 20e-12:.6e} {{vdd}})"
    text = pair_deck("phase_pd restart check", include, fit_, [(0, c)], [(0, f)], [(0, 0)], en, tstop)
    print(f"[phase_model] restart check: c = {c}, f = {f}, restart at {t_restart * 1e9:g} ns", file=log, flush=True)
    v, seconds = run_deck(folder, "restart", text)
    t = v["time"]
    if t[-1] < tstop * (1 - 1e-9):
        raise RuntimeError(f"the restart run stopped at {t[-1]:.4e} s of {tstop:.4e}")
    enr = waves.crossings(t, v["v(enr)"], fit_.vdd / 2)
    if not np.any(np.abs(enr - t_restart - fit_.tq) < 5e-12):
        raise RuntimeError(f"enr did not rise near {t_restart + fit_.tq:.4e} s (rises at {enr})")
    fb = waves.crossings(t, v["v(fb)"], fit_.vdd / 2)
    fb = fb[fb > t_restart]
    if fb.size == 0:
        raise RuntimeError("no fb rise after the restart")
    period = fit_.period(c, f, 0)
    expected = fit_.tstart + fit_.ratio * period + fit_.latency
    return fb[0] - t_restart, expected, seconds / (tstop * 1e9), period


def main():
    ap = argparse.ArgumentParser(description="phase-domain DCO and divider: fit and checks")
    ap.add_argument("--check", metavar="POINTS.json", required=True, help="a measured point set")
    ap.add_argument("--dir", default=str(ROOT / "build" / "phase_model"), help="run folder")
    a = ap.parse_args()

    folder = Path(a.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    fit_ = load(a.check)
    print(f"[phase_model] fit of {a.check}: band {fit_.fine_band}, LSB {fit_.lsb_fine * 1e12:.4f} ps", file=sys.stderr)

    rows, s_per_ns, lsb = freerun_check(fit_, folder)
    failed = False
    for f, k, model, want, err in rows:
        ok = abs(err) < lsb / 10
        failed |= not ok
        print(f"f = {f:3d} kick = {k}: model {model * 1e12:.6f} ps, fit {want * 1e12:.6f} ps, "
              f"error {err * 1e12:+.3e} ps ({err / lsb:+.2e} LSB){'' if ok else '  FAIL'}")
    print(f"limit = {lsb / 10 * 1e12:.4f} ps (LSB/10)")
    print(f"s_per_ns = {s_per_ns:.4f}")
    if failed:
        sys.exit("free-running check failed: a period error is not below LSB/10")


if __name__ == "__main__":
    main()
