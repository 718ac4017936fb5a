// ============================================================================
// test_lane_model.cpp            Slicer timing, thresholds, trims and words
// ============================================================================
#include "check.hpp"

#include "sescan/lane_model.hpp"

#include <cmath>

using sescan::Lane;
using sescan::LaneControls;
using sescan::LaneParameters;

namespace {

// Clean lane: one-UI pulse of 300 mV with 40 ps linear ramps, 500 ps late,
// nominal interpolator tables, no noise, zero thresholds
LaneParameters clean_lane()
{
    LaneParameters lane;
    const double start = 1000.0 + 500.0;
    for (double t : {0.0, start, start + 40.0, start + 625.0, start + 665.0, 20000.0}) {
        lane.pulse.time.push_back(t * 1e-12);
        lane.pulse.value.push_back(0.0);
    }
    lane.pulse.value[2] = lane.pulse.value[3] = 0.3;
    lane.pulse_start_ps = 1000.0;
    lane.source_delay_ps = 0.0;
    for (int slicer = 0; slicer < sescan::slicer_count; ++slicer) {
        std::vector<double> phase;
        for (int code = 0; code < 64; ++code)
            phase.push_back(std::fmod(code * 1250.0 / 64 + (slicer == 1 ? 625.0 : slicer == 2 ? 312.5 : slicer == 3 ? 937.5 : 0.0), 1250.0));
        lane.clock_tables.emplace_back(phase, 1250.0);
    }
    for (int code = -63; code <= 63; ++code)
        lane.trim_shift_mv.push_back(1.0 * code);
    for (int code = 0; code < 128; ++code)
        lane.dac_threshold_mv.push_back(2.0 * (code - 64));
    return lane;
}

double ones_fraction(Lane& lane, const LaneControls& controls, int slicer, int frames)
{
    long ones = 0;
    for (int frame = 0; frame < frames; ++frame) {
        std::uint32_t word = lane.frame(controls);
        for (int cycle = 0; cycle < 4; ++cycle)
            ones += (word >> (4 * slicer + cycle)) & 1u;
    }
    return static_cast<double>(ones) / (4.0 * frames);
}

}  // namespace

