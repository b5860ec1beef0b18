// PLL control constants

package pll_pkg;

  // Sequencer timing, in reference cycles
  localparam int BIAS_CYCLES      = 200;
  localparam int SETTLE_CYCLES    = 16;
  localparam int SEARCH_WINDOW    = 32;
  localparam int LOCK_WINDOW      = 16;
  localparam int LOCK_WINDOWS     = 3;
  localparam int ACQUIRE_TIMEOUT  = 256;
  localparam int BAND_STEPS       = 2;
  localparam int PRE_PULSE_CYCLES = 4;

  // Trim. After an acquisition the search waits TRIM_TAIL cycles more for the loop's settling
  // tail; a start in acquire begins settled and skips it.
  localparam int TRIM_SAMPLES     = 16;
  localparam int TRIM_SETTLE      = 16;
  localparam int TRIM_SETTLE_STEP = 8;
  localparam int TRIM_TAIL        = 80;

  // Watchdog, in feedback edges
  localparam int WATCHDOG_EDGES   = 10;

  // Divider ratio
  localparam logic [4:0] N_MIN     = 5'd10;
  localparam logic [4:0] N_MAX     = 5'd16;
  localparam logic [4:0] N_DEFAULT = 5'd13;

  // Register addresses
  localparam logic [3:0] ADDR_CTRL     = 4'd0;
  localparam logic [3:0] ADDR_NDIV     = 4'd1;
  localparam logic [3:0] ADDR_BAND     = 4'd2;
  localparam logic [3:0] ADDR_TRIM     = 4'd3;
  localparam logic [3:0] ADDR_STATUS   = 4'd4;
  localparam logic [3:0] ADDR_COUNT    = 4'd5;
  localparam logic [3:0] ADDR_ICPSCALE = 4'd6;

  function automatic logic n_valid(input logic [7:0] value);
    return value >= {3'b000, N_MIN} && value <= {3'b000, N_MAX};
  endfunction

  // Replace an out-of-range strap by the nominal ratio
  function automatic logic [4:0] n_or_default(input logic [4:0] value);
    return n_valid({3'b000, value}) ? value : N_DEFAULT;
  endfunction

endpackage
