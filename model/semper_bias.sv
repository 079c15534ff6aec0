// ==============================================================================
// semper_bias.sv  Real-number model of the reference macro
// ==============================================================================

`timescale 1ns / 1ps

// The parameters are those of sb_reference, passed down unchanged. Their
// defaults are the typical corner, tt_27c_1v20.
module semper_bias #(
  parameter real VDD_ON       = 0.9,
  parameter real WAKE_PD_US   = 16.0,
  parameter real WAKE_RAMP_US = 12.0,
  parameter real LOAD_F       = 5.03e-12,
  parameter real VDD_RUN      = 1.2,
  parameter real CTAT_0       = 0.170,
  parameter real CTAT_1       = -0.60e-3,
  parameter real CTAT_2       = 0.0,
  parameter real CTAT_3       = 0.0,
  parameter real PTAT_0       = 0.145,
  parameter real PTAT_1       = 0.55e-3,
  parameter real PTAT_2       = 0.0,
  parameter real PTAT_3       = 0.0,
  parameter real CORR_0       = 0.007,
  parameter real CORR_1       = 0.05e-3,
  parameter real CORR_2       = 0.0,
  parameter real CORR_3       = 0.0,
  parameter real SUPPLY_GAIN  = 0.0,
  parameter real R2_OHM       = 400.0e3,
  parameter real R2_TC1       = -2.3e-3,
  parameter real R2_TC2       = 0.0,
  parameter real RATIO_0      = 4.0,
  parameter real RATIO_1      = 0.0,
  parameter real RATIO_2      = 0.0,
  parameter real VREF_RUN     = 0.6,
  parameter real OUT_SLOPE    = 0.0,
  parameter real R6_BASE_OHM  = 170.4e3,
  parameter real R6_SEG0_OHM  = 1.0e3,
  parameter real R6_SEG1_OHM  = 2.0e3,
  parameter real R6_SEG2_OHM  = 4.0e3,
  parameter real R6_SEG3_OHM  = 8.0e3,
  parameter real R6_SEG4_OHM  = 16.0e3,
  parameter real R6_TC1       = -2.3e-3,
  parameter real R6_TC2       = 0.0
) (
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
  sb_reference #(
    .VDD_ON       (VDD_ON),
    .WAKE_PD_US   (WAKE_PD_US),
    .WAKE_RAMP_US (WAKE_RAMP_US),
    .LOAD_F       (LOAD_F),
    .VDD_RUN      (VDD_RUN),
    .CTAT_0       (CTAT_0),
    .CTAT_1       (CTAT_1),
    .CTAT_2       (CTAT_2),
    .CTAT_3       (CTAT_3),
    .PTAT_0       (PTAT_0),
    .PTAT_1       (PTAT_1),
    .PTAT_2       (PTAT_2),
    .PTAT_3       (PTAT_3),
    .CORR_0       (CORR_0),
    .CORR_1       (CORR_1),
    .CORR_2       (CORR_2),
    .CORR_3       (CORR_3),
    .SUPPLY_GAIN  (SUPPLY_GAIN),
    .R2_OHM       (R2_OHM),
    .R2_TC1       (R2_TC1),
    .R2_TC2       (R2_TC2),
    .RATIO_0      (RATIO_0),
    .RATIO_1      (RATIO_1),
    .RATIO_2      (RATIO_2),
    .VREF_RUN     (VREF_RUN),
    .OUT_SLOPE    (OUT_SLOPE),
    .R6_BASE_OHM  (R6_BASE_OHM),
    .R6_SEG0_OHM  (R6_SEG0_OHM),
    .R6_SEG1_OHM  (R6_SEG1_OHM),
    .R6_SEG2_OHM  (R6_SEG2_OHM),
    .R6_SEG3_OHM  (R6_SEG3_OHM),
    .R6_SEG4_OHM  (R6_SEG4_OHM),
    .R6_TC1       (R6_TC1),
    .R6_TC2       (R6_TC2)
  ) reference (
    .pd    (pd),
    .pdb   (pdb),
    .shunt (shunt),
    .vdd   (vdd),
    .temp  (temp),
    .vref  (VREF)
  );

endmodule
