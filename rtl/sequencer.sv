// Conversion and test-mode sequencer of the cicstep channel, clocked by p1, with its two decision counters.
`timescale 1ns / 1ps
module sequencer (
  input  logic               p1,      // from phasegen, rising 4 to 14 ns after clk
  input  logic               rst_n,
  input  logic               start,
  input  logic               tm,
  input  logic               short,
  input  logic               d,
  input  logic [11:0]        k_word,
  input  logic               k_load,
  output logic               busy,
  output logic               done,
  output logic               inen,
  output logic               dac1en,
  output logic               dac2en,
  output logic               dac2fix,
  output logic               dac2pol,
  output logic               rst,
  output logic signed [11:0] upper,
  output logic signed [5:0]  lower,
  output logic signed [21:0] result
);

  typedef enum logic [2:0] {
    IDLE, RESET, STEP1, HANDOVER, STEP2, TM_PLUS, TM_RESET, TM_MINUS
  } state_t;

  localparam logic [9:0] STEP2_LAST = 10'd15;  // M = 16

  state_t     state, state_next;
  logic [9:0] remaining, remaining_next;       // cycles left in the state, less one
  logic       test_mode, short_mode;
  logic [9:0] step1_last, half_last;

  assign step1_last = short_mode ? 10'd63 : 10'd255;   // N = 64 or 256
  assign half_last  = short_mode ? 10'd63 : 10'd511;   // L/2 = 64 or 512

  // NEXT STATE
  always_comb begin
    state_next     = state;
    remaining_next = remaining - 10'd1;
    case (state)
      IDLE: begin
        remaining_next = 10'd0;
        if (start) state_next = RESET;
      end
      RESET:
        if (test_mode) begin
          state_next     = TM_PLUS;
          remaining_next = half_last;
        end else begin
          state_next     = STEP1;
          remaining_next = step1_last;
        end
      STEP1:
        if (remaining == 10'd0) state_next = HANDOVER;
      HANDOVER: begin
        state_next     = STEP2;
        remaining_next = STEP2_LAST;
      end
      STEP2:
        if (remaining == 10'd0) state_next = IDLE;
      TM_PLUS:
        if (remaining == 10'd0) state_next = TM_RESET;
      TM_RESET: begin
        state_next     = TM_MINUS;
        remaining_next = half_last;
      end
      TM_MINUS:
        if (remaining == 10'd0) state_next = IDLE;
      default:
        state_next = IDLE;
    endcase
  end

  // STATE AND LEVELS
  // The levels are registered from the next state so that they leave p1's
  // rising edge together and free of decode glitches. That edge comes after p2d
  // has fallen, so a level moves only while every p2 switch is open.
  always_ff @(posedge p1 or negedge rst_n) begin
    if (!rst_n) begin
      state      <= IDLE;
      remaining  <= 10'd0;
      test_mode  <= 1'b0;
      short_mode <= 1'b0;
      busy       <= 1'b0;
      done       <= 1'b0;
      inen       <= 1'b0;
      dac1en     <= 1'b0;
      dac2en     <= 1'b0;
      dac2fix    <= 1'b0;
      dac2pol    <= 1'b0;
      rst        <= 1'b1;
    end else begin
      state     <= state_next;
      remaining <= remaining_next;
      if (state == IDLE && start) begin
        test_mode  <= tm;
        short_mode <= short;
        done       <= 1'b0;
      end else if (state != IDLE && state_next == IDLE) begin
        done <= 1'b1;
      end
      busy    <= state_next != IDLE;
      // The channel idles in reset, so the summing nodes sit on VCMI from power-up.
      rst     <= state_next == IDLE || state_next == RESET || state_next == TM_RESET;
      inen    <= state_next == STEP1;
      dac1en  <= state_next == STEP1 || state_next == HANDOVER
                 || state_next == TM_PLUS || state_next == TM_MINUS;
      dac2en  <= state_next == STEP2 || state_next == TM_PLUS || state_next == TM_MINUS;
      dac2fix <= state_next == TM_PLUS || state_next == TM_MINUS;
      dac2pol <= state_next == TM_MINUS;
    end
  end

  // COUNTERS
  // D is counted on p1's falling edge, while the comparator's SR latch still holds
  // it, in the cycle whose p2 applies it.
  always_ff @(negedge p1 or negedge rst_n) begin
    if (!rst_n) begin
      upper <= '0;
      lower <= '0;
    end else begin
      case (state)
        RESET: begin
          upper <= '0;
          lower <= '0;
        end
        STEP1, HANDOVER, TM_PLUS:
          upper <= d ? upper + 12'sd1 : upper - 12'sd1;
        TM_MINUS:
          upper <= d ? upper - 12'sd1 : upper + 12'sd1;
        STEP2:
          lower <= d ? lower + 6'sd1 : lower - 6'sd1;
        default: ;
      endcase
    end
  end

  // K REGISTER AND CORRECTED RESULT
  // The K word has no reset, so a calibration survives rst_n. A write shows the
  // stored word on result for read-back until the next run ends. The test mode's
  // result leaves the word out, so that it is known before the first write.
  logic        [11:0] k_reg;
  logic signed [21:0] upper_wide, lower_wide, k_wide;

  assign upper_wide = {{10{upper[11]}}, upper};
  assign lower_wide = {{16{lower[5]}}, lower};
  assign k_wide     = {10'd0, k_reg};

  always_ff @(posedge p1)
    if (k_load && !busy) k_reg <= k_word;

  always_ff @(posedge p1 or negedge rst_n) begin
    if (!rst_n)
      result <= '0;
    else if (k_load && !busy)
      result <= {10'd0, k_word};
    else if (state != IDLE && state_next == IDLE)
      result <= test_mode ? upper_wide <<< 12 : (upper_wide <<< 12) + lower_wide * k_wide;
  end

endmodule
