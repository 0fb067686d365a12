// Reset test of kisqua_ctrl.
`timescale 1ns / 1ps

module reset_test;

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

  logic [33:0]  outputs;
  logic [33:0]  unknown;
  logic [127:0] register_unknown;   // bit 8 x address + bit
  int           ref_edges;
  int           fb_edges;

  kisqua_ctrl dut (.*);

  assign outputs = {reg_rdata, en, band, trim, cal_hold, div_rst_n, mon_en, chop, cal, dac, lock, cal_fail};

  // CLOCKS
  // Both clocks start unknown, and fb runs at an unrelated 243 MHz.
  initial begin
    ref_clk = 1'bx;
    #3 ref_clk = 1'b0;
    forever #2 ref_clk = ~ref_clk;
  end

  initial begin
    fb = 1'bx;
    #5 fb = 1'b0;
    forever #2.057 fb = ~fb;
  end

  always @(posedge ref_clk) ref_edges++;
  always @(posedge fb) fb_edges++;

  task automatic check(input string moment);
    for (int i = 0; i < $bits(outputs); i++)
      if ($isunknown(outputs[i]) && !unknown[i]) begin
        unknown[i] = 1'b1;
        $display("unknown output bit %0d %s", i, moment);
      end
  endtask

  // Reads every address and notes the register bits that are unknown.
  task automatic check_registers(input string moment);
    for (int address = 0; address < 16; address++) begin
      @(negedge ref_clk) reg_addr = 4'(address);
      @(negedge ref_clk);
      for (int i = 0; i < 8; i++)
        if ($isunknown(reg_rdata[i]) && !register_unknown[8 * address + i]) begin
          register_unknown[8 * address + i] = 1'b1;
          $display("unknown register bit %0d of address %0d %s", i, address, moment);
        end
    end
    @(negedge ref_clk) reg_addr = 4'h4;
  endtask

  // RESET SEQUENCE
  initial begin
    unknown          = '0;
    register_unknown = '0;
    ref_edges        = 0;
    fb_edges  = 0;
    rst_n     = 1'bx;
    cmp_out   = 1'bx;
    reg_addr  = 'x;
    reg_wdata = 'x;
    reg_write = 1'bx;

    #20 rst_n = 1'b0;
    #10;
    check("during reset");

    // Writes and comparator decisions during reset must be ignored.
    for (int i = 0; i < 16; i++) begin
      @(negedge ref_clk);
      cmp_out   = i[0];
      reg_addr  = 4'(i);
      reg_wdata = 8'hff;
      reg_write = 1'b1;
    end
    @(negedge ref_clk);
    cmp_out   = 1'b0;
    reg_addr  = 4'h4;
    reg_wdata = 8'h00;
    reg_write = 1'b0;
    #100;
    check("at the end of reset");

    @(negedge ref_clk) rst_n = 1'b1;
    repeat (4) @(posedge ref_clk);
    #1 check("4 cycles after reset");
    check_registers("after reset");
    repeat (100) @(posedge ref_clk);
    #1 check("100 cycles after reset");
    repeat (4000) @(posedge ref_clk);
    #1 check("4100 cycles after reset");
    check_registers("4100 cycles after reset");

    if (ref_edges < 4000 || fb_edges < 4000)
      $fatal(1, "the clocks did not run (%0d reference and %0d fb edges)", ref_edges, fb_edges);
    $display("reset_unknowns = %0d", $countones(unknown) + $countones(register_unknown));
    $finish;
  end

  initial begin
    #100000;
    $fatal(1, "the reset test did not finish");
  end

endmodule
