# huisarcal datasheet

huisarcal is a 10-bit, 1 MS/s two-step SAR analog-to-digital converter for one of the sixteen readout
channels of an intraoral dental X-ray sensor, on IHP SG13G2 with sg13_lv devices at 1.2 V. The
single-ended input spans VREFN1 to VREFP1 (0.35 to 0.95 V, VF = 0.6 V, 1 LSB = 0.586 mV). The same array
also gives 11- and 12-bit results by pseudo-multiple sampling, and a 12-bit result from one sub-ranged
conversion.

A redundant array of 32 cap_cmim units, weighted 14, 7, 4, 3, 2, 1 plus C0, samples the input on its
bottom plates. A coarse pass resolves steps of VF/32 by moving C6 to C1 from VREFP1 to VREFN1. A fine
pass then resolves the last coarse step by moving the same capacitors one level down, from VREFP1 to
VREFP2 or from VREFN1 to VREFN2. VREFP2 and VREFN2 lie one coarse step (VF/32) below VREFP1 and VREFN1,
so each fine move is worth 1/32 of its coarse move. A resistively loaded preamplifier and a StrongARM
latch compare the top plate with VCM.

The coarse-to-fine gain sets the linearity, so both fine references are trimmed at each wake-up. An
rppd ladder gives each reference 32 taps of 0.25 LSB, and a Miller follower buffers each tap. The
controller trims each reference by bottom-plate-sampling calibration: it converts the coarse-LSB code
with the coarse references, converts the fine reference sampled on every bottom plate, and walks the
trim code down from the largest fine step until the second code is no lower than the first.

```
             VREFP1 VREFN1                                 VCM
               |      |                                      |
   +-----------+------+------------+                         |
   | trim_ladder (rppd, 2 x 32 taps)|--VH0..VH3------+        |
   +------+----------------+-------+                |        |
          | VTP            | VTN                    |        |
     +----v----+      +----v----+                   |        |
     | ota_refp|      | ota_refn|  <-- bias (constant-gm, EN)
     +----+----+      +----+----+                   |        |
          | VREFP2         | VREFN2                 |        |
   +------v----------------v------------------------v--------v---+
   | cdac: 14, 7, 4, 3, 2, 1 + C0 units, bottom-plate switches to |
   | VIN, VREFP1, VREFP2, VREFN1, VREFN2 (C0: VH0..VH3),          |
   | top-plate reset to VCM                                       |---- TOP
   +------^-------------------------------------------------------+     |
          | switch gates                                           |
   +------+-----------------------------------------+              |
   | cdac_drv: select inverters                     |      +-------v--------+
   +------^-----------------------------------------+      | comparator:    |
          | selects, rst_top                               | preamp +       |
   +------+-----------------------------------------+      | StrongARM + SR |
   | controller huisarcal_ctrl                      |<-----|                |
   | conversions, calibration walk, trim decoders   |----->|                |
   +------------------------------------------------+strobe+----------------+
```

## Pins

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.2 V (1.08 to 1.32 V) and ground |
| VIN | analog in | input, 0.35 to 0.95 V, sampled on the bottom plates |
| VREFP1, VREFN1 | analog in | coarse references, 0.95 V and 0.35 V, low impedance (the benches use 50 ohm and 100 pF) |
| VCM | analog in | top-plate reset and comparator reference, 0.65 V |
| CLK | in | 16 MHz, 50 % duty cycle |
| RST_N | in | asynchronous reset, active low; release it synchronously to CLK |
| EN | in | enables the bias and the controller |
| START | in | conversion request, a level |
| CAL_REQ | in | calibration request, taken on a rising level |
| CAL_WARM | in | 1: walk from the stored trim codes + 2; 0: walk from code 31 |
| CAL_AVG1, CAL_AVG0 | in | pairs summed before each walk comparison: 1, 2, 4, 8 for 0 to 3 |
| MODE1, MODE0 | in | result mode, read as a result starts: 0 10-bit, 1 11-bit, 2 12-bit, 3 12-bit sub-ranged |
| TSP4..TSP0, TSN4..TSN0 | in | stored trim codes of VREFP2 and VREFN2 (warm start, and the codes used before any calibration) |
| D11..D0 | out | result, right-aligned (a 10-bit result in D9..D0 with D11 and D10 low); it holds until the next result |
| DVALID | out | high for one cycle when a result is delivered |
| CAL_DONE | out | high once a calibration has finished |
| CAL_FAIL | out | a walk reached an end of the trim range; the code stays at that end |
| BUSY | out | calibration in progress |
| TRP4..TRP0, TRN4..TRN0 | out | trim codes in use, to be stored for the next warm start |

