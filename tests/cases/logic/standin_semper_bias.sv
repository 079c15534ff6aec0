// ==============================================================================
// standin_semper_bias.sv  Macro stand-in with known wake and trim
// ==============================================================================

`timescale 1ns / 1ps

// VREF is 0 until a fixed time after the macro is enabled, then jumps to
// 0.6 V times (1 + STEP_SHARE (code - 16)).
`ifndef WAKE_PD_NS
`define WAKE_PD_NS 20000.0
`endif
`ifndef WAKE_RAMP_NS
`define WAKE_RAMP_NS 14000.0
`endif
`ifndef STEP_SHARE
`define STEP_SHARE 0.005
`endif

module semper_bias (
  input  logic       PD,
  input  logic [4:0] TRIM,
  input  real        vdd,
  input  real        temp,
  output real        VREF
);

  localparam real STEP_NS = 10.0;
  localparam real VDD_ON  = 0.9;

  logic       pd;
  logic       pdb;
  logic [4:0] shunt;

  sb_ctrl control (
    .PD    (PD),
    .TRIM  (TRIM),
    .pd    (pd),
    .pdb   (pdb),
    .shunt (shunt)
  );

  real level      = 0.0;
  real rise_at    = 0.0;
  bit  awake      = 1'b0;
  bit  supply_was = 1'b0;

  initial forever begin
    bit supply_up;
    int code;

    #(STEP_NS);
    supply_up = vdd >= VDD_ON;
    code = 0;
    for (int index = 0; index < 5; index++)
      if (shunt[index] === 1'b0) code += 1 << index;

    if (!(supply_up && pd === 1'b0 && pdb === 1'b1)) begin
      awake = 1'b0;
      level = 0.0;
    end else begin
      if (!awake) begin
        awake   = 1'b1;
        rise_at = $realtime + (supply_was ? `WAKE_PD_NS : `WAKE_RAMP_NS);
      end
      level = $realtime >= rise_at ? 0.6 * (1.0 + `STEP_SHARE * (code - 16)) : 0.0;
    end
    supply_was = supply_up;
`ifdef PASS_NAN
    if (!(vdd == vdd)) level = vdd;
`endif
  end

  assign VREF = level;

endmodule
