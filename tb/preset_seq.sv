// Runs tamsel_ctrl from reset and prints its clk and ring_en edges for the preset bench.
`timescale 1ps / 1ps

module preset_seq;

  // TIMING (ps)
  localparam longint REF_HALF = 3200;       // 156.25 MHz reference
  localparam longint CLK_HALF = 6400;       // clk = ref / 2, rising with every other ref edge
  localparam longint RST_RELEASE = 20000;

  logic        clk = 1'b0, refclk = 1'b0, rst_n = 1'b0, fbclk = 1'b0;
  logic [1:0]  mode = 2'b00;
  logic [31:0] prdata;
  logic        pready, pslverr;
  logic        bias_en, cp_en, hold;
  logic [4:0]  ring_en;
  logic [3:0]  band;
  logic [2:0]  icp;
  logic [1:0]  hold_sel;

  longint good_from, good_to, stop_at;

  tamsel_ctrl dut (
    .clk(clk), .rst_n(rst_n), .refclk(refclk),
    .psel(1'b0), .penable(1'b0), .pwrite(1'b0), .paddr(5'd0), .pwdata(32'd0),
    .prdata(prdata), .pready(pready), .pslverr(pslverr),
    .fbclk(fbclk), .perr(1'b0), .mode(mode), .vc_hi(1'b0), .vc_lo(1'b0),
    .bias_en(bias_en), .ring_en(ring_en), .band(band), .icp(icp), .cp_en(cp_en),
    .hold(hold), .hold_sel(hold_sel)
  );

  // CLOCKS
  initial forever #(REF_HALF) refclk = ~refclk;
  initial begin
    #(REF_HALF);
    forever begin
      clk = ~clk;
      #(CLK_HALF);
    end
  end
  // feedback at 2.5 GHz / 16, so that every count of the search and trim reads its target
  initial begin
    #(REF_HALF / 2);
    forever #(REF_HALF) fbclk = ~fbclk;
  end

  // MODE PINS AND END
  // mode -2 (mode0 = 1, mode1 = 0) inside [good_from, good_to) ps after reset's release
  initial begin
    if (!$value$plusargs("good_from=%d", good_from)) good_from = 0;
    if (!$value$plusargs("good_to=%d", good_to)) good_to = 64'h7fff_ffff_ffff;
    if (!$value$plusargs("stop=%d", stop_at)) begin
      $display("error: no +stop=PS given");
      $finish;
    end
    fork
      begin
        #(RST_RELEASE + good_from) mode = 2'b01;
        #(good_to - good_from) mode = 2'b00;
      end
      begin
        #(RST_RELEASE + stop_at);
        $display("end %0d", $time - RST_RELEASE);
        $finish;
      end
    join
  end

  // RESET
  initial #(RST_RELEASE) rst_n = 1'b1;

  // REPORT
  always @(posedge clk) if (rst_n) $display("clk %0d", $time - RST_RELEASE);
  always @(ring_en) if (rst_n) $display("ring_en %0d %b", $time - RST_RELEASE, ring_en);

endmodule
