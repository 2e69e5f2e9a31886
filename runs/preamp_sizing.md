# Preamplifier sizing for the modes

The comparator's noise sets the SNDR of every mode, so the preamplifier and latch were compared in 4 sizings before they are drawn. The kept sizing, t80n, is circuits/comparator.spice; the others are design/preamp/comparator_NAME.spice (base, t120, t120n). Each sizing runs in its own copy of the project's tracked files (build/preamp/NAME/tree) with circuits/comparator.spice replaced, built by `make build layout` and simulated by `signoff sim` on signoff/huisarcal.toml, one run a bench and corner, with every other block as built (the extracted cdac, the other blocks as schematics).

This record was printed by `design/preamp/compare.py report` on 2026-12-21 (`make preamp-sizing` runs every bench and then the report).
Every copy was made on 2026-12-21 from commit f461893 of 2026-12-21, with no tracked file changed (content hash 0a1ebe90bc74).

## Sizings

The tail current comes from the preamplifier's own mirror (XMB1 a multiple of the bias diode XMB0 on IB_CMP, 10 uA). Loads are rppd at its typical sheet resistance, caps are cap_cmim (sides in um), and the last column gives the widths of the latch pair, its tail switch and MN3/MN4 in um.

| sizing | netlist | tail | input pair, each (um) | loads (typical) | caps (um) | latch pair, tail switch, MN3/MN4 |
|---|---|---|---|---|---|---|
| t80n | circuits/comparator.spice | 80 uA | W 80 L 0.5 | 11.2 kohm | across 4 x 4, to VSS 10 x 10, input to opposite output 5.5 x 5.5 | 24, 12, 6 |
| base | design/preamp/comparator_base.spice | 40 uA | W 40 L 1 | 22.7 kohm | across 5 x 5, to VSS 6 x 6 | 8, 4, 2 |
| t120 | design/preamp/comparator_t120.spice | 120 uA | W 120 L 0.5 | 7.6 kohm | across 9 x 9, to VSS 10 x 10 | 24, 12, 6 |
| t120n | design/preamp/comparator_t120n.spice | 120 uA | W 120 L 0.5 | 7.6 kohm | across 7.5 x 7.5, to VSS 10 x 10, input to opposite output 7 x 7 | 24, 12, 6 |

## Runs

Each cell gives the exit status of `signoff sim` and its wall time (a run exits 1 when a row of its bench prints no value at that corner).

| bench | corner | t80n | base | t120 | t120n |
|---|---|---|---|---|---|
| comparator_noise | tt | exit 0, 8 s | exit 0, 8 s | exit 0, 8 s | exit 0, 8 s |
| comparator_noise | ss_cold | exit 0, 7 s | exit 0, 9 s | exit 0, 8 s | exit 0, 5 s |
| comparator_noise | ff_hot | exit 0, 8 s | exit 0, 7 s | exit 0, 7 s | exit 0, 6 s |
| comparator_delay | tt | exit 0, 41 s | exit 0, 37 s | exit 0, 41 s | exit 0, 36 s |
| comparator_delay | ss_cold | exit 0, 34 s | exit 0, 35 s | exit 0, 33 s | exit 0, 37 s |
| comparator_delay | ff_hot | exit 0, 39 s | exit 0, 31 s | exit 0, 35 s | exit 0, 38 s |
| model | tt | exit 0, 314 s | exit 0, 294 s | exit 0, 287 s | exit 0, 269 s |
| model | ss_cold | exit 0, 331 s | exit 0, 302 s | exit 0, 284 s | exit 0, 149 s |
| model | ff_hot | exit 0, 321 s | exit 0, 301 s | exit 0, 261 s | exit 0, 150 s |
| model_modes | tt | exit 0, 289 s | exit 0, 241 s | exit 0, 487 s | exit 0, 389 s |
| model_modes | ss_cold | exit 0, 300 s | exit 0, 231 s | exit 0, 448 s | exit 0, 421 s |
| model_modes | ff_hot | exit 0, 329 s | exit 0, 283 s | exit 0, 358 s | exit 0, 407 s |
| converter | tt | exit 0, 2033 s | exit 0, 1982 s | exit 0, 2901 s | exit 0, 2806 s |
| converter | ss_cold | exit 1, 1435 s | exit 1, 1276 s | exit 1, 2238 s | exit 1, 1158 s |
| converter | ff_hot | exit 1, 1387 s | exit 1, 1282 s | exit 1, 2199 s | exit 1, 1393 s |
| calibration | tt | not run | not run | not run | not run |

