// Register block on its own clock, with toggle-handshake crossings to ckr
//
// Writes land in the register-clock copy at once. Whenever that copy differs
// from what ckr last took, it is frozen in a holding register and a request
// toggle is sent, and ckr takes the whole holding register when it sees the
// toggle change, so every field crosses together. Status comes back the same
// way. Lock and reference loss cross as single bits, so they stay current
// while ckr is stopped.
module registers (
  input  logic         reg_clk,
  input  logic         ckr,
  input  logic         rst_n,
  input  logic         ckr_rst_n,
  input  logic         reg_write,
  input  logic [3:0]   reg_address,
  input  logic [15:0]  reg_wdata,
  output logic [15:0]  reg_rdata,
  output logic         reg_busy,

  // ckr domain
  output logic [5:0]   fcw_register,
  output logic         fcw_select,
  output logic         mode_force,
  output logic [1:0]   forced_gear,
  output logic [7:0]   pvt_override,
  output logic [8:0]   acq_override,
  output logic [7:0]   trk_override,
  output logic [5:0][11:0] trims,
  input  logic [3:0]   losses,
  input  logic         cal_fail,
  input  logic [1:0]   mode,
  input  logic [15:0]  kdco_ratio,
  input  logic [15:0]  kdco_track,

  // ckr domain, but read as single bits
  input  logic         lock_held,
  input  logic         ref_lost
);

  localparam int CONFIG_BITS = 6 + 1 + 1 + 2 + 8 + 9 + 8 + 6 * 12;
  localparam int STATUS_BITS = 4 + 1 + 2 + 16 + 16;
  localparam logic [11:0] ONE = 12'd256;
  localparam logic [CONFIG_BITS-1:0] DEFAULTS = {6'd32, 1'b0, 1'b0, 2'd0, 8'd0, 9'd0, 8'd0, {6{ONE}}};

  // Register addresses
  localparam logic [3:0] CONTROL      = 4'd0;
  localparam logic [3:0] PVT_OVERRIDE = 4'd1;
  localparam logic [3:0] ACQ_OVERRIDE = 4'd2;
  localparam logic [3:0] TRK_OVERRIDE = 4'd3;
  localparam logic [3:0] GAIN_FIRST   = 4'd4;
  localparam logic [3:0] STATUS       = 4'd10;
  localparam logic [3:0] KDCO_RATIO   = 4'd11;
  localparam logic [3:0] KDCO_TRACK   = 4'd12;

  // Reset release synchronised to reg_clk
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge reg_clk or negedge rst_n)
    if (!rst_n)
      reset_sync <= '0;
    else
      reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // Register-clock copy
  logic [15:0] control;
  logic [15:0] pvt_field, acq_field, trk_field;
  logic [5:0][11:0] trim_field;
  logic [CONFIG_BITS-1:0] live, hold;
  logic [2:0]  request_sync;
  logic        request_seen;

  assign live = {control[5:0], control[6], control[7], control[9:8], pvt_field[15], pvt_field[6:0],
                 acq_field[15], acq_field[7:0], trk_field[15], trk_field[6:0],
                 trim_field};

  always_ff @(posedge reg_clk or negedge reset_n)
    if (!reset_n) begin
      control       <= 16'd32;
      pvt_field     <= '0;
      acq_field     <= '0;
      trk_field     <= '0;
      trim_field    <= {6{ONE}};
    end else if (reg_write) begin
      case (reg_address)
        CONTROL:      control   <= reg_wdata;
        PVT_OVERRIDE: pvt_field <= reg_wdata;
        ACQ_OVERRIDE: acq_field <= reg_wdata;
        TRK_OVERRIDE: trk_field <= reg_wdata;
        default:
          if (reg_address >= GAIN_FIRST && reg_address < GAIN_FIRST + 4'd6)
            trim_field[3'(reg_address - GAIN_FIRST)] <= reg_wdata[11:0];
      endcase
    end

  // Configuration crossing, request side
  logic       request;
  logic [1:0] ack_sync;

  assign reg_busy = ack_sync[1] != request || live != hold;

  always_ff @(posedge reg_clk or negedge reset_n)
    if (!reset_n) begin
      request  <= 1'b0;
      ack_sync <= '0;
      hold     <= DEFAULTS;
    end else begin
      ack_sync <= {ack_sync[0], request_seen};
      if (ack_sync[1] == request && live != hold) begin
        hold    <= live;
        request <= ~request;
      end
    end

  // Configuration crossing, ckr side
  logic [CONFIG_BITS-1:0] taken;

  assign request_seen = request_sync[2];

  always_ff @(posedge ckr or negedge ckr_rst_n)
    if (!ckr_rst_n) begin
      request_sync <= '0;
      taken        <= DEFAULTS;
    end else begin
      request_sync <= {request_sync[1:0], request};
      if (request_sync[2] != request_sync[1])
        taken <= hold;
    end

  assign {fcw_register, fcw_select, mode_force, forced_gear, pvt_override, acq_override, trk_override,
          trims} = taken;

  // Status crossing, ckr side
  logic [STATUS_BITS-1:0] status_live, status_hold;
  logic                   status_request;
  logic [1:0]             status_ack_sync;
  logic                   status_ack;
  logic [2:0]             status_sync;

  assign status_live = {losses, cal_fail, mode, kdco_ratio, kdco_track};

  always_ff @(posedge ckr or negedge ckr_rst_n)
    if (!ckr_rst_n) begin
      status_hold     <= '0;
      status_request  <= 1'b0;
      status_ack_sync <= '0;
    end else begin
      status_ack_sync <= {status_ack_sync[0], status_ack};
      if (status_ack_sync[1] == status_request && status_live != status_hold) begin
        status_hold    <= status_live;
        status_request <= ~status_request;
      end
    end

  // Status crossing, register side
  logic [STATUS_BITS-1:0] status;
  logic [1:0]             lock_sync;
  logic [1:0]             lost_sync;

  assign status_ack = status_sync[2];

  always_ff @(posedge reg_clk or negedge reset_n)
    if (!reset_n) begin
      status_sync <= '0;
      status      <= '0;
      lock_sync   <= '0;
      lost_sync   <= '0;
    end else begin
      status_sync <= {status_sync[1:0], status_request};
      if (status_sync[2] != status_sync[1])
        status <= status_hold;
      lock_sync <= {lock_sync[0], lock_held};
      lost_sync <= {lost_sync[0], ref_lost};
    end

  // Read
  logic        lock_read;
  logic        lost_read;
  logic [3:0]  losses_read;
  logic        cal_fail_read;
  logic [1:0]  mode_read;
  logic [15:0] ratio_read, track_read;

  assign {losses_read, cal_fail_read, mode_read, ratio_read, track_read} = status;
  assign lost_read = lost_sync[1];
  assign lock_read = lock_sync[1] && !lost_sync[1];

  always_comb begin
    reg_rdata = '0;
    case (reg_address)
      CONTROL:      reg_rdata = control;
      PVT_OVERRIDE: reg_rdata = pvt_field;
      ACQ_OVERRIDE: reg_rdata = acq_field;
      TRK_OVERRIDE: reg_rdata = trk_field;
      STATUS:       reg_rdata = {7'd0, losses_read, lost_read, mode_read, cal_fail_read, lock_read};
      KDCO_RATIO:   reg_rdata = ratio_read;
      KDCO_TRACK:   reg_rdata = track_read;
      default:
        if (reg_address >= GAIN_FIRST && reg_address < GAIN_FIRST + 4'd6)
          reg_rdata = {4'd0, trim_field[3'(reg_address - GAIN_FIRST)]};
    endcase
  end

endmodule
