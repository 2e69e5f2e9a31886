# huisarcal

huisarcal is a 10-bit, 1 MS/s two-step SAR analog-to-digital converter IP for one of the sixteen
readout channels of an intraoral dental X-ray sensor, on IHP SG13G2 (sg13_lv devices, 1.2 V,
1.08 to 1.32 V, 0 to 85 C). Its single-ended input spans 0.35 to 0.95 V (VF = 0.6 V, LSB 0.586 mV).
A coarse pass resolves steps of VF/32 against VREFP1 and VREFN1; a fine pass resolves each coarse step
against two fine references, VREFP2 and VREFN2, one coarse step below the coarse pair. At each wake-up
the controller trims both fine references by bottom-plate-sampling reference calibration: it converts
the coarse-LSB code and the fine reference itself, and walks a 5-bit trim code down from the largest
fine step until the two codes agree.

The same array gives 11- and 12-bit results by pseudo-multiple sampling: a result is the sum of two or
four conversions of the same input, each sampled afresh with C0 resting on its own VH level in the
decisions, so that the conversions are shifted by 1/8, 3/8, 5/8 and 7/8 LSB. A fourth mode makes a
12-bit result from one 18-cycle sub-ranged conversion, the conversion that calibration already uses.

| mode (MODE1, MODE0) | result | rate at 16 MHz |
|---|---|---|
| 10-bit (0) | one conversion, 0 to 1023 | 1 MS/s |
| 11-bit (1) | sum of two conversions, 0 to 2046 | 500 kS/s |
| 12-bit (2) | sum of four conversions, 0 to 4092 | 250 kS/s |
| 12-bit sub-ranged (3) | one conversion with two more C0 decisions, 0 to 4095 | 889 kS/s |

## Block diagram

```
             VREFP1 VREFN1 (bench)                         VCM (bench)
               |      |                                      |
   +-----------+------+-----------+                          |
   | trim_ladder (rppd, 2 x 32 taps)|--VH0..VH3------+        |
   +------+----------------+-------+                |        |
          | VTP            | VTN                    |        |
     +----v----+      +----v----+                   |        |
     | ota_refp|      | ota_refn|  <-- bias (constant-gm, EN)
     +----+----+      +----+----+                   |        |
          | VREFP2         | VREFN2                 |        |
   +------v----------------v------------------------v--------v---+
   | cdac (drawn): 14,7,4,3,2,1 + C0 units of cap_cmim, bottom-   |
   | plate switches to VIN/VREFP1/VREFP2/VREFN1/VREFN2 (C0:       |
   | VH0..3), top-plate reset to VCM                              |---- TOP
   +------^-------------------------------------------------------+     |
          | switch gates                                           |
   +------+-----------------------------------------+              |
   | cdac_drv: select inverters                     |              |
   +------^-----------------------------------------+              |
          | selects, rst_top                               +-------v--------+
   +------+-----------------------------------------+      | comparator:    |
   | controller rtl/huisarcal_ctrl.sv (d_cosim)     |<-----| preamp +       |
   | conversions, calibration walk, trim decoders   |----->| StrongARM + SR |
   +------------------------------------------------+strobe+----------------+
```

## Results

Five of the seven blocks are drawn, each by its own script in layout/, and extracted by Magic
(capacitance only): the core (cdac: the 32 units, their bottom-plate switches and the top-plate reset
gate), the comparator, both followers' amplifiers (ota_refp, ota_refn) and the bias. Every configuration
simulates a drawn block from its extraction with each device's fingers merged (layout/merge.py). The trim
ladder and the select drivers (trim_ladder, cdac_drv) are still hand-written transistor netlists with
estimated wire loads, so signoff marks the converter's rows "met on the schematic". The comparator is the
80 uA preamplifier with neutralising caps (below). The real-number model (model/huisarcal_analog.sv, run
in Verilator) takes its parameters from block simulations at the same corner, on the same netlists. Every
figure below was printed by `signoff run` on the six configurations in signoff/ in a clean clone by
`.ci/run` on 2026-12-24, at commit 8c32ec8: 47.0 minutes on 8 cores with nothing else running and
16,094 core-seconds in all (4.47 core-hours, run times in runs/cpu.md). That is over the 3 core-hours
that keep CI inside 120 minutes on a 2-core machine (doc/failures.md, CPU). Runs of 2026-12-21, on an
8-core machine of the same kind (whether the same host is not recorded), gave 14,150 core-seconds (3.93
core-hours) at fccfb31, whose sources differ from 8c32ec8 only by a substrate tie in ota_refp, comments,
one saved vector and a fault patch's context line, and 13,827 (3.84) for the code before the follower
mend (d3dd908, the same lock, runs/cpu_d3dd908.md); 8642ff9 took 9,629 (2.67) on an earlier host.
Worst value over the corners tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, 0 C, resistors and capacitors wcs)
and ff_hot (ff, 1.32 V, 85 C, bcs) unless the row names fewer.

