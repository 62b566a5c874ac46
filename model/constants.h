// Physical constants and the model's numerical settings (none of them is a circuit's figure).
#pragma once

namespace pasco {

constexpr double kPi = 3.14159265358979323846;
// Longest interval over which the loop holds the oscillator's frequency noise constant and
// integrates its phase by Simpson's rule (the filter itself is solved exactly over any
// interval): 50 ps, a sixth of a VCO period at 3.5 GHz.
constexpr double kMaxStep = 50e-12;
// Tolerance of the search for a phase crossing (the time of a divider edge): 1e-16 s.
constexpr double kEdgeTol = 1e-16;

}  // namespace pasco
