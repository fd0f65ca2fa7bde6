// ============================================================================
// lobrf_ready_slip.sv  ready slip of the stand-in model
// ============================================================================

// Placed ahead of lobrf_standin.sv on the command line, so the stand-in's
// ready pin follows the sequencer one rising edge late.
`define LOBRF_STANDIN_READY_SLIP
