// Counts of the start-up and lock logic, in reference cycles unless a name says otherwise.
package ribspur_pkg;

  // SEQUENCE
  localparam int BIAS_CYCLES = 50;
  localparam int DLL_CYCLES = 100;             // the DLL locks within 0.64 us at the corners

  // BAND SEARCH
  localparam int BAND_BITS = 4;
  localparam int BAND_SETTLE_CYCLES = 8;       // a band change while force holds the filter
  localparam int FORCE_SETTLE_CYCLES = 50;     // force after the pump ran: 0.41 us to 5 mV at ss
  localparam int BAND_WINDOW_CYCLES = 64;
  localparam int BAND_LAST_WINDOW_CYCLES = 160;
  localparam int BAND_REACH_COUNTS = 8;        // quarter feedback cycles in the last window

  // PLL
  localparam int RELEASE_CYCLES = 2;
  localparam int PULL_IN_CYCLES = 30;          // from the release to the first lock window
  localparam int LOCK_WINDOW_CYCLES = 75;
  localparam int LOCK_WINDOWS = 4;
  localparam int DRIFT_CYCLES = 150;
  localparam int DRIFT_COUNTS = 2;             // quarter feedback cycles
  localparam int PLL_TIMEOUT_CYCLES = 342;     // just past the fourth window's judgement
  localparam int BAND_RETRIES = 1;
  localparam int PAIRING_RETRIES = 1;          // for the whole lock, not a band

  // TRIM
  localparam int TRIM_BITS = 5;
  localparam int TRIM_SETTLE_CYCLES = 4;
  localparam int TRIM_INTEGRATE_CYCLES = 16;

  // LOCK DETECTOR AND FEEDBACK HANDSHAKE
  localparam int LATE_HISTORY_CYCLES = 8;
  localparam int LATE_LIMIT = 2;
  localparam int FB_TIMEOUT_CYCLES = 150;      // two lock windows
  localparam int COUNT_BITS = 12;              // feedback cycles

  // PFD RELEASE
  // Release offset from the feedback's lateness behind the reference (3 - fine): T/2 for
  // lateness bins 0 and 3, 3T/4 for bin 1, T/4 for bin 2.
  function automatic logic [1:0] release_offset(input logic [1:0] quarters_since_rise);
    case (quarters_since_rise)
      2'd2:    return 2'd3;
      2'd1:    return 2'd1;
      default: return 2'd2;
    endcase
  endfunction

  typedef enum logic [3:0] {
    S_RESET     = 4'd0,
    S_BIAS      = 4'd1,
    S_DLL       = 4'd2,
    S_BAND      = 4'd3,
    S_PLL       = 4'd4,
    S_TRIM      = 4'd5,
    S_LOCKED    = 4'd6,
    S_BAND_FAIL = 4'd7,
    S_PLL_FAIL  = 4'd8
  } state_t;

endpackage
