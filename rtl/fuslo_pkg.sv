// Loop logic package
package fuslo_pkg;

  localparam int FRACTION = 14;
  localparam int LEVEL_WIDTH = 5 + FRACTION;

  typedef enum logic [1:0] {
    GEAR_ACQUISITION,
    GEAR_MIDDLE,
    GEAR_TRACKING
  } gear_t;

  typedef enum logic [2:0] {
    STATE_PRESET,
    STATE_ACQUIRE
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
  localparam logic [11:0] GAIN_TRACKING    = {4'd5, 4'd6,  4'd11};

endpackage
