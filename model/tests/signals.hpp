// ============================================================================
// signals.hpp                    Known-answer signals for the model tests
// ============================================================================
#pragma once

#include "sescan/bits.hpp"
#include "sescan/waveform.hpp"

#include <cstdio>
#include <string>
#include <vector>

namespace signals {

// PRBS7, x^7 + x^6 + 1, from the all-ones state
inline sescan::Bits prbs7(std::size_t count)
{
    sescan::Bits bits;
    unsigned state = 0x7f;
    for (std::size_t i = 0; i < count; ++i) {
        unsigned bit = ((state >> 6) ^ (state >> 5)) & 1u;
        state = ((state << 1) | bit) & 0x7fu;
        bits.push_back(static_cast<int>(bit));
    }
    return bits;
}

// Corner points of an NRZ waveform with linear ramps of full length ramp,
// centred on boundary k at first_boundary + k*ui + jitter[k % jitter.size()].
// Bit k holds level[k] between its boundaries.
inline sescan::Waveform nrz(const std::vector<double>& level, double first_boundary, double ui, double ramp,
                            const std::vector<double>& jitter)
{
    sescan::Waveform wave;
    wave.time.push_back(first_boundary - ui);
    wave.value.push_back(level.front());
    for (std::size_t k = 1; k < level.size(); ++k) {
        if (level[k] == level[k - 1])
            continue;
        double boundary = first_boundary + static_cast<double>(k) * ui + jitter[k % jitter.size()];
        wave.time.push_back(boundary - ramp / 2);
        wave.value.push_back(level[k - 1]);
        wave.time.push_back(boundary + ramp / 2);
        wave.value.push_back(level[k]);
    }
    wave.time.push_back(first_boundary + static_cast<double>(level.size() + 1) * ui);
    wave.value.push_back(level.back());
    return wave;
}

inline void write_text(const std::string& path, const std::string& text)
{
    std::FILE* file = std::fopen(path.c_str(), "w");
    std::fputs(text.c_str(), file);
    std::fclose(file);
}

}  // namespace signals
