`include "constants.vams"
`include "disciplines.vams"

`define LEVEL(node) min(max(V(node, vss)/max(V(vdd, vss), 0.1), 0.0), 1.0)
`define HAT(k) max(0.0, 1.0 - abs(band_code - k))

module qvco_phase(vtune, band4, band3, band2, band1, band0, trim5, trim4, trim3, trim2, trim1, trim0,
                  div_rst_n, fb, qerr, vclk, vdd, vss);
input vtune, band4, band3, band2, band1, band0, trim5, trim4, trim3, trim2, trim1, trim0, div_rst_n;
input vclk, vdd;
output fb, qerr;
inout vss;
electrical vtune, band4, band3, band2, band1, band0, trim5, trim4, trim3, trim2, trim1, trim0;
electrical div_rst_n, fb, qerr, vclk, vdd, vss;
electrical cycles, level;

// BAND TABLE
// Every entry is zero here, so a deck without the model card gets no fb at all.
parameter real f_low0 = 0;
parameter real f_low1 = 0;
parameter real f_low2 = 0;
parameter real f_low3 = 0;
parameter real f_low4 = 0;
parameter real f_low5 = 0;
parameter real f_low6 = 0;
parameter real f_low7 = 0;
parameter real f_low8 = 0;
parameter real f_low9 = 0;
parameter real f_low10 = 0;
parameter real f_low11 = 0;
parameter real f_low12 = 0;
parameter real f_low13 = 0;
parameter real f_low14 = 0;
parameter real f_low15 = 0;
parameter real f_low16 = 0;
parameter real f_low17 = 0;
parameter real f_low18 = 0;
parameter real f_low19 = 0;
parameter real f_low20 = 0;
parameter real f_low21 = 0;
parameter real f_low22 = 0;
parameter real f_low23 = 0;
parameter real f_low24 = 0;
parameter real f_low25 = 0;
parameter real f_low26 = 0;
parameter real f_low27 = 0;
parameter real f_low28 = 0;
parameter real f_low29 = 0;
parameter real f_low30 = 0;
parameter real f_low31 = 0;
parameter real f_high0 = 0;
parameter real f_high1 = 0;
parameter real f_high2 = 0;
parameter real f_high3 = 0;
parameter real f_high4 = 0;
parameter real f_high5 = 0;
parameter real f_high6 = 0;
parameter real f_high7 = 0;
parameter real f_high8 = 0;
parameter real f_high9 = 0;
parameter real f_high10 = 0;
parameter real f_high11 = 0;
parameter real f_high12 = 0;
parameter real f_high13 = 0;
parameter real f_high14 = 0;
parameter real f_high15 = 0;
parameter real f_high16 = 0;
parameter real f_high17 = 0;
parameter real f_high18 = 0;
parameter real f_high19 = 0;
parameter real f_high20 = 0;
parameter real f_high21 = 0;
parameter real f_high22 = 0;
parameter real f_high23 = 0;
parameter real f_high24 = 0;
parameter real f_high25 = 0;
parameter real f_high26 = 0;
parameter real f_high27 = 0;
parameter real f_high28 = 0;
parameter real f_high29 = 0;
parameter real f_high30 = 0;
parameter real f_high31 = 0;
parameter real v_low = 0.3;                 // window ends of the table
parameter real v_high = 0.9;
parameter real shape1 = 0.25;               // share of a band's span at the three inner steps
parameter real shape2 = 0.5;
parameter real shape3 = 0.75;
(* type="instance" *) parameter real f_shift = 0;   // moves every band

// TRIM LAW
parameter real lag0 = 79.20;                // Q lag in degrees at trim codes 0, 16, 31, 32, 47 and 63
parameter real lag16 = 84.70;
parameter real lag31 = 89.86;
parameter real lag32 = 90.16;
parameter real lag47 = 95.38;
parameter real lag63 = 100.85;
(* type="instance" *) parameter real qerr_raw = 0;  // extra Q lag of the coils, degrees

// DIVIDER AND LOADS
parameter real divide = 24;
parameter real fb_edge = 0.005;             // fb edge, about 7 ps at 250 MHz
parameter real c_vtune = 0.35e-12;          // varactors while the ring runs
parameter real scale = 1e-12;               // charge of one cycle on the phase node
parameter real t_reset = 10e-12;
parameter real c_level = 1e-9;              // charge scale on the level node
parameter real t_level = 1e-12;

real band_code, trim_code, run, x, share, f_low, f_high, frequency, lag, fb_level;

