// pll_lockdet: lock and loss of lock (architecture, Sequence). The pump is on; counts run back to
// back over 128 reference cycles. Lock: two successive counts each within +-1 of 32*M (so they
// agree with each other and with N*fref), and UP and DN, sampled half a reference cycle after REF's
// rise (on REF's falling edge, then synchronised), low at every sample of both counts. UP or
// DN high there means a phase error past half a reference period. Loss of lock, once locked: a
// count off by more than 1, or UP or DN sampled high.
module pll_lockdet (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,     // pump on (acquire or locked); low clears
  input  logic        restart,    // the count was restarted: clear the agreement
  input  logic        up_s,       // UP sampled on REF's fall, synchronised
  input  logic        dn_s,
  input  logic        cnt_done,
  input  logic [11:0] cnt,
  input  logic [11:0] target,
  output logic        lock,
  output logic        lost        // pulse: lock fell
);
  logic [12:0] diff;
  logic        near;            // count within +-1 of the target
  logic        pd_high;         // UP or DN seen high in this count
  logic [1:0]  good;            // successive good counts, saturating at 2

  assign diff = {1'b0, cnt} - {1'b0, target};
  assign near = (diff == 13'd0) || (diff == 13'd1) || (diff == 13'h1fff);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pd_high <= 1'b0;
      good    <= '0;
      lock    <= 1'b0;
      lost    <= 1'b0;
    end else begin
      lost <= 1'b0;
      if (!enable || restart) begin
        pd_high <= 1'b0;
        good    <= '0;
        lock    <= 1'b0;
      end else if (cnt_done) begin
        pd_high <= 1'b0;
        if (near && !pd_high && !up_s && !dn_s) begin
          good <= (good == 2'd2) ? 2'd2 : good + 1'b1;
          if (good != 2'd0) lock <= 1'b1;
        end else begin
          good <= '0;
          lock <= 1'b0;
          lost <= lock;
        end
      end else if (up_s || dn_s) begin
        pd_high <= 1'b1;
        if (lock) begin
          good <= '0;
          lock <= 1'b0;
          lost <= 1'b1;
        end
      end
    end
  end
endmodule
