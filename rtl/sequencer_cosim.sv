// Sequencer with one input and one output vector, for the ngspice d_cosim bridge.
`timescale 1ns / 1ps

module sequencer_cosim (
  input  logic [0:5]  from_spice,  // p1 rst_n start tm short d
  output logic [0:25] to_spice     // inen dac1en dac2en dac2fix dac2pol rst busy done upper lower
);

  logic               busy, done, inen, dac1en, dac2en, dac2fix, dac2pol, rst;
  logic signed [11:0] upper;
  logic signed [5:0]  lower;
  logic signed [21:0] result;

  sequencer core (
    .p1      (from_spice[0]),
    .rst_n   (from_spice[1]),
    .start   (from_spice[2]),
    .tm      (from_spice[3]),
    .short   (from_spice[4]),
    .d       (from_spice[5]),
    .k_word  (12'd512),     // K = 0.125; the channel decks read the counts
    .k_load  (1'b0),
    .busy    (busy),
    .done    (done),
    .inen    (inen),
    .dac1en  (dac1en),
    .dac2en  (dac2en),
    .dac2fix (dac2fix),
    .dac2pol (dac2pol),
    .rst     (rst),
    .upper   (upper),
    .lower   (lower),
    .result  (result)
  );

  // PROGRESS
  // One line a run in the simulator's log, as the run ends
  always @(posedge done)
    $display("run done at %0d ns: upper %0d, lower %0d", $time, upper, lower);

  // Bit order follows the bridge: index 0 is the first node of the list, and
  // each count goes out least significant bit first.
  always_comb begin
    to_spice[0:7] = {inen, dac1en, dac2en, dac2fix, dac2pol, rst, busy, done};
    for (int i = 0; i < 12; i++) to_spice[8 + i] = upper[i];
    for (int i = 0; i < 6; i++) to_spice[20 + i] = lower[i];
  end

endmodule
