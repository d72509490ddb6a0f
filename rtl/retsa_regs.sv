// Register block of the control logic, written and read through the SPI target.
module retsa_regs
  import retsa_pkg::*;
(
  input  logic                   clk,
  input  logic                   reset_n,

  input  logic [6:0]             address,
  input  logic                   write_strobe,
  input  logic [7:0]             write_data,
  output logic [7:0]             read_data,

  output logic                   enable,
  output logic                   research,
  output logic                   fallback,
  output logic                   override,
  output logic [2:0]             override_band,
  output logic [7:0][2:0]        pump_code,
  output logic                   cal_start,

  input  seq_state_t             state,
  input  logic                   locked,
  input  logic [2:0]             band_found,
  input  logic [2:0]             band_used,
  input  logic                   cal_busy,
  input  logic                   cal_done,
  input  logic                   cal_fail,
  input  logic [3:0]             cal_fail_phase,
  input  logic [11:0]            cal_fail_mask,
  input  logic [OFFSET_BITS-1:0] null_code,
  input  logic [4:0]             sweeps,
  input  logic [11:0][5:0]       trim,
  input  logic [EVENTS-1:0]      event_set
);

  logic [EVENTS-1:0] events;
  logic              write_control, write_calibrate, write_events, write_pump;
  logic              unused_write_bit;   // bit 7 is written nowhere

  assign unused_write_bit = write_data[7];

  assign write_control   = write_strobe && address == ADDR_CONTROL;
  assign write_calibrate = write_strobe && address == ADDR_CALIBRATE;
  assign write_events    = write_strobe && address == ADDR_EVENTS;
  assign write_pump      = write_strobe && address[6:4] == PAGE_PUMP && !address[3];

  // CONTROL AND PUMP TABLE
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      enable        <= 1'b1;
      research      <= 1'b1;
      fallback      <= 1'b0;
      override      <= 1'b0;
      override_band <= '0;
      pump_code     <= PUMP_CODE_RESET;
      cal_start     <= 1'b0;
    end else begin
      cal_start <= write_calibrate && write_data[0];

      if (write_control) begin
        enable        <= write_data[0];
        research      <= write_data[1];
        fallback      <= write_data[2];
        override      <= write_data[3];
        override_band <= write_data[6:4];
      end

      if (write_pump) begin
        pump_code[address[2:0]] <= write_data[2:0];
      end
    end
  end

  // STICKY EVENTS
  // An event that arrives with a clearing write is kept.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      events <= '0;
    end else begin
      events <= (events & ~(write_events ? write_data[EVENTS-1:0] : '0)) | event_set;
    end
  end

  // READ
  always_comb begin
    read_data = '0;

    case (address)
      ADDR_CONTROL:   read_data = {1'b0, override_band, override, fallback, research, enable};
      ADDR_STATUS:    read_data = {state, cal_fail, cal_done, cal_busy, locked};
      ADDR_BAND:      read_data = {1'b0, band_used, 1'b0, band_found};
      ADDR_EVENTS:    read_data = 8'(events);
      ADDR_CAL_FAIL:  read_data = {cal_fail, 3'b000, cal_fail_phase};
      ADDR_FAIL_LOW:  read_data = cal_fail_mask[7:0];
      ADDR_FAIL_HIGH: read_data = {4'b0000, cal_fail_mask[11:8]};
      ADDR_NULL:      read_data = 8'(null_code);
      ADDR_SWEEPS:    read_data = {3'b000, sweeps};
      default: begin
        if (address[6:4] == PAGE_PUMP && !address[3]) begin
          read_data = {5'b00000, pump_code[address[2:0]]};
        end else if (address[6:4] == PAGE_TRIM && address[3:0] < 4'd12) begin
          read_data = {2'b00, trim[address[3:0]]};
        end
      end
    endcase
  end

endmodule
