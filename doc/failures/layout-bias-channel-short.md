# Short in the bias routing channel

The first drawing of the bias block placed the mirror and servo pfets under the nfets, with a met2 channel between them. Each device column reached its own channel track with a met1 line and a via. The nref column of the mirror pfet and the fold column of the servo nfet landed 20 nm apart in x, and their met1 lines overlapped in the channel. LVS reported it as one net in place of two:

```
unmatched nets of the schematic: xlbias/nref (...), xlbias/fold (...)
```

The pfet row was then moved right of the nfet row, so that lines from the two rows never shared an x position. The redrawn bias block, with its larger servo and mirror devices, has the nfet row and two pfet rows overlapping in x, so layout/core.py now records every vertical line in the channel and stops with the names of both nets when lines of two nets come closer than the metal spacing. The order of the tracks (rep, nref, pbias, fold, tail, tref, ib) was chosen so that no such pair remains.

Seen in `signoff run signoff/core.toml --only drc,lvs`.
