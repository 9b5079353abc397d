// beglo_cosim: beglo_ctrl for ngspice's d_cosim (Verilator). Verilator reorders a module's ports,
// so this wrapper has one input vector and one output vector; d_cosim connects its k-th input node
// to bit (msb - k) of the input vector and its k-th output node to bit (msb - k) of the output
// vector, in the node order of model/ctrl.sp. rdata, err and state are not brought out; the gear
// of tracking (STATUS[3]) is, read through the hierarchy, for the decks' plots.
module beglo_cosim (
  // [15] ref, [14] dec, [13] rst_n, [12] we, [11:8] a3..a0, [7:0] d7..d0
  input  logic [15:0] i,
  // [23] en, [22:17] c5..c0, [16:9] f7..f0, [8] kick_en, [7:3] n4..n0, [2] lock, [1] lol, [0] gear
  output logic [23:0] o
);
  logic       en, kick_en, lock, lol, err;
  logic [5:0] c;
  logic [7:0] f, rdata;
  logic [4:0] n;
  logic [3:0] state;

  beglo_ctrl u_ctrl (
    .clk_ref(i[15]), .dec(i[14]), .rst_n(i[13]), .we(i[12]), .addr(i[11:8]), .wdata(i[7:0]),
    .rdata(rdata), .en(en), .c(c), .f(f), .kick_en(kick_en), .n(n), .lock(lock), .lol(lol),
    .err(err), .state(state)
  );

  assign o = {en, c, f, kick_en, n, lock, lol, u_ctrl.gear};

  logic unused;
  assign unused = ^{rdata, err, state};
endmodule
