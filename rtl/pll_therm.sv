// pll_therm: trim code c = 0..15 to the converter's and integrator's thermometer lines T1..T15
// (T1..Tc high). The f2v and integ leaves hold no decoder (architecture, Blocks and ports), so the
// logic carries it. Registered, so the trim lines change together on one reference edge.
module pll_therm (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  code,
  output logic [15:1] t
);
  logic [15:1] t_d;

  always_comb begin
    for (int k = 1; k <= 15; k++) begin
      t_d[k] = ({28'd0, code} >= k);
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) t <= 15'h00ff;   // code 8 at reset, the search's first trial (pll_trim)
    else        t <= t_d;
  end
endmodule
