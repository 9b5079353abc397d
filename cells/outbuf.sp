* outbuf: BEGLO output buffer, four tapered inverters from the DCO's out into the clock spine
* (100 fF, placed on clk_out by the top deck; this cell carries only its local wire loads).
* Non-inverting (even stage count). Fins 2, 10, 36, 150 (P+N): taper x5, x3.6, x4.2 toward the spine.
* Duty: the last stage sets the edges into 100 fF; they must be short against the 100 ps half
* period, or a short half is cut further and the DCO's own duty spread is amplified (with 4, 14,
* 54/46 fins, 50 ps edges at ss_hot, the duty bench read 43.5 % there). Its P 84 / N 66 gives equal
* rise and fall into the spine. The resized ring's out sits at 50.7 % (tt) .. 51.4 % (ss_cold) mean,
* and with stages 2 and 3 at equal fins the chain added 1.6..1.9 % more (clk_out 51.3..55.3 % over
* mismatch in the CI run of commit 7f498fc); stages 2 and 3 are now skewed to take it off: alone
* (12 ps ramps into a 4-fin inverter, no mismatch) the chain moves the duty by -0.9 % at tt,
* -1.9 at ss_hot, -0.8 at ss_cold, -0.8 at ff_cold, -1.0 at ff_hot (+1.7, +1.7, +2.0, +1.3, +1.5
* before), with the same edges into the spine, power and input charge. The duty bench (20 seeds,
* signoff sim, 2026-12-26) reads clk_out 48.7..51.2 % at tt (mean 49.8), 48.4..52.5 at ss_cold
* (50.5), 47.2..51.6 at ss_hot (49.5), 48.7..50.6 at ff_cold (49.7), 49.1..51.7 at ff_hot (50.3).
*
* Ports: vdd vss in out
*
.subckt outbuf vdd vss in out
* stage 1: about one ring inverter of input load (two fins each), l=40n: the smallest devices of
* the chain carry the most threshold mismatch, and 40n cuts its sigma by 1/sqrt(2) against 20n
NO11 o1 in vdd vdd pmos_lvt nfin=2 l=40n
NO12 o1 in vss vss nmos_lvt nfin=2 l=40n
* stage 2: l=20n from here on; N-heavy: its low threshold meets o1's slow edges early on the rise
* and late on the fall, so o2 stays low longer (about -1.6 % at clk_out at tt, -2.3 at ss_hot)
NO21 o2 o1 vdd vdd pmos_lvt nfin=4 l=20n
NO22 o2 o1 vss vss nmos_lvt nfin=6 l=20n
* stage 3: P-heavy, so o3 stays high longer (about -0.9 % at clk_out at tt)
NO31 o3 o2 vdd vdd pmos_lvt nfin=20 l=20n
NO32 o3 o2 vss vss nmos_lvt nfin=16 l=20n
* stage 4: drives the 100 fF spine, 1.5 times the fins of the 54/46 stage whose edges were too long
NO41 out o3 vdd vdd pmos_lvt nfin=84 l=20n   $ P up for equal edges: 19.1 ps rise, 19.2 fall at tt
NO42 out o3 vss vss nmos_lvt nfin=66 l=20n
* wire loads: every net of the cell, local (0.15 fF); the spine itself is outside the cell
CW1 o1  vss {0.15f*cspread}
CW2 o2  vss {0.15f*cspread}
CW3 o3  vss {0.15f*cspread}
CW4 out vss {0.15f*cspread}
.ends outbuf
