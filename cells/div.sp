* div: programmable feedback divider of BEGLO, N = n[4:0] = 10..20 (other values need not work).
* Parent of the leaves div_tspc (TSPC /2,/3 prescaler) and div_cnt (pulse-swallow program counter,
* mode control, output gate); decks include all three files.
*
* N = 2*M + n0 with M = n[4:1]: M prescaler cycles per output period, one of them /3 when n0 = 1.
* clk: the DCO output, full swing, 2.5..5.0 GHz in use (toggles >= 6.5 GHz at ss is the budget).
* en: 0 holds the preset (A, B) = (0, 0), S = 0, fb = 0. clk must be low while en is low (dco_core
*     parks out low); en rises while clk is low, before the first rising clk edge (scratch runs: en
*     up to 30 ps after that edge at ss_cold, or 2 ns before it at ff_hot, still counts right).
* fb: rises N clk periods after the first rising clk edge after en, then every N periods, through one
*     TSPC latch, a NAND2 and an inverter from the clk edge; high for one clk period (200 ps at 5 GHz).
*     Why N and not N - 1 periods: in dco_core the first out rise follows enr through two gates, so it
*     is the clk edge that sits at the ref edge in lock, only late by the enable path; counting N
*     periods from it makes the restart latency d0 = (ref to enr) + (enr to out) + (clk to fb), a few
*     tens of ps at every ratio, where N - 1 would make it about one clk period early (130..360 ps).
*
.subckt div vdd vss clk en n4 n3 n2 n1 n0 fb
XP vdd vss clk en enb mcb pa pab div_tspc
XC vdd vss pa en n4 n3 n2 n1 n0 mcb fb enb div_cnt
.ends div
