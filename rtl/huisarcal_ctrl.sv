`timescale 1ns/1ps

module huisarcal_ctrl #(
    parameter int CAL_WAIT = 96
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        start,
    input  logic        cal_req,
    input  logic [1:0]  mode,
    input  logic        cal_warm,
    input  logic [1:0]  cal_avg,
    input  logic [4:0]  trim_start_p,
    input  logic [4:0]  trim_start_n,
    input  logic        comp,
    output logic [6:1]  sel_in,
    output logic [6:1]  sel_p1,
    output logic [6:1]  sel_p2,
    output logic [6:1]  sel_n1,
    output logic [6:1]  sel_n2,
    output logic        c0_in,
    output logic        c0_p1,
    output logic        c0_p2,
    output logic        c0_h0,
    output logic        c0_h1,
    output logic        c0_h2,
    output logic        c0_h3,
    output logic        rst_top,
    output logic        strobe,
    output logic [31:0] tap_p_n,
    output logic [31:0] tap_n,
    output logic [11:0] dout,
    output logic        dvalid,
    output logic        cal_done,
    output logic        cal_fail,
    output logic        busy,
    output logic [4:0]  trim_p,
    output logic [4:0]  trim_n
);

  localparam int WW = (CAL_WAIT > 1) ? $clog2(CAL_WAIT) : 1;

  typedef enum logic [1:0] {S_IDLE = 2'd0, S_WAIT = 2'd1, S_CONV = 2'd2} state_t;

  // state
  state_t      state;
  logic [4:0]  gray;         // cycle within a conversion, Gray coded
  logic [4:0]  cyc;          // the same in binary, for testbenches
  logic        is_cal;       // current conversion is a calibration conversion
  logic        is_long;      // current conversion takes 18 cycles (calibration or sub-ranged)
  logic [1:0]  result_mode;  // mode read as the result started
  logic [WW-1:0] wcnt;       // CAL_WAIT counter
  logic        start_q;      // start seen at the previous rising edge
  logic        start_held;   // start seen during calibration
  logic        cal_req_q;
  logic        cal_pend;
  logic        ph_n;         // 0: VREFP2 walk (A, B), 1: VREFN2 walk (C, D)
  logic        second;       // 0: A or C, 1: B or D
  logic        first;        // current code is the first of a run
  logic [2:0]  pair_cnt;
  logic [1:0]  avg_q;
  logic        warm_q;
  logic [14:0] sum_a, sum_b;
  logic        conv_q;       // plates not idle (E0 .. last decision cycle)
  logic        strobe_en;
  logic        rst_low_n;    // falling-edge register

  // A result keeps its conversion index in pair_cnt and its partial sum in sum_a, which the walk
  // leaves idle outside calibration.
  logic [1:0]  index;        // conversion of the result in progress
  logic [11:0] partial;      // sum of the result's earlier conversions
  assign index   = pair_cnt[1:0];
  assign partial = sum_a[11:0];

  // next state
  state_t      state_d;
  logic [4:0]  gray_d;
  logic        advance;      // cyc counts on at this edge; else it returns to 0
  logic        is_cal_d;
  logic [WW-1:0] wcnt_d;
  logic [6:1]  kc_d, kf_d;
  logic        b12_d;
  logic        start_held_d, cal_pend_d;
  logic        ph_n_d, second_d, first_d;
  logic [2:0]  pair_cnt_d;
  logic [1:0]  avg_q_d;
  logic        warm_q_d;
  logic [14:0] sum_a_d, sum_b_d;
  logic [11:0] dout_d;
  logic [1:0]  result_mode_d;
  logic [14:0] sum_a_next;
  logic [11:0] sum_new;
  logic [11:0] m_code;       // 12-bit code of the 18-cycle conversion ending at this edge
  logic        code_load;    // a 16-cycle conversion's decisions end at this edge
  logic        partial_load; // and the result goes on
  logic        long_done;    // a sub-ranged conversion's decisions end at this edge
  logic        last_conv;    // the conversion in progress is the result's last
  logic        walk_load, low_d;
  logic        dvalid_d, cal_done_d, cal_fail_d, busy_d;
  logic [4:0]  trim_p_d, trim_n_d;
  logic [6:1]  sel_in_d, sel_p1_d, sel_p2_d, sel_n1_d, sel_n2_d;
  logic        c0_in_d, c0_p1_d, c0_p2_d, c0_h0_d, c0_h1_d, c0_h2_d, c0_h3_d;
  logic        conv_d, strobe_en_d;

  // helpers
  function automatic logic [4:0] sum_w(input logic [6:1] k);
    // 14, 7, 4, 3, 2, 1 weighted sum of the kept moves (max 31)
    sum_w = (k[6] ? 5'd14 : 5'd0) + (k[5] ? 5'd7 : 5'd0) + (k[4] ? 5'd4 : 5'd0)
          + (k[3] ? 5'd3 : 5'd0) + (k[2] ? 5'd2 : 5'd0) + (k[1] ? 5'd1 : 5'd0);
  endfunction

  function automatic logic [9:0] code_of(input logic [6:1] kcv, input logic [6:1] kfv);
    logic [10:0] n;
    n = {1'b0, sum_w(kcv), 5'd0} + {6'd0, sum_w(kfv)};
    if (n > 11'd1023) n = 11'd1023;
    code_of = 10'd1023 - n[9:0];
  endfunction

  // conversions of a result, less one
  function automatic logic [1:0] last_index(input logic [1:0] m);
    case (m)
      2'd1:    last_index = 2'd1;
      2'd2:    last_index = 2'd3;
      default: last_index = 2'd0;
    endcase
  endfunction

  function automatic logic [4:0] plus2_sat(input logic [4:0] t);
    plus2_sat = (t >= 5'd29) ? 5'd31 : t + 5'd2;
  endfunction

  function automatic logic [4:0] plus4_sat(input logic [4:0] t);
    plus4_sat = (t >= 5'd27) ? 5'd31 : t + 5'd4;
  endfunction

  // cycle decode
  // at[k] is high in cycle k of a conversion, and at[0] whenever no conversion runs
  logic [17:0] at;
  logic [4:0]  gray_step;
  logic        at_last, at_last_dec;

  for (genvar k = 0; k < 18; k++) begin : decode
    assign at[k] = (gray == 5'(k ^ (k >> 1)));
  end

  assign cyc         = gray ^ (gray >> 1) ^ (gray >> 2) ^ (gray >> 3) ^ (gray >> 4);
  assign is_long     = is_cal || (result_mode == 2'd3);
  assign at_last     = is_long ? at[17] : at[15];
  assign at_last_dec = is_long ? at[16] : at[14];
  assign last_conv   = (index == last_index(result_mode));

  always @* begin
    gray_step = '0;
    for (int k = 0; k < 17; k++) begin
      if (at[k]) gray_step |= 5'((k + 1) ^ ((k + 1) >> 1));
    end
  end

  logic cal_rise;
  assign cal_rise = cal_req & ~cal_req_q;

  // levels from the selects
  // The selects hold the coarse and fine levels of C6..C1 (1 = moved down) in every decision cycle, and
  // c0_h3 holds b12 in the last one, so neither needs a register. Both read zero outside the decision
  // cycles, so every conversion starts from zero levels. The code's copy of the levels is zero outside
  // the edge that reads the last decision, to keep the adders still. At that edge the last fine decision
  // of a 16-cycle conversion is still on comp.
  logic [6:1] kc_sel, kf_sel, kc, kf;
  logic       b12, code_edge;
  logic [9:0] code;

  assign kc_sel    = strobe_en ? (sel_n1 | sel_n2) : '0;
  assign kf_sel    = strobe_en ? (sel_p2 | sel_n2) : '0;
  assign code_edge = strobe_en && (is_long ? at[16] : at[14]);
  assign kc        = code_edge ? kc_sel : '0;
  assign kf        = code_edge ? {kf_sel[6:2], is_long ? kf_sel[1] : comp} : '0;
  assign code      = code_of(kc, kf);
  assign b12       = c0_h3;

  always @* begin
    logic [4:0] tcur, tnew;
    logic       idle_next, ph_done, fail_now, go_cal, go_next, go_conv;
    logic [14:0] sum_b_new;
    logic        agree;

    // hold by default
    state_d      = state;
    advance      = 1'b0;
    is_cal_d     = is_cal;
    wcnt_d       = wcnt;
    kc_d         = kc_sel;
    kf_d         = kf_sel;
    b12_d        = b12;
    start_held_d = start_held;
    cal_pend_d   = cal_pend | cal_rise;
    ph_n_d       = ph_n;
    second_d     = second;
    first_d      = first;
    pair_cnt_d   = pair_cnt;
    avg_q_d      = avg_q;
    warm_q_d     = warm_q;
    sum_a_d      = sum_a;
    sum_b_d      = sum_b;
    dvalid_d     = 1'b0;
    cal_done_d   = cal_done;
    cal_fail_d   = cal_fail & ~cal_rise;
    busy_d       = busy;
    trim_p_d     = trim_p;
    trim_n_d     = trim_n;
    walk_load    = 1'b0;
    go_cal       = 1'b0;
    go_next      = 1'b0;
    go_conv      = 1'b0;
    result_mode_d = result_mode;
    code_load    = 1'b0;
    long_done    = 1'b0;
    tcur         = ph_n ? trim_n : trim_p;
    tnew         = tcur;
    ph_done      = 1'b0;
    fail_now     = 1'b0;
    m_code       = '0;
    sum_b_new    = '0;
    agree        = 1'b0;

    if (busy) start_held_d = start_held | start;

    if (!en) begin
      // abandon whatever runs; requests wait
      state_d  = S_IDLE;
      is_cal_d = 1'b0;
      if (busy) begin
        busy_d     = 1'b0;
        cal_pend_d = 1'b1;
      end
    end else begin
      case (state)
        S_WAIT: begin
          if (wcnt == WW'(CAL_WAIT - 1)) begin
            state_d  = S_CONV;
            is_cal_d = 1'b1;
          end else begin
            wcnt_d = wcnt + WW'(1);
          end
        end

        S_CONV: begin
          if (!at_last) begin
            advance = 1'b1;
            // result of the decision read at this edge
            // (decision j is read at the end of cycle 3+j: coarse C6..C1, then fine C6..C1)
            for (int j = 0; j < 6; j++) begin
              if (at[3 + j]) kc_d[6 - j] = comp;
              if (at[9 + j]) kf_d[6 - j] = comp;
            end
            if (at[15]) b12_d = comp;
            // trial of the decision that starts at this edge
            for (int j = 0; j < 6; j++) begin
              if (at[2 + j]) kc_d[6 - j] = 1'b1;
              if (at[8 + j]) kf_d[6 - j] = 1'b1;
            end
            // end of the decisions
            if (!is_long && at[14]) begin
              code_load = 1'b1;
              dvalid_d  = last_conv;
            end
            // 12-bit code (b13 = comp): m = 4*(1023 - n) + 3 - (2*b12 + b13)
            if (is_long && at[16]) m_code = {code, 2'b11} - {10'd0, b12, comp};
            if (!is_cal && is_long && at[16]) begin
              long_done = 1'b1;
              dvalid_d  = 1'b1;
            end
            if (is_cal && at[16]) begin
              // walk update
              walk_load = 1'b1;
              sum_b_new = sum_b + {3'd0, m_code};
              agree     = (sum_b_new >= sum_a);
              if (!second) begin
                sum_a_d  = sum_a + {3'd0, m_code};
                second_d = 1'b1;
              end else if (pair_cnt != ((3'd1 << avg_q) - 3'd1)) begin
                sum_b_d    = sum_b_new;
                pair_cnt_d = pair_cnt + 3'd1;
                second_d   = 1'b0;
              end else begin
                sum_a_d    = '0;
                sum_b_d    = '0;
                pair_cnt_d = 3'd0;
                second_d   = 1'b0;
                if (agree && first) begin
                  if (tcur == 5'd31) begin
                    fail_now = 1'b1;
                    ph_done  = 1'b1;
                  end else begin
                    tnew = plus4_sat(tcur);       // restart, again a first code
                  end
                end else if (agree) begin
                  ph_done = 1'b1;
                end else if (tcur == 5'd0) begin
                  fail_now = 1'b1;
                  ph_done  = 1'b1;
                end else begin
                  tnew    = tcur - 5'd1;
                  first_d = 1'b0;
                end
                if (fail_now) cal_fail_d = 1'b1;
                if (ph_n) trim_n_d = tnew;
                else      trim_p_d = tnew;
                if (ph_done) begin
                  if (!ph_n) begin
                    ph_n_d   = 1'b1;
                    first_d  = 1'b1;
                    trim_n_d = warm_q ? plus2_sat(trim_start_n) : 5'd31;
                  end else begin
                    busy_d     = 1'b0;
                    cal_done_d = 1'b1;
                  end
                end
              end
            end
          end else begin
            // last (idle) cycle ends: pick what follows
            // A result abandoned by en leaves its index behind, so only a data conversion goes on.
            if (busy)                      go_cal  = 1'b1;
            else if (!is_cal && !last_conv) go_next = 1'b1;
            else                           go_conv = 1'b1;
          end
        end

        default: go_conv = 1'b1;   // S_IDLE
      endcase

      if (go_cal) begin
        // next calibration conversion of the walk in progress
        state_d  = S_CONV;
        is_cal_d = 1'b1;
      end else if (go_next) begin
        // next conversion of the result in progress; a calibration request waits for its end
        state_d    = S_CONV;
        pair_cnt_d = {1'b0, index + 2'd1};
        walk_load  = 1'b1;
      end else if (go_conv) begin
        if (cal_pend) begin
          // take the calibration
          walk_load    = 1'b1;
          state_d      = S_WAIT;
          wcnt_d       = '0;
          is_cal_d     = 1'b0;
          cal_pend_d   = cal_rise;
          busy_d       = 1'b1;
          cal_done_d   = 1'b0;
          cal_fail_d   = 1'b0;
          start_held_d = start_held | start_q | start;
          ph_n_d       = 1'b0;
          second_d     = 1'b0;
          first_d      = 1'b1;
          pair_cnt_d   = 3'd0;
          sum_a_d      = '0;
          sum_b_d      = '0;
          avg_q_d      = cal_avg;
          warm_q_d     = cal_warm;
          trim_p_d     = cal_warm ? plus2_sat(trim_start_p) : 5'd31;
        end else if (start_q || start_held) begin
          // a result starts and reads the mode
          state_d       = S_CONV;
          is_cal_d      = 1'b0;
          start_held_d  = 1'b0;
          result_mode_d = mode;
          if (pair_cnt != 3'd0) begin
            pair_cnt_d = 3'd0;
            walk_load  = 1'b1;
          end
        end else begin
          state_d  = S_IDLE;
          is_cal_d = 1'b0;
        end
      end
    end

    // The next cycle is cyc + 1 when counting on, else 0. Counting on keeps is_cal, so the current
    // last decision cycle marks the last cycle next.
    idle_next  = (state_d != S_CONV) || (advance && at_last_dec);
    low_d      = advance && !at[0] && !at_last_dec;

    // stored trim codes apply until a calibration runs
    if (idle_next && !busy_d && !cal_done_d) begin
      trim_p_d = trim_start_p;
      trim_n_d = trim_start_n;
    end

    // selects for the next cycle
    sel_in_d = '0; sel_p1_d = '0; sel_p2_d = '0; sel_n1_d = '0; sel_n2_d = '0;
    c0_in_d = 1'b0; c0_p1_d = 1'b0; c0_p2_d = 1'b0;
    c0_h0_d = 1'b0; c0_h1_d = 1'b0; c0_h2_d = 1'b0; c0_h3_d = 1'b0;
    conv_d      = (state_d == S_CONV) && !(advance && at_last_dec);
    strobe_en_d = advance && !at[0] && !at[1] && !at_last_dec;

    if (state_d == S_CONV && (!advance || at[0] || at[1])) begin
      // track
      if (!is_cal_d) begin
        sel_in_d = 6'b111111;
        c0_in_d  = 1'b1;
      end else if (!ph_n_d && !second_d) begin           // A
        sel_p1_d = 6'b111110;
        sel_n1_d = 6'b000001;
        c0_p1_d  = 1'b1;
      end else if (!ph_n_d) begin                        // B
        if (!advance) begin
          sel_p1_d = 6'b111111;
          c0_p1_d  = 1'b1;
        end else begin
          sel_p2_d = 6'b111111;
          c0_p2_d  = 1'b1;
        end
      end else if (!second_d) begin                      // C
        sel_n1_d = 6'b111111;
        c0_p1_d  = 1'b1;
      end else begin                                     // D
        if (!advance) begin
          sel_n1_d = 6'b111110;
          sel_p1_d = 6'b000001;
          c0_p1_d  = 1'b1;
        end else begin
          sel_n2_d = 6'b111110;
          sel_p2_d = 6'b000001;
          c0_p2_d  = 1'b1;
        end
      end
    end else if (conv_d) begin
      // decisions
      sel_p1_d = ~kc_d & ~kf_d;
      sel_p2_d = ~kc_d &  kf_d;
      sel_n1_d =  kc_d & ~kf_d;
      sel_n2_d =  kc_d &  kf_d;
      // C0 shifts the input up by 1/8, 3/8, 5/8 or 7/8 LSB from VH0, VH1, VH2 or VH3
      // The decisions stay within one conversion, so its registered mode and index apply.
      if (is_long) begin
        if (!at[14] && !at[15]) c0_h0_d = 1'b1;
        else if (at[14])        c0_h2_d = 1'b1;
        else if (b12_d)         c0_h3_d = 1'b1;
        else                    c0_h1_d = 1'b1;
      end else begin
        case (result_mode)
          2'd1:    {c0_h0_d, c0_h2_d} = (index == 2'd0) ? 2'b10 : 2'b01;
          2'd2:    {c0_h0_d, c0_h1_d, c0_h2_d, c0_h3_d} = 4'b1000 >> index;
          default: c0_p1_d = 1'b1;
        endcase
      end
    end else begin
      // idle
      sel_p1_d = 6'b111111;
      c0_p1_d  = 1'b1;
    end
  end

  // result
  // The first conversion of a result bypasses the adder, whose inputs then stay at zero, so it keeps
  // still in 10-bit mode.
  assign sum_new   = (index == 2'd0) ? {2'b00, code}
                   : ({2'b00, code & {10{index != 2'd0}}} + (partial & {12{code_load && index != 2'd0}}));
  assign partial_load = code_load && !last_conv;
  assign sum_a_next   = partial_load ? {3'd0, sum_new} : sum_a_d;
  assign dout_d    = long_done ? m_code : sum_new;
  assign gray_d = advance ? gray_step : '0;

  // clock gating
  // A gate is open only at the edges where one of its registers changes (the walk registers and dout
  // at the edges that can change them). Three gates on clk feed the others: sequence and plates open
  // while a conversion runs or starts, control whenever one of its own gates opens. dvalid and dout
  // sit under sequence, so that control stays shut through back-to-back conversions. Every gate is
  // also open while rst_n is low, so a reset held from power-up without a falling edge still takes
  // effect at the first clock edge, as it does without the gates.
  // Every register sits behind exactly two gates. The gate model relies on it in Verilator, which then
  // clocks all registers in one step, after every gate has taken its enable.
  logic enable_sequence, enable_plates, enable_control;
  logic enable_state, enable_request, enable_status, enable_trim, enable_wait, enable_walk, enable_dout;
  logic enable_track, enable_c0, enable_phase, enable_low, enable_result;
  logic clk_sequence, clk_plates, clk_control;
  logic clk_state, clk_request, clk_status, clk_trim, clk_wait, clk_walk, clk_dout;
  logic clk_track, clk_c0, clk_phase, clk_low, clk_result;

  assign enable_state    = (state_d != state) || (is_cal_d != is_cal) || !rst_n;
  assign enable_request  = (start != start_q) || (cal_req != cal_req_q)
                         || (start_held_d != start_held) || (cal_pend_d != cal_pend) || !rst_n;
  assign enable_status   = ({cal_done_d, cal_fail_d, busy_d} != {cal_done, cal_fail, busy}) || !rst_n;
  assign enable_trim     = ({trim_p_d, trim_n_d} != {trim_p, trim_n}) || !rst_n;
  assign enable_wait     = (state == S_WAIT) || (state_d == S_WAIT) || !rst_n;
  assign enable_walk     = walk_load || partial_load || !rst_n;
  assign enable_dout     = dvalid_d || !rst_n;
  assign enable_track    = ({sel_in_d, c0_in_d, c0_p1_d} != {sel_in, c0_in, c0_p1}) || !rst_n;
  assign enable_c0       = ({c0_p2_d, c0_h0_d, c0_h1_d, c0_h2_d, c0_h3_d} != {c0_p2, c0_h0, c0_h1, c0_h2, c0_h3})
                         || !rst_n;
  assign enable_phase    = ({conv_d, strobe_en_d, dvalid_d} != {conv_q, strobe_en, dvalid}) || !rst_n;
  assign enable_low      = (low_d != rst_low_n) || !rst_n;
  assign enable_result   = (result_mode_d != result_mode) || !rst_n;

  // cyc and the plates change only in a conversion or as one starts
  assign enable_sequence = (state == S_CONV) || (state_d == S_CONV) || !rst_n;
  assign enable_plates   = enable_sequence;
  assign enable_control  = enable_state || enable_request || enable_status || enable_trim || enable_wait
                         || enable_walk || enable_result;

  huisarcal_clock_gate gate_sequence (.clk(clk),          .enable(enable_sequence), .gated(clk_sequence));
  huisarcal_clock_gate gate_plates   (.clk(clk),          .enable(enable_plates),   .gated(clk_plates));
  huisarcal_clock_gate gate_control  (.clk(clk),          .enable(enable_control),  .gated(clk_control));
  huisarcal_clock_gate gate_state    (.clk(clk_control),  .enable(enable_state),    .gated(clk_state));
  huisarcal_clock_gate gate_request  (.clk(clk_control),  .enable(enable_request),  .gated(clk_request));
  huisarcal_clock_gate gate_status   (.clk(clk_control),  .enable(enable_status),   .gated(clk_status));
  huisarcal_clock_gate gate_trim     (.clk(clk_control),  .enable(enable_trim),     .gated(clk_trim));
  huisarcal_clock_gate gate_wait     (.clk(clk_control),  .enable(enable_wait),     .gated(clk_wait));
  huisarcal_clock_gate gate_walk     (.clk(clk_control),  .enable(enable_walk),     .gated(clk_walk));
  huisarcal_clock_gate gate_dout     (.clk(clk_sequence), .enable(enable_dout),     .gated(clk_dout));
  huisarcal_clock_gate gate_track    (.clk(clk_plates),   .enable(enable_track),    .gated(clk_track));
  huisarcal_clock_gate gate_c0       (.clk(clk_plates),   .enable(enable_c0),       .gated(clk_c0));
  huisarcal_clock_gate gate_phase    (.clk(clk_sequence), .enable(enable_phase),    .gated(clk_phase));
  huisarcal_clock_gate gate_low      (.clk(clk_sequence), .enable(enable_low),      .gated(clk_low));
  huisarcal_clock_gate gate_result   (.clk(clk_control),  .enable(enable_result),   .gated(clk_result));

  // cycle count
  // It is kept in Gray code, one gate a bit, so that a single register is clocked at each edge.
  for (genvar b = 0; b < 5; b++) begin : count
    logic level, enable, gated;

    assign enable = (gray_d[b] != level) || !rst_n;

    huisarcal_clock_gate gate (.clk(clk_sequence), .enable(enable), .gated(gated));

    always_ff @(posedge gated or negedge rst_n) begin
      if (!rst_n) level <= 1'b0;
      else        level <= gray_d[b];
    end

    assign gray[b] = level;
  end

  // registers
  always_ff @(posedge clk_state or negedge rst_n) begin
    if (!rst_n) begin
      state  <= S_IDLE;
      is_cal <= 1'b0;
    end else begin
      state  <= state_d;
      is_cal <= is_cal_d;
    end
  end

  always_ff @(posedge clk_request or negedge rst_n) begin
    if (!rst_n) begin
      start_q    <= 1'b0;
      start_held <= 1'b0;
      cal_req_q  <= 1'b0;
      cal_pend   <= 1'b0;
    end else begin
      start_q    <= start;
      start_held <= start_held_d;
      cal_req_q  <= cal_req;
      cal_pend   <= cal_pend_d;
    end
  end

  always_ff @(posedge clk_status or negedge rst_n) begin
    if (!rst_n) begin
      cal_done <= 1'b0;
      cal_fail <= 1'b0;
      busy     <= 1'b0;
    end else begin
      cal_done <= cal_done_d;
      cal_fail <= cal_fail_d;
      busy     <= busy_d;
    end
  end

  always_ff @(posedge clk_trim or negedge rst_n) begin
    if (!rst_n) begin
      trim_p <= 5'd16;
      trim_n <= 5'd16;
    end else begin
      trim_p <= trim_p_d;
      trim_n <= trim_n_d;
    end
  end

  always_ff @(posedge clk_wait or negedge rst_n) begin
    if (!rst_n) wcnt <= '0;
    else        wcnt <= wcnt_d;
  end

  always_ff @(posedge clk_walk or negedge rst_n) begin
    if (!rst_n) begin
      ph_n     <= 1'b0;
      second   <= 1'b0;
      first    <= 1'b1;
      pair_cnt <= 3'd0;
      avg_q    <= 2'd0;
      warm_q   <= 1'b0;
      sum_a    <= '0;
      sum_b    <= '0;
    end else begin
      ph_n     <= ph_n_d;
      second   <= second_d;
      first    <= first_d;
      pair_cnt <= pair_cnt_d;
      avg_q    <= avg_q_d;
      warm_q   <= warm_q_d;
      sum_a    <= sum_a_next;
      sum_b    <= sum_b_d;
    end
  end

  always_ff @(posedge clk_dout or negedge rst_n) begin
    if (!rst_n) dout <= 12'd0;
    else        dout <= dout_d;
  end

  always_ff @(posedge clk_result or negedge rst_n) begin
    if (!rst_n) result_mode <= 2'd0;
    else        result_mode <= result_mode_d;
  end

  // selects
  // Every capacitor has a gate for its four reference selects. The VIN selects, with c0_in and c0_p1,
  // change only as tracking starts and ends and share one gate.
  for (genvar i = 1; i <= 6; i++) begin : cap
    logic [3:0] select, select_d;
    logic       enable, gated;

    assign select_d = {sel_p1_d[i], sel_p2_d[i], sel_n1_d[i], sel_n2_d[i]};
    assign enable   = (select_d != select) || !rst_n;

    huisarcal_clock_gate gate (.clk(clk_plates), .enable(enable), .gated(gated));

    always_ff @(posedge gated or negedge rst_n) begin
      if (!rst_n) select <= 4'b1000;
      else        select <= select_d;
    end

    assign {sel_p1[i], sel_p2[i], sel_n1[i], sel_n2[i]} = select;
  end

  always_ff @(posedge clk_track or negedge rst_n) begin
    if (!rst_n) {sel_in, c0_in, c0_p1} <= 8'b00000001;
    else        {sel_in, c0_in, c0_p1} <= {sel_in_d, c0_in_d, c0_p1_d};
  end

  always_ff @(posedge clk_c0 or negedge rst_n) begin
    if (!rst_n) {c0_p2, c0_h0, c0_h1, c0_h2, c0_h3} <= 5'b00000;
    else        {c0_p2, c0_h0, c0_h1, c0_h2, c0_h3} <= {c0_p2_d, c0_h0_d, c0_h1_d, c0_h2_d, c0_h3_d};
  end

  always_ff @(posedge clk_phase or negedge rst_n) begin
    if (!rst_n) begin
      conv_q    <= 1'b0;
      strobe_en <= 1'b0;
      dvalid    <= 1'b0;
    end else begin
      conv_q    <= conv_d;
      strobe_en <= strobe_en_d;
      dvalid    <= dvalid_d;
    end
  end

  // sampling instant: falling edge in cycle 2; released at the falling edge of the last cycle
  // Its gate takes the enable at the rising edge before, from the state that edge loads.
  always_ff @(negedge clk_low or negedge rst_n) begin
    if (!rst_n) rst_low_n <= 1'b0;
    else        rst_low_n <= (state == S_CONV) && !at[0] && !at[1] && !at_last;
  end

  // taps decoded from the trims
  // They can glitch only while a trim changes, and the trims change only in idle cycles.
  assign tap_p_n = ~(32'd1 << trim_p);
  assign tap_n   =  (32'd1 << trim_n);

  assign rst_top = ~(conv_q & rst_low_n);
  assign strobe  = ~clk & strobe_en;

endmodule

// latch-based clock gate
module huisarcal_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
  sg13g2_lgcp_1 gate_cell (.CLK(clk), .GATE(enable), .GCLK(gated));
`else
  // The kit's gate latches the enable while clk is low; the model takes it at the rising edge. The two
  // agree for an enable that meets the gate's setup time, and the model also treats an input that
  // changes at the very instant of the edge as the registers do. The assignment is blocking so that
  // the gated edge comes before any register behind it updates.
  always @(posedge clk or negedge clk) begin
    if (clk) gated = enable;
    else     gated = 1'b0;
  end
`endif

endmodule
