// ============================================================================
// waveform.hpp                   Sampled waveforms, wrdata input, resampling
// ============================================================================
#pragma once

#include <cstddef>
#include <string>
#include <vector>

namespace sescan {

struct Waveform {
    std::vector<double> time;   // s, non-decreasing
    std::vector<double> value;  // V
};

// ngspice wrdata writes one (time, value) column pair per vector, so the
// pair index selects columns 2*pair and 2*pair + 1. Every row must carry the
// same number of columns.
Waveform read_waveform(const std::string& path, int pair = 0);

void write_waveform(const std::string& path, const Waveform& waveform);

// Linear interpolation. A time outside the waveform is an std::out_of_range.
// Where ngspice repeats a time point at a breakpoint, the later value is used.
double value_at(const Waveform& waveform, double time);

Waveform resample(const Waveform& waveform, double first, double step, std::size_t count);

}  // namespace sescan
