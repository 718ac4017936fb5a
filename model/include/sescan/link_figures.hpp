// ============================================================================
// link_figures.hpp               Worst cases over the model's runs
// ============================================================================
#pragma once

#include <vector>

namespace sescan {

struct JitterRun {
    long   errors = 0;
    long   bits   = 0;
    double peak_phase_error_ui = 0.0;
};

// Errors summed over the runs, the smallest run's bit count and the largest
// peak phase error
JitterRun jitter_summary(const std::vector<JitterRun>& runs);

// Largest magnitude of 100 * (scan - histogram) / histogram over the runs,
// each given as {scan sigma, histogram sigma}
struct SigmaPair {
    double scan;
    double histogram;
};
double sigma_error_pct(const SigmaPair& pair);
double worst_sigma_error_pct(const std::vector<SigmaPair>& runs);

}  // namespace sescan
