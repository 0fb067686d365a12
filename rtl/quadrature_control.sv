// Order of the monitor readings and trim searches once the loop is locked.
module quadrature_control (
  input  logic clk,
  input  logic rst_n,
  input  logic active,          // sequencer in run, low aborts
  input  logic lock,
  input  logic trim_request,    // register pulses
  input  logic read_request,
  input  logic auto_trim,       // readings and a search after the first lock
  input  logic search_done,     // level, from the final code to the next start
  input  logic read_done,       // pulse
  output logic search_start,
  output logic read_start,
  output logic mon_en,
  output logic reading_done,
  output logic busy
);

  typedef enum logic [2:0] {IDLE, FIRST_READING, SEARCH, LAST_READING, READING} state_t;

  state_t state;
  logic   first_lock;
  logic   trim_pending;
  logic   read_pending;
  logic   search_done_last;
  logic   search_end;

  assign busy       = state != IDLE;
  assign search_end = search_done && !search_done_last;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state            <= IDLE;
      first_lock       <= 1'b1;
      trim_pending     <= 1'b0;
      read_pending     <= 1'b0;
      search_done_last <= 1'b0;
      search_start     <= 1'b0;
      read_start       <= 1'b0;
      mon_en           <= 1'b0;
      reading_done     <= 1'b0;
    end else begin
      search_done_last <= search_done;
      search_start     <= 1'b0;
      read_start       <= 1'b0;
      if (trim_request) trim_pending <= 1'b1;
      if (read_request) read_pending <= 1'b1;

      if (!active) begin
        state        <= IDLE;
        first_lock   <= 1'b1;
        trim_pending <= trim_request;
        read_pending <= read_request;
        mon_en       <= 1'b0;
        reading_done <= 1'b0;
      end else begin
        case (state)
          // The search decides at the monitor's centre code, so the calibration after the first
          // lock takes a reading before it as well as after it.
          IDLE:
            if (lock && auto_trim && first_lock) begin
              first_lock   <= 1'b0;
              trim_pending <= 1'b0;
              reading_done <= 1'b0;
              mon_en       <= 1'b1;
              read_start   <= 1'b1;
              state        <= FIRST_READING;
            end else if (lock && trim_pending) begin
              trim_pending <= 1'b0;
              mon_en       <= 1'b1;
              search_start <= 1'b1;
              state        <= SEARCH;
            end else if (lock && read_pending) begin
              read_pending <= 1'b0;
              reading_done <= 1'b0;
              mon_en       <= 1'b1;
              read_start   <= 1'b1;
              state        <= READING;
            end

          FIRST_READING:
            if (read_done) begin
              search_start <= 1'b1;
              state        <= SEARCH;
            end

          SEARCH:
            if (search_end) begin
              if (auto_trim) begin
                reading_done <= 1'b0;
                read_start   <= 1'b1;
                state        <= LAST_READING;
              end else begin
                mon_en <= 1'b0;
                state  <= IDLE;
              end
            end

          LAST_READING, READING:
            if (read_done) begin
              reading_done <= 1'b1;
              mon_en       <= 1'b0;
              state        <= IDLE;
            end

          default:
            state <= IDLE;
        endcase
      end
    end

endmodule
