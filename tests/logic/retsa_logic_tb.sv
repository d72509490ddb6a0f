`timescale 1ps / 1ps

// Logic bench top: the control logic on a clock that stops with the reference.
module retsa_logic_tb;
  import retsa_pkg::*;

  logic                   clk_logic = 1'b0;
  logic                   clock_run = 1'b0;
  logic [31:0]            half_period = 32'd6000;  // one reference period, ps
  logic                   reset_n   = 1'b0;
  logic                   spi_sclk  = 1'b0;
  logic                   spi_csn   = 1'b1;
  logic                   spi_mosi  = 1'b0;
  logic                   spi_miso;
  logic                   en, wake, preset, gate, start;
  logic [2:0]             band, icp;
  logic                   refok     = 1'b1;
  logic                   early     = 1'b0;
  logic                   lockok    = 1'b0;
  logic [11:0][5:0]       trim;
  logic [3:0]             msel, rsel;
  logic                   zero, run, rst, cmpclk;
  logic [OFFSET_BITS-1:0] os;
  logic                   cmpp      = 1'b0;
  logic                   cmpn      = 1'b1;

  retsa_ctrl dut (.*);

  // One vector for the bench to read each cycle, the sequencer's and calibration's state with it
  wire [38:0] watch = {dut.seq.state, dut.cal.sweeps, dut.cal.sweeping, dut.cal.busy,
                       en, wake, preset, gate, start, band, icp, msel, rsel, zero, run, rst, cmpclk, os};

  // A stopped clock finishes its high half and then stays low.
  always begin
    #(half_period);
    if (clock_run || clk_logic) begin
      clk_logic = !clk_logic;
    end
  end

endmodule