## Operation

### Conversion

A conversion takes 16 clock cycles. E0 is the rising edge that starts it, and cycle k lies between Ek
and Ek+1.

| cycles | action |
|---|---|
| 0 to 2 | every bottom plate tracks VIN, the top plate is held at VCM |
| falling edge in cycle 2 | the top-plate reset opens: the sampling instant |
| 3 to 14 | one decision a cycle: coarse on C6 to C1, then fine on C6 to C1; the comparator is strobed in the second half of each cycle and read at the next rising edge |
| 15 | D11..D0 registered at E15, DVALID high for this cycle, plates back to VREFP1 |

A coarse trial moves a capacitor from VREFP1 to VREFN1, and a fine trial moves it one level down. A
trial is kept while the comparator finds the top plate above VCM. With K and F the kept coarse and fine
weights, n = 32 K + F (at most 1023) and the code is 1023 - n. In 10-bit mode C0 stays on VREFP1
throughout.

START is a level sampled at each rising edge at which the plates are idle. Seen high at edge X, it
starts a result at X + 1, whose first sampling instant is 3.5 cycles after X (219 ns). Held high, START
gives back-to-back results, at 1 MS/s in 10-bit mode.

### Modes

MODE1 and MODE0 are read at the edge that starts a result, so a change during a result takes effect at
the next one. In the 11- and 12-bit modes a result is the sum of N ordinary conversions of the same
input, each sampled afresh. C0 tracks VIN like the other capacitors, and in the 12 decisions of
conversion k it rests on its own VH level instead of VREFP1. A C0 level dV below VREFP1 moves the input
up by dV/32, so VH0 to VH3 (VF/256, 3 VF/256, 5 VF/256 and 7 VF/256 below VREFP1) shift it by 1/8, 3/8,
5/8 and 7/8 LSB. The sub-ranged mode makes one 18-cycle conversion of the input with the two extra C0
decisions of a calibration conversion.

| mode | conversions of a result | C0 in the decisions | result | cycles a result | rate at 16 MHz |
|---|---|---|---|---|---|
| 0, 10-bit | 1 | VREFP1 | 1023 - n, 0 to 1023 | 16 | 1 MS/s |
| 1, 11-bit | 2 | VH0, then VH2 | sum of the two codes, 0 to 2046 | 32 | 500 kS/s |
| 2, 12-bit | 4 | VH0, VH1, VH2, VH3 | sum of the four codes, 0 to 4092 | 64 | 250 kS/s |
| 3, 12-bit sub-ranged | 1 | VH0, then VH2 and VH3 or VH1 | 4 (1023 - n) + 3 - (2 b12 + b13), 0 to 4095 | 18 | 889 kS/s |

For an ideal converter, with x the input in LSB above VREFN1, the 10-bit code is floor(x), the 11-bit
sum floor(2x + 1/4), and the 12-bit sum and the sub-ranged result floor(4x + 1/2). Every conversion
samples again, so kT/C and comparator noise fall by the square root of N in the sums, while a DNL error
of e LSB in the 10-bit transfer becomes about 4e codes in 12-bit mode. The sub-ranged mode adds
resolution without averaging.

The conversions of a result follow each other without a request. Seen high at edge X, START gives
sampling instants at X + 3.5, X + 19.5, X + 35.5 and X + 51.5 cycles in 12-bit mode, and DVALID rises at
X + 16 N, in cycle 15 of the last conversion (X + 32 in 11-bit mode, X + 64 in 12-bit mode). A
sub-ranged result is valid at X + 18, in cycle 17. DVALID pulses once a result, and D11..D0 hold the
result until the next one. A calibration request during a result waits for its end, so no sum mixes
two trim settings.

Every shift is upward, so inputs within 7/8 LSB of VREFP1 clip in the last conversions of a sum: the
11-bit sums stop at 2046 and the 12-bit sums at 4092. That is less than the span a 3 sigma comparator
offset already gives up, so no conversion is spent to recover it.

