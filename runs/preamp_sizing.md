# Preamplifier sizing for the modes

The comparator's noise sets the SNDR of every mode, so the preamplifier was sized for the modes before it
is drawn. Four sizings were simulated with the project's benches through `signoff sim` on
signoff/huisarcal.toml, each with its own comparator netlist and every other block as built (the
extracted cdac, the other blocks as schematics):

- comparator_noise at tt, ss_cold and ff_hot (the .noise estimate at the comparator's input);
- comparator_delay at ss_cold (1 mV overdrive), which also prints the comparator's power with a strobe
  every 16 MHz cycle (taken at tt);
- the model bench at ff_hot, whose block simulations give the array's attenuation and the top plate's
  capacitance with the comparator's input (cp), and its 10-bit SNDR;
- the model's SNDR in the 11-bit, 12-bit and sub-ranged modes at ff_hot from the same parameter file, as
  benches/model.py --modes runs it (cold walk with 8 pairs and noise, seed 1, a -0.5 dBFS sine of 4096
  results).

Two of the quieter sizings, t120 and t80n, were then run through the
converter bench at the three corners and t120 also through the calibration bench's 8 mismatch seeds at
tt, and t120's comparator offset over 30 seeds at tt (the trip-point method of model/mc.py). t120n was
not. The runs were made on 2026-12-20 from trees of this change (the controller with its modes) with
only the comparator's netlist and sizing script replaced; t120 stood at commit e61ee5e and was reverted
after these runs. The base rows at ss_cold and ff_hot are the clean-clone CI run at commit c9792a1.

## Sizings

The tail current comes from the preamplifier's own mirror (XMB1 a multiple of the bias diode XMB0), so
IB_CMP and the bias block stay at 10 uA. Every sizing keeps the output common mode, the latch headroom
at ss_cold and a settling time constant of about 2.8 ns at ss_cold.

| sizing | tail | input pair, each | loads (typical) | caps (cap_cmim, um) | latch pair, tail switch, MN3/MN4 (um) |
|---|---|---|---|---|---|
| base | 40 uA | W 40 L 1 | 22.7 kohm | across 5 x 5, to VSS 6 x 6 | 8, 4, 2 |
| t80n | 80 uA | W 80 L 0.5 | 11.2 kohm | across 4 x 4, to VSS 10 x 10, input-to-opposite-output 5.5 x 5.5 | 24, 12, 6 |
| t120 | 120 uA | W 120 L 0.5 | 7.6 kohm | across 9 x 9, to VSS 10 x 10 | 24, 12, 6 |
| t120n | 120 uA | W 120 L 0.5 | 7.6 kohm | across 7.5 x 7.5, to VSS 10 x 10, input-to-opposite-output 7 x 7 | 24, 12, 6 |

The caps from each input to the opposite output (t80n, t120n) neutralise about 1.5 times the pair's
gate-drain overlap.

## Results

| sizing | noise tt / ss_cold / ff_hot (uV) | attenuation, cp at ff_hot | decision at ss_cold | comparator power at tt | SNDR at ff_hot: 10-bit / 11-bit / 12-bit / sub-ranged (dB) |
|---|---|---|---|---|---|
| base | 83.4 / 71.9 / 108.9 | 0.740, 455 fF | 0.778 ns | 67.2 uW | 58.36 / 61.29 / 63.66 / 62.03 |
| t80n | 59.2 / 52.1 / 74.7 | 0.745, 444 fF | 0.670 ns | 121.0 uW | 59.30 / 62.38 / 64.66 / 63.60 |
| t120 | 49.0 / 42.4 / 62.6 | 0.672, 632 fF | 0.669 ns | 173.1 uW | 59.42 / 62.59 / 64.83 / 63.56 |
| t120n | 51.0 / 44.9 / 64.5 | 0.673, 628 fF | 0.665 ns | 173.0 uW | 59.36 / 62.56 / 64.76 / 63.46 |

Comparator power is the tail (48.5, 96.9 and 145.3 uW for 40, 80 and 120 uA), the 12 uW of the bias
diode and the latches (6.7 to 15.8 uW).

## Transistor checks

| sizing | converter tt | converter ss_cold | converter ff_hot | calibration, 8 seeds at tt |
|---|---|---|---|---|
| base (landed) | every row met, model agreement 0, VREFN2 walk 16 against the model's 16 | every row met, VREFN2 -0.288 LSB | every row met | VREFN2 -0.282 to 0.000 LSB |
| t80n | stopped unfinished | rows met, but model agreement -1 LSB (4 inputs one code above the model's) and static error +0.75 LSB; VREFN2 walk 17 against 16 | rows met, VREFN2 walk 18 against 17 | not run |
| t120 | every row met, 405.2 uW, 12-bit sums within -0.75 to +0.25 codes; VREFN2 walk 17 against 16 | fails: the model's VREFN2 walk ends at 15 and the transistors' at 17, so the warm walk from the answer + 2 restarts and every conversion misses its sample instant (bad_codes 16) | every row met, VREFN2 walk 17 against 17 | VREFN2 -0.357 to 0.000 LSB, VREFP2 -0.109 to +0.229 LSB |

The t120 comparator's offset is 0.94 mV sigma over 30 seeds at tt (mean -333 uV, base 1.12 mV). The model
gives 63.01 / 65.52 / 64.54 dB in the three modes at tt and 63.57 / 65.88 / 65.24 dB at ss_cold with t120,
and 62.44 / 64.85 / 63.72 dB at tt and 62.73 / 65.14 / 64.18 dB at ss_cold with base.

## Choice

The base sizing is kept. t120 gives the best 12-bit figure at ff_hot (64.83 dB) within the power row, and
t80n 64.66 dB for about 52 uW less, but neither keeps the margins of the transistor checks. With t120 the
converter bench fails at ss_cold, and with t80n model agreement sits at the edge of its +/-1 LSB row.
Both failures come from the model and the transistors disagreeing on the VREFN2 walk by one to two codes
(doc/failures.md), which the bench's start at the model's answer + 2 absorbs only up to one code. The
base sizing meets every mode row at every corner (61.29, 63.66 and 62.03 dB at ff_hot against 59, 61.5
and 59 dB), and the aim of 64 dB in 12-bit mode at ff_hot is not met (63.66 dB). A quieter preamplifier
needs the model's walk to follow the transistors' to within a code first, for example with the
followers' kick recovery in the model's reference levels.

Two limits of the scaling were met on the way. Scaling the preamplifier alone stalled at 74 to 83 uV at
ff_hot, because the StrongARM pair's noise over the preamplifier's gain (which the latch headroom at
ss_cold holds near 6.4) set a floor of 52 to 55 uV; a latch pair three times wider took that share to
36 uV. A wider input pair also gives gm back through TOP: at L 0.5 and W 120 the gate-drain overlap,
multiplied by the preamplifier's gain, raises the comparator's input capacitance, and the attenuation at
ff_hot falls from 0.740 to 0.672.

The model's cp comes from a 0.22 V step of every plate, which saturates the preamplifier, so it is a
large-signal value: the comparator's share is 286 fF there against 184 fF in a small-signal AC run of the
base sizing. The model's noise at the converter's input is therefore pessimistic.
