// ============================================================================
// lane_model.hpp                 Slicers, clocks and deserialiser of the lane
// ============================================================================
#pragma once

#include "sescan/link_signal.hpp"
#include "sescan/phase_table.hpp"
#include "sescan/waveform.hpp"

#include <array>
#include <cstdint>
#include <string>
#include <vector>

namespace sescan {

// Slicer k is stream k of the word: word[4k + j] is its sample in cycle j.
enum Slicer { slicer_d0 = 0, slicer_d1 = 1, slicer_e0 = 2, slicer_e1 = 3, slicer_s = 4 };
constexpr int slicer_count = 5;
extern const char* const slicer_names[slicer_count];

constexpr double clock_period_ps = 1250.0;
constexpr int    pi_codes        = 64;

// ----------------------------------------------------------------------------
// Parameters
// ----------------------------------------------------------------------------

struct LaneParameters {
    double   ui_ps = 625.0;
    Waveform pulse;                      // s, V
    double   pulse_start_ps  = 0.0;      // launch of the single 1 on the pulse's axis
    double   source_delay_ps = 0.0;      // launch of bit 0 after a ck_i rising crossing

    // The rising edge that clocks each slicer (d_ck, d_ckb, e_ck, e_ckb, s_ck),
    // ps after the ck_i rising crossing, against the code of its interpolator
    std::vector<PhaseTable> clock_tables;

    std::array<double, slicer_count> aperture_ps{};
    std::array<double, slicer_count> untrimmed_mv{};  // threshold at trim code 0
    std::vector<double> trim_shift_mv;                // codes -63..63, 0 at code 0
    std::vector<double> dac_threshold_mv;             // codes 0..127, scan slicer only
    double noise_mv_rms = 0.0;
};

LaneParameters read_lane_parameters(const std::string& path);

// ----------------------------------------------------------------------------
// Controls from the logic
// ----------------------------------------------------------------------------

struct LaneControls {
    int  cdr_code  = 0;
    int  scan_code = 0;
    std::array<int, slicer_count> trim{};
    int  dac_code  = 64;
    bool ctle_en   = true;
    bool scan_en   = false;
    int  scan_sel  = 0;
};

// ----------------------------------------------------------------------------
// Waveform from outside the model
// ----------------------------------------------------------------------------

// Differential voltage at the slicer inputs, in mV, at a time on the lane's
// axis. A lane given one decides on it in place of the source and the pulse.
class SlicerWaveform {
public:
    virtual ~SlicerWaveform() = default;
    virtual double voltage_mv(double time_ps) = 0;
};

// ----------------------------------------------------------------------------
// Lane
// ----------------------------------------------------------------------------

// One call to frame() makes the 20-bit word of four 800 MHz cycles with the
// controls held through them. Cycle m starts at the ck_i rising crossing
// m * 1250 ps, and the CDR code is followed across its wrap, so the clocks
// slip by whole periods without losing or repeating a cycle. The parameters
// are held by reference and must outlive the lane.
class Lane {
public:
    Lane(const LaneParameters& parameters, const SourceSettings& source, std::uint64_t noise_seed);

    std::uint32_t frame(const LaneControls& controls);

    long frames() const { return frame_; }
    double time_ps() const { return static_cast<double>(frame_) * 4 * clock_period_ps; }

    // Delay from a bit's launch to the centre of its eye at the slicer inputs,
    // from a PRBS7 eye of the pulse
    double centre_delay_ps() const { return centre_delay_ps_; }
    double eye_height_mv() const { return eye_height_mv_; }
    double long_run_mv() const { return step_.final_mv() / 2; }

    // Sampling instant of slicer k in cycle j of the last frame
    double instant_ps(int slicer, int cycle) const { return instants_[cycle][slicer]; }
    double threshold_mv(int slicer, const LaneControls& controls) const;
    long cdr_code_unwrapped() const { return cdr_unwrapped_; }

    // Data slicers against the sent bits, with the sampling phase error
    // against each bit's eye centre (SJ and frequency offset, without RJ)
    struct DataCheck {
        long   bits   = 0;
        long   errors = 0;
        double peak_phase_error_ps = 0.0;
        double sum_phase_error_ps  = 0.0;
        double sum_square_phase_error_ps = 0.0;
    };
    void check_data(bool on) { checking_ = on; }
    const DataCheck& data_check() const { return check_; }
    void reset_data_check() { check_ = DataCheck(); }

    // Zero crossings at the slicer inputs, ps after the ck_d edge of the cycle
    // that holds them: edges between a d0 and a d1 bit in crossings(0), the
    // others in crossings(1)
    void record_crossings(bool on);
    const std::vector<double>& crossings(int group) const { return crossings_[group]; }
    long crossings_missed() const { return crossings_missed_; }

    // Noise-free voltage at the scan slicer's instants, by the sent bit whose
    // eye centre lies nearest
    void record_levels(bool on) { recording_levels_ = on; }
    const std::vector<double>& levels(int bit) const { return levels_[bit]; }

    long scan_select_mismatches() const { return scan_select_mismatches_; }

    Source& source() { return source_; }
    SlicerInput& input() { return input_; }

    // Decisions from this waveform from the next frame on; nullptr returns
    // to the source. The waveform must outlive its use.
    void use_waveform(SlicerWaveform* waveform) { waveform_ = waveform; }

private:
    void find_crossings(double frame_end_ps, double reference_ps);

    const LaneParameters& parameters_;
    Source source_;
    StepResponse step_;
    SlicerInput input_;
    Random noise_;
    SlicerWaveform* waveform_ = nullptr;
    double rest_mv_;
    double centre_delay_ps_ = 0.0;
    double eye_height_mv_ = 0.0;

    long frame_ = 0;
    long cdr_unwrapped_ = 0;
    int cdr_last_ = 0;
    int scan_last_bit_ = 0;
    std::array<std::array<double, slicer_count>, 4> instants_{};
    LaneControls cached_;
    std::array<double, slicer_count> relative_{};
    std::array<double, slicer_count> threshold_{};

    bool checking_ = false;
    DataCheck check_;

    bool recording_ = false;
    long next_crossing_index_ = 0;
    std::vector<double> crossings_[2];
    long crossings_missed_ = 0;
    bool recording_levels_ = false;
    std::vector<double> levels_[2];
    long scan_select_mismatches_ = 0;
};

}  // namespace sescan
