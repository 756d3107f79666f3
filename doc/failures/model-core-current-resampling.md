# Core current read by a resampled fit

The first chain deck of the model bench read the core's IF current with the trend fit that the front-end gain uses, which resamples the record evenly before fitting. At tt it gave 5.1 uA at 2 MHz for a -80 dBm tone, where the gain and the IF chain's transimpedance call for about 0.35 uA, and a TIA input of 8 ohm instead of about 120 ohm.

The core's IF ports carry switch currents at every LO edge that are a thousand times the IF current, and the even resampling does not integrate them correctly. The current and the voltage at the core's ports are now taken by Fourier integrals over the simulator's own points (`tone_amplitude`), as the `nf` bench does, with 15 digits written. The VGA output, which carries no LO edges, keeps the trend fit. With that, the TIA input reads about 120 ohm at tt.

Seen in build/model_dev/spec/model/tt/chain.dat from `signoff sim signoff/rx.toml model --corner tt`.