| mode | result | rate | code edges of an ideal converter, LSB above VREFN1 | SNDR, worst corner | DNL at tt, no mismatch |
|---|---|---|---|---|---|
| 10-bit | 0 to 1023 | 1 MS/s | 1 to 1023 | 59.60 dB, ff_hot (model, model) | -0.062 to +0.313 LSB (model, model) |
| 11-bit | 0 to 2046 | 500 kS/s | 3/8 to 1022 7/8, every 1/2 | 62.57 dB, ff_hot (model, model) | -0.062 to +0.625 codes (model, runs/model_dnl.md) |
| 12-bit | 0 to 4092 | 250 kS/s | 1/8 to 1022 7/8, every 1/4 | 65.23 dB, ff_hot (model, model) | -0.187 to +1.313 codes (model, runs/model_dnl.md) |
| 12-bit sub-ranged | 0 to 4095 | 889 kS/s | 1/8 to 1023 5/8, every 1/4 | 63.87 dB, ff_hot (model, model) | -0.187 to +1.188 codes (model, runs/model_dnl.md) |

The SNDR figures are from the `signoff run` named under the electrical characteristics. The DNL of every
mode is largest at the C6 transition, where a DNL error of e LSB in the 10-bit transfer becomes about 2e
codes of the 11-bit sums and 4e codes of the 12-bit results. The front end's offset of about -0.9 LSB moves
every edge by the same amount in every mode.

### Calibration

A rising level on CAL_REQ requests one calibration. The request is remembered and is taken when the
plates are idle, ahead of START. BUSY rises, CAL_DONE and CAL_FAIL fall, and CAL_WARM and CAL_AVG are
read. After 96 idle cycles, in which the followers settle on the first trim code, the walk converts
pairs of calibration conversions of 18 cycles each:

| conversion | walk | bottom plates while tracking | equivalent input |
|---|---|---|---|
| A | VREFP2 | C6 to C2 and C0 on VREFP1, C1 on VREFN1 | VREFP1 - VF/32 |
| B | VREFP2 | cycle 0 on VREFP1, cycles 1 and 2 every plate on VREFP2 | VREFP2 |
| C | VREFN2 | C6 to C1 on VREFN1, C0 on VREFP1 | VREFN1 + VF/32 |
| D | VREFN2 | cycle 0 C6 to C2 on VREFN1, C1 and C0 on VREFP1, then C6 to C2 on VREFN2, C1 and C0 on VREFP2 | VREFN2 + (VREFP2 - VREFN2)/16 |

In a calibration conversion C0 moves to VH0 at E3 and two more decisions on C0 (VH2, then VH3 or VH1)
add quarter-LSB resolution, so each conversion gives a 12-bit code m = 4 (1023 - n) + 3 - (2 b12 + b13).

The VREFP2 walk starts at trim code 31 (cold) or at the stored code + 2 (warm, at most 31). At each
code it sums m over P pairs of A and B (P = 1, 2, 4 or 8) and agrees when the B sum is at least the A
sum. The walk stops at the first code that agrees. If the first code of a run agrees, the walk restarts
4 codes higher. CAL_FAIL is set when code 31 agrees at once or code 0 does not agree, and the code
stays at that end. The VREFN2 walk follows with C and D. CAL_DONE then rises and BUSY falls. DVALID
stays low during calibration, and a START seen during it is served after CAL_DONE rises.

Calibration time at 16 MHz, from the walk rule (96 + 2 x codes x P x 36 cycles) for walks that end at
code 16, within a code of where the model's and the transistors' walks end at typical:

| start | P = 1 | P = 2 | P = 4 | P = 8 |
|---|---|---|---|---|
| cold (16 codes a reference from 31) | 78 us | 150 us | 294 us | 582 us |
| warm (3 codes a reference from stored + 2) | 19.5 us | 33 us | 60 us | 114 us |

The silicon default is P = 8, because comparator noise decides the quarter-LSB steps (runs/model_mc.md).

A warm start moves each trim code two steps just before the first pair of its walk. At tt on transistors
VREFN2 agreed at code 17 when the cold walk came down from 18, but not when 17 was the first code of a
warm walk, which then ended at 16 (runs/full_calibration.md and the converter bench), so the two starts
can end a code apart. VREFN2 then sat -0.307 and -0.058 LSB from its ideal level.

### Enable and reset

With EN low no result or calibration starts, and one in progress is abandoned at the next rising
edge (plates idle, no DVALID). An abandoned result leaves nothing behind, and the next one starts its
sum afresh. An abandoned calibration leaves CAL_DONE low and stays requested, so it
runs again from the start once EN rises. After EN rises, results are valid once the fine references
have settled. The 96 idle cycles that open a calibration provide this, and a result started without a
calibration must wait as long. While CAL_DONE is low and no calibration runs, the trim codes follow TSP
and TSN. They are taken in the last cycle of every conversion, so TSP and TSN must change only
between results, or an 11- or 12-bit result taken before the first calibration mixes two trim codes.

