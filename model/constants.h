// Physical constants and the model's numerical settings (none of them is a circuit's figure).
#pragma once

namespace pasco {

constexpr double kPi = 3.14159265358979323846;
constexpr double kBoltzmann = 1.380649e-23;  // J/K
constexpr double kZeroCelsius = 273.15;      // K
// The noise grid of a noisy run: the interval over which the loop holds the oscillator's
// frequency noise and R1's noise voltage constant (the filter itself is solved exactly over
// any interval): 50 ps, a sixth of a VCO period at 3.5 GHz. A run without noise has no grid.
constexpr double kMaxStep = 50e-12;
// The longest panel of the phase integral's Simpson rule, whatever the time constants: 1 ns.
constexpr double kMaxPanel = 1e-9;
// Tolerance of the search for a phase crossing (the time of a divider edge): 1e-16 s.
constexpr double kEdgeTol = 1e-16;

}  // namespace pasco
