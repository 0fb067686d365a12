// Calibration and lock logic of the Kisqua clock generator.
module kisqua_ctrl #(
  parameter int ENABLE_SETTLE = 2048,  // reference cycles
  parameter int PARK_SETTLE   = 1024,
  parameter int BAND_SETTLE   = 64,
  parameter int LOCK_SETTLE   = 2048,
  parameter int LOCK_QUALIFY  = 1024,
  parameter int WINDOW        = 2048,
  parameter int TARGET        = 2048,
  parameter int DAC_SETTLE    = 0,
  parameter int CHOP_SETTLE   = 0,
  parameter int SLOW_SETTLE   = 2,
  parameter int CAL_ANGLE     = 90
) (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       fb,
  input  logic       cmp_out,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_write,
  output logic [7:0] reg_rdata,
  output logic       en,
  output logic [4:0] band,
  output logic [5:0] trim,
  output logic       cal_hold,
  output logic       div_rst_n,
  output logic       mon_en,
  output logic       chop,
  output logic       cal,
  output logic [6:0] dac,
  output logic       lock,
  output logic       cal_fail
);

  logic              ref_rst_n;
  logic              fb_rst_n;
  logic              enable;
  logic              calibrate;
  logic              force_band;
  logic              force_trim;
  logic              trim_start;
  logic              auto_trim;
  logic [4:0]        forced_band;
  logic [5:0]        forced_trim;
  logic [7:0]        tolerance;
  logic              counter_start;
  logic              counter_busy;
  logic              counter_done;
  logic [11:0]       count;
  logic [4:0]        search_band;
  logic              lock_enable;
  logic              cal_done;
  logic              sequencer_busy;
  logic              read_start;
  logic              reading_done;
  logic              quadrature_busy;
  logic              search_start;
  logic              search_busy;
  logic              chop_toggle;
  logic              monitor_start;
  logic              monitor_done;
  logic signed [7:0] degrees;
  logic signed [7:0] reading_low;
  logic signed [7:0] reading_high;
  logic [8:0]        centre;
  logic [5:0]        search_trim;
  logic              trim_done;

  // RESETS
  reset_sync u_ref_reset (
    .clk        (ref_clk),
    .rst_n      (rst_n),
    .rst_sync_n (ref_rst_n)
  );

  reset_sync u_fb_reset (
    .clk        (fb),
    .rst_n      (rst_n),
    .rst_sync_n (fb_rst_n)
  );

  // REGISTERS
  registers u_registers (
    .clk         (ref_clk),
    .rst_n       (ref_rst_n),
    .addr        (reg_addr),
    .wdata       (reg_wdata),
    .write       (reg_write),
    .rdata       (reg_rdata),
    .enable      (enable),
    .calibrate   (calibrate),
    .force_band  (force_band),
    .force_trim  (force_trim),
    .trim_start  (trim_start),
    .auto_trim   (auto_trim),
    .read_start  (read_start),
    .forced_band (forced_band),
    .forced_trim (forced_trim),
    .tolerance   (tolerance),
    .lock        (lock),
    .cal_fail    (cal_fail),
    .cal_done    (cal_done),
    .trim_done    (trim_done),
    .busy         (sequencer_busy || quadrature_busy),
    .reading_done (reading_done),
    .band         (band),
    .trim         (trim),
    .degrees      (degrees),
    .reading_low  (reading_low),
    .reading_high (reading_high),
    .centre       (centre),
    .count        (count)
  );

  // SEQUENCER AND BAND SEARCH
  sequencer #(
    .ENABLE_SETTLE (ENABLE_SETTLE),
    .PARK_SETTLE   (PARK_SETTLE),
    .BAND_SETTLE   (BAND_SETTLE),
    .LOCK_SETTLE   (LOCK_SETTLE),
    .TARGET        (TARGET)
  ) u_sequencer (
    .clk           (ref_clk),
    .rst_n         (ref_rst_n),
    .enable        (enable),
    .restart       (calibrate),
    .tolerance     (tolerance),
    .counter_start (counter_start),
    .counter_busy  (counter_busy),
    .counter_done  (counter_done),
    .count         (count),
    .en            (en),
    .cal_hold      (cal_hold),
    .div_rst_n     (div_rst_n),
    .band          (search_band),
    .lock_enable   (lock_enable),
    .cal_done      (cal_done),
    .cal_fail      (cal_fail),
    .busy          (sequencer_busy)
  );

  frequency_counter #(
    .WINDOW (WINDOW)
  ) u_counter (
    .ref_clk   (ref_clk),
    .ref_rst_n (ref_rst_n),
    .fb        (fb),
    .fb_rst_n  (fb_rst_n),
    .start     (counter_start),
    .busy      (counter_busy),
    .done      (counter_done),
    .count     (count)
  );

  // LOCK
  lock_detector #(
    .QUALIFY (LOCK_QUALIFY)
  ) u_lock (
    .ref_clk   (ref_clk),
    .ref_rst_n (ref_rst_n),
    .fb        (fb),
    .fb_rst_n  (fb_rst_n),
    .enable    (lock_enable),
    .lock      (lock)
  );

  // QUADRATURE TRIM
  quadrature_control u_quadrature (
    .clk          (ref_clk),
    .rst_n        (ref_rst_n),
    .active       (lock_enable),
    .lock         (lock),
    .trim_request (trim_start),
    .read_request (read_start),
    .auto_trim    (auto_trim),
    .search_done  (trim_done),
    .read_done    (monitor_done),
    .search_start (search_start),
    .read_start   (monitor_start),
    .mon_en       (mon_en),
    .reading_done (reading_done),
    .busy         (quadrature_busy)
  );

  trim_search #(
    .CHOP_SETTLE (CHOP_SETTLE),
    .SLOW_SETTLE (SLOW_SETTLE)
  ) u_trim (
    .clk         (ref_clk),
    .rst_n       (ref_rst_n),
    .abort       (!lock_enable),
    .start       (search_start),
    .cmp_out     (cmp_out),
    .chop        (chop),
    .chop_toggle (chop_toggle),
    .trim        (search_trim),
    .busy        (search_busy),
    .done        (trim_done)
  );

  monitor_search #(
    .DAC_SETTLE  (DAC_SETTLE),
    .CHOP_SETTLE (CHOP_SETTLE),
    .SLOW_SETTLE (SLOW_SETTLE),
    .CAL_ANGLE   (CAL_ANGLE)
  ) u_monitor (
    .clk          (ref_clk),
    .rst_n        (ref_rst_n),
    .abort        (!lock_enable),
    .start        (monitor_start),
    .hold         (search_busy),
    .chop_toggle  (chop_toggle),
    .cmp_out      (cmp_out),
    .chop         (chop),
    .cal          (cal),
    .dac          (dac),
    .busy         (),
    .done         (monitor_done),
    .degrees      (degrees),
    .reading_low  (reading_low),
    .reading_high (reading_high),
    .centre       (centre)
  );

  // FORCED CODES
  assign band = force_band ? forced_band : search_band;
  assign trim = force_trim ? forced_trim : search_trim;

endmodule
