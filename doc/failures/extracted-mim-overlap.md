# MIM area in the extracted wiring capacitance

The capacitance-only extraction of the core adds about 0.085 fF per um2 of each MIM between its two plates, as wiring capacitance in parallel with the device: 415 fF across the 70 by 70 um series capacitor, 172 fF across the coupling capacitor, 88 fF and 90 fF across the two 32 by 32 um capacitors, 42 fF across each LO capacitor and 7 fF across the gate padding capacitor. This is the met4 to met3 overlap inside the CAPM area, which CAPM shields in the real structure, so it counts the plate area twice. It is about 0.86 pF of the 1.36 pF of wiring capacitance that pex reports for the core. Each of these MIMs is a coupling or decoupling capacitor, so 4% more of it moves the simulated figures little.

The extraction also gives each top plate some capacitance to the substrate, although its own bottom plate lies under all of it. The series and pfet gate capacitors' top plates together hold 11.4 fF to vss, 0.0019 fF per um2 of plate, which is 11 of the 27 fF from the LNTA gate to vss. This was found by extracting a copy of the GDS in which the gate's met4 was cut on either side of those capacitors, with the extraction script that signoff writes. It is pessimistic, and it cannot be drawn away short of smaller plates.

The real bottom-plate loads are separate and are kept: 71 fF from the series capacitor's met3 plate to the substrate on rf, and, at Magic's met3 area capacitance of 12.4 aF per um2, about 13 fF of the 19 fF from pgate to vss and 25 fF of the 34 fF from com to vss.

Seen in build/extracted/core.spice from `make extracted`.
