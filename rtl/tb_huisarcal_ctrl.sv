`timescale 1ns/1ps

module tb_huisarcal_ctrl;
  localparam real TCLK = 62.5;
  localparam int  CAL_WAIT = 96;

  // controller and model
  logic        clk = 1'b0, rst_n = 1'b0, en = 1'b0, start = 1'b0, cal_req = 1'b0, cal_warm = 1'b0;
  logic [1:0]  cal_avg = 2'd0, mode = 2'd0;
  logic [4:0]  trim_start_p = 5'd16, trim_start_n = 5'd16;
  real         vin = 0.65;
  wire         comp;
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

  huisarcal_analog analog (
    .sel_in(sel_in), .sel_p1(sel_p1), .sel_p2(sel_p2), .sel_n1(sel_n1), .sel_n2(sel_n2),
    .c0_in(c0_in), .c0_p1(c0_p1), .c0_p2(c0_p2), .c0_h0(c0_h0), .c0_h1(c0_h1), .c0_h2(c0_h2),
    .c0_h3(c0_h3), .rst_top(rst_top), .strobe(strobe), .tap_p_n(tap_p_n), .tap_n(tap_n),
    .vin(vin), .comp(comp)
  );

  // cosim wrapper, driven through its bit table
  localparam int N_IN = 21, N_OUT = 129;
  logic [N_IN-1:0]  cw_din;
  wire  [25:0]      cw_w4, cw_w3, cw_w2, cw_w1;
  wire  [24:0]      cw_w0;
  wire  [N_OUT-1:0] cw_dout = {cw_w4, cw_w3, cw_w2, cw_w1, cw_w0};
  huisarcal_cosim #(.CAL_WAIT(CAL_WAIT)) cw (
    .din(cw_din), .dout_w4(cw_w4), .dout_w3(cw_w3), .dout_w2(cw_w2), .dout_w1(cw_w1), .dout_w0(cw_w0)
  );

  // verdict
  int    n_pass = 0, n_fail = 0;
  string status_path;

  task automatic check(input bit ok, input string what);
    if (ok) n_pass++;
    else begin
      n_fail++;
      $display("FAIL at %0.3f us: %s", $realtime / 1000.0, what);
    end
  endtask

  int inv_sel = 0, inv_tap = 0, inv_tapchg = 0, inv_strobe = 0, inv_nstrobe = 0, inv_dvalid = 0;
  int inv_cw = 0, inv_rst = 0, inv_code = 0, inv_kind = 0;
  int inv_c0 = 0, inv_result = 0, inv_trims = 0, inv_hold = 0, inv_length = 0;
  int n_inv_msgs = 0;
  task inv_msg(input string what);
    if (n_inv_msgs < 20) $display("invariant at %0.3f us: %s", $realtime / 1000.0, what);
    n_inv_msgs++;
  endtask

  // fixed-seed uniform numbers (64-bit LCG)
  longint unsigned rng_state = 64'd12345;
  function automatic real urand();
    rng_state = rng_state * 64'd6364136223846793005 + 64'd1442695040888963407;
    return (rng_state >> 11) / 9007199254740992.0;
  endfunction

  function automatic real fabs(input real x);
    return (x < 0.0) ? -x : x;
  endfunction

  function automatic int onehot_index(input logic [31:0] word);
    int index, count;
    index = -1;
    count = 0;
    for (int i = 0; i < 32; i++)
      if (word[i] === 1'b1) begin
        index = i;
        count++;
      end
    return (count == 1) ? index : -1;
  endfunction

  // capacitor weights in units (C0 is not counted in n)
  function automatic int weight(input int i);
    case (i)
      6: return 14;
      5: return 7;
      4: return 4;
      3: return 3;
      2: return 2;
      default: return 1;
    endcase
  endfunction

  // levels from the model's own tables
  function automatic real lsb();
    return (analog.vrefp1 - analog.vrefn1) / 1024.0;
  endfunction
  function automatic real ideal_p();
    return analog.vrefp1 - 32.0 * lsb();
  endfunction
  function automatic real ideal_n();
    return analog.vrefn1 - 32.0 * lsb();
  endfunction
  function automatic real level_p(input int t);
    return analog.vp2_table[t] + analog.vp2_shift;
  endfunction
  function automatic real level_n(input int t);
    return analog.vn2_table[t] + analog.vn2_shift;
  endfunction
  function automatic real err_p_lsb(input int t);
    return (level_p(t) - ideal_p()) / lsb();
  endfunction
  function automatic real err_n_lsb(input int t);
    return (level_n(t) - ideal_n()) / lsb();
  endfunction

  // input-referred offset (reset step and trip point through the top plate's divider)
  function automatic real input_offset();
    return (analog.v_trip + analog.trip_shift - analog.v_step) * (analog.ctotal + analog.cp) / analog.ctotal;
  endfunction

  function automatic int ideal_code(input real v);
    real x;
    x = (v + input_offset() - analog.vrefn1) / lsb();
    if (x < 0.0) return 0;
    if (x >= 1023.0) return 1023;
    return int'($floor(x));
  endfunction

  // the model's equations with noise off, summed in the model's order so that decisions match bit for bit
  real ref_plate[0:6];
  real ref_q;

  function automatic void ref_sample();
    ref_q = analog.cp * analog.vcm + (analog.ctotal + analog.cp) * analog.v_step;
    for (int i = 0; i <= 6; i++) ref_q += analog.c[i] * (analog.vcm - ref_plate[i]);
  endfunction

  function automatic bit ref_comp();
    real sum, top;
    sum = 0.0;
    for (int i = 0; i <= 6; i++) sum += analog.c[i] * ref_plate[i];
    top = (ref_q + sum) / (analog.ctotal + analog.cp);
    return top - analog.vcm - analog.v_trip - analog.trip_shift > 0.0;
  endfunction

  function automatic int ref_decide(input int tp, input int tn, input real c0_level);
    bit kc[1:6], kf[1:6];
    int n;
    ref_plate[0] = c0_level;
    for (int i = 1; i <= 6; i++) ref_plate[i] = analog.vrefp1;
    for (int i = 6; i >= 1; i--) begin
      ref_plate[i] = analog.vrefn1;
      kc[i] = ref_comp();
      if (!kc[i]) ref_plate[i] = analog.vrefp1;
    end
    for (int i = 6; i >= 1; i--) begin
      ref_plate[i] = kc[i] ? level_n(tn) : level_p(tp);
      kf[i] = ref_comp();
      if (!kf[i]) ref_plate[i] = kc[i] ? analog.vrefn1 : analog.vrefp1;
    end
    n = 0;
    for (int i = 1; i <= 6; i++) n += (kc[i] ? 32 * weight(i) : 0) + (kf[i] ? weight(i) : 0);
    if (n > 1023) n = 1023;
    return 1023 - n;
  endfunction

  // the two extra C0 decisions after the twelve, on VH2 then VH3 or VH1
  function automatic int ref_extend(input int code);
    bit b12, b13;
    ref_plate[0] = analog.vh[2];
    b12 = ref_comp();
    ref_plate[0] = b12 ? analog.vh[3] : analog.vh[1];
    b13 = ref_comp();
    return 4 * code + 3 - (2 * b12 + b13);
  endfunction

  // data conversion with C0 on c0_level in the decisions
  function automatic int ref_code(input real v, input int tp, input int tn, input real c0_level);
    for (int i = 0; i <= 6; i++) ref_plate[i] = v;
    ref_sample();
    return ref_decide(tp, tn, c0_level);
  endfunction

  // result of a mode: the sum of its shifted conversions, or the sub-ranged code m
  function automatic int ref_result(input real v, input int result_mode, input int tp, input int tn);
    int sum;
    case (result_mode)
      1: return ref_code(v, tp, tn, analog.vh[0]) + ref_code(v, tp, tn, analog.vh[2]);
      2: begin
        sum = 0;
        for (int k = 0; k < 4; k++) sum += ref_code(v, tp, tn, analog.vh[k]);
        return sum;
      end
      3: return ref_extend(ref_code(v, tp, tn, analog.vh[0]));
      default: return ref_code(v, tp, tn, analog.vrefp1);
    endcase
  endfunction

  // calibration conversion A, B, C or D (kind 0..3) and its 12-bit code m
  function automatic int ref_cal(input int kind, input int tp, input int tn);
    for (int i = 0; i <= 6; i++) ref_plate[i] = analog.vrefp1;
    case (kind)
      0: ref_plate[1] = analog.vrefn1;
      1: for (int i = 0; i <= 6; i++) ref_plate[i] = level_p(tp);
      2: for (int i = 1; i <= 6; i++) ref_plate[i] = analog.vrefn1;
      default: begin
        for (int i = 2; i <= 6; i++) ref_plate[i] = level_n(tn);
        ref_plate[1] = level_p(tp);
        ref_plate[0] = level_p(tp);
      end
    endcase
    ref_sample();
    return ref_extend(ref_decide(tp, tn, analog.vh[0]));
  endfunction

  // decisions seen at the array
  int  mon_kind = -1, mon_tp, mon_tn, mon_count = 0, mon_code = -1;
  bit  mon_bits[0:13];
  int  mon_c0[0:13];
  real mon_t;
  int  log_kind[$], log_tp[$], log_tn[$], log_m[$];
  int  cal_ref_total = 0, cal_ref_bad = 0;

  // sampling pattern of A, B, C, D (0..3) or a conversion (4)
  function automatic int track_kind();
    if (sel_in == 6'b111111 && c0_in) return 4;
    if (sel_p1 == 6'b111110 && sel_n1 == 6'b000001 && c0_p1) return 0;
    if (sel_p2 == 6'b111111 && c0_p2) return 1;
    if (sel_n1 == 6'b111111 && c0_p1) return 2;
    if (sel_n2 == 6'b111110 && sel_p2 == 6'b000001 && c0_p2) return 3;
    return -1;
  endfunction

  function automatic int code_of_bits();
    int n;
    n = 0;
    for (int j = 0; j < 6; j++) n += (mon_bits[j] ? 32 * weight(6 - j) : 0) + (mon_bits[6 + j] ? weight(6 - j) : 0);
    if (n > 1023) n = 1023;
    return 1023 - n;
  endfunction

  always @(posedge busy) begin
    log_kind.delete();
    log_tp.delete();
    log_tn.delete();
    log_m.delete();
  end

  always @(negedge rst_top) begin
    mon_kind = track_kind();
    mon_t = $realtime;
    mon_tp = onehot_index(~tap_p_n);
    mon_tn = onehot_index(tap_n);
    mon_count = 0;
    if (mon_kind < 0 && rst_n) begin
      inv_kind++;
      inv_msg($sformatf("no known sampling pattern: in %b p1 %b p2 %b n1 %b n2 %b", sel_in, sel_p1, sel_p2,
                        sel_n1, sel_n2));
    end
  end

  // C0's level in a decision: 0 VREFP1, 1 to 4 VH0 to VH3, -1 any other
  function automatic int c0_level_now();
    case ({c0_in, c0_p1, c0_p2, c0_h0, c0_h1, c0_h2, c0_h3})
      7'b0100000: return 0;
      7'b0001000: return 1;
      7'b0000100: return 2;
      7'b0000010: return 3;
      7'b0000001: return 4;
      default:    return -1;
    endcase
  endfunction

  // comp follows strobe by a nonblocking assignment
  always @(posedge strobe) begin
    int level;
    level = c0_level_now();
    #1;
    if (mon_count < 14) begin
      mon_bits[mon_count] = comp;
      mon_c0[mon_count] = level;
    end
    mon_count++;
  end

  // conversions of the result in progress, as seen at the array (level 5: sub-ranged)
  int  res_level[$], res_value[$], res_tp[$], res_tn[$];
  real res_t0;

  task res_clear();
    res_level.delete();
    res_value.delete();
    res_tp.delete();
    res_tn.delete();
  endtask

  always @(negedge rst_n or negedge en) res_clear();

  // C0 on VH0 in the twelve decisions, then VH2, then VH3 or VH1 after b12
  function automatic bit c0_long_ok();
    for (int j = 0; j < 12; j++) if (mon_c0[j] != 1) return 0;
    return mon_c0[12] == 3 && mon_c0[13] == (mon_bits[12] ? 4 : 2);
  endfunction

  function automatic bit c0_short_ok();
    for (int j = 1; j < 12; j++) if (mon_c0[j] != mon_c0[0]) return 0;
    return mon_c0[0] >= 0 && mon_c0[0] <= 4;
  endfunction

  function automatic string c0_levels(input int count);
    string text;
    text = "";
    for (int j = 0; j < count && j < 14; j++) text = {text, $sformatf("%0d", mon_c0[j])};
    return text;
  endfunction

  always @(posedge rst_top) begin
    int m, expect_m;
    if (mon_kind == 4 && (mon_count == 12 || mon_count == 14)) begin
      if (res_level.size() == 0) res_t0 = mon_t;
      res_tp.push_back(mon_tp);
      res_tn.push_back(mon_tn);
      if (mon_count == 12) begin
        mon_code = code_of_bits();
        res_level.push_back(c0_short_ok() ? mon_c0[0] : -1);
        res_value.push_back(mon_code);
        if (!c0_short_ok()) begin
          inv_c0++;
          inv_msg($sformatf("C0 levels %s in a 16-cycle conversion", c0_levels(12)));
        end
      end else begin
        res_level.push_back(c0_long_ok() ? 5 : -1);
        res_value.push_back(4 * code_of_bits() + 3 - (2 * mon_bits[12] + mon_bits[13]));
        if (!c0_long_ok()) begin
          inv_c0++;
          inv_msg($sformatf("C0 levels %s in a sub-ranged conversion", c0_levels(14)));
        end
      end
    end
    if (mon_kind >= 0 && mon_kind < 4 && mon_count == 14 && !c0_long_ok()) begin
      inv_c0++;
      inv_msg($sformatf("C0 levels %s in calibration conversion %s", c0_levels(14), kind_name(mon_kind)));
    end
    if (mon_kind >= 0 && mon_kind < 4 && mon_count == 14) begin
      m = 4 * code_of_bits() + 3 - (2 * mon_bits[12] + mon_bits[13]);
      log_kind.push_back(mon_kind);
      log_tp.push_back(mon_tp);
      log_tn.push_back(mon_tn);
      log_m.push_back(m);
      if (!analog.noise_on) begin
        expect_m = ref_cal(mon_kind, mon_tp, mon_tn);
        cal_ref_total++;
        if (expect_m != m) begin
          cal_ref_bad++;
          inv_msg($sformatf("calibration conversion %0d at %0d/%0d: m %0d, model equations %0d", mon_kind,
                            mon_tp, mon_tn, m, expect_m));
        end
      end
    end
  end

  // cosim wrapper bit table
  string in_name[0:N_IN-1];
  string out_name[0:N_OUT-1];
  bit    cw_on = 1'b1;

  function automatic int digits_at(input string name);
    int k;
    k = name.len();
    while (k > 0 && name[k - 1] >= 8'd48 && name[k - 1] <= 8'd57) k--;
    return k;
  endfunction

  // "sel_p1_6" is sel_p1[6], "tap_n31" is tap_n[31]
  function automatic string base_of(input string name);
    int k;
    string base;
    k = digits_at(name);
    if (k == name.len()) return name;
    base = name.substr(0, k - 1);
    if (base.len() > 1 && base[base.len() - 1] == 8'd95) base = base.substr(0, base.len() - 2);
    return base;
  endfunction

  function automatic int index_of(input string name);
    int k;
    string digits;
    k = digits_at(name);
    if (k == name.len()) return -1;
    digits = name.substr(k, name.len() - 1);
    return digits.atoi();
  endfunction

  wire [N_IN-1:0]  can_in  = {clk, rst_n, en, start, cal_req, cal_warm, cal_avg, mode, trim_start_p, trim_start_n,
                               comp};
  wire [N_OUT-1:0] can_out = {sel_in, sel_p1, sel_p2, sel_n1, sel_n2, c0_in, c0_p1, c0_p2, c0_h0, c0_h1, c0_h2,
                          c0_h3, rst_top, strobe, tap_p_n, tap_n, dout, dvalid, cal_done, cal_fail, busy,
                          trim_p, trim_n};
  int in_pos[0:N_IN-1];
  int out_pos[0:N_OUT-1];

  function automatic int in_pos_of(input string name);
    string base;
    int i;
    if (name == "clk") return 20;
    if (name == "rst_n") return 19;
    if (name == "en") return 18;
    if (name == "start") return 17;
    if (name == "cal_req") return 16;
    if (name == "cal_warm") return 15;
    if (name == "comp") return 0;
    base = base_of(name);
    i = index_of(name);
    if (base == "cal_avg" && i >= 0 && i <= 1) return 13 + i;
    if (base == "mode" && i >= 0 && i <= 1) return 11 + i;
    if (base == "trim_start_p" && i >= 0 && i <= 4) return 6 + i;
    if (base == "trim_start_n" && i >= 0 && i <= 4) return 1 + i;
    return -1;
  endfunction

  function automatic int out_pos_of(input string name);
    string base;
    int i;
    if (name == "c0_in") return 98;
    if (name == "c0_p1") return 97;
    if (name == "c0_p2") return 96;
    if (name == "c0_h0") return 95;
    if (name == "c0_h1") return 94;
    if (name == "c0_h2") return 93;
    if (name == "c0_h3") return 92;
    if (name == "rst_top") return 91;
    if (name == "strobe") return 90;
    if (name == "dvalid") return 13;
    if (name == "cal_done") return 12;
    if (name == "cal_fail") return 11;
    if (name == "busy") return 10;
    base = base_of(name);
    i = index_of(name);
    if (i >= 1 && i <= 6) begin
      if (base == "sel_in") return 122 + i;
      if (base == "sel_p1") return 116 + i;
      if (base == "sel_p2") return 110 + i;
      if (base == "sel_n1") return 104 + i;
      if (base == "sel_n2") return 98 + i;
    end
    if (i >= 0 && i <= 31 && base == "tap_p_n") return 58 + i;
    if (i >= 0 && i <= 31 && base == "tap_n") return 26 + i;
    if (i >= 0 && i <= 11 && base == "dout") return 14 + i;
    if (i >= 0 && i <= 4 && base == "trim_p") return 5 + i;
    if (i >= 0 && i <= 4 && base == "trim_n") return i;
    return -1;
  endfunction

  // freeze the wrapper once cw_on falls, because Icarus runs several times faster without it
  always @(can_in, cw_on)
    if (cw_on)
      for (int k = 0; k < N_IN; k++) cw_din[k] = (in_pos[k] >= 0) ? can_in[in_pos[k]] : 1'b0;

  task compare_cw();
    if (!cw_on) return;
    for (int k = 0; k < N_OUT; k++)
      if (out_pos[k] < 0 || can_out[out_pos[k]] !== cw_dout[k]) begin
        inv_cw++;
        inv_msg($sformatf("cosim bit out %0d (%s) = %b, controller %b", k, out_name[k], cw_dout[k],
                          (out_pos[k] < 0) ? 1'bx : can_out[out_pos[k]]));
      end
  endtask

  task automatic read_ports(input string path);
    int fd, index, count, n_in, n_out;
    string direction, name;
    bit seen_in[0:N_IN-1], seen_out[0:N_OUT-1];
    n_in = 0;
    n_out = 0;
    foreach (seen_in[k]) begin seen_in[k] = 0; in_pos[k] = -1; end
    foreach (seen_out[k]) begin seen_out[k] = 0; out_pos[k] = -1; end
    fd = $fopen(path, "r");
    check(fd != 0, {"open port table ", path});
    if (fd == 0) return;
    while (!$feof(fd)) begin
      count = $fscanf(fd, "%s %d %s\n", direction, index, name);
      if (count != 3) break;
      if (direction == "in" && index >= 0 && index < N_IN && !seen_in[index]) begin
        in_name[index] = name;
        seen_in[index] = 1;
        n_in++;
        in_pos[index] = in_pos_of(name);
        if (in_pos[index] < 0) check(0, {"unknown input name ", name});
      end else if (direction == "out" && index >= 0 && index < N_OUT && !seen_out[index]) begin
        out_name[index] = name;
        seen_out[index] = 1;
        n_out++;
        out_pos[index] = out_pos_of(name);
        if (out_pos[index] < 0) check(0, {"unknown output name ", name});
      end else check(0, $sformatf("bad port table line: %s %0d %s", direction, index, name));
    end
    $fclose(fd);
    check(n_in == N_IN && n_out == N_OUT, $sformatf("port table has %0d in, %0d out bits", n_in, n_out));

    // every controller bit named once
    foreach (seen_in[k]) seen_in[k] = 0;
    foreach (seen_out[k]) seen_out[k] = 0;
    foreach (in_pos[k]) if (in_pos[k] >= 0) seen_in[in_pos[k]] = 1;
    foreach (out_pos[k]) if (out_pos[k] >= 0) seen_out[out_pos[k]] = 1;
    n_in = 0;
    n_out = 0;
    foreach (seen_in[k]) n_in += seen_in[k];
    foreach (seen_out[k]) n_out += seen_out[k];
    check(n_in == N_IN && n_out == N_OUT,
          $sformatf("port table names %0d distinct inputs, %0d distinct outputs", n_in, n_out));
  endtask

  // result at dvalid, told from its conversions' C0 levels: 10-bit (one on VREFP1), 11-bit (VH0, VH2),
  // 12-bit (VH0 to VH3) or sub-ranged (one of 18 cycles)
  int last_mode = -1, last_value = -1, last_convs = 0, n_results = 0;

  task judge_result();
    int n, kind, value;
    real length, expected;
    string levels;
    n = res_level.size();
    kind = -1;
    if (n == 1 && res_level[0] == 0) kind = 0;
    else if (n == 2 && res_level[0] == 1 && res_level[1] == 3) kind = 1;
    else if (n == 4 && res_level[0] == 1 && res_level[1] == 2 && res_level[2] == 3 && res_level[3] == 4) kind = 2;
    else if (n == 1 && res_level[0] == 5) kind = 3;
    value = 0;
    levels = "";
    foreach (res_value[k]) begin
      value += res_value[k];
      levels = {levels, $sformatf(" %0d", res_level[k])};
    end
    if (kind < 0) begin
      inv_result++;
      inv_msg($sformatf("dvalid after %0d conversions with C0 levels%s", n, levels));
    end else if (dout !== 12'(value)) begin
      inv_code++;
      inv_msg($sformatf("dout %0d, the decisions of its %0d conversions give %0d", dout, n, value));
    end
    for (int k = 1; k < n; k++)
      if (res_tp[k] != res_tp[0] || res_tn[k] != res_tn[0]) begin
        inv_trims++;
        inv_msg($sformatf("conversion %0d of a result at taps %0d/%0d, the first at %0d/%0d", k, res_tp[k], res_tn[k],
                          res_tp[0], res_tn[0]));
      end
    if (n > 0) begin
      // first sampling instant to dvalid
      length = ($realtime - 1.0 - res_t0) / TCLK;
      expected = (kind == 3) ? 14.5 : 16.0 * (n - 1) + 12.5;
      if (fabs(length - expected) > 0.001) begin
        inv_length++;
        inv_msg($sformatf("dvalid %0.2f cycles after the first sampling instant of %0d conversions", length, n));
      end
    end
    last_mode = kind;
    last_value = value;
    last_convs = n;
    n_results++;
    res_clear();
  endtask

  // invariants at every clock edge
  logic [31:0] tap_p_prev, tap_n_prev;
  logic [11:0] dout_prev = '0;
  int          dvalid_run = 0, strobes_in_conv = 0;
  bit          first_cycle = 1'b1, conv_is_long = 1'b0;

  wire [6:1] sel_odd  = sel_in ^ sel_p1 ^ sel_p2 ^ sel_n1 ^ sel_n2;
  wire [6:1] sel_pair = (sel_in & (sel_p1 | sel_p2 | sel_n1 | sel_n2)) | (sel_p1 & (sel_p2 | sel_n1 | sel_n2)) |
                        (sel_p2 & (sel_n1 | sel_n2)) | (sel_n1 & sel_n2);
  wire [6:0] c0_sel   = {c0_in, c0_p1, c0_p2, c0_h0, c0_h1, c0_h2, c0_h3};
  wire       sel_ok   = (sel_odd == 6'b111111) && (sel_pair == 6'd0) && (c0_sel != 7'd0) &&
                        ((c0_sel & (c0_sel - 7'd1)) == 7'd0);

  task check_sel();
    if (sel_ok !== 1'b1) begin
      inv_sel++;
      inv_msg($sformatf("not one select per capacitor: in %b p1 %b p2 %b n1 %b n2 %b c0 %b",
                        sel_in, sel_p1, sel_p2, sel_n1, sel_n2, c0_sel));
    end
  endtask

  always @(negedge rst_top) begin
    if (clk !== 1'b0) begin
      inv_rst++;
      inv_msg("rst_top fell while clk high");
    end
    strobes_in_conv = 0;
    conv_is_long = dut.is_long;
  end

  always @(posedge rst_top)
    if (rst_n && en && strobes_in_conv != (conv_is_long ? 14 : 12)) begin
      inv_nstrobe++;
      inv_msg($sformatf("%0d strobes in a conversion", strobes_in_conv));
    end

  always @(posedge strobe) begin
    strobes_in_conv++;
    if (clk !== 1'b0) begin
      inv_strobe++;
      inv_msg("strobe rose while clk high");
    end
    if (rst_top !== 1'b0) begin
      inv_strobe++;
      inv_msg("strobe while the top plate is reset");
    end
  end

  always @(negedge clk) if (rst_n) begin
    #1;
    check_sel();
    compare_cw();
  end

  always @(posedge clk) begin
    #1;
    if (rst_n) begin
      check_sel();
      if (tap_p_n !== ~(32'd1 << trim_p) || tap_n !== (32'd1 << trim_n)) begin
        inv_tap++;
        inv_msg("taps not decoded from trim_p/trim_n");
      end

      // taps may change only when the cycle now starting has idle plates
      if (!first_cycle && (tap_p_n !== tap_p_prev || tap_n !== tap_n_prev)) begin
        if (dut.state == 2'd2 && dut.cyc != (dut.is_long ? 5'd17 : 5'd15)) begin
          inv_tapchg++;
          inv_msg("taps changed during a conversion");
        end
        if (rst_top !== 1'b1 || sel_p1 !== 6'b111111 || !c0_p1) begin
          inv_tapchg++;
          inv_msg("taps changed while the plates are not idle");
        end
      end

      if (strobe) begin
        inv_strobe++;
        inv_msg("strobe high after a rising edge");
      end
      if (dvalid) begin
        dvalid_run++;
        if (busy) begin
          inv_dvalid++;
          inv_msg("dvalid during calibration");
        end
        if (dvalid_run > 1) begin
          inv_dvalid++;
          inv_msg("dvalid longer than one cycle");
        end
        if (dvalid_run == 1) judge_result();
      end else begin
        dvalid_run = 0;
        if (dout !== dout_prev) begin
          inv_hold++;
          inv_msg($sformatf("dout changed from %0d to %0d without dvalid", dout_prev, dout));
        end
      end
      compare_cw();
      first_cycle = 1'b0;
    end
    tap_p_prev = tap_p_n;
    tap_n_prev = tap_n;
    dout_prev = dout;
  end

  // sequences
  bit verbose = 0;
  task automatic section(input string name);
    if (verbose) begin
      $display("-- %0.1f us: %s (%0d passed, %0d failed)", $realtime / 1000.0, name, n_pass, n_fail);
      $fflush();
    end
  endtask

  task automatic cycles(input int n);
    repeat (n) @(negedge clk);
  endtask

  // one conversion from a one-cycle start pulse (code -1 on a time-out)
  real t_start_seen, t_sample, t_dvalid;
  always @(negedge rst_top) t_sample = $realtime;

  task automatic convert(input real v, output int code);
    int count;
    @(negedge clk);
    vin = v;
    start = 1'b1;
    @(posedge clk);
    t_start_seen = $realtime;
    @(negedge clk);
    start = 1'b0;
    count = 0;
    while (!dvalid && count < 40) begin
      @(posedge clk);
      #2;
      count++;
    end
    t_dvalid = $realtime - 2.0;
    code = dvalid ? int'(dout) : -1;
    @(negedge clk);
  endtask

  // the code the model's equations give at the present trims
  function automatic int model_code(input real v);
    return ref_code(v, trim_p, trim_n, analog.vrefp1);
  endfunction

  function automatic int model_result(input real v, input int result_mode);
    return ref_result(v, result_mode, trim_p, trim_n);
  endfunction

  // a calibration, returning when busy falls
  int cal_convs;
  real cal_busy_to_first;
  task automatic calibrate(input bit warm, input logic [1:0] avg, input logic [4:0] from_p,
                           input logic [4:0] from_n, output bit ok);
    int count;
    real t_busy, t_first;
    bit got_first;
    @(negedge clk);
    cal_warm = warm;
    cal_avg = avg;
    trim_start_p = from_p;
    trim_start_n = from_n;
    cal_req = 1'b1;
    @(negedge clk);
    cal_req = 1'b0;
    count = 0;
    while (!busy && count < 40) begin
      @(posedge clk);
      #2;
      count++;
    end
    t_busy = $realtime - 2.0;
    cal_convs = 0;
    got_first = 0;
    count = 0;
    while (busy && count < 100000) begin
      @(posedge clk or negedge rst_top);
      if (!clk) begin
        cal_convs++;
        if (!got_first) begin
          t_first = $realtime;
          got_first = 1;
        end
      end else count++;
    end
    #2;
    cal_busy_to_first = got_first ? (t_first - t_busy) / TCLK : -1.0;
    ok = !busy && cal_done;
    @(negedge clk);
  endtask

  // the walk rule replayed on the codes the controller produced
  int  replay_tp, replay_tn, replay_used;
  bit  replay_fail, replay_ok, replay_tie;
  string replay_why;

  task automatic replay(input bit warm, input int pairs, input int from_p, input int from_n);
    int index, t, sum_a, sum_b, code;
    bit first, done, agree;
    index = 0;
    replay_ok = 1;
    replay_fail = 0;
    replay_tie = 0;
    replay_why = "";
    for (int phase = 0; phase < 2 && replay_ok; phase++) begin
      t = phase ? from_n : from_p;
      t = !warm ? 31 : (t >= 29 ? 31 : t + 2);
      first = 1;
      done = 0;
      while (!done && replay_ok) begin
        sum_a = 0;
        sum_b = 0;
        for (int k = 0; k < 2 * pairs && replay_ok; k++) begin
          if (index >= log_kind.size()) begin
            replay_ok = 0;
            replay_why = $sformatf("the controller stopped after %0d conversions", index);
          end else begin
            code = phase ? log_tn[index] : log_tp[index];
            if (log_kind[index] != 2 * phase + k % 2 || code != t) begin
              replay_ok = 0;
              replay_why = $sformatf("conversion %0d is %s at code %0d, the rule wants %s at %0d", index,
                                     kind_name(log_kind[index]), code, kind_name(2 * phase + k % 2), t);
            end
            if (k % 2 == 0) sum_a += log_m[index];
            else sum_b += log_m[index];
            index++;
          end
        end
        if (replay_ok) begin
          agree = sum_b >= sum_a;
          if (sum_b == sum_a) replay_tie = 1;
          if (agree && first) begin
            if (t == 31) begin
              replay_fail = 1;
              done = 1;
            end else t = (t >= 27) ? 31 : t + 4;
          end else if (agree) done = 1;
          else if (t == 0) begin
            replay_fail = 1;
            done = 1;
          end else begin
            t--;
            first = 0;
          end
        end
      end
      if (phase == 0) replay_tp = t;
      else replay_tn = t;
    end
    replay_used = index;
    if (replay_ok && index != log_kind.size()) begin
      replay_ok = 0;
      replay_why = $sformatf("the rule ends after %0d conversions, the controller made %0d", index, log_kind.size());
    end
  endtask

  function automatic string kind_name(input int kind);
    case (kind)
      0: return "A";
      1: return "B";
      2: return "C";
      3: return "D";
      default: return "?";
    endcase
  endfunction

  // end-error bounds start from the tables' largest step, at least the quarter-LSB cell of the calibration
  // code. VREFP2 is walked with VREFN2 untrimmed, and each unit of fine weight on VREFN2 widens A's code
  // cell by VREFN2's error over 32, so the bound allows two units of it. D's input carries VREFP2's
  // residual over 16 and moves by 15/16 of a VREFN2 step, and its cell gets the same allowance.
  real step_p, step_n, bound_p, bound_n;
  task automatic set_steps();
    step_p = 0.25;
    step_n = 0.25;
    for (int t = 0; t < 31; t++) begin
      if (fabs(analog.vp2_table[t] - analog.vp2_table[t + 1]) / lsb() > step_p)
        step_p = fabs(analog.vp2_table[t] - analog.vp2_table[t + 1]) / lsb();
      if (fabs(analog.vn2_table[t] - analog.vn2_table[t + 1]) / lsb() > step_n)
        step_n = fabs(analog.vn2_table[t] - analog.vn2_table[t + 1]) / lsb();
    end
  endtask

  task automatic set_bounds();
    real other_n, residual_p;
    other_n = (log_kind.size() > 0) ? fabs(err_n_lsb(log_tn[0])) : 0.0;
    residual_p = fabs(err_p_lsb(trim_p));
    bound_p = step_p + other_n / 16.0;
    bound_n = (step_n + residual_p / 16.0) * 16.0 / 15.0 + residual_p / 16.0;
  endtask

  // the end code of a window that holds no level near the ideal one (-1 when it does)
  function automatic int outside_p();
    if (level_p(31) > ideal_p() + 0.5 * lsb()) return 31;
    if (level_p(0) < ideal_p() - 0.5 * lsb()) return 0;
    return -1;
  endfunction
  function automatic int outside_n();
    if (level_n(31) > ideal_n() + 0.5 * lsb()) return 31;
    if (level_n(0) < ideal_n() - 0.5 * lsb()) return 0;
    return -1;
  endfunction
  // the ideal level lies inside the window with half an LSB to spare
  function automatic bit inside_p();
    return level_p(31) < ideal_p() - 0.5 * lsb() && level_p(0) > ideal_p() + 0.5 * lsb();
  endfunction
  function automatic bit inside_n();
    return level_n(31) < ideal_n() - 0.5 * lsb() && level_n(0) > ideal_n() + 0.5 * lsb();
  endfunction

  // one walk with its checks
  int  n_walks = 0, n_ties = 0, n_trimmed = 0, n_beyond = 0;
  real worst_p = 0.0, worst_n = 0.0;
  int  walk_tp, walk_tn;
  bit  walk_fail;

  task automatic walk(input real e_p, input real e_n, input real offset, input bit warm, input int avg,
                      input int from_p, input int from_n, input string tag);
    bit ok;
    real ap, an;
    string what;
    analog.vp2_shift = e_p * lsb();
    analog.vn2_shift = e_n * lsb();
    analog.trip_shift = offset * lsb();
    calibrate(warm, 2'(avg), 5'(from_p), 5'(from_n), ok);
    walk_tp = trim_p;
    walk_tn = trim_n;
    walk_fail = cal_fail;
    ap = err_p_lsb(walk_tp);
    an = err_n_lsb(walk_tn);
    set_bounds();
    what = $sformatf({"%s: e_p %0.3f e_n %0.3f offset %0.3f warm %0d pairs %0d from %0d/%0d",
                      " -> %0d/%0d (%0.3f/%0.3f LSB) fail %0d, %0d conversions"},
                     tag, e_p, e_n, offset, warm, 1 << avg, from_p, from_n, walk_tp, walk_tn, ap, an,
                     walk_fail, cal_convs);
    if (verbose) $display("   %s", what);
    check(ok, {what, ": the calibration ended"});

    replay(warm, 1 << avg, from_p, from_n);
    check(replay_ok && replay_tp == walk_tp && replay_tn == walk_tn && replay_fail == walk_fail &&
          replay_used == cal_convs,
          $sformatf("%s: the rule gives %0d/%0d fail %0d after %0d conversions %s", what, replay_tp, replay_tn,
                    replay_fail, replay_used, replay_why));
    n_walks++;
    if (replay_tie) n_ties++;

    // noisy walks are judged in (g)
    if (inside_p() && inside_n() && !analog.noise_on) begin
      n_trimmed++;
      if (fabs(ap) > worst_p) worst_p = fabs(ap);
      if (fabs(an) > worst_n) worst_n = fabs(an);
      if (fabs(ap) > 0.25 + 1e-6 || fabs(an) > 0.25 + 1e-6) begin
        n_beyond++;
        $display("NOTE beyond 0.25 LSB, within the bound: %s, bounds %0.3f/%0.3f LSB", what, bound_p, bound_n);
      end
      check(!walk_fail && fabs(ap) <= bound_p && fabs(an) <= bound_n,
            $sformatf("%s: within %0.3f/%0.3f LSB", what, bound_p, bound_n));
    end
    if (outside_p() >= 0 || outside_n() >= 0)
      check(walk_fail && (outside_p() < 0 || walk_tp == outside_p()) && (outside_n() < 0 || walk_tn == outside_n()),
            {what, ": cal_fail at the end of the window"});
  endtask

  // shift that puts a reference's level at trim code t plus some LSB
  function automatic real shift_p_to(input int t, input real above);
    return (ideal_p() - analog.vp2_table[t]) / lsb() + above;
  endfunction
  function automatic real shift_n_to(input int t, input real above);
    return (ideal_n() - analog.vn2_table[t]) / lsb() + above;
  endfunction

  // the tap nearest the ideal level
  function automatic int nearest_p();
    int best;
    best = 0;
    for (int t = 1; t < 32; t++)
      if (fabs(analog.vp2_table[t] - ideal_p()) < fabs(analog.vp2_table[best] - ideal_p())) best = t;
    return best;
  endfunction
  function automatic int nearest_n();
    int best;
    best = 0;
    for (int t = 1; t < 32; t++)
      if (fabs(analog.vn2_table[t] - ideal_n()) < fabs(analog.vn2_table[best] - ideal_n())) best = t;
    return best;
  endfunction

  // conversions checked against the model's equations and the ideal transfer
  int n_model_bad = 0, n_ideal_far = 0, n_ideal_exact = 0, n_converted = 0;
  task automatic convert_check(input real v, input string tag);
    int code, model, ideal;
    model = model_code(v);
    ideal = ideal_code(v);
    convert(v, code);
    n_converted++;
    if (code != model) begin
      n_model_bad++;
      if (n_model_bad <= 10)
        $display("conversion %s: vin %0.6f -> %0d, the model's equations give %0d", tag, v, code, model);
    end
    if (code == ideal) n_ideal_exact++;
    if (code < ideal - 1 || code > ideal + 1) begin
      n_ideal_far++;
      if (n_ideal_far <= 10) $display("conversion %s: vin %0.6f -> %0d, ideal %0d", tag, v, code, ideal);
    end
  endtask

  // modes
  function automatic int result_length(input int m);
    case (m)
      1: return 32;
      2: return 64;
      3: return 18;
      default: return 16;
    endcase
  endfunction

  function automatic int top_code(input int m);
    case (m)
      1: return 2046;
      2: return 4092;
      3: return 4095;
      default: return 1023;
    endcase
  endfunction

  // ideal sums for an input of x LSB
  function automatic int ideal_result(input real x, input int m);
    case (m)
      1: return int'($floor(2.0 * x + 0.25));
      2, 3: return int'($floor(4.0 * x + 0.5));
      default: return int'($floor(x));
    endcase
  endfunction

  function automatic string mode_name(input int m);
    case (m)
      0: return "10-bit";
      1: return "11-bit";
      2: return "12-bit";
      3: return "sub-ranged";
      default: return "unknown";
    endcase
  endfunction

  // one result from a one-cycle start pulse (code -1 on a time-out)
  int result_cycles;
  task automatic convert_mode(input real v, input int m, output int code);
    int count;
    @(negedge clk);
    vin = v;
    mode = 2'(m);
    start = 1'b1;
    @(posedge clk);
    t_start_seen = $realtime;
    @(negedge clk);
    start = 1'b0;
    count = 0;
    while (!dvalid && count < 80) begin
      @(posedge clk);
      #2;
      count++;
    end
    t_dvalid = $realtime - 2.0;
    code = dvalid ? int'(dout) : -1;
    result_cycles = dvalid ? int'((t_dvalid - t_start_seen) / TCLK) : -1;
    @(negedge clk);
  endtask

  // the next dvalid within limit cycles (code -1 on a time-out)
  task automatic next_result(input int limit, output int code);
    int count;
    count = 0;
    do begin
      @(posedge clk);
      #2;
      count++;
    end while (!dvalid && count < limit);
    t_dvalid = $realtime - 2.0;
    code = dvalid ? int'(dout) : -1;
  endtask

  // stimulus only: the falling edge in cycle c of conversion k of the result in progress
  task automatic reach(input int k, input int c);
    int count;
    count = 0;
    while (!(dut.state == 2'd2 && !dut.is_cal && dut.index == 2'(k) && dut.cyc == 5'(c)) && count < 400) begin
      @(negedge clk);
      count++;
    end
    if (count >= 400) check(0, $sformatf("stimulus: cycle %0d of conversion %0d never came", c, k));
  endtask

  // results against the model's equations and, in the ideal model, against the ideal sums
  int n_mode_conv[0:3], n_mode_bad[0:3], n_mode_late[0:3];
  int n_ideal_conv[0:3], n_ideal_bad[0:3], n_ideal_model_bad[0:3];

  task automatic mode_check(input real v, input int m);
    int code, expected;
    expected = model_result(v, m);
    convert_mode(v, m, code);
    n_mode_conv[m]++;
    if (code != expected || last_mode != m) begin
      n_mode_bad[m]++;
      if (n_mode_bad[m] <= 5)
        $display("%s result: vin %0.6f -> %0d (%0d conversions), the model's equations give %0d", mode_name(m), v,
                 code, last_convs, expected);
    end
    if (result_cycles != result_length(m)) begin
      n_mode_late[m]++;
      if (n_mode_late[m] <= 5)
        $display("%s result: dvalid %0d cycles after start (%0d expected)", mode_name(m), result_cycles,
                 result_length(m));
    end
  endtask

  task automatic ideal_check(input real x, input int m);
    int code, expected, model;
    real v;
    v = analog.vrefn1 + x * lsb();
    expected = ideal_result(x, m);
    model = model_result(v, m);
    convert_mode(v, m, code);
    n_ideal_conv[m]++;
    if (code != model || last_mode != m) n_ideal_model_bad[m]++;
    if (code != expected) begin
      n_ideal_bad[m]++;
      if (n_ideal_bad[m] <= 5)
        $display("%s result in the ideal model: x %0.5f LSB -> %0d, ideal %0d", mode_name(m), x, code, expected);
    end
  endtask

  // mode changed mid-result, start held high
  // The result in progress keeps m1 and the next one takes m2.
  task automatic mode_change(input int m1, input int k, input int c, input int m2, input real v);
    int code1, code2, mode1, mode2, expect1, expect2, results;
    string what;
    expect1 = model_result(v, m1);
    expect2 = model_result(v, m2);
    results = n_results;
    @(negedge clk);
    vin = v;
    mode = 2'(m1);
    start = 1'b1;
    reach(k, c);
    mode = 2'(m2);
    // cycle 15 of the last conversion already shows dvalid
    if (dvalid) code1 = int'(dout);
    else next_result(80, code1);
    mode1 = last_mode;
    @(negedge rst_top);
    #1 start = 1'b0;
    next_result(80, code2);
    mode2 = last_mode;
    cycles(30);
    what = $sformatf("(m) mode %0d -> %0d in cycle %0d of conversion %0d: results %0d (%s) then %0d (%s)", m1, m2, c,
                     k, code1, mode_name(mode1), code2, mode_name(mode2));
    check(code1 == expect1 && mode1 == m1 && code2 == expect2 && mode2 == m2 && n_results == results + 2,
          $sformatf("%s, expected %0d then %0d, %0d dvalid", what, expect1, expect2, n_results - results));
  endtask

  // cal_req mid-result, start held high
  // The walk must wait for the result's dvalid, and the result after it must use the new trims.
  task automatic cal_during(input int m, input int k, input int c, input real v);
    int code1, code2, mode2, expect1, expect2, results, count;
    bit early, late, valid_in_walk;
    string what;
    expect1 = model_result(v, m);
    results = n_results;
    @(negedge clk);
    vin = v;
    mode = 2'(m);
    cal_warm = 1'b1;
    cal_avg = 2'd0;
    trim_start_p = trim_p;
    trim_start_n = trim_n;
    start = 1'b1;
    reach(k, c);
    cal_req = 1'b1;
    @(negedge clk);
    cal_req = 1'b0;
    early = busy;
    count = 0;
    while (!dvalid && count < 80) begin
      @(posedge clk);
      #2;
      if (busy) early = 1;
      count++;
    end
    code1 = dvalid ? int'(dout) : -1;
    check(!early && code1 == expect1 && last_mode == m,
          $sformatf("(e) %s result with cal_req in cycle %0d of conversion %0d: %0d (model %0d), busy before dvalid %0d",
                    mode_name(m), c, k, code1, expect1, early));
    @(posedge clk);
    #2 late = !busy;
    valid_in_walk = 0;
    count = 0;
    while (busy && count < 20000) begin
      @(posedge clk);
      #2;
      if (dvalid) valid_in_walk = 1;
      count++;
    end
    check(!late && !valid_in_walk && cal_done && n_results == results + 1,
          $sformatf("(e) %s: the walk starts right after dvalid (%0d) and gives no dvalid (%0d)", mode_name(m), !late,
                    valid_in_walk));
    expect2 = model_result(v, m);
    @(negedge rst_top);
    #1 start = 1'b0;
    next_result(80, code2);
    mode2 = last_mode;
    cycles(30);
    what = $sformatf("(e) %s: the held start is served after the walk with %0d (model %0d at %0d/%0d)", mode_name(m),
                     code2, expect2, trim_p, trim_n);
    check(code2 == expect2 && mode2 == m && n_results == results + 2, what);
    cal_warm = 1'b0;
  endtask

  // results back to back, a new input at each dvalid
  task automatic held_results(input int m, input int n);
    int codes[$], expected[$], modes[$], results;
    real periods[$], t_prev;
    bit ok;
    string list;
    results = n_results;
    @(negedge clk);
    vin = analog.vrefn1 + 1024.0 * lsb() * urand();
    mode = 2'(m);
    start = 1'b1;
    for (int r = 0; r < n; r++) begin
      int code;
      expected.push_back(model_result(vin, m));
      if (r == n - 1) begin
        @(negedge rst_top);
        #1 start = 1'b0;
      end
      next_result(80, code);
      codes.push_back(code);
      modes.push_back(last_mode);
      if (r > 0) periods.push_back((t_dvalid - t_prev) / TCLK);
      t_prev = t_dvalid;
      vin = analog.vrefn1 + 1024.0 * lsb() * urand();
    end
    cycles(3 * result_length(m));
    ok = (n_results == results + n);
    list = "";
    for (int r = 0; r < n; r++) begin
      if (codes[r] != expected[r] || modes[r] != m) ok = 0;
      if (r > 0 && fabs(periods[r - 1] - result_length(m)) > 0.001) ok = 0;
      if (r > 0) list = {list, $sformatf(" %0d (model %0d, %0.2f cycles)", codes[r], expected[r], periods[r - 1])};
      else list = {list, $sformatf(" %0d (model %0d)", codes[r], expected[r])};
    end
    check(ok, $sformatf("(m) %s: %0d results with start held, %0d dvalid:%s", mode_name(m), n, n_results - results,
                        list));
  endtask

  // en low mid-result
  task automatic en_drop(input int m, input int k);
    int code, expected, results;
    real v1, v2;
    v1 = analog.vrefn1 + 1024.0 * lsb() * urand();
    v2 = analog.vrefn1 + 1024.0 * lsb() * urand();
    results = n_results;
    @(negedge clk);
    vin = v1;
    mode = 2'(m);
    start = 1'b1;
    reach(k, 8);
    en = 1'b0;
    vin = v2;
    cycles(5);
    check(n_results == results && !dvalid && rst_top,
          $sformatf("(m) %s: en low in conversion %0d gives no dvalid", mode_name(m), k));
    expected = model_result(v2, m);
    en = 1'b1;
    @(negedge rst_top);
    #1 start = 1'b0;
    next_result(80, code);
    cycles(30);
    check(code == expected && last_mode == m && n_results == results + 1,
          $sformatf("(m) %s: after en low in conversion %0d the next result is %0d (model %0d), %0d dvalid",
                    mode_name(m), k, code, expected, n_results - results));
  endtask

  // reset mid-result, between clock edges
  task automatic reset_drop(input int m, input int k);
    int code, expected, results;
    real v1, v2;
    v1 = analog.vrefn1 + 1024.0 * lsb() * urand();
    v2 = analog.vrefn1 + 1024.0 * lsb() * urand();
    results = n_results;
    @(negedge clk);
    vin = v1;
    mode = 2'(m);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    reach(k, 8);
    #5 rst_n = 1'b0;
    #1 check(rst_top && !dvalid && dout == 0 && c0_p1 && sel_p1 == 6'b111111 && !busy,
             $sformatf("(m) %s: reset in conversion %0d", mode_name(m), k));
    cycles(2);
    rst_n = 1'b1;
    cycles(3 * result_length(m));
    check(n_results == results, $sformatf("(m) %s: reset in conversion %0d gives no dvalid", mode_name(m), k));
    expected = model_result(v2, m);
    convert_mode(v2, m, code);
    check(code == expected && last_mode == m && result_cycles == result_length(m),
          $sformatf("(m) %s: after a reset in conversion %0d the next result is %0d (model %0d) after %0d cycles",
                    mode_name(m), k, code, expected, result_cycles));
  endtask

  int  code, expect_code, tp, tn, answer_p, answer_n, count;
  real v;
  string ports_path, params_path, ideal_path;

  initial begin
    if (!$value$plusargs("ports=%s", ports_path)) ports_path = "rtl/cosim_ports.txt";
    if (!$value$plusargs("status=%s", status_path)) status_path = "tb_status.txt";
    if (!$value$plusargs("params=%s", params_path)) params_path = "";
    if (!$value$plusargs("ideal=%s", ideal_path)) ideal_path = "";
    verbose = $test$plusargs("verbose");
    read_ports(ports_path);
    analog.noise_on = 1'b0;

    // reset values
    section("reset values");
    cycles(3);
    check(sel_p1 == 6'b111111 && sel_in == 0 && sel_p2 == 0 && sel_n1 == 0 && sel_n2 == 0 && c0_p1 &&
          !c0_in && !c0_p2 && !c0_h0 && !c0_h1 && !c0_h2 && !c0_h3 && rst_top && !strobe &&
          dout == 0 && !dvalid && !cal_done && !cal_fail && !busy && trim_p == 16 && trim_n == 16 &&
          tap_p_n == ~(32'd1 << 16) && tap_n == (32'd1 << 16), "reset values");
    check(cw_dout === {6'd0, 6'b111111, 6'd0, 6'd0, 6'd0, 7'b0100000, 1'b1, 1'b0, ~(32'd1 << 16),
                       (32'd1 << 16), 12'd0, 4'd0, 5'd16, 5'd16}, "cosim wrapper reset values (bit order)");
    set_steps();
    $display({"model: LSB %0.3f uV, input offset %0.3f LSB, nearest taps %0d/%0d (%0.3f/%0.3f LSB),",
              " largest steps %0.3f/%0.3f LSB"},
             lsb() * 1e6, input_offset() / lsb(), nearest_p(), nearest_n(), err_p_lsb(nearest_p()),
             err_n_lsb(nearest_n()), step_p, step_n);
    rst_n = 1'b1;
    trim_start_p = 5'd7;
    trim_start_n = 5'd25;
    cycles(2);
    check(trim_p == 7 && trim_n == 25 && tap_p_n == ~(32'd1 << 7) && tap_n == (32'd1 << 25),
          "trims follow trim_start while idle and never calibrated (en = 0)");
    en = 1'b1;
    trim_start_p = 5'(nearest_p());
    trim_start_n = 5'(nearest_n());
    cycles(2);

    // latency
    section("(a) latency");
    v = analog.vrefn1 + 100.5 * lsb() - input_offset();
    expect_code = model_code(v);
    convert(v, code);
    check(code == expect_code && code >= 99 && code <= 101,
          $sformatf("first conversion code %0d (model %0d, ideal 100)", code, expect_code));
    check(fabs(t_sample - t_start_seen - 3.5 * TCLK) < 0.01,
          $sformatf("latency start seen -> sampling %0.2f ns (expected 3.5 cycles)", t_sample - t_start_seen));
    check(fabs(t_dvalid - t_start_seen - 16.0 * TCLK) < 0.01,
          $sformatf("start seen -> dvalid %0.2f ns (expected 16 cycles)", t_dvalid - t_start_seen));

    // conversions and one walk with the wrapper compared
    section("cosim wrapper window");
    for (int k = 0; k < 100; k++) convert_check(analog.vrefn1 - 2.0 * lsb() + 1028.0 * lsb() * urand(), "random");
    walk(0.7, -1.3, 2.0, 1'b0, 0, 16, 16, "(b) cold, wrapper window");
    cw_on = 1'b0;
    analog.vp2_shift = 0.0;
    analog.vn2_shift = 0.0;
    analog.trip_shift = 0.0;

    // reset after a calibration
    @(negedge clk);
    rst_n = 1'b0;
    #1 check(!cal_done && !busy && !cal_fail && trim_p == 16 && trim_n == 16, "reset after a calibration");
    cycles(2);
    rst_n = 1'b1;
    cycles(2);
    check(trim_p == trim_start_p && trim_n == trim_start_n && !cal_done, "trims follow trim_start after reset");

    // (a) code centres, random inputs and both ends
    section("(a) conversions");
    for (int k = 0; k < 1024; k++)
      convert_check(analog.vrefn1 + (k + 0.5) * lsb() - input_offset(), "code centre");
    for (int k = 0; k < 300; k++) convert_check(analog.vrefn1 + 1024.0 * lsb() * urand(), "random");
    convert_check(analog.vrefn1 - 0.05, "below the range");
    convert_check(analog.vrefn1 - input_offset() + 0.01 * lsb(), "bottom edge");
    convert_check(analog.vrefp1 - input_offset() - 0.01 * lsb(), "top edge");
    convert_check(analog.vrefp1 + 0.05, "above the range");
    check(n_model_bad == 0, $sformatf("(a) %0d conversions equal the model's equations: %0d differ", n_converted,
                                      n_model_bad));
    check(n_ideal_far == 0, $sformatf("(a) %0d conversions within 1 code of the ideal transfer: %0d beyond",
                                      n_converted, n_ideal_far));
    $display("(a) %0d conversions at taps %0d/%0d: %0d equal the ideal code", n_converted, trim_p, trim_n,
             n_ideal_exact);

    // back to back: start held high, one conversion every 16 cycles
    begin
      real inputs[0:5], t_valid[0:5];
      int codes[0:5], expected[0:5];
      inputs = '{0.36, 0.94, 0.5, 0.6502, 0.8, 0.4};
      @(negedge clk);
      vin = inputs[0];
      start = 1'b1;
      for (int k = 0; k < 6; k++) begin
        @(negedge rst_top);
        expected[k] = model_code(vin);
        #1;
        if (k == 5) start = 1'b0;
        else vin = inputs[k + 1];
        @(posedge dvalid);
        t_valid[k] = $realtime;
        #2 codes[k] = dout;
      end
      cycles(40);
      check(!dvalid && rst_top, "(a) no conversion after start falls");
      for (int k = 0; k < 6; k++) begin
        check(codes[k] == expected[k], $sformatf("(a) back to back %0d: vin %0.4f -> %0d (model %0d)", k, inputs[k],
                                                 codes[k], expected[k]));
        if (k > 0) check(fabs(t_valid[k] - t_valid[k - 1] - 16.0 * TCLK) < 0.01,
                         $sformatf("(a) back-to-back period %0.2f ns", t_valid[k] - t_valid[k - 1]));
      end
    end

    // en = 0 holds requests
    section("en = 0 holds requests");
    en = 1'b0;
    @(negedge clk);
    start = 1'b1;
    cycles(40);
    check(!dvalid && rst_top && sel_p1 == 6'b111111 && !strobe, "en = 0: start held high gives no conversion");
    vin = 0.77;
    en = 1'b1;
    @(posedge dvalid);
    #2 check(dout == model_code(0.77), "en = 1: the waiting start is served");
    @(negedge clk);
    start = 1'b0;
    cycles(40);

    // (m) every mode against the model's equations
    section("(m) modes");
    for (int k = 0; k < 150; k++)
      for (int m = 0; m < 4; m++) mode_check(analog.vrefn1 - 2.0 * lsb() + 1028.0 * lsb() * urand(), m);
    for (int m = 0; m < 4; m++) begin
      check(n_mode_bad[m] == 0, $sformatf("(m) %0d %s results equal the model's equations: %0d differ", n_mode_conv[m],
                                          mode_name(m), n_mode_bad[m]));
      check(n_mode_late[m] == 0, $sformatf("(m) %s: dvalid %0d cycles after start: %0d late or early", mode_name(m),
                                           result_length(m), n_mode_late[m]));
    end

    // START held high
    for (int m = 0; m < 4; m++) held_results(m, 5);

    // mode changes at every conversion of 11- and 12-bit results
    section("(m) mode changes");
    begin
      int at_cycle[0:2];
      at_cycle = '{0, 8, 15};
      for (int m1 = 1; m1 <= 2; m1++)
        for (int k = 0; k < (m1 == 1 ? 2 : 4); k++)
          for (int m2 = 0; m2 < 4; m2++)
            if (m2 != m1)
              for (int c = 0; c < 3; c++)
                mode_change(m1, k, at_cycle[c], m2, analog.vrefn1 + 1024.0 * lsb() * urand());
    end

    // 20 mV beyond each end of the span, at zero and at +-20 LSB of comparator offset
    section("(m) ends of the span");
    begin
      real offsets[0:2];
      offsets = '{0.0, 20.0, -20.0};
      for (int o = 0; o < 3; o++) begin
        analog.trip_shift = offsets[o] * lsb();
        for (int m = 0; m < 4; m++) begin
          convert_mode(0.33, m, code);
          check(code == 0 && model_result(0.33, m) == 0 && last_mode == m,
                $sformatf("(m) %s at 0.33 V, offset %0.0f LSB: %0d", mode_name(m), offsets[o], code));
          convert_mode(0.97, m, code);
          check(code == top_code(m) && model_result(0.97, m) == top_code(m) && last_mode == m,
                $sformatf("(m) %s at 0.97 V, offset %0.0f LSB: %0d (expected %0d)", mode_name(m), offsets[o], code,
                          top_code(m)));
        end
      end
      analog.trip_shift = 0.0;
    end

    // en low and reset in the middle of a result
    section("(m) en low and reset");
    for (int m = 0; m < 4; m++)
      for (int k = 0; k < result_length(m) / 16; k++) begin
        en_drop(m, k);
        reset_drop(m, k);
      end

    // cal_req at every conversion of 11- and 12-bit results
    section("(e) cal_req during results");
    begin
      int at_cycle[0:2];
      at_cycle = '{1, 8, 14};
      for (int m = 1; m <= 2; m++)
        for (int k = 0; k < (m == 1 ? 2 : 4); k++)
          for (int c = 0; c < 3; c++) cal_during(m, k, at_cycle[c], analog.vrefn1 + 1024.0 * lsb() * urand());
    end

    // ideal model: the sums against floor(x), floor(2x + 1/4) and floor(4x + 1/2)
    section("(m) ideal model");
    if (ideal_path == "" || params_path == "") check(0, "(m) ideal model: +ideal and +params must name parameter files");
    else begin
      real bases[0:2];
      bases = '{0.0, 574.0, 1018.0};
      @(negedge clk);
      analog.load(ideal_path);
      trim_start_p = 5'd16;
      trim_start_n = 5'd16;
      rst_n = 1'b0;
      @(negedge clk);
      rst_n = 1'b1;
      cycles(2);
      check(fabs(input_offset()) < 1e-12 && fabs(err_p_lsb(16)) < 1e-9 && fabs(err_n_lsb(16)) < 1e-9 && trim_p == 16 &&
            trim_n == 16, "(m) ideal model loaded, trims at the ideal taps");
      for (int m = 0; m < 4; m++) begin
        for (int k = 0; k < 256; k++) ideal_check(1022.0 * urand(), m);
        for (int b = 0; b < 3; b++)
          for (int j = 0; j < 64; j++) ideal_check(bases[b] + (2 * j + 1) / 32.0, m);
        check(n_ideal_bad[m] == 0, $sformatf("(m) ideal model, %0d %s results equal %s: %0d differ", n_ideal_conv[m],
                                             mode_name(m), (m == 0) ? "floor(x)" : (m == 1) ? "floor(2x + 1/4)" :
                                             "floor(4x + 1/2)", n_ideal_bad[m]));
        check(n_ideal_model_bad[m] == 0, $sformatf("(m) ideal model, %s results equal the model's equations: %0d differ",
                                                   mode_name(m), n_ideal_model_bad[m]));
      end
      @(negedge clk);
      analog.load(params_path);
      trim_start_p = 5'(nearest_p());
      trim_start_n = 5'(nearest_n());
      rst_n = 1'b0;
      @(negedge clk);
      rst_n = 1'b1;
      cycles(2);
    end
    mode = 2'd0;

    // (b) cold walks at zero offset
    section("(b) cold walks");
    for (int i = -4; i <= 4; i++)
      for (int j = -4; j <= 4; j += 2)
        walk(0.75 * i, 0.75 * j + 0.15 * i, 0.0, 1'b0, 0, 16, 16, "(b) cold, offset 0");

    // offsets near zero and to +-20 LSB
    begin
      real offsets[0:14];
      offsets = '{0.05, -0.05, 0.125, -0.125, 0.2, -0.2, 1.0, -1.0, 5.0, -5.0, 12.5, -12.5, 20.0, -20.0, 0.0};
      for (int o = 0; o < 15; o++)
        for (int i = -1; i <= 1; i++)
          walk(3.0 * i - 0.37 * o / 14.0, -2.9 * i + 0.21 * (o % 3), offsets[o], 1'b0, 0, 16, 16,
               "(b) cold, offset grid");
    end

    // random errors, offsets and VREFN2 taps during the VREFP2 walk
    for (int k = 0; k < 60; k++) begin
      real rp, rn, ro;
      int from_n;
      rp = -3.0 + 6.0 * urand();
      rn = -3.0 + 6.0 * urand();
      ro = -20.0 + 40.0 * urand();
      from_n = int'($floor(32.0 * urand()));
      if (k % 2 == 0) begin
        // cal_done low again so that trim_n follows trim_start_n during the VREFP2 walk
        @(negedge clk);
        rst_n = 1'b0;
        @(negedge clk);
        rst_n = 1'b1;
      end
      walk(rp, rn, ro, 1'b0, 0, 16, from_n, "(b) cold, random");
    end

    // VREFN2 far off during the VREFP2 walk (a pre-trim error of 3 LSB and a stored code of 9)
    @(negedge clk);
    rst_n = 1'b0;
    @(negedge clk);
    rst_n = 1'b1;
    walk(0.074394721, 2.969232880, -0.549664112, 1'b0, 0, 16, 9, "(b) cold, VREFN2 far off");

    // (f) every cal_avg gives the same codes without noise
    section("(f) cal_avg");
    begin
      int single_tp, single_tn, single_convs;
      for (int a = 0; a < 4; a++) begin
        walk(1.3, -2.2, 7.0, 1'b0, a, 16, 16, $sformatf("(f) cal_avg %0d", a));
        if (a == 0) begin
          single_tp = walk_tp;
          single_tn = walk_tn;
          single_convs = cal_convs;
          check(fabs(cal_busy_to_first - (CAL_WAIT + 2.5)) < 0.01,
                $sformatf("(f) busy -> first sampling instant %0.2f cycles (expected CAL_WAIT + 2.5)",
                          cal_busy_to_first));
        end else check(walk_tp == single_tp && walk_tn == single_tn && cal_convs == single_convs * (1 << a),
                       $sformatf("(f) cal_avg %0d: codes %0d/%0d, %0d conversions (one pair: %0d/%0d, %0d)", a,
                                 walk_tp, walk_tn, cal_convs, single_tp, single_tn, single_convs));
      end
      walk(-2.4, 1.9, -15.0, 1'b0, 3, 16, 16, "(f) cal_avg 3");
      walk(2.6, 0.4, 0.0, 1'b0, 3, 16, 16, "(f) cal_avg 3, offset 0");
    end

    // (c) warm start from the answer + 2 ends at the answer
    section("(c) warm start");
    count = 0;
    for (int k = 0; k < 12; k++) begin
      real rp, rn, ro;
      int first_tn;
      rp = -3.0 + 6.0 * urand();
      rn = -3.0 + 6.0 * urand();
      ro = (k < 4) ? 0.0 : -20.0 + 40.0 * urand();
      walk(rp, rn, ro, 1'b0, 0, 16, 16, "(c) cold");
      first_tn = walk_tn;

      // the VREFP2 walk depends on the VREFN2 tap in use, so the warm walk is compared with a cold
      // one that saw the same tap
      walk(rp, rn, ro, 1'b0, 0, 16, 16, "(c) cold again");
      tp = walk_tp;
      tn = walk_tn;
      walk(rp, rn, ro, 1'b1, 0, tp, tn, "(c) warm");
      if (first_tn == tn) count++;
      if (first_tn == tn)
        check(walk_tp == tp && walk_tn == tn && !walk_fail && cal_convs == 12,
              $sformatf("(c) warm start from %0d/%0d + 2: ended at %0d/%0d after %0d conversions, fail %0d",
                        tp, tn, walk_tp, walk_tn, cal_convs, walk_fail));
    end

    // (d) restarts and cal_fail at both ends
    section("(d) restarts and cal_fail");
    walk(1.1, -0.9, 0.0, 1'b0, 0, 16, 16, "(d) cold");
    walk(1.1, -0.9, 0.0, 1'b0, 0, 16, 16, "(d) cold again");
    answer_p = walk_tp;
    answer_n = walk_tn;
    if (answer_p >= 8 && answer_n >= 8 && answer_p <= 25 && answer_n <= 25) begin
      walk(1.1, -0.9, 0.0, 1'b1, 0, answer_p - 4, answer_n - 4, "(d) restart once");
      check(walk_tp == answer_p && walk_tn == answer_n && !walk_fail && cal_convs == 2 * (4 + 4),
            $sformatf("(d) warm from %0d/%0d + 2: one restart, %0d/%0d after %0d conversions", answer_p - 4, answer_n - 4,
                      walk_tp, walk_tn, cal_convs));
      walk(1.1, -0.9, 0.0, 1'b1, 0, answer_p - 8, answer_n - 8, "(d) restart twice");
      check(walk_tp == answer_p && walk_tn == answer_n && !walk_fail && cal_convs == 2 * (5 + 5),
            $sformatf("(d) warm from %0d/%0d + 2: two restarts, %0d/%0d after %0d conversions", answer_p - 8, answer_n - 8,
                      walk_tp, walk_tn, cal_convs));
    end else check(0, $sformatf("(d) answer %0d/%0d leaves no room for the restart cases", answer_p, answer_n));

    // restart clamped at 31, with the answer placed near the top code
    begin
      real e_top;
      e_top = shift_p_to(29, 0.1);
      walk(e_top, 0.0, 0.0, 1'b0, 0, 16, 16, "(d) cold, answer near 31");
      answer_p = walk_tp;
      walk(e_top, 0.0, 0.0, 1'b1, 0, answer_p - 2, walk_tn, "(d) restart clamped at 31");
      check(answer_p >= 28 && walk_tp == answer_p && !walk_fail && cal_convs == 2 * (1 + 1 + (31 - answer_p)) + 2 * 3,
            $sformatf("(d) restart clamped at 31 -> %0d (answer %0d), %0d conversions", walk_tp, answer_p, cal_convs));
    end

    // the top code agrees at once
    walk(shift_p_to(31, 1.0), 0.4, 0.0, 1'b0, 0, 16, 16, "(d) VREFP2 fail at 31");
    check(walk_tp == 31 && walk_fail && cal_done && fabs(err_n_lsb(walk_tn)) <= bound_n,
          $sformatf("(d) VREFP2 above the window: trim_p %0d fail %0d, trim_n %0d (%0.3f LSB)", walk_tp, walk_fail,
                    walk_tn, err_n_lsb(walk_tn)));

    // cal_fail is cleared by the next cal_req
    @(negedge clk);
    analog.vp2_shift = 0.0;
    analog.vn2_shift = 0.0;
    cal_req = 1'b1;
    @(negedge clk);
    cal_req = 1'b0;
    @(negedge clk);
    check(!cal_fail && busy && !cal_done, "(d) cal_fail cleared, cal_done low at the next cal_req");
    while (busy) @(negedge clk);
    set_bounds();
    check(!cal_fail && cal_done && fabs(err_p_lsb(trim_p)) <= bound_p && fabs(err_n_lsb(trim_n)) <= bound_n,
          "(d) a calibration after a failed one passes");

    // code 0 without agreement
    walk(shift_p_to(0, -1.0), 0.0, 0.0, 1'b0, 0, 16, 16, "(d) VREFP2 fail at 0");
    check(walk_tp == 0 && walk_fail && fabs(err_n_lsb(walk_tn)) <= bound_n,
          $sformatf("(d) VREFP2 below the window: trim_p %0d fail %0d", walk_tp, walk_fail));

    // warm start whose restarts reach 31, which agrees at once
    walk(shift_p_to(31, 1.0), 0.0, 0.0, 1'b1, 0, 20, 16, "(d) VREFP2 warm fail at 31");
    check(walk_tp == 31 && walk_fail && fabs(err_n_lsb(walk_tn)) <= bound_n,
          $sformatf("(d) warm from 22 above the window: trim_p %0d trim_n %0d fail %0d", walk_tp, walk_tn, walk_fail));

    walk(0.0, shift_n_to(31, 1.0), 0.0, 1'b0, 0, 16, 16, "(d) VREFN2 fail at 31");
    check(walk_tn == 31 && walk_fail && fabs(err_p_lsb(walk_tp)) <= bound_p,
          $sformatf("(d) VREFN2 above the window: trim_p %0d trim_n %0d fail %0d", walk_tp, walk_tn, walk_fail));
    walk(0.0, shift_n_to(0, -1.0), 0.0, 1'b0, 0, 16, 16, "(d) VREFN2 fail at 0");
    check(walk_tn == 0 && walk_fail && fabs(err_p_lsb(walk_tp)) <= bound_p,
          $sformatf("(d) VREFN2 below the window: trim_p %0d trim_n %0d fail %0d", walk_tp, walk_tn, walk_fail));

    // (g) comparator noise on, eight pairs, fixed seed
    section("(g) noise");
    begin
      int spread, codes_seen;
      real worst;
      analog.noise_on = 1'b1;
      analog.seed = 20261220;
      worst = 0.0;
      spread = 0;
      codes_seen = 0;
      for (int k = 0; k < 3; k++) begin
        walk(-1.0 + 1.4 * k, 2.0 - 1.7 * k, (k - 1) * 9.0, 1'b0, 3, 16, 16, "(g) noise, 8 pairs");
        if (fabs(err_p_lsb(walk_tp)) > worst) worst = fabs(err_p_lsb(walk_tp));
        if (fabs(err_n_lsb(walk_tn)) > worst) worst = fabs(err_n_lsb(walk_tn));

        // noise present when the eight A codes at one trim code differ
        for (int i = 0; i + 15 < log_kind.size(); i += 16) begin
          bit differ;
          differ = 0;
          for (int p = 1; p < 8; p++) if (log_m[i + 2 * p] != log_m[i]) differ = 1;
          codes_seen++;
          if (differ) spread++;
        end
      end
      $display("(g) noise: worst end error %0.3f LSB, the 8 A codes differ at %0d of %0d walk codes", worst, spread,
               codes_seen);
      check(worst <= 0.5, $sformatf("(g) three noisy walks of 8 pairs end within 0.5 LSB (worst %0.3f LSB)", worst));
      check(spread > codes_seen / 4,
            $sformatf("(g) noise present: the 8 A codes differ at %0d of %0d walk codes", spread, codes_seen));
      analog.noise_on = 1'b0;
    end

    // (e) start during calibration held and served after cal_done
    section("(e) requests during calibration");
    analog.vp2_shift = -1.7 * lsb();
    analog.vn2_shift = 2.3 * lsb();
    analog.trip_shift = 0.0;
    @(negedge clk);
    cal_warm = 1'b0;
    cal_avg = 2'd0;
    cal_req = 1'b1;
    @(negedge clk);
    cal_req = 1'b0;
    cycles(300);
    check(busy && !cal_done, "(e) calibrating");
    vin = 0.61;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    begin
      int seen_dvalid;
      real t_done, t_valid;
      seen_dvalid = 0;
      while (busy) begin
        @(posedge clk);
        #2;
        if (dvalid) seen_dvalid++;
      end
      t_done = $realtime - 2.0;
      check(seen_dvalid == 0 && cal_done, "(e) no dvalid during calibration");
      count = 0;
      while (!dvalid && count < 40) begin
        @(posedge clk);
        #2;
        count++;
      end
      t_valid = $realtime - 2.0;
      check(dvalid && fabs(t_valid - t_done - 16.0 * TCLK) < 0.01,
            $sformatf("(e) held start served right after cal_done (%0.1f cycles)", (t_valid - t_done) / TCLK));
      expect_code = model_code(0.61);
      check(dout == expect_code, $sformatf("(e) served conversion code %0d (model %0d)", dout, expect_code));
      seen_dvalid = 0;
      repeat (60) begin
        @(posedge clk);
        #2;
        if (dvalid) seen_dvalid++;
      end
      check(seen_dvalid == 0, "(e) one pending request served once");
    end

    // start held high through a calibration
    @(negedge clk);
    vin = 0.42;
    cal_req = 1'b1;
    start = 1'b1;
    @(negedge clk);
    cal_req = 1'b0;
    begin
      int seen_dvalid, n_valid;
      real t_prev;
      seen_dvalid = 0;
      while (!busy) @(posedge clk);
      while (busy) begin
        @(posedge clk);
        #2;
        if (dvalid) seen_dvalid++;
      end
      check(seen_dvalid == 0 && cal_done, "(e) start held: no dvalid during calibration");
      n_valid = 0;
      repeat (3) begin
        @(posedge dvalid);
        if (n_valid > 0) check(fabs($realtime - t_prev - 16.0 * TCLK) < 0.01, "(e) back to back after calibration");
        t_prev = $realtime;
        #2 expect_code = model_code(0.42);
        check(dout == expect_code, $sformatf("(e) code %0d (model %0d)", dout, expect_code));
        n_valid++;
      end
      @(negedge clk);
      start = 1'b0;
      cycles(40);
    end

    // cal_req during a conversion waits for its end
    @(negedge clk);
    vin = 0.9;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    cycles(5);
    cal_req = 1'b1;
    @(negedge clk);
    cal_req = 1'b0;
    check(!busy, "(e) cal_req during a conversion: not taken yet");
    count = 0;
    while (!dvalid && count < 40) begin
      @(posedge clk);
      #2;
      count++;
    end
    check(dvalid && !busy && dout == model_code(0.9), "(e) the conversion completes first");
    @(posedge clk);
    #2;
    check(busy && !cal_done, "(e) the calibration starts at the end of the conversion");
    while (busy) @(negedge clk);
    check(cal_done, "(e) that calibration completes");

    // (h) en dropped mid-walk
    section("(h) en dropped mid-walk");
    analog.vp2_shift = 0.6 * lsb();
    analog.vn2_shift = -0.4 * lsb();
    @(negedge clk);
    trim_start_p = 5'd3;
    trim_start_n = 5'd29;
    cal_req = 1'b1;
    @(negedge clk);
    cal_req = 1'b0;
    cycles(400);
    check(busy && log_kind.size() > 4, "(h) walk under way");
    en = 1'b0;
    cycles(3);
    check(!busy && !cal_done && rst_top && sel_p1 == 6'b111111 && trim_p == 3 && trim_n == 29,
          "(h) en = 0 abandons the calibration; trims back to trim_start");
    cycles(20);
    en = 1'b1;
    cycles(3);
    check(busy, "(h) the abandoned calibration runs again when en = 1");
    while (busy) @(negedge clk);
    replay(cal_warm, 1 << cal_avg, 3, 29);
    set_bounds();
    check(cal_done && replay_ok && replay_tp == trim_p && replay_tn == trim_n && !cal_fail &&
          fabs(err_p_lsb(trim_p)) <= bound_p && fabs(err_n_lsb(trim_n)) <= bound_n,
          $sformatf("(h) the repeated calibration follows the rule to %0d/%0d %s", trim_p, trim_n, replay_why));
    tp = trim_p;
    tn = trim_n;
    trim_start_p = 5'(tp ^ 5'd9);
    trim_start_n = 5'(tn ^ 5'd9);
    cycles(3);
    check(trim_p == tp && trim_n == tn, "trims hold the calibrated codes once cal_done = 1");

    // asynchronous reset during a conversion
    section("reset during a conversion");
    @(negedge clk);
    start = 1'b1;
    cycles(6);
    #5 rst_n = 1'b0;
    #1 check(rst_top && sel_p1 == 6'b111111 && c0_p1 && !busy && !cal_done && !dvalid && !strobe,
             "asynchronous reset during a conversion");
    start = 1'b0;
    cycles(3);
    rst_n = 1'b1;
    cycles(3);

    // summaries and invariants
    section("invariants");
    $display({"(b) %0d walks: %0d without noise within the trim range, worst end error %0.3f/%0.3f LSB, %0d beyond 0.25 LSB,",
              " %0d met equal sums"},
             n_walks, n_trimmed, worst_p, worst_n, n_beyond, n_ties);
    check(cal_ref_bad == 0, $sformatf("calibration codes equal the model's equations (%0d of %0d differ)",
                                      cal_ref_bad, cal_ref_total));
    check(inv_sel == 0, $sformatf("one select per capacitor (%0d violations)", inv_sel));
    check(inv_kind == 0, $sformatf("every sampling pattern is a conversion or A, B, C, D (%0d violations)", inv_kind));
    check(inv_tap == 0, $sformatf("taps decoded from trim codes (%0d violations)", inv_tap));
    check(inv_tapchg == 0, $sformatf("taps change only between conversions (%0d violations)", inv_tapchg));
    check(inv_strobe == 0, $sformatf("strobe only in the low half of decision cycles (%0d violations)", inv_strobe));
    check(inv_nstrobe == 0, $sformatf("12 or 14 strobes a conversion (%0d violations)", inv_nstrobe));
    check(inv_dvalid == 0, $sformatf("(e) dvalid one cycle, never during calibration (%0d violations)", inv_dvalid));
    check(inv_code == 0, $sformatf("dout assembled from its decisions (%0d violations)", inv_code));
    check(inv_c0 == 0, $sformatf("C0 on its level in every decision (%0d violations)", inv_c0));
    check(inv_result == 0, $sformatf("every dvalid ends a whole result of one mode (%0d violations)", inv_result));
    check(inv_trims == 0, $sformatf("no result mixes two trim settings (%0d violations)", inv_trims));
    check(inv_hold == 0, $sformatf("dout holds between dvalids (%0d violations)", inv_hold));
    check(inv_length == 0, $sformatf("dvalid 12.5, 28.5, 60.5 or 14.5 cycles after the first sampling instant (%0d violations)",
                                     inv_length));
    $display("%0d results judged at dvalid", n_results);
    check(inv_rst == 0, $sformatf("rst_top falls at a falling clock edge (%0d violations)", inv_rst));
    check(inv_cw == 0, $sformatf("cosim wrapper bits match rtl/cosim_ports.txt (%0d violations)", inv_cw));

    begin
      int fd;
      fd = $fopen(status_path, "w");
      if (fd != 0) begin
        $fdisplay(fd, "%s", (n_fail == 0) ? "PASS" : "FAIL");
        $fclose(fd);
      end
    end
    $display("%0d passed, %0d failed", n_pass, n_fail);
    $finish(0);
  end

  initial begin
    #(200_000_000.0);
    $display("FAIL watchdog: the simulation did not finish");
    $display("%0d passed, %0d failed", n_pass, n_fail + 1);
    $finish;
  end
endmodule
