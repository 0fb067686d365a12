// Register file of the calibration logic.
module registers (
  input  logic              clk,
  input  logic              rst_n,
  input  logic [3:0]        addr,
  input  logic [7:0]        wdata,
  input  logic              write,
  output logic [7:0]        rdata,

  output logic              enable,
  output logic              calibrate,      // pulse
  output logic              force_band,
  output logic              force_trim,
  output logic              trim_start,     // pulse
  output logic              auto_trim,
  output logic              read_start,     // pulse
  output logic [4:0]        forced_band,
  output logic [5:0]        forced_trim,
  output logic [7:0]        tolerance,

  input  logic              lock,
  input  logic              cal_fail,
  input  logic              cal_done,
  input  logic              trim_done,
  input  logic              busy,
  input  logic              reading_done,
  input  logic [4:0]        band,
  input  logic [5:0]        trim,
  input  logic signed [7:0] degrees,
  input  logic signed [7:0] reading_low,
  input  logic signed [7:0] reading_high,
  input  logic [8:0]        centre,
  input  logic [11:0]       count
);

  localparam logic [3:0] CONTROL     = 4'h0;
  localparam logic [3:0] BAND_FORCED = 4'h1;
  localparam logic [3:0] TRIM_FORCED = 4'h2;
  localparam logic [3:0] TOLERANCE   = 4'h3;
  localparam logic [3:0] STATUS      = 4'h4;
  localparam logic [3:0] BAND_USED   = 4'h5;
  localparam logic [3:0] TRIM_USED   = 4'h6;
  localparam logic [3:0] MONITOR     = 4'h7;
  localparam logic [3:0] COUNT_LOW   = 4'h8;
  localparam logic [3:0] COUNT_HIGH  = 4'h9;
  localparam logic [3:0] READ_LOW    = 4'hA;
  localparam logic [3:0] READ_HIGH   = 4'hB;
  localparam logic [3:0] CENTRE      = 4'hC;

  logic [7:0]        read_value;
  logic [7:0]        count_low;
  logic [7:0]        count_high;
  logic signed [9:0] centre_offset;
  logic [7:0]        centre_value;

  assign count_low  = count[7:0];
  assign count_high = {4'h0, count[11:8]};

  // Centre in quarter codes from code 64, saturated to a signed byte
  assign centre_offset = $signed({1'b0, centre}) - 10'sd256;
  assign centre_value  = centre_offset > 10'sd127  ? 8'h7f :
                         centre_offset < -10'sd128 ? 8'h80 : centre_offset[7:0];

  // WRITES
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      enable      <= 1'b1;
      calibrate   <= 1'b0;
      force_band  <= 1'b0;
      force_trim  <= 1'b0;
      trim_start  <= 1'b0;
      auto_trim   <= 1'b1;
      read_start  <= 1'b0;
      forced_band <= 5'd16;
      forced_trim <= 6'd32;
      tolerance   <= 8'd12;
    end else begin
      calibrate  <= 1'b0;
      trim_start <= 1'b0;
      read_start <= 1'b0;

      if (write)
        case (addr)
          CONTROL: begin
            enable     <= wdata[0];
            calibrate  <= wdata[1];
            force_band <= wdata[2];
            force_trim <= wdata[3];
            trim_start <= wdata[4];
            auto_trim  <= wdata[5];
            read_start <= wdata[6];
          end
          BAND_FORCED: forced_band <= wdata[4:0];
          TRIM_FORCED: forced_trim <= wdata[5:0];
          TOLERANCE:   tolerance   <= wdata;
          default: ;
        endcase
    end

  // READS
  always_comb
    case (addr)
      CONTROL:     read_value = {2'b00, auto_trim, 1'b0, force_trim, force_band, 1'b0, enable};
      BAND_FORCED: read_value = {3'b000, forced_band};
      TRIM_FORCED: read_value = {2'b00, forced_trim};
      TOLERANCE:   read_value = tolerance;
      STATUS:      read_value = {2'b00, reading_done, busy, trim_done, cal_done, cal_fail, lock};
      BAND_USED:   read_value = {3'b000, band};
      TRIM_USED:   read_value = {2'b00, trim};
      MONITOR:     read_value = degrees;
      COUNT_LOW:   read_value = count_low;
      COUNT_HIGH:  read_value = count_high;
      READ_LOW:    read_value = reading_low;
      READ_HIGH:   read_value = reading_high;
      CENTRE:      read_value = centre_value;
      default:     read_value = 8'h00;
    endcase

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rdata <= 8'h00;
    else        rdata <= read_value;

endmodule
