# Decode bench burst and amplitude

The decode bench first gated the RF carrier with a behavioural source (a sine times the bit pattern). With the same -80 dBm tone it gave 107 mV at the VGA output where a plain sine source gave 58 mV and the front-end bench 45 mV, so the threshold was set from an amplitude about twice too large. The cause was not found, so the burst is now built from plain sine sources that start and stop at zero crossings of one continuous carrier. The amplitude itself was first taken as half the peak-to-peak over a window that still held the LO-start tail, which read 2 to 4 dB high, and is now taken by Fourier integrals over one IF period starting 0.85 us after the LO.

The figures are schematic, from design-aid copies of the decode deck at tt and from the `frontend` bench at tt.