int main()
{
    const std::string cases = SESCAN_CASES;

    // ------------------------------------------------------------------------
    // Eye centre of the clean pulse: launch + 500 ps delay + half a UI
    // ------------------------------------------------------------------------
    LaneParameters parameters = clean_lane();
    sescan::SourceSettings source;
    {
        Lane lane(parameters, source, 1);
        CHECK_NEAR(std::fmod(lane.centre_delay_ps(), 625.0), std::fmod(500.0 + 20.0 + 312.5, 625.0), 2.0);
        CHECK_NEAR(lane.long_run_mv(), 150.0, 1e-6);
    }

    // ------------------------------------------------------------------------
    // Sampling instants: table plus aperture, e and d1 placed after d0
    // ------------------------------------------------------------------------
    parameters.aperture_ps = {40.0, 30.0, 20.0, 10.0, 50.0};
    {
        Lane lane(parameters, source, 1);
        LaneControls controls;
        controls.cdr_code = 60;
        controls.scan_code = 2;
        lane.frame(controls);
        const double d0 = 60 * 19.53125;
        CHECK_NEAR(lane.instant_ps(sescan::slicer_d0, 0), d0 + 40.0, 1e-6);
        CHECK_NEAR(lane.instant_ps(sescan::slicer_e0, 0), d0 + 312.5 + 20.0, 1e-6);
        CHECK_NEAR(lane.instant_ps(sescan::slicer_d1, 0), d0 + 625.0 + 30.0, 1e-6);
        CHECK_NEAR(lane.instant_ps(sescan::slicer_e1, 0), d0 + 937.5 + 10.0, 1e-6);
        CHECK_NEAR(lane.instant_ps(sescan::slicer_s, 0), d0 + 6 * 19.53125 + 50.0, 1e-6);
        CHECK_NEAR(lane.instant_ps(sescan::slicer_d0, 3), d0 + 3 * 1250.0 + 40.0, 1e-6);

        // Across the wrap the clock moves one code on, not a period back
        controls.cdr_code = 63;
        lane.frame(controls);
        controls.cdr_code = 1;
        lane.frame(controls);
        CHECK(lane.cdr_code_unwrapped() == 65);
        CHECK_NEAR(lane.instant_ps(sescan::slicer_d0, 0), 2 * 5000.0 + 65 * 19.53125 + 40.0, 1e-6);
    }

    // ------------------------------------------------------------------------
    // Data slicers at the eye centre and at the edge
    // ------------------------------------------------------------------------
    parameters.aperture_ps = {25.0, 25.0, 25.0, 25.0, 25.0};
    {
        // 832.5 ps centre less 25 ps aperture is code 41.3, or 9.3 a UI earlier
        Lane lane(parameters, source, 1);
        LaneControls controls;
        controls.cdr_code = 41;
        lane.check_data(true);
        for (int frame = 0; frame < 2000; ++frame)
            lane.frame(controls);
        CHECK(lane.data_check().bits > 15990);
        CHECK(lane.data_check().errors == 0);
        double mean_error = lane.data_check().sum_phase_error_ps / static_cast<double>(lane.data_check().bits);
        CHECK_NEAR(mean_error, 41 * 19.53125 + 25.0 - 832.5, 2.0);

        // Without jitter the peak is the offset itself, early or late
        CHECK_NEAR(lane.data_check().peak_phase_error_ps, 832.5 - 41 * 19.53125 - 25.0, 2.0);
        Lane late(parameters, source, 1);
        controls.cdr_code = 43;
        late.check_data(true);
        for (int frame = 0; frame < 200; ++frame)
            late.frame(controls);
        CHECK_NEAR(late.data_check().peak_phase_error_ps, 43 * 19.53125 + 25.0 - 832.5, 2.0);
        CHECK(late.data_check().errors == 0);

        // At the crossing, 6.71875 ps more aperture on code 57, noise decides
        // half of the transitions
        LaneParameters crossing = parameters;
        crossing.aperture_ps[0] = crossing.aperture_ps[1] = 31.71875;
        crossing.noise_mv_rms = 5.0;
        Lane edge(crossing, source, 1);
        controls.cdr_code = 57;
        edge.check_data(true);
        for (int frame = 0; frame < 2000; ++frame)
            edge.frame(controls);
        double ratio = static_cast<double>(edge.data_check().errors) / static_cast<double>(edge.data_check().bits);
        CHECK_NEAR(ratio, 0.25, 0.03);
    }

    // ------------------------------------------------------------------------
    // Thresholds: a positive trim code lowers the ones count at zero input
    // ------------------------------------------------------------------------
    parameters.noise_mv_rms = 2.0;
    parameters.untrimmed_mv = {0.0, 5.0, -5.0, 0.0, 0.0};
    {
        Lane lane(parameters, source, 3);
        LaneControls controls;
        controls.ctle_en = false;
        CHECK_NEAR(ones_fraction(lane, controls, sescan::slicer_d0, 4000), 0.5, 0.02);
        controls.trim[sescan::slicer_d0] = 6;
        CHECK(ones_fraction(lane, controls, sescan::slicer_d0, 2000) < 0.01);
        controls.trim[sescan::slicer_d0] = -6;
        CHECK(ones_fraction(lane, controls, sescan::slicer_d0, 2000) > 0.99);

        // Untrimmed thresholds of either sign, and the trims that cancel them
        controls.trim = {0, 0, 0, 0, 0};
        CHECK(ones_fraction(lane, controls, sescan::slicer_d1, 2000) < 0.01);
        CHECK(ones_fraction(lane, controls, sescan::slicer_e0, 2000) > 0.99);
        controls.trim = {0, -5, 5, 0, 0};
        CHECK_NEAR(ones_fraction(lane, controls, sescan::slicer_d1, 4000), 0.5, 0.02);
        CHECK_NEAR(ones_fraction(lane, controls, sescan::slicer_e0, 4000), 0.5, 0.02);

        // DAC above code 64 raises the scan slicer's threshold
        controls.scan_en = true;
        controls.dac_code = 64 + 3;
        CHECK(ones_fraction(lane, controls, sescan::slicer_s, 2000) < 0.01);
        controls.dac_code = 64 - 3;
        CHECK(ones_fraction(lane, controls, sescan::slicer_s, 2000) > 0.99);
        CHECK_NEAR(lane.threshold_mv(sescan::slicer_s, controls), -6.0, 1e-9);

        // Noise of 2 mV rms: 2 mV of threshold leaves Q(1) = 15.9 % ones
        controls.dac_code = 65;
        CHECK_NEAR(ones_fraction(lane, controls, sescan::slicer_s, 10000), 0.1587, 0.01);

        // The scan slicer holds its last decision while its clock is off
        controls.scan_en = false;
        controls.dac_code = 0;
        std::uint32_t held = lane.frame(controls) >> 16;
        CHECK(held == 0x0 || held == 0xf);
        CHECK(lane.scan_select_mismatches() == 0);
    }

    // ------------------------------------------------------------------------
    // Word order: stream k in bits 4k to 4k + 3
    // ------------------------------------------------------------------------
    parameters.noise_mv_rms = 0.0;
    parameters.untrimmed_mv = {50.0, -50.0, 50.0, -50.0, 50.0};
    {
        Lane lane(parameters, source, 1);
        LaneControls controls;
        controls.ctle_en = false;
        controls.scan_en = true;
        controls.dac_code = 0;
        CHECK(lane.frame(controls) == 0xff0f0u);
        controls.dac_code = 127;
        CHECK(lane.frame(controls) == 0x0f0f0u);
        controls.scan_code = 30;
        lane.frame(controls);
        CHECK(lane.scan_select_mismatches() == 1);
    }

    // ------------------------------------------------------------------------
    // Zero crossings of an edge with 0.05 UI rms random jitter
    // ------------------------------------------------------------------------
    parameters.untrimmed_mv = {0.0, 0.0, 0.0, 0.0, 0.0};
    source.rj_ui_rms = 0.05;
    source.seed = 11;
    {
        Lane lane(parameters, source, 1);
        LaneControls controls;
        controls.cdr_code = 41;
        lane.record_crossings(true);
        for (int frame = 0; frame < 3000; ++frame)
            lane.frame(controls);
        for (int group = 0; group < 2; ++group) {
            const std::vector<double>& crossings = lane.crossings(group);
            double sum = 0.0, square = 0.0;
            for (double position : crossings)
                sum += position;
            double mean = sum / static_cast<double>(crossings.size());
            for (double position : crossings)
                square += (position - mean) * (position - mean);
            CHECK(crossings.size() > 2500);
            CHECK_NEAR(std::sqrt(square / static_cast<double>(crossings.size())), 31.25, 1.5);
            // Edges half a UI before each bit's centre, the clock at code 41
            double expected = std::fmod(500.0 + 20.0 + (group == 0 ? 625.0 : 0.0) - 41 * 19.53125 + 2500.0, 1250.0);
            CHECK_NEAR(mean, expected, 2.0);
        }
        CHECK(lane.crossings_missed() == 0);
    }

    // ------------------------------------------------------------------------
    // Decisions on a waveform from outside the model
    // ------------------------------------------------------------------------
    // +10 mV in the first half of every clock period and -10 mV in the second,
    // so d0 and e0 read ones and d1 and e1 zeros; a trim of 15 mV on d0 then
    // turns its ones to zeros.
    {
        struct Square : sescan::SlicerWaveform {
            std::vector<double> asked;
            double voltage_mv(double time_ps) override
            {
                asked.push_back(time_ps);
                return std::fmod(time_ps, 1250.0) < 625.0 ? 10.0 : -10.0;
            }
        } square;
        Lane lane(parameters, sescan::SourceSettings(), 1);
        lane.use_waveform(&square);
        LaneControls controls;
        std::uint32_t word = lane.frame(controls);
        CHECK(word == 0x00f0fu);
        CHECK(square.asked.size() == 16);
        CHECK_NEAR(square.asked[5], lane.instant_ps(sescan::slicer_d1, 1), 1e-9);

        controls.trim[sescan::slicer_d0] = 15;
        CHECK(lane.frame(controls) == 0x00f00u);
        lane.use_waveform(nullptr);
        lane.frame(controls);
        CHECK(square.asked.size() == 32);
    }

    // ------------------------------------------------------------------------
    // The hand-made lane reads and runs
    // ------------------------------------------------------------------------
    LaneParameters handmade = sescan::read_lane_parameters(cases + "/lane.param");
    Lane lane(handmade, sescan::SourceSettings(), 1);
    CHECK(lane.eye_height_mv() > 150.0);
    CHECK_NEAR(lane.long_run_mv(), 160.0, 0.5);

    return check::summary("lane_model");
}
