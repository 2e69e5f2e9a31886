# Design failures met, with cause and fix

Each entry: what failed, where it was seen, its cause, and the fix now in the sources.

## Bench and tool

- **Controller outputs stuck at 0 in the first d_cosim trial.** Seen in a probe deck with a counter.
  Cause: d_cosim maps vector ports MSB first (the first node of the list is the top bit), and the clock
  had landed on the reset bit. Fix: the wrapper rtl/huisarcal_cosim.v has one input and one output
  vector, and rtl/cosim_ports.txt lists each bit with its position; circuits/huisarcal.spice follows it.
- **Trim sweep flat, every trim_start bit read as 1.** Seen in the first converter-bench trial. Cause:
  parameters in braces inside a B-source expression (`{1 - sw}`) evaluated to wrong values (1.0 V added
  to every bit). Fix: the trim search uses no B-sources; the trim_start pins are DC sources that the
  control script alters at each probe.
- **Calibration walk agreed at the first code and later stopped with 'timestep too small'.** Seen when
  the bench ran the sweep, then `alterparam` and `reset`, then a second transient. Cause: after `reset`
  the d_cosim controller does not start afresh with the circuit (a standalone second transient from the
  same deck gave a different, consistent walk and no time-step failure). Fix: the bench runs one
  transient; ngspice stops it at each probe of the trim search (`stop when`), the control script sets
  the next code and then the answer with `alter`, and the transient resumes.

- **Converter bench timed out at ss_cold (45 minutes) before the end of its trim sweep.** Seen in the
  first whole signoff run. Cause: the DC operating point of the whole converter (bistable latches, the
  bias's two states, the controller's outputs read 0 at the operating point so every PMOS tap is on)
  failed at ss_cold; ngspice's transient fallback for it ran for most of the budget. Fix: the bench
  powers up: supply, references, VCM and input ramp from 0 in 100 ns, so the operating point at t = 0
  is all zero, and the bias starts from EN at 150 ns as on silicon (2 us at ss_cold in 18 s).

- **ref_settling's operating point converged only by ngspice's transient fallback** (a signoff note in
  the first whole run: a node may float or be unsettled). Cause: the same DC solve of latches, bias and
  array as above. Fix: the deck powered up from zero like the converter bench; its figures were unchanged
  (7.9 / 53.8 uV at tt, 35.4 / 133.7 uV at ss_cold, 7.7 / 6.1 uV at ff_hot) and the note was gone. With
  the drawn blocks the DC solve converges by gmin stepping at every corner and crossing, and the deck
  starts from it again since its reading needs 0.2 ns steps, which made the 4 us power-up most of its run.

- **cdac's ref_settling row stayed open in its analog configuration.** signoff/cdac.toml listed all seven
  blocks in `cells`, and in kind analog a row passes only when every listed block is drawn, so the row
  was held open although the extracted core met it (130 uV at tt). Fix: the configuration lists cdac
  alone and brings the six other blocks in by `[spice] include` as their schematics with wire loads. The
  row is met there at the three corners and the configuration signs off.

- **.ci/run recorded 0 core-seconds for the whole run.** `times | tail -n 1` ran `times` in the
  pipeline's subshell, which has no children of its own. Fix: `times` writes a file from the script's
  own shell.

## comparator

- **Wrong decisions at +/-1 mV.** A NAND SR latch driven directly by the StrongARM outputs loaded them
  differently with its state. Fix: an inverter on each latch output, then a NOR SR latch.
- **Preamplifier gain about 5.7 instead of 7.** The input pair's output conductance at low drain voltage.
  Fix: wider pair (40/1 um) and longer rppd loads (22.7 kohm).
- **Up to 190 uV of error after a large overdrive.** A 30 uA tail with the first output capacitances did
  not recover in the 31 ns reset. Fix: 40 uA tail and the output capacitance split into a differential
  part and parts to VSS: 18 uV or less at every corner.

- **Scaling the preamplifier for the modes stalled at 74 to 83 uV at ff_hot.** The StrongARM pair's noise
  over the preamplifier's gain, which the latch headroom at ss_cold holds near 6.4, set a floor of 52 to
  55 uV. Fix in the candidates: a latch pair three times wider (W 24 um), 36 uV there
  (runs/preamp_sizing.md).
