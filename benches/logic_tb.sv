// Self-checking bench of the channel model against a first-order reference loop.
`timescale 1ns / 1ps

module logic_tb;

  // CHANNEL
  // The bench reads +vr1 and +k as the model does, with the same defaults. With +exact the
  // model runs ideal (see benches/logic.tcl) and every count must equal the reference loop's.
  // Without it the model runs at its nominal block figures and the counts are held to bounds.
  localparam real NOMINAL_VR1 = 0.8;
  localparam int  K_WORD      = 512;          // k = K_WORD/4096 in both runs
  localparam int  M           = 16;
  localparam real TIE         = 1e-9;         // V; a decision this close to zero is not compared exactly
  localparam real INL_LIMIT   = 0.8e-3;       // V, the specification's INL limit

  real vr1 = NOMINAL_VR1;
  real k   = 0.125;
  bit  exact;

  initial begin
    exact = $test$plusargs("exact");
    void'($value$plusargs("vr1=%f", vr1));
    void'($value$plusargs("k=%f", k));
  end

  logic               clk = 1'b0, rst_n = 1'b1, start = 1'b0, tm = 1'b0, short = 1'b0;
  wire                p1;
  logic        [11:0] k_word = 12'd0;
  logic               k_load = 1'b0;
  real                vin = 0.0;
  logic               busy, done;
  logic signed [11:0] upper;
  logic signed [5:0]  lower;
  logic signed [21:0] result;

  cicstep_model dut (.*);

  // CLOCKS
  // p1 rises 4 to 14 ns after clk and falls a gate delay after it. The bench drives the
  // host inputs on clk's falling edge and reads the outputs just after p1 rises.
  localparam real P1_RISE = 10.0;
  localparam real P1_FALL = 1.0;

  always #500 clk = ~clk;
  assign #(P1_RISE, P1_FALL) p1 = clk;

  int failures = 0;
  int cases = 0;

  task automatic check(string name, bit pass, string detail);
    if (!pass) begin
      failures++;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  // REFERENCE LOOP
  // u is the integrator state referred to the input. D = +1 only for u > 0, as the model's
  // comparator decides, because the exact run meets exact ties. Past |Vin| = Vr1 the run
  // overloads and u grows without bound.
  bit near_tie;                              // set when a reference decision fell within TIE of zero

  function automatic int decide(real u);
    if (u != 0.0 && u < TIE && u > -TIE) near_tie = 1'b1;
    return u > 0.0 ? 1 : -1;
  endfunction

  task automatic reference_conversion(input real volts, input int n, output int q_upper,
                                      output int q_lower);
    real u;
    int  d;
    u = 0.0;
    q_upper = 0;
    q_lower = 0;
    near_tie = 1'b0;
    for (int i = 0; i <= n; i++) begin
      d = decide(u);
      q_upper += d;
      u = u + (i < n ? volts : 0.0) - d * vr1;
    end
    for (int i = 0; i < M; i++) begin
      d = decide(u);
      q_lower += d;
      u = u - d * k * vr1;
    end
  endtask

  task automatic reference_test_mode(input int half, output int count);
    real u;
    int  d;
    count = 0;
    near_tie = 1'b0;
    u = 0.0;
    for (int i = 0; i < half; i++) begin
      d = decide(u);
      count += d;
      u = u + k * vr1 - d * vr1;
    end
    u = 0.0;
    for (int i = 0; i < half; i++) begin
      d = decide(u);
      count -= d;
      u = u - k * vr1 - d * vr1;
    end
  endtask

  // SEQUENCES
  typedef enum int {PLAIN, START_WHILE_BUSY, LOAD_WHILE_BUSY, MODE_WHILE_BUSY, INPUT_IN_STEP2} disturbance_t;

  int k_stored = K_WORD;                     // the bench's copy of the K register

  task automatic reset_pulse(string name);
    @(negedge clk);
    rst_n = 1'b0;
    #200;
    check(name, busy === 1'b0 && done === 1'b0 && upper === 12'sd0 && lower === 6'sd0
          && result === 22'sd0,
          $sformatf("in reset busy %b done %b upper %0d lower %0d result %0d",
                    busy, done, upper, lower, result));
    rst_n = 1'b1;
  endtask

  task automatic load_k(string name, int word);
    @(negedge clk);
    k_word = word[11:0];
    k_load = 1'b1;
    @(posedge p1);
    #1;
    if (busy === 1'b0) k_stored = word;
    check(name, result === 22'(word),
          $sformatf("read-back %0d after writing %0d", result, word));
    @(negedge clk);
    k_load = 1'b0;
    k_word = 12'hA5A;
  endtask

  // Starts a run at p1's next rising edge and judges it on the falling edge of clk after busy
  // falls. A run with keep_start set leaves start high, so that the next one follows at once.
  task automatic run(string name, real volts, bit short_run, bit test,
                     disturbance_t disturbance = PLAIN, bit keep_start = 1'b0,
                     bit started = 1'b0);
    int  n, half, length, cycles, q_upper, q_lower, count, code, held;
    real ideal, allowance;

    cases++;
    volts  = volts * vr1 / NOMINAL_VR1;
    n      = short_run ? 64 : 256;
    half   = short_run ? 64 : 512;
    length = test ? 1 + half + 1 + half : 1 + n + 1 + M;
    held   = result;

    // START
    if (!started) begin
      @(negedge clk);
      vin   = volts;
      tm    = test;
      short = short_run;
      start = 1'b1;
    end
    @(posedge p1);
    #1;
    check(name, busy === 1'b1 && done === 1'b0,
          $sformatf("busy %b done %b at the first edge", busy, done));
    vin    = volts;
    cycles = 1;

    // RUN
    forever begin
      @(negedge clk);
      start = 1'b0;
      case (disturbance)
        START_WHILE_BUSY: start = cycles % 7 == 3;
        LOAD_WHILE_BUSY: begin
          k_word = 12'd1000 + 12'(cycles);
          k_load = cycles % 5 == 2;
        end
        MODE_WHILE_BUSY: begin
          tm    = cycles % 2;
          short = cycles % 3 == 1;
        end
        INPUT_IN_STEP2:
          if (cycles > n + 2) vin = cycles % 2 ? 1.5 : -1.5;
        default: ;
      endcase
      if (keep_start && cycles >= length - 1) start = 1'b1;
      @(posedge p1);
      #1;
      if (busy !== 1'b1) break;
      if (result !== 22'(held)) begin
        check(name, 1'b0, $sformatf("result moved to %0d at cycle %0d", result, cycles));
        held = result;
      end
      cycles++;
      if (cycles > 2 * length) break;
    end
    @(negedge clk);
    start  = keep_start;
    k_load = 1'b0;

    // JUDGE
    check(name, cycles == length, $sformatf("busy for %0d cycles, expected %0d", cycles, length));
    check(name, busy === 1'b0 && done === 1'b1,
          $sformatf("busy %b done %b at the end", busy, done));
    if (test) begin
      reference_test_mode(half, count);
      check(name, lower === 6'sd0, $sformatf("lower %0d in test mode", lower));
      check(name, result === 22'(4096 * upper),
            $sformatf("result %0d, expected 4096*%0d = %0d", result, upper, 4096 * upper));
      if (exact && !near_tie)
        check(name, upper === 12'(count), $sformatf("count %0d, expected %0d", upper, count));
      else
        check(name, upper >= 2 * half * k - 2 && upper <= 2 * half * k + 2,
              $sformatf("count %0d, expected %0.1f within 2", upper, 2 * half * k));
    end else begin
      reference_conversion(volts, n, q_upper, q_lower);
      code = 4096 * upper + k_stored * lower;
      check(name, result === 22'(code),
            $sformatf("result %0d, expected 4096*%0d + %0d*%0d = %0d", result, upper, k_stored, lower, code));
      if (exact && !near_tie)
        check(name, upper === 12'(q_upper) && lower === 6'(q_lower),
              $sformatf("upper %0d lower %0d, expected %0d and %0d", upper, lower, q_upper, q_lower));

      // Inside the loop's range the counts must meet |4096*N*Vin/Vr1 - 4096*(upper + k*lower)| <= 4096*k,
      // and the nominal run may add the specification's INL limit.
      if (volts < vr1 && volts > -vr1) begin
        ideal     = 4096.0 * n * volts / vr1;
        code      = 4096 * upper + K_WORD * lower;
        allowance = K_WORD + (exact ? 0.0 : 4096.0 * n * INL_LIMIT / vr1);
        check(name, code >= ideal - allowance && code <= ideal + allowance,
              $sformatf("code %0d more than %0.0f from %0.1f", code, allowance, ideal));
      end
    end
    $display("case %-34s vin %8.4f V  upper %5d  lower %4d  result %8d", name, volts, upper, lower, result);
  endtask

  task automatic saturated(string name, int n, int sign);
    int full_scale, magnitude;
    full_scale = 4096 * (n + 1) + 16 * k_stored;
    magnitude  = sign * result;
    check(name, magnitude <= full_scale && magnitude >= full_scale - 2 * 4096,
          $sformatf("result %0d, full scale %0d", result, sign * full_scale));
  endtask

  // CASES
  real levels[] = '{0.0, 0.3, -0.3, 0.6, -0.6, 0.123456, -0.456789, 0.612345, -0.687654, 0.7, -0.7};

  initial begin
    // RESET AND K
    #1300;
    reset_pulse("reset");
    load_k("k_load", K_WORD);

    // FULL AND SHORT CONVERSIONS
    foreach (levels[i]) begin
      run($sformatf("full %0.6f V", levels[i]), levels[i], 1'b0, 1'b0);
      run($sformatf("short %0.6f V", levels[i]), levels[i], 1'b1, 1'b0);
    end

    // BEYOND THE INPUT RANGE
    // Up to Vr1 the loop still converts. Past it the loop overloads and the result
    // saturates near +-(4096*(N + 1) + 16*k_word) with the sign of the input. The first
    // decision of a run, taken at zero, may go either way, so the bench allows 2*4096 less.
    run("full 0.75 V", 0.75, 1'b0, 1'b0);
    run("full -0.75 V", -0.75, 1'b0, 1'b0);
    run("short 0.79 V", 0.79, 1'b1, 1'b0);
    run("full 0.9 V", 0.9, 1'b0, 1'b0);
    saturated("full 0.9 V saturates", 256, 1);
    run("full -1.5 V", -1.5, 1'b0, 1'b0);
    saturated("full -1.5 V saturates", 256, -1);
    run("short 1.5 V", 1.5, 1'b1, 1'b0);
    saturated("short 1.5 V saturates", 64, 1);
    run("short -0.9 V", -0.9, 1'b1, 1'b0);
    saturated("short -0.9 V saturates", 64, -1);

    // TEST MODE
    run("test mode L = 1024", 0.0, 1'b0, 1'b1);
    run("test mode L = 128", 0.0, 1'b1, 1'b1);
    run("test mode L = 128, input 0.6 V", 0.6, 1'b1, 1'b1);

    // INPUTS WHILE BUSY
    run("start while busy", 0.25, 1'b1, 1'b0, START_WHILE_BUSY);
    run("k_load while busy", -0.35, 1'b1, 1'b0, LOAD_WHILE_BUSY);
    run("tm and short while busy", 0.45, 1'b0, 1'b0, MODE_WHILE_BUSY);
    run("test mode, start while busy", 0.0, 1'b1, 1'b1, START_WHILE_BUSY);
    run("input moves in step 2", -0.55, 1'b1, 1'b0, INPUT_IN_STEP2);

    // BACK TO BACK
    // start stays high, so each run follows the last after one idle cycle.
    run("back to back 1", 0.2, 1'b1, 1'b0, PLAIN, 1'b1);
    short = 1'b1;
    run("back to back 2", -0.65, 1'b1, 1'b0, PLAIN, 1'b1, 1'b1);
    tm = 1'b1;
    short = 1'b1;
    run("back to back test mode", 0.0, 1'b1, 1'b1, PLAIN, 1'b0, 1'b1);

    // ANOTHER K WORD
    load_k("k_load 600", 600);
    run("short 0.6 V, k_word 600", 0.6, 1'b1, 1'b0);
    load_k("k_load 4095", 4095);
    run("short -0.6 V, k_word 4095", -0.6, 1'b1, 1'b0);

    // K SURVIVES RESET
    load_k("k_load 700", 700);
    reset_pulse("reset keeps K");
    run("short 0.5 V after reset", 0.5, 1'b1, 1'b0);

    // RESET DURING A RUN
    @(negedge clk);
    vin   = 0.1;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    repeat (20) @(negedge clk);
    reset_pulse("reset during a run");
    #1;
    check("reset during a run", busy === 1'b0 && done === 1'b0, "still busy after reset");
    run("short 0.1 V after an aborted run", 0.1, 1'b1, 1'b0);

    if (exact) $display("exact run, cases: %0d", cases);
    else $display("nominal run, cases: %0d", cases);
    $display("failures: %0d", failures);
    $finish;
  end

endmodule
