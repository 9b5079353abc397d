* refbuf: reference input buffer
.subckt refbuf vdd vss in out

* first stage: a light load on the chip's reference tree
NR11 o1 in vdd vdd pmos_lvt nfin=2 l=20n
NR12 o1 in vss vss nmos_lvt nfin=2 l=20n

* second stage: drives ref's 27 fins (the DCO's enable flop, the PFD's input inverter, the latch's
* clock) and 1 fF of route, edges about 10 ps at tt
NR21 out o1 vdd vdd pmos_lvt nfin=6 l=20n
NR22 out o1 vss vss nmos_lvt nfin=6 l=20n

* local wire loads
CW1 o1  vss {0.15f*cspread}
CW2 out vss {0.15f*cspread}
.ends refbuf
