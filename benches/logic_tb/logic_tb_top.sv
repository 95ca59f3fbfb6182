// logic_tb_top: the test bench's top for the logic bench (cocotb on Verilator). It holds pll_ctrl
// and the clock generator for CK8, whose half period the Python stand-in of the analog sets once a
// reference cycle from its frequency model (ck8_half_fs, femtoseconds; 0 stops CK8, as a dead
// divider does). Built with --timing; time unit 1 ps, precision 1 fs.
module logic_tb_top (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic [31:0] ck8_half_fs,
  input  logic        whi,
  input  logic        wlo,
  input  logic        wout,
  input  logic        up,
  input  logic        dn,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,
  output logic        en,
  output logic        fast,
  output logic        frst,
  output logic        preset,
  output logic [2:0]  band,
  output logic [15:1] trim_t,
  output logic [3:0]  m,
  output logic        lock,
  output logic        irq,
  output logic        ck8
);
  initial ck8 = 1'b0;

  always begin
    if (ck8_half_fs == 32'd0) begin
      #1000;            // stopped: look again in 1 ns (an input written from Python wakes no event)
    end else begin
      #(real'(ck8_half_fs) * 1.0e-3);
      ck8 = ~ck8;
    end
  end

  pll_ctrl u_ctrl (
    .clk_ref(clk_ref), .rst_n(rst_n), .ck8(ck8), .whi(whi), .wlo(wlo), .wout(wout),
    .up(up), .dn(dn), .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr),
    .pwdata(pwdata), .prdata(prdata), .pready(pready), .pslverr(pslverr),
    .en(en), .fast(fast), .frst(frst), .preset(preset), .band(band), .trim_t(trim_t), .m(m),
    .lock(lock), .irq(irq));
endmodule
