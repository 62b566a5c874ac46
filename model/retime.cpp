#include "retime.h"
// Retime is header-only: a fixed delay from ck to fb.
