# Run time with the extracted core

Magic writes one transistor for each finger, so the extracted core holds 117 MOSFETs where the schematic has 16, and 29 resistor segments where it has 7. Every bench that runs the core takes two to three times the CPU time of the schematic at tt:

| Bench | Schematic (s) | Extracted (s) |
|---|---|---|
| `s11` | 159 | 405 |
| `frontend` | 637 | 1401 |

These are CPU seconds of `signoff sim signoff/rx.toml BENCH --corner tt`, with and without `--schematic`, one thread each. At this ratio the decode bench, about 24 minutes on the schematic at tt, will come close to its 60 minute limit. A copy of the extracted frontend netlist with the parallel fingers of each device merged into one instance (same total width, nf, and junction areas summed) ran the first 0.3 us in 141 s against 234 s, so the device count is most of the cost.

`signoff sim signoff/rx.toml frontend --corner ss_cold,ff_hot`, extracted and two runs side by side on a shared machine, did not finish within the bench's default 30 minute limit at either corner, so the gain row was not measured there. The `frontend` bench needs a longer `minutes` entry, or a faster netlist, before `signoff run signoff/rx.toml` can judge it with the drawn core.
