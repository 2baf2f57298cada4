module regs
  import lulsa_pkg::*;
(
  input  logic                  clk,
  input  logic                  rst_n,

  // bus
  input  logic [1:0]            addr,
  input  logic [15:0]           wdata,
  input  logic                  we,
  output logic [15:0]           rdata,

  // control
  output logic                  enable,
  output logic                  restart,
  output logic                  band_override,
  output logic [BAND_BITS-1:0]  band_value,

  // status
  input  logic [BAND_BITS-1:0]  band,
  input  logic                  locked,
  input  logic                  lol,
  input  logic                  lor,
  input  logic                  cal_fail,
  input  state_t                state,
  input  logic [COUNT_BITS-1:0] count
);

  localparam logic [1:0] CTRL = 2'd0;
  localparam logic [1:0] BAND = 2'd1;
  localparam logic [1:0] STATUS = 2'd2;
  localparam logic [1:0] COUNT = 2'd3;

  logic unused_wdata;
  assign unused_wdata = ^wdata[15:BAND_BITS];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      enable <= 1'b1;
      restart <= 1'b0;
      band_override <= 1'b0;
      band_value <= '0;
      rdata <= '0;
    end else begin
      restart <= we && addr == CTRL && wdata[1];
      if (we && addr == CTRL) begin
        enable <= wdata[0];
        band_override <= wdata[2];
      end
      if (we && addr == BAND)
        band_value <= wdata[BAND_BITS-1:0];

      case (addr)
        CTRL:    rdata <= {13'd0, band_override, 1'b0, enable};
        BAND:    rdata <= {13'd0, band};
        STATUS:  rdata <= {8'd0, state, cal_fail, lor, lol, locked};
        COUNT:   rdata <= {3'd0, count};
        default: rdata <= '0;
      endcase
    end

endmodule
