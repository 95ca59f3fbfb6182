// pll_band: band tracking from the window comparator (architecture, Sequence; design review R5).
// WHI (VTUNE above VH) steps the band up, WLO (below VL) steps it down, at most one step every 8
// reference cycles, so the FLL (60 MHz or more) has settled VTUNE before the next look. Band 0 is
// the slowest. Where the target lies between two bands' inner windows (WHI in band b, WLO in
// band b+1), the band reverses direction at most once per target: a second reversal is refused and
// the band kept (VTUNE then sits between the inner and the outer window, still inside the FLL's
// range). A new target (a new trim code, a restart) clears that memory. Frozen when not tracking.
// The register block's band override loads the band, so tracking resumes from it when released.
module pll_band (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       track,      // tracking allowed (the sequencer: not while locked)
  input  logic       clear,      // band 0, memory cleared (reset, watchdog)
  input  logic       newtarget,  // the FLL's target moved: clear the reversal memory
  input  logic       load,       // band override on: the band follows load_band
  input  logic [2:0] load_band,
  input  logic       whi,        // synchronised
  input  logic       wlo,        // synchronised
  output logic [2:0] band,
  output logic       step,       // pulse: the band moved
  output logic       quiet       // 8 cycles since the last step and nothing (more) to do
);
  logic [2:0] hold;        // cycles since the last step, saturating at 7
  logic       moved;       // a step has been taken for this target
  logic       last_up;     // direction of that step
  logic       reversed;    // the one reversal has been spent
  logic       want_up, want_dn, can_up, can_dn, blocked_up, blocked_dn;

  assign want_up    = whi && !wlo;
  assign want_dn    = wlo && !whi;
  assign blocked_up = moved && !last_up && reversed;   // a second reversal
  assign blocked_dn = moved &&  last_up && reversed;
  assign can_up     = want_up && band != 3'd7 && !blocked_up;
  assign can_dn     = want_dn && band != 3'd0 && !blocked_dn;
  assign quiet      = (hold == 3'd7) && !can_up && !can_dn;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      band     <= '0;
      hold     <= '0;
      moved    <= 1'b0;
      last_up  <= 1'b0;
      reversed <= 1'b0;
      step     <= 1'b0;
    end else begin
      step <= 1'b0;
      if (clear || load) begin
        band     <= load ? load_band : 3'd0;
        hold     <= '0;
        moved    <= 1'b0;
        reversed <= 1'b0;
      end else begin
        if (newtarget) begin
          moved    <= 1'b0;
          reversed <= 1'b0;
        end
        if (!track) begin
          hold <= '0;
        end else if (hold != 3'd7) begin
          hold <= hold + 1'b1;
        end else if (can_up || can_dn) begin
          band     <= can_up ? band + 1'b1 : band - 1'b1;
          hold     <= '0;
          step     <= 1'b1;
          moved    <= 1'b1;
          last_up  <= can_up;
          if (moved && !newtarget && (last_up != can_up)) reversed <= 1'b1;
        end
      end
    end
  end
endmodule
