// Chopped trip-code reading of the quadrature monitor, scaled to degrees by the cal angle.
module monitor_search #(
  parameter int DAC_SETTLE  = 0,   // reference cycles after a dac change
  parameter int CHOP_SETTLE = 0,   // reference cycles after a chop change
  parameter int SLOW_SETTLE = 2,   // reference cycles after a trim, cal or en change
  parameter int CAL_ANGLE   = 90   // angle that cal adds, 1/16 degree
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              abort,
  input  logic              start,
  input  logic              hold,          // trim search running, dac and chop stay put
  input  logic              chop_toggle,
  input  logic              cmp_out,
  output logic              chop,
  output logic              cal,
  output logic [6:0]        dac,
  output logic              busy,
  output logic              done,
  output logic signed [7:0] degrees,       // 1/8 degree, positive when Q lags, -128 without a gain
  output logic signed [7:0] reading_low,   // T0 - T1 with cal low
  output logic signed [7:0] reading_high,  // T0 - T1 with cal high
  output logic [8:0]        centre         // (T0 + T1) / 2 in quarter codes
);

  localparam int CODE_WAIT   = DAC_SETTLE > CHOP_SETTLE ? DAC_SETTLE : CHOP_SETTLE;
  localparam int FIRST_WAIT  = SLOW_SETTLE > CODE_WAIT ? SLOW_SETTLE : CODE_WAIT;
  localparam int TIMER_WIDTH = $clog2(FIRST_WAIT + 1) + 1;

  typedef enum logic [2:0] {IDLE, WAIT, DECIDE, SCALE, DIVIDE, FINISH} state_t;

  state_t                 state;
  logic [TIMER_WIDTH-1:0] timer;
  logic [2:0]             bit_index;
  logic [6:0]             code;
  logic                   code_railed;
  logic [6:0]             first_trip;    // chop-low trip code of the pair in progress
  logic                   first_railed;
  logic                   pair_railed;
  logic [7:0]             pair_sum;
  logic signed [7:0]      pair_difference;
  logic [7:0]             high_sum;
  logic                   high_railed;
  logic                   low_railed;
  logic signed [8:0]      span;          // Rcal - R
  logic [6:0]             magnitude;
  logic [14:0]            dividend;
  logic [8:0]             divisor;
  logic [14:0]            remainder;
  logic [15:0]            trial;
  logic [6:0]             quotient;
  logic [2:0]             step;
  logic                   negative;
  logic [6:0]             centre_code;
  logic                   centre_chop;

  // A high cmp_out means the code is above the trip point, so the bit under test is cleared.
  assign code            = cmp_out ? dac & ~(7'd1 << bit_index) : dac;
  assign code_railed     = code == '0 || code == '1;
  assign pair_railed     = first_railed || code_railed;
  assign pair_sum        = 8'(first_trip) + 8'(code);
  assign pair_difference = $signed({1'b0, first_trip}) - $signed({1'b0, code});

  // DEGREES
  // e = CAL x R / (Rcal - R). With CAL_ANGLE in 1/16 degree, e in 1/8 degree is
  // CAL_ANGLE x R / 2 (Rcal - R), rounded as (CAL_ANGLE |R| + span) / (2 span).
  assign span      = 9'(reading_high) - 9'(reading_low);
  assign magnitude = reading_low < 0 ? 7'(-reading_low) : 7'(reading_low);
  assign dividend  = 15'(CAL_ANGLE) * 15'(magnitude) + 15'(span);
  assign divisor   = {span[7:0], 1'b0};
  assign trial     = {1'b0, remainder} - (16'(divisor) << step);

  // SIGN DECISION POINT
  // Between readings dac and chop sit where the trim search decides: the centre rounded to a
  // whole code, with the chop state that puts the threshold on the lag side of zero (a code at
  // or above the centre with chop low, below it with chop high).
  assign centre_chop = centre[1:0] == 2'd1;
  assign centre_code = centre_chop ? 7'(centre >> 2) : 7'((centre + 9'd3) >> 2);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state        <= IDLE;
      timer        <= '0;
      bit_index    <= 3'd6;
      chop         <= 1'b0;
      cal          <= 1'b0;
      dac          <= 7'd64;
      busy         <= 1'b0;
      done         <= 1'b0;
      degrees      <= '0;
      reading_low  <= '0;
      reading_high <= '0;
      centre       <= 9'd256;
      first_trip   <= '0;
      first_railed <= 1'b0;
      high_sum     <= '0;
      high_railed  <= 1'b0;
      low_railed   <= 1'b0;
      remainder    <= '0;
      quotient     <= '0;
      step         <= '0;
      negative     <= 1'b0;
    end else begin
      done <= 1'b0;

      if (abort) begin
        state <= IDLE;
        busy  <= 1'b0;
        cal   <= 1'b0;
        chop  <= centre_chop;
        dac   <= centre_code;
      end else begin
        case (state)
          IDLE:
            if (start) begin
              busy      <= 1'b1;
              cal       <= 1'b1;
              chop      <= 1'b0;
              dac       <= 7'd64;
              bit_index <= 3'd6;
              timer     <= TIMER_WIDTH'(FIRST_WAIT - 1);
              state     <= FIRST_WAIT == 0 ? DECIDE : WAIT;
            end else if (hold) begin
              if (chop_toggle) chop <= !chop;
            end else begin
              chop <= centre_chop;
              dac  <= centre_code;
            end

          // The edge that ends the count is the one before the sample, and cmp_out was latched
          // on the falling edge between them.
          WAIT:
            if (timer == 0) state <= DECIDE;
            else            timer <= timer - 1'b1;

          // TRIP CODES
          // The pair with cal high comes first, so cal is low again when the reading ends.
          DECIDE:
            if (bit_index != 0) begin
              dac       <= code | (7'd1 << (bit_index - 1'b1));
              bit_index <= bit_index - 1'b1;
              timer     <= TIMER_WIDTH'(DAC_SETTLE - 1);
              if (DAC_SETTLE != 0) state <= WAIT;
            end else begin
              dac       <= 7'd64;
              bit_index <= 3'd6;
              if (!chop) begin
                first_trip   <= code;
                first_railed <= code_railed;
                chop         <= 1'b1;
                timer        <= TIMER_WIDTH'(CODE_WAIT - 1);
                if (CODE_WAIT != 0) state <= WAIT;
              end else if (cal) begin
                reading_high <= pair_difference;
                high_sum     <= pair_sum;
                high_railed  <= pair_railed;
                cal          <= 1'b0;
                chop         <= 1'b0;
                timer        <= TIMER_WIDTH'(FIRST_WAIT - 1);
                if (FIRST_WAIT != 0) state <= WAIT;
              end else begin
                reading_low <= pair_difference;
                low_railed  <= pair_railed;
                state       <= SCALE;

                // Each trip code is the floor of its trip point, so a sum runs half a code low. A
                // pair with a code at a ladder end says nothing about the centre.
                if (!pair_railed && !high_railed)
                  centre <= 9'(high_sum) + 9'(pair_sum) + 9'd2;
                else if (!pair_railed)
                  centre <= {pair_sum, 1'b0} + 9'd2;
                else if (!high_railed)
                  centre <= {high_sum, 1'b0} + 9'd2;
              end
            end

          // A reading with a trip code at a ladder end is out of range and saturates.
          SCALE: begin
            negative  <= reading_low < 0;
            remainder <= dividend;
            quotient  <= '0;
            step      <= 3'd6;
            if (high_railed || low_railed || (span > 0 && 17'(dividend) >= 17'(divisor) << 7)) begin
              degrees <= reading_low < 0 ? -8'sd127 : 8'sd127;
              state   <= FINISH;
            end else if (span <= 0) begin
              degrees <= -8'sd128;
              state   <= FINISH;
            end else begin
              state <= DIVIDE;
            end
          end

          DIVIDE: begin
            if (!trial[15]) begin
              remainder      <= trial[14:0];
              quotient[step] <= 1'b1;
            end
            if (step == 0) begin
              degrees <= negative ? -$signed({1'b0, quotient | 7'(!trial[15])})
                                  :  $signed({1'b0, quotient | 7'(!trial[15])});
              state   <= FINISH;
            end else begin
              step <= step - 1'b1;
            end
          end

          FINISH: begin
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
