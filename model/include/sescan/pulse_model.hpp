// ============================================================================
// pulse_model.hpp                Linear superposition of a single-bit response
// ============================================================================
#pragma once

#include "sescan/bits.hpp"
#include "sescan/waveform.hpp"

#include <optional>

namespace sescan {

struct PulseOptions {
    double ui      = 625e-12;  // s
    double t_start = 0.0;      // launch of the single 1 on the pulse's own axis, s
    double t_first = 0.0;      // launch of bit 0 in the result, s
    double step    = 1e-12;    // s

    // The all-zero level of the pulse file, read at t_start when unset. The
    // result rests at v0, which defaults to that level.
    std::optional<double> baseline;
    std::optional<double> v0;
};

// v(t) = v0 + sum_k b_k * (p(t - t_first - k*ui + t_start) - baseline), on a
// grid from t_first to the end of the last bit's response. The pulse counts
// as settled outside its file, so it adds nothing there.
Waveform superpose(const Waveform& pulse, const Bits& bits, const PulseOptions& options);

}  // namespace sescan
