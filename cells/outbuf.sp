* outbuf: BEGLO output buffer, four tapered inverters from the DCO's out into the clock spine
* (100 fF, placed on clk_out by the top deck; this cell carries only its local wire loads).
* Non-inverting (even stage count). Fins 2, 4, 14, 50 (P+N)/2: taper x2, x3.5, x3.6 toward the spine.
* Duty: stages 1-3 have equal P and N fins; their small imbalances alternate in sign (the rise of
* one stage is the fall of the next). The last stage, into the spine, has P 54 / N 46: with equal
* fins (48/48) the P side is the weaker one at ss_hot and the spine's duty fell to 46.5 % there;
* 54/46 gives 50.2..51.3 % at all five corners (scratch runs, 50 % input with 10 ps edges, 5 GHz).
*
* Ports: vdd vss in out
*
.subckt outbuf vdd vss in out
* stage 1: about one ring inverter of input load (two fins each), l=40n: the smallest devices of
* the chain carry the most threshold mismatch, and 40n cuts its sigma by 1/sqrt(2) against 20n
NO11 o1 in vdd vdd pmos_lvt nfin=2 l=40n
NO12 o1 in vss vss nmos_lvt nfin=2 l=40n
* stage 2: l=20n from here on: edges of ~10..20 ps into the growing load
NO21 o2 o1 vdd vdd pmos_lvt nfin=4 l=20n
NO22 o2 o1 vss vss nmos_lvt nfin=4 l=20n
* stage 3
NO31 o3 o2 vdd vdd pmos_lvt nfin=14 l=20n
NO32 o3 o2 vss vss nmos_lvt nfin=14 l=20n
* stage 4: drives the 100 fF spine, 20-80 % edges about 28 ps at tt, 50 ps at ss_hot
NO41 out o3 vdd vdd pmos_lvt nfin=54 l=20n   $ P skewed up: see Duty above
NO42 out o3 vss vss nmos_lvt nfin=46 l=20n
* wire loads: every net of the cell, local (0.15 fF); the spine itself is outside the cell
CW1 o1  vss {0.15f*cspread}
CW2 o2  vss {0.15f*cspread}
CW3 o3  vss {0.15f*cspread}
CW4 out vss {0.15f*cspread}
.ends outbuf
