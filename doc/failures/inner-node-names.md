# Inner nodes of the extracted core

With the core extracted, benches still reach its inner nodes by their schematic names. signoff rewrites `xcore.xmix.gp` to the extracted net `xcore.xmix_gp`, both in probes such as `v(xcore.xlnta.gate)` and in element connections such as a source on `xcore.xmix.gp`, and gives the same operating point as the schematic.

A port of a subcircuit is no node of its own, in the schematic as in the extraction: the LNTA output is the core's net `out`, so it is reached as `xcore.out`. A connection to `xcore.xlnta.out` makes a new floating node without any error, and a load placed there carries no current. Use the name of the highest level that the net reaches.

Seen in an operating-point deck run with `signoff sim --corner tt`, schematic and extracted, that held `xcore.xmix.gp` at 1.5 V and loaded `xcore.out` and `xcore.xlnta.out` with 100 kohm (7.5 uA through the first, none through the second).

The project's own benches that reach inside the core run unchanged on the extraction: `nf` holds `xcore.xmix.gp` and `xcore.xmix.gn` (9.39 dB at tt) and `startup` probes `v(xrx.xcore.out)` (4.88 us at tt), both from `signoff sim signoff/rx.toml BENCH --corner tt`, extracted.
