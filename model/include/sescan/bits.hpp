// ============================================================================
// bits.hpp                       Bit files and error counting with latency
// ============================================================================
#pragma once

#include <string>
#include <vector>

namespace sescan {

using Bits = std::vector<int>;

// One bit per line, or strings of 0 and 1 split over any number of lines.
Bits read_bits(const std::string& path);

struct CompareOptions {
    int  stride          = 1;      // 2 for a half-rate slicer
    int  min_latency     = 0;      // full-rate bits
    int  max_latency     = 64;
    int  skip            = 0;      // received bits ignored at the start
    bool allow_inversion = false;
};

struct Comparison {
    int  latency  = 0;
    long bits     = 0;
    long errors   = 0;
    bool inverted = false;
};

// Received bit j is compared with sent bit stride*j - latency wherever that
// exists. The latency (and polarity, if allowed) with the lowest error ratio
// wins, ties going to the lower latency. Candidates that overlap less than
// half of the best-overlapping one are not considered.
Comparison compare_bits(const Bits& sent, const Bits& received, const CompareOptions& options = {});

}  // namespace sescan