## Results

Rows are the sign-off rows of each bench (signoff/huisarcal.toml and its limits) as `signoff sim` wrote them to spec/values.csv, at each corner that was run; a row with several values at a corner gives their range. The other lines are read from the benches' logs.

### comparator_noise

| figure | corner | t80n | base | t120 | t120n |
|---|---|---|---|---|---|
| comparator_noise (uV) | tt | 59.22 | 83.43 | 49.03 | 51.01 |
| comparator_noise (uV) | ss_cold | 52.07 | 71.91 | 42.39 | 44.86 |
| comparator_noise (uV) | ff_hot | 74.69 | 108.9 | 62.62 | 64.48 |
| preamplifier share (uV) | tt | 53.16 | 74.72 | 41.43 | 43.88 |
| preamplifier share (uV) | ss_cold | 47.23 | 65.39 | 36.72 | 39.14 |
| preamplifier share (uV) | ff_hot | 65.36 | 94.22 | 51.15 | 53.57 |
| latch pair share (uV) | tt | 26.11 | 37.11 | 26.22 | 26.01 |
| latch pair share (uV) | ss_cold | 21.93 | 29.93 | 21.18 | 21.93 |
| latch pair share (uV) | ff_hot | 36.16 | 54.56 | 36.12 | 35.90 |

### comparator_delay

| figure | corner | t80n | base | t120 | t120n |
|---|---|---|---|---|---|
| decision_time (ns) | tt | 0.303 to 0.369 | 0.342 to 0.409 | 0.303 to 0.367 | 0.301 to 0.367 |
| decision_time (ns) | ss_cold | 0.557 to 0.670 | 0.650 to 0.778 | 0.559 to 0.669 | 0.551 to 0.665 |
| decision_time (ns) | ff_hot | 0.208 to 0.252 | 0.241 to 0.283 | 0.209 to 0.250 | 0.207 to 0.251 |
| comparator power (uW) | tt | 121.0 | 67.18 | 173.1 | 173.0 |
| comparator power (uW) | ss_cold | 100.5 | 56.39 | 143.7 | 143.7 |
| comparator power (uW) | ff_hot | 144.5 | 79.42 | 206.8 | 206.7 |

### model

| figure | corner | t80n | base | t120 | t120n |
|---|---|---|---|---|---|
| sndr (dB) | tt | 59.90 | 59.60 | 60.04 | 59.99 |
| sndr (dB) | ss_cold | 60.20 | 59.79 | 60.11 | 60.32 |
| sndr (dB) | ff_hot | 59.61 | 58.81 | 59.65 | 59.79 |
| dnl (LSB) | tt | -0.062 to 0.313 | -0.062 to 0.313 | -0.062 to 0.313 | -0.062 to 0.313 |
| dnl (LSB) | ss_cold | -0.125 to 0.312 | -0.062 to 0.313 | -0.062 to 0.313 | -0.062 to 0.313 |
| dnl (LSB) | ff_hot | -0.062 to 0.313 | -0.062 to 0.313 | -0.062 to 0.313 | -0.188 to 0.312 |
| sndr_11bit (dB) | tt | no value | no value | no value | no value |
| sndr_11bit (dB) | ss_cold | no value | no value | no value | no value |
| sndr_11bit (dB) | ff_hot | no value | no value | no value | no value |
| sndr_12bit (dB) | tt | no value | no value | no value | no value |
| sndr_12bit (dB) | ss_cold | no value | no value | no value | no value |
| sndr_12bit (dB) | ff_hot | no value | no value | no value | no value |
| sndr_12bit_subranged (dB) | tt | no value | no value | no value | no value |
| sndr_12bit_subranged (dB) | ss_cold | no value | no value | no value | no value |
| sndr_12bit_subranged (dB) | ff_hot | no value | no value | no value | no value |
| attenuation, cp | tt | 0.881, 175 fF | 0.848, 232 fF | 0.758, 413 fF | 0.853, 224 fF |
| attenuation, cp | ss_cold | 0.902, 141 fF | 0.866, 200 fF | 0.783, 360 fF | 0.881, 174 fF |
| attenuation, cp | ff_hot | 0.851, 227 fF | 0.826, 273 fF | 0.732, 473 fF | 0.811, 302 fF |
| model's cold walk ends (trim_p, trim_n) | tt | 15, 15 | 15, 15 | 15, 15 | 15, 15 |
| model's cold walk ends (trim_p, trim_n) | ss_cold | 15, 16 | 15, 15 | 15, 15 | 15, 15 |
| model's cold walk ends (trim_p, trim_n) | ff_hot | 17, 16 | 17, 16 | 17, 16 | 17, 18 |

