// pll_trim: the converter's trim search (architecture, The oscillator block and Sequence; design
// review R4). A higher code is a larger Cf and a lower frequency. Four-bit successive approximation
// from the top bit: a trial code whose count exceeds 32*M (too fast) keeps its bit. The result c
// brackets the target with c + 1; the two neighbouring codes (c - 1 and c + 1, clamped to 0..15)
// are then counted too, and the code whose count lies nearest 32*M of all six counts is kept, so the
// search ends on the nearest code (a plain approximation can end a whole step off). Six counts of
// 16 + 128 reference cycles: 3.46 us, inside the 3.5 us of the lock budget.
module pll_trim (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        begin_search,  // pulse: start from code 8
  input  logic        cancel,        // stop the search, keep the code
  input  logic        cnt_done,
  input  logic [11:0] cnt,
  input  logic [11:0] target,        // 32*M
  output logic        meas,          // pulse: count at the present code
  output logic [3:0]  code,
  output logic        busy,
  output logic        finished       // pulse: code is the nearest
);
  logic [2:0]  stage;      // 0..3: bits 3..0 of the approximation; 4, 5: the neighbours
  logic [3:0]  base;       // approximation so far
  logic [3:0]  best_code;
  logic [11:0] best_err;
  logic [12:0] diff;
  logic [11:0] err;
  logic        fast;       // the count exceeds the target
  logic [3:0]  nb;         // the approximation after this count

  assign diff = {1'b0, cnt} - {1'b0, target};
  assign fast = !diff[12] && (diff != 13'd0);
  assign err  = diff[12] ? 12'(-diff) : diff[11:0];
  assign nb   = (stage <= 3'd3 && fast) ? code : base;   // too fast: keep the trial bit

  // the code of the next stage, from the approximation after this one
  function automatic logic [3:0] trial(input logic [2:0] s, input logic [3:0] b);
    case (s)
      3'd0:    trial = 4'b1000;
      3'd1:    trial = b | 4'b0100;
      3'd2:    trial = b | 4'b0010;
      3'd3:    trial = b | 4'b0001;
      3'd4:    trial = (b == 4'd0)  ? 4'd0  : b - 4'd1;
      default: trial = (b == 4'd15) ? 4'd15 : b + 4'd1;
    endcase
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stage     <= '0;
      base      <= '0;
      code      <= 4'd8;
      best_code <= 4'd8;
      best_err  <= '1;
      busy      <= 1'b0;
      meas      <= 1'b0;
      finished  <= 1'b0;
    end else begin
      meas     <= 1'b0;
      finished <= 1'b0;
      if (begin_search) begin
        stage    <= '0;
        base     <= '0;
        code     <= trial(3'd0, 4'd0);
        best_err <= '1;
        busy     <= 1'b1;
        meas     <= 1'b1;
      end else if (cancel) begin
        busy <= 1'b0;
      end else if (busy && cnt_done) begin
        base <= nb;
        if (err < best_err) begin
          best_err  <= err;
          best_code <= code;
        end
        if (stage == 3'd5) begin
          code     <= (err < best_err) ? code : best_code;
          busy     <= 1'b0;
          finished <= 1'b1;
        end else begin
          stage <= stage + 1'b1;
          code  <= trial(stage + 1'b1, nb);
          meas  <= 1'b1;
        end
      end
    end
  end
endmodule
