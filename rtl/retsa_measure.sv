// One decision of the skew detector, read through the comparator's offset trim.
module retsa_measure
  import retsa_pkg::*;
(
  input  logic                   clk,
  input  logic                   reset_n,

  input  logic                   request,
  input  logic                   abort,
  input  logic                   null_mode,
  input  logic [3:0]             pair,
  input  logic                   above,       // synchronised comparator decision
  output logic                   done,
  output logic [OFFSET_BITS-1:0] reading,

  output logic [3:0]             msel,
  output logic [3:0]             rsel,
  output logic                   zero,
  output logic                   run,
  output logic                   rst,
  output logic                   cmpclk,
  output logic [OFFSET_BITS-1:0] os
);

  typedef enum logic [3:0] {
    M_IDLE, M_RESET, M_SELECT, M_RUN, M_GAP, M_SET, M_STROBE, M_WAIT, M_DECIDE
  } measure_state_t;

  measure_state_t state;
  logic [2:0] count;
  logic [4:0] window;
  logic [2:0] bit_index;
  logic [4:0] windows;
  logic [2:0] window_cycles;
  logic [3:0] first_reference;

  assign windows         = zero ? 5'(NULL_WINDOWS) : 5'(MEASURE_WINDOWS);
  assign window_cycles   = zero ? 3'(NULL_WINDOW_CYCLES) : 3'(WINDOW_CYCLES);
  assign first_reference = pair < 4'd10 ? pair + 4'd2 : pair - 4'd10;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state     <= M_IDLE;
      count     <= '0;
      window    <= '0;
      bit_index <= '0;
      done      <= 1'b0;
      reading   <= '0;
      msel      <= '0;
      rsel      <= '0;
      zero      <= 1'b0;
      run       <= 1'b0;
      rst       <= 1'b1;
      cmpclk    <= 1'b0;
      os        <= OFFSET_MID;
    end else begin
      done <= 1'b0;

      if (abort) begin
        state  <= M_IDLE;
        rst    <= 1'b1;
        run    <= 1'b0;
        zero   <= 1'b0;
        cmpclk <= 1'b0;
        os     <= OFFSET_MID;
      end else begin
        case (state)
          M_IDLE: begin
            rst    <= 1'b1;
            run    <= 1'b0;
            cmpclk <= 1'b0;
            if (request) begin
              msel  <= pair;
              rsel  <= null_mode ? pair : first_reference;
              zero  <= null_mode;
              count <= '0;
              state <= M_RESET;
            end
          end

          // INTEGRATOR RESET
          M_RESET: begin
            count <= count + 3'd1;
            if (count == 3'(INT_RESET_CYCLES - 1)) begin
              rst    <= 1'b0;
              window <= '0;
              state  <= M_SELECT;
            end
          end

          // WINDOWS
          // The selects move only while run is low, one cycle after it falls and
          // one cycle before it rises, because the detector retimes both.
          M_SELECT: begin
            run   <= 1'b1;
            count <= '0;
            state <= M_RUN;
          end

          M_RUN: begin
            count <= count + 3'd1;
            if (count == window_cycles - 3'd1) begin
              run   <= 1'b0;
              state <= M_GAP;
            end
          end

          M_GAP: begin
            window <= window + 5'd1;
            if (window == windows - 5'd1) begin
              reading   <= '0;
              bit_index <= 3'(OFFSET_BITS - 1);
              state     <= M_SET;
            end else begin
              if (!zero) begin
                rsel <= rsel == 4'd11 ? 4'd0 : rsel + 4'd1;
              end
              state <= M_SELECT;
            end
          end

          // READ THROUGH THE OFFSET TRIM
          M_SET: begin
            os    <= reading | (OFFSET_BITS'(1) << bit_index);
            state <= M_STROBE;
          end

          M_STROBE: begin
            cmpclk <= 1'b1;
            count  <= '0;
            state  <= M_WAIT;
          end

          M_WAIT: begin
            cmpclk <= 1'b0;
            count  <= count + 3'd1;
            if (count == 3'(STROBE_WAIT - 1)) begin
              state <= M_DECIDE;
            end
          end

          M_DECIDE: begin
            if (above) begin
              reading <= os;
            end
            if (bit_index == 3'd0) begin
              done  <= 1'b1;
              os    <= OFFSET_MID;
              zero  <= 1'b0;
              rst   <= 1'b1;
              state <= M_IDLE;
            end else begin
              bit_index <= bit_index - 3'd1;
              state     <= M_SET;
            end
          end

          default: begin
            state <= M_IDLE;
          end
        endcase
      end
    end
  end

endmodule
