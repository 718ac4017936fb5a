// ============================================================================
// test_pulse_model.cpp           Pulse-response superposition and its eye
// ============================================================================
#include "check.hpp"
#include "signals.hpp"

#include "sescan/eye.hpp"
#include "sescan/pulse_model.hpp"

using sescan::PulseOptions;
using sescan::superpose;

namespace {

const double ui = 625e-12;
const double ps = 1e-12;
const double ns = 1e-9;

// Launched at 2 ns on a 50 mV floor: 200 ps ramps centred 1.1 ns after
// launch, a 400 mV cursor for one UI and a 100 mV post-cursor for the next
const sescan::Waveform pulse = {
    {0.0, 3.0 * ns, 3.2 * ns, 3.625 * ns, 3.825 * ns, 4.25 * ns, 4.45 * ns, 6.0 * ns},
    {0.05, 0.05, 0.45, 0.45, 0.15, 0.15, 0.05, 0.05}};

PulseOptions pulse_options()
{
    PulseOptions options;
    options.ui = ui;
    options.t_start = 2.0 * ns;
    options.t_first = 0.0;
    return options;
}

}  // namespace

int main()
{
    // Flat part of bit k: 1.2 ns to 1.625 ns after its launch at k UI
    const sescan::Bits bits = {0, 1, 0, 0, 1, 1, 0};
    PulseOptions options = pulse_options();
    options.v0 = -0.25;
    sescan::Waveform wave = superpose(pulse, bits, options);
    auto flat = [&](int k) { return sescan::value_at(wave, k * ui + 1.4 * ns); };
    CHECK_NEAR(flat(0), -0.25, 1e-9);
    CHECK_NEAR(flat(1), 0.15, 1e-9);   // one after zero: cursor only
    CHECK_NEAR(flat(2), -0.15, 1e-9);  // zero after one: post-cursor only
    CHECK_NEAR(flat(3), -0.25, 1e-9);
    CHECK_NEAR(flat(4), 0.15, 1e-9);
    CHECK_NEAR(flat(5), 0.25, 1e-9);   // one after one: both
    CHECK_NEAR(flat(6), -0.15, 1e-9);

    // Mid-ramp of bit 1 and the grid ends
    CHECK_NEAR(sescan::value_at(wave, 1 * ui + 1.1 * ns), -0.05, 1e-9);
    CHECK_NEAR(wave.time.front(), 0.0, 1e-18);
    CHECK_NEAR(wave.time.back(), 6 * ui + 4.0 * ns, 1.01 * ps);
    CHECK_NEAR(wave.value.back(), -0.25, 1e-9);

    // Baseline read at launch, result resting on it
    sescan::Waveform raw = superpose(pulse, {1}, pulse_options());
    CHECK_NEAR(sescan::value_at(raw, 0.5 * ns), 0.05, 1e-9);
    CHECK_NEAR(sescan::value_at(raw, 1.4 * ns), 0.45, 1e-9);

    PulseOptions moved = pulse_options();
    moved.t_first = 10 * ns;
    sescan::Waveform later = superpose(pulse, {0, 1}, moved);
    CHECK_NEAR(sescan::value_at(later, 10 * ns + ui + 1.4 * ns), 0.45, 1e-9);
    CHECK_NEAR(sescan::value_at(later, 10 * ns + 1.4 * ns), 0.05, 1e-9);

    // Eye of a PRBS7 through this pulse: 400 - 100 mV high, open from 1.125 ns
    // to 1.725 ns after launch (0.96 UI), centred 1.425 ns after launch. The
    // span is lopsided because the rising cursor and the falling post-cursor
    // share each ramp.
    const sescan::Bits prbs = signals::prbs7(127);
    sescan::Waveform model = superpose(pulse, prbs, options);
    sescan::EyeOptions eye;
    eye.ui = ui;
    eye.t0 = 0.0;
    eye.from = 10 * ui;
    eye.to = 120 * ui;
    eye.bits = prbs;
    sescan::EyeResult result = sescan::measure_eye(model, eye);
    CHECK_NEAR(result.height_v, 0.300, 0.001);
    CHECK_NEAR(result.width_ui, 0.96, 0.0005);
    CHECK_NEAR(result.centre_s / ps, 175.0, 0.5);
    CHECK(result.latency_ui == 2);

    // Bad requests
    CHECK_THROWS(superpose(pulse, {}, options), "no bits");
    PulseOptions early = pulse_options();
    early.t_start = -1 * ns;
    CHECK_THROWS(superpose(pulse, bits, early), "outside the pulse");
    early.baseline = 0.05;
    CHECK_NEAR(sescan::value_at(superpose(pulse, {1}, early), 4.4 * ns), 0.45, 1e-9);

    return check::summary("pulse_model");
}
