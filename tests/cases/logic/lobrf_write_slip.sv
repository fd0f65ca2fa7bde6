// ============================================================================
// lobrf_write_slip.sv  write slip of the stand-in model
// ============================================================================

// Placed ahead of lobrf_standin.sv on the command line, so the stand-in
// also writes at edges where ready is low.
`define LOBRF_STANDIN_WRITE_SLIP
