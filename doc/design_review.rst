huisarcal design review
=======================

The plan (a 10-bit two-step SAR with calibrated fine references) was reviewed by reading and
arithmetic before design work: ordinary operation; limits, errors and mode changes; the budgets. A
second reading of the plan and the specification added cases 7 and 8, a review of the plan for the
drawn core, the model and the controller's views added cases 9 to 11, and a review of the 11- and 12-bit
modes added cases 12 to 15, and a review of the model's front end, the quieter preamplifier and the
capacitor-weight measurement added cases 16 and 17 (the weight measurement's own cases wait for it to be
built), and drawing the comparator, followers and bias answered cases 18 and 19. Each finding below has its
failing case, severity, the fix built, and the run or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix (as built)
     - Covered by
   * - 1
     - Keep rule and code polarity reversed: at VIN = 0.50 V the top plate sits at 1.10 V and stays
       above VCM with C6 on VREFN1, so a rule "keep if the input is above the DAC" returns every trial
       (code 0) or a mirrored transfer (767 for an ideal 256).
     - blocks the design
     - rtl/huisarcal_ctrl.sv keeps a move while the comparator says the top plate is above VCM;
       dout = 1023 - n (n the kept weights, 32 x coarse + fine); calibration compares dout values.
     - converter bench (function_tt, function, static_error: 16 inputs from code 24 to 999);
       controller_bench (rtl/tb_huisarcal_ctrl.sv around the model: every code centre, each code checked
       against the model's equations and within 1 code of the ideal transfer).
   * - 2
     - The walk from the small-step side agrees falsely: with the comparator offset within 1/8 LSB and a
       cold start 3.75 LSB high, A and B both end at the top of their coarse step, the walk stops at
       once, both references stay 3.75 LSB off, and the model gives 49.5 dB.
     - blocks the design
     - Trim code 31 is the largest fine step (lowest VREFP2, VREFN2, trim_ladder taps 113+T units below
       the coarse reference); the walk goes down from it and stops at the first code with
       dout(B) >= dout(A); restart 4 codes higher when the first code agrees; cal_fail at 31 agreeing at
       once or past 0.
     - refp2_error and refn2_error at every corner (converter bench; the nominal comparator's offset is
       the failing case); controller_bench replays the rule on every walk, with offsets of +/-20 LSB,
       zero offset and pre-trim errors of +/-3 LSB (the fault walk_agrees_on_greater.patch fails it);
       the model bench's cold walk at every corner; full_calibration (runs/full_calibration.md).
   * - 3
     - Follower gain and offset use up the trim window: at A0 = 60 dB VREFP2 sits 1.6 LSB low, and with
       tap error and follower offset at 3 sigma a seed needs a tap beyond the window.
     - misses a limit
     - Followers sized for DC gain >= 70 dB at every corner and input pairs for offset sigma <= 0.5 mV
       (design/size_ota_refp.py, size_ota_refn.py); window centres lowered 1 unit (0.25 LSB) below the
       ideal levels, because the followers sit 0.08 to 0.42 mV above their inputs (design/size_trim_ladder.py).
     - ota_stability prints dc_gain_db at each corner; refp2_error_mismatch and refn2_error_mismatch
       (calibration bench, 8 seeds at tt); the window margins of benches/ladder_window.sp at every corner
       and crossing (runs/crossed.md, `make crossed`).
   * - 4
     - The converter bench overruns its CPU budget: a driver on each of 64 tap selects brings the
       netlist to about 385 MOS and the run past signoff's 30-minute limit.
     - risk
     - Tap switches gated directly by the controller's one-hot and one-cold outputs (no tap drivers);
       converter has minutes = 45; each calibration seed finds its own answer in its own session.
     - runs/cpu.md (CPU time of each bench at each corner, device count of the converter netlist).
   * - 5
     - Untrimmed comparator offset clips the ends of the span: 3 mV of offset is 5.1 LSB, and the end
       codes clip.
     - misses a limit on silicon
     - Comparator input pair >= 14 um^2 each for offset sigma <= 1.5 mV (design/size_comparator.py);
       the 16 DC inputs lie from code 24 to 999 (tests/cases/dc_inputs.csv).
     - static_error at every corner; the comparator's offset spread from 30 mismatch seeds
       (runs/model_mc.md) and the span it leaves (doc/datasheet.md).
   * - 6
     - Comparator noise (0.26 LSB rms a decision) decides the quarter-LSB calibration bits: 8 % of
       single-pair walks end beyond 0.5 LSB on silicon; transistor transients cannot show it.
     - misses a limit on silicon
     - cal_avg (1, 2, 4, 8 pairs summed before each comparison) in the controller; transistor benches
       run 1 pair and say so (devices are silent in a transient).
     - controller_bench at cal_avg 1 and 8, with noise; the model bench walks with 8 pairs and the
       .noise estimate at every corner; `make model-mc` gives the final-error spread for 1, 2, 4 and 8
       pairs (runs/model_mc.md). The recorded transistor walk (`make full-calibration`) runs 1 pair.
   * - 7
     - A conversion requested during calibration had no port and, as written, would be served mid-walk
       with VREFP2 up to 3.75 LSB off while dvalid flags it valid.
     - misses a limit
     - Input `start` (level) with a defined sampling instant (start seen at edge X: sampling at the
       falling edge 3.5 cycles later); requests during calibration are held until cal_done; dvalid
       stays low throughout calibration.
     - The project's row requests_during_calibration (controller_bench: the testbench's checks of a
       start request held through the walk and served after cal_done, dvalid low during calibration);
       the converter bench raises start only after the walk's budget.
   * - 8
     - The power row summed only the ngspice sources, leaving out the controller's budgeted 50 uW, so
       it could pass while the converter draws more than 500 uW.
     - misses a limit
     - converter.power_uw adds the controller's 50 uW budget to the transistors' VDD and reference
       power, and the routed controller's own power is held to that budget.
     - power row (converter bench at tt); the project row controller_power (controller_flow).
   * - 9
     - The model has no term for the front end's systematic offset: with no mismatch the transistor
       converter's fitted offsets are -1.9, -1.0 and -2.0 LSB (tt, ss_cold, ff_hot), mostly the charge
       that the top-plate reset gate leaves on TOP when it opens. A model whose only offset is the
       comparator's trip point returns the ideal codes, so model_error_lsb would be +2 at every input at
       ff_hot. The model's top-plate capacitance also left out the comparator's input pair (0.2 pF).
     - misses a limit
     - The model's offset is the front end's, the TOP step when rst_top opens plus the comparator's
       trip point, and its top-plate capacitance includes the comparator's input, both from short
       transients of cdac, cdac_drv and comparator at each corner (model/params.py).
     - model_agreement at every corner (converter bench: the model's code minus the transistors' at the
       16 inputs).
   * - 10
     - CI's CPU does not fit 120 minutes on a 2-core machine: the first landing measured about 9,900
       core-seconds (calibration seeds 5,606, converters 3,754), and the drawn core, the model, the
       faults and the flow add 2,500 to 3,000.
     - risk
     - The trim sweep of the converter and calibration benches is a bisection of five probes in the same
       transient, 0.5 us a probe (about four time constants of the follower input), in place of 32
       codes held 0.4 us each; the calibration bench stops 1.6 us after cal_done. The converter bench
       now takes its answer from the model's walk, so its transient holds no probe at all.
     - runs/cpu.md (core-seconds of every bench at every corner and of the whole run).
   * - 11
     - The model-moving circuit fault was aimed at sndr or dnl, but dnl is a stretch row and gates
       nothing, so a fault aimed at it cannot turn a passing item into a failing one.
     - blocks a check
     - The fault fails spec:sndr: the head of the VREFN2 string at half its length moves the window
       14 LSB up, beyond the trim range.
     - The [[fault]] entry tests/faults/vrefn2_window_head_halved.patch (model bench at every corner).
   * - 12
     - The mode budgets assumed that the shifted conversions interleave perfectly. Each conversion
       carries about 151 uV rms of its own noise (0.26 LSB), as large as the quarter-LSB spacing, so the
       sum acts as an average of N dithered 10-bit conversions: 113 uV of random error in 12-bit mode,
       not 87 uV, and with the fixed C6 weight error and the trimmed reference sawtooth the 12-bit mode
       reaches about 63.5 dB, below a 64 dB row.
     - blocks a row
     - Each mode budgeted as (1/sqrt N) sqrt(q^2/12 + sigma^2) plus the fixed terms; the project rows
       sit about 2 dB under the budgets (59, 61.5 and 59 dB); four preamplifier sizings compared on the
       model's SNDR in each mode before it is drawn. The first comparison kept the 40 uA preamplifier,
       because the quieter ones moved the model's calibration walk against the transistors' by up to two
       codes; with the model's front end corrected (case 17) the 80 uA preamplifier is kept.
     - sndr_11bit, sndr_12bit and sndr_12bit_subranged at every corner (model bench); the sizing
       comparison in runs/preamp_sizing.md.
   * - 13
     - The 12-bit transistor check and the per-mode ramps did not fit CI's CPU: sixteen inputs in
       12-bit mode add 64 us of transient, about 1,300 s at tt, and a 12-bit ramp of 16 hits a code is
       262,144 conversions.
     - risk
     - Four inputs in 12-bit mode at tt only, after the 16 ten-bit conversions of the same transient;
       the mode sines first in a bench of their own, then, with the model in Verilator, in the model bench
       (seconds a corner); per-mode DNL as the recorded target `make model-dnl`.
     - runs/cpu.md (core-seconds of every bench, the whole run under 3 core-hours); runs/model_dnl.md.
   * - 14
     - The 12-bit row's window did not fit its own reference: at a code centre x = c + 1/2 the ideal sum
       is floor(4x + 1/2) = 4c + 2, not 4c, and an offset fitted on 10-bit codes is known only to a
       whole code, so a perfect converter could sit at the edge of a 4-code window.
     - minor
     - Each sum is held to floor(4x + 1/2) after an offset fitted on the sums themselves
       (measure/adc.py sum_error), within 4 codes; the model's sums are held to the transistors' within
       4 codes. The four inputs straddle a code edge (tests/cases/dc_inputs_12bit.csv).
     - function_12bit_tt and model_agreement_12bit (converter bench at tt); known-answer tests of
       ideal_sum and sum_error (tests/test_measure.py).
   * - 15
     - A calibration request in the middle of a result split it: with START held in 12-bit mode and
       cal_req in conversion 2, a request served at the end of the conversion runs the walk between
       conversions 2 and 3, so the sum mixes two trim settings and sampling times up to 0.58 ms apart.
     - minor
     - cal_req waits for the end of the result: the conversions of a result follow each other without
       returning to the idle choice (rtl/huisarcal_ctrl.sv), and only after the last one is a pending
       calibration taken.
     - controller_bench: a cal_req and a mode change at every conversion of 11- and 12-bit results.
   * - 16
     - A reservoir capacitor on each fine reference, meant to absorb the fine kick and let the followers
       run at a third of their current, does not absorb it without a fast loop: the kick charge is 6.6 fC
       on VREFP2 and 13.4 fC on VREFN2, a 0.26 mV step at once on 50 pF, and a loop slow enough to save
       power (tau 0.35 us) recovers 7 % in 25 ns, so ref_settling fails at ss_cold.
     - blocks a row
     - The reservoir is dropped. The followers keep their loops and output capacitors, unchanged.
     - ref_settling and ref_settling_slow_crossed, unchanged (extracted cdac, every corner and the four
       slow-device crossings).
   * - 17
     - The walk gap that blocked the quieter preamplifier is not the kick. With the 120 uA preamplifier
       the model's VREFN2 walk ended at 15 and the transistors' at 17 at ss_cold, so the converter's start
       at the answer + 2 agreed at once, restarted, and every conversion missed its sample instant.
     - blocks a goal
     - The model's front end is measured in place (model/params.py): the array samples, every plate steps
       to VREFP1 and the comparator is strobed as in a conversion's last decisions; a bisection finds the
       plate step at which the decision turns, the trip point makes the model turn there, and cp comes
       from a 4 LSB step above the turn. The former trip point (the comparator alone, 50 uV steps through
       1 kohm) with the former cp put the model's turn 30 to 80 uV off the turn in place, which moved the
       walk by a code; cp alone changes no end code once the turn is right (runs/model_front_end.md). The
       converter's conversions follow cal_done, so a restarted walk is still read. The 80 uA preamplifier
       with neutralising caps is then kept.
     - walk_agreement (converter bench, every corner: the transistors' end codes within one code of the
       model's answer); runs/model_front_end.md (`make model-front-end`); the sizing comparison repeated
       on the corrected model (runs/preamp_sizing.md).
   * - 18
     - The per-block configurations simulated the other blocks without wiring: a block's configuration
       brings the rest of its bench in by [spice] include, and a bare schematic there has neither its
       wire-load estimates nor its extraction.
     - minor
     - Each drawn block's configuration (signoff/BLOCK.toml) lists that block alone and includes the
       other drawn blocks as their extractions with fingers merged (build/merged/, written by
       `make extract` before any signoff run) and the undrawn ones as schematics with their wire loads.
     - The six configurations in signoff/; make extract (Makefile); layout/merge.py with its known-answer
       tests (tests/test_merge.py).
   * - 19
     - ota_stability could not break the loop of a drawn follower: drawn as a follower, OUT and INN are
       one extracted net, and the bench's loop-breaking inductor has nothing to sit between.
     - minor
     - ota_refp and ota_refn are the amplifiers with INN on a pin (VDD VSS IBIAS INP INN OUT); the
       feedback wire is in circuits/huisarcal.spice and the decks.
     - ota_stability on the extracted followers (huisarcal.toml, ota_refp.toml, ota_refn.toml), with the
       quarter-area Miller cap caught there (tests/faults/ota_refp_miller_quarter.patch).
   * - 20
     - ref_settling kicked C6 alone; a conversion's E9 edge (C6's fine trial with C1's coarse return) left
       346 uV at ss, 1.08 V, 85 C.
     - major
     - The deck drives that edge; faster followers.
     - ref_settling, ref_settling_slow_crossed.
