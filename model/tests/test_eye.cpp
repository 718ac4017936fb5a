// ============================================================================
// test_eye.cpp                   Eye measurement on known waveforms
// ============================================================================
#include "check.hpp"
#include "signals.hpp"

#include "sescan/eye.hpp"

#include <random>

using sescan::EyeOptions;
using sescan::EyeResult;
using sescan::measure_eye;

namespace {

const double ui = 625e-12;
const double ps = 1e-12;

std::vector<double> levels(const sescan::Bits& bits, double one, double zero)
{
    std::vector<double> level;
    for (int bit : bits)
        level.push_back(bit ? one : zero);
    return level;
}

EyeOptions window(double t0, double bits)
{
    EyeOptions options;
    options.ui = ui;
    options.t0 = t0;
    options.from = t0 + 10 * ui;
    options.to = t0 + (bits - 10) * ui;
    return options;
}

}  // namespace

int main()
{
    // Bit k starts at 100 ps + (k + 3) UI, edges 200 ps long and 50 ps late
    // on even boundaries, 50 ps early on odd ones. The eye is open from 150 ps
    // to 50 ps of the next UI, 0.84 UI wide, centred at 412.5 ps, 400 mV high.
    const sescan::Bits bits = signals::prbs7(200);
    const std::vector<double> jitter = {50 * ps, -50 * ps};
    const sescan::Waveform wave = signals::nrz(levels(bits, 0.2, -0.2), 100 * ps + 3 * ui, ui, 200 * ps, jitter);

    // Decisions at the centre
    EyeResult plain = measure_eye(wave, window(0.0, 200));
    CHECK(plain.open);
    CHECK_NEAR(plain.height_v, 0.400, 0.001);
    CHECK_NEAR(plain.width_ui, 0.84, 0.0005);
    CHECK_NEAR(plain.centre_s / ps, 412.5, 0.5);
    CHECK(plain.cells >= 179);

    // Sent bits with the latency found, given, and wrong
    EyeOptions with_bits = window(0.0, 200);
    with_bits.bits = bits;
    EyeResult found = measure_eye(wave, with_bits);
    CHECK(found.latency_ui == 3);
    CHECK_NEAR(found.height_v, 0.400, 0.001);
    CHECK_NEAR(found.width_ui, 0.84, 0.0005);
    CHECK_NEAR(found.centre_s / ps, 412.5, 0.5);

    with_bits.latency_ui = 3;
    EyeResult given = measure_eye(wave, with_bits);
    CHECK_NEAR(given.height_v, 0.400, 0.001);
    CHECK_NEAR(given.width_ui, 0.84, 0.0005);

    with_bits.latency_ui = 2;
    EyeResult wrong = measure_eye(wave, with_bits);
    CHECK(!wrong.open);
    CHECK(wrong.height_v == 0.0);
    CHECK(wrong.width_ui == 0.0);

    // Reference 500 ps later: the eye wraps the UI boundary
    EyeOptions late = window(500 * ps, 199);
    late.bits = bits;
    EyeResult wrapped = measure_eye(wave, late);
    CHECK_NEAR(wrapped.centre_s / ps, 537.5, 0.5);
    CHECK_NEAR(wrapped.width_ui, 0.84, 0.0005);
    CHECK(wrapped.latency_ui == 2);
    late.latency_ui = 2;
    EyeResult wrapped_given = measure_eye(wave, late);
    CHECK_NEAR(wrapped_given.centre_s / ps, 537.5, 0.5);
    CHECK_NEAR(wrapped_given.width_ui, 0.84, 0.0005);
    CHECK_NEAR(wrapped_given.height_v, 0.400, 0.001);

    // Inverted data against the sent bits is a closed eye
    sescan::Waveform inverted = wave;
    for (double& value : inverted.value)
        value = -value;
    EyeOptions against = window(0.0, 200);
    against.bits = bits;
    EyeResult closed_by_sign = measure_eye(inverted, against);
    CHECK(!closed_by_sign.open);
    CHECK(closed_by_sign.height_v == 0.0);
    CHECK(closed_by_sign.width_ui == 0.0);

    // Threshold follows a common-mode shift
    sescan::Waveform shifted = wave;
    for (double& value : shifted.value)
        value += 0.1;
    EyeOptions at_threshold = window(0.0, 200);
    at_threshold.threshold = 0.1;
    EyeResult level_shift = measure_eye(shifted, at_threshold);
    CHECK_NEAR(level_shift.height_v, 0.400, 0.001);
    CHECK_NEAR(level_shift.width_ui, 0.84, 0.0005);
    CHECK_NEAR(level_shift.centre_s / ps, 412.5, 0.5);

    // One weak one and one weak zero, in both orders
    for (int order = 0; order < 2; ++order) {
        std::vector<double> level = levels(bits, 0.2, -0.2);
        std::size_t weak_one = 0;
        std::size_t weak_zero = 0;
        for (std::size_t k = 30; k < 170; ++k) {
            bool early = order == 0 ? k < 100 : k >= 100;
            if (bits[k] && !weak_one && early)
                weak_one = k;
            if (!bits[k] && !weak_zero && !early)
                weak_zero = k;
        }
        level[weak_one] = 0.12;
        level[weak_zero] = -0.05;
        sescan::Waveform weak = signals::nrz(level, 100 * ps + 3 * ui, ui, 200 * ps, jitter);
        EyeResult result = measure_eye(weak, window(0.0, 200));
        CHECK_NEAR(result.height_v, 0.170, 0.001);
    }

    // Noise alone: closed, no crash
    std::mt19937 generator(7);
    std::uniform_real_distribution<double> uniform(-0.2, 0.2);
    sescan::Waveform noise;
    for (int i = 0; i < 200 * 125; ++i) {
        noise.time.push_back(i * 5 * ps);
        noise.value.push_back(uniform(generator));
    }
    EyeResult closed = measure_eye(noise, window(0.0, 190));
    CHECK(!closed.open);
    CHECK(closed.height_v == 0.0);
    CHECK(closed.width_ui == 0.0);
    CHECK(closed.centre_s >= 0.0 && closed.centre_s < ui);

    EyeOptions noise_bits = window(0.0, 190);
    noise_bits.bits = bits;
    EyeResult closed_bits = measure_eye(noise, noise_bits);
    CHECK(!closed_bits.open);
    CHECK(closed_bits.height_v == 0.0);

    // Bad windows
    EyeOptions outside = window(0.0, 200);
    outside.to = 300 * ui;
    CHECK_THROWS(measure_eye(wave, outside), "outside the waveform");
    EyeOptions reversed = window(0.0, 200);
    std::swap(reversed.from, reversed.to);
    CHECK_THROWS(measure_eye(wave, reversed), "must follow");

    // ------------------------------------------------------------------------
    // Open at every phase: 40 ps ramps without jitter cross at half height
    // on the boundaries, so the centre lies half a UI after them
    // ------------------------------------------------------------------------
    {
        const std::vector<double> none = {0.0};
        const sescan::Waveform clean = signals::nrz(levels(bits, 0.15, -0.15), 100 * ps + 3 * ui, ui, 40 * ps, none);
        EyeOptions options = window(0.0, 200);
        options.bits = bits;
        EyeResult open = measure_eye(clean, options);
        CHECK(open.open);
        CHECK_NEAR(open.height_v, 0.300, 0.001);
        CHECK_NEAR(open.centre_s / ps, 100.0 + 312.5, 1.0);
        CHECK(open.latency_ui == 3);
    }

    return check::summary("eye");
}
