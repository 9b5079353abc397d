// tb_reset: beglo_ctrl through reset in Icarus
`timescale 1ps / 1ps

module tb_reset;
  localparam int HALF   = 2000;   // ps, half of the 250 MHz reference period
  localparam int CYCLES = 600;    // reference cycles after each release
  localparam int STDERR = 32'h8000_0002;

  logic       clk_ref, rst_n, dec, we;
  logic [3:0] addr;
  logic [7:0] wdata, rdata;
  logic       en, kick_en, lock, lol, err;
  logic [5:0] c;
  logic [7:0] f;
  logic [4:0] n;
  logic [3:0] state;

  beglo_ctrl dut (
    .clk_ref(clk_ref), .rst_n(rst_n), .dec(dec), .we(we), .addr(addr), .wdata(wdata),
    .rdata(rdata), .en(en), .c(c), .f(f), .kick_en(kick_en), .n(n), .lock(lock), .lol(lol),
    .err(err), .state(state)
  );

  // reference clock
  initial clk_ref = 1'b0;
  always #HALF clk_ref = ~clk_ref;

  // decisions: a 16-bit LFSR on the ref fall, as the latch's flop captures
  logic [15:0] lfsr;
  always @(negedge clk_ref) begin
    lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    dec  <= lfsr[0];
  end

  // check every output and rdata at every address, between edges
  int checks = 0, unknown = 0, rises = 0;
  logic checking;
  task automatic check_outputs(input string when);
    logic [31:0] flat;
    logic [3:0]  addr_held;
    addr_held = addr;
    flat = {en, c, f, kick_en, n, lock, lol, err, state};
    checks++;
    if ($isunknown(flat)) begin
      unknown++;
      $fdisplay(STDERR, "reset_test: unknown output %s at %0t ps: en %b c %b f %b kick_en %b n %b lock %b lol %b err %b state %b",
                when, $time, en, c, f, kick_en, n, lock, lol, err, state);
    end
    for (int a = 0; a < 16; a++) begin
      addr = a[3:0];
      #1;
      checks++;
      if ($isunknown(rdata)) begin
        unknown++;
        $fdisplay(STDERR, "reset_test: unknown rdata %b at address %0d, %s, %0t ps", rdata, a,
                  when, $time);
      end
    end
    addr = addr_held;
  endtask

  always @(posedge clk_ref) if (checking) begin
    rises++;
    #(HALF / 2);
    check_outputs("after a ref rise");
  end
  always @(negedge clk_ref) if (checking) begin
    #(HALF / 2);
    check_outputs("after a ref fall");
  end

  // one bus write on the next ref rise
  task automatic write(input logic [3:0] a, input logic [7:0] d);
    @(negedge clk_ref);
    we = 1'b1; addr = a; wdata = d;
    @(negedge clk_ref);
    we = 1'b0; addr = 4'd4;
  endtask

  // run through reset, twice
  initial begin
    checking = 1'b0;
    rst_n = 1'bx; we = 1'bx; addr = 4'bx; wdata = 8'bx; lfsr = 16'hACE1; dec = 1'bx;
    #(3 * HALF + 300);
    $fdisplay(STDERR, "reset_test: rst_n low at %0t ps, inputs unknown until then", $time);
    rst_n = 1'b0;
    #1;
    checking = 1'b1;
    we = 1'b0; addr = 4'd4; wdata = 8'd0;
    repeat (4) @(posedge clk_ref);
    #700 rst_n = 1'b1;
    $fdisplay(STDERR, "reset_test: rst_n released at %0t ps", $time);
    repeat (CYCLES / 2) @(posedge clk_ref);
    $fdisplay(STDERR, "reset_test: %0d cycles after the release, state %0d, c %0d, f %0d", CYCLES / 2,
              state, c, f);

    // register writes: a refused ratio, a read-only address, a valid ratio, a warm start
    write(4'd0, 8'd25);
    write(4'd5, 8'hFF);
    write(4'd3, 8'h40);
    write(4'd0, 8'd12);
    write(4'd1, 8'h80 | 8'd30);
    write(4'd2, 8'd140);
    write(4'd3, 8'h81);
    repeat (CYCLES / 2) @(posedge clk_ref);
    $fdisplay(STDERR, "reset_test: register writes and %0d more cycles, state %0d, c %0d, f %0d",
              CYCLES / 2, state, c, f);

    // a second reset, asserted between edges
    #(HALF / 3) rst_n = 1'b0;
    $fdisplay(STDERR, "reset_test: rst_n low again at %0t ps", $time);
    repeat (3) @(posedge clk_ref);
    #900 rst_n = 1'b1;
    repeat (CYCLES) @(posedge clk_ref);
    $fdisplay(STDERR, "reset_test: %0d cycles after the second release, state %0d, c %0d, f %0d",
              CYCLES, state, c, f);
    checking = 1'b0;
    #(HALF);

    $display("checks = %0d", checks);
    $display("unknown = %0d", unknown);
    if (unknown != 0)
      $fatal(1, "reset_test: FAIL: %0d of %0d checks saw x or z on beglo_ctrl's outputs after reset",
             unknown, checks);
    $display("reset_test: PASS: %0d checks, no x or z on en, c, f, kick_en, n, lock, lol, err, state or rdata (16 addresses), from rst_n low through two resets and %0d reference cycles",
             checks, rises);
    $finish(0);
  end
endmodule
