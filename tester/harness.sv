`timescale 1ns / 1ps
// Pin access to the channel model for the tester procedure, one command a line on standard input.
module harness;

  localparam integer STDIN  = 32'h8000_0000;
  localparam integer STDOUT = 32'h8000_0001;
  localparam real    HALF_PERIOD = 500.0;  // 1 MHz
  localparam real    P1_RISE     = 10.0;   // p1 rises 4 to 14 ns after clk
  localparam real    P1_FALL     = 1.0;    // and falls a gate delay after it

  // PINS
  // rst_n starts high, so every register is unknown until the tester resets the die.
  logic               clk    = 1'b0;
  wire                p1;
  logic               rst_n  = 1'b1;
  logic               start  = 1'b0;
  logic               tm     = 1'b0;
  logic               short  = 1'b0;
  logic [11:0]        k_word = '0;
  logic               k_load = 1'b0;
  real                vin    = 0.0;
  logic               busy, done;
  logic signed [11:0] upper;
  logic signed [5:0]  lower;
  logic signed [21:0] result;

  cicstep_model model (.*);

  // CLOCKS
  // Time stands still while a command is read, so clk only runs within a clock command.
  always #(HALF_PERIOD) clk = ~clk;
  assign #(P1_RISE, P1_FALL) p1 = clk;

  // COMMANDS
  string  line, command, pin, reply;
  integer fields, value, cycles;
  real    volts;

  initial begin
    forever begin
      if ($fgets(line, STDIN) == 0) $finish(0);
      fields = $sscanf(line, "%s %s", command, pin);
      reply  = "ok";

      // A cycle ends just after p1 falls, so the tester drives its inputs on clk's falling
      // edge and reads the counters after they have moved.
      if (fields == 2 && command == "clock" && $sscanf(pin, "%d", cycles) == 1 && cycles >= 0)
        repeat (cycles) begin
          @(negedge p1);
          #1;
        end

      // Icarus mishandles a case statement on strings, so the pins are matched with if.
      else if (fields == 2 && command == "read") begin
        if      (pin == "busy")   reply = $sformatf("busy %b", busy);
        else if (pin == "done")   reply = $sformatf("done %b", done);
        else if (pin == "upper")  reply = $sformatf("upper %b", upper);
        else if (pin == "lower")  reply = $sformatf("lower %b", lower);
        else if (pin == "result") reply = $sformatf("result %b", result);
        else reply = {"error no output pin ", pin};
      end

      else if (fields == 2 && command == "set" && pin == "vin") begin
        if ($sscanf(line, "set vin %f", volts) == 1) vin = volts;
        else reply = "error no volts for vin";
      end

      else if (fields == 2 && command == "set") begin
        if ($sscanf(line, "set %s %d", pin, value) != 2) reply = {"error no value for ", pin};
        else if (value < 0 || value > (pin == "k_word" ? 4095 : 1)) reply = {"error out of range for ", pin};
        else if (pin == "rst_n")  rst_n  = value[0];
        else if (pin == "start")  start  = value[0];
        else if (pin == "tm")     tm     = value[0];
        else if (pin == "short")  short  = value[0];
        else if (pin == "k_load") k_load = value[0];
        else if (pin == "k_word") k_word = value[11:0];
        else reply = {"error no input pin ", pin};
      end

      else
        reply = "error unknown command";

      $fdisplay(STDOUT, "%s", reply);
      $fflush(STDOUT);
    end
  end

endmodule
