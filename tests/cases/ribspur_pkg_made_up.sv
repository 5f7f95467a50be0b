// Made up for tests/test_coldlock.py, not the RTL: counts in the plan's budget, in reference cycles.
package ribspur_pkg;
  localparam int BIAS_CYCLES = 50;
  localparam int DLL_CYCLES = 200;
  localparam int BAND_BITS = 4;
  localparam int BAND_SETTLE_CYCLES = 20;
  localparam int FORCE_SETTLE_CYCLES = 60;
  localparam int BAND_WINDOW_CYCLES = 120;
  localparam int BAND_LAST_WINDOW_CYCLES = 150;
  localparam int PULL_IN_CYCLES = 30;
  localparam int LOCK_WINDOW_CYCLES = 85;
  localparam int LOCK_WINDOWS = 4;
  localparam int DRIFT_CYCLES = 150;
  localparam int DRIFT_COUNTS = 2;
  localparam int PLL_TIMEOUT_CYCLES = 600;
  localparam int BAND_RETRIES = 1;
  localparam int PAIRING_RETRIES = 1;
  localparam int TRIM_BITS = 5;
  localparam int TRIM_SETTLE_CYCLES = 8;
  localparam int TRIM_INTEGRATE_CYCLES = 18;
  localparam int RELEASE_CYCLES = 4;
  localparam int FB_TIMEOUT_CYCLES = 300;
endpackage
