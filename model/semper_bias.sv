// ==============================================================================
// semper_bias.sv  Real-number model of the reference macro
// ==============================================================================

`timescale 1ns / 1ps

module semper_bias (
  input  logic       PD,
  input  logic [4:0] TRIM,
  input  real        vdd,    // supply, V
  input  real        temp,   // junction temperature, C
  output real        VREF    // V
);

  logic       pd;
  logic       pdb;
  logic [4:0] shunt;

  // control logic
  sb_ctrl control (
    .PD    (PD),
    .TRIM  (TRIM),
    .pd    (pd),
    .pdb   (pdb),
    .shunt (shunt)
  );

  // reference core
  // Its defaults are the typical corner. The model bench sets another corner's
  // parameters on dut.reference by defparam.
  sb_reference reference (
    .pd    (pd),
    .pdb   (pdb),
    .shunt (shunt),
    .vdd   (vdd),
    .temp  (temp),
    .vref  (VREF)
  );

endmodule
