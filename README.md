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

The core (cdac: the 32 units, their bottom-plate switches and the top-plate reset gate) is drawn by
layout/cdac.py and extracted (capacitance only); every other block is a hand-written transistor netlist
with estimated wire loads (schematic). The real-number model (model/huisarcal_analog.sv) takes its
parameters from block simulations at the same corner, with the extracted core. Every figure below was
printed by `signoff run` on signoff/huisarcal.toml and signoff/cdac.toml in a clean clone by `.ci/run`
on 2026-12-20, at commit CI_COMMIT: CI_MINUTES minutes on 8 cores and CI_CORE_SECONDS core-seconds in all
(run times in runs/cpu.md). Worst value over the corners tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, 0 C,
resistors and capacitors wcs) and ff_hot (ff, 1.32 V, 85 C, bcs) unless the row names fewer.

RESULTS_TABLE

### The drawn core

![cdac layout](doc/cdac_layout.png)

78.2 x 104.9 um as drawn (signoff's cdac.area_um2: 8,275 um2, against a budget of 30,000 um2). The 32
units of 5 x 5 um cap_cmim and three dummies lie on a 5 x 7 grid of 8.7 um pitch inside a ring of dummy
units, with C6, C5, C4 and C2 common-centroid. One TopMetal1 sheet over the array joins the top plates,
and the switch row lies below it with the gate pins on the bottom edge. The extraction
(runs/cdac_extraction.md, from layout/weights.py) gives 27.3 fF of TOP wiring to ground, 555 fF of wiring
in all, and each group's weight within 0.062 % of its unit count.

### Crossed corners

`make crossed` runs each block's shortest bench at ten crossings of the operating range (ss at 1.08 V
85 C and at 1.32 V 0 C, ff at 1.08 V 0 and 85 C, resistors bcs with ss and wcs with ff, sf and fs at
both supply and temperature ends). runs/crossed.md holds every figure, from the schematics and the
extracted core. Two blocks were mended there: ota_refn's fold cascode ran in triode at 1.08 V 85 C
(VREFN2 kick error 353 uV), and the VREFP2 trim window kept only 2.72 LSB below the ideal level at ff
with wcs resistors. The slow-device kick recovery binds at 1.08 V 85 C, so it became the project row
ref_settling_slow_crossed.

## Use

Two commands on a fresh machine of this kind (ngspice 45, Verilator, Icarus, KLayout, Magic, Netgen and
the ihp-sg13g2 kit under $PDK_ROOT, as installed here):

- `make demo`: builds the controller and runs the whole converter at typical on transistors, with every
  block from its schematic: the trim search, the calibration walk (its trim codes are printed) and the
  16 DC inputs (their codes are printed). It takes about 10 minutes of one core (build/demo/ holds the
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
