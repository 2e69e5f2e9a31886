# huisarcal

huisarcal is a 10-bit, 1 MS/s two-step SAR analog-to-digital converter IP for one of the sixteen
readout channels of an intraoral dental X-ray sensor, on IHP SG13G2 (sg13_lv devices, 1.2 V,
1.08 to 1.32 V, 0 to 85 C). Its single-ended input spans 0.35 to 0.95 V (VF = 0.6 V, LSB 0.586 mV).
A coarse pass resolves steps of VF/32 against VREFP1 and VREFN1; a fine pass resolves each coarse step
against two fine references, VREFP2 and VREFN2, one coarse step below the coarse pair. At each wake-up
the controller trims both fine references by bottom-plate-sampling reference calibration: it converts
the coarse-LSB code and the fine reference itself, and walks a 5-bit trim code down from the largest
fine step until the two codes agree.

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

Every figure below is from the schematic (leaf cells as hand-written transistor netlists with estimated
wire loads; nothing is drawn or extracted yet) and was printed by `signoff run signoff/huisarcal.toml`
on 2026-12-20 in a clean clone by `.ci/run` (run times in runs/cpu.md). No figure comes from a model: the real-number model is not built yet.
Worst value over the corners tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, 0 C, resistors and capacitors wcs)
and ff_hot (ff, 1.32 V, 85 C, bcs) unless the row names fewer.

| row (limit) | worst figure | where | status |
|---|---|---|---|
| function_tt: bad codes of 16 after calibration (0) | 0 | converter, tt | met |
| function: bad codes at every corner (0) | 0 at tt, ss_cold and ff_hot | converter | met |
| static_error, after one fitted offset (+/-2 LSB) | +0.94 LSB (code 999 at tt); 0.00 at ss_cold and ff_hot; fitted offsets -1.9, -1.0, -2.0 LSB | converter | met |
| refp2_error after the walk (+/-0.5 LSB) | -0.198 tt, +0.014 ss_cold, -0.060 ff_hot | converter | met |
| refn2_error after the walk (+/-0.5 LSB) | -0.019 tt, -0.244 ss_cold, -0.127 ff_hot | converter | met |
| refp2_error_mismatch, 8 seeds at tt (+/-0.5 LSB) | +0.142 LSB | calibration | met |
| refn2_error_mismatch, 8 seeds at tt (+/-0.5 LSB) | -0.236 LSB | calibration | met |
| power at tt (500 uW) | 305 uW: 255 uW of transistors (VDD and references) + the controller's 50 uW budget | converter, tt | met |
| comparator_noise, estimate from .noise (200 uV rms) | 109 uV (ff_hot) | comparator_noise | met |
| decision_time at ss_cold, 1 mV overdrive (5 ns) | 0.78 ns | comparator_delay | met |
| ref_settling, 25 ns after the largest fine kick (200 uV) | 134 uV (VREFN2, ss_cold), on the schematic array | ref_settling | met on the schematic; the extracted array is pending |
| ota_stability, phase margin (60 deg) | 73.3 deg (ota_refn, maximum array load, ff_hot); DC gain 79.8 dB or more | ota_stability | met |
| bias_startup (5 us) | 0.42 us (ss_cold) | bias_startup | met |
| requests_during_calibration (project row; 0 failures) | 0 | controller_tb (Icarus, ideal array) | met |
| sndr from the model (54 dB) | not measured | model bench not built | pending |
| model_agreement (+/-1 LSB) | not measured | needs the model | pending |
| dnl from the model (stretch, +/-0.5 LSB) | not measured | model bench not built | pending |
| full_calibration (stretch) | not measured | make target not built | pending |
| controller_bench, controller_reset, controller slack and route | not measured | model, reset test and flow not built | pending |

Other figures of the same run: follower power 94.5 / 90.0 uW at tt and 148 / 139 uW at ff_hot (over
the 100 uW budget there); comparator 67 uW at tt; bias 6.4 uW at tt; sweep answers and walk end codes
are in each run's command.log. The controller's Icarus testbench (ideal array) passes 1584 checks,
including walks over comparator offsets of +/-20 LSB, which end within 0.27 LSB.

## Use

Two commands on a fresh machine of this kind (ngspice 45, Verilator, Icarus, KLayout, Magic, Netgen and
the ihp-sg13g2 kit under $PDK_ROOT, as installed here):

- `make demo`: builds the controller and runs the whole converter at typical on transistors, with every
  block from its schematic: the trim search, the calibration walk (its trim codes are printed) and the
  16 DC inputs (their codes are printed). It takes about 12 minutes of one core (build/demo/ holds the
  deck and logs).
- `make test`: what CI runs (`.ci/run` installs pytest, numpy and gdstk first): the gm/ID and switch
  tables, every sizing script, the controller build, the drawn core (`make layout`), the controller's
  Icarus testbench, the measures' tests, then `signoff run` on each configuration in signoff/.

Other targets: `make layout` draws build/layout/cdac.gds, `make layout-png` redraws doc/cdac_layout.png,
and `make crossed` runs each block's shortest bench at the crossed corners (runs/crossed.md, outside CI,
about 1,000 core-seconds).

The project needs the sign-off command `signoff` (installed on this machine kind). Its last line is the
verdict; only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed stands in
signoff/pending, which lists every unmet row with its figure and every part not built yet.

## Layout of the repository

- circuits/: one block a file (cdac, the drawn core; cdac_drv, its select inverters; comparator,
  trim_ladder, ota_refp, ota_refn, bias) and the top level huisarcal.spice.
- layout/: cdac.py draws the core with gdstk on devices that pcells.py makes from the kit's KLayout
  PCells; weights.py reads the extraction (runs/cdac_extraction.md); png.py draws the picture.
- rtl/: the controller, its d_cosim wrapper and bit table, its testbench and build script.
- design/: tables.py sweeps the kit's devices in ngspice (build/tables/); size_*.py print each size and
  its reason.
- benches/: converter.py (the `converter` and `calibration` command benches), crossed.py (`make
  crossed`) and the decks.
- measure/: code error with one fitted offset, DNL and SNDR, with known-answer tests in tests/.
- signoff/: huisarcal.toml (the whole converter, kind models) and cdac.toml (the drawn core, kind
  analog), the locked limits of each (copies, unchanged) and the pending list.
- tests/faults/: the planted faults, each a patch that signoff applies to a copy.
- doc/: design_review.rst (the review table), failures.md (design failures met) and cdac_layout.png.
- runs/: cpu.md (run times, made by runs/cpu_table.py from signoff runs), crossed.md (made by
  benches/crossed.py) and cdac_extraction.md (made by layout/weights.py).
