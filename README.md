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
   | cdac: 14,7,4,3,2,1 + C0 units of cap_cmim, bottom-plate      |
   | multiplexers to VIN/VREFP1/VREFP2/VREFN1/VREFN2 (C0: VH0..3),|
   | switch drivers, top-plate reset to VCM                       |---- TOP
   +------^-------------------------------------------------------+     |
          | selects, rst_top                               +-----------v----+
   +------+-----------------------------------------+      | comparator:    |
   | controller rtl/huisarcal_ctrl.sv (d_cosim)     |<-----| preamp +       |
   | conversions, calibration walk, trim decoders   |----->| StrongARM + SR |
   +------------------------------------------------+strobe+----------------+
```

## Results

RESULTS_TABLE

## Use

Two commands on a fresh machine of this kind (ngspice 45, Verilator, Icarus and the ihp-sg13g2 kit
under $PDK_ROOT, as installed here):

- `make demo`: builds the controller and runs the whole converter at typical on transistors: the trim
  sweep, the calibration walk (its trim codes are printed) and the 16 DC inputs (their codes are printed).
- `make test`: what CI runs (`.ci/run` installs the Python packages first): the gm/ID and switch tables,
  every sizing script, the controller build and its Icarus testbench, the measures' tests, then
  `signoff run` on each configuration in signoff/.

The project needs the sign-off command `signoff` (installed on this machine kind). Its last line is the
verdict; only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed stands in
signoff/pending, which lists every unmet row with its figure and every part not built yet.

## Layout of the repository

- circuits/: one block a file (cdac with sample_switches, comparator, trim_ladder, ota_refp, ota_refn,
  bias) and the top level huisarcal.spice.
- rtl/: the controller, its d_cosim wrapper and bit table, its testbench and build script.
- design/: tables.py sweeps the kit's devices in ngspice (build/tables/); size_*.py print each size and
  its reason.
- benches/: converter.py (the `converter` and `calibration` command benches) and the decks.
- measure/: code error with one fitted offset, DNL and SNDR, with known-answer tests in tests/.
- signoff/: the configuration, the locked limits (a copy, unchanged) and the pending list.
- doc/: design_review.rst (the review table), failures.md (design failures met), runs/ (CPU times).