- **A wider input pair gave its gm back through TOP.** At W 120 and L 0.5 the gate-drain overlap,
  multiplied by the preamplifier's gain, raised the comparator's input capacitance, and the attenuation
  at ff_hot fell from 0.740 to 0.672. Fix in the candidates: L 0.5 for more gm per unit of gate area.
- **The 120 uA preamplifier broke the converter bench at ss_cold.** The model's VREFN2 walk ended at
  trim code 15 and the transistors' at 17 (the same code as with the 40 uA preamplifier), so the warm
  walk from the answer + 2 agreed at its first code, restarted 4 codes higher, ran past the walk budget
  of the bench and delayed every conversion past its sample instant (bad_codes 16). Cause, found on the
  model (runs/model_front_end.md): the model's decision threshold. Its trip point came from the
  comparator alone, driven through 1 kohm in 50 uV steps (it read -25 or -75 uV), and its cp from a
  0.22 V step of TOP that saturates the preamplifier (373 fF at tt against 232 fF for steps of 1 to
  64 LSB). Together they put the model's turn 30 to 80 uV off the turn of the front end in place, with
  TOP floating and the comparator strobed as in a conversion, and the walk's quarter-LSB comparisons move
  a code for such a shift. Once the turn is right, cp changes no end code. Fix: model/params.py measures
  the front end in place (a bisection of sampled plate steps finds the turn, the trip point makes the
  model turn at the same plate step, and cp comes from a 4 LSB step above it), and the converter's
  conversions follow cal_done, so a restarted walk is still read. The model's walk now ends within one
  code of the transistors' for the 40, 80 and 120 uA preamplifiers at every corner. The VREFN2 walk on
  transistors still ends one code above the model's in most cases (not explained).
- **The t120n candidate's converter run at ss_cold stopped on 'timestep too small'** at 35.5 us, in the
  conversions after the walk (runs/preamp_sizing.md). Not fixed: the candidate is not kept, since its
  converter takes 405 uW at typical, and its ss_cold rows stand as 'no value' in the record.

## ota_refp, ota_refn, bias

- **Plain mirror-loaded first stage has no headroom for VREFP2 at ss_cold.** Its input-pair drains would
  sit near 0.57 V while the sources sit near 0.6 V (VDD 1.08 V, input 0.931 V). Fix: a folded-cascode
  first stage (NMOS pair into PMOS fold sources) and a PMOS common-source second stage.
- **An NMOS second stage for VREFN2 reaches only about 29 gm/gds at its 0.33 V output and leaves the fold
  no headroom at ff_hot.** Fix: ota_refn also uses a PMOS second stage (the plan had NMOS).
- **Input pairs of about 120 um^2 miss the 0.5 mV offset budget.** The kit applies 3.9 mV.um (NMOS) and
  2.2 mV.um (PMOS) to each device, so a pair of 120 um^2 alone gives 0.5 mV. Fix: 400 um^2 (refp) and
  200 um^2 (refn) pairs: 0.44 and 0.36 mV sigma in 80 and 60 mismatch samples.
- **A larger output decoupling capacitor slowed the kick recovery** (132 uV at 25 ns against 69 uV with
  a 32 um square): the second stage's current is capped by the power budget. Fix: 0.86 pF on OUT and the
  Miller loop sized for the kick.
- **The kick coupled back into the 25 to 50 kohm ladder tap.** Fix: 2.4 pF on IN; a trim step now settles
  with a 60 to 120 ns time constant, inside the 0.5 us that the benches hold each probe of the
  trim search.
- **Follower power is over its 100 uW budget at ff_hot** (148 uW refp, 139 uW refn; 94.5 and 90.0 uW
  at tt): the constant-gm bias gives 1.44 times the typical current there. Open: the power row is
  judged at typical only, where the converter is within its limit.
- **The bias core leaked 55 nA (tt) to 0.8 uA (ff_hot) with EN low.** Fix: a footer device on the
  resistor branch.
