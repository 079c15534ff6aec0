// ==============================================================================
// module.sv  Reference stand-in with four defaults
// ==============================================================================

module sb_reference #(
  // Defaults: from the model bench at ff_85c_1v32 (commit 0123abc), written by
  // tools/semper/model_defaults.py.

  // supply
  parameter real VDD_ON       = 0.9,            // V, set below the specified 1.08 V

  // terms
  parameter real CTAT_0       = 0.2912345,      // core loop runs, V(a) - V(s)
  parameter real CTAT_1       = -0.0002509677,
  parameter real R6_TC2       = -1.234568e-123  // sb_trim runs, 1/K^2
) (
  output real vref
);

  assign vref = CTAT_0;

endmodule
