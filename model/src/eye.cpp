// ============================================================================
// eye.cpp                        Eye height, width and centre of a waveform
// ============================================================================
#include "sescan/eye.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

namespace sescan {
namespace {

const double infinity = std::numeric_limits<double>::infinity();

long floor_div(long a, long b)
{
    long quotient = a / b;
    return (a % b != 0 && ((a < 0) != (b < 0))) ? quotient - 1 : quotient;
}

long wrap(long a, long b)
{
    return a - floor_div(a, b) * b;
}

// ----------------------------------------------------------------------------
// Folding
// ----------------------------------------------------------------------------

// Sample m sits at t0 + (m + 0.5) * bin_width, in phase bin m mod bins.
struct Folded {
    long bins;
    double bin_width;
    long first;
    std::vector<double> values;

    long last() const { return first + static_cast<long>(values.size()) - 1; }
    double at(long m) const { return values[static_cast<std::size_t>(m - first)]; }
};

Folded fold(const Waveform& waveform, const EyeOptions& options)
{
    if (!(options.ui > 0.0) || !(options.bin > 0.0) || options.bin > options.ui / 8)
        throw std::invalid_argument("eye: ui and bin must be positive, with at least 8 bins per UI");
    if (!(options.to > options.from))
        throw std::invalid_argument("eye: window end must follow its start");
    if (options.from < waveform.time.front() || options.to > waveform.time.back())
        throw std::invalid_argument("eye: window lies outside the waveform");
    if (options.to - options.from < 4 * options.ui)
        throw std::invalid_argument("eye: window holds fewer than 4 UI");

    Folded folded;
    folded.bins = std::lround(options.ui / options.bin);
    folded.bin_width = options.ui / static_cast<double>(folded.bins);
    folded.first = static_cast<long>(std::ceil((options.from - options.t0) / folded.bin_width - 0.5));
    long last = static_cast<long>(std::floor((options.to - options.t0) / folded.bin_width - 0.5));

    // Walk the waveform once, interpolating linearly
    const std::vector<double>& t = waveform.time;
    std::size_t right = 1;
    for (long m = folded.first; m <= last; ++m) {
        double time = options.t0 + (static_cast<double>(m) + 0.5) * folded.bin_width;
        while (right + 1 < t.size() && t[right] <= time)
            ++right;
        double span = t[right] - t[right - 1];
        double fraction = span > 0.0 ? (time - t[right - 1]) / span : 1.0;
        fraction = std::clamp(fraction, 0.0, 1.0);
        folded.values.push_back(waveform.value[right - 1] +
                                fraction * (waveform.value[right] - waveform.value[right - 1]));
    }
    return folded;
}

// ----------------------------------------------------------------------------
// Opening per phase bin
// ----------------------------------------------------------------------------

// Cell n holds samples n*bins + centre - bins/2 up to, not including,
// n*bins + centre + bins - bins/2. Its decision is -1 for a cell left out.
template <typename Decide>
std::vector<double> opening_profile(const Folded& folded, long centre, Decide decide, long& cells)
{
    std::vector<double> lowest_one(static_cast<std::size_t>(folded.bins), infinity);
    std::vector<double> highest_zero(static_cast<std::size_t>(folded.bins), -infinity);
    const long half = folded.bins / 2;

    cells = 0;
    long n_first = floor_div(folded.first - centre + half, folded.bins);
    long n_last = floor_div(folded.last() - centre + half, folded.bins);
    for (long n = n_first; n <= n_last; ++n) {
        int decision = decide(n, n * folded.bins + centre);
        if (decision < 0)
            continue;
        ++cells;
        long begin = std::max(n * folded.bins + centre - half, folded.first);
        long end = std::min(n * folded.bins + centre - half + folded.bins - 1, folded.last());
        for (long m = begin; m <= end; ++m) {
            std::size_t phase = static_cast<std::size_t>(wrap(m, folded.bins));
            double value = folded.at(m);
            if (decision == 1)
                lowest_one[phase] = std::min(lowest_one[phase], value);
            else
                highest_zero[phase] = std::max(highest_zero[phase], value);
        }
    }

    std::vector<double> opening(static_cast<std::size_t>(folded.bins));
    for (std::size_t j = 0; j < opening.size(); ++j) {
        bool both = std::isfinite(lowest_one[j]) && std::isfinite(highest_zero[j]);
        opening[j] = both ? lowest_one[j] - highest_zero[j] : -infinity;
    }
    return opening;
}

// ----------------------------------------------------------------------------
// Open span
// ----------------------------------------------------------------------------

struct Span {
    long start = 0;
    long length = 0;
};

// Longest circular run of bins with positive opening
Span longest_open_span(const std::vector<double>& opening)
{
    const long bins = static_cast<long>(opening.size());
    Span best;
    long closed = -1;
    long narrowest = 0;
    for (long j = 0; j < bins; ++j) {
        if (!(opening[static_cast<std::size_t>(j)] > 0.0))
            closed = j;
        if (opening[static_cast<std::size_t>(j)] < opening[static_cast<std::size_t>(narrowest)])
            narrowest = j;
    }

    // An eye open at every phase is centred opposite its narrowest bin.
    if (closed < 0)
        return {wrap(narrowest + 1, bins), bins};

    // Start just after a closed bin so that no run wraps unseen
    long run_start = 0;
    long run_length = 0;
    for (long k = 1; k <= bins; ++k) {
        long j = wrap(closed + k, bins);
        if (opening[static_cast<std::size_t>(j)] > 0.0) {
            if (run_length == 0)
                run_start = j;
            ++run_length;
            if (run_length > best.length)
                best = {run_start, run_length};
        } else {
            run_length = 0;
        }
    }
    return best;
}

struct Pass {
    std::vector<double> opening;
    Span span;
    long cells = 0;
    double middle_bins = 0.0;  // unwrapped, near the centre it started from
    long next_centre = 0;
};

template <typename Decide>
Pass run_pass(const Folded& folded, long centre, Decide decide, bool hold_unit_interval)
{
    Pass pass;
    pass.opening = opening_profile(folded, centre, decide, pass.cells);
    pass.span = longest_open_span(pass.opening);

    double middle;
    if (pass.span.length == 0) {
        auto best = std::max_element(pass.opening.begin(), pass.opening.end());
        middle = static_cast<double>(best - pass.opening.begin()) + 0.5;
    } else {
        middle = static_cast<double>(pass.span.start) + 0.5 * static_cast<double>(pass.span.length);
    }

    // Unwrap onto the previous centre so that cell numbers stay put, unless
    // they are tied to the unit interval that holds the centre
    double bins = static_cast<double>(folded.bins);
    if (hold_unit_interval)
        middle = std::fmod(middle, bins);
    else
        middle += bins * std::round((static_cast<double>(centre) - middle) / bins);
    pass.middle_bins = middle;
    pass.next_centre = static_cast<long>(std::floor(middle));
    return pass;
}

template <typename Decide>
Pass settle(const Folded& folded, long centre, Decide decide, bool hold_unit_interval = false)
{
    Pass pass = run_pass(folded, centre, decide, hold_unit_interval);
    for (int iteration = 0; iteration < 40 && pass.next_centre != centre; ++iteration) {
        centre = pass.next_centre;
        pass = run_pass(folded, centre, decide, hold_unit_interval);
    }
    pass.next_centre = centre;
    return pass;
}

double peak(const std::vector<double>& opening)
{
    return *std::max_element(opening.begin(), opening.end());
}

// Phase where the waveform stays furthest from the threshold on average
long first_guess(const Folded& folded, double threshold)
{
    std::vector<double> distance(static_cast<std::size_t>(folded.bins), 0.0);
    for (long m = folded.first; m <= folded.last(); ++m)
        distance[static_cast<std::size_t>(wrap(m, folded.bins))] += std::fabs(folded.at(m) - threshold);
    return static_cast<long>(std::max_element(distance.begin(), distance.end()) - distance.begin());
}

}  // namespace

// ----------------------------------------------------------------------------
// Eye measurement
// ----------------------------------------------------------------------------

EyeResult measure_eye(const Waveform& waveform, const EyeOptions& options)
{
    const Folded folded = fold(waveform, options);
    const long bins = folded.bins;

    // Decision-directed eye
    auto decide_at_centre = [&](long, long centre_sample) {
        if (centre_sample < folded.first || centre_sample > folded.last())
            return -1;
        return folded.at(centre_sample) > options.threshold ? 1 : 0;
    };
    Pass pass = settle(folded, first_guess(folded, options.threshold), decide_at_centre);
    bool decision_directed = options.bits.empty();
    int latency = 0;

    if (!decision_directed) {
        const Bits& bits = options.bits;
        const long bit_count = static_cast<long>(bits.size());
        auto decide_by_bits = [&](long latency_ui) {
            return [&bits, bit_count, latency_ui](long n, long) {
                long index = n - latency_ui;
                return (index < 0 || index >= bit_count) ? -1 : bits[static_cast<std::size_t>(index)];
            };
        };

        long centre = pass.next_centre;
        if (options.latency_ui) {
            // Given latency counts cells by the unit interval holding their centre
            centre = wrap(centre, bins);
            latency = *options.latency_ui;
            pass = settle(folded, centre, decide_by_bits(latency), true);
        } else {
            // Latency from the decisions at the eye centre
            long n_first = -floor_div(centre - folded.first, bins);
            long n_last = floor_div(folded.last() - centre, bins);
            Bits decisions;
            for (long n = n_first; n <= n_last; ++n)
                decisions.push_back(decide_at_centre(n, n * bins + centre));
            CompareOptions search;
            search.min_latency = static_cast<int>(-n_first);
            search.max_latency = static_cast<int>(options.max_latency_ui - n_first);
            latency = compare_bits(bits, decisions, search).latency + static_cast<int>(n_first);
            Pass found = settle(folded, centre, decide_by_bits(latency));

            // A closed eye gives poor decisions, so try every latency
            if (found.span.length == 0) {
                double found_peak = peak(found.opening);
                for (int candidate = 0; candidate <= options.max_latency_ui; ++candidate) {
                    Pass trial = settle(folded, centre, decide_by_bits(candidate));
                    if (peak(trial.opening) > found_peak) {
                        found = trial;
                        found_peak = peak(trial.opening);
                        latency = candidate;
                    }
                }
            }
            pass = found;

            // Renumber cells by the unit interval that holds their centre
            long shift = floor_div(pass.next_centre, bins);
            latency += static_cast<int>(shift);
        }
    }

    // Figures
    EyeResult result;
    result.opening_v = pass.opening;
    result.cells = pass.cells;
    result.latency_ui = latency;
    double ui_bins = static_cast<double>(bins);
    result.centre_s = std::fmod(std::fmod(pass.middle_bins, ui_bins) + ui_bins, ui_bins) * folded.bin_width;

    double width_ui = static_cast<double>(pass.span.length) / ui_bins;
    bool too_narrow = decision_directed && width_ui < options.min_open_ui;
    if (pass.span.length > 0 && !too_narrow) {
        result.open = true;
        result.width_ui = width_ui;
        result.height_v = peak(pass.opening);
    }
    return result;
}

}  // namespace sescan
