// Constants and encodings shared by the RETSA control logic.
package retsa_pkg;

  // PUMP CODE TABLE
  // Reset pump code of each band, band 7 first, as the model bench chose them
  // (PUMP_CODES in retsa/model_bench.py). Code 4 is 100 uA. A flat vector,
  // because Icarus takes no packed array parameter.
  localparam logic [23:0] PUMP_CODE_RESET = {
    3'd0, 3'd1, 3'd2, 3'd2, 3'd2, 3'd2, 3'd2, 3'd3
  };

  // START-UP AND LOCK, IN LOGIC CYCLES
  // wake falls WAKE_CYCLES after en rises, and the search waits POWERUP_CYCLES from en, both
  // sized by the startup bench at 200 MHz, where a cycle is shortest.
  localparam int WAKE_CYCLES      = 80;   // slow analog nodes bypassed
  localparam int POWERUP_CYCLES   = 96;   // nodes settled after wake falls
  localparam int REFOK_CYCLES     = 8;    // refok high before a search
  localparam int FLUSH_CYCLES     = 4;    // preset held, gate low
  localparam int EARLY_CYCLES     = 6;    // gate open until early is read
  localparam int ACQUIRE_TIMEOUT  = 48;   // time-out if lockok is still low
  localparam int ACQUIRE_LIMIT    = 160;  // time-out if lock is not declared
  localparam int LOCK_CYCLES      = 64;
  localparam int UNLOCK_CYCLES    = 4;
  localparam logic [2:0] FIRST_BAND = 3'd4;  // first band of the search, driven through power-up

  // SKEW DETECTOR, IN LOGIC CYCLES
  localparam int INT_RESET_CYCLES   = 2;
  localparam int WINDOW_CYCLES      = 1;    // two reference periods, M = 2
  localparam int MEASURE_WINDOWS    = 9;
  localparam int STROBE_WAIT        = 3;    // cmpclk low until the decision is read

  // The null enables one pair alone, one pulse a period, so each of its windows runs twice the
  // periods. It then holds the pulse pairs of a measurement behind as many window starts, and a
  // short first pulse weighs the same in both.
  localparam int NULL_WINDOWS       = MEASURE_WINDOWS;
  localparam int NULL_WINDOW_CYCLES = 2 * WINDOW_CYCLES;

  // COMPARATOR OFFSET TRIM
  localparam int OFFSET_BITS      = 6;
  localparam int OFFSET_MAX       = (1 << OFFSET_BITS) - 1;
  localparam logic [OFFSET_BITS-1:0] OFFSET_MID = OFFSET_BITS'(1 << (OFFSET_BITS - 1));

  // CALIBRATION
  localparam logic [5:0] TRIM_MID = 6'd32;
  localparam int SWEEPS_MIN       = 16;
  localparam int SWEEPS_MAX       = 24;
  localparam int BLOCKED_LIMIT    = 2;

  // REGISTER ADDRESSES
  localparam logic [6:0] ADDR_CONTROL    = 7'h00;
  localparam logic [6:0] ADDR_CALIBRATE  = 7'h01;
  localparam logic [6:0] ADDR_STATUS     = 7'h02;
  localparam logic [6:0] ADDR_BAND       = 7'h03;
  localparam logic [6:0] ADDR_EVENTS     = 7'h04;
  localparam logic [6:0] ADDR_CAL_FAIL   = 7'h05;
  localparam logic [6:0] ADDR_FAIL_LOW   = 7'h06;
  localparam logic [6:0] ADDR_FAIL_HIGH  = 7'h07;
  localparam logic [6:0] ADDR_NULL       = 7'h08;
  localparam logic [6:0] ADDR_SWEEPS     = 7'h09;
  localparam logic [2:0] PAGE_PUMP       = 3'h1;  // 0x10 + band
  localparam logic [2:0] PAGE_TRIM       = 3'h2;  // 0x20 + phase - 1

  // EVENT BITS
  localparam int EVENT_LOCK_LOST       = 0;
  localparam int EVENT_REF_LOST        = 1;
  localparam int EVENT_FALLBACK_BAND   = 2;
  localparam int EVENT_ACQUIRE_FAILED  = 3;
  localparam int EVENT_NO_BAND         = 4;
  localparam int EVENT_CAL_ABORTED     = 5;
  localparam int EVENT_NULL_RAILED     = 6;
  localparam int EVENTS                = 7;

  // SEQUENCER STATES
  typedef enum logic [3:0] {
    SEQ_IDLE    = 4'd0,
    SEQ_POWERUP = 4'd1,
    SEQ_REFWAIT = 4'd2,
    SEQ_FLUSH   = 4'd3,
    SEQ_START   = 4'd4,
    SEQ_DECIDE  = 4'd5,
    SEQ_ACQUIRE = 4'd6,
    SEQ_LOCKED  = 4'd7,
    SEQ_HOLD    = 4'd8
  } seq_state_t;

endpackage
