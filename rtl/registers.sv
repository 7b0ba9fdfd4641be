// Register block
module registers
  import fuslo_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  input  logic       wr,
  output logic [7:0] rdata,

  output logic       enable,
  output logic       preset_mode,
  output logic       hold,
  output logic [1:0] gear_override,
  output logic [4:0] preset_coarse,
  output logic [2:0] preset_inter,
  output logic [7:0] preset_fine,
  output gain_t      gain_acquisition,
  output gain_t      gain_middle,
  output gain_t      gain_tracking,
  output logic       clear_loss,

  input  state_t     state,
  input  logic       lock,
  input  logic       loss_seen,
  input  logic       cal_fail,
  input  logic [4:0] coarse,
  input  logic [2:0] inter,
  input  logic [4:0] fine,
  input  logic [MONITOR_WIDTH-1:0] monitor_count,
  input  logic       monitor_valid,
  input  logic       monitor_flag
);

  logic write_clk;

  // Clock the registers only on a write, and in reset
  clock_gate write_gate (
    .clk       (clk),
    .enable    (wr || !rst_n),
    .gated_clk (write_clk)
  );

  // Write on ref_clk
  always_ff @(posedge write_clk or negedge rst_n) begin
    if (!rst_n) begin
      enable           <= 1'b1;
      preset_mode      <= 1'b0;
      hold             <= 1'b0;
      gear_override    <= 2'd0;
      preset_coarse    <= 5'(START_COARSE);
      preset_inter     <= 3'(START_INTER);
      preset_fine      <= 8'(START_FINE << 3);
      gain_acquisition <= GAIN_ACQUISITION;
      gain_middle      <= GAIN_MIDDLE;
      gain_tracking    <= GAIN_TRACKING;
    end else begin
      case (addr)
        ADDR_CONTROL:        {gear_override, hold, preset_mode, enable} <= wdata[4:0];
        ADDR_PRESET_COARSE:  preset_coarse <= wdata[4:0];
        ADDR_PRESET_INTER:   preset_inter <= wdata[2:0];
        ADDR_PRESET_FINE:    preset_fine <= wdata;
        ADDR_ACQUISITION_KP: {gain_acquisition.kp_minor, gain_acquisition.kp_major} <= wdata;
        ADDR_ACQUISITION_KI: gain_acquisition.ki <= wdata[3:0];
        ADDR_MIDDLE_KP:      {gain_middle.kp_minor, gain_middle.kp_major} <= wdata;
        ADDR_MIDDLE_KI:      gain_middle.ki <= wdata[3:0];
        ADDR_TRACKING_KP:    {gain_tracking.kp_minor, gain_tracking.kp_major} <= wdata;
        ADDR_TRACKING_KI:    gain_tracking.ki <= wdata[3:0];
        default:             ;
      endcase
    end
  end

  // Clear the loss flag by writing one to its status bit
  assign clear_loss = wr && addr == ADDR_STATUS && wdata[4];

  // Form read-back words
  // Icarus sensitises a combinational process to the whole vector of any part
  // select in it, and warns, so the selects sit in continuous assignments.
  logic [7:0] acquisition_kp, acquisition_ki, middle_kp, middle_ki, tracking_kp, tracking_ki;
  assign acquisition_kp = {gain_acquisition.kp_minor, gain_acquisition.kp_major};
  assign acquisition_ki = {4'b0, gain_acquisition.ki};
  assign middle_kp = {gain_middle.kp_minor, gain_middle.kp_major};
  assign middle_ki = {4'b0, gain_middle.ki};
  assign tracking_kp = {gain_tracking.kp_minor, gain_tracking.kp_major};
  assign tracking_ki = {4'b0, gain_tracking.ki};
  logic [7:0] monitor_low, monitor_high;
  assign monitor_low = monitor_count[7:0];
  assign monitor_high = 8'(monitor_count[MONITOR_WIDTH-1:8]);

  // Read back
  always_comb begin
    case (addr)
      ADDR_CONTROL:        rdata = {3'b0, gear_override, hold, preset_mode, enable};
      ADDR_PRESET_COARSE:  rdata = {3'b0, preset_coarse};
      ADDR_PRESET_INTER:   rdata = {5'b0, preset_inter};
      ADDR_PRESET_FINE:    rdata = preset_fine;
      ADDR_ACQUISITION_KP: rdata = acquisition_kp;
      ADDR_ACQUISITION_KI: rdata = acquisition_ki;
      ADDR_MIDDLE_KP:      rdata = middle_kp;
      ADDR_MIDDLE_KI:      rdata = middle_ki;
      ADDR_TRACKING_KP:    rdata = tracking_kp;
      ADDR_TRACKING_KI:    rdata = tracking_ki;
      ADDR_STATUS:         rdata = {monitor_valid, monitor_flag, cal_fail, loss_seen, lock, state};
      ADDR_COARSE:         rdata = {3'b0, coarse};
      ADDR_INTER:          rdata = {5'b0, inter};
      ADDR_FINE:           rdata = {3'b0, fine};
      ADDR_MONITOR_LOW:    rdata = monitor_low;
      ADDR_MONITOR_HIGH:   rdata = monitor_high;
      default:             rdata = 8'd0;
    endcase
  end

endmodule
