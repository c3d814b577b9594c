// ctrl register block, 8-bit synchronous bus in the clk domain
module ctrl_regs (
  input  logic        clk,
  input  logic        rst,
  input  logic [3:0]  addr,
  input  logic [7:0]  wdata,
  input  logic        we,
  output logic [7:0]  rdata,

  output logic        start,
  output logic        auto_cal,
  output logic        relock_en,
  output logic        pd_req,
  output logic [4:0]  m,
  output logic [3:0]  band_ovr,
  output logic [4:0]  pump_ovr,
  output logic [2:0]  count_sel,

  input  logic [3:0]  band,
  input  logic [4:0]  icp,
  input  logic        locked,
  input  logic        lol,
  input  logic        cal_done,
  input  logic        cal_fail,
  input  logic [3:0]  state,
  input  logic [1:0]  relocks,
  input  logic        margin_short,
  input  logic [3:0]  search,
  input  logic [13:0] count,
  input  logic [7:0]  losses,
  output logic        losses_clear
);

  localparam logic [3:0] A_CONTROL  = 4'd0;
  localparam logic [3:0] A_M        = 4'd1;
  localparam logic [3:0] A_BAND_OVR = 4'd2;
  localparam logic [3:0] A_PUMP_OVR = 4'd3;
  localparam logic [3:0] A_BAND     = 4'd4;
  localparam logic [3:0] A_PUMP     = 4'd5;
  localparam logic [3:0] A_STATUS   = 4'd6;
  localparam logic [3:0] A_SELECT   = 4'd7;
  localparam logic [3:0] A_COUNT_LO = 4'd8;
  localparam logic [3:0] A_COUNT_HI = 4'd9;
  localparam logic [3:0] A_RELOCKS  = 4'd10;
  localparam logic [3:0] A_SEARCH   = 4'd11;
  localparam logic [3:0] A_LOSSES   = 4'd12;

  // a write of any value to losses clears it
  assign losses_clear = we && addr == A_LOSSES;

  // M below 8 would give P < 4, which pcnt can't load
  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      start     <= 1'b0;
      auto_cal  <= 1'b1;
      relock_en <= 1'b1;
      pd_req    <= 1'b0;
      m         <= 5'd16;
      band_ovr  <= 4'd7;
      pump_ovr  <= 5'd24;
      count_sel <= 3'd0;
    end else begin
      start <= 1'b0;
      if (we) begin
        case (addr)
          A_CONTROL: begin
            start     <= wdata[0];
            auto_cal  <= wdata[1];
            relock_en <= wdata[2];
            pd_req    <= wdata[3];
          end
          A_M:        m <= (wdata[4:0] < 5'd8) ? 5'd8 : wdata[4:0];
          A_BAND_OVR: band_ovr <= wdata[3:0];
          A_PUMP_OVR: pump_ovr <= wdata[4:0];
          A_SELECT:   count_sel <= wdata[2:0];
          default: ;
        endcase
      end
    end
  end

  always_comb begin
    case (addr)
      A_CONTROL:  rdata = {4'd0, pd_req, relock_en, auto_cal, 1'b0};
      A_M:        rdata = {3'd0, m};
      A_BAND_OVR: rdata = {4'd0, band_ovr};
      A_PUMP_OVR: rdata = {3'd0, pump_ovr};
      A_BAND:     rdata = {4'd0, band};
      A_PUMP:     rdata = {3'd0, icp};
      A_STATUS:   rdata = {state, cal_fail, cal_done, lol, locked};
      A_SELECT:   rdata = {5'd0, count_sel};
      A_COUNT_LO: rdata = count[7:0];
      A_COUNT_HI: rdata = {2'd0, count[13:8]};
      A_RELOCKS:  rdata = {5'd0, margin_short, relocks};
      A_SEARCH:   rdata = {4'd0, search};
      A_LOSSES:   rdata = losses;
      default:    rdata = 8'd0;
    endcase
  end

endmodule
