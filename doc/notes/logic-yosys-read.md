# Yosys read_verilog on the sequencer

The RTL is read by Yosys through read_slang in the flow. Yosys's own `read_verilog -sv` stopped on the sequencer twice, while read_slang, Icarus and Verilator accepted it.

## What failed

- `return (twice > 6'd29) ? twice - 6'd29 : 6'd29 - twice;` in the function centre_distance gave "syntax error, unexpected '?'".
- `-14'(c_latched)` gave "Static cast with zero or negative size", because the parser takes the minus sign as part of the cast's width.

## Fix

The function assigns its result in an if and else, with the centre (29, twice the middle of code 14.5) named as CENTRE_TWICE, and the negated cast is written `-(14'(c_latched))`. Both readers then synthesise apprel_ctrl with no latch (`select -assert-none t:$_DLATCH_*` after `synth`).

| Reader | Generic cells after synth | Latches |
|---|---|---|
| read_slang | 1464 | 0 |
| read_verilog -sv | 1472 | 0 |

These counts come from Yosys's generic `synth -top apprel_ctrl`, not from the flow's kit mapping.
