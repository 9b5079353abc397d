* gfilt: buffer-capacitor-AND glitch filter on the PFD's up output: uo = up AND (up delayed).
*   The delay matches the PFD's reset path gate for gate (in the pfd cell: the reset gate rst,
*   the nand4 with its enable hold, then the inverters rd1, rstd into the output gate): here a
*   replica of rst (same devices, same stack order, same load), the replica of rd1 (rrb), and the
*   AND (nand, inverter) in place of rstd; plus a capacitor increment. So m = dt_f - t_rst is a
*   difference of like gates and tracks the corners (D3): a pulse of up passes only when it is
*   longer than the reset's share of it by more than m, i.e. only when fb is late by more than m.
*   The AND is uo = not(nand(up, rrb)), rrb = not(rr): rr is the replica's output (up delayed,
*   inverted).
* Ports: vdd vss up uo
* Sizes: as the PFD's decision path (l=20n: the pulses near the threshold are 14..24 ps wide;
*   8-fin PMOS, 12-fin NMOS, four times the first cut, for mismatch: review case 2, see the pfd
*   cell).
*   In the first cut (2..3 fins, 0.1 fF increment) the filter gave most of the spread of m:
*   sigma(m) 1.2 ps at tt from gfilt's devices alone (8 seeds), led by rrb's PMOS, which turns on
*   from the slow fall of rr (stack plus increment).
.subckt gfilt vdd vss up uo

* replica of the reset gate: up on the top NMOS (where g2, the late input, sits in the PFD); the
* other three stack inputs held on, the enable NMOS held off, the enable PMOS held on; the
* three other PMOS held off (their drains still load rr as in the PFD)
Nr_pe rpe vss vdd vdd pmos_lvt nfin=12 l=20n
Nr_p2 rr up rpe vdd pmos_lvt nfin=8 l=20n
Nr_p1 rr vdd rpe vdd pmos_lvt nfin=8 l=20n
Nr_p3 rr vdd rpe vdd pmos_lvt nfin=8 l=20n
Nr_p4 rr vdd rpe vdd pmos_lvt nfin=8 l=20n
Nr_n2 rr up rx1 vss nmos_lvt nfin=12 l=20n
Nr_n1 rx1 vdd rx2 vss nmos_lvt nfin=12 l=20n
Nr_n3 rx2 vdd rx3 vss nmos_lvt nfin=12 l=20n
Nr_n4 rx3 vdd vss vss nmos_lvt nfin=12 l=20n
Nr_ne rr vss vss vss nmos_lvt nfin=1 l=40n

* rst's load in the PFD: the arming gates g5, g6 (2 fins, l=40n each, here dummy inverters with
* outputs on their own wire) and the stretch inverter rd1 (8 fins: here rrb, below)
Nl_g5_p lg5 rr vdd vdd pmos_lvt nfin=2 l=40n
Nl_g5_n lg5 rr vss vss nmos_lvt nfin=2 l=40n
Nl_g6_p lg6 rr vdd vdd pmos_lvt nfin=2 l=40n
Nl_g6_n lg6 rr vss vss nmos_lvt nfin=2 l=40n

* the capacitor increment: sets m (bench: 3.9 ps at tt, 2.9 at ff_cold, 5.2 at ss_hot). 0.4 fF
* places m between its two mismatch limits: m - 4 sigma > 0 (tightest at ff_cold: 0.8 ps) and
* m + 4 sigma + least pulse <= 12 ps (tightest at ss_hot: 10.2 ps)
Cinc rr vss {0.4f*cspread}

* rrb = not(rr): up delayed, upright again; the replica of rd1 (same devices)
Ni_p rrb rr vdd vdd pmos_lvt nfin=8 l=20n
Ni_n rrb rr vss vss nmos_lvt nfin=8 l=20n

* uo = not(nand(rrb, up)): rrb (the late input when a pulse passes) next to the output; NMOS
* 12 fins and an output inverter of 12 fins, so uo rises sharply into the latch's 8-fin set device
Na_pr uob rrb vdd vdd pmos_lvt nfin=8 l=20n
Na_pu uob up vdd vdd pmos_lvt nfin=8 l=20n
Na_nr uob rrb ax vss nmos_lvt nfin=12 l=20n
Na_nu ax up vss vss nmos_lvt nfin=12 l=20n
No_p uo uob vdd vdd pmos_lvt nfin=12 l=20n
No_n uo uob vss vss nmos_lvt nfin=12 l=20n

* wire loads: 0.15 fF on every internal net and the output (all local)
Cw_rr rr vss {0.15f*cspread}
Cw_lg5 lg5 vss {0.15f*cspread}
Cw_lg6 lg6 vss {0.15f*cspread}
Cw_rrb rrb vss {0.15f*cspread}
Cw_uob uob vss {0.15f*cspread}
Cw_ax ax vss {0.15f*cspread}
Cw_uo uo vss {0.15f*cspread}
.ends gfilt
