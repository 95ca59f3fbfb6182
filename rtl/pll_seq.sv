// pll_seq: the start-up and relock sequencer on the reference clock (architecture, Sequence; design
// review R4, R5, P2; second review, case 3).
//
//   RESET  EN off, FRST on (VTUNE at the slow end, band 0), PRESET on (pump off, VCTRL at VMID)
//   BIAS   EN on, FAST on: the bias's filter bypassed for the register-set count of reference cycles
//          (default 50 = 0.2 us, the bias's settling budget), FRST and PRESET held; FAST stays on for
//          20 more cycles after every release of FRST (the transconductor's gate line)
//   FRST   after the watchdog: band 0 and the integrator reset for 16 cycles, then band search again
//   BAND   FRST off: band tracking from WHI/WLO until quiet (pll_band)
//   TRIM   the trim search (pll_trim), band tracking on; a band step restarts the count in progress
//   HOLD   trimmed, the PLL not enabled: PRESET stays on, the FLL alone holds the frequency
//   ACQ    PRESET off (pump on); lock detection with counts back to back; band tracking on
//   LOCK   locked: the band is frozen (a step would cost about an oscillator period of phase);
//          WOUT past the outer window for 8 cycles sets the drift flag and, if enabled, relocks;
//          a lost lock goes back to ACQ and sets the sticky loss-of-lock flag
//   NEWN   PRESET on for 2 cycles, then band search and trim again (after a new N or a drift relock)
//
// M (N/2, the pump's and the offset source's code and the counter's modulus, on one bus): the
// counter reads M on its clock's edges 1 to 4 after FB rises (at most 1.6 ns at 2.5 GHz), and
// applies it at its terminal count. The M pins are driven from a flip-flop on REF's falling edge
// (pll_ctrl), so they change 2 ns after a REF rise. The sequencer moves M only (a) while locked,
// when FB rises within the static phase error of REF (row: 20 ps at most), so the change lands
// between the counter's reads (it would take FB 0.4 ns late to reach them at 2.5 GHz; the lock
// detector itself only holds FB within half a period, by UP and DN low half a cycle after REF);
// or (b) while PRESET has been on for at least a cycle (the pump is off and FB goes nowhere; a
// counter that read a changing M would count one period of 8..15 and load the new M at its next
// terminal count). While locked the new M is applied first and PRESET follows a cycle later.
module pll_seq (
  input  logic       clk,
  input  logic       rst_n,
  // registers
  input  logic       fll_en,
  input  logic       pll_en,
  input  logic       relock_en,
  input  logic       restart,       // pulse
  input  logic [3:0] m_want,        // N/2 or the pump-code override
  input  logic [9:0] vref_cycles,
  input  logic       trim_ovr_en,
  // window comparator, synchronised
  input  logic       wout_s,
  // band tracking
  input  logic       band_quiet,
  input  logic       band_step,
  input  logic       trim_moved,    // the trim code changed this cycle
  output logic       band_track,
  output logic       band_clear,
  output logic       band_newtarget,
  // trim
  input  logic       trim_busy,
  input  logic       trim_meas,
  input  logic       trim_finished,
  output logic       trim_begin,
  output logic       trim_cancel,
  // counter
  input  logic       cnt_busy,
  input  logic       cnt_done,
  input  logic       cnt_dead,
  output logic       cnt_start,
  output logic       cnt_settle,
  output logic       cnt_stop,
  output logic       wd_en,
  // lock detection
  input  logic       ld_lock,
  input  logic       ld_lost,
  output logic       ld_enable,
  output logic       ld_restart,
  // outputs to the analog (registered)
  output logic       en,
  output logic       fast,
  output logic       frst,
  output logic       preset,
  output logic [3:0] m_cur,
  output logic       lock,
  output logic [3:0] state_o,
  // sticky-flag events
  output logic       lol_set,
  output logic       drift_set,
  output logic       wdog_set
);
  typedef enum logic [3:0] {
    S_RESET = 4'd0, S_BIAS = 4'd1, S_FRST = 4'd2, S_BAND = 4'd3, S_TRIM = 4'd4,
    S_HOLD  = 4'd5, S_ACQ  = 4'd6, S_LOCK = 4'd7, S_NEWN = 4'd8
  } state_t;

  state_t     st;
  logic [9:0] timer;
  logic [2:0] drift_cnt;
  logic       m_moved;       // while locked: M moved last cycle, PRESET follows now
  logic       m_diff;
  logic       running;       // states in which the ring runs free of FRST
  logic       frst_next;
  logic [4:0] fast_hold;     // FAST after FRST's release

  assign m_diff  = (m_want != m_cur);
  assign running = (st == S_BAND) || (st == S_TRIM) || (st == S_HOLD) ||
                   (st == S_ACQ)  || (st == S_LOCK);
  assign state_o = st;
  assign frst_next = (st == S_RESET) || (st == S_BIAS) || (st == S_FRST);

  // band tracking: until lock, never while locked or held in reset
  assign band_track     = (st == S_BAND) || (st == S_TRIM) || (st == S_HOLD) || (st == S_ACQ);
  assign band_clear     = (st == S_RESET) || (st == S_FRST);
  assign band_newtarget = trim_moved || (st == S_NEWN) || (st == S_BIAS);

  // counts: trim counts settle first; lock counts run back to back; a band step restarts either
  assign cnt_settle = (st == S_TRIM);
  assign cnt_start  = ((st == S_TRIM) && (trim_meas || (band_step && trim_busy))) ||
                      (((st == S_ACQ) || (st == S_LOCK)) && (!cnt_busy || cnt_done || band_step));
  assign cnt_stop   = !((st == S_TRIM) || (st == S_ACQ) || (st == S_LOCK));
  assign wd_en      = running;

  assign ld_enable  = (st == S_ACQ) || (st == S_LOCK);
  assign ld_restart = band_step;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      st          <= S_RESET;
      timer       <= '0;
      drift_cnt   <= '0;
      m_moved     <= 1'b0;
      m_cur       <= 4'd12;       // N = 24, the register's reset value
      trim_begin  <= 1'b0;
      trim_cancel <= 1'b0;
      lol_set     <= 1'b0;
      drift_set   <= 1'b0;
      wdog_set    <= 1'b0;
      en          <= 1'b0;
      fast        <= 1'b0;
      fast_hold   <= '0;
      frst        <= 1'b1;
      preset      <= 1'b1;
      lock        <= 1'b0;
    end else begin
      trim_begin  <= 1'b0;
      trim_cancel <= 1'b0;
      lol_set     <= 1'b0;
      drift_set   <= 1'b0;
      wdog_set    <= 1'b0;
      m_moved     <= 1'b0;

      if (!fll_en || restart) begin
        st          <= S_RESET;
        trim_cancel <= 1'b1;
      end else if (cnt_dead && running) begin
        // design review P2: a dead divider; band 0, integrator reset, start again
        st          <= S_FRST;
        timer       <= '0;
        trim_cancel <= 1'b1;
        wdog_set    <= 1'b1;
      end else begin
        case (st)
          S_RESET: begin
            if (m_diff && preset) m_cur <= m_want;
            timer <= '0;
            st    <= S_BIAS;
          end
          S_BIAS: begin
            if (m_diff && preset) m_cur <= m_want;
            if (timer + 10'd1 >= vref_cycles) begin   // FAST for vref_cycles cycles
              st <= S_BAND;
            end else begin
              timer <= timer + 1'b1;
            end
          end
          S_FRST: begin
            if (m_diff && preset) m_cur <= m_want;
            if (timer == 10'd15) st <= S_BAND;
            else                 timer <= timer + 1'b1;
          end
          S_BAND, S_TRIM, S_HOLD: begin
            if (m_diff && preset) begin
              // a new N before lock: the search starts again at the new M
              m_cur       <= m_want;
              trim_cancel <= 1'b1;
              st          <= S_BAND;
            end else if (st == S_BAND) begin
              if (band_quiet) begin
                if (trim_ovr_en) st <= pll_en ? S_ACQ : S_HOLD;
                else begin
                  trim_begin <= 1'b1;
                  st         <= S_TRIM;
                end
              end
            end else if (st == S_TRIM) begin
              if (trim_finished) st <= pll_en ? S_ACQ : S_HOLD;
            end else begin
              if (pll_en) st <= S_ACQ;
            end
          end
          S_ACQ: begin
            if (!pll_en) begin
              st <= S_HOLD;
            end else if (m_diff) begin
              st    <= S_NEWN;                // PRESET first, M in NEWN
              timer <= '0;
            end else if (ld_lock) begin
              st <= S_LOCK;
            end
            drift_cnt <= '0;
          end
          S_LOCK: begin
            if (m_moved) begin
              st    <= S_NEWN;               // M moved last cycle; now the pump turns off
              timer <= '0;
            end else if (!pll_en) begin
              st <= S_HOLD;
            end else if (m_diff) begin
              m_cur   <= m_want;             // FB rose near REF's rise: M lands between reads (above)
              m_moved <= 1'b1;
            end else if (ld_lost) begin
              st      <= S_ACQ;
              lol_set <= 1'b1;
            end else begin
              if (wout_s) begin
                if (drift_cnt == 3'd7) begin
                  drift_set <= 1'b1;
                  drift_cnt <= '0;
                  if (relock_en) begin
                    st    <= S_NEWN;
                    timer <= '0;
                  end
                end else begin
                  drift_cnt <= drift_cnt + 1'b1;
                end
              end else begin
                drift_cnt <= '0;
              end
            end
          end
          S_NEWN: begin
            if (m_diff && preset) begin
              m_cur <= m_want;
              timer <= '0;
            end else if (timer == 10'd1) begin
              st <= S_BAND;
            end else begin
              timer <= timer + 1'b1;
            end
          end
          default: st <= S_RESET;
        endcase
      end

      // FAST stays on for 20 cycles (80 ns) from each release of FRST, so the transconductor's gate
      // line settles before the FLL's counts read it
      if (frst && !frst_next)  fast_hold <= 5'd20;
      else if (fast_hold != 0) fast_hold <= fast_hold - 1'b1;

      // outputs to the analog, registered from the state (one cycle behind it)
      en     <= (st != S_RESET);
      fast   <= (st == S_BIAS) || (frst && !frst_next) || (fast_hold > 5'd1);
      frst   <= frst_next;
      preset <= !((st == S_ACQ) || (st == S_LOCK));
      lock   <= (st == S_LOCK);
    end
  end
endmodule
