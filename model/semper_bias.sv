// ==============================================================================
// semper_bias.sv  Real-number model of the reference macro
// ==============================================================================

`timescale 1ns / 1ps

// The parameters are those of sb_reference, passed down unchanged, with the
// same typical defaults. sb_reference names the block run behind each one.
module semper_bias #(
  parameter real VDD_ON       = 0.9,
  parameter real WAKE_PD_US   = 15.89046,
  parameter real WAKE_RAMP_US = 11.82014,
  parameter real LOAD_F       = 5.03e-12,
  parameter real VDD_RUN      = 1.2,
  parameter real CTAT_0       = 0.2898534,
  parameter real CTAT_1       = -0.0002509657,
  parameter real CTAT_2       = 2.173731e-07,
  parameter real CTAT_3       = 1.160326e-09,
  parameter real PTAT_0       = 0.1111546,
  parameter real PTAT_1       = 0.0003785327,
  parameter real PTAT_2       = 2.318266e-07,
  parameter real PTAT_3       = 8.260373e-10,
  parameter real CORR_0       = -0.0001445209,
  parameter real CORR_1       = -0.0001466821,
  parameter real CORR_2       = -3.521149e-07,
  parameter real CORR_3       = 8.504167e-10,
  parameter real SUPPLY_GAIN  = 0.003482677,
  parameter real R2_OHM       = 487413.8,
  parameter real R2_TC1       = -0.0023,
  parameter real R2_TC2       = 2.100002e-06,
  parameter real RATIO_0      = 3.968718,
  parameter real RATIO_1      = -0.0001526162,
  parameter real RATIO_2      = 4.427747e-07,
  parameter real VREF_RUN     = 0.6,
  parameter real OUT_SLOPE    = 0.02926588,
  parameter real R6_BASE_OHM  = 167548.8,
  parameter real R6_SEG0_OHM  = 1003.309,
  parameter real R6_SEG1_OHM  = 2000.64,
  parameter real R6_SEG2_OHM  = 3996.79,
  parameter real R6_SEG3_OHM  = 7988.673,
  parameter real R6_SEG4_OHM  = 15969.76,
  parameter real R6_TC1       = -0.00229316,
  parameter real R6_TC2       = 2.103995e-06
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
