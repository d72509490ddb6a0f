// Start-up sequencer with band search, acquisition and lock detection.
module retsa_seq
  import retsa_pkg::*;
(
  input  logic       clk,
  input  logic       reset_n,

  input  logic       enable,
  input  logic       research,
  input  logic       override,
  input  logic [2:0] override_band,

  input  logic       refok,          // synchronised
  input  logic       early,          // synchronised
  input  logic       lockok,         // synchronised

  output logic       en,
  output logic       wake,
  output logic       preset,
  output logic       gate,
  output logic       start,
  output logic [2:0] band,

  output seq_state_t state,
  output logic       locked,
  output logic [2:0] band_found,
  output logic       lock_lost,
  output logic       ref_lost,
  output logic       fallback_band,
  output logic       acquire_failed,
  output logic       no_band
);

  seq_state_t state_next;
  logic [7:0] count, count_next;
  logic [6:0] lock_count, lock_count_next;
  logic [2:0] band_next, band_found_next;
  logic [2:0] candidate, candidate_next;
  logic [1:0] search_bit, search_bit_next;
  logic       checking_zero, checking_zero_next;
  logic       acquiring, acquiring_next;
  logic       fell_back, fell_back_next;
  logic       searched, searched_next;
  logic       lock_lost_next, ref_lost_next, fallback_band_next, acquire_failed_next, no_band_next;
  logic [2:0] trial_result;
  logic [6:0] lock_count_up;
  logic       running, running_next, trying;

  assign trial_result  = early ? band : candidate;
  assign lock_count_up = lockok ? lock_count + 7'd1 : 7'd0;

  // Pump released and line open
  assign running      = state == SEQ_ACQUIRE || state == SEQ_LOCKED || state == SEQ_HOLD;
  assign running_next = state_next == SEQ_ACQUIRE || state_next == SEQ_LOCKED || state_next == SEQ_HOLD;

  // Trial or acquisition start
  assign trying       = state == SEQ_FLUSH || state == SEQ_START || state == SEQ_DECIDE;

  // NEXT STATE
  always_comb begin
    state_next          = state;
    count_next          = count;
    lock_count_next     = lock_count;
    band_next           = band;
    band_found_next     = band_found;
    candidate_next      = candidate;
    search_bit_next     = search_bit;
    checking_zero_next  = checking_zero;
    acquiring_next      = acquiring;
    fell_back_next      = fell_back;
    searched_next       = searched;
    lock_lost_next      = 1'b0;
    ref_lost_next       = 1'b0;
    fallback_band_next  = 1'b0;
    acquire_failed_next = 1'b0;
    no_band_next        = 1'b0;

    case (state)
      SEQ_IDLE: begin
        searched_next = 1'b0;
        if (enable) begin
          state_next = SEQ_POWERUP;
          count_next = '0;
          band_next  = FIRST_BAND;
        end
      end

      SEQ_POWERUP: begin
        count_next = count + 8'd1;
        if (count == 8'(POWERUP_CYCLES - 1)) begin
          state_next = SEQ_REFWAIT;
          count_next = '0;
        end
      end

      SEQ_REFWAIT: begin
        count_next = refok ? count + 8'd1 : 8'd0;
        if (refok && count == 8'(REFOK_CYCLES - 1)) begin
          count_next    = '0;
          searched_next = 1'b1;
          state_next    = SEQ_FLUSH;
          if (override) begin
            band_next       = override_band;
            band_found_next = override_band;
            acquiring_next  = 1'b1;
            fell_back_next  = 1'b1;
          end else if (searched && !research) begin
            acquiring_next = 1'b1;
            fell_back_next = 1'b1;
          end else begin
            band_next          = FIRST_BAND;
            candidate_next     = '0;
            search_bit_next    = 2'd2;
            checking_zero_next = 1'b0;
            acquiring_next     = 1'b0;
          end
        end
      end

      SEQ_FLUSH: begin
        count_next = count + 8'd1;
        if (count == 8'(FLUSH_CYCLES - 1)) begin
          state_next = SEQ_START;
          count_next = '0;
        end
      end

      SEQ_START: begin
        state_next = SEQ_DECIDE;
      end

      SEQ_DECIDE: begin
        count_next = count + 8'd1;
        if (acquiring) begin
          state_next      = SEQ_ACQUIRE;
          count_next      = '0;
          lock_count_next = '0;
        end else if (count == 8'(EARLY_CYCLES - 1)) begin
          count_next = '0;
          state_next = SEQ_FLUSH;

          if (checking_zero) begin
            // Band 0 is tried last, when no other band read early
            no_band_next    = !early;
            band_found_next = 3'd0;
            band_next       = 3'd0;
            acquiring_next  = 1'b1;
            fell_back_next  = 1'b1;
          end else if (search_bit != 2'd0) begin
            candidate_next  = trial_result;
            search_bit_next = search_bit - 2'd1;
            band_next       = trial_result | (3'b001 << (search_bit - 2'd1));
          end else if (trial_result == 3'd0) begin
            checking_zero_next = 1'b1;
            band_next          = 3'd0;
          end else begin
            band_found_next = trial_result;
            band_next       = trial_result - 3'd1;
            acquiring_next  = 1'b1;
            fell_back_next  = 1'b0;
          end
        end
      end

      SEQ_ACQUIRE: begin
        count_next      = count + 8'd1;
        lock_count_next = lock_count_up;
        if (lockok && lock_count == 7'(LOCK_CYCLES - 1)) begin
          state_next = SEQ_LOCKED;
          count_next = '0;
        end else if ((count == 8'(ACQUIRE_TIMEOUT - 1) && !lockok) ||
                     count == 8'(ACQUIRE_LIMIT - 1)) begin
          count_next = '0;
          if (!fell_back) begin
            fallback_band_next = 1'b1;
            fell_back_next     = 1'b1;
            band_next          = band_found;
            state_next         = SEQ_FLUSH;
          end else begin
            acquire_failed_next = 1'b1;
            lock_count_next     = '0;
            if (research) begin
              state_next = SEQ_REFWAIT;
            end else begin
              state_next = SEQ_HOLD;
            end
          end
        end
      end

      SEQ_LOCKED: begin
        count_next = lockok ? 8'd0 : count + 8'd1;
        if (!lockok && count == 8'(UNLOCK_CYCLES - 1)) begin
          lock_lost_next  = 1'b1;
          count_next      = '0;
          lock_count_next = '0;
          if (research) begin
            state_next = SEQ_REFWAIT;
          end else begin
            state_next = SEQ_HOLD;
          end
        end
      end

      SEQ_HOLD: begin
        lock_count_next = lock_count_up;
        if (research) begin
          state_next = SEQ_REFWAIT;
          count_next = '0;
        end else if (lockok && lock_count == 7'(LOCK_CYCLES - 1)) begin
          state_next = SEQ_LOCKED;
          count_next = '0;
        end
      end

      default: begin
        state_next = SEQ_IDLE;
      end
    endcase

    // A lost reference stops the loop wherever it is. The pump presets itself
    // from refok, and the logic waits for the reference before it searches.
    if ((running || trying) && !refok) begin
      state_next      = SEQ_REFWAIT;
      count_next      = '0;
      ref_lost_next   = 1'b1;
      lock_lost_next  = 1'b0;
    end

    if (!enable) begin
      state_next = SEQ_IDLE;
      count_next = '0;
    end
  end

  // STATE AND OUTPUTS
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state          <= SEQ_IDLE;
      count          <= '0;
      lock_count     <= '0;
      band           <= '0;
      band_found     <= '0;
      candidate      <= '0;
      search_bit     <= '0;
      checking_zero  <= 1'b0;
      acquiring      <= 1'b0;
      fell_back      <= 1'b0;
      searched       <= 1'b0;
      en             <= 1'b0;
      wake           <= 1'b0;
      preset         <= 1'b1;
      gate           <= 1'b0;
      start          <= 1'b0;
      locked         <= 1'b0;
      lock_lost      <= 1'b0;
      ref_lost       <= 1'b0;
      fallback_band  <= 1'b0;
      acquire_failed <= 1'b0;
      no_band        <= 1'b0;
    end else begin
      state          <= state_next;
      count          <= count_next;
      lock_count     <= lock_count_next;
      band           <= band_next;
      band_found     <= band_found_next;
      candidate      <= candidate_next;
      search_bit     <= search_bit_next;
      checking_zero  <= checking_zero_next;
      acquiring      <= acquiring_next;
      fell_back      <= fell_back_next;
      searched       <= searched_next;
      en             <= state_next != SEQ_IDLE;
      wake           <= state_next == SEQ_POWERUP && count_next < 8'(WAKE_CYCLES);
      preset         <= !running_next;
      gate           <= running_next || state_next == SEQ_DECIDE;
      start          <= running_next || state_next == SEQ_DECIDE || state_next == SEQ_START;
      locked         <= state_next == SEQ_LOCKED;
      lock_lost      <= lock_lost_next;
      ref_lost       <= ref_lost_next;
      fallback_band  <= fallback_band_next;
      acquire_failed <= acquire_failed_next;
      no_band        <= no_band_next;
    end
  end

endmodule
