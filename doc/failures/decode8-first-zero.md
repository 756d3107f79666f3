# Late fall after the first one, with the threshold from rest

`make decode8` at tt (runs/decode8.txt) sends 10110100 with the threshold starting from its no-signal level. The decode post reads 10110100, but bit 2 changes level inside its middle half, which counts as one error.

`data` rises 0.15 to 0.22 us after each burst of ones starts, but falls 0.67 us after the first one ends, 0.52 us after the second pair of ones and 0.47 us after the third one. The post samples each bit 0.3 us after its start, over the middle half, so the first fall lands inside bit 2's middle half (at 1.867 us, against 1.75 to 2.25 us). The fall is slow because the envelope decays towards a threshold that is still low: it starts from rest and has had one bit to climb. Later zeros see a higher threshold and fall sooner.

This is not mended yet, and stands in `signoff/pending`. The locked decode rows start the threshold from the replica demodulator's settled level and are not affected. A faster envelope fall, or a threshold that starts nearer the one level, would move the first fall out of bit 2's middle half.

Seen in build/decode8/spec/decode8/tt/decode.dat from `make decode8`.
