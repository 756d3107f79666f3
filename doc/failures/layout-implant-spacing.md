# Implant gap between finger arrays

The LNTA rows were first drawn with 0.6 um between the diffusions of the LNTA halves, the replica and the reference. Each array carries its own NSDM or PSDM, 0.125 um around its diffusion, which left 0.35 um between implants, and the KLayout deck reported nsdm.1 and psdm.1 (0.38 um). The arrays now sit 0.7 um apart. Magic did not flag the gap.

Seen in `signoff run signoff/core.toml --only drc` on the first drawn rows.
