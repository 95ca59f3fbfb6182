// pll_count: counts CK8 edges (the oscillator over 8, up to 937.5 MHz) over windows of the reference
// clock (architecture, Sequence: each count settles 16 reference cycles and counts over 128).
//
// Crossing: a free-running binary counter in the CK8 domain is copied to a Gray-coded register, and
// the reference domain samples the Gray code through two flip-flops. Between two CK8 edges only
// one Gray bit changes, so a sample taken while a bit is in flight is the code just before or just
// after that edge: the reference domain never sees a multi-bit value in flight. A window's count is
// the difference of two such samples, modulo 2^W (true to +-1 edge).
//
// Watchdog (design review P2): when the synchronised Gray code has not moved for a whole window
// (128 reference cycles), CK8 is dead (the ring above D2's limit stops the dividers); `dead` pulses.
// `stalled` says that no edge has come for 8 cycles, so band tracking can hold meanwhile.
module pll_count #(
  parameter int W      = 12,   // 2^12 edges a window: CK8 up to 8 GHz over 512 ns, far past any ring
  parameter int SETTLE = 16,   // reference cycles of settling before a count
  parameter int WIN    = 128   // reference cycles a count
) (
  input  logic         clk,       // reference clock
  input  logic         rst_n,     // reference-domain reset (synchronised)
  input  logic         rst_n_a,   // asynchronous reset, for the CK8 domain's own synchroniser
  input  logic         ck8,
  input  logic         start,     // pulse: begin a count now (restarts one in progress)
  input  logic         settle,    // with start: settle SETTLE cycles first
  input  logic         stop,     // stop a count in progress, no result
  input  logic         wd_en,     // watchdog armed
  output logic         busy,
  output logic         done,      // the window's last cycle: count is valid now
  output logic [W-1:0] count,     // valid with done
  output logic [W-1:0] last,      // the last count, held (status)
  output logic         dead,      // pulse: no CK8 edge over a whole window
  output logic         stalled    // no CK8 edge for 8 reference cycles or more (dead so far)
);
  // ---- CK8 domain: binary counter and its Gray copy
  logic         ck8_rst_n;
  logic [W-1:0] bin8, gray8;

  pll_rstsync u_rst8 (.clk(ck8), .rst_n(rst_n_a), .rst_n_sync(ck8_rst_n));

  always_ff @(posedge ck8 or negedge ck8_rst_n) begin
    if (!ck8_rst_n) begin
      bin8  <= '0;
      gray8 <= '0;
    end else begin
      bin8  <= bin8 + 1'b1;
      gray8 <= (bin8 + 1'b1) ^ ((bin8 + 1'b1) >> 1);
    end
  end

  // ---- reference domain: two-flop synchroniser of the Gray code, then back to binary
  logic [W-1:0] g_meta, g_sync, g_last, bin_now;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      g_meta <= '0;
      g_sync <= '0;
      g_last <= '0;
    end else begin
      g_meta <= gray8;
      g_sync <= g_meta;
      g_last <= g_sync;
    end
  end

  always_comb begin
    bin_now[W-1] = g_sync[W-1];
    for (int k = W - 2; k >= 0; k--) begin
      bin_now[k] = bin_now[k+1] ^ g_sync[k];
    end
  end

  // ---- watchdog: reference cycles since the Gray code last moved
  logic [7:0] idle;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      idle <= '0;
      dead <= 1'b0;
    end else begin
      dead <= 1'b0;
      if (!wd_en || g_sync != g_last) begin
        idle <= '0;
      end else if (idle == 8'(WIN - 1)) begin
        idle <= '0;
        dead <= 1'b1;
      end else begin
        idle <= idle + 1'b1;
      end
    end
  end

  // CK8 at its slowest (band 0, VTUNE at VSS, about 2 GHz / 8) moves the code every reference
  // cycle; 8 cycles without a move already mean a stopped divider, so band tracking holds
  // (stepping towards a faster band would only push the ring further past D2's limit)
  assign stalled = (idle >= 8'd8);

  // ---- windows: settle, then count
  typedef enum logic [1:0] {C_IDLE, C_SETTLE, C_COUNT} cstate_t;
  cstate_t      cst;
  logic [7:0]   timer;
  logic [W-1:0] snap;

  assign busy = (cst != C_IDLE);

  // the count is taken in the window's last cycle, so a trim step or a lock check acts on the
  // same edge that closes the window
  assign done  = (cst == C_COUNT) && (timer == 8'(WIN - 1));
  assign count = bin_now - snap;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cst   <= C_IDLE;
      timer <= '0;
      snap  <= '0;
      last  <= '0;
    end else begin
      if (done) last <= count;
      if (start) begin
        timer <= '0;
        snap  <= bin_now;
        cst   <= settle ? C_SETTLE : C_COUNT;
      end else if (stop) begin
        cst <= C_IDLE;
      end else begin
        case (cst)
          C_SETTLE: begin
            if (timer == 8'(SETTLE - 1)) begin
              timer <= '0;
              snap  <= bin_now;
              cst   <= C_COUNT;
            end else begin
              timer <= timer + 1'b1;
            end
          end
          C_COUNT: begin
            if (done) cst <= C_IDLE;
            else      timer <= timer + 1'b1;
          end
          default: ;
        endcase
      end
    end
  end
endmodule
