// ==============================================================================
// sb_reference.sv  Real-number model of the reference core
// ==============================================================================

`timescale 1ns / 1ps

module sb_reference #(
  // Defaults: from the model bench at tt_27c_1v20 (commit 61bf41b), written by
  // tools/semper/model_defaults.py.

  // supply and wake
  parameter real VDD_ON       = 0.9,            // V, set below the specified 1.08 V
  parameter real WAKE_PD_US   = 14.72393,       // wake run, from PD falling
  parameter real WAKE_RAMP_US = 14.22739,       // wake run, from the power-on level
  parameter real LOAD_F       = 5.03e-12,       // 5 pF load and the VREF wire estimate
  parameter real VDD_RUN      = 1.2,            // V, supply of the core loop runs

  // I_leg R2 terms, cubic in (temp - 27 C), V
  parameter real CTAT_0       = 0.2789867,      // core loop runs, V(a) - V(s)
  parameter real CTAT_1       = -0.0005126586,
  parameter real CTAT_2       = 2.638015e-07,
  parameter real CTAT_3       = 1.145046e-09,
  parameter real PTAT_0       = 0.186145,       // core loop runs, (R2/R1) (V(a) - V(d1))
  parameter real PTAT_1       = 0.0006250974,
  parameter real PTAT_2       = 3.205584e-07,
  parameter real PTAT_3       = 1.144058e-09,
  parameter real CORR_0       = 0.003008281,    // core loop runs, (R2/R5) (V(a) - V(r5))
  parameter real CORR_1       = -0.0001289453,
  parameter real CORR_2       = -2.441724e-07,
  parameter real CORR_3       = 1.097789e-09,
  parameter real SUPPLY_GAIN  = 0.002484169,    // core loop runs at two supplies, V/V

  // R2 and the output leg
  parameter real R2_OHM       = 562143.0,       // core loop runs, R2 at 27 C
  parameter real R2_TC1       = -0.0023,        // core loop runs, 1/K
  parameter real R2_TC2       = 2.100003e-06,   // core loop runs, 1/K^2
  parameter real RATIO_0      = 3.969819,       // core loop runs, output current over I_leg
  parameter real RATIO_1      = -3.079238e-05,
  parameter real RATIO_2      = 6.972193e-07,
  parameter real VREF_RUN     = 0.6,            // V, bench source on VREF in the core loop runs
  parameter real OUT_SLOPE    = 0.02157693,     // core loop runs at two VREF levels, 1/V

  // R6
  parameter real R6_BASE_OHM  = 165581.5,       // sb_trim runs, every shunt closed
  parameter real R6_SEG0_OHM  = 1003.314,       // sb_trim runs, step of each bit
  parameter real R6_SEG1_OHM  = 2000.649,
  parameter real R6_SEG2_OHM  = 3996.804,
  parameter real R6_SEG3_OHM  = 7988.689,
  parameter real R6_SEG4_OHM  = 15969.77,
  parameter real R6_TC1       = -0.002293085,   // sb_trim runs, 1/K
  parameter real R6_TC2       = 2.104053e-06    // sb_trim runs, 1/K^2
) (
  input  logic       pd,
  input  logic       pdb,
  input  logic [4:0] shunt,
  input  real        vdd,
  input  real        temp,
  output real        vref
);

  // ----------------------------------------------------------------------------
  // Settings
  // ----------------------------------------------------------------------------
  localparam real STEP_NS      = 10.0;
  localparam real ROOM_C       = 27.0;
  localparam real SETTLE_BAND  = 0.005;
  localparam real TEMP_LOW_C   = -55.0;
  localparam real TEMP_HIGH_C  = 150.0;
  localparam real VDD_HIGH     = 2.0;

  real level      = 0.0;
  real final_v    = 0.0;
  real pole_ns    = 1.0;
  real rise_start = 0.0;
  bit  awake      = 1'b0;
  bit  supply_was = 1'b0;

  // ----------------------------------------------------------------------------
  // Settled value
  // ----------------------------------------------------------------------------
  function automatic real cubic(real c0, real c1, real c2, real c3, real x);
    return c0 + x * (c1 + x * (c2 + x * c3));
  endfunction

  function automatic real r6_ohm(logic [4:0] shunts, real delta);
    real total;
    total = R6_BASE_OHM;
    if (shunts[0] === 1'b0) total += R6_SEG0_OHM;
    if (shunts[1] === 1'b0) total += R6_SEG1_OHM;
    if (shunts[2] === 1'b0) total += R6_SEG2_OHM;
    if (shunts[3] === 1'b0) total += R6_SEG3_OHM;
    if (shunts[4] === 1'b0) total += R6_SEG4_OHM;
    return total * (1.0 + delta * (R6_TC1 + delta * R6_TC2));
  endfunction

  // The output current falls as VREF rises (output conductance of the leg and
  // the cascode gates on VREF), so VREF = R6 I(VREF) is solved in closed form.
  function automatic real settled(real r6, real supply, real delta);
    real sum, r2, leg, out, denominator;
    sum = cubic(CTAT_0, CTAT_1, CTAT_2, CTAT_3, delta)
        + cubic(PTAT_0, PTAT_1, PTAT_2, PTAT_3, delta)
        + cubic(CORR_0, CORR_1, CORR_2, CORR_3, delta)
        + SUPPLY_GAIN * (supply - VDD_RUN);
    r2  = R2_OHM * (1.0 + delta * (R2_TC1 + delta * R2_TC2));
    leg = sum / r2;
    out = cubic(RATIO_0, RATIO_1, RATIO_2, 0.0, delta) * leg;
    denominator = 1.0 + OUT_SLOPE * r6 * out;
    if (r2 <= 0.0 || out <= 0.0 || denominator <= 0.0) return 0.0;
    return r6 * out * (1.0 + OUT_SLOPE * VREF_RUN) / denominator;
  endfunction

  function automatic real clamp(real value, real low, real high);
    return value < low ? low : (value > high ? high : value);
  endfunction

  // ----------------------------------------------------------------------------
  // Time step
  // ----------------------------------------------------------------------------
  // An input that is not a number (NaN fails every comparison) keeps the
  // macro off, so that VREF never carries one.
  initial forever begin
    bit  supply_up, enabled, valid;
    real delta, supply, r6, wake_ns, dead_ns;

    #(STEP_NS);
    valid     = (vdd == vdd) && (temp == temp);
    supply_up = valid && vdd >= VDD_ON;
    enabled   = supply_up && pd === 1'b0 && pdb === 1'b1;

    if (!enabled) begin
      awake = 1'b0;
      level = 0.0;
    end else begin
      delta   = clamp(temp, TEMP_LOW_C, TEMP_HIGH_C) - ROOM_C;
      supply  = clamp(vdd, VDD_ON, VDD_HIGH);
      r6      = r6_ohm(shunt, delta);
      final_v = settled(r6, supply, delta);
      pole_ns = r6 * LOAD_F * 1.0e9;

      // wake: dead time, then the output pole
      // The dead time is set so that VREF enters the 0.5 % band at the
      // measured wake time at any code.
      if (!awake) begin
        awake      = 1'b1;
        wake_ns    = (supply_was ? WAKE_PD_US : WAKE_RAMP_US) * 1.0e3;
        dead_ns    = wake_ns - pole_ns * $ln(1.0 / SETTLE_BAND);
        rise_start = $realtime + (dead_ns > 0.0 ? dead_ns : 0.0);
      end

      if ($realtime >= rise_start)
        level = level + (final_v - level) * (1.0 - $exp(-STEP_NS / pole_ns));
    end

    if (!(level == level) || level > VDD_HIGH || level < -VDD_HIGH) level = 0.0;
    supply_was = supply_up;
  end

  assign vref = level;

endmodule
