// Ideal stand-in for the channel model with one transition moved, for the search in model/inl_tb.sv.
`timescale 1ns / 1ps

module cicstep_model (
  input  logic               p1,
  input  logic               rst_n,
  input  logic               start,
  input  logic               tm,
  input  logic               short,
  input  logic [11:0]        k_word,
  input  logic               k_load,
  input  real                vin,
  output logic               busy,
  output logic               done,
  output logic signed [11:0] upper,
  output logic signed [5:0]  lower,
  output logic signed [21:0] result
);

  // The code step equals the bench's step at the K word of count 128, 0.78125 mV.
  real step     = 2.0 * 0.125 * 0.8 / 256;
  real shift_mv = 0.0;   // move of the transition above code moved
  int  moved    = 0;
  int  count    = 128;   // test-mode count
  int  cycles   = 0;

  initial begin
    void'($value$plusargs("shift_mv=%f", shift_mv));
    void'($value$plusargs("moved=%d", moved));
    void'($value$plusargs("count=%d", count));
  end

  function automatic int code_of(input real level);
    int  code;
    real threshold;
    code = $rtoi($floor(level / step + 0.5));
    threshold = (moved + 0.5) * step + 1e-3 * shift_mv;
    if (level >= threshold && code <= moved) code = moved + 1;
    if (level < threshold && code > moved) code = moved;
    return code;
  endfunction

  // A run takes three cycles and ends with done high until the next start.
  always @(posedge p1 or negedge rst_n)
    if (!rst_n) begin
      busy <= 1'b0; done <= 1'b0; cycles <= 0;
      upper <= '0; lower <= '0; result <= '0;
    end else if (start) begin
      busy <= 1'b1; done <= 1'b0; cycles <= 3;
    end else if (cycles > 1) begin
      cycles <= cycles - 1;
    end else if (cycles == 1) begin
      cycles <= 0; busy <= 1'b0; done <= 1'b1;
      upper  <= tm ? 12'(count) : '0;
      result <= 22'(code_of(vin));
    end

endmodule
