`timescale 1ns/1ps
// huisarcal_ctrl: controller of the huisarcal two-step SAR ADC (10 bits, 1 MS/s at a 16 MHz clock).
//
// Timing as built (clk edges: E_k is the rising edge that starts cycle k of a conversion).
//
// Clocking: every register is on the rising edge of clk except one falling-edge register (rst_low_n)
// used for the sampling instant; strobe = ~clk & strobe_en (strobe_en a rising-edge register, so it
// changes only while clk is high and strobe cannot glitch). rst_n is an asynchronous active-low reset.
//
// Idle: every bottom plate on VREFP1 (sel_p1 = 6'b111111, c0_p1 = 1), rst_top = 1, strobe = 0.
//
// Request handling:
//  - start is a level, sampled at each rising edge at which the plates are idle (idle, or the last cycle
//    of a conversion). If it is seen high at edge X, the conversion's E0 is X+1. Held high, conversions
//    follow every 16 cycles (start is seen at E15, the next E0 is E16).
//    Latency: start seen at edge X -> E0 = X+1 -> sampling instant (falling edge in cycle 2) at X + 3.5
//    clock periods (218.75 ns at 16 MHz); dout and dvalid at X+16 (E15 of that conversion).
//  - cal_req: a rising level (low->high, seen at a rising edge; high out of reset counts) requests one
//    calibration; the request is remembered until it is taken. It is taken when the plates are idle, so
//    a request during a conversion waits for its end. It has priority over start. Held high it
//    calibrates once.
//  - en = 0: no conversion and no calibration starts; a conversion or calibration in progress is
//    abandoned at the next rising edge (plates idle, no dvalid). An abandoned calibration leaves
//    cal_done = 0 and stays requested: it runs again from the start (wait included) once en = 1.
//    start (level) and cal_req (remembered) wait for en.
//
// Normal conversion (16 cycles):
//  - E0..E2: track, every bottom plate on VIN (sel_in, c0_in), rst_top = 1.
//  - falling edge in cycle 2: rst_top falls (the sampling instant).
//  - E3: bottom plates leave VIN: all on VREFP1 (C0 on VREFP1 to the end) and the trial of decision 0.
//  - Decision j (0..11) occupies cycle 3+j: its trial is applied at E(3+j) together with the result
//    of decision j-1 (comp read at that same edge); strobe is high in the second half of the cycle;
//    the decision is read at E(4+j).
//    Coarse j = 0..5 on C6..C1: trial VREFP1 -> VREFN1; kept if comp = 1, else back to VREFP1.
//    Fine j = 6..11 on C6..C1: trial one level down (VREFP1 -> VREFP2, VREFN1 -> VREFN2); kept if
//    comp = 1, else back.
//  - E15: decision 11 read; n = 32*K + F (K, F the kept coarse and fine weights, clamped at 1023);
//    dout = 1023 - n registered at E15; dvalid = 1 during cycle 15 only; plates idle and rst_top = 1
//    from E15 (rst_top = ~(conv_q & rst_low_n): conv_q is a rising-edge register, high E0..E15,
//    rst_low_n a falling-edge register, high from the falling edge in cycle 2 to the falling edge in
//    the last cycle; the two never change at the same time).
//
// Calibration conversion (18 cycles), types A, B (VREFP2 walk) and C, D (VREFN2 walk):
//  - cycles 0..2 track with these bottom-plate sources (rst_top as above):
//      A: C6..C2 and C0 on VREFP1, C1 on VREFN1 (all three cycles).
//      B: cycle 0 all on VREFP1; cycles 1-2 all on VREFP2 (C0 too).
//      C: C6..C1 on VREFN1, C0 on VREFP1.
//      D: cycle 0 C6..C2 on VREFN1, C1 and C0 on VREFP1; cycles 1-2 C6..C2 on VREFN2, C1, C0 on VREFP2.
//  - E3: as a normal conversion but C0 goes to VH0 and stays there through decisions 0..11.
//  - decision 12 in cycle 15: trial C0 -> VH2 at E15, read at E16 (b12).
//  - decision 13 in cycle 16: C0 -> VH3 if b12 else VH1 at E16, read at E17 (b13).
//  - E17: m = 4*(1023-n) + 3 - (2*b12 + b13) (12 bits; larger m = higher input, like dout); plates
//    idle; the walk is updated and the trim codes may change at E17 (cycle 17 is idle); the next
//    calibration conversion starts at E18.
//
// Calibration walk (busy = 1, cal_done = 0, cal_fail cleared when the calibration is taken and at a
// new cal_req rising level):
//  - CAL_WAIT idle cycles (plates idle) with trim_p already at its start code, then back-to-back
//    calibration conversions.
//  - VREFP2: T = 31 (cal_warm = 0) or min(trim_start_p + 2, 31) (cal_warm = 1). At each code
//    P = 1, 2, 4, 8 pairs (cal_avg = 0..3) of A then B; SA, SB the sums of m. Agree when SB >= SA
//    (dout(B) >= dout(A)). First code of a run agrees: T = 31 -> cal_fail, keep 31; else restart at
//    min(T+4, 31) as a new first code. A later code agrees: keep T. T = 0 without agreement:
//    cal_fail, keep 0. Else T = T - 1.
//  - VREFN2 the same with C and D, trim_n, trim_start_n (trim_n takes its start code, 31 or
//    min(trim_start_n + 2, 31), at the end of the VREFP2 walk; during the VREFP2 walk it keeps its
//    previous value: trim_start_n if cal_done was 0, else the last calibrated code).
//  - then cal_done = 1, busy = 0 (at E17 of the last conversion). cal_warm and cal_avg are read when
//    the calibration is taken. dvalid stays low during calibration; start requests seen during
//    calibration are remembered (one) and served after cal_done rises.
//  - While idle with cal_done = 0 and no calibration running, trim_p/trim_n follow trim_start_p/n.
//  - tap_p_n (one-cold, bit T low) and tap_n (one-hot) are registered together with trim_p/trim_n, so
//    they change only in idle cycles, never during a conversion.
//
// Reset values: idle plates, rst_top = 1, strobe = 0, dout = 0, dvalid = cal_done = cal_fail = busy = 0,
// trim_p = trim_n = 16 (taps decoded from 16); from the first rising edge after reset, with cal_done = 0,
// the trims follow trim_start_p/n.

module huisarcal_ctrl #(
    parameter int CAL_WAIT = 96
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        start,
    input  logic        cal_req,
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
    output logic [9:0]  dout,
    output logic        dvalid,
    output logic        cal_done,
    output logic        cal_fail,
    output logic        busy,
    output logic [4:0]  trim_p,
    output logic [4:0]  trim_n
);

  localparam int WW = (CAL_WAIT > 1) ? $clog2(CAL_WAIT) : 1;

  typedef enum logic [1:0] {M_IDLE = 2'd0, M_WAIT = 2'd1, M_CONV = 2'd2} mode_t;

  // ---------------------------------------------------------------- state
  mode_t       mode;
  logic [4:0]  cyc;          // cycle within a conversion
  logic        is_cal;       // current conversion is a calibration conversion
  logic [WW-1:0] wcnt;       // CAL_WAIT counter
  logic [6:1]  kc, kf;       // coarse / fine level of C6..C1 (1 = moved down)
  logic        b12;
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

  // ---------------------------------------------------------------- next state
  mode_t       mode_d;
  logic [4:0]  cyc_d;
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
  logic [9:0]  dout_d;
  logic        dvalid_d, cal_done_d, cal_fail_d, busy_d;
  logic [4:0]  trim_p_d, trim_n_d;
  logic [6:1]  sel_in_d, sel_p1_d, sel_p2_d, sel_n1_d, sel_n2_d;
  logic        c0_in_d, c0_p1_d, c0_p2_d, c0_h0_d, c0_h1_d, c0_h2_d, c0_h3_d;
  logic        conv_d, strobe_en_d;

  // ---------------------------------------------------------------- helpers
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

  function automatic logic [4:0] plus2_sat(input logic [4:0] t);
    plus2_sat = (t >= 5'd29) ? 5'd31 : t + 5'd2;
  endfunction

  function automatic logic [4:0] plus4_sat(input logic [4:0] t);
    plus4_sat = (t >= 5'd27) ? 5'd31 : t + 5'd4;
  endfunction

  logic [4:0] last_cyc, last_dec;
  assign last_cyc = is_cal ? 5'd17 : 5'd15;
  assign last_dec = is_cal ? 5'd16 : 5'd14;

  logic cal_rise;
  assign cal_rise = cal_req & ~cal_req_q;

  always @* begin
    logic [4:0] nc, tcur, tnew;
    logic       idle_next, ph_done, fail_now, go_cal, go_conv;
    logic [4:0] last_cyc_d, last_dec_d;
    logic [11:0] m_code;      // calibration code of the conversion ending at this edge
    logic [14:0] sum_b_new;
    logic        agree;

    // hold by default
    mode_d       = mode;
    cyc_d        = cyc;
    is_cal_d     = is_cal;
    wcnt_d       = wcnt;
    kc_d         = kc;
    kf_d         = kf;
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
    dout_d       = dout;
    dvalid_d     = 1'b0;
    cal_done_d   = cal_done;
    cal_fail_d   = cal_fail & ~cal_rise;
    busy_d       = busy;
    trim_p_d     = trim_p;
    trim_n_d     = trim_n;
    go_cal       = 1'b0;
    go_conv      = 1'b0;
    nc           = cyc + 5'd1;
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
      mode_d   = M_IDLE;
      cyc_d    = 5'd0;
      is_cal_d = 1'b0;
      if (busy) begin
        busy_d     = 1'b0;
        cal_pend_d = 1'b1;
      end
    end else begin
      case (mode)
        M_WAIT: begin
          if (wcnt == WW'(CAL_WAIT - 1)) begin
            mode_d   = M_CONV;
            cyc_d    = 5'd0;
            is_cal_d = 1'b1;
            kc_d     = '0;
            kf_d     = '0;
            b12_d    = 1'b0;
          end else begin
            wcnt_d = wcnt + WW'(1);
          end
        end

        M_CONV: begin
          if (cyc != last_cyc) begin
            cyc_d = nc;
            // result of the decision read at this edge
            // (decision j is read at the end of cycle 3+j: coarse C6..C1, then fine C6..C1)
            case (cyc)
              5'd3:    kc_d[6] = comp;
              5'd4:    kc_d[5] = comp;
              5'd5:    kc_d[4] = comp;
              5'd6:    kc_d[3] = comp;
              5'd7:    kc_d[2] = comp;
              5'd8:    kc_d[1] = comp;
              5'd9:    kf_d[6] = comp;
              5'd10:   kf_d[5] = comp;
              5'd11:   kf_d[4] = comp;
              5'd12:   kf_d[3] = comp;
              5'd13:   kf_d[2] = comp;
              5'd14:   kf_d[1] = comp;
              5'd15:   b12_d   = comp;
              default: ;
            endcase
            // trial of the decision that starts at this edge
            case (nc)
              5'd3:    kc_d[6] = 1'b1;
              5'd4:    kc_d[5] = 1'b1;
              5'd5:    kc_d[4] = 1'b1;
              5'd6:    kc_d[3] = 1'b1;
              5'd7:    kc_d[2] = 1'b1;
              5'd8:    kc_d[1] = 1'b1;
              5'd9:    kf_d[6] = 1'b1;
              5'd10:   kf_d[5] = 1'b1;
              5'd11:   kf_d[4] = 1'b1;
              5'd12:   kf_d[3] = 1'b1;
              5'd13:   kf_d[2] = 1'b1;
              5'd14:   kf_d[1] = 1'b1;
              default: ;
            endcase
            // end of the decisions
            if (!is_cal && cyc == 5'd14) begin
              dout_d   = code_of(kc_d, kf_d);
              dvalid_d = 1'b1;
            end
            if (is_cal && cyc == 5'd16) begin
              // calibration code (b13 = comp): m = 4*(1023 - n) + 3 - (2*b12 + b13); walk update
              m_code    = {code_of(kc, kf), 2'b11} - {10'd0, b12, comp};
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
            if (busy) go_cal = 1'b1;
            else      go_conv = 1'b1;
          end
        end

        default: go_conv = 1'b1;   // M_IDLE
      endcase

      if (go_cal) begin
        // next calibration conversion of the walk in progress
        mode_d   = M_CONV;
        cyc_d    = 5'd0;
        is_cal_d = 1'b1;
        kc_d     = '0;
        kf_d     = '0;
        b12_d    = 1'b0;
      end else if (go_conv) begin
        if (cal_pend) begin
          // take the calibration
          mode_d       = M_WAIT;
          wcnt_d       = '0;
          cyc_d        = 5'd0;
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
          mode_d       = M_CONV;
          cyc_d        = 5'd0;
          is_cal_d     = 1'b0;
          start_held_d = 1'b0;
          kc_d         = '0;
          kf_d         = '0;
          b12_d        = 1'b0;
        end else begin
          mode_d   = M_IDLE;
          cyc_d    = 5'd0;
          is_cal_d = 1'b0;
        end
      end
    end

    last_cyc_d = is_cal_d ? 5'd17 : 5'd15;
    last_dec_d = is_cal_d ? 5'd16 : 5'd14;
    idle_next  = (mode_d != M_CONV) || (cyc_d == last_cyc_d);

    // stored trim codes apply until a calibration runs
    if (idle_next && !busy_d && !cal_done_d) begin
      trim_p_d = trim_start_p;
      trim_n_d = trim_start_n;
    end

    // ------------------------------------------------------------ selects for the next cycle
    sel_in_d = '0; sel_p1_d = '0; sel_p2_d = '0; sel_n1_d = '0; sel_n2_d = '0;
    c0_in_d = 1'b0; c0_p1_d = 1'b0; c0_p2_d = 1'b0;
    c0_h0_d = 1'b0; c0_h1_d = 1'b0; c0_h2_d = 1'b0; c0_h3_d = 1'b0;
    conv_d      = (mode_d == M_CONV) && (cyc_d <= last_dec_d);
    strobe_en_d = (mode_d == M_CONV) && (cyc_d >= 5'd3) && (cyc_d <= last_dec_d);

    if (mode_d == M_CONV && cyc_d <= 5'd2) begin
      // track
      if (!is_cal_d) begin
        sel_in_d = 6'b111111;
        c0_in_d  = 1'b1;
      end else if (!ph_n_d && !second_d) begin           // A
        sel_p1_d = 6'b111110;
        sel_n1_d = 6'b000001;
        c0_p1_d  = 1'b1;
      end else if (!ph_n_d) begin                        // B
        if (cyc_d == 5'd0) begin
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
        if (cyc_d == 5'd0) begin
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
      if (!is_cal_d)               c0_p1_d = 1'b1;
      else if (cyc_d <= 5'd14)     c0_h0_d = 1'b1;
      else if (cyc_d == 5'd15)     c0_h2_d = 1'b1;
      else if (b12_d)              c0_h3_d = 1'b1;
      else                         c0_h1_d = 1'b1;
    end else begin
      // idle
      sel_p1_d = 6'b111111;
      c0_p1_d  = 1'b1;
    end
  end

  // ---------------------------------------------------------------- registers
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode       <= M_IDLE;
      cyc        <= 5'd0;
      is_cal     <= 1'b0;
      wcnt       <= '0;
      kc         <= '0;
      kf         <= '0;
      b12        <= 1'b0;
      start_q    <= 1'b0;
      start_held <= 1'b0;
      cal_req_q  <= 1'b0;
      cal_pend   <= 1'b0;
      ph_n       <= 1'b0;
      second     <= 1'b0;
      first      <= 1'b1;
      pair_cnt   <= 3'd0;
      avg_q      <= 2'd0;
      warm_q     <= 1'b0;
      sum_a      <= '0;
      sum_b      <= '0;
      dout       <= 10'd0;
      dvalid     <= 1'b0;
      cal_done   <= 1'b0;
      cal_fail   <= 1'b0;
      busy       <= 1'b0;
      trim_p     <= 5'd16;
      trim_n     <= 5'd16;
      tap_p_n    <= ~(32'd1 << 16);
      tap_n      <=  (32'd1 << 16);
      sel_in     <= '0;
      sel_p1     <= 6'b111111;
      sel_p2     <= '0;
      sel_n1     <= '0;
      sel_n2     <= '0;
      c0_in      <= 1'b0;
      c0_p1      <= 1'b1;
      c0_p2      <= 1'b0;
      c0_h0      <= 1'b0;
      c0_h1      <= 1'b0;
      c0_h2      <= 1'b0;
      c0_h3      <= 1'b0;
      conv_q     <= 1'b0;
      strobe_en  <= 1'b0;
    end else begin
      mode       <= mode_d;
      cyc        <= cyc_d;
      is_cal     <= is_cal_d;
      wcnt       <= wcnt_d;
      kc         <= kc_d;
      kf         <= kf_d;
      b12        <= b12_d;
      start_q    <= start;
      start_held <= start_held_d;
      cal_req_q  <= cal_req;
      cal_pend   <= cal_pend_d;
      ph_n       <= ph_n_d;
      second     <= second_d;
      first      <= first_d;
      pair_cnt   <= pair_cnt_d;
      avg_q      <= avg_q_d;
      warm_q     <= warm_q_d;
      sum_a      <= sum_a_d;
      sum_b      <= sum_b_d;
      dout       <= dout_d;
      dvalid     <= dvalid_d;
      cal_done   <= cal_done_d;
      cal_fail   <= cal_fail_d;
      busy       <= busy_d;
      trim_p     <= trim_p_d;
      trim_n     <= trim_n_d;
      tap_p_n    <= ~(32'd1 << trim_p_d);
      tap_n      <=  (32'd1 << trim_n_d);
      sel_in     <= sel_in_d;
      sel_p1     <= sel_p1_d;
      sel_p2     <= sel_p2_d;
      sel_n1     <= sel_n1_d;
      sel_n2     <= sel_n2_d;
      c0_in      <= c0_in_d;
      c0_p1      <= c0_p1_d;
      c0_p2      <= c0_p2_d;
      c0_h0      <= c0_h0_d;
      c0_h1      <= c0_h1_d;
      c0_h2      <= c0_h2_d;
      c0_h3      <= c0_h3_d;
      conv_q     <= conv_d;
      strobe_en  <= strobe_en_d;
    end
  end

  // sampling instant: falling edge in cycle 2; released at the falling edge of the last cycle
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) rst_low_n <= 1'b0;
    else        rst_low_n <= (mode == M_CONV) && (cyc >= 5'd2) && (cyc <= last_dec);
  end

  assign rst_top = ~(conv_q & rst_low_n);
  assign strobe  = ~clk & strobe_en;

endmodule