The verdict of that run: SIGNOFF PASS for all six configurations (huisarcal, cdac, comparator,
ota_refp, ota_refn and bias). Each block's configuration lists that block alone and brings the
others in as their extractions where drawn and as schematics with wire loads where not.

| row (limit) | worst figure | source, bench | status |
|---|---|---|---|
| function_tt: bad codes of 16 after calibration (0) | 0 | extracted blocks, converter, tt | met |
| function: bad codes at every corner (0) | 0 at tt, ss_cold and ff_hot | extracted blocks, converter | met |
| static_error, after one fitted offset (+/-2 LSB) | +0.94 LSB at ss_cold (input 100 a code above the other 15); 0.00 at tt and ff_hot | extracted blocks, converter | met |
| refp2_error after the walk (+/-0.5 LSB) | +0.037 ff_hot; +0.022 tt, -0.017 ss_cold | extracted blocks, converter | met |
| refn2_error after the walk (+/-0.5 LSB) | -0.319 ss_cold; -0.086 tt, -0.116 ff_hot | extracted blocks, converter | met |
| refp2_error_mismatch, 8 seeds at tt (+/-0.5 LSB) | -0.171 to +0.217 LSB | extracted blocks, calibration | met |
| refn2_error_mismatch, 8 seeds at tt (+/-0.5 LSB) | -0.423 to +0.012 LSB | extracted blocks, calibration | met |
| model_agreement: model code minus transistor code, 16 inputs (+/-1 LSB) | -1 at input 100 at ss_cold (100 on transistors, 99 in the model); 0 at every other input and corner | model against extracted blocks, converter | met |
| walk_agreement (project row): transistors' end code minus the model's answer, each reference (+/-1 code) | 0 and 0 at tt; 0 and +1 at ss_cold; 0 and 0 at ff_hot | model against extracted blocks, converter | met |
| power at tt (500 uW) | 439 uW: 389 uW of transistors (VDD and references) + the controller's 50 uW budget | extracted blocks, converter, tt | met |
| function_12bit_tt (project row): 12-bit sums at 4 inputs against floor(4x + 1/2), one fitted offset removed (+/-4 codes) | -0.25 to +0.75 codes | extracted blocks, converter, tt | met |
| model_agreement_12bit (project row): model sum minus transistor sum, 4 inputs (+/-4 codes) | 0 | model against extracted blocks, converter, tt | met |
| function_12bit_subranged_tt (project row): sub-ranged results at the same 4 inputs, as the 12-bit row (+/-4 codes) | -0.25 to +0.75 codes | extracted blocks, converter, tt | met |
| model_agreement_12bit_subranged (project row): model result minus transistor result (+/-4 codes) | 0 | model against extracted blocks, converter, tt | met |
| sndr, -0.5 dBFS, 4096 points (54 dB) | 59.60 dB (ff_hot); 60.02 tt, 60.27 ss_cold | model, model | met |
| sndr_11bit (project row; 59 dB) | 62.57 dB (ff_hot); 63.47 tt, 63.95 ss_cold | model, model | met |
| sndr_12bit (project row; 61.5 dB) | 65.23 dB (ff_hot); 65.71 tt, 66.06 ss_cold | model, model | met |
| sndr_12bit_subranged (project row; 59 dB) | 63.87 dB (ff_hot); 65.00 tt, 65.58 ss_cold | model, model | met |
| dnl (stretch, +/-0.5 LSB) | -0.125 to +0.312 LSB (ff_hot); -0.062 to +0.313 at tt and ss_cold | model, model | met |
| comparator_noise, estimate from .noise (200 uV rms) | 85.8 uV (ff_hot); 61.0 tt, 52.7 ss_cold | extracted comparator, comparator_noise (its latch share now pessimistic, doc/failures.md) | met |
| decision_time at ss_cold, 1 mV overdrive (5 ns) | 0.60 ns | extracted comparator, comparator_delay | met in huisarcal.toml and comparator.toml |
| ref_settling, the largest error from 25 ns after a conversion's fine-phase edge (C6's fine trial with C1's coarse return) until the strobe (200 uV) | 102.3 uV (ss_cold, VREFP2); 76.0 tt, 44.5 ff_hot | extracted blocks, ref_settling | met in huisarcal.toml and cdac.toml |
| ref_settling_slow_crossed (project row; 200 uV at ss, 1.08 and 1.32 V, 0 and 85 C) | 118.2 uV (VREFP2, 1.08 V, 85 C) | extracted blocks, ref_settling | met |
| ota_stability, phase margin (60 deg) | 75.5 deg (ota_refn at ff_hot, full array load) | extracted followers, ota_stability | met in huisarcal.toml and both followers' configurations |
| bias_startup (5 us) | 0.42 us (ss_cold) | extracted bias, bias_startup | met in huisarcal.toml and bias.toml |
| controller_bench: failures (0) | 0 of 895 checks, every mode among them | RTL around the model, controller_bench | met |
| requests_during_calibration (project row; 0 failures) | 0 | RTL around the model, controller_bench | met |
| controller_reset: outputs unknown after reset (0) | 0 over five reset events (two in 11- and 12-bit results) | RTL in Icarus, controller_reset | met |
| controller_setup_slack, slow and fast, 5 % derate (0 ns) | 5.154 ns (slow) | routed netlist, controller_flow | met |
| controller_hold_slack, slow and fast, 5 % derate (0 ns) | 0.110 ns (fast) | routed netlist, controller_flow | met |
| controller_route: violations (0) | 0 | routed controller, controller_flow | met |
| controller_power (project row; 50 uW at typical) | 49.73 uW (56.54 uW for 12-bit results, a one-off run outside CI) | routed netlist, activity of 400 conversions and a walk, controller_flow | met |
| DRC (kit deck) and LVS of each drawn block | no violation, every netlist matched (cdac, comparator, ota_refp, ota_refn, bias) | each block's configuration | met |
| area of each drawn block (project rows: comparator 1,500, followers 8,000, bias 800 um2) | comparator 1,272, ota_refp 7,926, ota_refn 7,840, bias 748 um2 | each block's configuration | met |
| full_calibration (stretch, +/-1 step; recorded, not in CI) | +1 and +2 steps (trim codes 17 and 17 against the model's 16 and 15), runs/full_calibration.md; with the 40 uA comparator +1 and 0 (runs/full_calibration_3f18145.md) | extracted core, `make full-calibration` | missed on VREFN2, in signoff/pending |

Every planted fault is caught: a quarter-area Miller capacitor in ota_refp (ota_stability in
ota_refp.toml, on the extraction of the patched layout), a C5 unit
drawn in C4's group (cdac's LVS), the head of the VREFN2 string at half its length, which moves the
VREFN2 window 14 LSB up (the model's sndr), the walk agreeing on > for >= (controller_bench), and the
second conversion of an 11-bit result taking C0 from VH1 instead of VH2 (controller_bench, 57 failures).

Other figures of the same run and of the records: 100 seeds of unit mismatch, comparator offset and
noise give at least 58.1 dB and no reference beyond 0.5 LSB with 2, 4 or 8 pairs, and 6 of 100 seeds
beyond it with 1 pair (runs/model_mc.md, model). The comparator's offset is 1.08 mV sigma over 30
mismatch seeds on its schematic (runs/preamp_sizing.md) and 0.73 mV sigma, mean -0.52 mV, over 30 seeds of
its extraction (runs/comparator_offset.md). In the modes the same 100 seeds give at least 60.02,
60.94 and 60.66 dB in the 11-bit, 12-bit and sub-ranged modes (runs/model_mc.md), and the nominal
model's DNL is -0.062 to +0.625 codes of the 11-bit sums, -0.187 to +1.313 codes of the 12-bit sums and
-0.187 to +1.188 codes of the sub-ranged result, the largest at the C6 transition (runs/model_dnl.md).
doc/datasheet.md has the characteristics and plots.

### The comparator's preamplifier and the model's walk

The model's calibration walk follows the transistors' within one code at every corner (the project row
walk_agreement). Its front end is measured in place (model/params.py): the array samples, every plate
steps to VREFP1 and the comparator is strobed as in a conversion's last decisions, a bisection finds the
plate step at which the decision turns, the model's trip point makes it turn at the same step, and the
top plate's capacitance comes from a 4 LSB step above the turn. The former front end, with a trip point
from the comparator alone and cp from a 0.22 V step that saturates the preamplifier, put the model's turn
30 to 80 uV off and its walk up to two codes off (runs/model_front_end.md, doc/failures.md). With the
kept comparator the transistors' walk ends on the model's codes at tt and ff_hot, and one code above on
VREFN2 at ss_cold. The cold walk of
`make full-calibration` ends one more code above on VREFN2 (runs/full_calibration.md, signoff/pending).

The preamplifier was then chosen from a comparison of four sizings repeated on the corrected model
(design/preamp/, runs/preamp_sizing.md, whose converter runs used the bench of commit f461893, before
the conversions followed cal_done). The 80 uA preamplifier with caps that neutralise its input
pair's gate-drain overlap (t80n) is kept: it is the quietest sizing whose converter bench passes at every
corner with the walk within one code of the model's and whose converter stays under 400 uW at typical
(356 uW with the followers of that time). Its noise is 59.2 uV at tt and 74.7 uV at ff_hot (schematic, comparator_noise), against 83.4 and
108.9 uV for the 40 uA preamplifier, and the 12-bit mode gives 65.05 dB at ff_hot on the model against
64.06 dB. The two 120 uA sizings gain 0.06 to 0.16 dB more and take 405 uW.

### The drawn blocks

![cdac layout](doc/cdac_layout.png)

The core is 78.2 x 104.9 um as drawn (signoff's cdac.area_um2: 8,275 um2, against a budget of 30,000 um2). The 32
units of 5 x 5 um cap_cmim and three dummies lie on a 5 x 7 grid of 8.7 um pitch inside a ring of dummy
units, with C6, C5, C4 and C2 common-centroid. One TopMetal1 sheet over the array joins the top plates,
and the switch row lies below it with the gate pins on the bottom edge. The extraction
(runs/cdac_extraction.md, from layout/weights.py) gives 27.3 fF of TOP wiring to ground, 555 fF of wiring
in all, and each group's weight within 0.062 % of its unit count.

The comparator (24.0 x 53.0 um, 1,272 um2), the followers' amplifiers (103.7 x 76.4 um, 7,926 um2, and
107.1 x 73.2 um, 7,840 um2) and the bias (29.7 x 25.2 um, 748 um2) are drawn with the matching that each
needs: common-centroid input pairs, interdigitated mirrors and loads with dummies, and the comparator's
latch mirrored about its axis with PP and PM routed as mirror images. The followers' caps lie over their
device rows. doc/datasheet.md describes each floorplan, and doc/failures.md what the drawn followers
changed for the kick recovery.

![comparator layout](doc/comparator_layout.png) ![bias layout](doc/bias_layout.png)

![ota_refp layout](doc/ota_refp_layout.png) ![ota_refn layout](doc/ota_refn_layout.png)

### Crossed corners

`make crossed` runs each block's shortest bench at ten crossings of the operating range (ss at 1.08 V
85 C and at 1.32 V 0 C, ff at 1.08 V 0 and 85 C, resistors bcs with ss and wcs with ff, sf and fs at
both supply and temperature ends). runs/crossed.md holds every figure, from the drawn blocks' extractions and the schematics
of the trim ladder and select drivers, with every row met at every crossing in its run at 8c32ec8
(ref_settling at most 118.2 uV, ss at 1.08 V, 85 C). Two blocks were mended in an earlier run there: ota_refn's fold cascode ran in triode at 1.08 V 85 C
(VREFN2 kick error 353 uV), and the VREFP2 trim window kept only 2.72 LSB below the ideal level at ff
with wcs resistors. The slow-device kick recovery binds at 1.08 V 85 C, so it became the project row
ref_settling_slow_crossed.