- **Systematic follower error of +0.08 to +0.42 mV**, while the ladder raised each window centre by one
  unit (0.15 mV) for a gain error that proved under 0.03 mV. At the crossed corner ff with wcs resistors
  (1.32 V, 85 C) the VREFP2 window left 2.72 LSB below the ideal level against the 2.8 LSB that a
  3 sigma follower offset and tap error need (runs/crossed.md). Fix: both windows lowered two units,
  taps 113 + T below the coarse reference (design/size_trim_ladder.py), so at least 3.2 LSB remain on
  each side at every corner and crossing.
- **ota_refn's fold cascode went into triode at 1.08 V and 85 C.** The 62 kohm drop of RN held node NA
  so low that XM3C ran at 52 mV of VDS, which raised the follower's offset to +0.55 mV (ss) and
  +0.67 mV (ff) and left 353 uV of VREFN2 error 25 ns after the kick at ss, 1.08 V, 85 C. Fix: RN
  42 kohm (188 uV there). 36 kohm gave 212 uV at ss, 1.32 V, 0 C, because the 25 ns point falls on a
  recovery that rings with a period of about 15 ns, so each value was swept at every corner.
- **The fine references missed 0.2 mV 25 ns after a conversion's own fine-phase edge**: 346 uV (VREFN2)
  and 283 uV (VREFP2) at ss, 1.08 V, 85 C in a whole-converter run with the controller, against 161 uV in
  ref_settling. At E9 the controller applies C1's coarse return with C6's fine trial, so TOP rises about
  9.5 mV while C6 falls VF/32 and C6 draws about twice its own charge from the fine reference. The deck had
  moved C6 alone, with every other plate still, and read one instant. It now drives two conversions as the
  controller does and reads the largest error from 25 ns to the strobe with 0.2 ns steps: 343 and 275 uV
  on the former followers. Two causes in the followers, found in a lumped test (a 20 fC kick into the
  amplifier with its load, IN through 37.5 kohm): the kick on OUT, which is INN, pulled IN through the input
  pair's gate charge, and IN recovers through the tap and CIN in about 100 ns (with IN held ideally the
  same follower read 70 instead of 300 uV); and OUT rang with the loop's inductive output impedance
  against the load (1.7 kohm peak near 40 MHz). Fix: shorter input pairs (ota_refn 100/1 from 100/2,
  ota_refp 80/3 from 80/5), second stages at about 80 uA (ota_refn) and 65 uA (ota_refp) instead of
  45 uA, ota_refn's Miller loop 1.4 pF and 7.4 kohm with 0.4 pF on OUT, and ota_refp's 0.86 pF on OUT
  through 1 kohm. The shorter pairs (240 and 100 um^2) leave 0.36 and 0.38 mV of offset sigma in
  40 mismatch samples of each extracted amplifier at tt, inside the 0.5 mV budget. Tried and dropped
  in the lumped test: more fold current in ota_refp (305 uV at ss, 1.32 V, 0 C), a larger output
  capacitor (a slower tail), and ota_refn zero resistors of 6 kohm or less or of 9 kohm or more (a slow tail
  or a ring whose phase at 25 ns moved with the corner). The cost is about 80 uW more at tt. Drawn with the output sinks as
  2/12 um units, the followers grew to 8,824 and 10,140 um2 (one and two more unit rows); see the next entry.
- **The followers' areas missed their 8,000 um2 budget** (8,114 and 8,517 um2, then 8,824 and 10,140 um2
  with the larger second stages). The unit rows of the output sinks, with their dummies and ties, and in
  ota_refp the row of three caps over the cell set the size. Fix: each output sink is one multi-finger
  device in a row of its own (ota_refn 36/6 um in 12 fingers, the units' W/L at half their area; ota_refp
  52/6 um in 13 fingers), and ota_refp's input capacitor is 1.9 pF (2.4 pF left 5 % less kick error):
  7,926 and 7,840 um2.

## controller

- **The calibration comparison had its sign reversed in a first statement of the walk.** The
  calibration code m grows with the input like dout, so "agree when sum m(B) <= sum m(A)" agrees at
  code 31 at once and sets cal_fail (found with a separate model of the walk). Fix: agree when
  sum m(B) >= sum m(A), the plan's dout(B) >= dout(A).
