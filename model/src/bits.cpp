// ============================================================================
// bits.cpp                       Bit files and error counting with latency
// ============================================================================
#include "sescan/bits.hpp"

#include "sescan/text_input.hpp"

#include <stdexcept>

namespace sescan {

Bits read_bits(const std::string& path)
{
    Bits bits;
    for (const TextLine& line : read_text_lines(path)) {
        for (const std::string& field : line.fields) {
            for (char symbol : field) {
                if (symbol != '0' && symbol != '1')
                    input_error(path, line.number, "'" + field + "' is not a string of 0 and 1");
                bits.push_back(symbol - '0');
            }
        }
    }
    return bits;
}

Comparison compare_bits(const Bits& sent, const Bits& received, const CompareOptions& options)
{
    if (options.stride < 1)
        throw std::invalid_argument("compare: stride must be at least 1");
    if (options.max_latency < options.min_latency)
        throw std::invalid_argument("compare: latency range is empty");
    if (options.skip < 0)
        throw std::invalid_argument("compare: skip must not be negative");

    // Count every candidate
    std::vector<Comparison> candidates;
    long best_overlap = 0;
    const long sent_count = static_cast<long>(sent.size());
    const long received_count = static_cast<long>(received.size());

    for (int latency = options.min_latency; latency <= options.max_latency; ++latency) {
        long bits = 0;
        long errors = 0;
        for (long j = options.skip; j < received_count; ++j) {
            long index = static_cast<long>(options.stride) * j - latency;
            if (index < 0 || index >= sent_count)
                continue;
            ++bits;
            errors += (sent[index] != received[j]) ? 1 : 0;
        }
        candidates.push_back({latency, bits, errors, false});
        if (options.allow_inversion)
            candidates.push_back({latency, bits, bits - errors, true});
        if (bits > best_overlap)
            best_overlap = bits;
    }
    if (best_overlap == 0)
        throw std::invalid_argument("compare: sent and received bits never overlap in the latency range");

    // Lowest error ratio
    const Comparison* best = nullptr;
    for (const Comparison& result : candidates) {
        if (2 * result.bits < best_overlap)
            continue;
        if (!best || result.errors * best->bits < best->errors * result.bits)
            best = &result;
    }
    return *best;
}

}  // namespace sescan
