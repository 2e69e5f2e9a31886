# Design failures met, with cause and fix

Each entry: what failed, where it was seen, its cause, and the fix now in the sources.

## Bench and tool

- **Controller outputs stuck at 0 in the first d_cosim trial.** Seen in a probe deck with a counter.
  Cause: d_cosim maps vector ports MSB first (the first node of the list is the top bit), and the clock
  had landed on the reset bit. Fix: the wrapper rtl/huisarcal_cosim.v has one input and one output
  vector, and rtl/cosim_ports.txt lists each bit with its position; circuits/huisarcal.spice follows it.
- **Trim sweep flat, every trim_start bit read as 1.** Seen in the first converter-bench trial. Cause:
  parameters in braces inside a B-source expression (`{1 - sw}`) evaluated to wrong values (1.0 V added
  to every bit). Fix: the sweep no longer uses B-sources; the trim_start pins are a PWL sweep in series
  with a DC source that the control script alters.
- **Calibration walk agreed at the first code and later stopped with 'timestep too small'.** Seen when
  the bench ran the sweep, then `alterparam` and `reset`, then a second transient. Cause: after `reset`
  the d_cosim controller does not start afresh with the circuit (a standalone second transient from the
  same deck gave a different, consistent walk and no time-step failure). Fix: the bench runs one
  transient; ngspice stops it at the end of the sweep (`stop when`), the control script sets the answer
  with `alter`, and the transient resumes.

## comparator

- **Wrong decisions at +/-1 mV.** A NAND SR latch driven directly by the StrongARM outputs loaded them
  differently with its state. Fix: an inverter on each latch output, then a NOR SR latch.
- **Preamplifier gain about 5.7 instead of 7.** The input pair's output conductance at low drain voltage.
  Fix: wider pair (40/1 um) and longer rppd loads (22.7 kohm).
- **Up to 190 uV of error after a large overdrive.** A 30 uA tail with the first output capacitances did
  not recover in the 31 ns reset. Fix: 40 uA tail and the output capacitance split into a differential
  part and parts to VSS: 18 uV or less at every corner.
