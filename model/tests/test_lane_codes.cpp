// ============================================================================
// test_lane_codes.cpp            Interpolator, trim and scan_sel coding
// ============================================================================
#include "check.hpp"

#include "sescan/lane_codes.hpp"

int main()
{
    // ------------------------------------------------------------------------
    // Interpolator
    // ------------------------------------------------------------------------
    sescan::PiControl control = sescan::pi_encode(20);
    CHECK(control.weights == 0x0fff);
    CHECK(control.sign_i && !control.sign_q);
    control = sescan::pi_encode(37);
    CHECK(control.weights == 0x001f);
    CHECK(control.sign_i && control.sign_q);
    control = sescan::pi_encode(49);
    CHECK(control.weights == 0x7fff);
    CHECK(!control.sign_i && control.sign_q);

    bool round_trip = true;
    for (int code = 0; code < 64; ++code)
        round_trip = round_trip && sescan::pi_decode(sescan::pi_encode(code)) == code;
    CHECK(round_trip);

    // All weight on Q with I of either sign is code 16
    CHECK(sescan::pi_decode({0xffff, false, false}) == 16);
    CHECK(sescan::pi_decode({0xffff, true, false}) == 16);
    CHECK(sescan::pi_decode({0x0000, true, true}) == 32);
    CHECK_THROWS(sescan::pi_decode({0x0005, false, false}), "not a thermometer");
    CHECK_THROWS(sescan::pi_encode(64), "outside 0 to 63");

    // ------------------------------------------------------------------------
    // Trim lines
    // ------------------------------------------------------------------------
    sescan::TrimLines lines = sescan::trim_encode(37);
    CHECK(lines.tp_n == 0x4a);
    CHECK(lines.tn_n == 0x7f);
    lines = sescan::trim_encode(-20);
    CHECK(lines.tp_n == 0x7f);
    CHECK(lines.tn_n == 0x6b);
    lines = sescan::trim_encode(0);
    CHECK(lines.tp_n == 0x7f && lines.tn_n == 0x7f);
    CHECK(sescan::trim_encode(63).tp_n == 0x00);

    round_trip = true;
    for (int code = -63; code <= 63; ++code)
        round_trip = round_trip && sescan::trim_decode(sescan::trim_encode(code)) == code;
    CHECK(round_trip);
    CHECK(sescan::trim_decode({0x7e, 0x7d}) == -1);
    CHECK(sescan::trim_decode({0x7d, 0x7e}) == 1);
    CHECK_THROWS(sescan::trim_encode(-64), "outside -63 to 63");

    // ------------------------------------------------------------------------
    // scan_sel
    // ------------------------------------------------------------------------
    CHECK(sescan::scan_select(0) == 0);
    CHECK(sescan::scan_select(12) == 0);
    CHECK(sescan::scan_select(13) == 4);
    CHECK(sescan::scan_select(43) == 4);
    CHECK(sescan::scan_select(44) == 1);
    CHECK(sescan::scan_select(63) == 1);
    CHECK_THROWS(sescan::scan_select(64), "outside 0 to 63");

    return check::summary("lane_codes");
}
