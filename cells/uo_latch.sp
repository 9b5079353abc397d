* uo_latch: decision latch and capture flop (D2, D1).
*   An SR latch (node sb, active low; q = not sb) is set by any uo pulse. A static master-slave flop
*   clocked by the falling edge of ref (the PFD's own ref net) captures q into dec, which holds a
*   whole reference period. The latch is cleared only after that capture: while ref is low AND
*   ref delayed (four loaded inverters, >= 30 ps at ff_cold) is low; it is released within two
*   gate delays of the ref rise, long before the PFD can send the next uo.
*   The master opens late (ma = ref AND ref delayed), so at the ref rise the slave is closed well
*   before the master passes the cleared latch: dec cannot change at the ref rise, where the logic
*   reads it. kick = dec AND kick_en: while kick_en, the kick follows the captured decision for the
*   whole period after the capture, two-sided (kick = 1, the faster DCO, after a slow decision;
*   kick = 0 after a fast one): the proportional path of the tracking loop's gear 2 (review R1).
* Ports: vdd vss uo ref kick_en dec kick
* Loads assumed outside: dec drives the logic's input (1 fF), kick the kick cell's first inverter in
* dco_bank plus the route to it (0.5 fF).
.subckt uo_latch vdd vss uo ref kick_en dec kick

* local clock: rb = not ref (slave clock, clear and kick gating), rbb = ref buffered
Nrb_p rb ref vdd vdd pmos_lvt nfin=2 l=40n
Nrb_n rb ref vss vss nmos_lvt nfin=2 l=40n
Nrbb_p rbb rb vdd vdd pmos_lvt nfin=2 l=40n
Nrbb_n rbb rb vss vss nmos_lvt nfin=2 l=40n

* ref delay line: four minimum inverters, each loaded with 0.4 fF, so the clear starts >= 30 ps
* after the ref fall at ff_cold (d3 = ref delayed, d4 = rb delayed)
Nd1_p d1 rb vdd vdd pmos_lvt nfin=1 l=40n
Nd1_n d1 rb vss vss nmos_lvt nfin=1 l=40n
Nd2_p d2 d1 vdd vdd pmos_lvt nfin=1 l=40n
Nd2_n d2 d1 vss vss nmos_lvt nfin=1 l=40n
Nd3_p d3 d2 vdd vdd pmos_lvt nfin=1 l=40n
Nd3_n d3 d2 vss vss nmos_lvt nfin=1 l=40n
Nd4_p d4 d3 vdd vdd pmos_lvt nfin=1 l=40n
Nd4_n d4 d3 vss vss nmos_lvt nfin=1 l=40n
Cd1 d1 vss {0.4f*cspread}
Cd2 d2 vss {0.4f*cspread}
Cd3 d3 vss {0.4f*cspread}
Cd4 d4 vss {0.4f*cspread}

* clrb = nand(rb, d4): low while ref is low and ref delayed is low; rb next to the output so the
* release at the ref rise is one gate delay
Ncl_pa clrb rb vdd vdd pmos_lvt nfin=1 l=40n
Ncl_pb clrb d4 vdd vdd pmos_lvt nfin=1 l=40n
Ncl_na clrb rb clx vss nmos_lvt nfin=1 l=40n
Ncl_nb clx d4 vss vss nmos_lvt nfin=1 l=40n

* SR latch. A short uo pulse pulls sb to ground within the pulse; whether the latch keeps the
* set is a race after it: q must rise before the keeper PMOS (and the set device's gate coupling
* when uo falls) pull sb back up. So: set NMOS 8 fins, l=20n (sb at ground in about 1 ps; the
* delay budget needs l=20n); q inverter skewed high (PMOS 4 fins, NMOS 1 fin, l=20n: q rises
* fast, and falls only at the clear, which has nanoseconds); keeper pull-up two 1-fin l=40n
* PMOS in series (half the weakest single device), keeper pull-down 1 fin l=40n. Clear: a PMOS
* on sb (2 fins, l=20n) that overpowers the keeper's pull-down. Least pulse caught (bench):
* 1.1..1.5 ps over the five corners (the first cut, 4-fin set, 2/2-fin q inverter and a single
* keeper PMOS, needed 2.6 ps at tt and 3.2 at ss_hot).
Nset sb uo vss vss nmos_lvt nfin=8 l=20n
Nclr sb clrb vdd vdd pmos_lvt nfin=2 l=20n
Nq_p q sb vdd vdd pmos_lvt nfin=4 l=20n
Nq_n q sb vss vss nmos_lvt nfin=1 l=20n
Nk_p sb q kp vdd pmos_lvt nfin=1 l=40n
Nk_p2 kp q vdd vdd pmos_lvt nfin=1 l=40n
Nk_n sb q vss vss nmos_lvt nfin=1 l=40n

* master clock: ma = ref AND ref delayed (opens late at the ref rise, closes at the ref fall)
Nma_pa mab rbb vdd vdd pmos_lvt nfin=1 l=40n
Nma_pb mab d3 vdd vdd pmos_lvt nfin=1 l=40n
Nma_na mab rbb max vss nmos_lvt nfin=1 l=40n
Nma_nb max d3 vss vss nmos_lvt nfin=1 l=40n
Nmai_p ma mab vdd vdd pmos_lvt nfin=1 l=40n
Nmai_n ma mab vss vss nmos_lvt nfin=1 l=40n

* master latch: transmission gate q -> m1 (open while ma), m2 = not m1, held through mf = not m2
Nt1_n q ma m1 vss nmos_lvt nfin=1 l=40n
Nt1_p q mab m1 vdd pmos_lvt nfin=1 l=40n
Nm2_p m2 m1 vdd vdd pmos_lvt nfin=1 l=40n
Nm2_n m2 m1 vss vss nmos_lvt nfin=1 l=40n
Nmf_p mf m2 vdd vdd pmos_lvt nfin=1 l=40n
Nmf_n mf m2 vss vss nmos_lvt nfin=1 l=40n
Ntf1_n mf mab m1 vss nmos_lvt nfin=1 l=40n
Ntf1_p mf ma m1 vdd pmos_lvt nfin=1 l=40n

* slave latch: transmission gate m2 -> s1 (open while ref is low), dec = not s1, held through sf
Nt2_n m2 rb s1 vss nmos_lvt nfin=1 l=40n
Nt2_p m2 rbb s1 vdd pmos_lvt nfin=1 l=40n
Ndec_p dec s1 vdd vdd pmos_lvt nfin=2 l=40n
Ndec_n dec s1 vss vss nmos_lvt nfin=2 l=40n
Nsf_p sf dec vdd vdd pmos_lvt nfin=1 l=40n
Nsf_n sf dec vss vss nmos_lvt nfin=1 l=40n
Ntf2_n sf rbb s1 vss nmos_lvt nfin=1 l=40n
Ntf2_p sf rb s1 vdd pmos_lvt nfin=1 l=40n

* kick = and(dec, kick_en): nand2 and an inverter; it changes only when dec does (at the capture)
* or when the logic moves kick_en, so its delay adds nothing to the decision path. 1-fin gates:
* the kick switch's gate drivers in dco_bank are a minimum inverter (about 0.1 fF).
Nk2_pd kb dec vdd vdd pmos_lvt nfin=1 l=40n
Nk2_pe kb kick_en vdd vdd pmos_lvt nfin=1 l=40n
Nk2_nd kb dec kx1 vss nmos_lvt nfin=1 l=40n
Nk2_ne kx1 kick_en vss vss nmos_lvt nfin=1 l=40n
Nki_p kick kb vdd vdd pmos_lvt nfin=1 l=40n
Nki_n kick kb vss vss nmos_lvt nfin=1 l=40n

* wire loads: 0.15 fF on every internal net and output (all local)
Cw_rb rb vss {0.15f*cspread}
Cw_rbb rbb vss {0.15f*cspread}
Cw_d1 d1 vss {0.15f*cspread}
Cw_d2 d2 vss {0.15f*cspread}
Cw_d3 d3 vss {0.15f*cspread}
Cw_d4 d4 vss {0.15f*cspread}
Cw_clrb clrb vss {0.15f*cspread}
Cw_sb sb vss {0.15f*cspread}
Cw_kp kp vss {0.15f*cspread}
Cw_q q vss {0.15f*cspread}
Cw_mab mab vss {0.15f*cspread}
Cw_ma ma vss {0.15f*cspread}
Cw_m1 m1 vss {0.15f*cspread}
Cw_m2 m2 vss {0.15f*cspread}
Cw_mf mf vss {0.15f*cspread}
Cw_s1 s1 vss {0.15f*cspread}
Cw_sf sf vss {0.15f*cspread}
Cw_dec dec vss {0.15f*cspread}
Cw_kb kb vss {0.15f*cspread}
Cw_kick kick vss {0.15f*cspread}
.ends uo_latch