- **ngspice's d_cosim shim cannot take a port wider than 32 bits:** a single 127-bit output vector failed
  to compile. Fix: the wrapper's outputs are ports of at most 32 bits that together form one vector;
  rtl/build.sh checks their order in the generated header.
- **With the modes the wrapper's outputs came out of order.** The 129-bit vector was first split into four
  32-bit words and a 1-bit word, and Verilator declares ports of 8 bits or fewer ahead of the others, so
  the 1-bit word came first in Vlng.h (caught by build.sh's order check). Fix: five words of 26, 26, 26,
  26 and 25 bits, all in one width class.

## cdac layout

- **LVS found TOP open at the reset switches.** The Metal4 piece of TOP's via stack stopped 0.3 um short
  of its Via4. Fix: the Metal4 piece now covers the via.
- **DRC Cnt.g, 31 errors on single-finger switches.** The gate contact stood 15 nm outside the poly.
  Fix: layout/cdac.py draws a poly pad of +/-0.15 um around each gate contact.
- **TOP had 57 fF to ground in the first array.** TopMetal1 arms ran over a grounded Metal5 shield in the
  gaps between units, and plate and arm fringe landed on it. Without the shield TOP fell to 36 fF, but the
  top plates then fringed onto their neighbours' bottom plates and the group weights spread to 0.16 %.
  Fix: every active bottom plate is grown under one continuous TopMetal1 sheet and the dummies' Metal5 is
  cut back to plates and bridges: 27.3 fF to ground and weights within 0.062 % (runs/cdac_extraction.md),
  at the cost of 2.2 fF a unit between TOP and its own bottom plate, common to every unit.

## Drawn blocks

- **Magic writes every finger as a transistor of its own**, so the extracted followers held 83 and 96
  transistors against 17 and 18 in their schematics, and 16 us of the calibration deck with them took
  46 % more CPU (156 s against 107 s, side by side). Fix: layout/merge.py merges the fingers of each
  device back into one multi-finger device (build/merged/BLOCK.spice), which every configuration names as
  the block's extracted netlist. At a fixed operating point the merged and per-finger netlists give the
  same levels to 10 nV. They are not the same in every capacitance: PSP gives a 4-finger device 7.5 % less
  gate capacitance than four single-finger devices (148 against 160 fF for 40/0.5 um at tt), and the
  comparator's noise estimate at ff_hot reads 85.8 uV on the merged netlist against 80.6 uV on Magic's,
  its decision time 0.221 against 0.224 ns (signoff sim at ff_hot). The merged form is the kit's own
  multi-finger device, as the schematic has it; for units drawn as separate PCells it is slightly
  optimistic in gate capacitance.
- **`signoff extract` returns the project's netlist once a configuration names one**, so the merged
  netlist could not be made from the configuration that uses it. Fix: make extract runs Magic's extraction
  from a copy of each configuration without its extracted key (build/extract/BLOCK.toml).
- **The comparator's noise deck could not run on the extracted comparator.** It built the latch pair's
  noise from the schematic's subcircuit comparator_sapair and named the loads' noise sources by their
  schematic devices, and neither exists in a flat netlist. Fix: the latch share is the .noise of a second,
  strobed comparator with its preamp outputs driven at the evaluation common mode, and the loads' share is
  scaled from probes at PP and PM. In that fixture the latch pair's drains sit near 0.33 V instead of
  VDD, so the latch share reads higher than before (55.1 against 36.2 uV at ff_hot on the schematic) and
  the estimate is pessimistic. A first version read the loads' resistance from the supply current and
  came out 15 to 39 % high: with STROBE low the SR latch sat balanced at VDD/2 and drew 34 uA of crowbar
  current (.nodeset did not move it); the resistance is now read from the copy's gate source.
- **The kick recovery missed with the drawn followers**: 222 and 245 uV against 200 uV at ss, 1.08 V,
  85 C (Magic's per-finger netlists). The routed fold nodes carried 36 to 74 fF against 5 fF of estimates,
  OUT 122 and 134 fF against 10 fF, and in ota_refp OUT coupled 22 fF into TAIL through interdigitated
  sink and tail units, so the loop lost 10 to 17 % of its unity-gain frequency. Fix: a compact floorplan
  with the caps over the device rows, OUT's units apart from TAIL's and shorter fold routes, and the Miller
  zero resistors raised from 8.1 to 9.5 kohm (ota_refp) and 8.8 to 9.6 kohm (ota_refn); 10.5 kohm rang at
  1.32 V, 0 C (208 uV). The worst point then read 197.9 uV on Magic's netlists with the comparator and the
  bias as schematics, and 161 uV on the merged netlists with every drawn block extracted.
- **Shared channel tracks broke DRC** in the compact follower floorplan: a gate and a strip of one net
  landed within 0.45 um on the shared track and drew overlapping vias (Via1 width and space, Metal1
  notch). Fix: one via and a Metal1 bridge.
- **Calibration seed 8 stopped on 'timestep too small'** once the comparator, followers and bias were
  extracted (14.59 us, 1 ns after a falling clock edge, as the walk began; 'cause unrecorded'). The same
  deck stopped the same way with a largest step of 2 or 4 ns, reltol 2e-4, abstol 1e-13, gmin 1e-11 or
  rshunt 1e12, at 14.59 to 18.53 us, always about 1 ns after a falling edge. A largest step of 1 ns and
  the trapezoidal rule both ran it through to the same levels (VREFP2 0.931327 V, VREFN2 0.33119 V), and
  on seed 1 the trapezoidal rule gave the gear method's errors within 0.003 LSB (+0.118 and -0.181
  against +0.116 and -0.183 LSB). A rerun with the trapezoidal rule inside the bench was tried first and
  dropped: signoff voids a run whose output reports an ngspice abort, as it should. Fix: the calibration
  bench's transient takes steps of at most 1 ns. The cause inside the step was not traced. The finer step
  also moved seed 3's VREFN2 error from -0.459 to -0.208 LSB (seeds 1, 2, 4 and 5 within 0.01 LSB), so
  the 5 ns steps were coarser than the walk's quarter-LSB decisions need on some seeds.
- **Calibration seed 5 stopped on 'timestep too small' with the mended followers** (19.47 us, gear with
  1 ns steps, the same in a rerun of its deck). The trapezoidal rule with the same steps ran it through,
  and on the seven other seeds gave the gear method's errors within 0.002 LSB. Fix: the calibration
  bench's transient uses the trapezoidal rule; the converter bench keeps gear.
- **The bias layout failed DRC twice in its bottom band**: the substrate tie's pSD ended 0.2 um from the
  gates of XMIN, XMYD and XMS (pSD.j wants 0.3 um from an NFET gate), and XMS's gate contact sat 0.11 um
  from Activ (Cnt.e wants 0.14 um for a contact on poly). Fix: a narrower tie, the band's devices moved
  up to 0.72 um, and the gate contact raised.
- **ota_refp's input pair broke the kit's latch-up rule LU.b** (every part of an n+ active outside
  NWell within 20 um of a substrate tie) at the far ends of its 20 um fingers, found by a point-wise
  reading of the rule; the signoff drc item passed, as the kit deck's LU.b flags only an n+ active that
  no widened tie touches at all. Cause: the pair row's ties stood only at its ends and in the strap
  under the gates. Fix: a substrate tie between the pair's two halves.

## CPU

- **The calibration bench took 57 % of CI's CPU** (620 to 800 s a seed in the first landing). Its trim
  sweep held each of the 32 codes for 0.4 us, and the run went on to the end of the walk's budget. Fix:
  a bisection of five probes held 0.5 us each in the same transient, and the calibration run stops
  1.6 us after cal_done (about 350 s a seed of ngspice CPU at tt).

- **`make test` took 12,886 core-seconds (3.58 core-hours) in the clean-clone run at 77fb371**, over the
  3 core-hours that fit 120 minutes on a 2-core machine. The modes add about 1,450 core-seconds: the
  model_modes bench (about 250 s a corner), the 12-bit part of the converter's tt transient (16 us of
  60 us), a fifth fault that reruns controller_bench, and the larger controller bench. The rest is the
  machine: the calibration seeds, whose circuits and 10-bit logic did not change, took 459 to 703 s each
  against 345 to 451 s in the runs of the last landing (7,512 core-seconds then), and the same benches
  ran 10 to 45 % faster in an earlier clean-clone run on the same day with a Monte Carlo beside it.
  Not fixed. The model benches spend most of their time in Icarus on the clock-gated controller (a
  Verilator build of the model run is the likely cure), and the block simulations repeat in every
  command bench of a corner.
