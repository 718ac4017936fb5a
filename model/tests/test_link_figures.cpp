// ============================================================================
// test_link_figures.cpp          Worst cases over the model's runs
// ============================================================================
#include "check.hpp"

#include "sescan/link_figures.hpp"

using sescan::JitterRun;
using sescan::SigmaPair;

int main()
{
    // ------------------------------------------------------------------------
    // Jitter runs, the worse run first and second
    // ------------------------------------------------------------------------
    JitterRun plus{2, 1000003, 0.21};
    JitterRun minus{1, 1000001, 0.17};
    for (const std::vector<JitterRun>& runs : {std::vector<JitterRun>{plus, minus}, std::vector<JitterRun>{minus, plus}}) {
        JitterRun summary = sescan::jitter_summary(runs);
        CHECK(summary.errors == 3);
        CHECK(summary.bits == 1000001);
        CHECK_NEAR(summary.peak_phase_error_ui, 0.21, 1e-12);
    }
    JitterRun mixed = sescan::jitter_summary({{0, 999999, 0.30}, {0, 1000002, 0.10}});
    CHECK(mixed.bits == 999999);
    CHECK_NEAR(mixed.peak_phase_error_ui, 0.30, 1e-12);
    CHECK_THROWS(sescan::jitter_summary({}), "no runs");

    // ------------------------------------------------------------------------
    // Scan sigma against the histogram, either sign and either order
    // ------------------------------------------------------------------------
    CHECK_NEAR(sescan::sigma_error_pct({55.0, 50.0}), 10.0, 1e-9);
    CHECK_NEAR(sescan::sigma_error_pct({40.0, 50.0}), -20.0, 1e-9);
    CHECK_NEAR(sescan::worst_sigma_error_pct({{55.0, 50.0}, {40.0, 50.0}}), 20.0, 1e-9);
    CHECK_NEAR(sescan::worst_sigma_error_pct({{40.0, 50.0}, {55.0, 50.0}}), 20.0, 1e-9);
    CHECK_NEAR(sescan::worst_sigma_error_pct({{62.0, 50.0}, {45.0, 50.0}}), 24.0, 1e-9);
    CHECK_NEAR(sescan::worst_sigma_error_pct({{45.0, 50.0}, {62.0, 50.0}}), 24.0, 1e-9);
    CHECK_THROWS(sescan::sigma_error_pct({50.0, 0.0}), "positive");
    CHECK_THROWS(sescan::worst_sigma_error_pct({}), "no runs");

    return check::summary("link_figures");
}
