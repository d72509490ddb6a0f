`timescale 1ns / 1ps

// Reset test: every output bit of retsa_ctrl must be known from reset on.
module retsa_reset_tb;
  import retsa_pkg::*;

  localparam int RESET_CYCLES = 10;
  localparam int AFTER_CYCLES = 2000;

  logic                   clk_logic = 1'b0;
  logic                   reset_n   = 1'b1;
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

  // OUTPUTS UNDER TEST
  // The port list of retsa_ctrl is compared with this one by the driver.
  `define RESET_TB_OUTPUTS {spi_miso, en, wake, preset, gate, start, band, icp, trim, \
                           msel, rsel, zero, run, rst, cmpclk, os}

  wire [$bits(`RESET_TB_OUTPUTS)-1:0] outputs = `RESET_TB_OUTPUTS;

  logic [$bits(outputs)-1:0] unknown = '0;
  logic                      checking = 1'b0;
  int                        count;

  always #5 clk_logic = !clk_logic;   // 100 MHz, the fastest logic clock

  always @(negedge clk_logic) begin
    if (checking) begin
      for (int i = 0; i < $bits(outputs); i++) begin
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
          unknown[i] = 1'b1;
        end
      end
    end
  end

  initial begin
    // Clock first, so that the flip-flops start unknown.
    repeat (4) @(posedge clk_logic);
    #2 reset_n = 1'b0;
    #1 checking = 1'b1;
    repeat (RESET_CYCLES) @(posedge clk_logic);
    #2 reset_n = 1'b1;
    repeat (AFTER_CYCLES) @(posedge clk_logic);
    @(negedge clk_logic);
    #1 checking = 1'b0;

    count = 0;
    for (int i = 0; i < $bits(outputs); i++) begin
      if (unknown[i]) begin
        count++;
        $display("unknown output bit %0d, counting spi_miso as bit 0", $bits(outputs) - 1 - i);
      end
    end
    $display("unknown_outputs = %0d", count);
    $display("checked_outputs = %0d", $bits(outputs));
    $finish;
  end

endmodule