- **`make test` took 13,724 core-seconds (3.81 core-hours) in the clean-clone run at 4f3082a**, still over
  the 3 core-hours. The model now runs in Verilator and its mode sines share the model bench, so the
  three model runs took 71 to 86 s against 420 to 460 s of model and model_modes before, and the sndr
  fault's reruns shrank alike. The transistor benches grew instead: the 80 uA comparator adds devices and
  faster edges, and the calibration seeds took 595 to 831 s (459 to 703 s at 77fb371), the converter
  1,402 to 1,984 s (1,137 to 1,675 s); the tt transient also converts the four sub-ranged inputs. Two cuts
  were tried and dropped: a shorter start-up hold, probe hold and tail in the calibration bench saved 3 %
  of a seed's CPU side by side, because the idle cycles cost little against the conversions, and it moved
  VREFP2's measured level by 0.02 LSB. Not fixed: the cost is in the transistor conversions (8 seeds of
  12 calibration conversions and 3 corners of 16 to 40), and fewer of them would need a change of the
  locked rows or of the benches' accuracy (reltol).
- **The same code took 7,280 core-seconds (2.02 core-hours) in the clean-clone run at 5ba621e**, on
  another host, with the same figures to the last digit: the calibration seeds took 282 to 390 s (595 to
  831 s at 4f3082a), the converter 694 to 1,202 s (1,402 to 1,984 s) and the flow 476 s of wall time
  (701 s). The budget is met on this host with a third to spare and was missed by a quarter on the other,
  so the margin belongs to the host, not to a cut. Measured here as well: one ref_settling deck takes 34 s
  of CPU alone, 40 s with four copies at once and 47 s with eight, so CI's own parallel runs add up to
  1.4 times. Three cuts were tried on this host and dropped. A profile of the calibration deck's first
  16 us (perf, ngspice's rusage) put 87 % of the CPU in the device models (PSP 57 %, libm 14 %) at
  about 3 iterations a time point. xtrtol 14 or reltol 2e-4 took 3 % of that run's CPU off and a 10 ns
  largest step none (92.4 s against 89.2 to 96.5 s), for a change of the benches' accuracy; the time
  points hardly moved (12,372 to 12,397 against 13,281), which points at the edges' breakpoints rather
  than the error control (not traced further). A looser controller floorplan (utilisation 62 % or 55 % against 70 %) routed in 293
  and 339 s against 322 s, with the same violations at the first iteration, and 607 and 698 CPU seconds
  against 697 (controller power 49.45 and 49.67 uW).
- **With the comparator, followers and bias drawn, `make test` took 9,629 core-seconds (2.67 core-hours)**
  in the clean-clone run at 8642ff9 (27.6 minutes on 8 cores): the merged extractions keep the
  converter near its former cost (772 to 1,308 s), and the calibration seeds' 1 ns steps take 450 to
  638 s against 270 to 573 s with 5 ns steps in the run before. The six configurations' DRC, LVS and
  block benches add about 5 minutes of wall time.

- **`make test` took 14,150 core-seconds (3.93 core-hours) in the clean-clone run at fccfb31**, 43.7 minutes
  on 8 cores, over the 3 core-hour bound. A clean-clone run of d3dd908, the code before the follower mend
  with the same lock, took 13,827 core-seconds (3.84 core-hours) on the same host (runs/cpu_d3dd908.md),
  against 9,629 at 8642ff9 on an earlier host. The mend adds 323 core-seconds: the new ref_settling deck
  (two conversions with 0.2 ns steps) takes 91 to 125 s a run against 58 to 82 s for the former one here,
  and the calibration bench with the trapezoidal rule takes 234 s less over its 8 seeds. Open: no cut
  was made here.
- **`make test` took 16,094 core-seconds (4.47 core-hours) in the clean-clone run at 8c32ec8**, 47.0
  minutes on 8 cores, on 2026-12-24 on a machine of the same kind (whether the same host as fccfb31's run
  is not recorded). Its sources differ from fccfb31's only by a substrate tie in ota_refp, comments, one
  saved vector and a fault patch's context line, and every nominal figure of the converter bench came out
  the same. Against fccfb31 (runs/cpu.md now and as committed in bab8e24): the 8 calibration seeds took
  7,041 s against 5,830, the converter 5,090 s against 4,556, the controller bench 176 s against 145 and
  the DRC of cdac, bias and comparator 1.6 to 2.2 times as long, while the controller flow and the model
  took 3 % less. With the tie Magic names and orders ota_refp's devices differently in its extraction, and
  the calibration seeds' VREFP2 errors moved (-0.171 to +0.217 LSB against -0.295 to +0.181; VREFN2 the
  same), so the mismatch draws are taken to fall on other devices and the walks to take other paths. How
  much of the rest is the host was not measured (no run of both commits side by side); `make crossed`
  after it, with only a one-minute extraction and text editing beside it, took 2,979 s of CPU for the
  same 78 runs that took 1,980 s at fccfb31 (runs/crossed.md). Open: no cut was made.

