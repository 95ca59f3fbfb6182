// pll_ctrl: the PLL's control logic, top (architecture, Sequence; Blocks and ports). Reference clock
// domain (REF, 250 MHz); the CK8 counter alone runs on the oscillator over 8 (pll_count). It holds
// every decoder the analog leaves leave out: the trim code as the thermometer T15..T1, and M = N/2 in
// binary on M3..M0 (the pump's and the offset source's code and the counter's modulus).
//
// No analog here: the window comparator, the PFD and the dividers are read as logic levels, each
// through a synchroniser, and the outputs are levels that the analog leaves take as switches.
//
// Outputs to the analog: EN, FAST (bias), FRST (integrator reset, VTUNE to VSS), PRESET (VCTRL to
// VMID, pump off), BAND[2:0] (band 0 slowest), TRIM_T[15:1] (T1..Tc for code c; a higher code is a
// larger Cf and a lower frequency), M[3:0].
// Inputs from the analog: CK8, WHI, WLO, WOUT (VTUNE above VH, below VL, outside VLL..VHH), UP, DN.
module pll_ctrl (
  input  logic        clk_ref,
  input  logic        rst_n,      // active low, asynchronous; released in sync with REF
  input  logic        ck8,        // the oscillator over 8, up to 937.5 MHz
  input  logic        whi,
  input  logic        wlo,
  input  logic        wout,
  input  logic        up,
  input  logic        dn,
  // APB
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,
  // to the analog
  output logic        en,
  output logic        fast,
  output logic        frst,
  output logic        preset,
  output logic [2:0]  band,
  output logic [15:1] trim_t,
  output logic [3:0]  m,
  // status
  output logic        lock,
  output logic        irq
);
  logic rst_s;
  pll_rstsync u_rst (.clk(clk_ref), .rst_n(rst_n), .rst_n_sync(rst_s));

  // ---- inputs from the analog
  logic whi_s, wlo_s, wout_s;
  pll_sync #(.W(3)) u_win (.clk(clk_ref), .rst_n(rst_s), .d({whi, wlo, wout}),
                           .q({whi_s, wlo_s, wout_s}));

  // UP and DN sampled half a reference cycle after REF's rise (on its fall), then synchronised
  logic [1:0] pd_fall;
  logic       up_s, dn_s;
  always_ff @(negedge clk_ref or negedge rst_s) begin
    if (!rst_s) pd_fall <= '0;
    else        pd_fall <= {up, dn};
  end
  pll_sync #(.W(2)) u_pd (.clk(clk_ref), .rst_n(rst_s), .d(pd_fall), .q({up_s, dn_s}));

  // ---- registers
  logic        fll_en, pll_en, relock_en, restart;
  logic [3:0]  n_half;
  logic [9:0]  vref_cycles;
  logic        band_ovr_en, trim_ovr_en, m_ovr_en;
  logic [2:0]  band_ovr;
  logic [3:0]  trim_ovr, m_ovr;
  logic [3:0]  state;
  logic        lol_set, drift_set, wdog_set;
  logic [11:0] count, last_count, target;
  logic [3:0]  m_cur, m_want, code;

  assign m_want = m_ovr_en ? m_ovr : n_half;        // M = N/2, or the pump-code override
  assign target = {3'd0, m_cur, 5'd0};              // 32*M edges of CK8 over 128 reference cycles

  pll_regs u_regs (
    .clk(clk_ref), .rst_n(rst_s),
    .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
    .prdata(prdata), .pready(pready), .pslverr(pslverr),
    .fll_en(fll_en), .pll_en(pll_en), .relock_en(relock_en), .restart(restart),
    .n_half(n_half), .vref_cycles(vref_cycles),
    .band_ovr_en(band_ovr_en), .band_ovr(band_ovr),
    .trim_ovr_en(trim_ovr_en), .trim_ovr(trim_ovr),
    .m_ovr_en(m_ovr_en), .m_ovr(m_ovr),
    .state(state), .lock(lock), .lol_set(lol_set), .drift_set(drift_set), .wdog_set(wdog_set),
    .wout_now(wout_s), .band(band), .trim(code), .m_applied(m), .last_count(last_count),
    .target(target), .irq(irq));

  // ---- counter and watchdog
  logic cnt_start, cnt_settle, cnt_stop, cnt_busy, cnt_done, cnt_dead, cnt_stalled, wd_en;
  pll_count u_cnt (
    .clk(clk_ref), .rst_n(rst_s), .rst_n_a(rst_n), .ck8(ck8),
    .start(cnt_start), .settle(cnt_settle), .stop(cnt_stop), .wd_en(wd_en),
    .busy(cnt_busy), .done(cnt_done), .count(count), .last(last_count), .dead(cnt_dead),
    .stalled(cnt_stalled));

  // ---- band tracking
  logic [2:0] band_trk;
  logic band_track, band_clear, band_newtarget, band_step, band_quiet_trk, band_quiet;
  pll_band u_band (
    .clk(clk_ref), .rst_n(rst_s), .track(band_track && !cnt_stalled), .clear(band_clear),
    .newtarget(band_newtarget), .load(band_ovr_en), .load_band(band_ovr), .whi(whi_s), .wlo(wlo_s),
    .band(band_trk), .step(band_step), .quiet(band_quiet_trk));
  assign band_quiet = band_quiet_trk || band_ovr_en;

  assign band = band_trk;   // a register of pll_band; the override loads it

  // ---- trim
  logic trim_begin, trim_cancel, trim_meas, trim_busy, trim_finished, trim_moved;
  logic [3:0] trim_code, code_q;
  pll_trim u_trim (
    .clk(clk_ref), .rst_n(rst_s), .begin_search(trim_begin), .cancel(trim_cancel),
    .cnt_done(cnt_done), .cnt(count), .target(target),
    .meas(trim_meas), .code(trim_code), .busy(trim_busy), .finished(trim_finished));
  assign code = trim_ovr_en ? trim_ovr : trim_code;

  always_ff @(posedge clk_ref or negedge rst_s) begin
    if (!rst_s) code_q <= 4'd8;
    else        code_q <= code;
  end
  assign trim_moved = (code != code_q);

  pll_therm u_therm (.clk(clk_ref), .rst_n(rst_s), .code(code), .t(trim_t));

  // ---- lock detection
  logic ld_enable, ld_restart, ld_lock, ld_lost;
  pll_lockdet u_ld (
    .clk(clk_ref), .rst_n(rst_s), .enable(ld_enable), .restart(ld_restart),
    .up_s(up_s), .dn_s(dn_s), .cnt_done(cnt_done), .cnt(count), .target(target),
    .lock(ld_lock), .lost(ld_lost));

  // ---- sequencer
  pll_seq u_seq (
    .clk(clk_ref), .rst_n(rst_s),
    .fll_en(fll_en), .pll_en(pll_en), .relock_en(relock_en), .restart(restart),
    .m_want(m_want), .vref_cycles(vref_cycles), .trim_ovr_en(trim_ovr_en),
    .wout_s(wout_s),
    .band_quiet(band_quiet), .band_step(band_step), .trim_moved(trim_moved),
    .band_track(band_track), .band_clear(band_clear), .band_newtarget(band_newtarget),
    .trim_busy(trim_busy), .trim_meas(trim_meas), .trim_finished(trim_finished),
    .trim_begin(trim_begin), .trim_cancel(trim_cancel),
    .cnt_busy(cnt_busy), .cnt_done(cnt_done), .cnt_dead(cnt_dead), .cnt_start(cnt_start), .cnt_settle(cnt_settle),
    .cnt_stop(cnt_stop), .wd_en(wd_en),
    .ld_lock(ld_lock), .ld_lost(ld_lost), .ld_enable(ld_enable), .ld_restart(ld_restart),
    .en(en), .fast(fast), .frst(frst), .preset(preset), .m_cur(m_cur), .lock(lock),
    .state_o(state), .lol_set(lol_set), .drift_set(drift_set), .wdog_set(wdog_set));

  // ---- M on REF's falling edge: 2 ns after a REF rise, clear of the counter's reads when locked
  //      (pll_seq says when M may move)
  always_ff @(negedge clk_ref or negedge rst_s) begin
    if (!rst_s) m <= 4'd12;
    else        m <= m_cur;
  end
endmodule
