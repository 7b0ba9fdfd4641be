// Filter and modulator bench
`timescale 1ns / 1ps
module filter_bench;
  import fuslo_pkg::*;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic bb_up = 1'b0;
  logic load = 1'b0;
  logic hold = 1'b0;
  logic freeze = 1'b0;
  logic [7:0] preset = '0;
  logic [1:0] gear_select = '0;
  logic [LEVEL_WIDTH-1:0] integrator;
  logic [LEVEL_WIDTH-1:RESIDUE_LSB] up_level, down_level, held_level, level, level_sampled;
  logic filter_hold;
  logic [4:0] code;
  logic [30:0] thermometer_code;
  gain_t gain_acquisition, gain_middle, gain_tracking;

  int stimulus, status, cycle;
  int bb_value, load_value, hold_value, gear_value, preset_value, freeze_value;
  string stimulus_path;

  assign gain_acquisition = GAIN_ACQUISITION;
  assign gain_middle      = GAIN_MIDDLE;
  assign gain_tracking    = GAIN_TRACKING;

  pi_filter filter (
    .clk              (clk),
    .rst_n            (rst_n),
    .bb_up            (bb_up),
    .load             (load || hold),
    .freeze           (freeze),
    .load_value       (widen_preset(preset)),
    .gear             (gear_t'(gear_select)),
    .gain_acquisition (gain_acquisition),
    .gain_middle      (gain_middle),
    .gain_tracking    (gain_tracking),
    .integrator       (integrator),
    .up_level         (up_level),
    .down_level       (down_level),
    .held_level       (held_level),
    .hold             (filter_hold)
  );

  // Select the level's top bits as the modulator does
  localparam logic [LEVEL_WIDTH-1:RESIDUE_LSB] LEVEL_MAX = (31 << RESIDUE_WIDTH) - 1;
  assign level = filter_hold ? (held_level > LEVEL_MAX ? LEVEL_MAX : held_level)
                             : bb_up ? up_level : down_level;

  dsm modulator (
    .clk        (clk),
    .rst_n      (rst_n),
    .bb_up      (bb_up),
    .hold       (filter_hold),
    .up_level   (up_level),
    .down_level (down_level),
    .held_level (held_level),
    .code       (code)
  );

  thermometer encoder (
    .code             (code),
    .thermometer_code (thermometer_code)
  );

  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus_path))
      $fatal(1, "no +stimulus file");
    stimulus = $fopen(stimulus_path, "r");
    if (stimulus == 0)
      $fatal(1, "cannot open %s", stimulus_path);

    // Pulse reset between edges
    // Assert it after time zero, since a variable initialised low never gives the negedge.
    #1 rst_n = 1'b0;
    #2 rst_n = 1'b1;

    // Apply one line a cycle, sample the level just before the edge
    cycle = 0;
    while (!$feof(stimulus)) begin
      status = $fscanf(stimulus, "%d %d %d %d %d %d\n", bb_value, load_value, hold_value,
                       gear_value, preset_value, freeze_value);
      if (status != 6)
        break;
      bb_up = bb_value[0];
      load = load_value[0];
      hold = hold_value[0];
      gear_select = gear_value[1:0];
      preset = preset_value[7:0];
      freeze = freeze_value[0];
      #4 level_sampled = level;
      clk = 1'b1;
      #1 $display("%0d %0d %0d %0d %0d", cycle, integrator, level_sampled, code,
                  $countones(thermometer_code));
      #3 clk = 1'b0;
      cycle++;
    end
    $fclose(stimulus);
    $finish;
  end

endmodule
