* outbuf: BEGLO output buffer, four tapered inverters from the DCO's out into the clock spine
* (100 fF, placed on clk_out by the top deck; this cell carries only its local wire loads).
* Non-inverting (even stage count). Fins 2, 5, 18, 75 (P+N)/2: taper x2.5, x3.6, x4.2 toward the spine.
* Duty: stages 1-3 have equal P and N fins; their small imbalances alternate in sign (the rise of
* one stage is the fall of the next). The last stage sets the duty: into 100 fF its edges must be
* short against the 100 ps half period, or a short half is cut further and the DCO's own duty
* spread is amplified. With fins 4, 14, 54/46 (50 ps edges at ss_hot) the duty bench read 43.5 % at
* ss_hot over mismatch (the stage into the spine took 0.7..2.9 % off, more the longer o3's high);
* with 5, 18, 84/66 it reads 47.0..52.5 % at ss_hot, 47.3..51.9 at ss_cold, 50.3..52.1 at ff_cold,
* 49.4..52.5 at tt and 49.5..52.2 at ff_hot
* (signoff sim of bench duty, 20 seeds, 2026-12-24). P 84 / N 66 lifts the ss corners, where the
* DCO's out itself sits at 47.9..48.4 % mean, by as much as ff_cold rises.
*
* Ports: vdd vss in out
*
.subckt outbuf vdd vss in out
* stage 1: about one ring inverter of input load (two fins each), l=40n: the smallest devices of
* the chain carry the most threshold mismatch, and 40n cuts its sigma by 1/sqrt(2) against 20n
NO11 o1 in vdd vdd pmos_lvt nfin=2 l=40n
NO12 o1 in vss vss nmos_lvt nfin=2 l=40n
* stage 2: l=20n from here on: edges of ~10..20 ps into the growing load
NO21 o2 o1 vdd vdd pmos_lvt nfin=5 l=20n
NO22 o2 o1 vss vss nmos_lvt nfin=5 l=20n
* stage 3
NO31 o3 o2 vdd vdd pmos_lvt nfin=18 l=20n
NO32 o3 o2 vss vss nmos_lvt nfin=18 l=20n
* stage 4: drives the 100 fF spine, 1.5 times the fins of the 54/46 stage whose edges were too long
NO41 out o3 vdd vdd pmos_lvt nfin=84 l=20n   $ P skewed up: see Duty above
NO42 out o3 vss vss nmos_lvt nfin=66 l=20n
* wire loads: every net of the cell, local (0.15 fF); the spine itself is outside the cell
CW1 o1  vss {0.15f*cspread}
CW2 o2  vss {0.15f*cspread}
CW3 o3  vss {0.15f*cspread}
CW4 out vss {0.15f*cspread}
.ends outbuf
