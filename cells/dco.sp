* dco: BEGLO digitally controlled oscillator, the parent of dco_core (ring, coarse multiplexer, mid driver,
* enable flop) and dco_bank (fine and kick gated capacitors at mid). Includes nothing: the decks include
* cells/dco_core.sp, cells/dco_bank.sp and this file.
.subckt dco vdd vss en ref c5 c4 c3 c2 c1 c0 f7 f6 f5 f4 f3 f2 f1 f0 kick out enr
Xcore vdd vss en ref c5 c4 c3 c2 c1 c0 mid out enr dco_core
Xbank vdd vss mid f7 f6 f5 f4 f3 f2 f1 f0 kick dco_bank
.ends dco
