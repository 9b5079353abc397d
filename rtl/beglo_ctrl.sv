// beglo_ctrl: BEGLO's acquisition and tracking logic (architecture, "Acquisition and tracking";
// design review D1, D2, D4, D5, D7; doc/conventions.md).
//
// One clock, the 250 MHz reference, rising edge only. rst_n asserts asynchronously and is released
// on a ref rise (beglo_rst_sync). Every counter saturates (D5).
//
// ---- Register map (bus synchronous on the rising edge of ref: we, addr[3:0], wdata[7:0]; rdata is
// ---- the register at addr, combinational; addresses 10..15 read 0; a write to 4..7, 9..15 is
// ---- refused and sets STATUS.error)
//  addr  name    access  bits
//  0     RATIO   rw      [4:0] divide ratio N, 10..20, reset 20. A write of 10..20 restarts
//                        acquisition; any other value is refused: the old ratio is kept and
//                        STATUS.error is set (nothing restarts).
//  1     BAND    rw      [7] band override enable, [5:0] band c. With override, the coarse search,
//                        the rail moves of fine acquisition, the neighbour band and the drift carry
//                        are all off: c stays as written. Reset 0x00.
//  2     FINE    rw      [7:0] fine preset f. Reset 0x80.
//  3     CTRL    rw/w1   [0] fine preset enable (rw). [1] resume (rw). [6] write 1: clear the
//                        sticky LOL and error bits. [7] write 1: restart (as a valid RATIO write).
//                        [6] and [7] read 0. Reset 0x00.
//                        With BAND[7] and CTRL[0] both set (CTRL[1] clear), a restart skips
//                        acquisition: one aligned restart with c and f as written, then tracking
//                        from gear 1 (the warm start).
//                        With BAND[7] and CTRL[1] set, a restart resumes: the same aligned restart,
//                        then tracking in gear 2 from the first comparison read, on acc = {FINE,
//                        FRAC} at the settled integral step (2^-7 code a cycle); no gear 1.
//  4     STATUS  ro      [0] lock, [1] loss of lock (sticky), [2] error (sticky), [3] gear 2,
//                        [7:4] state; lock with gear 1 is the catch-up.
//  5     CODE_C  ro      [5:0] c
//  6     CODE_F  ro      [7:0] f
//  7     STEP    ro      [7:0] band step of a carry up (learned, else the table's)
//  8     FRAC    rw      [6:0] fraction preset: acc's 7 bits below the fine code for a resume.
//                        Reset 0x00.
//  9     STEP_DN ro      [7:0] band step of a carry down (learned, else the table's)
//  state: 0 start (en low one cycle), 1 coarse search, 2 hand-off window, 3 fine acquisition,
//         4 fine acquisition in the neighbour band (band step learning), 5 last aligned restart,
//         6 tracking, 7 calibration failed (the target is beyond the DCO's range or the written
//         band: c and f held at the rail, error set, no lock until a restart).
// The logic leaves reset on the second ref rise after rst_n rises (beglo_rst_sync): a write before
// that is lost. It then starts a cold acquisition at once, at the reset ratio 20.
// Warm start at N = 20 with band C and fine code F, one write a ref rise, from the third rise after
// rst_n rises:  BAND = 0x80 | C;  FINE = F;  CTRL = 0x01;  RATIO = 20 (this write starts it: en low
// for the cycle after it, high from the next rise, the DCO restarts on the rise after that, kick_en
// one cycle later, and tracking reads dec from the fourth rise after the RATIO write).
// Resume at the ratio held, with band C and a stored acc of F + R / 128:  BAND = 0x80 | C;
// FINE = F;  FRAC = R;  CTRL = 0x83 (this write starts it, with the warm start's timing).
//
// ---- Restart windows (D4)
// The DCO's transistor flop retimes en on the ref rise after the logic drives it, and the ring,
// divider and PFD restart from that edge R; comparison j is made at the ref rise R + j, captured by
// the flop in uo_latch at the fall that follows, and read here at the rise R + j + 1. A window of
// K comparisons: en set high at L0 (R = L0 + 1), en low at L0 + K + 1 (so the DCO stops at
// L0 + K + 2, after comparison K has been captured), comparison K read at L0 + K + 2, which is also
// the next window's L0. One window is K + 2 reference cycles, en low for one of them; c and f
// change only at a read, the rise on which the DCO's flop stops the ring, a cycle before the next
// restart, so a window runs on one code.
//   coarse:   K = 6: one step per 8 reference cycles, the ref/8 count clock. (The architecture
//             reads the 7th comparison; with en low for one cycle in each count period, the 6th is
//             the last one a ref/8 step can read. K_COARSE = 7 gives the 7th at ref/9.)
//   hand-off: K = 31: the timer starts at the count tick R; the flop captures comparison 31 at
//             R + 31.5, the 63rd half reference period, and the logic reads it at R + 32, the 64th.
//   fine:     K = 8 for the steps 64 and 32 of the successive approximation, K = 16 for the steps
//             16, 8, 8, 4, 2, 1 and the final reading. The restart latency biases a reading by
//             d0 / (K N lsb) codes, twice as much at K = 8 as at 16: a K = 8 reading made between
//             the two biased crossings goes the wrong way by up to that difference. Binary steps
//             can't undo it (64 = 32 + ... + 1 + 1); the repeated step of 8 gives the later steps
//             room to, so both bands of the band-step learning end at the same K = 16 bias, which
//             cancels.
//
// ---- Hand-off, the specification's 63/64 rule as read here
// Once c has reversed twice (or two readings were made at a rail), the step of that reading is
// taken and the hand-off window runs on the new code. At its end, dec = 0 (DCO fast) stops the
// search on the current code; dec = 1 (slow) takes the step up at the 64th half period and stops.
// Either way the search ends on the faster code of the toggling pair, whose band holds the target
// above the slower band's f = 255 point, that is a band step's worth of codes above its bottom.
//
// ---- Fine acquisition (D5, D7)
// Successive approximation from f = 128 (steps 64, 32, 16, 8, 8, 4, 2, 1), saturating. A final
// reading (K = 16) at the result: at f = 255 reading slow, or at f <= 1 reading fast, c moves by
// one and the search repeats (at most twice). Then, if the neighbouring band holds the target at
// least NB_MARGIN codes inside (judged with the table's band step), the same search runs there:
// the difference of the two codes is the band step the drift carry uses, and tracking starts in
// whichever band has f nearer 128.
//
// ---- Tracking in two gears, drift carry, lock (D1, D7, D8; design review R1)
// The integral path is an accumulator acc of 8 integer and 7 fractional bits (acc / 128 is a fine
// code); a first-order sigma-delta at the reference rate turns it into f (f toggles between
// adjacent codes, its mean equal to acc / 128). d = +1 when dec = 1 (DCO slow), -1 otherwise.
//   Gear 1, pull-in, from the last aligned restart: f = SD(acc) + P d. P starts at 8 and halves at
//     each reversal of the decision (8, 4, 2, 1); the integral acc += (P / 8) d a cycle starts at
//     the first reversal (so a restart's phase offset d0 winds up no integral). beta = P alpha and
//     an integral step of P / 8 codes keep beta at 8 integral steps (the one-period latency needs
//     3, review D1). The reversal at P = 1 changes gear.
//   Gear 2, track: P = 0; the proportional path is the latch's two-sided kick (kick_en is high all
//     through tracking); acc += 2^-4 d for the first 4 cycles, 2^-5 for 4, 2^-6 for 8, then 2^-7 d.
//     The change is bumpless:
//     acc, fraction included, carries on.
//   Resume (design review T2): gear 2 from the first comparison read after the aligned restart,
//     on acc = {FINE, FRAC} and at 2^-7 d from the start (the stored state is a settled one).
//   Gear 2 back to gear 1 (not in the lead's first cut; the logic bench needs them): a carry
//     goes back to gear 1 at P = 4 with the integral running, its reversals ignored for the
//     CARRY_HOLD = 3 cycles whose decisions were taken before the carry's step could show (the
//     learned band step serves every band pair, so a carry leaves an error of several codes that
//     gear 2's 2^-7 a cycle would slew for hundreds of cycles and hundreds of ps); a run of SLIP_RUN
//     equal decisions in gear 2 before lock goes back to gear 1 at P = 8 with the integral running.
// Drift carry: acc's integer part <= 8 or >= 247 moves c by one and acc by the band step of that
// direction, at most once in BLANK cycles; lock and loss of lock ignore those cycles. The step of
// the pair just crossed is learned again from acc before the carry against the settled acc after it.
// Lock, in gear 2 only: over the last 16 cycles, read every 8 (two halves of 8), the decision
// reverses at least twice and the decisions balance, |sum of d| <= 4 (a slew, with no reversal,
// does not pass; with no ring noise the settled phase wanders a few ps over several cycles, so 4
// reversals in a fixed block of 16 came one or two blocks late). The balance bounds a frequency
// error that only the kick holds (design review T5) to a fraction of the kick's phase a cycle, more
// loosely the more ring noise there is; acc moves too little in gear 2 for a window on it to trip.
// Catch-up (design review T3), once locked: CATCH_RUN equal decisions drop to gear 1 at P = 1 with
// the integral on; the next reversal returns to gear 2; lock stays set. Loss of lock (sticky), once
// locked: LOL_RUN equal decisions in a row outside a carry, or PIN_RUN with acc at a rail, no carry.
// Before the first lock, SLIP_RUN equal decisions in gear 2 go back to gear 1 at P = 8, and
// FAIL_RUN decisions pushing acc against a rail with no carry possible end the calibration (state 7).
module beglo_ctrl
  import beglo_start_band_pkg::*;
