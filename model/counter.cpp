#include "counter.h"
// Counter is header-only: its one method of substance is the reload clamp.
