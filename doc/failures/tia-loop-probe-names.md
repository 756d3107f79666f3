# Loop probes altered through a list index

The first two-state `tia_loop` altered its probes with `alter @vproben_$state[acmag]=1` inside `foreach state`. ngspice reads `$state[acmag]` as an element of the list variable `state`, drops the bracket, and the command became `alter @vproben_running=1`, which sets the probe's DC value. The operating point then failed, or converged with the op-amps dead and a loop crossing unity near 1.6 kHz. The probes are now named `@vproben_{$state}[acmag]`, and the running state reads the same margins as the one-state bench did (62.71 and 61.31 degrees at tt).

Seen in `signoff sim signoff/rx.toml tia_loop --corner tt` and in a copy of its run deck, on the way to commit 31636ed.