After reset the plates are idle on VREFP1, the top-plate reset is closed, D11..D0 are 0, DVALID,
CAL_DONE, CAL_FAIL and BUSY are low, and the trim codes are 16 until the first rising edge, after which
they follow TSP and TSN.

### Clocking

Every register of the controller is clocked on the rising edge of CLK except one falling-edge register,
which sets the sampling instant. The 120 flip-flops sit behind 26 latch-based clock gates
(sg13g2_lgcp_1), each open only at the edges where one of its registers changes, and every gate is open
while RST_N is low. A result keeps its conversion count and partial sum in two registers of the walk,
which are idle outside calibration. The comparator strobe is ~CLK gated by a rising-edge register, so it
cannot glitch. The tap selects are decoded from the trim registers, which change only in idle cycles.

## Electrical characteristics

Minimum, typical and maximum are taken over the corners tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, 0 C,
resistors and capacitors wcs) and ff_hot (ff, 1.32 V, 85 C, bcs); typical is tt. Every figure comes from
the `signoff run` of `.ci/run` at commit 8c32ec8 unless the row names a record in runs/. The source
says what was simulated: the model (model/huisarcal_analog.sv with block figures from the same corner),
the schematic (transistor netlists with estimated wire loads) or extracted (the drawn cdac, comparator,
followers and bias from their extractions with each device's fingers merged, and trim_ladder and
cdac_drv as schematics).

| parameter | min | typ | max | unit | source, bench or record |
|---|---|---|---|---|---|
| resolution | | 10 | | bits | 11 and 12 in the modes |
| conversion rate (16 MHz clock, 16 cycles) | | 1 | | MS/s | 500, 250 and 889 kS/s in the modes |
| input range, VREFN1 to VREFP1 | 0.35 | | 0.95 | V | |
| SNDR, -0.5 dBFS, 4096 points, after the 8-pair walk | 59.60 | 60.02 | 60.27 | dB | model, model |
| SNDR with unit mismatch, comparator offset and noise, 100 seeds at tt | 58.20 | 59.76 (median) | | dB | model, runs/model_mc.md (8 pairs) |
| DNL, no mismatch | -0.125 | | +0.313 | LSB | model, model (16 hits a code) |
| SNDR, 11-bit mode, -0.5 dBFS, 4096 results | 62.57 | 63.47 | 63.95 | dB | model, model |
| SNDR, 12-bit mode | 65.23 | 65.71 | 66.06 | dB | model, model |
| SNDR, 12-bit sub-ranged mode | 63.87 | 65.00 | 65.58 | dB | model, model |
| SNDR in the 11-bit, 12-bit and sub-ranged modes with unit mismatch, comparator offset and noise, 100 seeds at tt | 60.02, 60.94, 60.66 | 62.94, 64.80, 64.20 (median) | | dB | model, runs/model_mc.md |
| DNL of the 11-bit sums at tt, no mismatch | -0.062 | | +0.625 | codes | model, runs/model_dnl.md |
| DNL of the 12-bit sums at tt, no mismatch | -0.187 | | +1.313 | codes | model, runs/model_dnl.md |
| DNL of the sub-ranged mode at tt, no mismatch | -0.187 | | +1.188 | codes | model, runs/model_dnl.md |
| DNL of the 12-bit sums with unit mismatch, 20 seeds at tt (5 hits a code) | -1.000 | | +3.600 | codes | model, runs/model_mc.md |
| 12-bit sums at 4 inputs against floor(4x + 1/2), one fitted offset removed, tt | -0.25 | | +0.75 | codes | extracted, converter |
| sub-ranged results at the same 4 inputs against floor(4x + 1/2), one fitted offset removed, tt | -0.25 | | +0.75 | codes | extracted, converter |
| model sum minus transistor sum, 4 inputs in 12-bit mode, tt | 0 | | 0 | codes | model and extracted, converter |
| model result minus transistor result, 4 inputs in sub-ranged mode, tt | 0 | | 0 | codes | model and extracted, converter |
| DNL with unit mismatch, 100 seeds at tt | -1.000 | | +1.001 | LSB | model, runs/model_mc.md |
| static error at 16 inputs after calibration, one fitted offset removed | -0.06 | 0.00 | +0.94 | LSB | extracted, converter |
| fitted offset (at tt and ff_hot every code is its ideal code minus 1) | -1.00 | -1.00 | -0.94 | LSB | extracted, converter |
| model code minus transistor code, 16 inputs | -1 | 0 | 0 | LSB | model and extracted, converter |
| transistors' trim code minus the model's answer, each reference | 0 | 0 | +1 | codes | model and extracted, converter |
| VREFP2 after the walk, against VREFP1 - VF/32 | -0.017 | +0.022 | +0.037 | LSB | extracted, converter |
| VREFN2 after the walk, against VREFN1 - VF/32 | -0.319 | -0.086 | -0.086 | LSB | extracted, converter |
| VREFP2 after the walk, 8 mismatch seeds at tt | -0.171 | | +0.217 | LSB | extracted, calibration |
| VREFN2 after the walk, 8 mismatch seeds at tt | -0.423 | | +0.012 | LSB | extracted, calibration |
| fine-reference error from 25 ns after a conversion's fine-phase edge (C6's fine trial with C1's coarse return) until the strobe | | 76 | 118 | uV | extracted, ref_settling (max: ss at 1.08 V, 85 C) |
| follower phase margin | 75.5 | 77.8 | | deg | extracted, ota_stability (ota_refn at full array load) |
| comparator noise, rms at the input (estimate from .noise) | 52.7 | 61.0 | 85.8 | uV | extracted, comparator_noise (latch share pessimistic) |
| comparator decision time, 1 mV overdrive, ss_cold | | | 0.60 | ns | extracted, comparator_delay |
| comparator offset, sigma at its input, 30 seeds at tt | | 0.73 | | mV | extracted, runs/comparator_offset.md (mean -0.52 mV; 1.08 mV on the schematic, runs/model_mc.md) |
| comparator power, strobed every 16 MHz cycle | 100.5 | 121.0 | 144.5 | uW | schematic, comparator_delay in runs/preamp_sizing.md |
| front-end offset at the input, no mismatch | -0.79 | -0.79 | -0.71 | LSB | extracted, model bench's block simulations (front end in place) |
| bias start-up from EN | 0.24 | 0.31 | 0.42 | us | extracted, bias_startup |
| power at 1 MS/s, transistors and the controller's 50 uW budget | 311.7 | 438.8 | 658.9 | uW | extracted, converter |
| controller power at typical, routed, 10-bit conversions | | 49.73 | | uW | routed netlist, controller_flow |
| controller power at typical, routed, 12-bit results | | 56.54 | | uW | routed netlist, a one-off run of flow/activity_tb.sv with +mode=2 (not in CI) |
| controller setup and hold slack, slow and fast, 5 % derate | 0.110 | | | ns | routed netlist, controller_flow |

