// ============================================================================
// scan_statistics.hpp            Edge CDF, robust statistics, BER projection
// ============================================================================
#pragma once

#include "sescan/phase_table.hpp"

#include <map>
#include <string>
#include <vector>

namespace sescan {

// ----------------------------------------------------------------------------
// Scan counts
// ----------------------------------------------------------------------------

// At one scan offset: transitions counted between two bits, how many of them
// the scan sample already showed, and the CDR codes visited while counting.
struct ScanCount {
    long offset = 0;
    long seen   = 0;
    long total  = 0;
    std::map<long, long> cdr_codes;  // code -> words spent there
};

// Rows of "offset seen total [code:count ...]". A row without code counts
// was taken with the CDR parked at default_cdr_code. Every CDR code must lie
// in 0 to codes - 1.
std::vector<ScanCount> read_scan_counts(const std::string& path, long default_cdr_code = 0, int codes = 64);

// Mean over the visited CDR codes c, weighted by their counts, of
// scan.time_ps(c + offset) - cdr.time_ps(c).
double offset_time_ps(const PhaseTable& scan, const PhaseTable& cdr, long offset,
                      const std::map<long, long>& cdr_codes);

// ----------------------------------------------------------------------------
// CDF and robust statistics
// ----------------------------------------------------------------------------

struct CdfPoint {
    double time_ps;
    double probability;
    double weight;  // transitions counted
};

// Points sorted by time. Counting noise can make the raw CDF fall, so
// adjacent violators are pooled, weighted by their counts, before any
// quantile is read.
std::vector<CdfPoint> edge_cdf(const std::vector<ScanCount>& counts, const PhaseTable& scan,
                               const PhaseTable& cdr);

// Linear interpolation in time. A level outside the scanned CDF throws.
double cdf_quantile(const std::vector<CdfPoint>& cdf, double level);

// Robust mean and sigma from the quartiles of a Gaussian edge, after "A
// thesis on an embedded probabilistic test instrument in IBM 130 nm CMOS",
// Section 1.3, Eqs. 1.6 and 1.7:
//   mean  = Q1 + (Q3 - Q1) / 2
//   sigma = (Q3 - Q1) / 1.35
struct RobustStatistics {
    double q1_ps;
    double q2_ps;
    double q3_ps;
    double mean_ps;
    double sigma_ps;
};

RobustStatistics robust_statistics(const std::vector<CdfPoint>& cdf);

// ----------------------------------------------------------------------------
// BER projection
// ----------------------------------------------------------------------------

struct EdgeEstimate {
    double mean;
    double sigma;
};

// Gaussian tail, Q(x) = 0.5 * erfc(x / sqrt(2))
double gaussian_q(double x);

// Sampling at t between a left and a right edge:
//   BER(t) = density * [ Q((t - mean_left) / sigma_left) + Q((mean_right - t) / sigma_right) ]
// With a transition density of 0.5 and equal sigmas this is the bathtub of
// the same thesis, Section 1.3.2, Eq. 1.11, worked in Section 6.3.6 as Eq. 6.6.
// Times may be in any unit, the same for every argument.
double ber_projection(double t, const EdgeEstimate& left, const EdgeEstimate& right,
                      double transition_density = 0.5);

}  // namespace sescan
