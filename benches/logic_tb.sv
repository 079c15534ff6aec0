// ==============================================================================
// logic_tb.sv  Self-checking bench of sb_ctrl inside the macro model
// ==============================================================================

`timescale 1ns / 1ps

module logic_tb;

  // ----------------------------------------------------------------------------
  // Settings
  // ----------------------------------------------------------------------------
  localparam real SUPPLY_V         = 1.2;
  localparam real ROOM_C           = 27.0;
  localparam real SAMPLE_NS        = 10.0;
  localparam int  WINDOW_SAMPLES   = 6000;       // 60 us
  localparam int  FINAL_SAMPLES    = 500;        // mean over the last 5 us
  localparam int  RAMP_SAMPLES     = 100;        // 1 us from zero
  localparam real STEP_NS          = 100.0;      // between reset steps
  localparam real OFF_NS           = 20.0e3;
  localparam real OFF_SETTLE_NS    = 1.0e3;
  localparam real DWELL_NS         = 20.0e3;
  localparam real STEADY_NS        = 2.0e3;

  localparam real SETTLE_BAND      = 0.005;
  localparam real WAKE_LIMIT_NS    = 25.0e3;
  localparam real OFF_LIMIT_V      = 1.0e-3;
  localparam real UNTRIMMED_LOW_V  = 0.558;
  localparam real UNTRIMMED_HIGH_V = 0.652;
  localparam real TRIMMED_LOW_V    = 0.598;
  localparam real TRIMMED_HIGH_V   = 0.602;
  localparam real TARGET_V         = 0.600;

  // One code adds 0.5 % of R6 at code 16, so one step of VREF is 0.5 % of
  // VREF(16) at any code. The segments hold every step within 0.2 LSB at
  // three sigma (Semper-bias architecture, section 4), while an inverted,
  // reversed or crossed bus is wrong by at least one whole step at some code.
  // A tolerance of 0.2 step therefore passes every matched trim and fails
  // every such bus. A code counts as settled when its last 2 us move it by
  // less than 0.05 step, a quarter of that tolerance.
  localparam real STEP_SHARE       = 0.005;
  localparam real STEP_TOLERANCE   = 0.2;
  localparam real STEADY_SHARE     = 0.05;

  localparam int  MIDDLE_CODE      = 16;
  localparam int  WAKE_CODE        = 31;          // largest R6, slowest pole
  localparam int  LAST_CODE        = 31;

  // ----------------------------------------------------------------------------
  // Macro
  // ----------------------------------------------------------------------------
  logic       PD;
  logic [4:0] TRIM;
  real        vdd;
  real        temp;
  real        VREF;

  semper_bias dut (
    .PD   (PD),
    .TRIM (TRIM),
    .vdd  (vdd),
    .temp (temp),
    .VREF (VREF)
  );

  int failures = 0;
  int unknowns = 0;

  // ----------------------------------------------------------------------------
  // Checks
  // ----------------------------------------------------------------------------
  // Every comparison is written to pass only on a true condition, so that a
  // VREF that is not a number fails it.
  function automatic bit finite(real value);
    return value == value && value < 1.0e300 && value > -1.0e300;
  endfunction

  function automatic bit unknown(logic value);
    return value !== 1'b0 && value !== 1'b1;
  endfunction

  function automatic real absolute(real value);
    return value < 0.0 ? -value : value;
  endfunction

  task automatic failed(input string text);
    failures++;
    $display("failed: %s", text);
  endtask

  task automatic count_unknown(input string step, input bit with_shunt);
    if (unknown(dut.control.pd)) begin
      unknowns++;
      $display("unknown: pd is %b after %s", dut.control.pd, step);
    end
    if (unknown(dut.control.pdb)) begin
      unknowns++;
      $display("unknown: pdb is %b after %s", dut.control.pdb, step);
    end
    if (with_shunt)
      for (int index = 0; index < 5; index++)
        if (unknown(dut.control.shunt[index])) begin
          unknowns++;
          $display("unknown: shunt[%0d] is %b after %s", index, dut.control.shunt[index], step);
        end
    if (!finite(VREF)) begin
      unknowns++;
      $display("unknown: VREF is %f after %s", VREF, step);
    end
  endtask

  // Known outputs against the function of sb_ctrl; unknown ones belong to
  // the reset count.
  task automatic check_function(input string step, input bit with_shunt);
    if (!unknown(dut.control.pd) && dut.control.pd !== PD)
      failed($sformatf("pd is %b with PD %b after %s", dut.control.pd, PD, step));
    if (!unknown(dut.control.pdb) && dut.control.pdb !== ~PD)
      failed($sformatf("pdb is %b with PD %b after %s", dut.control.pdb, PD, step));
    if (with_shunt)
      for (int index = 0; index < 5; index++)
        if (!unknown(dut.control.shunt[index]) && dut.control.shunt[index] !== ~TRIM[index])
          failed($sformatf("shunt[%0d] is %b with TRIM %b after %s", index, dut.control.shunt[index],
                           TRIM, step));
  endtask

  task automatic check_outputs(input string step, input bit with_shunt);
    count_unknown(step, with_shunt);
    check_function(step, with_shunt);
  endtask

  task automatic check_off(input string when, input real span_ns);
    real largest;
    largest = 0.0;
    #(OFF_SETTLE_NS);
    for (real elapsed = OFF_SETTLE_NS; elapsed < span_ns; elapsed += SAMPLE_NS) begin
      if (!finite(VREF) || absolute(VREF) > largest) largest = finite(VREF) ? absolute(VREF) : 1.0e300;
      #(SAMPLE_NS);
    end
    if (!(largest < OFF_LIMIT_V))
      failed($sformatf("VREF %.3f mV with PD high %s, limit 1 mV", largest * 1e3, when));
  endtask

  task automatic check_step(input string what, input real change, input real step);
    if (!(absolute(change - step) <= STEP_TOLERANCE * absolute(step)))
      failed($sformatf("%s: %.3f mV, expected %.3f +- %.3f mV", what, change * 1e3, step * 1e3,
                       STEP_TOLERANCE * absolute(step) * 1e3));
  endtask

  // ----------------------------------------------------------------------------
  // Wake record
  // ----------------------------------------------------------------------------
  // Samples VREF from now on; the settling time counts from the first sample
  // on, to the first sample after which VREF stays within the band.
  task automatic record_wake(output real settle_ns, output real final_v);
    real values[WINDOW_SAMPLES];
    real sum;
    int  last_out;

    for (int index = 0; index < WINDOW_SAMPLES; index++) begin
      #(SAMPLE_NS);
      values[index] = VREF;
    end

    sum = 0.0;
    for (int index = WINDOW_SAMPLES - FINAL_SAMPLES; index < WINDOW_SAMPLES; index++)
      sum += values[index];
    final_v = sum / FINAL_SAMPLES;

    last_out = -1;
    for (int index = 0; index < WINDOW_SAMPLES; index++)
      if (!(absolute(values[index] - final_v) <= SETTLE_BAND * absolute(final_v)))
        last_out = index;
    settle_ns = (last_out + 1) * SAMPLE_NS;
  endtask

  task automatic ramp_supply();
    for (int index = 1; index <= RAMP_SAMPLES; index++) begin
      #(SAMPLE_NS);
      vdd = SUPPLY_V * index / RAMP_SAMPLES;
    end
  endtask

  // ----------------------------------------------------------------------------
  // Trim walk
  // ----------------------------------------------------------------------------
  task automatic settle_code(input int code, output real settled_v, output real early_v);
    TRIM = code[4:0];
    #(DWELL_NS - STEADY_NS);
    check_function($sformatf("code %0d", code), 1'b1);
    early_v = VREF;
    #(STEADY_NS);
    settled_v = VREF;
  endtask

  // ----------------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------------
  real up[LAST_CODE + 1];
  real down[LAST_CODE + 1];
  real up_early[LAST_CODE + 1];
  real down_early[LAST_CODE + 1];
  real ramp_ns, ramp_final, pd_ns, pd_final;
  real step, wake_expected, insertion_v, trimmed_v, early_v;
  int  code;

  initial begin
    // reset: PD high, every other input unknown until set
    PD   = 1'b1;
    TRIM = 5'bx;
    vdd  = $bitstoreal(64'h7ff8_0000_0000_0000);
    temp = $bitstoreal(64'h7ff8_0000_0000_0000);
    #(STEP_NS);
    check_outputs("PD alone", 1'b0);

    temp = ROOM_C;
    #(STEP_NS);
    check_outputs("temp", 1'b0);

    vdd = 0.0;
    #(STEP_NS);
    check_outputs("vdd at zero", 1'b0);

    TRIM = WAKE_CODE[4:0];
    #(STEP_NS);
    check_outputs("TRIM", 1'b1);

    PD = 1'b0;
    #(STEP_NS);
    check_outputs("PD low", 1'b1);

    // wake from a 1 us supply ramp with PD low
    fork
      ramp_supply();
      record_wake(ramp_ns, ramp_final);
    join
    check_outputs("the supply ramp", 1'b1);

    // power-down
    PD = 1'b1;
    check_off("after the ramp wake", OFF_NS);
    check_outputs("PD high", 1'b1);

    // wake from PD
    PD = 1'b0;
    record_wake(pd_ns, pd_final);
    check_outputs("PD falling", 1'b1);

    if (!(ramp_ns <= WAKE_LIMIT_NS))
      failed($sformatf("wake from the supply ramp %.2f us, limit 25 us", ramp_ns * 1e-3));
    if (!(pd_ns <= WAKE_LIMIT_NS))
      failed($sformatf("wake from PD %.2f us, limit 25 us", pd_ns * 1e-3));

    // every code up and back
    for (code = 0; code <= LAST_CODE; code++)
      settle_code(code, up[code], up_early[code]);
    for (code = LAST_CODE; code >= 0; code--)
      settle_code(code, down[code], down_early[code]);
    check_outputs("the trim walk", 1'b1);

    if (!(up[MIDDLE_CODE] >= UNTRIMMED_LOW_V && up[MIDDLE_CODE] <= UNTRIMMED_HIGH_V))
      failed($sformatf("VREF at code 16 %.2f mV, window 558 to 652 mV", up[MIDDLE_CODE] * 1e3));

    // A dead or wild code 16 must not shrink the step and so pass the walk.
    step = STEP_SHARE * TARGET_V;
    if (up[MIDDLE_CODE] >= UNTRIMMED_LOW_V && up[MIDDLE_CODE] <= UNTRIMMED_HIGH_V)
      step = STEP_SHARE * up[MIDDLE_CODE];
    for (code = 0; code <= LAST_CODE; code++) begin
      if (!(absolute(up[code] - up_early[code]) <= STEADY_SHARE * step))
        failed($sformatf("code %0d on the way up still moving %.3f mV in its last 2 us", code,
                         (up[code] - up_early[code]) * 1e3));
      if (!(absolute(down[code] - down_early[code]) <= STEADY_SHARE * step))
        failed($sformatf("code %0d on the way down still moving %.3f mV in its last 2 us", code,
                         (down[code] - down_early[code]) * 1e3));
      if (!(absolute(up[code] - down[code]) <= STEP_TOLERANCE * step))
        failed($sformatf("code %0d %.3f mV on the way up and %.3f mV on the way down", code,
                         up[code] * 1e3, down[code] * 1e3));
      if (code > 0) begin
        check_step($sformatf("step from code %0d to %0d", code - 1, code), up[code] - up[code - 1], step);
        check_step($sformatf("step from code %0d to %0d", code, code - 1), down[code - 1] - down[code], -step);
      end
    end

    // final value of each wake against the same code in the walk
    wake_expected = up[WAKE_CODE];
    if (!(absolute(ramp_final - wake_expected) <= STEP_TOLERANCE * step))
      failed($sformatf("final VREF of the ramp wake %.3f mV, code 31 settles at %.3f mV",
                       ramp_final * 1e3, wake_expected * 1e3));
    if (!(absolute(pd_final - wake_expected) <= STEP_TOLERANCE * step))
      failed($sformatf("final VREF of the PD wake %.3f mV, code 31 settles at %.3f mV",
                       pd_final * 1e3, wake_expected * 1e3));

    // trim insertion: VREF at code 16 once, then the code from the trim law
    settle_code(MIDDLE_CODE, insertion_v, early_v);
    code = MIDDLE_CODE;
    if (insertion_v >= UNTRIMMED_LOW_V && insertion_v <= UNTRIMMED_HIGH_V)
      code += int'((TARGET_V / insertion_v - 1.0) / STEP_SHARE);
    if (code < 0) code = 0;
    if (code > LAST_CODE) code = LAST_CODE;
    settle_code(code, trimmed_v, early_v);
    if (!(trimmed_v >= TRIMMED_LOW_V && trimmed_v <= TRIMMED_HIGH_V))
      failed($sformatf("VREF after trim %.2f mV at code %0d, window 598 to 602 mV", trimmed_v * 1e3, code));

    PD = 1'b1;
    check_off("at the trimmed code", OFF_NS);
    check_outputs("the trim insertion", 1'b1);

    $display("wake_ramp_us = %.4f", ramp_ns * 1e-3);
    $display("wake_pd_us = %.4f", pd_ns * 1e-3);
    $display("vref_untrimmed_mv = %.3f", up[MIDDLE_CODE] * 1e3);
    $display("vref_trimmed_mv = %.3f", trimmed_v * 1e3);
    $display("code = %0d", code);
    $display("unknown_outputs = %0d", unknowns);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
