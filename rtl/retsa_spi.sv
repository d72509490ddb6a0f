// SPI mode 0 target, sampled in the logic clock, with 16-bit frames.
module retsa_spi (
  input  logic       clk,
  input  logic       reset_n,

  input  logic       sclk,
  input  logic       csn,
  input  logic       mosi,
  output logic       miso,

  output logic [6:0] address,
  output logic       write_strobe,
  output logic [7:0] write_data,
  input  logic [7:0] read_data
);

  logic sclk_sync, csn_sync, mosi_sync;
  logic sclk_last;
  logic sclk_rise, sclk_fall;
  logic [4:0] bit_count;
  logic [6:0] shift_in;
  logic       read_frame;
  logic [7:0] shift_out;

  // INPUT SYNCHRONISERS
  retsa_sync #(.WIDTH(3), .RESET_VALUE(3'b010)) sync_pins (
    .clk     (clk),
    .reset_n (reset_n),
    .d       ({sclk, csn, mosi}),
    .q       ({sclk_sync, csn_sync, mosi_sync})
  );

  assign sclk_rise = sclk_sync && !sclk_last && !csn_sync;
  assign sclk_fall = !sclk_sync && sclk_last && !csn_sync;

  // FRAME
  // Bit 15 is 1 for a read, bits 14 to 8 the address, bits 7 to 0 the data.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      sclk_last    <= 1'b0;
      bit_count    <= '0;
      shift_in     <= '0;
      read_frame   <= 1'b0;
      address      <= '0;
      write_strobe <= 1'b0;
      write_data   <= '0;
      shift_out    <= '0;
      miso         <= 1'b0;
    end else begin
      sclk_last    <= sclk_sync;
      write_strobe <= 1'b0;

      if (csn_sync) begin
        bit_count <= '0;
        miso      <= 1'b0;
      end else if (sclk_rise) begin
        if (bit_count != 5'd16) begin
          bit_count <= bit_count + 5'd1;
        end

        if (bit_count == 5'd0) begin
          read_frame <= mosi_sync;
        end else begin
          shift_in <= {shift_in[5:0], mosi_sync};
        end

        if (bit_count == 5'd7) begin
          address <= {shift_in[5:0], mosi_sync};
        end

        if (bit_count == 5'd15 && !read_frame) begin
          write_data   <= {shift_in, mosi_sync};
          write_strobe <= 1'b1;
        end
      end else if (sclk_fall) begin
        // The read data is taken at the falling edge after the address, half
        // an SCLK period after the address register has settled.
        if (bit_count == 5'd8) begin
          miso      <= read_data[7];
          shift_out <= {read_data[6:0], 1'b0};
        end else if (bit_count > 5'd8 && bit_count < 5'd16) begin
          miso      <= shift_out[7];
          shift_out <= {shift_out[6:0], 1'b0};
        end
      end
    end
  end

endmodule
