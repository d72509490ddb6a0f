// Control logic of RETSA with its registers, start-up sequencer and skew calibration.
module retsa_ctrl
  import retsa_pkg::*;
(
  input  logic                   clk_logic,
  input  logic                   reset_n,        // asynchronous, active low

  // SPI
  input  logic                   spi_sclk,
  input  logic                   spi_csn,
  input  logic                   spi_mosi,
  output logic                   spi_miso,

  // LOOP
  output logic                   en,
  output logic                   wake,           // slow analog nodes bypassed
  output logic                   preset,
  output logic                   gate,
  output logic                   start,
  output logic [2:0]             band,
  output logic [2:0]             icp,
  input  logic                   refok,
  input  logic                   early,
  input  logic                   lockok,

  // OUTPUT TRIMS
  output logic [11:0][5:0]       trim,           // phase k at trim[k-1]

  // SKEW DETECTOR AND COMPARATOR
  output logic [3:0]             msel,           // measured pair
  output logic [3:0]             rsel,           // reference pair
  output logic                   zero,
  output logic                   run,
  output logic                   rst,            // integrator reset
  output logic                   cmpclk,
  output logic [OFFSET_BITS-1:0] os,
  input  logic                   cmpp,
  input  logic                   cmpn
);

  logic                   reset_sync_n;
  logic                   refok_sync, early_sync, lockok_sync, cmpp_sync, cmpn_sync;
  logic [6:0]             address;
  logic                   write_strobe;
  logic [7:0]             write_data, read_data;
  logic                   enable, research, fallback, override, cal_start;
  logic [2:0]             override_band;
  logic [7:0][2:0]        pump_code;
  seq_state_t             state;
  logic                   locked;
  logic [2:0]             band_found;
  logic                   lock_lost, ref_lost, fallback_band, acquire_failed, no_band;
  logic                   request, abort, null_mode, measure_done;
  logic [3:0]             pair;
  logic [OFFSET_BITS-1:0] reading, null_code;
  logic                   cal_busy, cal_done, cal_fail, cal_aborted, null_railed;
  logic [3:0]             cal_fail_phase;
  logic [11:0]            cal_fail_mask;
  logic [4:0]             sweeps;
  logic [EVENTS-1:0]      event_set;

  // RESET AND INPUT SYNCHRONISERS
  retsa_reset_sync reset_sync (
    .clk         (clk_logic),
    .reset_in_n  (reset_n),
    .reset_out_n (reset_sync_n)
  );

  retsa_sync #(.WIDTH(5), .RESET_VALUE(5'b00001)) sync_analog (
    .clk     (clk_logic),
    .reset_n (reset_sync_n),
    .d       ({refok, early, lockok, cmpp, cmpn}),
    .q       ({refok_sync, early_sync, lockok_sync, cmpp_sync, cmpn_sync})
  );

  // REGISTERS
  retsa_spi spi (
    .clk          (clk_logic),
    .reset_n      (reset_sync_n),
    .sclk         (spi_sclk),
    .csn          (spi_csn),
    .mosi         (spi_mosi),
    .miso         (spi_miso),
    .address      (address),
    .write_strobe (write_strobe),
    .write_data   (write_data),
    .read_data    (read_data)
  );

  assign event_set[EVENT_LOCK_LOST]      = lock_lost;
  assign event_set[EVENT_REF_LOST]       = ref_lost;
  assign event_set[EVENT_FALLBACK_BAND]  = fallback_band;
  assign event_set[EVENT_ACQUIRE_FAILED] = acquire_failed;
  assign event_set[EVENT_NO_BAND]        = no_band;
  assign event_set[EVENT_CAL_ABORTED]    = cal_aborted;
  assign event_set[EVENT_NULL_RAILED]    = null_railed;

  retsa_regs regs (
    .clk            (clk_logic),
    .reset_n        (reset_sync_n),
    .address        (address),
    .write_strobe   (write_strobe),
    .write_data     (write_data),
    .read_data      (read_data),
    .enable         (enable),
    .research       (research),
    .fallback       (fallback),
    .override       (override),
    .override_band  (override_band),
    .pump_code      (pump_code),
    .cal_start      (cal_start),
    .state          (state),
    .locked         (locked),
    .band_found     (band_found),
    .band_used      (band),
    .cal_busy       (cal_busy),
    .cal_done       (cal_done),
    .cal_fail       (cal_fail),
    .cal_fail_phase (cal_fail_phase),
    .cal_fail_mask  (cal_fail_mask),
    .null_code      (null_code),
    .sweeps         (sweeps),
    .trim           (trim),
    .event_set      (event_set)
  );

  // SEQUENCER
  retsa_seq seq (
    .clk            (clk_logic),
    .reset_n        (reset_sync_n),
    .enable         (enable),
    .research       (research),
    .override       (override),
    .override_band  (override_band),
    .refok          (refok_sync),
    .early          (early_sync),
    .lockok         (lockok_sync),
    .en             (en),
    .wake           (wake),
    .preset         (preset),
    .gate           (gate),
    .start          (start),
    .band           (band),
    .state          (state),
    .locked         (locked),
    .band_found     (band_found),
    .lock_lost      (lock_lost),
    .ref_lost       (ref_lost),
    .fallback_band  (fallback_band),
    .acquire_failed (acquire_failed),
    .no_band        (no_band)
  );

  // The pump code is registered so that a band change cannot glitch it.
  always_ff @(posedge clk_logic or negedge reset_sync_n) begin
    if (!reset_sync_n) begin
      icp <= PUMP_CODE_RESET[2:0];
    end else begin
      icp <= pump_code[band];
    end
  end

  // SKEW CALIBRATION
  retsa_cal cal (
    .clk          (clk_logic),
    .reset_n      (reset_sync_n),
    .start        (cal_start),
    .locked       (locked),
    .fallback     (fallback),
    .request      (request),
    .abort        (abort),
    .null_mode    (null_mode),
    .pair         (pair),
    .measure_done (measure_done),
    .reading      (reading),
    .trim         (trim),
    .busy         (cal_busy),
    .done         (cal_done),
    .fail         (cal_fail),
    .fail_phase   (cal_fail_phase),
    .fail_mask    (cal_fail_mask),
    .null_code    (null_code),
    .sweeps       (sweeps),
    .aborted      (cal_aborted),
    .null_railed  (null_railed)
  );

  // A decision counts only when the two latch outputs differ.
  retsa_measure measure (
    .clk       (clk_logic),
    .reset_n   (reset_sync_n),
    .request   (request),
    .abort     (abort),
    .null_mode (null_mode),
    .pair      (pair),
    .above     (cmpp_sync && !cmpn_sync),
    .done      (measure_done),
    .reading   (reading),
    .msel      (msel),
    .rsel      (rsel),
    .zero      (zero),
    .run       (run),
    .rst       (rst),
    .cmpclk    (cmpclk),
    .os        (os)
  );

endmodule
