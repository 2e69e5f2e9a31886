`timescale 1ns/1ps

module activity_tb;

  localparam real HALF_PERIOD = 31.25;
  localparam int CONVERSIONS = 400;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        en = 1'b0;
  logic        start = 1'b0;
  logic        cal_req = 1'b0;
  logic        cal_warm = 1'b0;
  logic [1:0]  cal_avg = 2'd0;
  logic [1:0]  mode = 2'd0;
  logic [4:0]  trim_start_p = 5'd16;
  logic [4:0]  trim_start_n = 5'd16;
  logic        comp = 1'b0;

  logic [6:1]  sel_in, sel_p1, sel_p2, sel_n1, sel_n2;
  logic        c0_in, c0_p1, c0_p2, c0_h0, c0_h1, c0_h2, c0_h3;
  logic        rst_top, strobe;
  logic [31:0] tap_p_n, tap_n;
  logic [11:0] dout;
  logic        dvalid, cal_done, cal_fail, busy;
  logic [4:0]  trim_p, trim_n;

  huisarcal_ctrl dut (.*);

  always #(HALF_PERIOD) clk = ~clk;

  // Second conversions of a pair (B, D) are told apart by their track selects. The comparator
  // favours A over B (C over D) until the trim reaches its target code, so the walk descends.
  localparam int TARGET_P = 20;
  localparam int TARGET_N = 12;
  typedef enum {KIND_OTHER, KIND_B, KIND_D} kind_t;
  kind_t kind = KIND_OTHER;
  always @(posedge clk) begin
    if (rst_top && sel_p2 == 6'b111111)      kind <= KIND_B;
    else if (rst_top && sel_n2 == 6'b111110) kind <= KIND_D;
    else if (rst_top && sel_p1 != 6'b111111) kind <= KIND_OTHER;
  end

  // comparator: a decision 3 ns after each strobe edge, pseudo-random outside B and D
  logic [15:0] lfsr = 16'hace1;
  always @(posedge strobe) begin
    #3;
    lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    case (kind)
      KIND_B:  comp = (trim_p > TARGET_P);
      KIND_D:  comp = (trim_n > TARGET_N);
      default: comp = lfsr[0];
    endcase
  end

  int conversions = 0;
  logic [31:0] dout_sum = '0;
  always @(posedge clk) if (dvalid) begin
    conversions <= conversions + 1;
    dout_sum <= {dout_sum[30:0], dout_sum[31]} ^ {20'd0, dout};
  end

  string vcd_file;
  time calibration_start, calibration_end;

  initial begin
    // 10-bit results unless +mode asks for another mode
    if (!$value$plusargs("mode=%d", mode)) mode = 2'd0;

    // release the reset between clock edges
    #(10 * HALF_PERIOD + 5.0);
    rst_n = 1'b1;
    if ($value$plusargs("vcd=%s", vcd_file)) begin
      $dumpfile(vcd_file);
      $dumpvars(0, activity_tb.dut);
    end

    // one calibration walk, then conversions back to back
    @(negedge clk);
    en = 1'b1;
    cal_req = 1'b1;
    start = 1'b1;
    calibration_start = $time;
    wait (cal_done);
    calibration_end = $time;
    wait (conversions == CONVERSIONS);
    @(negedge clk);

    $display("calibration_cycles %0d", (calibration_end - calibration_start) / (2 * HALF_PERIOD));
    $display("cal_fail %0d trim_p %0d trim_n %0d", cal_fail, trim_p, trim_n);
    $display("mode %0d", mode);
    $display("conversions %0d", conversions);
    $display("dout_signature %08h", dout_sum);
    $display("simulated_ns %0d", $time);
    $finish;
  end

  initial begin
    #2ms;
    $display("timeout: conversions %0d cal_done %0d", conversions, cal_done);
    $fatal(1);
  end

endmodule
