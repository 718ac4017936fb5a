// ============================================================================
// phase_table.hpp                Measured interpolator phase against code
// ============================================================================
#pragma once

#include <string>
#include <vector>

namespace sescan {

class PhaseTable {
public:
    // One phase per code, in ps, possibly wrapped modulo the period. Steps
    // are unwrapped into (-period/2, period/2], and the table must then span
    // exactly one period.
    PhaseTable(const std::vector<double>& phase_ps, double period_ps);

    static PhaseTable nominal(int codes, double period_ps);

    int codes() const { return static_cast<int>(unwrapped_.size()); }
    double period_ps() const { return period_; }

    // Any integer code, extended by whole periods beyond the table
    double time_ps(long code) const;

private:
    std::vector<double> unwrapped_;
    double period_;
};

// Rows of "code phase_ps ..." with the phase in the given column (the code is
// column 0). Codes 0 to codes-1 must each appear exactly once.
PhaseTable read_phase_table(const std::string& path, double period_ps, int codes, int column = 1);

// Phase columns come in ck, ckb pairs, one pair an interpolator, and the
// pairs alternate between the in-phase and the quadrature interpolators
// (d_ck d_ckb e_ck e_ckb s_ck s_ckb sq_ck sq_ckb). Column n is placed
// (n - 1) % 2 half periods plus (n - 1) / 2 % 2 quarter periods after column 1.
double column_place_ps(int column, double period_ps);

// Every column of the table within 45 degrees of its place after column 1.
// A swap of two columns with the same place, or within the only pair of a
// two-column table, cannot be seen this way.
void check_phase_columns(const std::string& path, double period_ps, int codes);

}  // namespace sescan
