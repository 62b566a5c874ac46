# bias: vref's current source has 115 mV of headroom at ss_hot

**What failed.** vref is made as I*R2 + (1 + Ra/Rb)*Vgs(Nd), fed by a PMOS mirror (P3)
from vdd. A first fit of R2, Ra/Rb and Nd, which took P3's current from a mirror whose drain
was held lower, promised 8 mV of spread over the nine process-temperature points; with P3's
drain at vref itself the spread was 15 to 17 mV, and vref fell to 0.539 V at ss_hot
(vdd 0.665 V, 125 C): P3 then has 115 mV across it, about 3.4 thermal voltages, and loses
current. The reference follows vdd by about 0.35 V/V near 0.665 V (0.2 V/V at tt).

**Tried.** Twice the minimum length for the core's non-diode devices and P3 (with more fins
to keep the current): the core's current followed vdd half as much, but the mismatch between
lengths moved vref with process, and the spread grew to 21 mV. Kept at minimum length.

**Kept.** The fit is made with P3 at vref (a grid of Nd fins, Ra/Rb, R2 over the nine points
tt/ss_hot/ff_cold x -40/25/125 C, each with its own vdd and rscale): Nd 4 fins,
Ra 72k, Rb 80k, R2 6k give 0.539 to 0.555 V. The low corner is ss_hot at 125 C.
