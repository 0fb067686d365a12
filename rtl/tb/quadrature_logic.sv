// Trim search and monitor reading of kisqua_ctrl, wired for the transistor benches.
`timescale 1ps / 1ps

module quadrature_logic #(
  parameter int DAC_SETTLE  = 0,
  parameter int CHOP_SETTLE = 0,
  parameter int SLOW_SETTLE = 2,
  parameter int CAL_ANGLE   = 90
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,       // trim search, on its rising edge
  input  logic       cmp_out,
  input  logic       read,        // monitor reading, on its rising edge
  output logic       mon_en,
  output logic       chop,
  output logic       cal,
  output logic [6:0] dac,
  output logic [5:0] trim,
  output logic       trim_done,
  output logic       read_done
);

  logic              start_last;
  logic              read_last;
  logic              search_start;
  logic              read_start;
  logic              search_busy;
  logic              reading_busy;
  logic              reading_end;
  logic              chop_toggle;
  logic signed [7:0] degrees;
  logic signed [7:0] reading_low;
  logic signed [7:0] reading_high;
  logic [8:0]        centre;
  int                search_edges;
  int                read_edges;
  logic              trim_done_seen;

  // REQUESTS
  // A request is taken only while both are idle.
  assign search_start = start && !start_last && !search_busy && !reading_busy;
  assign read_start   = read && !read_last && !search_busy && !reading_busy && !search_start;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      start_last <= 1'b0;
      read_last  <= 1'b0;
      mon_en     <= 1'b0;
      read_done  <= 1'b0;
    end else begin
      start_last <= start;
      read_last  <= read;
      if (read_start)  read_done <= 1'b0;
      if (reading_end) read_done <= 1'b1;

      if (search_start || read_start)  mon_en <= 1'b1;
      else if (!search_busy && !reading_busy) mon_en <= 1'b0;
    end

  trim_search #(
    .CHOP_SETTLE (CHOP_SETTLE),
    .SLOW_SETTLE (SLOW_SETTLE)
  ) u_trim (
    .clk         (clk),
    .rst_n       (rst_n),
    .abort       (1'b0),
    .start       (search_start),
    .cmp_out     (cmp_out),
    .chop        (chop),
    .chop_toggle (chop_toggle),
    .trim        (trim),
    .busy        (search_busy),
    .done        (trim_done)
  );

  monitor_search #(
    .DAC_SETTLE  (DAC_SETTLE),
    .CHOP_SETTLE (CHOP_SETTLE),
    .SLOW_SETTLE (SLOW_SETTLE),
    .CAL_ANGLE   (CAL_ANGLE)
  ) u_monitor (
    .clk          (clk),
    .rst_n        (rst_n),
    .abort        (1'b0),
    .start        (read_start),
    .hold         (search_busy),
    .chop_toggle  (chop_toggle),
    .cmp_out      (cmp_out),
    .chop         (chop),
    .cal          (cal),
    .dac          (dac),
    .busy         (reading_busy),
    .done         (reading_end),
    .degrees      (degrees),
    .reading_low  (reading_low),
    .reading_high (reading_high),
    .centre       (centre)
  );

  // RUN LOG
  // Each line is printed one edge after the result was registered, and the count is of reference
  // cycles from the request's edge to that of the result.
  initial trim_done_seen = 1'b0;

  always @(posedge clk) begin
    search_edges = search_start ? 0 : search_edges + 1;
    read_edges   = read_start ? 0 : read_edges + 1;

    if (trim_done && !trim_done_seen)
      $display("logic_search t_ns=%0d trim=%0d cycles=%0d", $time / 1000, trim, search_edges - 1);
    trim_done_seen = trim_done;

    if (reading_end)
      $display("logic_reading t_ns=%0d trim=%0d degrees_x8=%0d reading_low=%0d reading_high=%0d centre_x4=%0d cycles=%0d",
               $time / 1000, trim, degrees, reading_low, reading_high, centre, read_edges - 1);
  end

endmodule