### model_modes

| figure | corner | t80n | base | t120 | t120n |
|---|---|---|---|---|---|
| sndr_11bit (dB) | tt | 63.31 | 62.50 | 63.33 | 63.46 |
| sndr_11bit (dB) | ss_cold | 63.97 | 62.89 | 63.57 | 63.95 |
| sndr_11bit (dB) | ff_hot | 62.69 | 61.82 | 62.86 | 62.94 |
| sndr_12bit (dB) | tt | 65.56 | 65.01 | 65.71 | 65.71 |
| sndr_12bit (dB) | ss_cold | 66.09 | 65.36 | 65.96 | 66.16 |
| sndr_12bit (dB) | ff_hot | 65.05 | 64.06 | 65.11 | 65.21 |
| sndr_12bit_subranged (dB) | tt | 64.84 | 63.74 | 64.75 | 65.14 |
| sndr_12bit_subranged (dB) | ss_cold | 65.58 | 64.43 | 65.35 | 65.61 |
| sndr_12bit_subranged (dB) | ff_hot | 64.06 | 62.53 | 63.77 | 64.34 |
| attenuation, cp | tt | 0.881, 175 fF | 0.848, 232 fF | 0.758, 413 fF | 0.853, 224 fF |
| attenuation, cp | ss_cold | 0.902, 141 fF | 0.866, 200 fF | 0.783, 360 fF | 0.881, 174 fF |
| attenuation, cp | ff_hot | 0.851, 227 fF | 0.826, 273 fF | 0.732, 473 fF | 0.811, 302 fF |
| model's cold walk ends (trim_p, trim_n) | tt | 15, 15 | 15, 15 | 15, 15 | 15, 15 |
| model's cold walk ends (trim_p, trim_n) | ss_cold | 15, 16 | 15, 15 | 15, 15 | 15, 15 |
| model's cold walk ends (trim_p, trim_n) | ff_hot | 17, 16 | 17, 16 | 17, 16 | 17, 18 |

### converter

