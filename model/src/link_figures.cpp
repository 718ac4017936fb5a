// ============================================================================
// link_figures.cpp               Worst cases over the model's runs
// ============================================================================
#include "sescan/link_figures.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace sescan {

JitterRun jitter_summary(const std::vector<JitterRun>& runs)
{
    if (runs.empty())
        throw std::invalid_argument("jitter summary: no runs");
    JitterRun summary = runs.front();
    summary.errors = 0;
    for (const JitterRun& run : runs) {
        summary.errors += run.errors;
        summary.bits = std::min(summary.bits, run.bits);
        summary.peak_phase_error_ui = std::max(summary.peak_phase_error_ui, run.peak_phase_error_ui);
    }
    return summary;
}

double sigma_error_pct(const SigmaPair& pair)
{
    if (!(pair.histogram > 0.0) || !(pair.scan > 0.0))
        throw std::invalid_argument("sigma error: sigmas must be positive");
    return 100.0 * (pair.scan - pair.histogram) / pair.histogram;
}

double worst_sigma_error_pct(const std::vector<SigmaPair>& runs)
{
    if (runs.empty())
        throw std::invalid_argument("sigma error: no runs");
    double worst = 0.0;
    for (const SigmaPair& run : runs)
        worst = std::max(worst, std::fabs(sigma_error_pct(run)));
    return worst;
}

}  // namespace sescan
