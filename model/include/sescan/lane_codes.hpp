// ============================================================================
// lane_codes.hpp                 Control words between the logic and the lane
// ============================================================================
#pragma once

#include <cstdint>

namespace sescan {

// ----------------------------------------------------------------------------
// Interpolator
// ----------------------------------------------------------------------------

struct PiControl {
    std::uint16_t weights = 0;  // w[15:0], w[b] = 1 for b < on_q
    bool sign_i = false;
    bool sign_q = false;
};

PiControl pi_encode(int code);

// The phase the slice makes from its controls. Where two words make the same
// phase (all weight on one input, either sign of the other), the code is the
// one at the quadrant boundary. A word that is not a thermometer throws.
int pi_decode(const PiControl& control);

// ----------------------------------------------------------------------------
// Slicer trim
// ----------------------------------------------------------------------------

// Seven active-low enables per side: lines 0 to 3 binary (1, 2, 4, 8) and
// lines 4 to 6 a thermometer of weight 16 each.
struct TrimLines {
    std::uint8_t tp_n = 0x7f;
    std::uint8_t tn_n = 0x7f;
};

TrimLines trim_encode(int code);

// Sum of the enabled weights on the tp side less those on the tn side, so a
// word with both sides enabled gives the net trim it makes.
int trim_decode(const TrimLines& lines);

// ----------------------------------------------------------------------------
// Scan hold-register load
// ----------------------------------------------------------------------------

// sel[2:0] for a scan offset 0 to 63, from the deserialiser's timing rule
int scan_select(int offset);

}  // namespace sescan
