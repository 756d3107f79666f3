# LNTA padding resistor under the poly width rule

The gate padding resistor was res_high_po with w = 5 and l = 0.5. Magic draws the resistor body 0.08 short of poly.res at each end, which leaves 0.34 and breaks P+ poly.1a (xhrpoly width at least 0.35). The resistor is now l = 0.51, 116 ohm at tt, the size that passed Magic's DRC and LVS in the test cells.

The value is from an operating-point design-aid deck run with `signoff sim` at tt.
