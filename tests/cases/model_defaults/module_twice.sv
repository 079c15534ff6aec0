// ==============================================================================
// module.sv  Reference stand-in with four defaults
// ==============================================================================

module sb_reference #(
  // Defaults: typical corner, from the model bench at tt_27c_1v20 with the
  // extracted core (commit 3b0f189).

  // supply
  parameter real VDD_ON       = 0.9,            // V, set below the specified 1.08 V

  // terms
  parameter real CTAT_0       = 0.2898534,      // core loop runs, V(a) - V(s)
  parameter real CTAT_1       = -0.0002509677,
  parameter real CTAT_0       = 0.3,
  parameter real R6_TC2       = 2.103995e-06    // sb_trim runs, 1/K^2
) (
  output real vref
);

  assign vref = CTAT_0;

endmodule