## model

- **A comparator mismatch seed stopped with 'timestep too small'** (seed 27 of `make model-mc`, at 4.7 us
  on the VCM node). The parameter decks outside signoff ran with ngspice's default trapezoidal method.
  Fix: the typical-corner header of model/params.py carries the same options as signoff's runs
  (method=gear, reltol=1e-4), and a seed that still fails is listed in runs/model_mc.md, never dropped
  silently.
- **The model's parameter reader took a misspelt name for another.** `vhx` was read as `vh0` because
  the index was parsed from whatever followed the prefix. Fix: every name is matched whole, and a name
  given twice leaves another missing, which stops the run.
- **The full-calibration record at 9d8cca4 stopped on 'timestep too small'** at 61.5 us, in the VREFN2
  walk, 1 ns after a falling clock edge (runs/full_calibration_9d8cca4.md). The same walk had ended at
  e4ad006, before the controller's clock gating and the move of cal_req off the clock edge. The bench
  then read the stopped run as a finished one and printed trim codes, because the control script goes
  on after an aborted transient. Fix: converter.py fails on an aborted transient and prints no figure,
  and the full-calibration transient takes steps of at most 2 ns. The rerun at 3f18145 finished, at
  trim codes 17 and 16 (runs/full_calibration_3f18145.md).

- **Under Verilator the model's noise repeated one value.** Verilator 5.046 takes the seed argument of
  $dist_normal as an output only and made the model's seed a fresh local in every process that draws, so
  each draw returned the same 0.446 sigma: an offset, not noise. The walk moved by a code and no check
  failed. Fix: benches/model_run.vlt makes the seed public, which keeps it one shared variable, and a
  noisy model run whose seed never moved stops with an error. Icarus and Verilator then give the same
  walks and codes, byte for byte, in every case compared (sine, ramp, modes, mismatch seeds, rewalks).

## controller power

- **The routed controller drew 254.8 uW at typical against its 50 uW budget.** All 194 flip-flops were
  clocked at every 16 MHz edge (clock tree 56 uW, flip-flops 177 uW). Fix, in four recorded steps
  (77.1, 51.1, 49.4 and 48.1 uW): the taps decoded from the trim registers in place of 64 registers,
  the capacitor levels read from the selects, a Gray-coded cycle count, and 25 latch-based clock gates,
  each open only at the edges where one of its registers changes; CTS without delay insertion or dummy
  loads, and a tree of sg13g2_buf_1. A lockstep simulation against the earlier RTL (6 million cycles
  in Icarus, 60 million in Verilator) found the ports unchanged.
