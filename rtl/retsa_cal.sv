// Skew calibration of the twelve output trims through the skew detector.
module retsa_cal
  import retsa_pkg::*;
(
  input  logic                   clk,
  input  logic                   reset_n,

  input  logic                   start,
  input  logic                   locked,
  input  logic                   fallback,

  output logic                   request,
  output logic                   abort,
  output logic                   null_mode,
  output logic [3:0]             pair,
  input  logic                   measure_done,
  input  logic [OFFSET_BITS-1:0] reading,

  output logic [11:0][5:0]       trim,
  output logic                   busy,
  output logic                   done,
  output logic                   fail,
  output logic [3:0]             fail_phase,
  output logic [11:0]            fail_mask,
  output logic [OFFSET_BITS-1:0] null_code,
  output logic [4:0]             sweeps,
  output logic                   aborted,
  output logic                   null_railed
);

  localparam int SW = OFFSET_BITS + 4;  // a sum of twelve readings
  localparam int EW = SW + 7;           // two such sums, scaled by twelve and tripled

  typedef enum logic [3:0] {
    C_IDLE, C_NULL, C_NULL_WAIT, C_MEASURE_OWN, C_WAIT_OWN, C_MEASURE_PREVIOUS, C_WAIT_PREVIOUS,
    C_SAR_JUDGE, C_PLACE_JUDGE, C_TRY_JUDGE, C_RAIL_JUDGE, C_NEXT, C_TAIL, C_TAIL_WAIT, C_SWEEP_END
  } cal_state_t;

  cal_state_t state, return_state;

  logic [11:0][5:0] code;
  logic [11:0][1:0] blocked;            // blocked requests while on a rail
  logic [11:0][1:0] move_recent;        // moves of the last two own sweeps (01 up, 11 down)
  logic [11:0][1:0] move_older;
  logic             sweeping;
  logic [3:0]       phase;              // 2 to 12
  logic [3:0]       index;              // phase - 1
  logic [2:0]       sar_bit;
  logic [5:0]       base;
  logic             move_up;

  logic [OFFSET_BITS-1:0] limit;
  logic signed [SW-1:0]   reading_error, reading_own, reading_previous, running_sum;
  logic signed [SW-1:0]   sum, sum_here, total, total_before;
  logic signed [EW-1:0]   error, error_here, predicted;
  logic [EW-1:0]          size, size_here, size_predicted;
  logic                   want, round_up, crossed, keep, at_rail, settled;
  logic [5:0]             step_code, inner_code, sar_cleared;

  assign index = phase - 4'd1;

  // READING AGAINST THE NULL
  // Both sides are clipped to the smaller span of the trim around the null,
  // so that a magnitude never compares better only because of the span.
  always_comb begin
    reading_error = $signed(SW'(reading)) - $signed(SW'(null_code));
    if (reading_error > $signed(SW'(limit))) begin
      reading_error = $signed(SW'(limit));
    end else if (reading_error < -$signed(SW'(limit))) begin
      reading_error = -$signed(SW'(limit));
    end
  end

  // ERROR OF THE PHASE UNDER TRIAL
  // Positive means that the phase is late. The successive approximation reads
  // the interval that ends at the phase. A sweep sums the readings of every
  // interval from phase 1 up to the phase, which is about twelve times the
  // phase's own error and barely moves with the other phases of the sweep.
  // The twelve readings of a locked line sum to twelve times the bias that the
  // null left, which reaches a code of the comparator trim because the null is
  // read to a whole code. A sweep therefore takes each reading of its sum
  // against a twelfth of the mean total of the last two sweeps, one of each
  // parity, with the error scaled by 24. Without it the bias of eleven
  // readings piles onto the wrap interval.
  always_comb begin
    sum            = running_sum + reading_previous + reading_own;
    error          = sweeping ? EW'(24) * EW'(sum) - $signed(EW'(phase - 4'd1)) * (EW'(total) + EW'(total_before))
                              : EW'(reading_own);
    predicted      = error_here + error_here - error;
    size           = error < 0 ? EW'(-error) : EW'(error);
    size_here      = error_here < 0 ? EW'(-error_here) : EW'(error_here);
    size_predicted = predicted < 0 ? EW'(-predicted) : EW'(predicted);

    want        = error != 0;
    round_up    = !phase[0];
    crossed     = (error > 0) != (error_here > 0);
    keep        = !crossed || size < size_here || (size == size_here && move_up == round_up);
    at_rail     = base == 6'd0 || base == 6'd63;
    step_code   = error > 0 ? code[index] - 6'd1 : code[index] + 6'd1;
    inner_code  = code[index] == 6'd0 ? 6'd1 : 6'd62;
    sar_cleared = error > 0 ? code[index] & ~(6'd1 << sar_bit) : code[index];
  end

  // SETTLED OVER FOUR SWEEPS
  always_comb begin
    settled = 1'b1;
    for (int k = 1; k < 12; k++) begin
      if (2'(move_recent[k] + move_older[k]) != 2'b00) begin
        settled = 1'b0;
      end
    end
  end

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state            <= C_IDLE;
      return_state     <= C_IDLE;
      code             <= {12{TRIM_MID}};
      blocked          <= '0;
      move_recent      <= '0;
      move_older       <= '0;
      sweeping         <= 1'b0;
      phase            <= 4'd2;
      sar_bit          <= '0;
      base             <= TRIM_MID;
      move_up          <= 1'b0;
      limit            <= '0;
      reading_own      <= '0;
      reading_previous <= '0;
      running_sum      <= '0;
      sum_here         <= '0;
      total            <= '0;
      total_before     <= '0;
      error_here       <= '0;
      request          <= 1'b0;
      abort            <= 1'b0;
      null_mode        <= 1'b0;
      pair             <= '0;
      busy             <= 1'b0;
      done             <= 1'b0;
      fail             <= 1'b0;
      fail_phase       <= '0;
      fail_mask        <= '0;
      null_code        <= OFFSET_MID;
      sweeps           <= '0;
      aborted          <= 1'b0;
      null_railed      <= 1'b0;
    end else begin
      request     <= 1'b0;
      abort       <= 1'b0;
      aborted     <= 1'b0;
      null_railed <= 1'b0;

      if (busy && (!locked || fallback)) begin
        // A half-set trim is worse than midcode, so loss of lock or fallback
        // sets every code back to 32.
        state   <= C_IDLE;
        busy    <= 1'b0;
        abort   <= 1'b1;
        aborted <= 1'b1;
        code    <= {12{TRIM_MID}};
      end else begin
        case (state)
          C_IDLE: begin
            if (start && locked && !fallback) begin
              busy         <= 1'b1;
              done         <= 1'b0;
              fail         <= 1'b0;
              fail_phase   <= '0;
              fail_mask    <= '0;
              sweeps       <= '0;
              code         <= {12{TRIM_MID}};
              blocked      <= '0;
              move_recent  <= '0;
              move_older   <= '0;
              sweeping     <= 1'b0;
              total        <= '0;
              total_before <= '0;
              state        <= C_NULL;
            end
          end

          // COMPARATOR NULL
          C_NULL: begin
            request   <= 1'b1;
            null_mode <= 1'b1;
            pair      <= '0;
            state     <= C_NULL_WAIT;
          end

          C_NULL_WAIT: begin
            if (measure_done) begin
              null_code   <= reading;
              null_railed <= reading == '0 || reading == OFFSET_BITS'(OFFSET_MAX);
              if (reading == '0 || reading == OFFSET_BITS'(OFFSET_MAX)) begin
                limit <= OFFSET_BITS'(1);
              end else if (reading < OFFSET_MID) begin
                limit <= reading;
              end else begin
                limit <= OFFSET_BITS'(OFFSET_MAX) - reading;
              end
              null_mode    <= 1'b0;
              phase        <= 4'd2;
              sar_bit      <= 3'd5;
              code[1]      <= 6'd32;
              return_state <= C_SAR_JUDGE;
              state        <= C_MEASURE_OWN;
            end
          end

          // READINGS OF THE PHASE
          // The interval that ends at the phase, and in a sweep also the one before.
          C_MEASURE_OWN: begin
            request <= 1'b1;
            pair    <= phase - 4'd2;
            state   <= C_WAIT_OWN;
          end

          C_WAIT_OWN: begin
            if (measure_done) begin
              reading_own <= reading_error;
              if (sweeping && phase != 4'd2) begin
                state <= C_MEASURE_PREVIOUS;
              end else begin
                reading_previous <= '0;
                state            <= return_state;
              end
            end
          end

          C_MEASURE_PREVIOUS: begin
            request <= 1'b1;
            pair    <= phase - 4'd3;
            state   <= C_WAIT_PREVIOUS;
          end

          C_WAIT_PREVIOUS: begin
            if (measure_done) begin
              reading_previous <= reading_error;
              state            <= return_state;
            end
          end

          // SUCCESSIVE APPROXIMATION
          C_SAR_JUDGE: begin
            if (sar_bit != 3'd0) begin
              code[index]  <= sar_cleared | (6'd1 << (sar_bit - 3'd1));
              sar_bit      <= sar_bit - 3'd1;
              return_state <= C_SAR_JUDGE;
            end else begin
              code[index]  <= sar_cleared;
              return_state <= C_PLACE_JUDGE;
            end
            state <= C_MEASURE_OWN;
          end

          // PLACEMENT WITHIN HALF A STEP
          // The code one step towards the target is tried. It is kept unless it
          // crosses the target and reads larger there. On a rail the step inward
          // gives the slope instead.
          C_PLACE_JUDGE: begin
            error_here <= error;
            sum_here   <= sum;
            base       <= code[index];
            move_up    <= !(error > 0);
            if (!want) begin
              running_sum        <= sum;
              move_older[index]  <= move_recent[index];
              move_recent[index] <= 2'b00;
              state              <= C_NEXT;
            end else if ((error > 0 && code[index] == 6'd0) || (!(error > 0) && code[index] == 6'd63)) begin
              code[index]  <= inner_code;
              return_state <= C_RAIL_JUDGE;
              state        <= C_MEASURE_OWN;
            end else begin
              code[index]  <= step_code;
              return_state <= C_TRY_JUDGE;
              state        <= C_MEASURE_OWN;
            end
          end

          C_TRY_JUDGE: begin
            if (keep) begin
              running_sum <= sum;
              if (at_rail) begin
                blocked[index] <= '0;
              end
              if (sweeping) begin
                move_older[index]  <= move_recent[index];
                move_recent[index] <= move_up ? 2'b01 : 2'b11;
              end
            end else begin
              running_sum <= sum_here;
              code[index] <= base;
              if (sweeping) begin
                move_older[index]  <= move_recent[index];
                move_recent[index] <= 2'b00;
              end
            end
            state <= C_NEXT;
          end

          // BLOCKED REQUEST
          // The step past the rail counts when the straight line through the
          // two readings puts it nearer the target. Ties count, because two
          // clipped readings tie.
          C_RAIL_JUDGE: begin
            running_sum <= sum_here;
            code[index] <= base;
            if (size_predicted <= size_here) begin
              if (blocked[index] != 2'(BLOCKED_LIMIT)) begin
                blocked[index] <= blocked[index] + 2'd1;
              end
              if (blocked[index] + 2'd1 >= 2'(BLOCKED_LIMIT)) begin
                fail_mask[index] <= 1'b1;
                if (!fail) begin
                  fail       <= 1'b1;
                  fail_phase <= phase;
                end
              end
            end
            if (sweeping) begin
              move_older[index]  <= move_recent[index];
              move_recent[index] <= 2'b00;
            end
            state <= C_NEXT;
          end

          // NEXT PHASE
          C_NEXT: begin
            if (!sweeping) begin
              if (phase == 4'd12) begin
                sweeping     <= 1'b1;
                phase        <= 4'd2;
                running_sum  <= '0;
                return_state <= C_PLACE_JUDGE;
              end else begin
                phase        <= phase + 4'd1;
                code[phase]  <= 6'd32;
                sar_bit      <= 3'd5;
                return_state <= C_SAR_JUDGE;
              end
              state <= C_MEASURE_OWN;
            end else begin
              return_state <= C_PLACE_JUDGE;
              if (phase >= 4'd11) begin
                pair  <= phase == 4'd12 ? 4'd11 : 4'd10;
                state <= C_TAIL;
              end else begin
                phase <= phase + 4'd2;
                state <= C_MEASURE_OWN;
              end
            end
          end

          // REST OF THE TOTAL
          // The intervals that the sweep did not read after its last move,
          // the wrap interval always and interval 10 after an odd sweep.
          C_TAIL: begin
            request <= 1'b1;
            state   <= C_TAIL_WAIT;
          end

          C_TAIL_WAIT: begin
            if (measure_done) begin
              running_sum <= running_sum + reading_error;
              if (pair == 4'd11) begin
                state <= C_SWEEP_END;
              end else begin
                pair  <= 4'd11;
                state <= C_TAIL;
              end
            end
          end

          // SWEEP END
          // Even phases move in one sweep and odd phases in the next.
          C_SWEEP_END: begin
            sweeps      <= sweeps + 5'd1;
            running_sum <= '0;
            if ((sweeps + 5'd1 >= 5'(SWEEPS_MIN) && settled) || sweeps + 5'd1 == 5'(SWEEPS_MAX)) begin
              busy  <= 1'b0;
              done  <= 1'b1;
              state <= C_IDLE;
            end else begin
              phase <= sweeps[0] ? 4'd2 : 4'd3;
              state <= C_MEASURE_OWN;
            end
            total        <= running_sum;
            total_before <= sweeps == '0 ? running_sum : total;
          end

          default: begin
            state <= C_IDLE;
          end
        endcase
      end
    end
  end

  // TRIM OUTPUTS
  always_comb begin
    for (int k = 0; k < 12; k++) begin
      trim[k] = fallback ? TRIM_MID : code[k];
    end
  end

endmodule
