// ============================================================================
// lane_model.cpp                 Slicers, clocks and deserialiser of the lane
// ============================================================================
#include "sescan/lane_model.hpp"

#include "sescan/bits.hpp"
#include "sescan/eye.hpp"
#include "sescan/lane_codes.hpp"
#include "sescan/parameters.hpp"
#include "sescan/pulse_model.hpp"
#include "sescan/text_input.hpp"

#include <cmath>
#include <map>
#include <stdexcept>

namespace sescan {

const char* const slicer_names[slicer_count] = {"d0", "d1", "e0", "e1", "s"};

namespace {

// ----------------------------------------------------------------------------
// Table files
// ----------------------------------------------------------------------------

// Rows of "code value", every code from first to last exactly once
std::vector<double> read_code_table(const std::string& path, long first, long last)
{
    std::map<long, double> values;
    for (const TextLine& line : read_text_lines(path)) {
        if (line.fields.size() != 2)
            input_error(path, line.number, "needs 'code value'");
        long code = parse_integer(line.fields[0], path, line.number);
        double value = parse_number(line.fields[1], path, line.number);
        if (code < first || code > last)
            input_error(path, line.number, "code " + line.fields[0] + " is outside " + std::to_string(first) +
                                               " to " + std::to_string(last));
        if (!values.emplace(code, value).second)
            input_error(path, line.number, "code " + line.fields[0] + " is listed twice");
    }
    std::vector<double> ordered;
    for (long code = first; code <= last; ++code) {
        auto found = values.find(code);
        if (found == values.end())
            input_error(path, 0, "code " + std::to_string(code) + " is missing");
        ordered.push_back(found->second);
    }
    return ordered;
}

double wrapped(double value, double period)
{
    value = std::fmod(value + period / 2, period);
    if (value < 0)
        value += period;
    return value - period / 2;
}

int wrapped_code(int step)
{
    step %= pi_codes;
    if (step >= pi_codes / 2)
        step -= pi_codes;
    if (step < -pi_codes / 2)
        step += pi_codes;
    return step;
}

const double nominal_ps[4] = {0.0, clock_period_ps / 2, clock_period_ps / 4, 3 * clock_period_ps / 4};

}  // namespace

// ----------------------------------------------------------------------------
// Parameters
// ----------------------------------------------------------------------------

LaneParameters read_lane_parameters(const std::string& path)
{
    ParameterFile file(path);
    LaneParameters parameters;

    parameters.ui_ps = file.number("ui_ps");
    if (std::fabs(2 * parameters.ui_ps - clock_period_ps) > 1e-6)
        input_error(path, 0, "ui_ps must be half of the 1250 ps clock period");
    parameters.pulse = read_waveform(file.file("pulse_file"));
    parameters.pulse_start_ps = file.number("pulse_start_ps");
    double start = parameters.pulse_start_ps * 1e-12;
    if (start < parameters.pulse.time.front() || start > parameters.pulse.time.back())
        input_error(path, 0, "pulse_start_ps lies outside the pulse file");
    parameters.source_delay_ps = file.number("source_delay_ps");

    const std::string table = file.file("phase_table_file");
    for (int slicer = 0; slicer < slicer_count; ++slicer)
        parameters.clock_tables.push_back(read_phase_table(table, clock_period_ps, pi_codes, slicer + 1));

    // Every edge within 45 degrees of its place after d_ck, to catch swapped columns
    const char* const columns[slicer_count] = {"d_ck", "d_ckb", "e_ck", "e_ckb", "s_ck"};
    for (int slicer = 1; slicer < slicer_count; ++slicer)
        for (int code = 0; code < pi_codes; ++code) {
            double nominal = slicer == slicer_s ? 0.0 : nominal_ps[slicer];
            double phase = parameters.clock_tables[static_cast<std::size_t>(slicer)].time_ps(code);
            double miss = wrapped(phase - parameters.clock_tables[slicer_d0].time_ps(code) - nominal, clock_period_ps);
            if (std::fabs(miss) > clock_period_ps / 8)
                input_error(table, 0, std::string(columns[slicer]) + " at code " + std::to_string(code) + " lies " +
                                          std::to_string(miss) + " ps from its place after d_ck");
        }

    std::vector<double> aperture = file.numbers("aperture_ps", slicer_count);
    std::vector<double> untrimmed = file.numbers("untrimmed_mv", slicer_count);
    for (int slicer = 0; slicer < slicer_count; ++slicer) {
        parameters.aperture_ps[static_cast<std::size_t>(slicer)] = aperture[static_cast<std::size_t>(slicer)];
        parameters.untrimmed_mv[static_cast<std::size_t>(slicer)] = untrimmed[static_cast<std::size_t>(slicer)];
    }

    // Trim: a measured sweep or a uniform step
    if (file.has("trim_table_file") == file.has("trim_step_mv"))
        input_error(path, 0, "needs exactly one of trim_table_file and trim_step_mv");
    if (file.has("trim_table_file")) {
        std::vector<double> sweep = read_code_table(file.file("trim_table_file"), -63, 63);
        for (double threshold : sweep)
            parameters.trim_shift_mv.push_back(threshold - sweep[63]);
    } else {
        double step = file.number("trim_step_mv");
        for (int code = -63; code <= 63; ++code)
            parameters.trim_shift_mv.push_back(code * step);
    }

    // Scan threshold: a measured transfer or a uniform step about code 64
    if (file.has("dac_table_file") == file.has("dac_step_mv"))
        input_error(path, 0, "needs exactly one of dac_table_file and dac_step_mv");
    if (file.has("dac_table_file")) {
        parameters.dac_threshold_mv = read_code_table(file.file("dac_table_file"), 0, 127);
    } else {
        double step = file.number("dac_step_mv");
        for (int code = 0; code < 128; ++code)
            parameters.dac_threshold_mv.push_back((code - 64) * step);
    }

    parameters.noise_mv_rms = file.number("noise_mv_rms");
    if (parameters.noise_mv_rms < 0.0)
        input_error(path, 0, "noise_mv_rms must not be negative");
    file.check_all_read();
    return parameters;
}

// ----------------------------------------------------------------------------
// Lane
// ----------------------------------------------------------------------------

Lane::Lane(const LaneParameters& parameters, const SourceSettings& source, std::uint64_t noise_seed)
    : parameters_(parameters), source_(source),
      step_(parameters.pulse, parameters.pulse_start_ps * 1e-12,
            value_at(parameters.pulse, parameters.pulse_start_ps * 1e-12), parameters.ui_ps),
      input_(step_, value_at(parameters.pulse, parameters.pulse_start_ps * 1e-12) * 1e3, source_),
      noise_(noise_seed), rest_mv_(value_at(parameters.pulse, parameters.pulse_start_ps * 1e-12) * 1e3)
{
    if (static_cast<int>(parameters.clock_tables.size()) != slicer_count)
        throw std::invalid_argument("lane: needs one clock table per slicer");
    if (parameters.trim_shift_mv.size() != 127 || parameters.dac_threshold_mv.size() != 128)
        throw std::invalid_argument("lane: trim or DAC table of the wrong length");

    // Eye centre of a PRBS7 pattern without jitter
    Bits pattern;
    Prbs prbs(7, 0x7f);
    for (int bit = 0; bit < 254; ++bit)
        pattern.push_back(prbs.next());
    PulseOptions pulse;
    pulse.ui = parameters.ui_ps * 1e-12;
    pulse.t_start = parameters.pulse_start_ps * 1e-12;
    pulse.baseline = rest_mv_ * 1e-3;
    pulse.v0 = (rest_mv_ - step_.final_mv() / 2) * 1e-3;
    Waveform wave = superpose(parameters.pulse, pattern, pulse);

    EyeOptions eye;
    eye.ui = pulse.ui;
    eye.from = 20 * pulse.ui;
    eye.to = 240 * pulse.ui;
    eye.threshold = rest_mv_ * 1e-3;
    eye.bits = pattern;
    EyeResult result = measure_eye(wave, eye);
    centre_delay_ps_ = result.latency_ui * parameters.ui_ps + result.centre_s * 1e12;
    eye_height_mv_ = result.height_v * 1e3;
}

double Lane::threshold_mv(int slicer, const LaneControls& controls) const
{
    const std::size_t index = static_cast<std::size_t>(slicer);
    int trim = controls.trim[index];
    if (trim < -63 || trim > 63)
        throw std::invalid_argument("lane: trim code " + std::to_string(trim) + " is outside -63 to 63");
    double threshold = parameters_.untrimmed_mv[index] + parameters_.trim_shift_mv[static_cast<std::size_t>(trim + 63)];
    if (slicer == slicer_s) {
        if (controls.dac_code < 0 || controls.dac_code > 127)
            throw std::invalid_argument("lane: DAC code " + std::to_string(controls.dac_code) + " is outside 0 to 127");
        threshold += parameters_.dac_threshold_mv[static_cast<std::size_t>(controls.dac_code)];
    }
    return threshold;
}

void Lane::record_crossings(bool on)
{
    if (on && !recording_)
        next_crossing_index_ = input_.bits_generated();
    recording_ = on;
}

std::uint32_t Lane::frame(const LaneControls& controls)
{
    if (controls.cdr_code < 0 || controls.cdr_code >= pi_codes || controls.scan_code < 0 ||
        controls.scan_code >= pi_codes)
        throw std::invalid_argument("lane: interpolator code outside 0 to 63");

    // Clock phases of this frame
    cdr_unwrapped_ = frame_ == 0 ? controls.cdr_code : cdr_unwrapped_ + wrapped_code(controls.cdr_code - cdr_last_);
    cdr_last_ = controls.cdr_code;
    const std::vector<PhaseTable>& tables = parameters_.clock_tables;
    const double d_phase = tables[slicer_d0].time_ps(cdr_unwrapped_);
    const int offset = ((controls.scan_code - controls.cdr_code) % pi_codes + pi_codes) % pi_codes;

    // Instants and thresholds are kept while the codes that set them hold.
    std::array<double, slicer_count>& relative = relative_;
    std::array<double, slicer_count>& threshold = threshold_;
    const bool same = frame_ > 0 && controls.cdr_code == cached_.cdr_code && controls.scan_code == cached_.scan_code &&
                      controls.trim == cached_.trim && controls.dac_code == cached_.dac_code;
    cached_ = controls;
    for (int slicer = 0; slicer < slicer_count && !same; ++slicer) {
        double nominal = slicer == slicer_s ? offset * clock_period_ps / pi_codes : nominal_ps[slicer];
        int code = slicer == slicer_s ? controls.scan_code : controls.cdr_code;
        double phase = tables[static_cast<std::size_t>(slicer)].time_ps(code);
        relative[static_cast<std::size_t>(slicer)] =
            nominal + wrapped(phase - d_phase - nominal, clock_period_ps) +
            parameters_.aperture_ps[static_cast<std::size_t>(slicer)];
        threshold[static_cast<std::size_t>(slicer)] = threshold_mv(slicer, controls);
    }
    if (controls.scan_en && controls.scan_sel != scan_select(offset))
        ++scan_select_mismatches_;

    const double frame_start = static_cast<double>(4 * frame_) * clock_period_ps + d_phase;
    input_.forget_before(frame_start - 2 * clock_period_ps);

    // Decisions
    std::uint32_t word = 0;
    for (int cycle = 0; cycle < 4; ++cycle) {
        const double reference = frame_start + cycle * clock_period_ps;
        for (int slicer = 0; slicer < slicer_count; ++slicer) {
            const std::size_t index = static_cast<std::size_t>(slicer);
            const double instant = reference + relative[index];
            instants_[static_cast<std::size_t>(cycle)][index] = instant;

            int decision;
            if (slicer == slicer_s && !controls.scan_en) {
                decision = scan_last_bit_;
            } else if (waveform_) {
                double voltage = controls.ctle_en ? waveform_->voltage_mv(instant) : 0.0;
                if (parameters_.noise_mv_rms > 0.0)
                    voltage += parameters_.noise_mv_rms * noise_.gaussian();
                decision = voltage > threshold[index] ? 1 : 0;
                if (slicer == slicer_s)
                    scan_last_bit_ = decision;
            } else if (recording_levels_ && slicer == slicer_s) {
                double voltage = controls.ctle_en ? input_.voltage(instant) : 0.0;
                long bit = source_.nearest_bit(instant, centre_delay_ps_);
                input_.generate_to(instant);
                if (bit >= 0)
                    levels_[input_.bit(bit)].push_back(voltage);
                if (parameters_.noise_mv_rms > 0.0)
                    voltage += parameters_.noise_mv_rms * noise_.gaussian();
                decision = voltage > threshold[index] ? 1 : 0;
                scan_last_bit_ = decision;
            } else {
                double noise = parameters_.noise_mv_rms > 0.0 ? parameters_.noise_mv_rms * noise_.gaussian() : 0.0;
                if (controls.ctle_en)
                    decision = input_.decide(instant, threshold[index] - noise) ? 1 : 0;
                else
                    decision = noise > threshold[index] ? 1 : 0;
                if (slicer == slicer_s)
                    scan_last_bit_ = decision;
            }
            word |= static_cast<std::uint32_t>(decision) << (4 * slicer + cycle);

            if (checking_ && (slicer == slicer_d0 || slicer == slicer_d1)) {
                double error_ps;
                long bit = source_.nearest_bit(instant, centre_delay_ps_, &error_ps);
                if (bit >= 0) {
                    input_.generate_to(instant);
                    ++check_.bits;
                    if (decision != input_.bit(bit))
                        ++check_.errors;
                    check_.peak_phase_error_ps = std::max(check_.peak_phase_error_ps, std::fabs(error_ps));
                    check_.sum_phase_error_ps += error_ps;
                    check_.sum_square_phase_error_ps += error_ps * error_ps;
                }
            }
        }
    }

    if (recording_)
        find_crossings(frame_start + 4 * clock_period_ps, frame_start);
    ++frame_;
    return word;
}

void Lane::find_crossings(double frame_end_ps, double reference_ps)
{
    const double ui = source_.period_ps();
    const double guess_delay = centre_delay_ps_ - ui / 2;
    const double coarse = ui / 8;

    // The search can pull new transitions in, so they are walked by index.
    input_.generate_to(frame_end_ps + ui);
    for (std::size_t i = 0; i < input_.transition_count(); ++i) {
        const SlicerInput::Transition transition = input_.transition(i);
        if (transition.index < next_crossing_index_)
            continue;
        const double guess = transition.edge_ps + guess_delay;
        if (guess >= frame_end_ps)
            break;
        next_crossing_index_ = transition.index + 1;

        // Sign change nearest the guess, then bisection
        double best_low = 0.0;
        bool found = false;
        double previous = input_.voltage(guess - 4 * coarse) * transition.step;
        for (int point = -3; point <= 4; ++point) {
            double value = input_.voltage(guess + point * coarse) * transition.step;
            if (previous <= 0.0 && value > 0.0) {
                double low = guess + (point - 1) * coarse;
                if (!found || std::fabs(low + coarse / 2 - guess) < std::fabs(best_low + coarse / 2 - guess))
                    best_low = low;
                found = true;
            }
            previous = value;
        }
        if (!found) {
            ++crossings_missed_;
            continue;
        }
        double low = best_low;
        double high = best_low + coarse;
        for (int iteration = 0; iteration < 14; ++iteration) {
            double middle = (low + high) / 2;
            if (input_.voltage(middle) * transition.step > 0.0)
                high = middle;
            else
                low = middle;
        }
        const double crossing = (low + high) / 2;
        double position = std::fmod(crossing - reference_ps, clock_period_ps);
        if (position < 0)
            position += clock_period_ps;
        crossings_[position < clock_period_ps / 2 ? 0 : 1].push_back(position);
    }
}

}  // namespace sescan
