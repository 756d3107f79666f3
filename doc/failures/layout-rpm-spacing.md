# RPM between neighbouring resistors

Each res_high_po is drawn with its own RPM, 0.2 um around the poly. Two resistors placed 1 um apart (the feedback resistor and the gate padding resistor), and the last segment of the LO divider's upper resistor next to the first of the lower one at the 1.15 um segment pitch, left RPM gaps of 0.6 and 0.25 um, and the KLayout deck reported rpm.2 (0.84 um). The padding resistor now sits 1.5 um from the feedback resistor, and one RPM covers both divider resistors. Magic did not flag the gaps.

Seen in `signoff run signoff/core.toml --only drc`.
