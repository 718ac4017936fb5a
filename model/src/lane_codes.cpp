// ============================================================================
// lane_codes.cpp                 Control words between the logic and the lane
// ============================================================================
#include "sescan/lane_codes.hpp"

#include <stdexcept>
#include <string>

namespace sescan {

// ----------------------------------------------------------------------------
// Interpolator
// ----------------------------------------------------------------------------

PiControl pi_encode(int code)
{
    if (code < 0 || code > 63)
        throw std::invalid_argument("interpolator code " + std::to_string(code) + " is outside 0 to 63");
    int quadrant = code / 16;
    int step = code % 16;
    int on_q = (quadrant == 0 || quadrant == 2) ? step : 16 - step;

    PiControl control;
    control.weights = static_cast<std::uint16_t>((1u << on_q) - 1u);
    control.sign_i = quadrant == 1 || quadrant == 2;
    control.sign_q = quadrant == 2 || quadrant == 3;
    return control;
}

int pi_decode(const PiControl& control)
{
    unsigned weights = control.weights;
    int on_q = 0;
    while (on_q < 16 && (weights >> on_q) & 1u)
        ++on_q;
    if ((weights >> on_q) != 0)
        throw std::runtime_error("interpolator word " + std::to_string(weights) + " is not a thermometer");

    if (on_q == 0)
        return control.sign_i ? 32 : 0;
    if (on_q == 16)
        return control.sign_q ? 48 : 16;
    if (!control.sign_i && !control.sign_q)
        return on_q;
    if (control.sign_i && !control.sign_q)
        return 16 + (16 - on_q);
    if (control.sign_i && control.sign_q)
        return 32 + on_q;
    return 48 + (16 - on_q);
}

// ----------------------------------------------------------------------------
// Slicer trim
// ----------------------------------------------------------------------------

namespace {

const int line_weight[7] = {1, 2, 4, 8, 16, 16, 16};

std::uint8_t enables(int magnitude)
{
    unsigned lines = static_cast<unsigned>(magnitude) & 0xfu;
    int upper = magnitude >> 4;
    for (int line = 0; line < upper; ++line)
        lines |= 1u << (4 + line);
    return static_cast<std::uint8_t>(~lines & 0x7fu);
}

int weight(std::uint8_t active_low)
{
    int sum = 0;
    for (int line = 0; line < 7; ++line)
        if (!((active_low >> line) & 1u))
            sum += line_weight[line];
    return sum;
}

}  // namespace

TrimLines trim_encode(int code)
{
    if (code < -63 || code > 63)
        throw std::invalid_argument("trim code " + std::to_string(code) + " is outside -63 to 63");
    TrimLines lines;
    if (code > 0)
        lines.tp_n = enables(code);
    else if (code < 0)
        lines.tn_n = enables(-code);
    return lines;
}

int trim_decode(const TrimLines& lines)
{
    return weight(lines.tp_n) - weight(lines.tn_n);
}

// ----------------------------------------------------------------------------
// Scan hold-register load
// ----------------------------------------------------------------------------

int scan_select(int offset)
{
    if (offset < 0 || offset > 63)
        throw std::invalid_argument("scan offset " + std::to_string(offset) + " is outside 0 to 63");
    if (offset <= 12)
        return 0;
    if (offset <= 43)
        return 4;
    return 1;
}

}  // namespace sescan