(
  input  logic       clk_ref,  // 250 MHz reference, rising edge only
  input  logic       rst_n,    // asynchronous assert, synchronous release
  input  logic       dec,      // 1 = DCO slow (step up); captured at ref fall, held a period
  input  logic       we,       // register bus
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  output logic [7:0] rdata,
  output logic       en,       // DCO, divider and PFD run; retimed in dco_core
  output logic [5:0] c,        // coarse band
  output logic [7:0] f,        // fine code
  output logic       kick_en,  // tracking: the latch's kick follows its capture
  output logic [4:0] n,        // divide ratio
  output logic       lock,
  output logic       lol,      // loss of lock, sticky
  output logic       err,      // refused register write, sticky
  output logic [3:0] state
);
  localparam logic [3:0] ST_START   = 4'd0;
  localparam logic [3:0] ST_COARSE  = 4'd1;
  localparam logic [3:0] ST_HANDOFF = 4'd2;
  localparam logic [3:0] ST_FINE    = 4'd3;
  localparam logic [3:0] ST_NEIGH   = 4'd4;
  localparam logic [3:0] ST_TSTART  = 4'd5;
  localparam logic [3:0] ST_TRACK   = 4'd6;
  localparam logic [3:0] ST_FAIL    = 4'd7;

  localparam logic [5:0] K_COARSE  = 6'd6;   // comparisons read by a coarse step (ref/8)
  localparam logic [5:0] K_HANDOFF = 6'd31;  // 63rd half period captured, 64th read
  localparam logic [5:0] K_WIDE    = 6'd8;   // fine steps 64 and 32
  localparam logic [5:0] K_NARROW  = 6'd16;  // fine steps 16..1 and the final reading
  localparam logic [7:0] STEP_WIDE = 8'd32;  // the smallest step read with K_WIDE

  localparam logic [14:0] ACC_MAX = 15'h7F80; // acc's top: code 255
  localparam logic [7:0] GUARD_LO  = 8'd8;   // drift carry down at f <= 8
  localparam logic [7:0] GUARD_HI  = 8'd247; // drift carry up at f >= 247
  localparam logic [7:0] NB_MARGIN = 8'd24;  // the neighbour band must hold the target this far in
  localparam logic [6:0] BLANK     = 7'd64;  // cycles lock and LOL ignore after a carry
  localparam logic [7:0] SLIP_RUN  = 8'd48;  // before lock: gear 2 back to gear 1 at P = 8
  localparam logic [7:0] CATCH_RUN = 8'd24;  // once locked: catch-up, gear 1 at P = 1
  localparam logic [7:0] LOL_RUN   = 8'd128; // once locked: loss of lock
  localparam logic [7:0] PIN_RUN   = 8'd8;   // once locked: loss of lock with acc at a rail
  localparam logic [7:0] FAIL_RUN  = 8'd192; // before lock, against a rail: calibration failed
  localparam logic [4:0] LOCK_HALF = 5'd8;   // cycles of a half of the 16-cycle lock window
  localparam logic [4:0] LOCK_REVS = 5'd2;   // reversals the lock window needs
  localparam logic [7:0] LOCK_BAL  = 8'd4;   // |sum of d| the lock window allows
  localparam logic [4:0] G2_FAST   = 5'd16;  // gear 2's first cycles, at a falling integral step
  localparam logic [1:0] CARRY_PLEV = 2'd1;  // a carry goes back to gear 1 at P = 8 >> 1 = 4
  localparam logic [6:0] CARRY_HOLD = 7'd3;  // cycles after a carry whose reversals P ignores

  // ---- saturating arithmetic (D5)
  function automatic logic [7:0] f_add(input logic [7:0] a, input logic [7:0] b);
    logic [8:0] s;
    s = {1'b0, a} + {1'b0, b};
    return s[8] ? 8'd255 : s[7:0];
  endfunction
  function automatic logic [7:0] f_sub(input logic [7:0] a, input logic [7:0] b);
    return (a > b) ? a - b : 8'd0;
  endfunction
  function automatic logic [7:0] f_dist(input logic [7:0] a, input logic [7:0] b);
    return (a > b) ? a - b : b - a;
  endfunction
  // a learned band step is taken within STEP_DEF / 2 .. 2 STEP_DEF: the measured steps run 111..201
  // codes over bands and corners (uneven at the tap wraps, design review R3) against the one default
  function automatic logic step_ok(input logic [8:0] s);
    return (s >= {2'b0, STEP_DEF[7:1]}) && (s <= {STEP_DEF, 1'b0});
  endfunction
  function automatic logic [5:0] c_inc(input logic [5:0] a);
    return (a == 6'd63) ? a : a + 6'd1;
  endfunction
  function automatic logic [5:0] c_dec(input logic [5:0] a);
    return (a == 6'd0) ? a : a - 6'd1;
  endfunction

  logic rst_i_n;
  beglo_rst_sync u_rst (.clk_ref(clk_ref), .rst_n(rst_n), .rst_sync_n(rst_i_n));

  // ---- registers
  logic [4:0] ratio;
  logic       bov_en, fpre_en, resume;
  logic [5:0] bov_c;
  logic [7:0] fpre;
  logic [6:0] fraction;          // FRAC: acc's fraction for a resume

  // ---- sequencer state
  logic [3:0]  st;
  logic [5:0]  wcnt, wk;         // window cycle count and its K
  logic        bov_q, warm_q, resume_q;  // mode taken at the restart
  logic        have_dir, last_up;
  logic [1:0]  revs, rails;      // coarse reversals, coarse rail readings
  logic [7:0]  step;             // successive approximation step; 0 = final reading
  logic        dup;              // the step of 8 has been taken once (it is taken twice)
  logic [7:0]  step_nx;
  logic [1:0]  rail_cnt;         // band moves made by fine rail readings
  logic        nb_up;            // the neighbour band is c + 1
  logic [5:0]  c1;               // first band's result while the neighbour is measured
  logic [7:0]  f1;
  logic [7:0]  step_up, step_dn; // band steps of a carry up and down
  logic [14:0] acc_pre;          // acc before the last carry, for learning its step again
  logic        relearn, carried_up;  // a carry's step waits to be learned again; its direction

  // ---- tracking, lock and loss of lock
  logic [14:0] acc /*verilator public_flat_rd*/;   // integral path: a fine code, 8.7 fixed point
  logic [6:0]  sd_q;             // first-order sigma-delta's residue
  logic        gear /*verilator public_flat_rd*/;  // 0: gear 1 (pull-in), 1: gear 2 (track)
  logic [1:0]  plev /*verilator public_flat_rd*/;  // gear 1: P = 8 >> plev
  logic        integ;            // gear 1's integral runs (after the first reversal)
  logic [4:0]  g2cnt;            // gear 2's cycles, up to G2_FAST
  logic        have_dec, last_dec;
  logic [4:0]  blk_cnt, blk_revs, revs_p; // cycle of this half, its reversals, the last half's
  logic [3:0]  slow_half, slow_last;      // slow decisions (d = +1) of this half, the last half's
  logic        ok_p;             // the last half was read in gear 2, outside a carry
  logic [4:0]  slow_window;      // slow decisions of the 16 cycles ending with this one
  logic        balanced;         // their |sum of d| <= LOCK_BAL
  logic [6:0]  blank;
  logic [7:0]  run;
  logic        armed;            // lock has been reached since the last restart: LOL armed
  logic        catchup /*verilator public_flat_rd*/;  // gear 1 at P = 1 after a run, locked

  // ---- bus decode
  logic       ratio_ok, wr_ratio, wr_ctrl, restart, fpre_en_new, resume_new, warm_new;
  logic       resume_mode;
  logic [4:0] ratio_new;
  assign ratio_ok    = (wdata >= 8'd10) && (wdata <= 8'd20);
  assign wr_ratio    = we && (addr == 4'd0);
  assign wr_ctrl     = we && (addr == 4'd3);
  assign restart     = (wr_ratio && ratio_ok) || (wr_ctrl && wdata[7]);
  assign ratio_new   = (wr_ratio && ratio_ok) ? wdata[4:0] : ratio;
  assign fpre_en_new = wr_ctrl ? wdata[0] : fpre_en;
  assign resume_new  = wr_ctrl ? wdata[1] : resume;
  assign resume_mode = bov_en && resume_new;
  assign warm_new    = bov_en && fpre_en_new && !resume_new;

  // ---- window timing
  logic win, w_read;
  assign win    = (st == ST_COARSE) || (st == ST_HANDOFF) || (st == ST_FINE) || (st == ST_NEIGH);
  assign w_read = win && (wcnt == wk + 6'd1);

  // ---- coarse reading
  logic       at_rail, rev;
  logic [1:0] revs_n, rails_n;
  assign at_rail = dec ? (c == 6'd63) : (c == 6'd0);
  assign rev     = !at_rail && have_dir && (dec != last_up);
  assign revs_n  = (rev && revs != 2'd3) ? revs + 2'd1 : revs;
  assign rails_n = (at_rail && rails != 2'd3) ? rails + 2'd1 : rails;

  // ---- fine acquisition: steps 64, 32, 16, 8, 8, 4, 2, 1 (the second 8 is the redundancy that
  // ---- lets the later steps undo one biased K = 8 reading)
  assign step_nx = (step == 8'd8 && !dup) ? 8'd8 : step >> 1;

  // ---- fine final reading
  logic       rail_hi, rail_lo, move_hi, move_lo, nb_hi_ok, nb_lo_ok, nb_valid, nb_better;
  logic [8:0] learned;
  assign rail_hi  = dec && (f == 8'd255);
  assign rail_lo  = !dec && (f <= 8'd1);
  assign move_hi  = !bov_q && (rail_cnt != 2'd2) && rail_hi && (c != 6'd63);
  assign move_lo  = !bov_q && (rail_cnt != 2'd2) && rail_lo && (c != 6'd0);
  // the band above holds the target near f - STEP_DEF, the band below near f + STEP_DEF
  assign nb_hi_ok = !bov_q && !rail_hi && !rail_lo && (c != 6'd63)
                    && ({1'b0, f} >= {1'b0, STEP_DEF} + {1'b0, NB_MARGIN});
  assign nb_lo_ok = !bov_q && !rail_hi && !rail_lo && (c != 6'd0)
                    && ({1'b0, f} + {1'b0, STEP_DEF} + {1'b0, NB_MARGIN} <= 9'd255);
  // neighbour pass: the band step between the two bands, from the two fine codes
  assign learned   = nb_up ? {1'b0, f1} - {1'b0, f} : {1'b0, f} - {1'b0, f1};
  assign nb_valid  = !rail_hi && !rail_lo && !learned[8] && step_ok(learned);
  assign nb_better = f_dist(f, 8'd128) < f_dist(f1, 8'd128);

  // ---- tracking: the next gear, the integral step, the sigma-delta and f
  logic        trev, gear_n, integ_n;  // trev: the decision reversed
  logic [1:0]  plev_n;
  logic [14:0] istep, acc_i, acc_n;
  logic [7:0]  acc_int, pgain, f_sd, f_n;
  logic [7:0]  sd_sum;
  logic        can_up, can_dn, carry_up, carry_dn, stuck, pinned, blanking, slip, hold;
  logic        catch_go, catch_n, lol_go, fail_go;
  logic [7:0]  run_n;
  assign trev      = have_dec && (dec != last_dec);
  // equal decisions in a row with this one, outside a carry's transient
  always_comb begin
    if (blanking || carry_up || carry_dn) run_n = 8'd0;
    else if (!trev && run != 8'd0) run_n = (run == 8'd255) ? run : run + 8'd1;
    else run_n = 8'd1;
  end
  assign catch_go = armed && gear && (run_n >= CATCH_RUN);
  assign lol_go   = armed && ((run_n >= LOL_RUN) || (pinned && run_n >= PIN_RUN));
  assign fail_go  = !armed && (run_n >= FAIL_RUN) && stuck;
  always_comb begin
    gear_n  = gear;
    plev_n  = plev;
    integ_n = integ || trev;
    catch_n = 1'b0;
    if (carry_up || carry_dn) begin
      // a carry's band step error (the learned step serves every band pair) is pulled in by
      // gear 1 from P = 4 with the integral running, not slewed at gear 2's 2^-7
      gear_n  = 1'b0;
      plev_n  = CARRY_PLEV;
      integ_n = 1'b1;
    end else if (slip || lol_go) begin
      // gear 2 lost the frequency (a run of SLIP_RUN equal decisions, or loss of lock): gear 1
      // again from P = 8
      gear_n  = 1'b0;
      plev_n  = 2'd0;
      integ_n = 1'b1;
    end else if (catch_go) begin
      // catch-up: gear 1 at P = 1, integral on; the next reversal returns to gear 2
      gear_n  = 1'b0;
      plev_n  = 2'd3;
      integ_n = 1'b1;
      catch_n = 1'b1;
    end else if (!gear && trev && !hold) begin
      if (plev == 2'd3) gear_n = 1'b1;
      else plev_n = plev + 2'd1;
    end else if (catchup) begin
      catch_n = 1'b1;
    end
    // integral step in 2^-7 codes: gear 1 P / 8 codes (64, 32, 16 at P = 4, 2, 1)
    // gear 2: 2^-4 code for 4 cycles, 2^-5 for 4, 2^-6 for 8, then 2^-7: the residual that gear 1
    // hands over (a fraction of a code) is pulled in sooner, and the last step sets the bandwidth
    if (gear_n) istep = (g2cnt < 5'd4) ? 15'd8 : (g2cnt < 5'd8) ? 15'd4 : (g2cnt < G2_FAST) ? 15'd2 : 15'd1;
    // catch-up at gear 2's step: gear 1's 1/8 code winds a phase step up into a frequency error
    // that the kick can't hold, and the loop rings (logic bench, case ffhot)
    else if (catch_n) istep = 15'd1;
    else if (!integ_n) istep = 15'd0;
    else istep = 15'd128 >> plev_n;
    pgain = gear_n ? 8'd0 : (8'd8 >> plev_n);
  end
  assign can_up   = !bov_q && (c != 6'd63);
  assign can_dn   = !bov_q && (c != 6'd0);
  assign blanking = (blank != 7'd0);
  assign acc_int  = acc[14:7];
  assign carry_up = (acc_int >= GUARD_HI) && can_up && !blanking;
  assign carry_dn = (acc_int <= GUARD_LO) && can_dn && !blanking;
  // f at a rail, and acc pinned there, against a decision with no carry possible
  assign stuck    = (dec && (f == 8'd255) && !can_up) || (!dec && (f == 8'd0) && !can_dn);
  assign pinned   = (dec && (acc >= ACC_MAX) && !can_up) || (!dec && (acc == 15'd0) && !can_dn);
  assign slip     = !armed && gear && (run >= SLIP_RUN) && !blanking;
  // the first decisions after a carry were taken before its step could show: no gear change
  assign hold     = blank > (BLANK - CARRY_HOLD);
  // a carry's step learned again: acc before the carry against the settled acc, rounded
  logic [15:0] relearned_raw;
  logic [7:0]  relearned;
  logic        relearned_ok;
  assign relearned_raw = carried_up ? {1'b0, acc_pre} - {1'b0, acc} : {1'b0, acc} - {1'b0, acc_pre};
  assign relearned     = relearned_raw[14:7] + {7'd0, relearned_raw[6]};
  assign relearned_ok  = !relearned_raw[15] && step_ok({1'b0, relearned});
  logic unused_frac;
  assign unused_frac = ^relearned_raw[5:0];
  // the lock window's balance: 2 x slow decisions - 16 within +-LOCK_BAL
  assign slow_window = {1'b0, slow_last} + {1'b0, slow_half} + {4'd0, dec};
  assign balanced    = f_dist({2'd0, slow_window, 1'b0}, 8'd16) <= LOCK_BAL;
  // the integral, saturating at codes 0 and 255 (above 255 it would wind up where f can't follow);
  // a carry moves it by the band step
  always_comb begin
    if (carry_up)      acc_i = {f_sub(acc_int, step_up), acc[6:0]};
    else if (carry_dn) acc_i = {f_add(acc_int, step_dn), acc[6:0]};
    else               acc_i = acc;
    if (dec) acc_n = (acc_i >= ACC_MAX - istep) ? ACC_MAX : acc_i + istep;
    else     acc_n = (acc_i < istep) ? 15'd0 : acc_i - istep;
  end
  // first-order sigma-delta on acc's fraction, then gear 1's proportional step, saturating
  assign sd_sum = {1'b0, sd_q} + {1'b0, acc_n[6:0]};
  assign f_sd   = sd_sum[7] ? f_add(acc_n[14:7], 8'd1) : acc_n[14:7];
  assign f_n    = dec ? f_add(f_sd, pgain) : f_sub(f_sd, pgain);

  always_ff @(posedge clk_ref or negedge rst_i_n) begin
    if (!rst_i_n) begin
      ratio    <= 5'd20;
      bov_en   <= 1'b0;
      bov_c    <= 6'd0;
      fpre     <= 8'd128;
      fpre_en  <= 1'b0;
      resume   <= 1'b0;
      fraction <= 7'd0;
      st       <= ST_START;
      en       <= 1'b0;
      c        <= start_band(5'd20);
      f        <= 8'd255;
      kick_en  <= 1'b0;
      wcnt     <= 6'd0;
      wk       <= K_COARSE;
      bov_q    <= 1'b0;
      warm_q   <= 1'b0;
      resume_q <= 1'b0;
      have_dir <= 1'b0;
      last_up  <= 1'b0;
      revs     <= 2'd0;
      rails    <= 2'd0;
      step     <= 8'd64;
      dup      <= 1'b0;
      rail_cnt <= 2'd0;
      nb_up    <= 1'b0;
      c1       <= 6'd0;
      f1       <= 8'd0;
      step_up  <= STEP_DEF;
      step_dn  <= STEP_DEF;
      acc_pre  <= 15'd0;
      relearn  <= 1'b0;
      carried_up <= 1'b0;
      catchup  <= 1'b0;
      acc      <= 15'd0;
      sd_q     <= 7'd0;
      gear     <= 1'b0;
      plev     <= 2'd0;
      integ    <= 1'b0;
      g2cnt    <= 5'd0;
      have_dec <= 1'b0;
      last_dec <= 1'b0;
      blk_cnt  <= 5'd0;
      blk_revs <= 5'd0;
      revs_p   <= 5'd0;
      slow_half <= 4'd0;
      slow_last <= 4'd0;
      ok_p      <= 1'b0;
      blank    <= 7'd0;
      run      <= 8'd0;
      armed    <= 1'b0;
      lock     <= 1'b0;
      lol      <= 1'b0;
      err      <= 1'b0;
    end else begin
      // ---- register writes
      if (we) begin
        unique case (addr)
          4'd0: if (ratio_ok) ratio <= wdata[4:0]; else err <= 1'b1;
          4'd1: begin bov_en <= wdata[7]; bov_c <= wdata[5:0]; end
          4'd2: fpre <= wdata;
          4'd3: begin
            fpre_en <= wdata[0];
            resume  <= wdata[1];
            if (wdata[6]) begin lol <= 1'b0; err <= 1'b0; end
          end
          4'd8: fraction <= wdata[6:0];
          default: err <= 1'b1;              // read-only or unused address
        endcase
      end

      if (restart) begin
        // ---- (re)start: en low for this cycle, codes for the first window set now
        st       <= ST_START;
        en       <= 1'b0;
        kick_en  <= 1'b0;
        lock     <= 1'b0;
        lol      <= 1'b0;
        armed    <= 1'b0;
        bov_q    <= bov_en;
        warm_q   <= warm_new;
        resume_q <= resume_mode;
        step_up  <= STEP_DEF;
        step_dn  <= STEP_DEF;
        relearn  <= 1'b0;
        catchup  <= 1'b0;
        if (resume_mode) begin
          // the stored integral, fraction included, taken now; f starts on its integer part
          c   <= bov_c;
          f   <= fpre;
          acc <= {fpre, fraction};
        end else if (warm_new) begin
          // a warm start pulls in only from at most P = 8 codes below the lock code: from further
          // below f = acc + 8 stays slow, the decision does not reverse, the integral does not
          // start, and neither error nor loss of lock is set (the datasheet, Registers)
          c <= bov_c;
          f <= fpre;
        end else if (bov_en) begin
          c <= bov_c;
          f <= 8'd128;
        end else begin
          c <= start_band(ratio_new);
          f <= 8'd255;                     // coarse search at the band's fastest fine code
        end
      end else begin
        unique case (st)
          // ---- one cycle of en low is over: start the first window
          ST_START: begin
            en       <= 1'b1;
            wcnt     <= 6'd0;
            have_dir <= 1'b0;
            revs     <= 2'd0;
            rails    <= 2'd0;
            rail_cnt <= 2'd0;
            step     <= 8'd64;
            dup      <= 1'b0;
            if (warm_q || resume_q) begin
              st <= ST_TSTART;
            end else if (bov_q) begin
              st <= ST_FINE;
              f  <= 8'd128;
              wk <= K_WIDE;
            end else begin
              st <= ST_COARSE;
              wk <= K_COARSE;
            end
          end

          // ---- restart windows: en low one cycle before the read, the read starts the next
          ST_COARSE, ST_HANDOFF, ST_FINE, ST_NEIGH: begin
            if (wcnt == wk) en <= 1'b0;
            if (w_read) begin
              wcnt <= 6'd0;
              en   <= 1'b1;
              // Review case 1: dec was captured by the transistor flop in uo_latch on the
              // falling edge of ref and is held a whole period; it is read here on the rising
              // edge, half a period after the capture, so capture and read never race.
              if (st == ST_COARSE) begin
                // one count-clock step: up when the DCO is slow
                have_dir <= 1'b1;
                last_up  <= dec;
                revs     <= revs_n;
                rails    <= rails_n;
                c        <= dec ? c_inc(c) : c_dec(c);
                if (revs_n >= 2'd2 || rails_n >= 2'd2) begin
                  st <= ST_HANDOFF;
                  wk <= K_HANDOFF;
                end
              end else if (st == ST_HANDOFF) begin
                // 64th half period: slow takes the step up, fast stays; both stop the search
                if (dec) c <= c_inc(c);
                st   <= ST_FINE;
                f    <= 8'd128;
                step <= 8'd64;
                dup  <= 1'b0;
                wk   <= K_WIDE;
              end else if (step != 8'd0) begin
                // successive approximation from 128: +-64 .. +-1, saturating
                f    <= dec ? f_add(f, step) : f_sub(f, step);
                step <= step_nx;
                if (step == 8'd8) dup <= 1'b1;
                wk   <= (step_nx >= STEP_WIDE) ? K_WIDE : K_NARROW;
              end else if (st == ST_FINE) begin
                // final reading of the first band (D5: a rail reading moves c and repeats)
                if (move_hi || move_lo) begin
                  c        <= move_hi ? c_inc(c) : c_dec(c);
                  rail_cnt <= rail_cnt + 2'd1;
                  f        <= 8'd128;
                  step     <= 8'd64;
                  dup      <= 1'b0;
                  wk       <= K_WIDE;
                end else if (nb_hi_ok || nb_lo_ok) begin
                  // D7: the same in the neighbour band that holds the target, to learn the step
                  st    <= ST_NEIGH;
                  c1    <= c;
                  f1    <= f;
                  nb_up <= nb_hi_ok;
                  c     <= nb_hi_ok ? c_inc(c) : c_dec(c);
                  f     <= 8'd128;
                  step  <= 8'd64;
                  dup   <= 1'b0;
                  wk    <= K_WIDE;
                end else begin
                  st   <= ST_TSTART;             // one last aligned restart (en high again)
                end
              end else begin
                // final reading of the neighbour band: learn the step, keep the band whose f is
                // nearer mid-range (farther from both carry guards)
                if (nb_valid) begin
                  step_up <= learned[7:0];
                  step_dn <= learned[7:0];
                end
                if (!(nb_valid && nb_better)) begin
                  c <= c1;
                  f <= f1;
                end
                st <= ST_TSTART;
              end
            end else begin
              wcnt <= wcnt + 6'd1;
            end
          end

          // ---- last aligned restart: restart at L0 + 1, comparison 1 at L0 + 2, read at L0 + 3
          ST_TSTART: begin
            wcnt <= wcnt + 6'd1;
            if (wcnt == 6'd1) begin
              kick_en  <= 1'b1;               // the capture at L0 + 2.5 kicks, two-sided
              st       <= ST_TRACK;
              if (!resume_q) acc <= {f, 7'd0};
              sd_q     <= 7'd64;              // the sigma-delta starts half way
              // a resume reads its first comparison in gear 2, at the settled integral step
              gear     <= resume_q;
              plev     <= 2'd0;
              integ    <= 1'b0;
              g2cnt    <= resume_q ? G2_FAST : 5'd0;
              have_dec <= 1'b0;
              blk_cnt  <= 5'd0;
              ok_p     <= 1'b0;
              blank    <= 7'd0;
              run      <= 8'd0;
              catchup  <= 1'b0;
              relearn  <= 1'b0;
            end
          end

          // ---- tracking: gear 1 pull-in, gear 2 track; drift carry; lock and loss of lock
          ST_TRACK: begin
            // Review case 1: dec was captured at the ref fall half a period ago by the transistor
            // flop and is held a whole period; it is read here on the rise and f steps on this
            // same rise (one reference period of integral latency). The latch's two-sided kick
            // acts from its own capture.
            have_dec <= 1'b1;
            last_dec <= dec;
            gear     <= gear_n;
            plev     <= plev_n;
            integ    <= integ_n;
            if (!gear_n && !catch_n) g2cnt <= 5'd0;
            else if (g2cnt != G2_FAST) g2cnt <= g2cnt + 5'd1;
            acc      <= acc_n;
            sd_q     <= sd_sum[6:0];
            f        <= f_n;
            run      <= run_n;
            catchup  <= catch_n;

            // drift carry: the crossed pair's step serves the way back
            if (carry_up) begin
              c       <= c_inc(c);
              step_dn <= step_up;
            end
            if (carry_dn) begin
              c       <= c_dec(c);
              step_up <= step_dn;
            end
            if (carry_up || carry_dn) begin
              blank      <= BLANK;
              acc_pre    <= acc;
              relearn    <= 1'b1;
              carried_up <= carry_up;
            end else if (blanking) begin
              blank <= blank - 7'd1;
            end

            // learn the crossed pair's step again, settled in gear 2 after the blanking
            if (relearn && !blanking && !carry_up && !carry_dn && gear && g2cnt == G2_FAST) begin
              relearn <= 1'b0;
              if (relearned_ok) begin
                step_up <= relearned;
                step_dn <= relearned;
              end
            end

            // lock, gear 2 only: the last 16 cycles, read at the end of each half of 8; at
            // least 2 reversals and |sum of d| <= 4
            if (!gear_n || blanking || carry_up || carry_dn) begin
              blk_cnt <= 5'd0;
              ok_p    <= 1'b0;
            end else if (blk_cnt == 5'd0) begin
              blk_cnt   <= 5'd1;
              blk_revs  <= 5'd0;
              slow_half <= 4'd0;
            end else begin
              if (trev && blk_revs != 5'd31) blk_revs <= blk_revs + 5'd1;
              if (dec) slow_half <= slow_half + 4'd1;
              if (blk_cnt == LOCK_HALF) begin
                // this cycle ends the half and starts the next; the window is the two halves
                revs_p    <= blk_revs + {4'd0, trev};
                slow_last <= slow_half + {3'd0, dec};
                ok_p      <= 1'b1;
                blk_cnt   <= 5'd1;
                blk_revs  <= 5'd0;
                slow_half <= 4'd0;
                if (ok_p && balanced
                    && revs_p + blk_revs + {4'd0, trev} >= LOCK_REVS && !lock) begin
                  lock  <= 1'b1;
                  armed <= 1'b1;
                end
              end else begin
                blk_cnt <= blk_cnt + 5'd1;
              end
            end

            // loss of lock: flag it and keep tracking from gear 1. No restart of its own: a
            // restart stops the DCO and the coarse search sweeps clk_out over tens of percent,
            // which only the system clocked by it can allow (CTRL[7] or a RATIO write)
            if (lol_go) begin
              lol   <= 1'b1;
              lock  <= 1'b0;
              armed <= 1'b0;
            end

            // calibration failed: the target is beyond the rail, hold the rail codes
            if (fail_go) begin
              err     <= 1'b1;
              st      <= ST_FAIL;
              kick_en <= 1'b0;
            end
          end

          // ---- calibration failed: codes held until a restart
          ST_FAIL: ;

          default: begin
            st <= ST_START;
            en <= 1'b0;
          end
        endcase
      end
    end
  end

  // ---- outputs
  assign n     = ratio;
  assign state = st;

  always_comb begin
    unique case (addr)
      4'd0: rdata = {3'd0, ratio};
      4'd1: rdata = {bov_en, 1'b0, bov_c};
      4'd2: rdata = fpre;
      4'd3: rdata = {6'd0, resume, fpre_en};
      4'd4: rdata = {st, gear, err, lol, lock};
      4'd5: rdata = {2'd0, c};
      4'd6: rdata = f;
      4'd7: rdata = step_up;
      4'd8: rdata = {1'b0, fraction};
      4'd9: rdata = step_dn;
      default: rdata = 8'd0;
    endcase
  end
endmodule
