// ============================================================================
// link_signal.hpp                Jittered source and slicer input voltage
// ============================================================================
#pragma once

#include "sescan/waveform.hpp"

#include <cstdint>
#include <vector>

namespace sescan {

// ----------------------------------------------------------------------------
// Random numbers
// ----------------------------------------------------------------------------

// xoshiro256** with a splitmix64 seed and a polar Gaussian, so that a seed
// gives the same stream with every standard library.
class Random {
public:
    explicit Random(std::uint64_t seed);

    std::uint64_t next();
    double uniform();   // [0, 1)
    double gaussian();  // zero mean, unit variance

private:
    std::uint64_t state_[4];
    double spare_ = 0.0;
    bool has_spare_ = false;
};

// ----------------------------------------------------------------------------
// Pattern
// ----------------------------------------------------------------------------

// PRBS7 (x^7 + x^6 + 1) or PRBS31 (x^31 + x^28 + 1). The new bit is shifted
// in at the bottom and is the bit sent.
class Prbs {
public:
    Prbs(int order, std::uint32_t seed);
    int next();

private:
    int order_;
    int tap_;
    std::uint32_t mask_;
    std::uint32_t state_;
};

// ----------------------------------------------------------------------------
// Source timing
// ----------------------------------------------------------------------------

struct SourceSettings {
    double ui_ps           = 625.0;
    double delay_ps        = 0.0;    // launch of bit 0 after a ck_i rising crossing
    double ppm             = 0.0;    // positive: the source runs faster than the lane clocks
    double sj_uipp         = 0.0;
    double sj_frequency_hz = 0.0;
    double sj_phase_rad    = 0.0;
    double rj_ui_rms       = 0.0;
    int    prbs_order      = 7;
    std::uint32_t prbs_seed = 0x7fffffffu;
    std::uint64_t seed     = 1;
};

struct SourceBit {
    long   index;
    int    bit;
    double edge_ps;  // start of the bit, with every jitter
};

class Source {
public:
    explicit Source(const SourceSettings& settings);

    SourceBit next();

    double period_ps() const { return period_; }
    double sj_ps(double time_ps) const;

    // Start of bit n with frequency offset and SJ, without RJ
    double nominal_edge_ps(double index) const;

    // Bit whose start, shifted by delay_ps, lies nearest to time_ps, and how
    // far time_ps lies after it. SJ is read at time_ps - delay_ps.
    long nearest_bit(double time_ps, double delay_ps, double* error_ps = nullptr) const;

    const SourceSettings& settings() const { return settings_; }

private:
    SourceSettings settings_;
    double period_;
    Prbs prbs_;
    Random random_;
    long index_ = 0;
};

// ----------------------------------------------------------------------------
// Step response
// ----------------------------------------------------------------------------

// Response at the slicer inputs to the source stepping from all zeros to all
// ones at tau = 0, built as the sum of the single-bit response p over the
// bits 0, 1, 2, ...: s(tau) = sum_k (p(tau - k*ui) - baseline). It is
// tabulated on a fine grid, is 0 before the pulse's first sample that moves,
// and holds its mean over the last UI (final_mv) beyond the table.
class StepResponse {
public:
    // pulse in s and V; t_start is the launch of the single 1 on its axis
    StepResponse(const Waveform& pulse, double t_start_s, double baseline_v, double ui_ps, double grid_ps = 1.0);

    double operator()(double tau_ps) const
    {
        double position = (tau_ps - first_ps_) * inverse_grid_;
        if (position <= 0.0)
            return 0.0;
        if (position >= last_index_)
            return final_mv_;
        // A signed index converts in one instruction.
        long index = static_cast<long>(position);
        double fraction = position - static_cast<double>(index);
        double left = table_[static_cast<std::size_t>(index)];
        return left + fraction * (static_cast<double>(table_[static_cast<std::size_t>(index) + 1]) - left);
    }

    double first_ps() const { return first_ps_; }
    double last_ps() const { return first_ps_ + static_cast<double>(table_.size() - 1) / inverse_grid_; }
    double final_mv() const { return final_mv_; }

    // From here on the step stays within 0.01 % of its largest excursion of
    // final_mv, so a transition this old is folded into the settled level.
    double settle_ps() const { return settle_ps_; }

    // Beyond tail_ps, the steps of alternating transitions add up to within
    // tail_bound_mv of final_mv times their count modulo 2.
    double tail_ps() const { return tail_ps_; }
    double tail_bound_mv() const { return tail_bound_mv_; }

private:
    // Single precision keeps the table in cache; its rounding is below 0.1 uV.
    std::vector<float> table_;
    double last_index_;
    double first_ps_;
    double settle_ps_;
    double tail_ps_;
    double tail_bound_mv_;
    double inverse_grid_;
    double final_mv_;
};

// ----------------------------------------------------------------------------
// Slicer input
// ----------------------------------------------------------------------------

// v(t) = rest - final/2 + sum_n (b_n - b_(n-1)) * s(t - e_n), with b_(-1) = 0,
// so that a long run of zeros sits at rest - final/2 and of ones at
// rest + final/2, as a DC-balanced pattern through AC coupling does.
class SlicerInput {
public:
    SlicerInput(const StepResponse& response, double rest_mv, Source& source);

    double voltage(double time_ps);

    // Exactly voltage(time_ps) > level_mv, summing the settled tail only when
    // the decision is close
    bool decide(double time_ps, double level_mv);

    // Transitions whose step has settled for every instant at or after
    // time_ps are folded into the settled level.
    void forget_before(double time_ps);

    // Sent bit n; only the last history_bits bits are kept.
    int bit(long index) const;
    long bits_generated() const { return next_index_; }

    // Start times of the transitions generated so far, with their new bit
    struct Transition {
        double edge_ps;
        double step;   // +1 or -1
        long   index;
    };
    std::size_t transition_count() const { return transitions_.size() - oldest_; }
    const Transition& transition(std::size_t i) const { return transitions_[oldest_ + i]; }

    // Pulls source bits until every transition that reaches time_ps is known
    void generate_to(double time_ps);

    static constexpr long history_bits = 1 << 14;

private:
    const StepResponse& response_;
    Source& source_;
    double base_mv_;
    double settled_ = 0.0;
    int last_bit_ = 0;
    long next_index_ = 0;
    double next_edge_ps_;
    int next_bit_;
    std::vector<Transition> transitions_;  // folded ones before oldest_
    std::size_t oldest_ = 0;
    std::vector<std::uint8_t> history_;
};

}  // namespace sescan
