# spice/pasco_outbuf.sp: the earlier taper's rise, moved out of the block's header

The block's header gives today's stages (2/1, 4/4, 14/14 and 48/48 fins) and the divider
bench's rise times. Beside the taper it carried the earlier cut's figure (the text came in with
commit f2815cb; the cause and the fix: docs/notes/divider-outbuf-rise.md), as it stood:

```
(3/3, 10/10, 32/32 fins gave a 25 ps 20-80 % rise at tt,
docs/notes/divider-outbuf-rise.md)
```

The rise times of the current buffer, measured behind the earlier ring (before commit 82e41b5:
vreg from the earlier beta-multiplier reference; the ring at about 3.5 GHz; the runs are those
in docs/notes/divider-bench-runs.md), as the header had them:

```
Measured with the divider bench (`signoff sim signoff/pasco.toml divider --corner C`, its four
  cases side by side; the output buffer on p0 into 50 fF, the ring at its 3.5 GHz point:
  benches/divider.sh): clkout_rise_ps, the slowest 20-80 % rise over the cases' windows, 17.96
  ps at tt, 27.23 at ss_hot and 12.24 at ff_cold (development runs on the current netlists,
  named in docs/notes/divider-bench-runs.md; earlier cuts' figures: docs/notes/divider-outbuf-rise.md).
```
