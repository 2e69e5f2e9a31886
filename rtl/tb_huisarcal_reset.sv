`timescale 1ns/1ps

module tb_huisarcal_reset;
  localparam real TCLK = 62.5;
  localparam int  CAL_WAIT = 96;

  // inputs known from time 0, the controller's registers left unknown
  logic        clk = 1'b0, rst_n = 1'b1, en = 1'b1, start = 1'b0, cal_req = 1'b0, cal_warm = 1'b0;
  logic [1:0]  cal_avg = 2'd0, mode = 2'd0;
  logic [4:0]  trim_start_p = 5'd16, trim_start_n = 5'd16;
  logic        comp = 1'b0;
  wire  [6:1]  sel_in, sel_p1, sel_p2, sel_n1, sel_n2;
  wire         c0_in, c0_p1, c0_p2, c0_h0, c0_h1, c0_h2, c0_h3, rst_top, strobe;
  wire  [31:0] tap_p_n, tap_n;
  wire  [11:0] dout;
  wire         dvalid, cal_done, cal_fail, busy;
  wire  [4:0]  trim_p, trim_n;

  always #(TCLK / 2.0) clk = ~clk;

  huisarcal_ctrl #(.CAL_WAIT(CAL_WAIT)) dut (
    .clk(clk), .rst_n(rst_n), .en(en), .start(start), .cal_req(cal_req), .mode(mode), .cal_warm(cal_warm),
    .cal_avg(cal_avg), .trim_start_p(trim_start_p), .trim_start_n(trim_start_n), .comp(comp),
    .sel_in(sel_in), .sel_p1(sel_p1), .sel_p2(sel_p2), .sel_n1(sel_n1), .sel_n2(sel_n2),
    .c0_in(c0_in), .c0_p1(c0_p1), .c0_p2(c0_p2), .c0_h0(c0_h0), .c0_h1(c0_h1), .c0_h2(c0_h2),
    .c0_h3(c0_h3), .rst_top(rst_top), .strobe(strobe), .tap_p_n(tap_p_n), .tap_n(tap_n),
    .dout(dout), .dvalid(dvalid), .cal_done(cal_done), .cal_fail(cal_fail), .busy(busy),
    .trim_p(trim_p), .trim_n(trim_n)
  );

  // comparator stand-in: a fixed-seed decision at each strobe
  int seed = 7;
  always @(posedge strobe) comp <= #1 1'($random(seed));

  wire [128:0] outputs = {sel_in, sel_p1, sel_p2, sel_n1, sel_n2, c0_in, c0_p1, c0_p2, c0_h0, c0_h1, c0_h2,
                          c0_h3, rst_top, strobe, tap_p_n, tap_n, dout, dvalid, cal_done, cal_fail, busy,
                          trim_p, trim_n};

  function automatic string bit_name(input int k);
    if (k >= 123) return $sformatf("sel_in[%0d]", k - 122);
    if (k >= 117) return $sformatf("sel_p1[%0d]", k - 116);
    if (k >= 111) return $sformatf("sel_p2[%0d]", k - 110);
    if (k >= 105) return $sformatf("sel_n1[%0d]", k - 104);
    if (k >= 99) return $sformatf("sel_n2[%0d]", k - 98);
    case (k)
      98: return "c0_in";
      97: return "c0_p1";
      96: return "c0_p2";
      95: return "c0_h0";
      94: return "c0_h1";
      93: return "c0_h2";
      92: return "c0_h3";
      91: return "rst_top";
      90: return "strobe";
      13: return "dvalid";
      12: return "cal_done";
      11: return "cal_fail";
      10: return "busy";
      default: ;
    endcase
    if (k >= 58) return $sformatf("tap_p_n[%0d]", k - 58);
    if (k >= 26) return $sformatf("tap_n[%0d]", k - 26);
    if (k >= 14) return $sformatf("dout[%0d]", k - 14);
    if (k >= 5) return $sformatf("trim_p[%0d]", k - 5);
    return $sformatf("trim_n[%0d]", k);
  endfunction

  // output bits seen X or Z since the present reset was asserted
  logic [128:0] seen = '0;
  bit           watching = 1'b0;
  int           looks = 0;

  task mark();
    for (int k = 0; k < 129; k++)
      if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) seen[k] = 1'b1;
    looks++;
  endtask

  always @(clk) if (watching) begin
    #1 mark();
  end

  function automatic int count_unknown(input logic [128:0] word);
    int n;
    n = 0;
    for (int k = 0; k < 129; k++)
      if (word[k] !== 1'b0 && word[k] !== 1'b1) n++;
    return n;
  endfunction

  // assert reset between clock edges, hold it, release it, watch the outputs
  int total = 0, worst = 0, events = 0;
  bit setup_ok = 1'b1;

  task automatic reset_event(input string name, input int hold, input int after);
    int held, released;
    string names;
    seen = '0;
    looks = 0;
    #11 rst_n = 1'b0;
    #1 mark();
    watching = 1'b1;
    repeat (hold) @(negedge clk);
    held = 0;
    for (int k = 0; k < 129; k++) held += seen[k];
    #13 rst_n = 1'b1;
    #1 mark();
    repeat (after) @(negedge clk);
    watching = 1'b0;
    released = 0;
    names = "";
    for (int k = 128; k >= 0; k--)
      if (seen[k]) begin
        released++;
        if (released <= 12) names = {names, " ", bit_name(k)};
      end
    $display({"%s: %0d output bits unknown while reset was held, %0d from assertion to %0d cycles after",
              " release (%0d looks)%s"},
             name, held, released, after, looks, names);
    total += released;
    if (released > worst) worst = released;
    events++;
  endtask

  initial begin
    int unknown_at_start, count;

    // power-up: two cycles with every register unknown, then reset
    repeat (2) @(negedge clk);
    unknown_at_start = count_unknown(outputs);
    $display("power-up: %0d of 129 output bits unknown before reset", unknown_at_start);
    if (unknown_at_start == 0) begin
      $display("setup: no output was unknown at power-up, so this simulator initialised the registers");
      setup_ok = 1'b0;
    end
    fork
      reset_event("power-up", 3, 60);
      begin
        repeat (8) @(negedge clk);
        start = 1'b1;
      end
    join

    // mid-conversion, with start held high through the reset
    count = 0;
    while (!(rst_top === 1'b0 && strobe === 1'b0 && busy === 1'b0) && count < 100) begin
      @(negedge clk);
      count++;
    end
    repeat (4) @(negedge clk);
    if (rst_top !== 1'b0) begin
      $display("setup: no conversion in progress for the mid-conversion reset");
      setup_ok = 1'b0;
    end
    reset_event("mid-conversion", 3, 40);
    start = 1'b0;
    repeat (20) @(negedge clk);

    // mid-result in 11- and 12-bit mode, in the second conversion of the result, start held high
    for (int m = 1; m <= 2; m++) begin
      mode = 2'(m);
      start = 1'b1;
      count = 0;
      while (count < 100 && !(rst_top === 1'b0 && busy === 1'b0)) begin
        @(negedge clk);
        count++;
      end
      @(posedge rst_top);
      repeat (8) @(negedge clk);
      if (rst_top !== 1'b0 || dvalid !== 1'b0) begin
        $display("setup: no second conversion of a %0d-bit result in progress", 10 + m);
        setup_ok = 1'b0;
      end
      reset_event($sformatf("mid-result, %0d-bit", 10 + m), 3, 80);
      start = 1'b0;
      repeat (80) @(negedge clk);
    end
    mode = 2'd0;

    // mid-walk, with cal_req held high through the reset, so a new calibration starts after it
    cal_req = 1'b1;
    count = 0;
    while (!(busy === 1'b1 && rst_top === 1'b0) && count < 400) begin
      @(negedge clk);
      count++;
    end
    repeat (40) @(negedge clk);
    if (busy !== 1'b1 || rst_top !== 1'b0) begin
      $display("setup: no calibration conversion in progress for the mid-walk reset");
      setup_ok = 1'b0;
    end
    reset_event("mid-walk", 3, CAL_WAIT + 3 * 18);
    if (busy !== 1'b1 || cal_done !== 1'b0) begin
      $display("setup: the calibration requested through the reset did not start");
      setup_ok = 1'b0;
    end

    $display("unknown_outputs below is summed over the %0d reset events (worst event %0d)", events, worst);
    if (setup_ok) $display("unknown_outputs = %0d", total);
    $finish;
  end

  initial begin
    #(1_000_000.0);
    $display("watchdog: the reset test did not finish");
    $finish;
  end
endmodule
