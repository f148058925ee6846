# Behavioural stand-ins

These are the failures met while writing the behavioural blocks that close the loop bench before the
transistors.

- Lossless lines with their default breakpoint tolerances set breakpoints for each other and stall the time step, so every line carries `rel=1e3 abs=1e3`.
- A line input loads its driver with Z0, so lines are driven from source nodes only, never from a latch node.
- State nodes are 1 pF. On 10 fF the charge is close to `chgtol`, the truncation error check no longer sees a latch switch, and the prescaler lost states (N came out as 25).
- Latch windows are clamped ramps. A tanh window still conducts 3e-4 of full scale when shut, which walked the counter state into a fixed point.
- A master and its slave are never open together, otherwise a state that feeds its own next state races.
- Edges that decide timing are kept at 10 to 20 ps, and flop outputs are algebraic in their clock, so that 7 ps steps resolve them.
