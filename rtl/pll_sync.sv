// pll_sync: two flip-flops per bit on the reference clock for inputs that change at any time
// (the window comparator's WHI, WLO, WOUT). Each bit is a level that holds for many reference
// cycles, so bits are synchronised independently; a multi-bit count never passes through here
// (pll_count carries it in Gray code).
module pll_sync #(
  parameter int W = 1
) (
  input  logic         clk,
  input  logic         rst_n,
  input  logic [W-1:0] d,
  output logic [W-1:0] q
);
  logic [W-1:0] meta;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      meta <= '0;
      q    <= '0;
    end else begin
      meta <= d;
      q    <= meta;
    end
  end
endmodule
