// pll_rstsync: the active-low reset, asserted at once and released on the second edge of the clock it
// serves, so that no flip-flop of that domain leaves reset on an edge where the release is still in
// flight (architecture, Sequence: the logic runs on the reference clock; the CK8 counter has its own).
module pll_rstsync (
  input  logic clk,
  input  logic rst_n,      // asynchronous, active low
  output logic rst_n_sync  // asserted asynchronously, released synchronously to clk
);
  logic stage;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stage      <= 1'b0;
      rst_n_sync <= 1'b0;
    end else begin
      stage      <= 1'b1;
      rst_n_sync <= stage;
    end
  end
endmodule
