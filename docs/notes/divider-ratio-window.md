# Divider bench: the ratio's window must span a multiple of 8 divisions

What was seen: the first divider bench at tt averaged the last 12 fb periods and read
ratio errors of -41 ppm (M = 12, Fi = 3) and -44 ppm (M = 9, Fi = 7) against -2 ppm for the
integer case (M = 14); single divisions scattered by several ps, and single stepped VCO periods
of ck read 1.11 to 1.15 Tvco against 9/8.

Cause: the ring's eight phases are not evenly spaced (the eighth that a step moves over is
longer or shorter by a few ps, by phase). Each division steps over Fi of them, and the pointer's
starting phase advances by Fi a division, so the pattern repeats every 8 divisions; a window of
12 leaves part of a cycle and with it part of the spacing error.

Fix: the bench averages 16 divisions (two whole cycles), where the spacing errors cancel from
the mean; the spread of single divisions is printed beside it (fb_spread_ps_*).
