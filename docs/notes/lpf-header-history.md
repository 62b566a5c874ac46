# spice/pasco_lpf.sp: the previous filter's figures, moved out of the block's header

The block's header gives today's filter (R1 20 kohm, C1 30 pF, C2 0.25 pF), why it has these
values, and the calculation behind them. It carried these figures of the previous filter, which
the present one replaced in commit 2567279 (whose header brought the text in). They are of the
same calculation as the header's (the loop's linear model in the time domain; a calculation,
not a simulation; its development scripts are not kept), as it stood:

```
The previous filter (R1 10 kohm, C1 100 pF, C2 2 pF at K 1778) came to 2.96 MHz with R and
C 20 % low, under the row, and left 208 ppm at 150 ns there and -197 ppm 20 % high.
```

So the previous filter missed the bandwidth row (3 to 5 MHz) at R and C 20 % low, and left
about 200 ppm of mean frequency error at 150 ns at both ends of the spread, where the present
filter leaves 93 and 0 ppm (the header's figures).
