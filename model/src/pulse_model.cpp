// ============================================================================
// pulse_model.cpp                Linear superposition of a single-bit response
// ============================================================================
#include "sescan/pulse_model.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace sescan {

Waveform superpose(const Waveform& pulse, const Bits& bits, const PulseOptions& options)
{
    if (!(options.ui > 0.0) || !(options.step > 0.0))
        throw std::invalid_argument("superpose: ui and step must be positive");
    if (bits.empty())
        throw std::invalid_argument("superpose: no bits");
    if (pulse.time.size() < 2)
        throw std::invalid_argument("superpose: pulse has fewer than 2 samples");

    const double pulse_first = pulse.time.front();
    const double pulse_last = pulse.time.back();
    if (!options.baseline && (options.t_start < pulse_first || options.t_start > pulse_last))
        throw std::invalid_argument("superpose: t_start lies outside the pulse, give the baseline");
    const double baseline = options.baseline ? *options.baseline : value_at(pulse, options.t_start);
    const double v0 = options.v0 ? *options.v0 : baseline;

    // Pulse relative to its launch, on the output step
    const double lead = pulse_first - options.t_start;
    const double tail = pulse_last - options.t_start;
    const long pulse_samples = static_cast<long>(std::floor((tail - lead) / options.step)) + 1;

    // Output grid
    const double end = options.t_first + static_cast<double>(bits.size() - 1) * options.ui + tail;
    const long count = static_cast<long>(std::floor((end - options.t_first) / options.step)) + 1;
    if (count < 2)
        throw std::invalid_argument("superpose: result spans no time");

    Waveform result;
    result.time.resize(static_cast<std::size_t>(count));
    result.value.assign(static_cast<std::size_t>(count), v0);
    for (long i = 0; i < count; ++i)
        result.time[static_cast<std::size_t>(i)] = options.t_first + static_cast<double>(i) * options.step;

    // Add one pulse per 1 bit
    for (std::size_t k = 0; k < bits.size(); ++k) {
        if (bits[k] == 0)
            continue;
        const double launch = options.t_first + static_cast<double>(k) * options.ui;
        long begin = static_cast<long>(std::ceil((launch + lead - options.t_first) / options.step - 1e-9));
        begin = std::max(begin, 0L);
        long stop = std::min(begin + pulse_samples + 1, count);
        for (long i = begin; i < stop; ++i) {
            double tau = result.time[static_cast<std::size_t>(i)] - launch + options.t_start;
            if (tau < pulse_first || tau > pulse_last)
                continue;
            result.value[static_cast<std::size_t>(i)] += value_at(pulse, tau) - baseline;
        }
    }
    return result;
}

}  // namespace sescan
