// mash_sequence X COUNT: prints the first COUNT outputs y[0], y[1], ... (one a line, -3..+4)
// of the reference MASH 1-1-1 (mash_reference.h) from its reset state (the first accumulator
// at its seed, 1, the others at 0) for the constant
// input X (0..65535). The divider bench compares the divisions that it measures with them.
// Exit status 0 with the sequence printed; 2 for a bad argument, with nothing on stdout.
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <stdexcept>
#include <string>

#include "mash_reference.h"

int main(int argc, char** argv) {
    if (argc != 3) {
        std::fprintf(stderr, "usage: mash_sequence X COUNT\n");
        return 2;
    }
    try {
        std::size_t used = 0;
        const long long x = std::stoll(argv[1], &used);
        if (used != std::string(argv[1]).size()) throw std::invalid_argument("X is not a whole number");
        const long long n = std::stoll(argv[2], &used);
        if (used != std::string(argv[2]).size() || n < 1 || n > 1000000)
            throw std::invalid_argument("COUNT is not a whole number from 1 to 1000000");
        std::string out;
        for (int y : pasco_ref::mash_reference(x, static_cast<std::size_t>(n))) out += std::to_string(y) + "\n";
        std::fputs(out.c_str(), stdout);
    } catch (const std::exception& e) {
        std::fprintf(stderr, "mash_sequence: %s\n", e.what());
        return 2;
    }
    return 0;
}
