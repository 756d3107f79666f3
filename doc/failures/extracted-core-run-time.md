# Run time with the extracted core

Magic writes one transistor for each finger. Its netlist of the first drawing held 117 MOSFETs where the schematic had 16, and every bench that ran the core took two to three times the CPU time of the schematic at tt (`s11` 405 s against 159 s, `frontend` 1401 s against 637 s). At that ratio the decode bench would come close to its 60 minute limit, and `frontend` did not finish within its default 30 minutes at ss_cold and ff_hot with two runs side by side.

The core is therefore signed off on a copy of Magic's netlist in which the parallel fingers of each transistor are one instance: the same total width, nf equal to the finger count, each drain and source area and perimeter summed on the net it belongs to, and every wiring capacitor kept. Fingers stay apart when they differ in gate, bulk, drain and source nets, width, length or model. `make extracted` draws the GDS, runs `signoff extract` for Magic's netlist (build/extracted/core.spice) and writes the merged one with layout/merge_fingers.py (build/extracted/core_merged.spice). signoff/rx.toml and signoff/core.toml name the merged netlist as the core's extraction, and signoff's pex check refuses it unless it matches the schematic and holds at least half of Magic's capacitance. Run `make extracted` after every change to the layout, since signoff does not check that the merged netlist comes from the present GDS.

For the present drawing, the merge turns 132 fingers into 17 transistors (the switch pair's two dummies become one) and keeps 193 wiring capacitors.

| Bench at tt, first-cut TIA | Schematic, wall (s) | Merged extraction, wall (s) | Figure, schematic | Figure, extracted |
|---|---|---|---|---|
| `frontend` | 434 | 458 | 62.09 dB | 60.78 dB |
| `supply` | 45 | 44 | 2.067 mA | 2.067 mA |

These are the wall times of single-thread runs of `signoff sim signoff/rx.toml BENCH --corner tt`, with and without `--schematic`, each pair side by side on a machine with free cores, taken from the times of each run folder's files. The `s11` pair of that series was stopped before it finished. With the merged netlist the extracted core runs about as fast as the schematic.