| figure | corner | t80n | base | t120 | t120n |
|---|---|---|---|---|---|
| function_tt (codes) | tt | 0 | 0 | 0 | 0 |
| function_tt (codes) | ss_cold | 0 | 0 | 0 | no value (exit 1) |
| function_tt (codes) | ff_hot | 0 | 0 | 0 | 0 |
| function (codes) | tt | 0 | 0 | 0 | 0 |
| function (codes) | ss_cold | 0 | 0 | 0 | no value (exit 1) |
| function (codes) | ff_hot | 0 | 0 | 0 | 0 |
| static_error (LSB) | tt | 0 | 0 | 0 | 0 |
| static_error (LSB) | ss_cold | -0.250 to 0.750 | 0 | 0 | no value (exit 1) |
| static_error (LSB) | ff_hot | 0 | 0 | 0 | 0 |
| refp2_error (LSB) | tt | -0.198 | -0.198 | 0.053 | 0.053 |
| refp2_error (LSB) | ss_cold | 0.014 | 0.014 | 0.014 | no value (exit 1) |
| refp2_error (LSB) | ff_hot | -0.058 | -0.058 | -0.058 | -0.058 |
| refn2_error (LSB) | tt | -0.058 | -0.058 | -0.307 | -0.058 |
| refn2_error (LSB) | ss_cold | -0.288 | -0.288 | -0.288 | no value (exit 1) |
| refn2_error (LSB) | ff_hot | -0.239 | -0.239 | -0.239 | -0.239 |
| model_agreement (LSB) | tt | 0 | 0 | 0 | 0 |
| model_agreement (LSB) | ss_cold | -1 to 0 | 0 | 0 | no value (exit 1) |
| model_agreement (LSB) | ff_hot | 0 | 0 | 0 | 0 |
| power (uW) | tt | 356.3 | 306.0 | 405.2 | 405.2 |
| power (uW) | ss_cold | 255.0 | 222.7 | 286.4 | no value (exit 1) |
| power (uW) | ff_hot | 533.4 | 451.2 | 613.5 | 613.5 |
| function_12bit_tt (codes) | tt | 0 | 0 | -0.750 to 0.250 | -0.750 to 0.250 |
| model_agreement_12bit (codes) | tt | -1 to 0 | 0 | -1 to 1 | -1 to 1 |
| walk_agreement (codes) | tt | no value | no value | no value | no value |
| walk_agreement (codes) | ss_cold | no value (exit 1) | no value (exit 1) | no value (exit 1) | no value (exit 1) |
| walk_agreement (codes) | ff_hot | no value (exit 1) | no value (exit 1) | no value (exit 1) | no value (exit 1) |
| function_12bit_subranged_tt (codes) | tt | no value | no value | no value | no value |
| model_agreement_12bit_subranged (codes) | tt | no value | no value | no value | no value |
| attenuation, cp | tt | 0.881, 175 fF | 0.848, 232 fF | 0.758, 413 fF | 0.853, 224 fF |
| attenuation, cp | ss_cold | 0.902, 141 fF | 0.866, 200 fF | 0.783, 360 fF | 0.881, 174 fF |
| attenuation, cp | ff_hot | 0.851, 227 fF | 0.826, 273 fF | 0.732, 473 fF | 0.811, 302 fF |
| model's cold walk ends (trim_p, trim_n) | tt | 16, 15 | 17, 16 | 17, 16 | 16, 15 |
| model's cold walk ends (trim_p, trim_n) | ss_cold | 16, 16 | 16, 16 | 16, 16 | 16, 16 |
| model's cold walk ends (trim_p, trim_n) | ff_hot | 18, 17 | 18, 17 | 18, 17 | 18, 17 |
| transistor walk ends (trim_p, trim_n) | tt | 17, 16 | 17, 16 | 16, 17 | 16, 16 |
| transistor walk ends (trim_p, trim_n) | ss_cold | 16, 17 | 16, 17 | 16, 17 | no value (exit 1) |
| transistor walk ends (trim_p, trim_n) | ff_hot | 18, 18 | 18, 18 | 18, 18 | 18, 18 |

### calibration

| figure | corner | t80n | base | t120 | t120n |
|---|---|---|---|---|---|
| refp2_error_mismatch (LSB) | tt, 8 samples | not run | not run | not run | not run |
| refn2_error_mismatch (LSB) | tt, 8 samples | not run | not run | not run | not run |
| transistor walk ends (trim_p, trim_n) | tt, 8 samples | not run | not run | not run | not run |

## The first comparison

The same sizings were first compared on the model whose cp came from a 0.22 V step of TOP and whose trip point came from the comparator alone, stepped in 50 uV through 1 kohm (runs/preamp_sizing.md at commit 58aa74b). Its walk missed the transistors' by up to two codes, so the 40 uA sizing was kept then.

| sizing | SNDR at ff_hot: 10-bit / 11-bit / 12-bit / sub-ranged (dB) | attenuation, cp at ff_hot | converter bench |
|---|---|---|---|
| t80n | 59.30 / 62.38 / 64.66 / 63.60 | 0.745, 444 fF | tt stopped unfinished; model agreement -1 LSB at ss_cold; VREFN2 walk 17 against the model's 16 |
| base | 58.36 / 61.29 / 63.66 / 62.03 | 0.740, 455 fF | every row met at the three corners |
| t120 | 59.42 / 62.59 / 64.83 / 63.56 | 0.672, 632 fF | failed at ss_cold: the model's VREFN2 walk ended at 15 and the transistors' at 17 (bad_codes 16) |
| t120n | 59.36 / 62.56 / 64.76 / 63.46 | 0.673, 628 fF | not run |

## Comparator offset

The comparator's offset is the trip point of model/params.py on its schematic with the bias block, at tt with one mismatch seed a run (model/mc.py comparator_offset, 100 uV steps over +-6 mV), in each sizing's copy (`design/preamp/compare.py offset`).

| sizing | seeds | mean (uV) | sigma (mV) | failed seeds |
|---|---|---|---|---|
| t80n | 30 | -335 | 1.08 | none |
| base | not run | not run | not run | not run |
| t120 | not run | not run | not run | not run |
| t120n | not run | not run | not run | not run |
