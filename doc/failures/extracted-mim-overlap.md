# MIM area in the extracted wiring capacitance

The capacitance-only extraction of the core adds about 0.085 fF per um2 of each MIM between its two plates, as wiring capacitance in parallel with the device: 415 fF across the 70 by 70 um series capacitor, 172 fF across the coupling capacitor, 89 fF and 88 fF across the two 32 by 32 um capacitors and 42 fF across each LO capacitor. This is the met4 to met3 overlap inside the CAPM area, which CAPM shields in the real structure, so it counts the plate area twice. It is about 0.85 pF of the 1.29 pF of wiring capacitance that pex reports for the core. Each of these MIMs is a coupling or decoupling capacitor, so 4% more of it moves the simulated figures little.

The real bottom-plate load is separate and is kept: 72 fF from the series capacitor's met3 plate to the substrate, on rf.

Seen in build/extracted/core.spice from `signoff extract signoff/core.toml`.
