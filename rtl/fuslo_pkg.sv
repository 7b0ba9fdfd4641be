// Loop logic package
package fuslo_pkg;

  // Fine integrator format
  localparam int FRACTION = 14;
  localparam int LEVEL_WIDTH = 5 + FRACTION;

  // Start-up codes
  localparam int START_COARSE = 16;
  localparam int START_INTER = 1;
  localparam int START_FINE = 16;
  localparam int STARTUP_CYCLES = 128;

  // Coarse search codes
  // The coarse search runs at the bottom of each coarse code's range, so that a code read as
  // slow can always be tuned up to the target by the intermediate and fine banks. Only the
  // overlap of adjacent coarse ranges must then exceed one count of the search window.
  localparam int COARSE_SEARCH_INTER = 0;
  localparam int COARSE_SEARCH_FINE = 16;

  // Frequency counts on div8, four counts a reference cycle at 4.000 GHz
  localparam int COUNTS_PER_CYCLE = 4;
  localparam int SEARCH_SETTLE_CYCLES = 4;
  localparam int COARSE_WINDOW = 256;
  localparam int INTER_WINDOW = 512;
  // The frequency window in track is the monitor's sum of four sub-windows
  localparam int FREQUENCY_WINDOW = 1024;
  localparam int FREQUENCY_LIMIT = 3;

  // Divider reset ahead of acquire
  localparam int DIVIDER_RESET_CYCLES = 2;

  // Retune after a frequency step in track
  // One count of the 256-cycle window is 3.9 MHz, taken as 9/8 of an inter step.
  localparam int RETUNE_WINDOW = 256;
  localparam int RETUNE_COUNT_MAX = 15;

  // Gear sequence
  localparam int ACQUIRE_TIMEOUT = 1024;
  localparam int MIDDLE_CYCLES = 256;

  // Lock and loss of lock on bb_up
  localparam int LOCK_WINDOW = 64;
  localparam int LOCK_LIMIT = 16;
  localparam int LOCK_WINDOWS = 2;
  localparam int LOCK_COUNT_LIMIT = 2;
  localparam int LOSS_WINDOW = 256;
  localparam int LOSS_LIMIT = 128;
  localparam int HISTORY_CLEAR_CYCLES = 4096;

  // Frequency monitor, a sliding sum of four 256-cycle counts
  localparam int MONITOR_SUBWINDOW = 256;
  localparam int MONITOR_SUBWINDOWS = 4;
  localparam int MONITOR_LIMIT = 20;
  localparam int MONITOR_WIDTH = 14;

  // Bank hand-off and the inter-to-fine ratio, in fine LSB
  localparam int HANDOFF_LOW = 2;
  localparam int HANDOFF_HIGH = 29;
  localparam int HANDOFF_CYCLES = 16;
  localparam int RATIO_NOMINAL = 7;

  // Coarse hand-off
  // Until it is measured, the coarse step is taken as 21 quarters of the measured inter step. A
  // measurement is only made where the nominal step leaves the fine code this far from either end.
  localparam int COARSE_QUARTERS = 21;
  localparam int COARSE_MARGIN = 6;
  localparam int COARSE_WIDTH = LEVEL_WIDTH + 2;
  localparam int PLAN_WIDTH = LEVEL_WIDTH + 4;

  typedef enum logic [1:0] {
    GEAR_ACQUISITION,
    GEAR_MIDDLE,
    GEAR_TRACKING
  } gear_t;

  typedef enum logic [2:0] {
    STATE_STARTUP,
    STATE_COARSE,
    STATE_INTER,
    STATE_ACQUIRE,
    STATE_TRACK,
    STATE_CAL_FAIL
  } state_t;

  // Gains as right shifts of one fine LSB. A shift of 15 or more drops the
  // term, which is how a single-term Kp is written.
  typedef struct packed {
    logic [3:0] kp_major;
    logic [3:0] kp_minor;
    logic [3:0] ki;
  } gain_t;

  // Gear table as kp_major, kp_minor, ki
  localparam logic [11:0] GAIN_ACQUISITION = {4'd0, 4'd15, 4'd3};
  localparam logic [11:0] GAIN_MIDDLE      = {4'd2, 4'd15, 4'd6};
  localparam logic [11:0] GAIN_TRACKING    = {4'd5, 4'd6, 4'd11};

  // Integrator bit of the tracking gear's integral step
  // In tracking every level is a whole number of it, so the bits below it stay zero and are gated.
  localparam int TRACKING_BIT = FRACTION - int'(GAIN_TRACKING[3:0]);

  // Modulator residue bits
  // The levels' bits below RESIDUE_LSB are dropped there, and the integrator keeps its full width.
  // A proportional shift of up to six is a whole number of residue steps.
  localparam int RESIDUE_WIDTH = 6;
  localparam int RESIDUE_LSB = FRACTION - RESIDUE_WIDTH;

  // Register addresses
  localparam logic [3:0] ADDR_CONTROL        = 4'd0;
  localparam logic [3:0] ADDR_PRESET_COARSE  = 4'd1;
  localparam logic [3:0] ADDR_PRESET_INTER   = 4'd2;
  localparam logic [3:0] ADDR_PRESET_FINE    = 4'd3;
  localparam logic [3:0] ADDR_ACQUISITION_KP = 4'd4;
  localparam logic [3:0] ADDR_ACQUISITION_KI = 4'd5;
  localparam logic [3:0] ADDR_MIDDLE_KP      = 4'd6;
  localparam logic [3:0] ADDR_MIDDLE_KI      = 4'd7;
  localparam logic [3:0] ADDR_TRACKING_KP    = 4'd8;
  localparam logic [3:0] ADDR_TRACKING_KI    = 4'd9;
  localparam logic [3:0] ADDR_STATUS         = 4'd10;
  localparam logic [3:0] ADDR_COARSE         = 4'd11;
  localparam logic [3:0] ADDR_INTER          = 4'd12;
  localparam logic [3:0] ADDR_FINE           = 4'd13;
  localparam logic [3:0] ADDR_MONITOR_LOW    = 4'd14;
  localparam logic [3:0] ADDR_MONITOR_HIGH   = 4'd15;

  // Widen a 5.3 fine preset to the integrator format, saturated at 31.0
  function automatic logic [LEVEL_WIDTH-1:0] widen_preset(input logic [7:0] preset);
    if (preset > 8'd248)
      return LEVEL_WIDTH'(31 << FRACTION);
    return {preset, 11'b0};
  endfunction

endpackage
