`timescale 1ns/1ps

module huisarcal_cosim #(
    parameter CAL_WAIT = 96
) (
    input  [20:0] din,
    output [25:0] dout_w4,
    output [25:0] dout_w3,
    output [25:0] dout_w2,
    output [25:0] dout_w1,
    output [24:0] dout_w0
);
  // five words, because ngspice's verilator_shim handles ports of at most 32 bits. Verilator lists
  // ports of one width class in declaration order, but puts those of 16 bits or fewer first, so every
  // word has more than 16. build.sh checks the order in the generated Vlng.h.
  wire [128:0] dout;
  assign {dout_w4, dout_w3, dout_w2, dout_w1, dout_w0} = dout;
  wire        clk, rst_n, en, start, cal_req, cal_warm, comp;
  wire [1:0]  cal_avg, mode;
  wire [4:0]  trim_start_p, trim_start_n;
  wire [6:1]  sel_in, sel_p1, sel_p2, sel_n1, sel_n2;
  wire        c0_in, c0_p1, c0_p2, c0_h0, c0_h1, c0_h2, c0_h3, rst_top, strobe;
  wire [31:0] tap_p_n, tap_n;
  wire [11:0] code;
  wire        dvalid, cal_done, cal_fail, busy;
  wire [4:0]  trim_p, trim_n;

  // d_cosim maps vectors MSB first, so din[20] and dout[128] are the first nodes (rtl/cosim_ports.txt)
  assign {clk, rst_n, en, start, cal_req, cal_warm, cal_avg, mode, trim_start_p, trim_start_n, comp} = din;

  assign dout = {sel_in, sel_p1, sel_p2, sel_n1, sel_n2, c0_in, c0_p1, c0_p2, c0_h0, c0_h1, c0_h2, c0_h3, rst_top, strobe, tap_p_n, tap_n, code, dvalid, cal_done, cal_fail, busy, trim_p, trim_n};

  // hold rst_n low across a rising edge of clk, because the Verilated registers start at 0 and the
  // reset acts only at an edge (until then every output reads 0 except rst_top)
  huisarcal_ctrl #(.CAL_WAIT(CAL_WAIT)) u_ctrl (
    .clk(clk), .rst_n(rst_n), .en(en), .start(start), .cal_req(cal_req), .mode(mode),
    .cal_warm(cal_warm), .cal_avg(cal_avg), .trim_start_p(trim_start_p), .trim_start_n(trim_start_n), .comp(comp),
    .sel_in(sel_in), .sel_p1(sel_p1), .sel_p2(sel_p2), .sel_n1(sel_n1), .sel_n2(sel_n2),
    .c0_in(c0_in), .c0_p1(c0_p1), .c0_p2(c0_p2), .c0_h0(c0_h0), .c0_h1(c0_h1), .c0_h2(c0_h2),
    .c0_h3(c0_h3), .rst_top(rst_top), .strobe(strobe), .tap_p_n(tap_p_n), .tap_n(tap_n),
    .dout(code), .dvalid(dvalid), .cal_done(cal_done), .cal_fail(cal_fail), .busy(busy),
    .trim_p(trim_p), .trim_n(trim_n)
  );
endmodule
