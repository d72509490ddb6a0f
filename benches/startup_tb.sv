`timescale 1ps / 1ps

// Power-up of the control logic from reset release, printing each edge of its analog controls.
module retsa_startup_tb;
  import retsa_pkg::*;

  localparam int HALF_PERIOD = 5000;   // logic clock of a 200 MHz reference, ps
  localparam int AFTER_CYCLES = 64;    // run on past the end of the wait

  logic                   clk_logic = 1'b0;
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

  always #(HALF_PERIOD) clk_logic = !clk_logic;

  // CONTROLS
  // Every change of the analog controls is printed as time in ps and the levels of en, wake,
  // preset, gate, band[2:0] and icp[2:0], each bit a 0 or 1, so that an unknown shows as x.
  logic released = 1'b0;
  logic waiting  = 1'b0;

  task automatic print_controls();
    $display("CONTROLS %0t %b %b %b %b %b %b", $time, en, wake, preset, gate, band, icp);
  endtask

  always @(en, wake, preset, gate, band, icp) begin
    if (released) begin
      print_controls();
    end
  end

  // The wait ends when the sequencer leaves POWERUP.
  always @(dut.seq.state) begin
    if (released && waiting && dut.seq.state != SEQ_POWERUP) begin
      $display("WAIT_END %0t %0d", $time, dut.seq.state);
      waiting = 1'b0;
    end else if (released && dut.seq.state == SEQ_POWERUP) begin
      waiting = 1'b1;
    end
  end

  initial begin
    repeat (4) @(posedge clk_logic);
    @(negedge clk_logic);
    reset_n = 1'b1;
    $display("RELEASE %0t", $time);
    released = 1'b1;
    print_controls();
    repeat (POWERUP_CYCLES + AFTER_CYCLES) @(posedge clk_logic);
    $display("FINISH %0t", $time);
    $finish;
  end

endmodule
