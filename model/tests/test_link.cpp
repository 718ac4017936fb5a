// ============================================================================
// test_link.cpp                  Lane model closed around the logic
// ============================================================================
#include "check.hpp"

#include "sescan/lane_codes.hpp"
#include "sescan/link.hpp"

#include <cmath>

int main()
{
    const std::string cases = SESCAN_CASES;
    sescan::LaneParameters parameters = sescan::read_lane_parameters(cases + "/lane.param");
    sescan::SourceSettings source;
    source.delay_ps = parameters.source_delay_ps;

    sescan::Link link(parameters, source, 5);
    CHECK(link.read_register(sescan::reg::id) == sescan::reg::id_value);

    // ------------------------------------------------------------------------
    // Training: decoded interpolator words follow the logic's own code
    // ------------------------------------------------------------------------
    // The lane's controls in a step are the logic's outputs after the step before.
    long mismatches = 0;
    int previous = link.logic_cdr_code();
    link.on_step([&](sescan::Link& running) {
        if (running.controls().cdr_code != previous)
            ++mismatches;
        previous = running.logic_cdr_code();
    });
    long cycles = 0;
    while (link.phase() != sescan::Phase::run && link.phase() != sescan::Phase::fail && cycles < 400000) {
        link.step();
        ++cycles;
    }
    link.on_step(nullptr);
    CHECK(link.phase() == sescan::Phase::run);
    CHECK(link.locked());
    CHECK(mismatches == 0);

    // ------------------------------------------------------------------------
    // Trims: the lines reach the slicers as the codes in the registers, and
    // each cancels its slicer's untrimmed threshold within a step
    // ------------------------------------------------------------------------
    const double step = parameters.trim_shift_mv[64];
    for (int slicer = 0; slicer < sescan::slicer_count; ++slicer) {
        int stored = link.read_register(sescan::reg::trim_first + slicer);
        int code = (stored & 0x40) ? -(stored & 0x3f) : (stored & 0x3f);
        int applied = link.controls().trim[static_cast<std::size_t>(slicer)];
        CHECK(code == applied);
        double residual = parameters.untrimmed_mv[static_cast<std::size_t>(slicer)] + applied * step;
        CHECK(std::fabs(residual) <= step);
    }

    // ------------------------------------------------------------------------
    // A held loop parks the clocks at a loaded code
    // ------------------------------------------------------------------------
    link.write_register(sescan::reg::control, sescan::reg::control_loop_hold);
    link.write_register(sescan::reg::cdr_code, 10);
    link.run(16);
    CHECK(link.controls().cdr_code == 10);
    CHECK(link.controls().scan_code == 10);
    link.run(200);
    CHECK(link.controls().cdr_code == 10);

    return check::summary("link");
}
