`timescale 1ns/1ps

module model_run;
  localparam real TCLK = 62.5;

  logic       clk = 1'b0, rst_n = 1'b0, en = 1'b0, start = 1'b0, cal_req = 1'b0, cal_warm = 1'b0;
  logic [1:0] cal_avg = 2'd3, mode = 2'd0;
  logic [4:0] trim_start_p = 5'd16, trim_start_n = 5'd16;
  real        vin = 0.65;

  wire [6:1]  sel_in, sel_p1, sel_p2, sel_n1, sel_n2;
  wire        c0_in, c0_p1, c0_p2, c0_h0, c0_h1, c0_h2, c0_h3, rst_top, strobe, comp;
  wire [31:0] tap_p_n, tap_n;
  wire [11:0] dout;
  wire        dvalid, cal_done, cal_fail, busy;
  wire [4:0]  trim_p, trim_n;

  always #(TCLK / 2.0) clk = ~clk;

  huisarcal_ctrl controller (
    .clk(clk), .rst_n(rst_n), .en(en), .start(start), .cal_req(cal_req), .mode(mode),
    .cal_warm(cal_warm), .cal_avg(cal_avg), .trim_start_p(trim_start_p), .trim_start_n(trim_start_n), .comp(comp),
    .sel_in(sel_in), .sel_p1(sel_p1), .sel_p2(sel_p2), .sel_n1(sel_n1), .sel_n2(sel_n2),
    .c0_in(c0_in), .c0_p1(c0_p1), .c0_p2(c0_p2), .c0_h0(c0_h0), .c0_h1(c0_h1), .c0_h2(c0_h2),
    .c0_h3(c0_h3), .rst_top(rst_top), .strobe(strobe), .tap_p_n(tap_p_n), .tap_n(tap_n),
    .dout(dout), .dvalid(dvalid), .cal_done(cal_done), .cal_fail(cal_fail), .busy(busy),
    .trim_p(trim_p), .trim_n(trim_n)
  );

  huisarcal_analog analog (
    .sel_in(sel_in), .sel_p1(sel_p1), .sel_p2(sel_p2), .sel_n1(sel_n1), .sel_n2(sel_n2),
    .c0_in(c0_in), .c0_p1(c0_p1), .c0_p2(c0_p2), .c0_h0(c0_h0), .c0_h1(c0_h1), .c0_h2(c0_h2),
    .c0_h3(c0_h3), .rst_top(rst_top), .strobe(strobe), .tap_p_n(tap_p_n), .tap_n(tap_n),
    .vin(vin), .comp(comp)
  );

  int    out;
  real   inputs[$];
  int    wanted = 0, sampled = 0, delivered = 0, quiet_from, conversions = 1, taken = 0;

  // the next result's input is set just after the last sampling instant of a result
  always @(negedge rst_top)
    if (!busy && sampled < wanted) begin
      taken++;
      if (taken == conversions) begin
        taken = 0;
        sampled++;
        #1 if (sampled < wanted) vin = inputs[sampled];
      end
    end

  always @(posedge clk)
    if (dvalid && delivered < wanted) begin
      #1 $fdisplay(out, "code %0d", dout);
      delivered++;
      // static transfer from here on: noise off before the next sample
      if (delivered == quiet_from) analog.noise_on = 1'b0;
    end

  task automatic calibrate(input bit warm, input logic [1:0] avg, input logic [4:0] from_p,
                           input logic [4:0] from_n);
    real lsb, ideal_p, ideal_n;
    cal_warm = warm;
    cal_avg = avg;
    trim_start_p = from_p;
    trim_start_n = from_n;
    @(negedge clk) cal_req = 1'b1;
    repeat (2) @(negedge clk);
    cal_req = 1'b0;
    wait (cal_done === 1'b1);
    repeat (2) @(negedge clk);
    lsb = (analog.vrefp1 - analog.vrefn1) / 1024.0;
    ideal_p = analog.vrefp1 - 32.0 * lsb;
    ideal_n = analog.vrefn1 - 32.0 * lsb;
    $fdisplay(out, "walk %0d %0d %0d %0d %.6f %.6f %.3f", trim_p, trim_n, cal_fail, warm,
              (analog.vp2_table[trim_p] - ideal_p) / lsb, (analog.vn2_table[trim_n] - ideal_n) / lsb,
              $realtime / 1000.0);
  endtask

  task automatic convert_all();
    if (inputs.size() == 0) return;
    wanted = inputs.size();
    sampled = 0;
    taken = 0;
    delivered = 0;
    vin = inputs[0];
    @(negedge clk) start = 1'b1;
    wait (delivered == wanted);
    start = 1'b0;
    repeat (20) @(negedge clk);
  endtask

  initial begin
    string path, line;
    int fd, avg, from, result_mode, seed_before;
    real value;
    bit warm;

    if (!$value$plusargs("out=%s", path)) $fatal(1, "model_run: +out=PATH missing");
    out = $fopen(path, "w");
    if (out == 0) $fatal(1, "model_run: cannot write %s", path);

    if (!$value$plusargs("inputs=%s", path)) $fatal(1, "model_run: +inputs=PATH missing");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model_run: cannot open %s", path);
    while ($fscanf(fd, "%f\n", value) == 1) inputs.push_back(value);
    $fclose(fd);
    if (!$value$plusargs("quiet_from=%d", quiet_from)) quiet_from = inputs.size();

    if (!$value$plusargs("cal_avg=%d", avg)) avg = 3;
    warm = $test$plusargs("warm");
    if (!$value$plusargs("from=%d", from)) from = 16;
    if (!$value$plusargs("mode=%d", result_mode)) result_mode = 0;
    if (result_mode < 0 || result_mode > 3) $fatal(1, "model_run: +mode=%0d is not a mode", result_mode);
    mode = result_mode[1:0];
    conversions = (result_mode == 1) ? 2 : (result_mode == 2) ? 4 : 1;

    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    en = 1'b1;
    repeat (2) @(negedge clk);
    seed_before = analog.seed;

    // start-up walk, then an optional second walk from its answer + 2
    calibrate(warm, avg[1:0], from[4:0], from[4:0]);
    if ($test$plusargs("rewalk")) calibrate(1'b1, avg[1:0], trim_p, trim_n);

    convert_all();

    // a noisy run whose seed never moved has drawn one value throughout
    if ($test$plusargs("noise") && analog.seed == seed_before)
      $fatal(1, "model_run: +noise given, but the model's seed never moved");
    $fdisplay(out, "done");
    $fclose(out);
    $finish;
  end

endmodule
