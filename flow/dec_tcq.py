#!/usr/bin/env python3
"""dec's arrival for the flow's SDC: uo_latch's clock-to-output, ref fall to dec (vdd/2), at ss_hot.

A short ngspice run of cells/uo_latch.sp alone at the slow corner of signoff/beglo.limits.toml
(ss models, 0.665 V, 125 C, cspread 1.15): ref at 250 MHz (15 ps edges); no uo pulse in the first two
cycles (dec low, whatever the latch's start-up state), one 20 ps pulse 200 ps after the third ref
rise, so dec rises at the third ref fall and falls at the fourth (no pulse in that cycle); 1 fF on dec (the logic's input, as the cell's header assumes) and 0.5 fF
on kick. Prints dec_rise_ps, dec_fall_ps and dec_tcq_ps (the larger) as "name = number".

    python3 flow/dec_tcq.py [--dir build/flow/dec_tcq]

The flow's SDC (flow/constraint.sdc) carries the number with this run named beside it.
"""
import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
VDD, TEMP, CSPREAD = 0.665, 125, 1.15      # ss_hot of signoff/beglo.limits.toml
T = 4000.0                                  # ps, 250 MHz

DECK = """* uo_latch clock-to-output at ss_hot (flow/dec_tcq.py)
.include {models}
.include {cell}
.param cspread={cspread}
.temp {temp}
.options reltol=1e-4 method=trap
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref ref 0 PULSE(0 {vdd} 1000p 15p 15p {hi}p {per}p)
Vuo uo 0 PWL(0 0 {u0}p 0 {u1}p {vdd} {u2}p {vdd} {u3}p 0)
Vke kick_en 0 0
X1 vdd vss uo ref kick_en dec kick uo_latch
Cdec dec 0 1f
Ckick kick 0 0.5f
.tran 0.5p {tstop}p
.meas tran t_f3 WHEN v(ref)={half} FALL=3
.meas tran t_f4 WHEN v(ref)={half} FALL=4
.meas tran t_decr WHEN v(dec)={half} RISE=1 TD={td3}p
.meas tran t_decf WHEN v(dec)={half} FALL=1 TD={td4}p
.meas tran v_before3 FIND v(dec) AT={td3}p
.end
"""


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--dir", default=os.path.join(ROOT, "build", "flow", "dec_tcq"))
    a = ap.parse_args()
    os.makedirs(a.dir, exist_ok=True)
    # ref rises at 1000 + k T (k = 0..), falls T/2 later; the pulse comes 200 ps after rise 2
    rise2 = 1000.0 + 2 * T
    deck = DECK.format(models=f"{PDK}/asap7/models/ngspice/7nm_SS.pm",
                       cell=os.path.join(ROOT, "cells", "uo_latch.sp"), cspread=CSPREAD,
                       temp=TEMP, vdd=VDD, half=VDD / 2, hi=T / 2 - 15, per=T,
                       u0=rise2 + 200, u1=rise2 + 205, u2=rise2 + 220, u3=rise2 + 225,
                       td3=rise2 + T / 2, td4=rise2 + 1.5 * T, tstop=1000 + 3.5 * T + 600)
    with open(os.path.join(a.dir, "dec_tcq.sp"), "w") as fh:
        fh.write(deck)
    with open(os.path.join(a.dir, ".spiceinit"), "w") as fh:
        fh.write(f"set num_threads=1\nosdi {PDK}/asap7/models/osdi/bsimcmg.osdi\n")
    log = os.path.join(a.dir, "dec_tcq.log")
    with open(log, "w") as lf:
        rc = subprocess.call(["ngspice", "-b", "dec_tcq.sp"], cwd=a.dir, stdout=lf,
                             stderr=subprocess.STDOUT)
    text = open(log).read()
    vals = {}
    for k in ("t_f3", "t_f4", "t_decr", "t_decf", "v_before3"):
        m = re.search(rf"^\s*{k}\s*=\s*([-+0-9.eE]+)", text, re.M)
        if not m:
            sys.exit(f"dec_tcq: measure {k} missing (rc={rc}); see {log}")
        vals[k] = float(m.group(1)) * (1 if k.startswith("v_") else 1e12)
    if rc != 0:
        sys.exit(f"dec_tcq: ngspice exit {rc}; see {log}")
    if vals["v_before3"] > 0.1 * VDD:
        sys.exit(f"dec_tcq: dec not low before the third ref fall; see {log}")
    rise = vals["t_decr"] - vals["t_f3"]
    fall = vals["t_decf"] - vals["t_f4"]
    if not (0 < rise < 1000 and 0 < fall < 1000):
        sys.exit(f"dec_tcq: edges out of place (rise {rise:.1f} ps, fall {fall:.1f} ps); see {log}")
    print(f"dec_rise_ps = {rise:.2f}")
    print(f"dec_fall_ps = {fall:.2f}")
    print(f"dec_tcq_ps = {max(rise, fall):.2f}")


if __name__ == "__main__":
    main()
