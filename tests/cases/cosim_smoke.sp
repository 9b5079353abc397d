* cosim_smoke: model/ctrl.sp (beglo_ctrl through d_cosim) driven by a PWL register bus and ref.
* Warm start at N = 20, c = 45, f = 100: BAND = 0xAD at the ref rise of 18 ns, FINE = 0x64 at 22 ns,
* CTRL = 0x01 at 26 ns, RATIO = 20 at 30 ns (restart: en low for the 30..34 ns cycle, high from
* 34 ns, kick_en from 42 ns, tracking reads dec from 46 ns). A refused RATIO = 25 at 50 ns.
* Resume on c = 45 and acc = 100 + 80/128: FRAC = 0x50 (address 8) at 74 ns, CTRL = 0x83 at 78 ns
* (en low for the 78..82 ns cycle, high from 82 ns, kick_en and gear 2 from 90 ns, tracking reads
* dec from 94 ns). dec (held a period, as from uo_latch) is 1 from 44 ns and 0 from 60 ns.
* Run from a folder that holds beglo_cosim.so (make cosim); tests/test_cosim.py checks the figures.
.param vdd=0.7
.include ../../model/ctrl.sp
vdd vdd 0 {vdd}
* ref: 250 MHz, rising edges at 2 + 4k ns
vref ref 0 pulse(0 {vdd} 2n 10p 10p 1.99n 4n)
vrst rst_n 0 pwl(0 0 5n 0 5.01n {vdd})
vdec dec 0 pwl(0 0 44n 0 44.01n {vdd} 60n {vdd} 60.01n 0)
* bus, changed at ref falls (4k ns), sampled at the rises between
vwe we 0 pwl(0 0 16n 0 16.01n {vdd} 32n {vdd} 32.01n 0 48n 0 48.01n {vdd} 52n {vdd} 52.01n 0
+ 72n 0 72.01n {vdd} 80n {vdd} 80.01n 0)
* addr: 1 (16..20), 2 (20..24), 3 (24..28), 0 (28..32), 0 (48..52), 8 (72..76), 3 (76..80)
va3 a3 0 pwl(0 0 72n 0 72.01n {vdd} 76n {vdd} 76.01n 0)
va2 a2 0 0
va1 a1 0 pwl(0 0 20n 0 20.01n {vdd} 28n {vdd} 28.01n 0 76n 0 76.01n {vdd} 80n {vdd} 80.01n 0)
va0 a0 0 pwl(0 0 16n 0 16.01n {vdd} 20n {vdd} 20.01n 0 24n 0 24.01n {vdd} 28n {vdd} 28.01n 0
+ 76n 0 76.01n {vdd} 80n {vdd} 80.01n 0)
* data: 0xAD (16..20), 0x64 (20..24), 0x01 (24..28), 0x14 = 20 (28..32), 0x19 = 25 (48..52),
* 0x50 (72..76), 0x83 (76..80)
vd7 d7 0 pwl(0 0 16n 0 16.01n {vdd} 20n {vdd} 20.01n 0 76n 0 76.01n {vdd} 80n {vdd} 80.01n 0)
vd6 d6 0 pwl(0 0 20n 0 20.01n {vdd} 24n {vdd} 24.01n 0 72n 0 72.01n {vdd} 76n {vdd} 76.01n 0)
vd5 d5 0 pwl(0 0 16n 0 16.01n {vdd} 24n {vdd} 24.01n 0)
vd4 d4 0 pwl(0 0 28n 0 28.01n {vdd} 32n {vdd} 32.01n 0 48n 0 48.01n {vdd} 52n {vdd} 52.01n 0
+ 72n 0 72.01n {vdd} 76n {vdd} 76.01n 0)
vd3 d3 0 pwl(0 0 16n 0 16.01n {vdd} 20n {vdd} 20.01n 0 48n 0 48.01n {vdd} 52n {vdd} 52.01n 0)
vd2 d2 0 pwl(0 0 16n 0 16.01n {vdd} 24n {vdd} 24.01n 0 28n 0 28.01n {vdd} 32n {vdd} 32.01n 0)
vd1 d1 0 pwl(0 0 76n 0 76.01n {vdd} 80n {vdd} 80.01n 0)
vd0 d0 0 pwl(0 0 16n 0 16.01n {vdd} 20n {vdd} 20.01n 0 24n 0 24.01n {vdd} 28n {vdd} 28.01n 0
+ 48n 0 48.01n {vdd} 52n {vdd} 52.01n 0 76n 0 76.01n {vdd} 80n {vdd} 80.01n 0)
xctrl vdd 0 ref dec rst_n we a3 a2 a1 a0 d7 d6 d5 d4 d3 d2 d1 d0
+ en c5 c4 c3 c2 c1 c0 f7 f6 f5 f4 f3 f2 f1 f0 kick_en n4 n3 n2 n1 n0 lock lol gear ctrl
* the codes as numbers
bc cv 0 v = u(v(c5)-{vdd/2})*32 + u(v(c4)-{vdd/2})*16 + u(v(c3)-{vdd/2})*8 + u(v(c2)-{vdd/2})*4
+ + u(v(c1)-{vdd/2})*2 + u(v(c0)-{vdd/2})
bf fv 0 v = u(v(f7)-{vdd/2})*128 + u(v(f6)-{vdd/2})*64 + u(v(f5)-{vdd/2})*32 + u(v(f4)-{vdd/2})*16
+ + u(v(f3)-{vdd/2})*8 + u(v(f2)-{vdd/2})*4 + u(v(f1)-{vdd/2})*2 + u(v(f0)-{vdd/2})
bn nv 0 v = u(v(n4)-{vdd/2})*16 + u(v(n3)-{vdd/2})*8 + u(v(n2)-{vdd/2})*4 + u(v(n1)-{vdd/2})*2
+ + u(v(n0)-{vdd/2})
.options method=trap
.tran 2p 100n
* reset: coarse search at the start band of N = 20 with f = 255, en high from the first rise
.meas tran c_reset find v(cv) at=12n
.meas tran f_reset find v(fv) at=12n
.meas tran en_reset find v(en) at=12n
.meas tran en_coarse find v(en) at=16n
* the warm-start write at 30 ns: en low one cycle, codes as written, then en high
.meas tran en_restart find v(en) at=33n
.meas tran c_warm find v(cv) at=33n
.meas tran f_warm find v(fv) at=33n
.meas tran en_run find v(en) at=37n
.meas tran kick_before find v(kick_en) at=41n
.meas tran kick_track find v(kick_en) at=45n
* tracking, gear 1 (rtl/beglo_ctrl.sv): dec = 1 read at 46, 50, 54, 58 ns: f = 100 + P with P = 8,
* no integral before the first reversal; dec = 0 at 62 ns reverses: P = 4 and acc -= 1/2 code,
* f = SD(99.5) - 4 = 96 (the sigma-delta, started half way, carries); at 66 ns acc = 99, f = 95
.meas tran f_45 find v(fv) at=45n
.meas tran f_49 find v(fv) at=49n
.meas tran f_61 find v(fv) at=61n
.meas tran f_69 find v(fv) at=69n
* the edge time of the first tracking step, 100 -> 108 (ref rise at 46 ns plus tcq and the bridges)
.meas tran t_f3 when v(f3)={vdd/2} cross=1 td=44n
.meas tran gear_69 find v(gear) at=69n
* ratio 20 throughout; the refused write of 25 at 50 ns changes nothing
.meas tran n_reset find v(nv) at=12n
.meas tran n_end find v(nv) at=69n
.meas tran c_end find v(cv) at=69n
.meas tran lock_end find v(lock) at=69n
.meas tran lol_end find v(lol) at=69n
* resume at 78 ns (CTRL = 0x83 after FRAC = 0x50): en low one cycle on c = 45, f = FINE = 100;
* kick_en and gear 2 from 90 ns; dec = 0 read at 94 ns: acc = 100 + 79/128, the sigma-delta (half
* way) carries, f = 101; at 98 ns acc = 100 + 78/128, f = 100 (without the fraction both are 100)
.meas tran en_resume find v(en) at=81n
.meas tran c_resume find v(cv) at=81n
.meas tran f_resume find v(fv) at=81n
.meas tran en_resumed find v(en) at=85n
.meas tran kick_89 find v(kick_en) at=89n
.meas tran gear_89 find v(gear) at=89n
.meas tran kick_91 find v(kick_en) at=91n
.meas tran gear_91 find v(gear) at=91n
.meas tran f_95 find v(fv) at=95n
.meas tran f_99 find v(fv) at=99n
.meas tran n_resume find v(nv) at=99n
.end
