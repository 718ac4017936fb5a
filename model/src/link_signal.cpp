// ============================================================================
// link_signal.cpp                Jittered source and slicer input voltage
// ============================================================================
#include "sescan/link_signal.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

namespace sescan {

namespace {

const double two_pi = 6.283185307179586476925;

std::uint64_t splitmix(std::uint64_t& state)
{
    std::uint64_t value = (state += 0x9e3779b97f4a7c15ull);
    value = (value ^ (value >> 30)) * 0xbf58476d1ce4e5b9ull;
    value = (value ^ (value >> 27)) * 0x94d049bb133111ebull;
    return value ^ (value >> 31);
}

std::uint64_t rotate(std::uint64_t value, int bits)
{
    return (value << bits) | (value >> (64 - bits));
}

}  // namespace

// ----------------------------------------------------------------------------
// Random numbers
// ----------------------------------------------------------------------------

Random::Random(std::uint64_t seed)
{
    for (std::uint64_t& word : state_)
        word = splitmix(seed);
}

std::uint64_t Random::next()
{
    const std::uint64_t result = rotate(state_[1] * 5, 7) * 9;
    const std::uint64_t shifted = state_[1] << 17;
    state_[2] ^= state_[0];
    state_[3] ^= state_[1];
    state_[1] ^= state_[2];
    state_[0] ^= state_[3];
    state_[2] ^= shifted;
    state_[3] = rotate(state_[3], 45);
    return result;
}

double Random::uniform()
{
    return static_cast<double>(next() >> 11) * 0x1.0p-53;
}

double Random::gaussian()
{
    if (has_spare_) {
        has_spare_ = false;
        return spare_;
    }
    double u, v, s;
    do {
        u = 2.0 * uniform() - 1.0;
        v = 2.0 * uniform() - 1.0;
        s = u * u + v * v;
    } while (s >= 1.0 || s == 0.0);
    double scale = std::sqrt(-2.0 * std::log(s) / s);
    spare_ = v * scale;
    has_spare_ = true;
    return u * scale;
}

// ----------------------------------------------------------------------------
// Pattern
// ----------------------------------------------------------------------------

Prbs::Prbs(int order, std::uint32_t seed) : order_(order)
{
    if (order == 7)
        tap_ = 6;
    else if (order == 31)
        tap_ = 28;
    else
        throw std::invalid_argument("PRBS order must be 7 or 31, not " + std::to_string(order));
    mask_ = (order == 31) ? 0x7fffffffu : ((1u << order) - 1u);
    state_ = seed & mask_;
    if (state_ == 0)
        throw std::invalid_argument("PRBS seed must have a non-zero bit among the lowest " + std::to_string(order));
}

int Prbs::next()
{
    std::uint32_t bit = ((state_ >> (order_ - 1)) ^ (state_ >> (tap_ - 1))) & 1u;
    state_ = ((state_ << 1) | bit) & mask_;
    return static_cast<int>(bit);
}

// ----------------------------------------------------------------------------
// Source timing
// ----------------------------------------------------------------------------

Source::Source(const SourceSettings& settings)
    : settings_(settings), period_(settings.ui_ps / (1.0 + settings.ppm * 1e-6)),
      prbs_(settings.prbs_order, settings.prbs_seed), random_(settings.seed)
{
    if (!(settings.ui_ps > 0.0))
        throw std::invalid_argument("source: UI must be positive");
    if (settings.sj_uipp < 0.0 || settings.rj_ui_rms < 0.0 || settings.sj_frequency_hz < 0.0)
        throw std::invalid_argument("source: jitter amplitudes and frequency must not be negative");
    if (std::fabs(settings.ppm) > 1e4)
        throw std::invalid_argument("source: frequency offset beyond 1 %");
}

double Source::sj_ps(double time_ps) const
{
    if (settings_.sj_uipp == 0.0)
        return 0.0;
    return 0.5 * settings_.sj_uipp * settings_.ui_ps *
           std::sin(two_pi * settings_.sj_frequency_hz * time_ps * 1e-12 + settings_.sj_phase_rad);
}

double Source::nominal_edge_ps(double index) const
{
    double time = settings_.delay_ps + index * period_;
    return time + sj_ps(time);
}

long Source::nearest_bit(double time_ps, double delay_ps, double* error_ps) const
{
    double launch = time_ps - delay_ps;
    long index = std::lround((launch - sj_ps(launch) - settings_.delay_ps) / period_);
    if (error_ps)
        *error_ps = launch - nominal_edge_ps(static_cast<double>(index));
    return index;
}

SourceBit Source::next()
{
    SourceBit result{index_, prbs_.next(), nominal_edge_ps(static_cast<double>(index_))};
    if (settings_.rj_ui_rms > 0.0)
        result.edge_ps += settings_.rj_ui_rms * settings_.ui_ps * random_.gaussian();
    ++index_;
    return result;
}

// ----------------------------------------------------------------------------
// Step response
// ----------------------------------------------------------------------------

StepResponse::StepResponse(const Waveform& pulse, double t_start_s, double baseline_v, double ui_ps, double grid_ps)
{
    if (pulse.time.size() < 2)
        throw std::invalid_argument("step response: the pulse has fewer than 2 samples");
    if (!(ui_ps > 0.0) || !(grid_ps > 0.0))
        throw std::invalid_argument("step response: UI and grid must be positive");
    const double lead = (pulse.time.front() - t_start_s) * 1e12;
    const double tail = (pulse.time.back() - t_start_s) * 1e12;
    if (tail < ui_ps)
        throw std::invalid_argument("step response: the pulse ends within one UI of its launch");

    // Pulse relative to its launch on the grid, mV
    const std::size_t pulse_count = static_cast<std::size_t>(std::floor((tail - lead) / grid_ps)) + 1;
    std::vector<double> pulse_mv(pulse_count);
    {
        std::size_t right = 1;
        for (std::size_t i = 0; i < pulse_count; ++i) {
            double time = t_start_s + (lead + static_cast<double>(i) * grid_ps) * 1e-12;
            while (right + 1 < pulse.time.size() && pulse.time[right] <= time)
                ++right;
            double span = pulse.time[right] - pulse.time[right - 1];
            double fraction = span > 0.0 ? std::clamp((time - pulse.time[right - 1]) / span, 0.0, 1.0) : 1.0;
            double value = pulse.value[right - 1] + fraction * (pulse.value[right] - pulse.value[right - 1]);
            pulse_mv[i] = (value - baseline_v) * 1e3;
        }
    }
    auto pulse_at = [&](double tau_ps) {
        double position = (tau_ps - lead) / grid_ps;
        if (position < 0.0 || position > static_cast<double>(pulse_count - 1))
            return 0.0;
        std::size_t index = std::min(static_cast<std::size_t>(position), pulse_count - 2);
        double fraction = position - static_cast<double>(index);
        return pulse_mv[index] + fraction * (pulse_mv[index + 1] - pulse_mv[index]);
    };

    // First sample that moves, so the table skips the pulse's quiet lead
    double peak = 0.0;
    for (double value : pulse_mv)
        peak = std::max(peak, std::fabs(value));
    if (!(peak > 0.0))
        throw std::invalid_argument("step response: the pulse never leaves its baseline");
    std::size_t moving = 0;
    while (std::fabs(pulse_mv[moving]) <= 1e-4 * peak)
        ++moving;
    first_ps_ = lead + static_cast<double>(moving > 0 ? moving - 1 : 0) * grid_ps;
    inverse_grid_ = 1.0 / grid_ps;

    const double last = tail + ui_ps;
    const std::size_t count = static_cast<std::size_t>(std::ceil((last - first_ps_) / grid_ps)) + 1;
    table_.resize(count);
    for (std::size_t i = 0; i < count; ++i) {
        double tau = first_ps_ + static_cast<double>(i) * grid_ps;
        double sum = 0.0;
        for (double shifted = tau; shifted >= lead; shifted -= ui_ps)
            sum += pulse_at(shifted);
        table_[i] = static_cast<float>(sum);
    }

    last_index_ = static_cast<double>(count - 1);

    // Mean over the last UI
    double sum = 0.0;
    std::size_t samples = 0;
    for (std::size_t i = 0; i < count; ++i)
        if (first_ps_ + static_cast<double>(i) * grid_ps >= tail) {
            sum += table_[i];
            ++samples;
        }
    final_mv_ = sum / static_cast<double>(samples);

    // Settling, within 0.01 % of the largest excursion of the step
    double largest = 0.0;
    for (double value : table_)
        largest = std::max(largest, std::fabs(value));
    std::size_t settled = count - 1;
    while (settled > 0 && std::fabs(table_[settled - 1] - final_mv_) <= 1e-4 * largest)
        --settled;
    settle_ps_ = first_ps_ + static_cast<double>(settled) * grid_ps;

    // Tail bound: from index i on, the residual r = s - final_mv is at most
    // its largest magnitude plus its total variation there. The cut is the
    // first index whose bound lies within 0.5 % of the largest excursion.
    double variation = std::fabs(static_cast<double>(table_.back()) - final_mv_);
    double peak_residual = variation;
    std::size_t cut = count - 1;
    tail_bound_mv_ = variation + peak_residual;
    for (std::size_t i = count - 1; i > 0; --i) {
        double next_variation = variation + std::fabs(static_cast<double>(table_[i]) - table_[i - 1]);
        double next_peak = std::max(peak_residual, std::fabs(static_cast<double>(table_[i - 1]) - final_mv_));
        if (next_variation + next_peak > 5e-3 * largest)
            break;
        variation = next_variation;
        peak_residual = next_peak;
        cut = i - 1;
        tail_bound_mv_ = variation + peak_residual;
    }
    tail_ps_ = first_ps_ + static_cast<double>(cut) * grid_ps;
}

// ----------------------------------------------------------------------------
// Slicer input
// ----------------------------------------------------------------------------

SlicerInput::SlicerInput(const StepResponse& response, double rest_mv, Source& source)
    : response_(response), source_(source), base_mv_(rest_mv - response.final_mv() / 2),
      history_(static_cast<std::size_t>(history_bits), 0)
{
    SourceBit first = source_.next();
    next_edge_ps_ = first.edge_ps;
    next_bit_ = first.bit;
}

void SlicerInput::generate_to(double time_ps)
{
    const double horizon = time_ps - response_.first_ps();
    while (next_edge_ps_ <= horizon) {
        history_[static_cast<std::size_t>(next_index_ % history_bits)] = static_cast<std::uint8_t>(next_bit_);
        if (next_bit_ != last_bit_)
            transitions_.push_back({next_edge_ps_, next_bit_ ? 1.0 : -1.0, next_index_});
        last_bit_ = next_bit_;
        ++next_index_;

        // Edges are kept in order, so a sum can stop at the first one still
        // ahead. Reordering would need neighbouring RJ draws a UI apart.
        SourceBit bit = source_.next();
        next_edge_ps_ = std::max(bit.edge_ps, next_edge_ps_);
        next_bit_ = bit.bit;
    }
}

double SlicerInput::voltage(double time_ps)
{
    generate_to(time_ps);
    double sum = base_mv_ + settled_ * response_.final_mv();
    const double horizon = time_ps - response_.first_ps();
    const Transition* end = transitions_.data() + transitions_.size();
    for (const Transition* transition = transitions_.data() + oldest_;
         transition != end && transition->edge_ps < horizon; ++transition)
        sum += transition->step * response_(time_ps - transition->edge_ps);
    return sum;
}

// The steps strictly alternate in sign, so the transitions older than the
// tail cut add final_mv times 0 or their oldest step, plus residuals whose
// sum, taken in adjacent pairs, lies within the tail bound. Only a decision
// closer to its level than that bound needs the residuals summed.
bool SlicerInput::decide(double time_ps, double level_mv)
{
    generate_to(time_ps);
    const double horizon = time_ps - response_.first_ps();
    const double cut = time_ps - response_.tail_ps();
    const Transition* oldest = transitions_.data() + oldest_;
    const Transition* newest = transitions_.data() + transitions_.size();
    while (newest != oldest && (newest - 1)->edge_ps >= horizon)
        --newest;

    double sum = base_mv_ + settled_ * response_.final_mv();
    const Transition* recent = newest;
    while (recent != oldest && (recent - 1)->edge_ps >= cut) {
        --recent;
        sum += recent->step * response_(time_ps - recent->edge_ps);
    }
    const long old_count = recent - oldest;
    if (old_count % 2 == 1)
        sum += oldest->step * response_.final_mv();

    if (old_count == 0 || std::fabs(sum - level_mv) > response_.tail_bound_mv())
        return sum > level_mv;
    return voltage(time_ps) > level_mv;
}

void SlicerInput::forget_before(double time_ps)
{
    const double oldest = time_ps - response_.settle_ps();
    while (oldest_ < transitions_.size() && transitions_[oldest_].edge_ps < oldest) {
        settled_ += transitions_[oldest_].step;
        ++oldest_;
    }
    if (oldest_ > 4096 && 2 * oldest_ > transitions_.size()) {
        transitions_.erase(transitions_.begin(), transitions_.begin() + static_cast<long>(oldest_));
        oldest_ = 0;
    }
}

int SlicerInput::bit(long index) const
{
    if (index < 0 || index >= next_index_ || index < next_index_ - history_bits)
        throw std::out_of_range("sent bit " + std::to_string(index) + " is not held");
    return history_[static_cast<std::size_t>(index % history_bits)];
}

}  // namespace sescan
