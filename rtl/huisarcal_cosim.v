`timescale 1ns/1ps
// huisarcal_cosim: wrapper of huisarcal_ctrl for ngspice d_cosim (built with vlnggen / Verilator).
// Inputs: one vector din[18:0]. Outputs: one 127-bit vector dout[126:0] carried by four ports,
// {dout_w3, dout_w2, dout_w1, dout_w0} = dout, because ngspice's verilator_shim.cpp handles ports of at
// most 32 bits (it has no VL_OUTW case and tests bits with an int "1 << i"). Verilator lists the
// four ports of one width class (17..32 bits) in declaration order; build.sh checks that order in the
// generated Vlng.h. d_cosim maps vector ports MSB first, port after port, so in the instance line the
// first input node is din[18] and the first output node is dout[126] (dout_w3[31]), the last dout[0].
// The same table, one line a bit ("in|out INDEX NAME"), is in rtl/cosim_ports.txt; names of vector
// bits are the signal name and the bit index, with "_" between them when the name ends in a digit
// (sel_p1_6 = sel_p1[6], tap_p_n31 = tap_p_n[31]).
// Seen in an ngspice transient of the built .so: the Verilated registers start at 0 and the
// asynchronous reset acts at a clock or reset edge only, so until the first rising edge of clk with
// rst_n low every output reads 0 except rst_top (1); hold rst_n low across at least one rising edge.
//
// din[18:0] (19 bits)     node = position in the instance's input node list
//   din[18]        node   1   clk
//   din[17]        node   2   rst_n
//   din[16]        node   3   en
//   din[15]        node   4   start
//   din[14]        node   5   cal_req
//   din[13]        node   6   cal_warm
//   din[12]        node   7   cal_avg[1]
//   din[11]        node   8   cal_avg[0]
//   din[10]        node   9   trim_start_p[4]
//   din[9]         node  10   trim_start_p[3]
//   din[8]         node  11   trim_start_p[2]
//   din[7]         node  12   trim_start_p[1]
//   din[6]         node  13   trim_start_p[0]
//   din[5]         node  14   trim_start_n[4]
//   din[4]         node  15   trim_start_n[3]
//   din[3]         node  16   trim_start_n[2]
//   din[2]         node  17   trim_start_n[1]
//   din[1]         node  18   trim_start_n[0]
//   din[0]         node  19   comp
//
// dout[126:0] (127 bits)   node = position in the instance's output node list
//   dout[126]      node   1   sel_in[6]
//   dout[125]      node   2   sel_in[5]
//   dout[124]      node   3   sel_in[4]
//   dout[123]      node   4   sel_in[3]
//   dout[122]      node   5   sel_in[2]
//   dout[121]      node   6   sel_in[1]
//   dout[120]      node   7   sel_p1[6]
//   dout[119]      node   8   sel_p1[5]
//   dout[118]      node   9   sel_p1[4]
//   dout[117]      node  10   sel_p1[3]
//   dout[116]      node  11   sel_p1[2]
//   dout[115]      node  12   sel_p1[1]
//   dout[114]      node  13   sel_p2[6]
//   dout[113]      node  14   sel_p2[5]
//   dout[112]      node  15   sel_p2[4]
//   dout[111]      node  16   sel_p2[3]
//   dout[110]      node  17   sel_p2[2]
//   dout[109]      node  18   sel_p2[1]
//   dout[108]      node  19   sel_n1[6]
//   dout[107]      node  20   sel_n1[5]
//   dout[106]      node  21   sel_n1[4]
//   dout[105]      node  22   sel_n1[3]
//   dout[104]      node  23   sel_n1[2]
//   dout[103]      node  24   sel_n1[1]
//   dout[102]      node  25   sel_n2[6]
//   dout[101]      node  26   sel_n2[5]
//   dout[100]      node  27   sel_n2[4]
//   dout[99]       node  28   sel_n2[3]
//   dout[98]       node  29   sel_n2[2]
//   dout[97]       node  30   sel_n2[1]
//   dout[96]       node  31   c0_in
//   dout[95]       node  32   c0_p1
//   dout[94]       node  33   c0_p2
//   dout[93]       node  34   c0_h0
//   dout[92]       node  35   c0_h1
//   dout[91]       node  36   c0_h2
//   dout[90]       node  37   c0_h3
//   dout[89]       node  38   rst_top
//   dout[88]       node  39   strobe
//   dout[87]       node  40   tap_p_n[31]
//   dout[86]       node  41   tap_p_n[30]
//   dout[85]       node  42   tap_p_n[29]
//   dout[84]       node  43   tap_p_n[28]
//   dout[83]       node  44   tap_p_n[27]
//   dout[82]       node  45   tap_p_n[26]
//   dout[81]       node  46   tap_p_n[25]
//   dout[80]       node  47   tap_p_n[24]
//   dout[79]       node  48   tap_p_n[23]
//   dout[78]       node  49   tap_p_n[22]
//   dout[77]       node  50   tap_p_n[21]
//   dout[76]       node  51   tap_p_n[20]
//   dout[75]       node  52   tap_p_n[19]
//   dout[74]       node  53   tap_p_n[18]
//   dout[73]       node  54   tap_p_n[17]
//   dout[72]       node  55   tap_p_n[16]
//   dout[71]       node  56   tap_p_n[15]
//   dout[70]       node  57   tap_p_n[14]
//   dout[69]       node  58   tap_p_n[13]
//   dout[68]       node  59   tap_p_n[12]
//   dout[67]       node  60   tap_p_n[11]
//   dout[66]       node  61   tap_p_n[10]
//   dout[65]       node  62   tap_p_n[9]
//   dout[64]       node  63   tap_p_n[8]
//   dout[63]       node  64   tap_p_n[7]
//   dout[62]       node  65   tap_p_n[6]
//   dout[61]       node  66   tap_p_n[5]
//   dout[60]       node  67   tap_p_n[4]
//   dout[59]       node  68   tap_p_n[3]
//   dout[58]       node  69   tap_p_n[2]
//   dout[57]       node  70   tap_p_n[1]
//   dout[56]       node  71   tap_p_n[0]
//   dout[55]       node  72   tap_n[31]
//   dout[54]       node  73   tap_n[30]
//   dout[53]       node  74   tap_n[29]
//   dout[52]       node  75   tap_n[28]
//   dout[51]       node  76   tap_n[27]
//   dout[50]       node  77   tap_n[26]
//   dout[49]       node  78   tap_n[25]
//   dout[48]       node  79   tap_n[24]
//   dout[47]       node  80   tap_n[23]
//   dout[46]       node  81   tap_n[22]
//   dout[45]       node  82   tap_n[21]
//   dout[44]       node  83   tap_n[20]
//   dout[43]       node  84   tap_n[19]
//   dout[42]       node  85   tap_n[18]
//   dout[41]       node  86   tap_n[17]
//   dout[40]       node  87   tap_n[16]
//   dout[39]       node  88   tap_n[15]
//   dout[38]       node  89   tap_n[14]
//   dout[37]       node  90   tap_n[13]
//   dout[36]       node  91   tap_n[12]
//   dout[35]       node  92   tap_n[11]
//   dout[34]       node  93   tap_n[10]
//   dout[33]       node  94   tap_n[9]
//   dout[32]       node  95   tap_n[8]
//   dout[31]       node  96   tap_n[7]
//   dout[30]       node  97   tap_n[6]
//   dout[29]       node  98   tap_n[5]
//   dout[28]       node  99   tap_n[4]
//   dout[27]       node 100   tap_n[3]
//   dout[26]       node 101   tap_n[2]
//   dout[25]       node 102   tap_n[1]
//   dout[24]       node 103   tap_n[0]
//   dout[23]       node 104   dout[9]
//   dout[22]       node 105   dout[8]
//   dout[21]       node 106   dout[7]
//   dout[20]       node 107   dout[6]
//   dout[19]       node 108   dout[5]
//   dout[18]       node 109   dout[4]
//   dout[17]       node 110   dout[3]
//   dout[16]       node 111   dout[2]
//   dout[15]       node 112   dout[1]
//   dout[14]       node 113   dout[0]
//   dout[13]       node 114   dvalid
//   dout[12]       node 115   cal_done
//   dout[11]       node 116   cal_fail
//   dout[10]       node 117   busy
//   dout[9]        node 118   trim_p[4]
//   dout[8]        node 119   trim_p[3]
//   dout[7]        node 120   trim_p[2]
//   dout[6]        node 121   trim_p[1]
//   dout[5]        node 122   trim_p[0]
//   dout[4]        node 123   trim_n[4]
//   dout[3]        node 124   trim_n[3]
//   dout[2]        node 125   trim_n[2]
//   dout[1]        node 126   trim_n[1]
//   dout[0]        node 127   trim_n[0]

module huisarcal_cosim #(
    parameter CAL_WAIT = 96
) (
    input  [18:0] din,
    output [31:0] dout_w3,
    output [31:0] dout_w2,
    output [31:0] dout_w1,
    output [30:0] dout_w0
);
  wire [126:0] dout;
  assign {dout_w3, dout_w2, dout_w1, dout_w0} = dout;
  wire        clk, rst_n, en, start, cal_req, cal_warm, comp;
  wire [1:0]  cal_avg;
  wire [4:0]  trim_start_p, trim_start_n;
  wire [6:1]  sel_in, sel_p1, sel_p2, sel_n1, sel_n2;
  wire        c0_in, c0_p1, c0_p2, c0_h0, c0_h1, c0_h2, c0_h3, rst_top, strobe;
  wire [31:0] tap_p_n, tap_n;
  wire [9:0]  code;
  wire        dvalid, cal_done, cal_fail, busy;
  wire [4:0]  trim_p, trim_n;

  assign {clk, rst_n, en, start, cal_req, cal_warm, cal_avg, trim_start_p, trim_start_n, comp} = din;

  assign dout = {sel_in, sel_p1, sel_p2, sel_n1, sel_n2, c0_in, c0_p1, c0_p2, c0_h0, c0_h1, c0_h2, c0_h3, rst_top, strobe, tap_p_n, tap_n, code, dvalid, cal_done, cal_fail, busy, trim_p, trim_n};

  huisarcal_ctrl #(.CAL_WAIT(CAL_WAIT)) u_ctrl (
    .clk(clk), .rst_n(rst_n), .en(en), .start(start), .cal_req(cal_req), .cal_warm(cal_warm),
    .cal_avg(cal_avg), .trim_start_p(trim_start_p), .trim_start_n(trim_start_n), .comp(comp),
    .sel_in(sel_in), .sel_p1(sel_p1), .sel_p2(sel_p2), .sel_n1(sel_n1), .sel_n2(sel_n2),
    .c0_in(c0_in), .c0_p1(c0_p1), .c0_p2(c0_p2), .c0_h0(c0_h0), .c0_h1(c0_h1), .c0_h2(c0_h2),
    .c0_h3(c0_h3), .rst_top(rst_top), .strobe(strobe), .tap_p_n(tap_p_n), .tap_n(tap_n),
    .dout(code), .dvalid(dvalid), .cal_done(cal_done), .cal_fail(cal_fail), .busy(busy),
    .trim_p(trim_p), .trim_n(trim_n)
  );
endmodule
