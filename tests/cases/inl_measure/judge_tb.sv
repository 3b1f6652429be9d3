// Synthetic transition sets with known INL for the judge in model/inl_measure.sv.
`timescale 1ns / 1ps

module judge_tb;

  localparam real STEP = 1e-3;  // V a code

  inl_measure #(.MAX_LEVELS(256)) transitions ();

  real shift_mv = 0.3;
  int  count, length;
  bit  valid;

  // One transition a code from -50 to +50, the chosen one moved by shift_mv
  task automatic uniform(input int moved);
    for (int code = -50; code <= 50; code++)
      transitions.add((code + 0.5) * STEP + (code == moved ? 1e-3 * shift_mv : 0.0), code, code + 1);
  endtask

  // CASES
  // Each run takes one case plusarg, as +middle.
  initial begin
    void'($value$plusargs("shift_mv=%f", shift_mv));

    if ($test$plusargs("ideal")) uniform(1000);
    else if ($test$plusargs("start")) uniform(-50);
    else if ($test$plusargs("middle")) uniform(0);
    else if ($test$plusargs("end")) uniform(50);
    else if ($test$plusargs("scaled")) begin
      // odd codes two apart, 0.78 mV each with a 5 mV offset, as Qupper counts
      for (int code = -61; code < 60; code += 2)
        transitions.add(5e-3 + 0.39e-3 * (code + 1), code, code + 2);
    end
    else if ($test$plusargs("empty")) ;
    else if ($test$plusargs("single")) transitions.add(0.0, 0, 1);
    else if ($test$plusargs("same_code")) begin
      transitions.add(0.0, 0, 1);
      transitions.add(1e-3, 0, 1);
    end
    else if ($test$plusargs("overflow")) begin
      for (int code = 0; code < 300; code++) transitions.add(code * STEP, code, code + 1);
    end
    else if ($value$plusargs("count=%d", count) && $value$plusargs("length=%d", length)) begin
      $display("k_word = %0d", transitions.k_word(count, length));
      $finish;
    end
    else begin
      $display("no known case");
      $finish;
    end

    transitions.judge(valid);
    $display("valid = %0d", valid);
    if (valid) begin
      $display("inl_fit_mv = %.6f", transitions.inl_fit_mv);
      $display("inl_end_mv = %.6f", transitions.inl_end_mv);
    end
    $finish;
  end

endmodule
