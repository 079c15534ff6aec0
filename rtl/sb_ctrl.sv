// ==============================================================================
// sb_ctrl.sv  Power-down buffers and trim shunt drivers
// ==============================================================================

module sb_ctrl (
  input  logic       PD,
  input  logic [4:0] TRIM,
  output logic       pd,
  output logic       pdb,
  output logic [4:0] shunt
);

  // power-down
  assign pd  = PD;
  assign pdb = ~PD;

  // a TRIM bit at 1 opens its shunt and inserts its segment
  assign shunt = ~TRIM;

endmodule
