// Real-number model of the cicstep channel around its own sequencer.
`timescale 1ns / 1ps

module cicstep_model (
  input  logic               p1,
  input  logic               rst_n,
  input  logic               start,
  input  logic               tm,
  input  logic               short,
  input  logic [11:0]        k_word,
  input  logic               k_load,
  input  real                vin,      // differential, V
  output logic               busy,
  output logic               done,
  output logic signed [11:0] upper,
  output logic signed [5:0]  lower,
  output logic signed [21:0] result
);

  // BLOCK PARAMETERS
  // Defaults are a nominal channel. The model benches pass the figures of their own
  // block runs at the corner as plusargs.
  real vr1         = 0.8;     // differential reference at the DAC bottom plates, V
  real k           = 0.125;   // DAC2 charge over DAC1 charge
  real cin_cr1     = 1.0;     // input charge over DAC1 charge for equal steps
  real ci_cr1      = 3.0;     // integrating capacitance over DAC1 capacitance
  real gain_db     = 72.0;    // OTA DC gain
  real beta        = 0.42;    // feedback factor in p2
  real leak        = 1.5e-4;  // integrator decay a cycle near zero residue
  real leak_square = 0.0;     // growth of the decay with the residue squared, 1/V^2
  real tau_ns      = 30.0;    // closed-loop time constant in p2
  real slew_v_us   = 100.0;   // differential output slew rate, V/us
  real settle_ns   = 480.0;   // p2 time left for settling
  real drift_uv    = 0.0;     // OTA offset charge a cycle, referred to the input, uV
  real offset_cmp_mv = 0.0;   // comparator offset, referred to the integrator output, mV
  real swing       = 1.2;     // differential output clip, V

  real gain_loss;

  initial begin
    void'($value$plusargs("vr1=%f", vr1));
    void'($value$plusargs("k=%f", k));
    void'($value$plusargs("cin_cr1=%f", cin_cr1));
    void'($value$plusargs("ci_cr1=%f", ci_cr1));
    void'($value$plusargs("gain_db=%f", gain_db));
    void'($value$plusargs("beta=%f", beta));
    void'($value$plusargs("leak=%f", leak));
    void'($value$plusargs("leak_square=%f", leak_square));
    void'($value$plusargs("tau_ns=%f", tau_ns));
    void'($value$plusargs("slew_v_us=%f", slew_v_us));
    void'($value$plusargs("settle_ns=%f", settle_ns));
    void'($value$plusargs("drift_uv=%f", drift_uv));
    void'($value$plusargs("offset_cmp_mv=%f", offset_cmp_mv));
    void'($value$plusargs("swing=%f", swing));
    gain_loss = 1.0 / (10.0 ** (gain_db / 20.0) * beta);
  end

  // SEQUENCER
  logic d, inen, dac1en, dac2en, dac2fix, dac2pol, rst;

  sequencer sequencer (
    .p1      (p1),
    .rst_n   (rst_n),
    .start   (start),
    .tm      (tm),
    .short   (short),
    .d       (d),
    .k_word  (k_word),
    .k_load  (k_load),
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

  // COMPARATOR
  // Fires at the start of p1 on the output that the last p2 left, and holds D for the cycle.
  real vout;    // differential integrator output, V

  initial d = 1'b0;

  always @(posedge p1)
    d <= vout + 1e-3 * offset_cmp_mv > 0.0;

  // CHARGE OF ONE CYCLE
  // In units of DAC1 capacitance times volts. D = +1 takes Vr1 off, as the loop needs.
  function automatic real cycle_charge(input real sampled, input logic decision);
    real sign, charge;
    sign   = decision ? 1.0 : -1.0;
    charge = 1e-6 * drift_uv * cin_cr1;
    if (inen)
      charge += cin_cr1 * sampled;
    if (dac1en)
      charge -= sign * vr1;
    if (dac2en && dac2fix)
      charge += (dac2pol ? -1.0 : 1.0) * k * vr1;
    else if (dac2en)
      charge -= sign * k * vr1;
    return charge;
  endfunction

  // SETTLING OF ONE TRANSFER
  // Slewing until the step left is within the linear range, then an exponential for
  // the rest of p2. The charge still on the sampling capacitors at the end is lost.
  function automatic real settled(input real step);
    real linear, slewing, left;
    linear = slew_v_us * 1e-3 * tau_ns;
    if (step > linear || step < -linear) begin
      slewing = ((step > 0.0 ? step : -step) - linear) / (slew_v_us * 1e-3);
      left    = slewing < settle_ns ? linear * $exp(-(settle_ns - slewing) / tau_ns)
                                    : (step > 0.0 ? step : -step) - slew_v_us * 1e-3 * settle_ns;
      return step > 0.0 ? step - left : step + left;
    end
    return step * (1.0 - $exp(-settle_ns / tau_ns));
  endfunction

  // INTEGRATOR
  // p1 ends at its falling edge, where the input bank's bottom plates let go of the pins,
  // and p2 moves the cycle's charge into Ci with this cycle's levels and D.
  real sampled;

  initial vout = 0.0;

  always @(negedge p1) begin
    sampled = vin;
    if (rst)
      vout = 0.0;
    else begin
      vout = vout * (1.0 - leak - leak_square * vout * vout)
           + settled(cycle_charge(sampled, d) / ci_cr1 * (1.0 - gain_loss));
      if (vout > swing) vout = swing;
      if (vout < -swing) vout = -swing;
    end
  end

endmodule