analog begin
  // CODES
  band_code = 16*`LEVEL(band4) + 8*`LEVEL(band3) + 4*`LEVEL(band2) + 2*`LEVEL(band1) + `LEVEL(band0);
  trim_code = 32*`LEVEL(trim5) + 16*`LEVEL(trim4) + 8*`LEVEL(trim3) + 4*`LEVEL(trim2)
    + 2*`LEVEL(trim1) + `LEVEL(trim0);
  run = `LEVEL(div_rst_n);

  // FREQUENCY
  x = 4*(V(vtune, vss) - v_low)/(v_high - v_low);
  if (x < 1)
    share = shape1*x;
  else if (x < 2)
    share = shape1 + (shape2 - shape1)*(x - 1);
  else if (x < 3)
    share = shape2 + (shape3 - shape2)*(x - 2);
  else
    share = shape3 + (1 - shape3)*(x - 3);
  f_low = f_low0*`HAT(0) + f_low1*`HAT(1) + f_low2*`HAT(2) + f_low3*`HAT(3)
    + f_low4*`HAT(4) + f_low5*`HAT(5) + f_low6*`HAT(6) + f_low7*`HAT(7)
    + f_low8*`HAT(8) + f_low9*`HAT(9) + f_low10*`HAT(10) + f_low11*`HAT(11)
    + f_low12*`HAT(12) + f_low13*`HAT(13) + f_low14*`HAT(14) + f_low15*`HAT(15)
    + f_low16*`HAT(16) + f_low17*`HAT(17) + f_low18*`HAT(18) + f_low19*`HAT(19)
    + f_low20*`HAT(20) + f_low21*`HAT(21) + f_low22*`HAT(22) + f_low23*`HAT(23)
    + f_low24*`HAT(24) + f_low25*`HAT(25) + f_low26*`HAT(26) + f_low27*`HAT(27)
    + f_low28*`HAT(28) + f_low29*`HAT(29) + f_low30*`HAT(30) + f_low31*`HAT(31);
  f_high = f_high0*`HAT(0) + f_high1*`HAT(1) + f_high2*`HAT(2) + f_high3*`HAT(3)
    + f_high4*`HAT(4) + f_high5*`HAT(5) + f_high6*`HAT(6) + f_high7*`HAT(7)
    + f_high8*`HAT(8) + f_high9*`HAT(9) + f_high10*`HAT(10) + f_high11*`HAT(11)
    + f_high12*`HAT(12) + f_high13*`HAT(13) + f_high14*`HAT(14) + f_high15*`HAT(15)
    + f_high16*`HAT(16) + f_high17*`HAT(17) + f_high18*`HAT(18) + f_high19*`HAT(19)
    + f_high20*`HAT(20) + f_high21*`HAT(21) + f_high22*`HAT(22) + f_high23*`HAT(23)
    + f_high24*`HAT(24) + f_high25*`HAT(25) + f_high26*`HAT(26) + f_high27*`HAT(27)
    + f_high28*`HAT(28) + f_high29*`HAT(29) + f_high30*`HAT(30) + f_high31*`HAT(31);
  frequency = f_low + (f_high - f_low)*share + f_shift;

  // PHASE AT FB
  // The phase in fb cycles is the voltage on cycles. The divider in reset pulls it back to zero, where
  // fb is low, and the first rising edge comes a quarter of an fb cycle after the release.
  I(cycles, vss) <+ scale*ddt(V(cycles, vss));
  I(cycles, vss) <+ -scale*run*frequency/divide;
  I(cycles, vss) <+ (1 - run)*scale/t_reset*V(cycles, vss);

  // FB
  // fb follows the phase directly. With a node that tracked it through t_level (1 ps), the
  // trapezoidal rule rang after every edge at the steps taken between edges. The charge
  // c_level x level stays on the level node, now through a conductance, so it adds no time constant.
  fb_level = 1.5 - 0.5*tanh(cos(2*`M_PI*V(cycles, vss))/fb_edge);
  I(level, vss) <+ ddt(c_level*fb_level);
  I(level, vss) <+ c_level/t_level*V(level, vss);
  V(fb, vss) <+ V(vclk, vss)*(fb_level - 1);
  I(vtune, vss) <+ c_vtune*ddt(V(vtune, vss));

  // QUADRATURE
  if (trim_code < 16)
    lag = lag0 + (lag16 - lag0)*trim_code/16;
  else if (trim_code < 31)
    lag = lag16 + (lag31 - lag16)*(trim_code - 16)/15;
  else if (trim_code < 32)
    lag = lag31 + (lag32 - lag31)*(trim_code - 31);
  else if (trim_code < 47)
    lag = lag32 + (lag47 - lag32)*(trim_code - 32)/15;
  else
    lag = lag47 + (lag63 - lag47)*(trim_code - 47)/16;
  V(qerr, vss) <+ lag + qerr_raw - 90;
end
endmodule
