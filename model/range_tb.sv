// The range run's full conversion on the model: one input from +vin (differential, V), N = 256, M = 16.
`timescale 1ns / 1ps

module range_tb;

  logic               p1 = 1'b0, rst_n = 1'b0, start = 1'b0, tm = 1'b0, short = 1'b0;
  logic [11:0]        k_word = 12'd512;   // K = 0.125, as sequencer_cosim gives the channel decks
  logic               k_load = 1'b0;
  real                vin = 0.0;
  logic               busy, done;
  logic signed [11:0] upper;
  logic signed [5:0]  lower;
  logic signed [21:0] result;

  cicstep_model channel (.*);

  always #500 p1 = ~p1;

  // The word is written first, because k_reg has no reset and a conversion before the
  // first write gives an unknown result. The residue is the integrator's output after the
  // last p2, which the idle reset clears one cycle later.
  initial begin
    if (!$value$plusargs("vin=%f", vin)) begin
      $display("range_tb: no +vin");
      $finish;
    end
    #2000 rst_n = 1'b1;
    @(negedge p1) k_load = 1'b1;
    @(negedge p1) k_load = 1'b0;
    @(negedge p1) start = 1'b1;
    @(negedge p1) start = 1'b0;
    @(posedge done);
    #1;
    $display("upper = %0d", upper);
    $display("lower = %0d", lower);
    $display("result = %0d", result);
    $display("vout = %.9e", channel.vout);
    $finish;
  end

endmodule
