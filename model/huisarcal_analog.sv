`timescale 1ns/1ps

module huisarcal_analog (
    input  logic [6:1]  sel_in,
    input  logic [6:1]  sel_p1,
    input  logic [6:1]  sel_p2,
    input  logic [6:1]  sel_n1,
    input  logic [6:1]  sel_n2,
    input  logic        c0_in,
    input  logic        c0_p1,
    input  logic        c0_p2,
    input  logic        c0_h0,
    input  logic        c0_h1,
    input  logic        c0_h2,
    input  logic        c0_h3,
    input  logic        rst_top,
    input  logic        strobe,
    input  logic [31:0] tap_p_n,
    input  logic [31:0] tap_n,
    input  real         vin,
    output logic        comp
);

  localparam real BOLTZMANN = 1.380649e-23;
  int units[0:6] = '{1, 1, 2, 3, 4, 7, 14};

  // block figures at one corner, from model/params.py
  real vrefp1 = 0.95, vrefn1 = 0.35, vcm = 0.65;
  real vp2_table[0:31], vn2_table[0:31], vh[0:3];
  real c[0:6];
  real cp = 0.0;
  real v_step = 0.0;
  real v_trip = 0.0;
  real noise_rms = 0.0;
  real unit_sigma = 0.0;
  real temp_k = 300.15;

  // testbench handles: shifts of the fine references and of the trip point
  real vp2_shift = 0.0, vn2_shift = 0.0, trip_shift = 0.0;
  bit  noise_on = 1'b0;
  int  seed = 1;

  real q, top, plate[0:6], ctotal;
  int  trim_p, trim_n;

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

  function automatic real normal();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  task automatic load(input string path);
    int fd, ok;
    string line, name;
    real value;
    real unset;
    int count;
    unset = -1.0e30;
    vrefp1 = unset;
    vrefn1 = unset;
    vcm = unset;
    cp = unset;
    v_step = unset;
    v_trip = unset;
    noise_rms = unset;
    unit_sigma = unset;
    temp_k = unset;
    for (int k = 0; k < 32; k++) begin
      vp2_table[k] = unset;
      vn2_table[k] = unset;
    end
    for (int k = 0; k < 4; k++) vh[k] = unset;
    for (int k = 0; k < 7; k++) c[k] = unset;
    count = 0;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "huisarcal_analog: cannot open %s", path);
    while ($fgets(line, fd) != 0) begin
      if (line.len() > 1 && line.substr(0, 0) != "#") begin
        ok = $sscanf(line, "%s %f", name, value);
        if (ok != 2) $fatal(1, "huisarcal_analog: unreadable line in %s: %s", path, line);
        count++;
        if (name == "vrefp1") vrefp1 = value;
        else if (name == "vrefn1") vrefn1 = value;
        else if (name == "vcm") vcm = value;
        else if (name == "cp") cp = value;
        else if (name == "v_step") v_step = value;
        else if (name == "v_trip") v_trip = value;
        else if (name == "noise_rms") noise_rms = value;
        else if (name == "unit_sigma") unit_sigma = value;
        else if (name == "temp_k") temp_k = value;
        else begin
          ok = 0;
          for (int k = 0; k < 32; k++) begin
            if (name == $sformatf("vp2_%0d", k)) begin vp2_table[k] = value; ok = 1; end
            if (name == $sformatf("vn2_%0d", k)) begin vn2_table[k] = value; ok = 1; end
            if (k < 4 && name == $sformatf("vh%0d", k)) begin vh[k] = value; ok = 1; end
            if (k < 7 && name == $sformatf("c%0d", k)) begin c[k] = value; ok = 1; end
          end
          if (!ok) $fatal(1, "huisarcal_analog: unknown parameter %s in %s", name, path);
        end
      end
    end
    $fclose(fd);
    if (count != 84) $fatal(1, "huisarcal_analog: %0d parameters in %s, expected 84", count, path);
    ok = (vrefp1 != unset) && (vrefn1 != unset) && (vcm != unset) && (cp != unset) && (v_step != unset)
         && (v_trip != unset) && (noise_rms != unset) && (unit_sigma != unset) && (temp_k != unset);
    for (int k = 0; k < 32; k++) ok = ok && (vp2_table[k] != unset) && (vn2_table[k] != unset);
    for (int k = 0; k < 4; k++) ok = ok && (vh[k] != unset);
    for (int k = 0; k < 7; k++) ok = ok && (c[k] != unset);
    if (!ok) $fatal(1, "huisarcal_analog: a parameter is given twice in %s and another is missing", path);
    ctotal = 0.0;
    for (int i = 0; i <= 6; i++) ctotal += c[i];
  endtask

  // unit mismatch, each group the sum of its units, and the comparator's offset
  task automatic draw_mismatch(input real offset_sigma);
    for (int i = 0; i <= 6; i++) c[i] = c[i] * (1.0 + unit_sigma / $sqrt(units[i]) * normal());
    v_trip += offset_sigma * normal();
    ctotal = 0.0;
    for (int i = 0; i <= 6; i++) ctotal += c[i];
  endtask

  // plate levels
  function automatic real level(input int i);
    real vp2, vn2;
    vp2 = (trim_p < 0) ? 0.0 : vp2_table[trim_p] + vp2_shift;
    vn2 = (trim_n < 0) ? 0.0 : vn2_table[trim_n] + vn2_shift;
    if (i == 0) begin
      case ({c0_in, c0_p1, c0_p2, c0_h0, c0_h1, c0_h2, c0_h3})
        7'b1000000: return vin;
        7'b0100000: return vrefp1;
        7'b0010000: return vp2;
        7'b0001000: return vh[0];
        7'b0000100: return vh[1];
        7'b0000010: return vh[2];
        7'b0000001: return vh[3];
        default:    return plate[0];
      endcase
    end
    case ({sel_in[i], sel_p1[i], sel_p2[i], sel_n1[i], sel_n2[i]})
      5'b10000: return vin;
      5'b01000: return vrefp1;
      5'b00100: return vp2;
      5'b00010: return vrefn1;
      5'b00001: return vn2;
      default:  return plate[i];
    endcase
  endfunction

  // top plate after each plate change
  task automatic settle();
    real sum;
    sum = 0.0;
    for (int i = 0; i <= 6; i++) begin
      plate[i] = level(i);
      sum += c[i] * plate[i];
    end
    top = rst_top ? vcm : (q + sum) / (ctotal + cp);
  endtask

  always @(tap_p_n) trim_p = onehot_index(~tap_p_n);
  always @(tap_n) trim_n = onehot_index(tap_n);

  always @(sel_in, sel_p1, sel_p2, sel_n1, sel_n2, c0_in, c0_p1, c0_p2, c0_h0, c0_h1, c0_h2, c0_h3,
           trim_p, trim_n, vin, rst_top)
    settle();

  // sampling instant: charge on the top plate, the reset gate's step and kT/C
  always @(negedge rst_top) begin
    q = cp * vcm + (ctotal + cp) * v_step;
    for (int i = 0; i <= 6; i++) q += c[i] * (vcm - plate[i]);
    if (noise_on) q += $sqrt(BOLTZMANN * temp_k * (ctotal + cp)) * normal();
    settle();
  end

  // decision at each strobe
  always @(posedge strobe) begin
    real noise;
    noise = noise_on ? noise_rms * normal() : 0.0;
    comp <= (top - vcm - v_trip - trip_shift + noise) > 0.0;
  end

  initial begin
    string path;
    real offset_sigma;
    comp = 1'b0;
    q = 0.0;
    top = 0.0;
    for (int i = 0; i <= 6; i++) plate[i] = 0.0;
    if ($value$plusargs("params=%s", path)) load(path);
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    noise_on = $test$plusargs("noise");
    if (!$value$plusargs("offset_sigma=%f", offset_sigma)) offset_sigma = 0.0;
    if ($test$plusargs("mismatch")) draw_mismatch(offset_sigma);
  end

endmodule
