# Short in the bias routing channel

The first drawing of the bias block placed the mirror and servo pfets under the nfets, with a met2 channel between them. Each device column reached its own channel track with a met1 line and a via. The nref column of the mirror pfet and the fold column of the servo nfet landed 20 nm apart in x, and their met1 lines overlapped in the channel. LVS reported it as one net in place of two:

```
unmatched nets of the schematic: xlbias/nref (...), xlbias/fold (...)
```

The pfet row now starts right of the nfet row, so that lines from the two rows never share an x position.

Seen in `signoff run signoff/core.toml --only drc,lvs`.
