// Minimal checking functions shared by the logic tests: every failed check prints one line
// starting with "FAIL" and is counted; a test's main returns non-zero when any failed.
#pragma once
#include <cstdarg>
#include <cstdio>

namespace pasco_test {

inline int& failures() {
    static int n = 0;
    return n;
}

inline bool check(bool ok, const char* fmt, ...) {
    if (!ok) {
        ++failures();
        std::va_list ap;
        va_start(ap, fmt);
        std::fputs("FAIL ", stdout);
        std::vprintf(fmt, ap);
        std::fputc('\n', stdout);
        va_end(ap);
    }
    return ok;
}

// Ends a test program: prints a summary line and gives the exit status.
inline int finish(const char* name) {
    if (failures() == 0) {
        std::printf("%s: PASS\n", name);
        return 0;
    }
    std::printf("%s: FAIL (%d failed checks)\n", name, failures());
    return 1;
}

}  // namespace pasco_test
