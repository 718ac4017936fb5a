// ============================================================================
// eye.hpp                        Eye height, width and centre of a waveform
// ============================================================================
#pragma once

#include "sescan/bits.hpp"
#include "sescan/waveform.hpp"

#include <optional>
#include <vector>

namespace sescan {

struct EyeOptions {
    double ui        = 625e-12;  // s
    double t0        = 0.0;      // phase reference, s
    double from      = 0.0;      // window, s
    double to        = 0.0;
    double threshold = 0.0;      // V
    double bin       = 1e-12;    // s

    // Sent bits. Unit interval n begins at t0 + n*ui, and the bit cell whose
    // centre falls in unit interval n carries sent bit n - latency_ui. Left
    // unset, the latency is found from the decisions at the eye centre.
    Bits               bits;
    std::optional<int> latency_ui;
    int                max_latency_ui = 64;

    // Without bits, every cell is decided at the eye centre, which always
    // leaves a sliver of opening at that phase. A decision-directed eye
    // narrower than this is reported closed.
    double min_open_ui = 0.01;
};

struct EyeResult {
    double height_v   = 0.0;    // largest opening, 0 when closed
    double width_ui   = 0.0;    // longest open span, 0 when closed
    double centre_s   = 0.0;    // middle of that span from t0, modulo ui
    bool   open       = false;
    int    latency_ui = 0;      // with bits
    long   cells      = 0;      // bit cells folded

    // Per phase bin, lowest one minus highest zero (V); -infinity where a
    // level has no sample.
    std::vector<double> opening_v;
};

// A closed eye reports height 0, width 0 and, as centre, the phase of the
// least negative opening.
EyeResult measure_eye(const Waveform& waveform, const EyeOptions& options);

}  // namespace sescan
