// ============================================================================
// test_parameters.cpp            Parameter file and lane parameters
// ============================================================================
#include "check.hpp"

#include "sescan/lane_model.hpp"
#include "sescan/parameters.hpp"

int main()
{
    const std::string cases = std::string(SESCAN_CASES) + "/";

    // ------------------------------------------------------------------------
    // Good files
    // ------------------------------------------------------------------------
    sescan::LaneParameters lane = sescan::read_lane_parameters(cases + "lane.param");
    CHECK_NEAR(lane.ui_ps, 625.0, 0.0);
    CHECK_NEAR(lane.source_delay_ps, 2500.0, 0.0);
    CHECK_NEAR(lane.aperture_ps[1], 38.0, 0.0);
    CHECK_NEAR(lane.aperture_ps[4], 45.0, 0.0);
    CHECK_NEAR(lane.untrimmed_mv[3], -15.0, 0.0);
    CHECK_NEAR(lane.trim_shift_mv[63 + 10], 12.0, 1e-9);
    CHECK_NEAR(lane.trim_shift_mv[63 - 63], -75.6, 1e-9);
    CHECK_NEAR(lane.dac_threshold_mv[64], 0.0, 0.0);
    CHECK_NEAR(lane.dac_threshold_mv[70], 24.0, 1e-9);
    CHECK_NEAR(lane.noise_mv_rms, 1.0, 0.0);
    CHECK(lane.clock_tables.size() == 5);
    CHECK_NEAR(lane.clock_tables[0].time_ps(0), 300.0, 1e-3);
    CHECK_NEAR(lane.clock_tables[1].time_ps(0), 928.0, 1e-3);
    CHECK_NEAR(lane.clock_tables[4].time_ps(0), 308.832, 1e-3);

    // Tables in place of steps, shifted so code 0 adds nothing
    sescan::LaneParameters tables = sescan::read_lane_parameters(cases + "lane_tables.param");
    CHECK_NEAR(tables.trim_shift_mv[63], 0.0, 1e-12);
    CHECK_NEAR(tables.trim_shift_mv[63 + 20], 1.1 * 20 - 0.002 * 400, 1e-3);
    CHECK_NEAR(tables.trim_shift_mv[63 - 20], -1.1 * 20 + 0.002 * 400, 1e-3);
    CHECK_NEAR(tables.dac_threshold_mv[0], -64 * 3.8 + 0.5, 1e-3);

    // ------------------------------------------------------------------------
    // Bad files
    // ------------------------------------------------------------------------
    CHECK_THROWS(sescan::read_lane_parameters(cases + "param_missing_key.param"), "key 'noise_mv_rms' is missing");
    CHECK_THROWS(sescan::read_lane_parameters(cases + "param_garbled.param"), "'1.O' is not a number");
    CHECK_THROWS(sescan::read_lane_parameters(cases + "param_short_list.param"), "needs 5 number(s), has 4");
    CHECK_THROWS(sescan::read_lane_parameters(cases + "param_unknown_key.param"), "unknown key 'noise_mv_rm'");
    CHECK_THROWS(sescan::read_lane_parameters(cases + "param_two_trims.param"), "exactly one of trim_table_file");
    CHECK_THROWS(sescan::read_lane_parameters(cases + "param_missing_pulse.param"), "no_such_pulse.txt: cannot be opened");
    CHECK_THROWS(sescan::read_lane_parameters(cases + "param_swapped_columns.param"), "e_ck at code 0 lies -614.6");
    CHECK_THROWS(sescan::read_lane_parameters(cases + "no_such.param"), "cannot be opened");
    CHECK_THROWS(sescan::read_lane_parameters(cases + "lane_pulse.txt"), "is not 'key = value'");

    return check::summary("parameters");
}