Noise figures are estimates from .noise, because ngspice has no periodic noise analysis and its
devices are silent in a transient. The transistor benches run without mismatch and without noise, so
their walks and conversions repeat exactly, and the mismatch seeds run the walk only.

### Power

At 1 MS/s and typical, from the converter bench (VDD and the bench references, extracted) and the
stock flow (controller):

| block | power | source |
|---|---|---|
| bias, trim ladder and both followers, static | 274.4 uW | extracted bias and followers, the model bench's reference tables at tt |
| comparator, select drivers and array switching | 114.4 uW | extracted, converter (the rest of the transistors' 388.8 uW); the comparator alone takes 121.0 uW in comparator_delay with its own bias diode and a strobe every cycle (runs/preamp_sizing.md) |
| controller, routed, at typical | 49.7 uW | routed netlist, controller_flow |
| total with the controller's 50 uW budget | 438.8 uW | converter, the power row |

### Input span after comparator offset

The comparator's offset is not trimmed, and is removed with the rest of the front end's offset as one
fitted offset. At tt the array's attenuation for the last decisions is 1295.4 / (1295.4 + 136.3) = 0.905
(the top plate's capacitance to ground from a 4 LSB step, model/params.py, on the extracted blocks), so
the comparator's 0.73 mV sigma (30 mismatch seeds of its extraction, runs/comparator_offset.md) is
0.81 mV, or 1.38 LSB, at the input, and 3 sigma is 4.1 LSB. With the front end's own offset of -0.71 to
-0.79 LSB over the corners, a part at 3 sigma loses at most 4.9 LSB at the bottom of the range and 3.4 LSB
at the top. The span that every such part converts without clipping is therefore 0.353 to 0.948 V (codes 5
to 1020 of an ideal converter). The seeds' mean offset of -0.52 mV is not in this sum. The
16 DC inputs of the converter bench lie from code 24 to 999, inside it.

## Layout

The array, its bottom-plate switches and the top-plate reset gate (cell cdac) are drawn by
layout/cdac.py: 78.2 x 104.9 um, with 32 units of 5 x 5 um and three dummies on a 5 x 7 grid inside a
ring of dummy units. C6, C5, C4 and C2 are placed common-centroid, one TopMetal1 sheet joins the top
plates, and the gate pins lie on the bottom edge. The kit's DRC deck finds no violation and LVS matches
78 devices and 59 ports. The extraction gives 27.3 fF of TOP wiring to ground and every group's weight
within 0.062 % of its unit count (runs/cdac_extraction.md).

The comparator (layout/comparator.py) is 24.0 x 53.0 um (1,272 um2). The preamplifier's input pair is two
abutted 8-finger devices wired AAAA BBBB | BBBB AAAA about one shared tail diffusion, with poly dummy
stripes at both ends. The bent rppd loads sit in a row of dummy, R2, R1, dummy, drawn as mirror images.
The StrongARM pair and latch are mirrored about the cell's axis, and PP and PM run as mirror-image Metal3
trunks on either side of it. The caps lie on Metal5 and TopMetal1 over the devices (XC4 and XC5 over the
pair, XC1 over the loads, XC2 and XC3 over the latch), and the SR latch and inverters sit at the output end.

The followers' amplifiers (layout/ota_refp.py and layout/ota_refn.py, on layout/amplifier.py) are
103.7 x 76.4 um (7,926 um2) and 107.1 x 73.2 um (7,840 um2), inside their 8,000 um2 budget. The output
sink is one multi-finger device in the bottom row. The input pairs are common-centroid and the fold
sources, sinks and mirrors interdigitated with dummies. ota_refp's pair has a substrate tie between its
two halves, as its 20 um fingers would otherwise lie more than 20 um from a tie at their far ends (the
kit's latch-up rule LU.b). The three caps (input, Miller and output) lie on Metal5 and TopMetal1 over
the device rows, which route in Metal1 to Metal3 only; drawn beside the rows they took 14,300 um2. The
long rppd are bent into stripes.

The bias cell (layout/bias.py) is 29.7 x 25.2 um (748 um2). The beta-multiplier pair sits in one row as
dummy, B B, A, B B, dummy, so that XMN1 lies on XMN2's centroid. Above it the PMOS mirror and its 4:1:1
outputs share one row of source-sharing pairs with dummies at both ends, and the resistor is bent into
six stripes beside the NMOS row.

Each drawn block has its own configuration (signoff/BLOCK.toml), in which DRC, LVS and its own row are
judged on its extracted netlist with the other blocks brought in as their extracted netlists where drawn.
Magic writes every finger as a transistor of its own, so each extraction is simulated with the fingers
of each device merged back into one multi-finger device (layout/merge.py), as the schematic has them.

![cdac layout](cdac_layout.png)

![comparator layout](comparator_layout.png)

![bias layout](bias_layout.png)

![ota_refp layout](ota_refp_layout.png)

![ota_refn layout](ota_refn_layout.png)

## Plots

Made by doc/plots.py from the `signoff run` of commit 8c32ec8.

![VREFP2 and VREFN2 against trim code](trim_tables.png)

The fine references against their ideal levels over the 32 trim codes at the three corners, from the
model bench's block simulations (extracted followers, the ladder's schematic). Each step is 0.25 LSB, and the
ideal level lies inside the range at every corner.

![model spectrum and DNL](model_tt.png)

The model at tt after the 8-pair cold walk: the spectrum of the -0.5 dBFS sine with noise, and the DNL
of the 16-hit ramp without noise. The DNL steps of 1/16 LSB are the ramp's resolution, and the largest
spike is the C6 transition at code 575.

![reference kick settling](ref_kick.png)

The fine references after a conversion's E9 edge, C6's fine trial with C1's coarse return, into the
extracted array (ref_settling), against their level just before the edge. The grey band is the window
from 25 ns to the strobe in which the error is read, and the grey lines are its 0.2 mV limit.

![16-input transfer](transfer.png)

Code minus ideal code at the 16 DC inputs after calibration, on transistors with the extracted core and
from the model, at the three corners. At tt and ff_hot every code is its ideal code minus 1, the front
end's offset. At ss_cold the front end's offset is -0.73 LSB, so the code centres sit near a code edge
and one input (100) converts one code higher on transistors than in the model.
