// Self-checking testbench of kisqua_ctrl around a behavioural loop and monitor.
`timescale 1ns / 1fs

module sequence_test;

  localparam real REF_PERIOD_NS  = 4.0;
  localparam real TARGET_HZ      = 6.0e9;
  localparam real WINDOW_S       = 2048 * 4.0e-9;
  localparam real PULL_HZ        = 60.0e6;   // fine range of the loop around the parked frequency
  localparam real FB_DELAY_NS    = 0.010;    // locked fb edge after the reference edge
  localparam int  JITTER_PS      = 20;
  localparam real OFFSET_HZ      = 2.0e6;
  localparam real LOSS_LIMIT_NS  = 30.0e3;
  localparam real SKEW_DEG       = 3.0;      // extra Q lag from tank mismatch
  localparam real CAL_DEG        = 5.625;    // angle that cal adds
  localparam real CODE_SETTLE_NS = 2.0;      // dac and chop
  localparam real SLOW_SETTLE_NS = 8.0;      // trim, cal and mon_en
  localparam int  SEARCH_CYCLES  = 20;

  logic       ref_clk;
  logic       rst_n;
  logic       fb;
  logic       cmp_out;
  logic [3:0] reg_addr;
  logic [7:0] reg_wdata;
  logic       reg_write;
  logic [7:0] reg_rdata;
  logic       en;
  logic [4:0] band;
  logic [5:0] trim;
  logic       cal_hold;
  logic       div_rst_n;
  logic       mon_en;
  logic       chop;
  logic       cal;
  logic [6:0] dac;
  logic       lock;
  logic       cal_fail;

  int  failures;
  real top_hz;
  real step_hz;
  real offset_hz;
  int  seed;
  int  lock_falls;
  int  lock_rises;
  int  counts_checked;
  int  readings_checked;
  int  searches_checked;
  int  off_d0;                // locked cycles whose difference is one count from d0

  kisqua_ctrl dut (.*);

  // REFERENCE
  initial begin
    ref_clk = 1'b0;
    forever #(REF_PERIOD_NS / 2) ref_clk = ~ref_clk;
  end

  // OSCILLATOR LAW
  function automatic real parked_hz(input logic [4:0] code);
    return top_hz - step_hz * code;
  endfunction

  function automatic bit reachable(input logic [4:0] code);
    return parked_hz(code) - TARGET_HZ <= PULL_HZ && TARGET_HZ - parked_hz(code) <= PULL_HZ;
  endfunction

  function automatic real window_count(input real hz);
    return hz / 24.0 * WINDOW_S;
  endfunction

  function automatic int nearest_band();
    real error;
    real best_error;
    nearest_band = 0;
    best_error   = 1.0e30;
    for (int code = 0; code < 32; code++) begin
      error = window_count(parked_hz(code)) - 2048.0;
      if (error < 0) error = -error;
      if (error < best_error) begin
        best_error   = error;
        nearest_band = code;
      end
    end
  endfunction

  // BEHAVIOURAL LOOP
  // With cal_hold low and the band within reach the loop is taken as locked. fb then runs at
  // (6 GHz + offset_hz) / 24 with its edges 10 ps after the reference edges and +-20 ps of
  // jitter, which puts fb edges on both sides of the synchroniser's sampling edge.
  real grid;
  real period;
  real rise;
  real free_hz;
  bit  locked_mode;
  bit  was_locked;

  initial begin
    fb         = 1'b0;
    was_locked = 1'b0;
    forever begin
      if (!(en && div_rst_n)) begin
        fb         = 1'b0;
        was_locked = 1'b0;
        wait (en && div_rst_n);
        grid = $realtime;
      end

      locked_mode = !cal_hold && reachable(band);
      if (locked_mode && !was_locked) begin
        grid = REF_PERIOD_NS * ($floor($realtime / REF_PERIOD_NS) + 1.0) + REF_PERIOD_NS / 2 + FB_DELAY_NS;
        if (grid - REF_PERIOD_NS > $realtime) grid = grid - REF_PERIOD_NS;
      end
      was_locked = locked_mode;

      free_hz = parked_hz(band);
      if (!cal_hold && free_hz > TARGET_HZ + PULL_HZ) free_hz = free_hz - PULL_HZ;
      else if (!cal_hold && free_hz < TARGET_HZ - PULL_HZ) free_hz = free_hz + PULL_HZ;
      period = 24.0e9 / (locked_mode ? TARGET_HZ + offset_hz : free_hz);

      rise = grid + (locked_mode ? 1.0e-3 * $dist_uniform(seed, -JITTER_PS, JITTER_PS) : 0.0);
      if (rise > $realtime) #(rise - $realtime);
      fb = en && div_rst_n;
      #(period / 2) fb = 1'b0;
      grid = grid + period;
    end
  end

  // BEHAVIOURAL MONITOR
  // The trip code is C + k (e + cal x CAL) with chop low and C - k (e + cal x CAL) with chop high,
  // and cmp_out is high when dac is above it. A decision taken within 2 ns of a dac or chop change,
  // or within 8 ns of a trim, cal or mon_en change, comes out inverted, so a short settle count
  // shows up as a wrong reading. The trim law is the oscillator model's.
  real monitor_centre;    // C
  real monitor_gain;      // k, codes a degree
  real code_changed_ns;
  real slow_changed_ns;
  bit  decision;

  function automatic real lag_deg(input int code);
    if (code < 16)      return 79.20 + (84.70 - 79.20) * code / 16.0;
    else if (code < 31) return 84.70 + (89.86 - 84.70) * (code - 16) / 15.0;
    else if (code < 32) return 89.86 + (90.16 - 89.86) * (code - 31);
    else if (code < 47) return 90.16 + (95.38 - 90.16) * (code - 32) / 15.0;
    else                return 95.38 + (100.85 - 95.38) * (code - 47) / 16.0;
  endfunction

  function automatic real error_deg(input int code, input real skew = SKEW_DEG);
    return lag_deg(code) + skew - 90.0;
  endfunction

  function automatic int best_trim(input real skew = SKEW_DEG);
    best_trim = 0;
    for (int code = 1; code < 64; code++)
      if ($abs(error_deg(code, skew)) < $abs(error_deg(best_trim, skew))) best_trim = code;
  endfunction

  function automatic real trip(input real centre, input real gain, input bit chopped, input bit cal_on,
                               input real angle);
    real signal;
    signal = gain * (angle + (cal_on ? CAL_DEG : 0.0));
    return chopped ? centre - signal : centre + signal;
  endfunction

  // The successive approximation keeps a code that is not above the trip point.
  function automatic int trip_code(input real centre, input real gain, input bit chopped, input bit cal_on,
                                   input real angle);
    real point;
    point = trip(centre, gain, chopped, cal_on, angle);
    if (point < 0.0) return 0;
    if (point >= 127.0) return 127;
    return $rtoi($floor(point));
  endfunction

  // Reading that the logic should give: degrees in 1/8, both raw readings and the centre in
  // quarter codes (unchanged when both pairs rail).
  task automatic expected_reading(input real centre, input real gain, input real angle, input int old_centre,
                                  output int degrees, output int low, output int high, output int quarters);
    int  codes[4];
    bit  low_railed;
    bit  high_railed;
    int  span;
    int  magnitude;
    int  quotient;
    for (int index = 0; index < 4; index++)
      codes[index] = trip_code(centre, gain, index[0], !index[1], angle);
    high_railed = codes[0] == 0 || codes[0] == 127 || codes[1] == 0 || codes[1] == 127;
    low_railed  = codes[2] == 0 || codes[2] == 127 || codes[3] == 0 || codes[3] == 127;
    high        = codes[0] - codes[1];
    low         = codes[2] - codes[3];
    span        = high - low;
    magnitude   = low < 0 ? -low : low;
    if (!low_railed && !high_railed) quarters = codes[0] + codes[1] + codes[2] + codes[3] + 2;
    else if (!low_railed)            quarters = 2 * (codes[2] + codes[3]) + 2;
    else if (!high_railed)           quarters = 2 * (codes[0] + codes[1]) + 2;
    else                             quarters = old_centre;
    if (low_railed || high_railed) begin
      degrees = low < 0 ? -127 : 127;
    end else if (span <= 0) begin
      degrees = -128;
    end else begin
      quotient = (90 * magnitude + span) / (2 * span);
      if (quotient > 127) quotient = 127;
      degrees = low < 0 ? -quotient : quotient;
    end
  endtask

  // Trim that the search should find from a centre in quarter codes: single decisions on bits 5
  // to 2, then both chop states on bits 1 and 0.
  function automatic int expected_search(input real centre, input real gain, input int quarters,
                                         input real skew = SKEW_DEG);
    int  decision_code;
    bit  chopped;
    int  code;
    int  probe;
    bit  lag_first;
    bit  lag_second;
    chopped       = quarters % 4 == 1;
    decision_code = chopped ? quarters / 4 : (quarters + 3) / 4;
    code          = 0;
    for (int index = 5; index >= 0; index--) begin
      probe     = code | (1 << index);
      lag_first = (decision_code > trip(centre, gain, chopped, 1'b0, error_deg(probe, skew))) == chopped;
      if (index < 2) begin
        lag_second = (decision_code > trip(centre, gain, !chopped, 1'b0, error_deg(probe, skew))) == !chopped;
        lag_first  = lag_first && lag_second;
      end
      if (!lag_first) code = probe;
    end
    return code;
  endfunction

  initial begin
    monitor_centre  = 66.4;
    monitor_gain    = 2.7;
    code_changed_ns = 0.0;
    slow_changed_ns = -100.0;
  end
  always @(dac or chop) code_changed_ns = $realtime;
  always @(trim or cal or mon_en) slow_changed_ns = $realtime;

  always @(negedge ref_clk) begin
    decision = dac > trip(monitor_centre, monitor_gain, chop, cal, error_deg(trim));
    if ($realtime - code_changed_ns < CODE_SETTLE_NS - 1.0e-6 || $realtime - slow_changed_ns < SLOW_SETTLE_NS - 1.0e-6)
      decision = !decision;
    cmp_out <= mon_en && decision;
  end

  // RUNNING CHECKS
  real exact;
  int  reading_degrees;
  int  reading_low;
  int  reading_high;
  int  reading_quarters;
  int  reading_centre;
  int  search_length;
  bit  search_seen;

  initial begin
    reading_centre = 256;
    search_length  = 0;
    search_seen    = 1'b0;
  end

  always @(posedge ref_clk) begin
    if (dut.counter_done && dut.u_sequencer.state == dut.u_sequencer.MEASURE) begin
      exact = window_count(parked_hz(band));
      counts_checked++;
      if (dut.count > exact + 1.0 || dut.count < exact - 1.0) begin
        failures++;
        $display("FAIL band %0d counted %0d, expected %.1f +-1", band, dut.count, exact);
      end
    end

    if (dut.monitor_done) begin
      readings_checked++;
      expected_reading(monitor_centre, monitor_gain, error_deg(trim), reading_centre, reading_degrees,
                       reading_low, reading_high, reading_quarters);
      if (dut.degrees != reading_degrees || dut.reading_low != reading_low || dut.reading_high != reading_high
          || dut.centre != reading_quarters) begin
        failures++;
        $display("FAIL trim %0d read %0d/8 deg, %0d, %0d, centre %0d/4, expected %0d/8, %0d, %0d, %0d/4", trim,
                 dut.degrees, dut.reading_low, dut.reading_high, dut.centre, reading_degrees, reading_low,
                 reading_high, reading_quarters);
      end
      if ($abs(dut.degrees / 8.0 - error_deg(trim)) > 0.5) begin
        failures++;
        $display("FAIL trim %0d read %.3f deg against a quadrature error of %.3f deg", trim,
                 dut.degrees / 8.0, error_deg(trim));
      end
      reading_centre = dut.centre;
    end

    if (dut.search_start) search_length = 0;
    if (dut.u_trim.busy) search_length++;
    if (dut.trim_done && !search_seen) begin
      searches_checked++;
      expect_equal("search length in reference cycles", search_length, SEARCH_CYCLES);
      expect_equal("trim after the search", trim, expected_search(monitor_centre, monitor_gain, reading_centre));
      if ($abs(int'(trim) - best_trim()) > 1) begin
        failures++;
        $display("FAIL trim %0d is more than one step from the best code %0d", trim, best_trim());
      end
    end
    search_seen = dut.trim_done;
  end

  always @(posedge ref_clk)
    if (lock && dut.u_lock.deviation != 0) off_d0++;

  always @(posedge lock) lock_rises++;
  always @(negedge lock) lock_falls++;

  // SWEEP OF THE MONITOR'S CENTRE AND GAIN
  // trim_search and monitor_search on their own, around the same monitor law, take a reading and
  // then a search at every point of a grid of centres from 61 to 67 codes, gains from 2.5 to 6
  // codes a degree and skews from -8 to +8 degrees.
  logic              sweep_rst_n;
  logic              sweep_read;
  logic              sweep_search;
  logic              sweep_cmp;
  logic              sweep_chop;
  logic              sweep_cal;
  logic [6:0]        sweep_dac;
  logic [5:0]        sweep_trim;
  logic              sweep_toggle;
  logic              sweep_search_busy;
  logic              sweep_trim_done;
  logic              sweep_read_busy;
  logic              sweep_read_done;
  logic signed [7:0] sweep_degrees;
  logic signed [7:0] sweep_low;
  logic signed [7:0] sweep_high;
  logic [8:0]        sweep_centre;
  real               sweep_skew;
  real               sweep_code_ns;
  real               sweep_slow_ns;
  bit                sweep_decision;

  trim_search u_sweep_trim (
    .clk         (ref_clk),
    .rst_n       (sweep_rst_n),
    .abort       (1'b0),
    .start       (sweep_search),
    .cmp_out     (sweep_cmp),
    .chop        (sweep_chop),
    .chop_toggle (sweep_toggle),
    .trim        (sweep_trim),
    .busy        (sweep_search_busy),
    .done        (sweep_trim_done)
  );

  monitor_search u_sweep_monitor (
    .clk          (ref_clk),
    .rst_n        (sweep_rst_n),
    .abort        (1'b0),
    .start        (sweep_read),
    .hold         (sweep_search_busy),
    .chop_toggle  (sweep_toggle),
    .cmp_out      (sweep_cmp),
    .chop         (sweep_chop),
    .cal          (sweep_cal),
    .dac          (sweep_dac),
    .busy         (sweep_read_busy),
    .done         (sweep_read_done),
    .degrees      (sweep_degrees),
    .reading_low  (sweep_low),
    .reading_high (sweep_high),
    .centre       (sweep_centre)
  );

  initial begin
    sweep_code_ns = 0.0;
    sweep_slow_ns = 0.0;
  end
  always @(sweep_dac or sweep_chop) sweep_code_ns = $realtime;
  always @(sweep_trim or sweep_cal or sweep_read_busy or sweep_search_busy) sweep_slow_ns = $realtime;

  always @(negedge ref_clk) begin
    sweep_decision = sweep_dac > trip(monitor_centre, monitor_gain, sweep_chop, sweep_cal,
                                      error_deg(sweep_trim, sweep_skew));
    if ($realtime - sweep_code_ns < CODE_SETTLE_NS - 1.0e-6 || $realtime - sweep_slow_ns < SLOW_SETTLE_NS - 1.0e-6)
      sweep_decision = !sweep_decision;
    sweep_cmp <= sweep_decision;
  end

  task automatic sweep_point(output int distance, output real reading_error, output bit mismatch);
    int  degrees;
    int  low;
    int  high;
    int  quarters;
    int  old_centre;
    old_centre = sweep_centre;
    @(negedge ref_clk) sweep_read = 1'b1;
    @(negedge ref_clk) sweep_read = 1'b0;
    while (sweep_read_busy) @(negedge ref_clk);
    expected_reading(monitor_centre, monitor_gain, error_deg(sweep_trim, sweep_skew), old_centre, degrees, low, high,
                     quarters);
    mismatch = sweep_degrees != degrees || sweep_low != low || sweep_high != high || sweep_centre != quarters;
    reading_error = degrees > -127 && degrees < 127 ? sweep_degrees / 8.0 - error_deg(sweep_trim, sweep_skew) : 0.0;
    quarters = sweep_centre;

    @(negedge ref_clk) sweep_search = 1'b1;
    @(negedge ref_clk) sweep_search = 1'b0;
    while (sweep_search_busy) @(negedge ref_clk);
    if (sweep_trim != expected_search(monitor_centre, monitor_gain, quarters, sweep_skew)) mismatch = 1'b1;
    distance = $abs(int'(sweep_trim) - best_trim(sweep_skew));
  endtask

  task automatic run_sweep();
    int  points;
    int  misses;
    int  mismatches;
    int  distance;
    real reading_error;
    real worst_error;
    bit  mismatch;
    points      = 0;
    misses      = 0;
    mismatches  = 0;
    worst_error = 0.0;
    for (int centre_index = 0; centre_index <= 12; centre_index++)
      for (int gain_index = 0; gain_index <= 7; gain_index++)
        for (int skew_index = 0; skew_index <= 40; skew_index++) begin
          monitor_centre = 61.07 + 0.5 * centre_index;
          monitor_gain   = 2.5 + 0.5 * gain_index;
          sweep_skew     = -8.03 + 0.4 * skew_index;
          sweep_point(distance, reading_error, mismatch);
          points++;
          if (distance > 1) begin
            misses++;
            $display("FAIL sweep centre %.2f gain %.2f skew %.2f: trim %0d, best %0d", monitor_centre, monitor_gain,
                     sweep_skew, sweep_trim, best_trim(sweep_skew));
          end
          if (mismatch) begin
            mismatches++;
            $display("FAIL sweep centre %.2f gain %.2f skew %.2f: logic and model disagree", monitor_centre,
                     monitor_gain, sweep_skew);
          end
          if ($abs(reading_error) > $abs(worst_error)) worst_error = reading_error;
        end
    failures += misses + mismatches;
    if ($abs(worst_error) > 0.6) begin
      failures++;
      $display("FAIL sweep reading error %.3f deg", worst_error);
    end
    $display("     sweep: %0d points, %0d more than one step from the best code, %0d disagreements with the model, largest reading error %.3f deg",
             points, misses, mismatches, worst_error);
  endtask

  // REGISTER PORT
  task automatic write_register(input logic [3:0] address, input logic [7:0] data);
    @(negedge ref_clk);
    reg_addr  = address;
    reg_wdata = data;
    reg_write = 1'b1;
    @(negedge ref_clk);
    reg_write = 1'b0;
  endtask

  task automatic read_register(input logic [3:0] address, output logic [7:0] data);
    @(negedge ref_clk);
    reg_addr = address;
    @(negedge ref_clk);
    data = reg_rdata;
  endtask

  task automatic expect_equal(input string what, input int got, input int wanted);
    if (got != wanted) begin
      failures++;
      $display("FAIL %s is %0d, expected %0d", what, got, wanted);
    end else begin
      $display("ok   %s = %0d", what, got);
    end
  endtask

  task automatic wait_for_lock(input real limit_ns, output bit seen);
    real start;
    start = $realtime;
    seen  = 1'b0;
    while (!seen && $realtime - start < limit_ns) begin
      @(posedge ref_clk);
      seen = lock;
    end
  endtask

  task automatic wait_for_trim(input real limit_ns);
    real start;
    start = $realtime;
    while (!dut.trim_done && $realtime - start < limit_ns) @(posedge ref_clk);
    if (!dut.trim_done) begin
      failures++;
      $display("FAIL no trim result within %.0f us", limit_ns / 1.0e3);
    end
  endtask

  task automatic wait_for_reading(input real limit_ns);
    real start;
    start = $realtime;
    @(posedge ref_clk);
    while ((dut.quadrature_busy || !dut.reading_done) && $realtime - start < limit_ns) @(posedge ref_clk);
    if (dut.quadrature_busy || !dut.reading_done) begin
      failures++;
      $display("FAIL no monitor reading within %.0f us", limit_ns / 1.0e3);
    end
  endtask

  // Compares the monitor's registers with its outputs.
  task automatic check_monitor_registers(input string name);
    logic [7:0] value;
    int         offset;
    read_register(4'h7, value);
    expect_equal({name, " degrees register"}, $signed(value), dut.degrees);
    read_register(4'hA, value);
    expect_equal({name, " cal-low reading register"}, $signed(value), dut.reading_low);
    read_register(4'hB, value);
    expect_equal({name, " cal-high reading register"}, $signed(value), dut.reading_high);
    read_register(4'hC, value);
    offset = dut.centre - 256;
    expect_equal({name, " centre register"}, $signed(value), offset > 127 ? 127 : offset < -128 ? -128 : offset);
  endtask

  // Checks the band, the readings and the trim search after a lock.
  task automatic check_locked(input string name, input bit readings);
    logic [7:0] value;
    expect_equal({name, " band"}, band, nearest_band());
    expect_equal({name, " cal_hold"}, cal_hold, 0);
    expect_equal({name, " cal_fail"}, cal_fail, 0);
    read_register(4'h4, value);
    expect_equal({name, " status lock and cal_done"}, value & 8'h07, 8'h05);

    wait_for_trim(20.0e3);
    if (readings) begin
      wait_for_reading(20.0e3);
      read_register(4'h4, value);
      expect_equal({name, " status trim_done and reading_done"}, value & 8'h28, 8'h28);
      check_monitor_registers(name);
    end
    read_register(4'h6, value);
    expect_equal({name, " trim register"}, value, trim);
    expect_equal({name, " trim one step from the best code"}, $abs(int'(trim) - best_trim()) <= 1, 1);
    @(negedge ref_clk);
    expect_equal({name, " mon_en after the calibration"}, mon_en, 0);
  endtask

  // Shifts the output by the given offset and checks that lock clears in time.
  task automatic check_loss(input string name, input real offset);
    real start;
    start     = $realtime;
    offset_hz = offset;
    while (lock && $realtime - start < 2 * LOSS_LIMIT_NS) @(posedge ref_clk);
    offset_hz = 0.0;
    if (lock || $realtime - start > LOSS_LIMIT_NS) begin
      failures++;
      $display("FAIL %s lock not cleared within %.0f us of a %.1f MHz offset", name,
               LOSS_LIMIT_NS / 1.0e3, offset / 1.0e6);
    end else begin
      $display("ok   %s lock cleared %.1f us after a %.1f MHz offset", name,
               ($realtime - start) / 1.0e3, offset / 1.0e6);
    end
  endtask

  // SCENARIOS
  bit         seen;
  logic [7:0] value;
  int         falls;
  int         rises;

  initial begin
    failures         = 0;
    seed             = 1;
    lock_falls       = 0;
    lock_rises       = 0;
    counts_checked   = 0;
    off_d0           = 0;
    readings_checked = 0;
    offset_hz        = 0.0;
    rst_n            = 1'b0;
    reg_addr         = 4'h0;
    reg_wdata        = 8'h00;
    reg_write        = 1'b0;

    // Cold start
    top_hz  = 6.35e9;
    step_hz = 30.0e6;
    #100;
    @(negedge ref_clk) rst_n = 1'b1;
    wait_for_lock(150.0e3, seen);
    expect_equal("cold start locked", seen, 1);
    $display("     locked at %.1f us", $realtime / 1.0e3);
    check_locked("cold start", 1'b1);

    // Requested trim search, followed by a reading with auto_trim set
    write_register(4'h0, 8'h31);
    repeat (3) @(negedge ref_clk);
    expect_equal("trim_done cleared by a new search", dut.trim_done, 0);
    wait_for_trim(20.0e3);
    wait_for_reading(20.0e3);

    // Requested reading at a forced trim code, 2.3 degrees below quadrature
    write_register(4'h2, 8'd16);
    write_register(4'h0, 8'h69);
    repeat (3) @(negedge ref_clk);
    expect_equal("reading_done cleared by a new reading", dut.reading_done, 0);
    wait_for_reading(20.0e3);
    expect_equal("trim_done held by a reading", dut.trim_done, 1);
    check_monitor_registers("forced trim 16");
    write_register(4'h0, 8'h21);

    falls  = lock_falls;
    off_d0 = 0;
    #40.0e3;
    expect_equal("lock drops in 40 us locked with jitter", lock_falls - falls, 0);
    expect_equal("difference one count from d0 in the 40 us", off_d0 > 100, 1);
    check_loss("cold start", OFFSET_HZ);

    // Forced codes
    write_register(4'h1, 8'd5);
    write_register(4'h2, 8'd9);
    write_register(4'h0, 8'h2d);
    @(negedge ref_clk);
    expect_equal("forced band", band, 5);
    expect_equal("forced trim", trim, 9);
    read_register(4'h5, value);
    expect_equal("band register while forced", value, 5);
    write_register(4'h0, 8'h21);
    @(negedge ref_clk);
    expect_equal("band after force", band, nearest_band());

    // Second law, nearest band 10.5 counts off, refused at a tolerance of 9
    top_hz  = 6.03076e9 + 10 * 70.0e6;
    step_hz = 70.0e6;
    write_register(4'h3, 8'd9);
    write_register(4'h0, 8'h23);
    rises = lock_rises;
    repeat (4) @(posedge ref_clk);
    while (!dut.cal_done) @(posedge ref_clk);
    #10.0e3;
    expect_equal("tolerance 9 cal_fail", cal_fail, 1);
    expect_equal("tolerance 9 band", band, 10);
    expect_equal("tolerance 9 lock assertions", lock_rises - rises, 0);

    // Same law at a tolerance of 12, restart in a window, negative offset
    write_register(4'h3, 8'd12);
    write_register(4'h0, 8'h23);
    while (!(dut.counter_busy && dut.u_sequencer.bit_index == 3)) @(posedge ref_clk);
    #1.0e3;
    write_register(4'h0, 8'h03);
    wait_for_lock(150.0e3, seen);
    expect_equal("restart locked", seen, 1);
    #5.0e3;
    expect_equal("no trim search with auto_trim low", dut.trim_done || mon_en, 0);
    write_register(4'h0, 8'h11);
    check_locked("restart", 1'b0);
    check_loss("restart", -OFFSET_HZ);

    // Disable
    write_register(4'h0, 8'h00);
    @(negedge ref_clk);
    expect_equal("disabled en, cal_hold, div_rst_n, mon_en, lock", {en, cal_hold, div_rst_n, mon_en, lock}, 0);

    // Search out of reach
    @(negedge ref_clk) rst_n = 1'b0;
    top_hz  = 6.55e9;
    step_hz = 10.0e6;
    #100;
    rises = lock_rises;
    @(negedge ref_clk) rst_n = 1'b1;
    while (!dut.cal_done && $realtime < 1.0e6) @(posedge ref_clk);
    #20.0e3;
    expect_equal("out of reach cal_fail", cal_fail, 1);
    expect_equal("out of reach cal_hold", cal_hold, 1);
    expect_equal("out of reach band", band, 31);
    expect_equal("out of reach lock assertions", lock_rises - rises, 0);
    read_register(4'h4, value);
    expect_equal("out of reach status", value, 8'h06);

    // Centre and gain sweep
    sweep_read   = 1'b0;
    sweep_search = 1'b0;
    sweep_skew   = 0.0;
    sweep_rst_n  = 1'b0;
    #100;
    @(negedge ref_clk) sweep_rst_n = 1'b1;
    run_sweep();

    expect_equal("band counts checked", counts_checked, 32);
    expect_equal("monitor readings checked", readings_checked, 4);
    expect_equal("trim searches checked", searches_checked, 3);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
