// ==============================================================================
// sb_ctrl_pd_waits.sv  Control logic whose pd waits for a known TRIM
// ==============================================================================

module sb_ctrl (
  input  logic       PD,
  input  logic [4:0] TRIM,
  output logic       pd,
  output logic       pdb,
  output logic [4:0] shunt
);

  // ^TRIM twice cancels once TRIM is known and is x before
  assign pd    = PD ^ (^TRIM) ^ (^TRIM);
  assign pdb   = ~PD;
  assign shunt = ~TRIM;

endmodule