## Use

Two commands on a fresh machine of this kind (ngspice 45, Verilator, Icarus, Yosys, OpenROAD with
OpenROAD-flow-scripts in $FLOW_HOME, KLayout, Magic, Netgen and the ihp-sg13g2 kit under $PDK_ROOT, as
installed here):

- `make demo`: builds the controller and runs the whole converter at typical on transistors, with the
  drawn blocks from their extractions and the others from their schematics: the block simulations and the model's walk that give the trim answer, the
  transistor walk from the answer + 2 (its trim codes are printed), then, from the first clock edge
  after cal_done, the 16 DC inputs and four of them in 12-bit and in sub-ranged mode (the transistors'
  and the model's codes and results are printed). It takes about 30 minutes of one core (build/demo/
  holds the decks and logs).
- `make test`: what CI runs (`.ci/run` installs pytest, numpy and gdstk first): the gm/ID and switch
  tables, every sizing script, the controller build, the drawn blocks and their extractions (`make
  extract`), the measures' and the other tests, then `signoff run` on each configuration in signoff/.

`make demo-model` converts a -0.5 dBFS sine with the model at typical (model/typical.txt) after the
8-pair cold walk and prints its SNDR, in about 15 seconds (the model runs in Verilator).

Other targets: `make layout` draws build/layout/BLOCK.gds for every drawn block, `make extract` writes
their extractions with each device's fingers merged (build/merged/), and `make layout-png` redraws
doc/BLOCK_layout.png; `make model-params` regenerates model/typical.txt, the controller bench's typical
parameters, from block simulations with the extracted core; `make plots` redraws the datasheet's plots
from the last `signoff run` (it imports matplotlib). Records outside CI, each written to runs/:
`make crossed` (each block's shortest bench at the crossed corners, about 1,000 core-seconds),
`make comparator-offset` (the comparator's offset over 30 mismatch seeds, runs/comparator_offset.md),
`make full-calibration` (the cold walk from code 31 on transistors at typical, about 30 minutes of one
core), `make model-mc` (100 seeds of the model for each walk setting and the modes' spread),
`make model-dnl` (the DNL of each mode at typical), `make model-front-end` (the model's walk against the
transistors' for the front end measured over several steps, runs/model_front_end.md) and
`make preamp-sizing` (every comparator sizing of design/preamp/ in its own copy of the project, about
8 core-hours, runs/preamp_sizing.md).

The project needs the sign-off command `signoff` (installed on this machine kind). Its last line is the
verdict; only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed stands in
signoff/pending, which lists every unmet row with its figure and every part not built yet.

## Layout of the repository

- circuits/: one block a file (cdac, the drawn core; cdac_drv, its select inverters; comparator,
  trim_ladder, ota_refp, ota_refn, bias) and the top level huisarcal.spice.
- layout/: one gdstk script a drawn block (cdac.py, comparator.py, ota_refp.py and ota_refn.py on
  amplifier.py, bias.py), on devices that pcells.py makes from the kit's KLayout PCells and with the
  shapes of draw.py; merge.py merges each device's fingers in Magic's extraction; weights.py reads the
  core's extraction (runs/cdac_extraction.md); png.py draws the pictures.
- rtl/: the controller, its d_cosim wrapper and bit table, its testbench around the model, its reset
  test and the build script.
- model/: the real-number model of the analog side (huisarcal_analog.sv), params.py (its parameters
  from block simulations at a corner), run.py (the controller and the model in one Verilator run),
  mc.py (`make model-mc`), dnl.py (`make model-dnl`), front_end_study.py (`make model-front-end`) and
  typical.txt.
- flow/: the controller through the stock OpenROAD flow (config.mk, constraint.sdc, run.sh), timing at
  the slow and fast corners and power from simulated activity.
- design/: tables.py sweeps the kit's devices in ngspice (build/tables/); size_*.py print each size and
  its reason; preamp/ holds the comparator sizings not kept, kept.txt naming the one in circuits/, and
  compare.py, which runs and reports the sizing comparison.
- benches/: converter.py (the `converter`, `calibration` and full-calibration command benches),
  model.py (the `model` bench), model_run.sv and model_run.vlt (its top level and Verilator
  configuration), the controller's bench and reset
  scripts, crossed.py (`make crossed`) and the decks.
- measure/: code error with one fitted offset, DNL and SNDR, with known-answer tests in tests/.
- signoff/: huisarcal.toml (the whole converter, kind models), one configuration of kind analog for
  each drawn block (cdac, comparator, ota_refp, ota_refn, bias), the locked limits of each and of the
  blocks still to be drawn (copies, unchanged) and the pending list.
- tests/faults/: the planted faults, each a patch that signoff applies to a copy, and the reset test's
  own deliberate bug.
- doc/: datasheet.md with its plots (doc/plots.py), design_review.rst (the review table) and
  failures.md (design failures met).
- runs/: cpu.md (run times, made by runs/cpu_table.py from signoff runs), crossed.md (made by
  benches/crossed.py), cdac_extraction.md (made by layout/weights.py), model_mc.md (model/mc.py),
  model_dnl.md (model/dnl.py), model_front_end.md (model/front_end_study.py), preamp_sizing.md (the
  comparison of preamplifier sizings, made by design/preamp/compare.py) and the full-calibration records
  (benches/converter.py through runs/record.py).
