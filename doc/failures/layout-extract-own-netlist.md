# Extraction that returned the merged netlist

The core is signed off on a copy of Magic's netlist with the parallel fingers of each transistor merged (`extracted` on the core's cell). Once that key was set, `signoff extract signoff/core.toml` no longer wrote Magic's netlist to build/extracted/core.spice. It wrote the project's own, headed "core, extracted by the project", so the merge read its own output and reported 17 fingers into 17 transistors.

The key now takes its path from the entry `merged` of [vars] in signoff/core.toml, and `make extracted` runs `signoff extract signoff/core.toml -D merged=`, which empties it for the extraction. Check that the merge reports 132 fingers, not 17, after a change to the layout.

Seen in `make extracted`.
