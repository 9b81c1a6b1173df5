// Reset test of tamsel_ctrl in Icarus: no output may be unknown once reset has been asserted.
`timescale 1ns / 1ps
module reset_tb;

  logic        refclk = 1'b0, clk = 1'b0, fbclk = 1'b0, rst_n;
  logic        clocks_on = 1'b0, fb_on = 1'b0;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [4:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  logic        perr = 1'b0, vc_hi = 1'b0, vc_lo = 1'b0;
  logic [1:0]  mode = 2'b01;
  wire  [31:0] prdata;
  wire         pready, pslverr, bias_en, cp_en, hold;
  wire  [4:0]  ring_en;
  wire  [3:0]  band;
  wire  [2:0]  icp;
  wire  [1:0]  hold_sel;

  tamsel_ctrl dut (.*);

  always #3.2 if (clocks_on) refclk = ~refclk;
  always #6.4 if (clocks_on) clk = ~clk;
  always #3.1 if (fb_on) fbclk = ~fbclk;

  int unknowns = 0;
  int samples = 0;
  bit watching = 1'b0;
  wire [59:0] outs = {prdata, pready, pslverr, bias_en, ring_en, band, icp, cp_en, hold, hold_sel};

  task automatic sample(input string where);
    samples++;
    if ($isunknown(outs)) begin
      unknowns++;
      if (unknowns <= 10) $display("unknown output at %.3f ns (%s): %b", $realtime, where, outs);
    end
  endtask

  always @(outs) if (watching) sample("output change");
  always @(posedge clk) if (watching) sample("clk");
  always @(posedge refclk) if (watching) sample("refclk");

  task automatic reset_values(input string where);
    sample(where);
    if (!(bias_en === 1'b1 && ring_en === 5'd0 && band === 4'd8 && icp === 3'd4 && cp_en === 1'b0 &&
          hold === 1'b1 && hold_sel === 2'b00 && prdata === 32'd0 && pready === 1'b1 && pslverr === 1'b0)) begin
      unknowns++;
      $display("outputs in reset (%s) are not the reset values: %b", where, outs);
    end
  endtask

  task automatic read_all();
    for (int a = 0; a < 32; a += 4) begin
      @(posedge clk);
      #1;
      psel = 1'b1;
      paddr = 5'(a);
      @(posedge clk);
      #1;
      penable = 1'b1;
      #1;
      sample($sformatf("read 0x%02h", a));
      @(posedge clk);
      #1;
      psel = 1'b0;
      penable = 1'b0;
    end
  endtask

  initial begin
    // power-up: reset asserted before any clock runs
    #1;
    rst_n = 1'b0;
    #0.1;
    watching = 1'b1;
    reset_values("reset, no clock");
    #50;
    clocks_on = 1'b1;
    #200;
    reset_values("reset, clocks running");

    // released with the oscillator still off, through bias start-up and the preset
    rst_n = 1'b1;
    #3000;
    read_all();

    // the oscillator starts: search
    fb_on = 1'b1;
    #5000;
    read_all();

    // reset again, off the clock edges
    #3.7;
    rst_n = 1'b0;
    #0.1;
    reset_values("reset mid-search");
    #100;
    rst_n = 1'b1;
    #2000;
    read_all();

    $display("reset test: %0d samples of the outputs", samples);
    $display("reset_unknowns = %0d", unknowns);
    $display("reset_test_end");
    $finish;
  end

endmodule
