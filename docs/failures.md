# GELRAM design failures

Each design failure met while building the bank: what failed, its cause, its fix. Newest stage last.
Runs are `signoff sim signoff/gelram.toml BENCH --corner C` unless another command is named.

## Stage 1 (issue 2): the whole bank at typical

| # | block | what failed | cause | fix |
|---|---|---|---|---|
| 1 | gelram_wldrv | The plain cross-coupled shifter (NMOS W 6, PMOS W 0.3 L 3, buffer from B) rose in 2.8 ns at slow against 1.5 ns. | The long weak PMOS that the 15x ratio of design review R1 needs is also the only device that raises the node. | Self-timed boost pull-ups beside the weak keepers. |
| 2 | gelram_wldrv | The first boost, armed from its own node through two inverters, fought the pull-down. | The arming (0.44 ns) raced the opposite node's rise (0.74 ns). | Each boost is armed from the opposite node inverted three times, so it can only follow the flip. |
| 3 | gelram_wldrv | NMOS W 5 gave a 14.4x ratio at sf, -40 C, not the 16.8x scaled from W 1. | Drain current is not linear in W at that bias. | W 6, 16.5x, checked in a DC simulation. |
| 4 | bench/shifter.sp | A `a > b ? a : b` chain in .control gave a wrong maximum. | ngspice parses the ternary in vector expressions otherwise than meant. | max(a, b) written as (a + b + abs(a - b))/2 (also used in bench/pattern.sp). |
| 5 | tools/tables.py | Restore and sharing times came out too slow, and sharing time constants negative. | `.ic` with `uic` set only the storage node; cap_cmim has an internal node behind its 55 mOhm series resistor, which started at 0 V. | `.ic` without `uic`: the operating point holds the nodes and charges the internal node too. |
| 6 | gelram_ctrl | The control latch never reset, and its idle current was ~100 uA. | SPICE names are case-insensitive: internal nets `rowen` and `wlen` were the ports ROWEN and WLEN, so buffers drove their own inputs. | Internal nets renamed (`rowen_i`, `wlq`, `wlq_b`); the generator's docstring states the rule. |
| 7 | test deck of gelram_ctrl | `v(eq)` in .control gave a parse error and the deck wrote nothing. | `eq` is a comparison operator in ngspice expressions. | No net is named `eq`, `ne`, `gt`, `lt`, `ge`, `le`, `and`, `or` or `not`; the bank's EQ net is `EQN`. |
| 8 | whole bank | The operating point failed (gmin and source stepping, then NaN) after 6 minutes, while every block alone solved in seconds. | 272 storage nodes isolated by off access devices leave the matrix near-singular at the bank's size. | `.options rshunt=1e14` (12 fA a node, far under the cells' own leakage) and KLU: the operating point solves in 6 s. |
| 9 | pattern host | A 45-bit output port of the d_cosim host was garbled and the run hung. | ngspice's Icarus link carries one 32-bit value per port. | Two output ports of at most 32 bits (tool trap; see docs/review.md). |
| 10 | pattern host | The design never clocked in the first probe. | d_cosim maps the first listed node to a port's MSB. | Node lists written MSB first. |
| 11 | yosys script | Yosys stopped with "file not found" on `$PDK_ROOT` in flow/synth.ys. | A .ys script expands no variables. | `make logic` links the Liberty file into build/logic. |
| 12 | bench/offset.sp | The first bisection step was exactly 0 V; with no mismatch the latch stayed metastable. | A symmetric search window. | Search -40 to +41 mV: no step is 0. |
| 13 | bench/offset.sp | Steps next to the flip point failed to resolve by 7 ns at slow. | The latch gains one decade of input per ~1.05 ns at slow. | Read at 12 ns against VARY/2 on search steps, 90% of VARY on the window's ends. |
| 14 | bench/offset.sp | The operating point failed at 85 C. | The cells' isolated storage nodes with rshunt 1e14 at hot corners. | rshunt 1e12 in that deck (0.7 pA a line, equal on both; offsets unchanged to every printed digit). |
| 15 | bench/offset.sp | `m=15` on a gelram_column instance is a fatal ngspice error. | The kit's cap_cmim subcircuit takes no `m`. | The load columns are gelram_sa and gelram_eq with m=15 and m-scaled line capacitors. |
