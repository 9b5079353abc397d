// beglo_rst_sync: reset with asynchronous assertion and release synchronised to the rising edge of
// ref (two flops), so no flop of beglo_ctrl leaves reset on a different edge from the others.
module beglo_rst_sync (
  input  logic clk_ref,
  input  logic rst_n,      // asynchronous, active low
  output logic rst_sync_n  // asserted with rst_n, released on the second ref rise after it
);
  logic meta_n;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      meta_n     <= 1'b0;
      rst_sync_n <= 1'b0;
    end else begin
      meta_n     <= 1'b1;
      rst_sync_n <= meta_n;
    end
  end
endmodule
