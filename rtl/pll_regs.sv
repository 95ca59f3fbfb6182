// pll_regs: the register block on APB, on the reference clock (architecture, Sequence). No wait
// states (PREADY high). Word addresses:
//   0x00 CTRL    rw  [0] fll_en (1), [1] pll_en (1), [2] relock_en (0: drift only flags);
//                    [3] restart, write 1 (reads 0): the sequence starts again from reset
//   0x04 NDIV    rw  [4:0] N (24). An odd N or one outside 20..30 is refused: PSLVERR, the error
//                    flag set, N unchanged. N is even, so the register keeps M = N/2 (the logic's
//                    own decoder of N) and reads back 2*M.
//   0x08 VREFCYC rw  [9:0] reference cycles of FAST (50 = 0.2 us, the bias's settling budget)
//   0x0C OVR     rw  [0] band override on, [6:4] band; [8] trim override on, [15:12] trim code;
//                    [16] pump-code override on, [23:20] pump code M (10..15, else refused as N is);
//                    M is one bus to the pump, the offset source and the counter, so the override
//                    moves the counter's modulus too, applied as a new N is (pll_seq)
//   0x10 STATUS  r   [3:0] state, [4] lock, [5] loss of lock (sticky), [6] drift (sticky),
//                    [7] refused write (sticky), [8] watchdog restart (sticky), [9] WOUT now,
//                    [14:12] band, [19:16] trim code, [23:20] M applied
//                w1c [5], [6], [7], [8]
//   0x14 COUNT   r   [11:0] last count of CK8 edges over 128 reference cycles, [27:16] target 32*M
// Any other address: PSLVERR, reads 0.
module pll_regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,
  // control
  output logic        fll_en,
  output logic        pll_en,
  output logic        relock_en,
  output logic        restart,
  output logic [3:0]  n_half,      // M = N/2
  output logic [9:0]  vref_cycles,
  output logic        band_ovr_en,
  output logic [2:0]  band_ovr,
  output logic        trim_ovr_en,
  output logic [3:0]  trim_ovr,
  output logic        m_ovr_en,
  output logic [3:0]  m_ovr,
  // status
  input  logic [3:0]  state,
  input  logic        lock,
  input  logic        lol_set,
  input  logic        drift_set,
  input  logic        wdog_set,
  input  logic        wout_now,
  input  logic [2:0]  band,
  input  logic [3:0]  trim,
  input  logic [3:0]  m_applied,
  input  logic [11:0] last_count,
  input  logic [11:0] target,
  output logic        irq
);
  localparam logic [7:0] A_CTRL = 8'h00, A_NDIV = 8'h04, A_VREF = 8'h08, A_OVR = 8'h0c,
                         A_STAT = 8'h10, A_CNT = 8'h14;

  logic access, wr, known, bad_n, bad_m, refuse;
  logic lol, drift, nerr, wdog;
  logic [4:0] n_new;
  logic [3:0] m_new;

  assign access  = psel && penable;
  assign wr      = access && pwrite;
  assign known   = (paddr == A_CTRL) || (paddr == A_NDIV) || (paddr == A_VREF) ||
                   (paddr == A_OVR)  || (paddr == A_STAT) || (paddr == A_CNT);
  assign n_new   = pwdata[4:0];
  assign m_new   = pwdata[23:20];
  // N even, 20..30; a wider value (upper bits set) is out of range too
  assign bad_n   = (paddr == A_NDIV) && ((pwdata[31:5] != '0) || n_new[0] ||
                                         (n_new < 5'd20) || (n_new > 5'd30));
  assign bad_m   = (paddr == A_OVR) && pwdata[16] && (m_new < 4'd10);
  assign refuse  = wr && (bad_n || bad_m);
  assign pready  = 1'b1;
  assign pslverr = access && (!known || refuse);
  assign irq     = lol || drift || wdog;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      fll_en      <= 1'b1;
      pll_en      <= 1'b1;
      relock_en   <= 1'b0;
      restart     <= 1'b0;
      n_half      <= 4'd12;
      vref_cycles <= 10'd50;
      band_ovr_en <= 1'b0;
      band_ovr    <= '0;
      trim_ovr_en <= 1'b0;
      trim_ovr    <= '0;
      m_ovr_en    <= 1'b0;
      m_ovr       <= 4'd12;
      lol         <= 1'b0;
      drift       <= 1'b0;
      nerr        <= 1'b0;
      wdog        <= 1'b0;
    end else begin
      restart <= 1'b0;
      // sticky flags: an event sets, a write of 1 clears (the event wins)
      if (wr && paddr == A_STAT) begin
        if (pwdata[5]) lol   <= 1'b0;
        if (pwdata[6]) drift <= 1'b0;
        if (pwdata[7]) nerr  <= 1'b0;
        if (pwdata[8]) wdog  <= 1'b0;
      end
      if (lol_set)   lol   <= 1'b1;
      if (drift_set) drift <= 1'b1;
      if (wdog_set)  wdog  <= 1'b1;
      if (refuse)    nerr  <= 1'b1;

      if (wr && !refuse) begin
        case (paddr)
          A_CTRL: begin
            fll_en    <= pwdata[0];
            pll_en    <= pwdata[1];
            relock_en <= pwdata[2];
            restart   <= pwdata[3];
          end
          A_NDIV: n_half      <= n_new[4:1];
          A_VREF: vref_cycles <= pwdata[9:0];
          A_OVR: begin
            band_ovr_en <= pwdata[0];
            band_ovr    <= pwdata[6:4];
            trim_ovr_en <= pwdata[8];
            trim_ovr    <= pwdata[15:12];
            m_ovr_en    <= pwdata[16];
            m_ovr       <= m_new;
          end
          default: ;
        endcase
      end
    end
  end

  always_comb begin
    prdata = '0;
    case (paddr)
      A_CTRL: prdata = {28'd0, 1'b0, relock_en, pll_en, fll_en};
      A_NDIV: prdata = {27'd0, n_half, 1'b0};
      A_VREF: prdata = {22'd0, vref_cycles};
      A_OVR:  prdata = {8'd0, m_ovr, 3'd0, m_ovr_en, trim_ovr, 3'd0, trim_ovr_en,
                        1'b0, band_ovr, 3'd0, band_ovr_en};
      A_STAT: prdata = {8'd0, m_applied, trim, 1'b0, band, 2'd0, wout_now, wdog,
                        nerr, drift, lol, lock, state};
      A_CNT:  prdata = {4'd0, target, 4'd0, last_count};
      default: prdata = '0;
    endcase
  end
endmodule
