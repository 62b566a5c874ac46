# Model: the spread's mean was compared with a 0.5 % triangle

**Seen.** spread_mean_error_ppm was 5.3 to 5.4 ppm at every corner (CI, bench model).

**Cause.** The figure compared the mean frequency over a triangle with N_F (1 - 0.5 % / 2), the
depth asked for; the registers programme floor(0.005 x 2^16) = 327 units of 2^-16, 0.49896 %
(rtl/pasco_regs.sv, D_MAX), whose mean lies 5.2 ppm higher.

**Fix.** The mean is compared with the programmed depth (spread_depth_programmed_pct; model/run.cpp,
rtl_constants.h): 0.04 to 0.16 ppm at 2.5 and 3.5 GHz at the three corners (model runs
`pasco_model P benches/model_cold.txt mode=spread m=M f=0 t_end_us=80`); test_model_cold
holds it within 1.5 ppm.
