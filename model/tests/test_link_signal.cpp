// ============================================================================
// test_link_signal.cpp           Source jitter, PRBS and step response
// ============================================================================
#include "check.hpp"

#include "sescan/link_signal.hpp"
#include "sescan/pulse_model.hpp"

#include <algorithm>
#include <cmath>
#include <string>
#include <vector>

namespace {

// One UI of height mv with linear ramps of ramp_ps, launched at 1 ns
sescan::Waveform square_pulse(double mv, double ramp_ps, double delay_ps)
{
    sescan::Waveform pulse;
    const double start = 1000.0 + delay_ps;
    for (double t : {0.0, start, start + ramp_ps, start + 625.0, start + 625.0 + ramp_ps, 20000.0}) {
        pulse.time.push_back(t * 1e-12);
        pulse.value.push_back(0.0);
    }
    pulse.value[2] = pulse.value[3] = mv * 1e-3;
    return pulse;
}

}  // namespace

int main()
{
    // ------------------------------------------------------------------------
    // PRBS
    // ------------------------------------------------------------------------
    sescan::Prbs prbs7(7, 0x7f);
    std::vector<int> first;
    for (int bit = 0; bit < 254; ++bit)
        first.push_back(prbs7.next());
    int ones = 0;
    for (int bit = 0; bit < 127; ++bit)
        ones += first[static_cast<std::size_t>(bit)];
    CHECK(ones == 64);
    bool repeats = true;
    for (int bit = 0; bit < 127; ++bit)
        repeats = repeats && first[static_cast<std::size_t>(bit)] == first[static_cast<std::size_t>(bit + 127)];
    CHECK(repeats);
    // From all ones, x^7 + x^6 + 1 sends six zeros first
    CHECK(first[0] == 0 && first[5] == 0 && first[6] == 1);

    sescan::Prbs prbs31(31, 0x12345678);
    long ones31 = 0;
    for (int bit = 0; bit < 100000; ++bit)
        ones31 += prbs31.next();
    CHECK(std::labs(ones31 - 50000) < 600);
    CHECK_THROWS(sescan::Prbs(9, 1), "7 or 31");
    CHECK_THROWS(sescan::Prbs(7, 0x80), "non-zero");

    // ------------------------------------------------------------------------
    // Source timing
    // ------------------------------------------------------------------------
    sescan::SourceSettings settings;
    settings.delay_ps = 100.0;
    settings.ppm = 200.0;
    sescan::Source fast(settings);
    // 10^6 bits at +200 ppm arrive 124.975 ns early
    CHECK_NEAR(fast.nominal_edge_ps(1e6), 100.0 + 625e6 - 124975.005, 0.01);
    settings.ppm = -200.0;
    CHECK_NEAR(sescan::Source(settings).nominal_edge_ps(1e6), 100.0 + 625e6 + 125025.005, 0.01);

    settings.ppm = 0.0;
    settings.sj_uipp = 0.5;
    settings.sj_frequency_hz = 1e6;
    sescan::Source wobbly(settings);
    double peak = 0.0;
    for (long bit = 0; bit < 2000; ++bit)
        peak = std::max(peak, std::fabs(wobbly.nominal_edge_ps(static_cast<double>(bit)) - 100.0 - 625.0 * bit));
    CHECK_NEAR(peak, 156.25, 0.01);
    // 1 MHz is 1600 bits a cycle, so the quarter cycle sits at bit 400
    CHECK_NEAR(wobbly.nominal_edge_ps(400) - 100.0 - 625.0 * 400, 156.25, 1e-4);
    double error;
    CHECK(wobbly.nearest_bit(100.0 + 625.0 * 400 + 156.25 + 300.0 + 20.0, 300.0, &error) == 400);
    CHECK_NEAR(error, 20.0, 1e-3);

    settings.sj_uipp = 0.0;
    settings.rj_ui_rms = 0.05;
    settings.seed = 7;
    sescan::Source noisy(settings);
    double sum = 0.0, square = 0.0;
    const int edges = 40000;
    for (int bit = 0; bit < edges; ++bit) {
        double deviation = noisy.next().edge_ps - 100.0 - 625.0 * bit;
        sum += deviation;
        square += deviation * deviation;
    }
    CHECK_NEAR(sum / edges, 0.0, 0.5);
    CHECK_NEAR(std::sqrt(square / edges), 31.25, 0.5);

    // ------------------------------------------------------------------------
    // Step response and levels
    // ------------------------------------------------------------------------
    sescan::Waveform pulse = square_pulse(200.0, 50.0, 300.0);
    sescan::StepResponse step(pulse, 1e-9, 0.0, 625.0);
    CHECK_NEAR(step.final_mv(), 200.0, 1e-6);
    CHECK_NEAR(step(100.0), 0.0, 1e-9);
    CHECK_NEAR(step(325.0), 100.0, 1e-6);
    CHECK_NEAR(step(5000.0), 200.0, 1e-6);
    CHECK_NEAR(step(1e6), 200.0, 1e-6);

    // Bits 1,1,0 from 0 ps: levels of rest +- 100 mV
    settings = sescan::SourceSettings();
    sescan::Source source(settings);
    sescan::SlicerInput input(step, 5.0, source);
    std::vector<int> bits;
    for (int bit = 0; bit < 40; ++bit) {
        double level = input.voltage(bit * 625.0 + 300.0 + 50.0 + 300.0);
        bits.push_back(input.bit(bit));
        CHECK_NEAR(level, bits.back() ? 105.0 : -95.0, 1e-6);
    }
    CHECK(bits[0] == 0 && bits[6] == 1);
    input.forget_before(40 * 625.0);
    CHECK_NEAR(input.voltage(40 * 625.0 + 650.0), input.bit(40) ? 105.0 : -95.0, 1e-6);
    CHECK_THROWS(input.bit(1000000), "is not held");

    // ------------------------------------------------------------------------
    // The hand-made pulse: transitions through the step response give the
    // waveform that superposing one pulse per 1 bit gives
    // ------------------------------------------------------------------------
    {
        const std::string cases = SESCAN_CASES;
        sescan::Waveform handmade = sescan::read_waveform(cases + "/lane_pulse.txt");
        const double baseline = sescan::value_at(handmade, 2e-9);
        sescan::StepResponse response(handmade, 2e-9, baseline, 625.0);
        CHECK_NEAR(response.final_mv(), 320.0, 0.01);

        sescan::SourceSettings prbs;
        prbs.delay_ps = 1000.0;
        sescan::Source pattern(prbs);
        sescan::SlicerInput slicer(response, baseline * 1e3, pattern);

        std::vector<double> model;
        for (int sample = 0; sample < 3200; ++sample) {
            double time = 20000.0 + sample * 37.0;
            model.push_back(slicer.voltage(time));
            slicer.forget_before(time);
        }
        sescan::Bits sent;
        for (long bit = 0; bit < slicer.bits_generated(); ++bit)
            sent.push_back(slicer.bit(bit));

        sescan::PulseOptions options;
        options.t_start = 2e-9;
        options.t_first = 1e-9;
        options.baseline = baseline;
        options.v0 = baseline - 0.160;
        sescan::Waveform superposed = sescan::superpose(handmade, sent, options);
        double worst = 0.0;
        for (int sample = 0; sample < 3200; ++sample) {
            double time = 20000.0 + sample * 37.0;
            worst = std::max(worst, std::fabs(model[static_cast<std::size_t>(sample)] -
                                              1e3 * sescan::value_at(superposed, time * 1e-12)));
        }
        CHECK(worst < 0.05);

        // Decisions that skip the settled tail agree with the full sum, at
        // levels far from the voltage and inside the tail bound
        CHECK(response.tail_ps() < response.last_ps());
        CHECK(response.tail_bound_mv() > 0.0 && response.tail_bound_mv() <= 0.005 * 320.0 + 1e-9);
        sescan::Source again(prbs);
        sescan::SlicerInput full(response, baseline * 1e3, again);
        sescan::Random random(3);
        long disagreements = 0;
        for (int sample = 0; sample < 20000; ++sample) {
            double time = 20000.0 + sample * 11.0;
            double voltage = full.voltage(time);
            for (double offset : {-50.0, -1.0, -0.3, -0.01, 0.01, 0.3, 1.0, 50.0}) {
                double level = voltage + offset * (0.5 + random.uniform());
                if (full.decide(time, level) != (voltage > level))
                    ++disagreements;
            }
            full.forget_before(time);
        }
        CHECK(disagreements == 0);
    }

    return check::summary("link_signal");
}
