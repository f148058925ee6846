# Operating point of the split deck

The split deck restarts from the power-up snapshot with the ring and divider replaced by the stand-in,
and rl_pulsegen loaded by a copy of the ring's realignment input (steering pair, cascode and the
strength-coded tail). The snapshot holds the ring's own nodes, which the split deck leaves out, so the
copy of the realignment input started with no node voltage at all.

## What failed

At slow the first step run stopped at its operating point: KLU reported a singular matrix at the copy's
emitter node (erl), gmin and source stepping failed, and the transient operating point ended with a time
step too small in the bias block's xq1. The same deck made again by hand with the operating point alone
failed the same way with and without `.option noopiter`, and passed without KLU. The typical settling
deck, which had passed with KLU, failed without it, with NaN on every node of the copy. The operating point
of this deck therefore turned on the solver, and a change anywhere in the deck could tip it.

## Fix

Every node of the copy whose name is also a node of the ring's own realignment input (rlc, rlx, erl,
vcas, the tail nodes and the devices' internal nodes) gets a `.nodeset` from the ring's value in the
snapshot. With them both failing decks passed their operating points: slow with KLU and typical without it.

## Figures

Schematic netlists as signoff netlisted them for the slow and typical loop benches, settle0 at slow and
settle1 at typical, operating point and 0.3 ns of transient.

| Deck | Solver | Without the nodesets | With the nodesets |
|---|---|---|---|
| slow, settle0 (runs/loop/slow_op) | KLU | time step too small in x_bias.xq1 | passes |
| slow, settle0, whole run (runs/loop/solver/slow) | default | passes, 123 s of CPU | not run |
| typical, settle1 (runs/loop/solver/tt) | default | NaN on every node | passes |
| typical, settle1 (runs/loop/tt) | KLU | passes, 144 s | not run alone |
