// Successive approximation of the quadrature trim on the monitor's sign at its centre code.
module trim_search #(
  parameter int CHOP_SETTLE = 0,   // reference cycles after a chop change
  parameter int SLOW_SETTLE = 2,   // reference cycles after a trim or en change, at least 1
  parameter int PAIRED_BITS = 2    // low bits decided in both chop states
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       abort,
  input  logic       start,
  input  logic       cmp_out,
  input  logic       chop,         // chop state of the decision in cmp_out
  output logic       chop_toggle,  // flips chop on the next edge
  output logic [5:0] trim,
  output logic       busy,
  output logic       done          // from the final code to the next start
);

  localparam int TIMER_WIDTH = $clog2((SLOW_SETTLE > CHOP_SETTLE ? SLOW_SETTLE : CHOP_SETTLE) + 1) + 1;

  typedef enum logic [1:0] {IDLE, WAIT, DECIDE} state_t;

  state_t                 state;
  logic [TIMER_WIDTH-1:0] timer;
  logic [2:0]             bit_index;
  logic [5:0]             kept;           // code before the search, restored on abort
  logic                   second;         // second decision of a pair
  logic                   first_lag;
  logic                   lag;
  logic                   paired;
  logic [5:0]             code;

  // A lag clears the bit under test. With chop low the decision is lag when the code sits below
  // the trip point, with chop high when it sits above. A pair clears it only when both agree, so a
  // sign inside the centre code's rounding keeps the bit.
  assign lag    = chop ? cmp_out : !cmp_out;
  assign paired = bit_index < 3'(PAIRED_BITS);
  assign code   = (paired ? first_lag && lag : lag) ? trim & ~(6'd1 << bit_index) : trim;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state       <= IDLE;
      timer       <= '0;
      bit_index   <= 3'd5;
      kept        <= 6'd32;
      second      <= 1'b0;
      first_lag   <= 1'b0;
      chop_toggle <= 1'b0;
      trim        <= 6'd32;
      busy        <= 1'b0;
      done        <= 1'b0;
    end else begin
      chop_toggle <= 1'b0;

      if (abort) begin
        if (busy) trim <= kept;
        state <= IDLE;
        busy  <= 1'b0;
        done  <= 1'b0;
      end else begin
        case (state)
          IDLE:
            if (start) begin
              kept      <= trim;
              trim      <= 6'b100000;
              bit_index <= 3'd5;
              second    <= 1'b0;
              busy      <= 1'b1;
              done      <= 1'b0;
              timer     <= TIMER_WIDTH'(SLOW_SETTLE - 1);
              state     <= WAIT;
            end

          // The edge that ends the count is the one before the sample, which is where the chop
          // flip of a pair is asked for, so that it lands with the sample.
          WAIT:
            if (timer == 0) begin
              chop_toggle <= paired && !second;
              state       <= DECIDE;
            end else begin
              timer <= timer - 1'b1;
            end

          DECIDE:
            if (paired && !second) begin
              first_lag <= lag;
              second    <= 1'b1;
              timer     <= TIMER_WIDTH'(CHOP_SETTLE - 1);
              if (CHOP_SETTLE != 0) state <= WAIT;
            end else if (bit_index != 0) begin
              trim      <= code | (6'd1 << (bit_index - 1'b1));
              bit_index <= bit_index - 1'b1;
              second    <= 1'b0;
              timer     <= TIMER_WIDTH'(SLOW_SETTLE - 1);
              state     <= WAIT;
            end else begin
              trim  <= code;
              busy  <= 1'b0;
              done  <= 1'b1;
              state <= IDLE;
            end

          default:
            state <= IDLE;
        endcase
      end
    end

endmodule
