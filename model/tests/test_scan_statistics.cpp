// ============================================================================
// test_scan_statistics.cpp       Phase tables, edge CDF, robust sigma, BER
// ============================================================================
#include "check.hpp"
#include "signals.hpp"

#include "sescan/phase_table.hpp"
#include "sescan/scan_statistics.hpp"
#include "sescan/text_input.hpp"

#include <cmath>
#include <map>

using sescan::EdgeEstimate;
using sescan::PhaseTable;
using sescan::ScanCount;

namespace {

const double period = 1250.0;
const int codes = 64;
const double pi = 3.14159265358979323846;

// Nominal phase plus a sinusoidal INL of amplitude_deg, one cycle per quadrant
PhaseTable sine_table(double amplitude_deg, int shift = 0)
{
    std::vector<double> phase;
    for (int code = 0; code < codes; ++code)
        phase.push_back(code * period / codes +
                        amplitude_deg * period / 360 * std::sin(2 * pi * (code + shift) / 16));
    return PhaseTable(phase, period);
}

double gaussian_cdf(double x)
{
    return 0.5 * std::erfc(-x / std::sqrt(2.0));
}

// Counts of an edge at mean_ps with sigma_ps relative to the CDR phase, the
// CDR visiting the given codes at every offset
std::vector<ScanCount> edge_counts(const PhaseTable& scan, const PhaseTable& cdr, double mean_ps, double sigma_ps,
                                   const std::map<long, long>& visited, long first, long last)
{
    const long transitions = 100000;
    std::vector<ScanCount> counts;
    for (long offset = first; offset <= last; ++offset) {
        double probability = 0.0;
        long words = 0;
        for (const auto& [code, count] : visited) {
            double time = scan.time_ps(code + offset) - cdr.time_ps(code);
            probability += count * gaussian_cdf((time - mean_ps) / sigma_ps);
            words += count;
        }
        probability /= static_cast<double>(words);
        counts.push_back({offset, std::lround(probability * transitions), transitions, visited});
    }
    return counts;
}

bool columns_placed(const std::string& path, int table_codes)
{
    try {
        sescan::check_phase_columns(path, period, table_codes);
        return true;
    } catch (const std::exception& error) {
        std::printf("%s\n", error.what());
        return false;
    }
}

sescan::RobustStatistics scan_statistics(const std::vector<ScanCount>& counts, const PhaseTable& scan,
                                         const PhaseTable& cdr)
{
    return sescan::robust_statistics(sescan::edge_cdf(counts, scan, cdr));
}

}  // namespace

int main()
{
    const std::string cases = SESCAN_CASES;
    const PhaseTable nominal = PhaseTable::nominal(codes, period);
    const double step = period / codes;

    // ------------------------------------------------------------------------
    // Phase tables
    // ------------------------------------------------------------------------
    PhaseTable measured = sescan::read_phase_table(cases + "/table_wrapped.txt", period, codes);
    CHECK_NEAR(measured.time_ps(0), 1200.0, 1e-3);
    CHECK_NEAR(measured.time_ps(3), 1200.0 + 3 * step + 2.0, 1e-3);
    CHECK_NEAR(measured.time_ps(63), 1200.0 + 63 * step, 1e-3);
    CHECK_NEAR(measured.time_ps(64), 1200.0 + period, 1e-3);
    CHECK_NEAR(measured.time_ps(-1), 1200.0 + 63 * step - period, 1e-3);
    PhaseTable third = sescan::read_phase_table(cases + "/table_wrapped.txt", period, codes, 2);
    CHECK_NEAR(third.time_ps(5) - third.time_ps(4), step, 1e-3);

    CHECK_THROWS(sescan::read_phase_table(cases + "/table_missing_code.txt", period, codes),
                 "table_missing_code.txt: code 17 is missing");
    CHECK_THROWS(sescan::read_phase_table(cases + "/table_wrapped.txt", period, 65), "code 64 is missing");
    CHECK_THROWS(sescan::read_phase_table(cases + "/table_wrapped.txt", period, codes, 3), ":2: has no column 3");
    signals::write_text("table_twice.txt", "0 0\n1 19.5\n1 19.6\n");
    CHECK_THROWS(sescan::read_phase_table("table_twice.txt", period, 2), "table_twice.txt:3: code 1 is listed twice");
    signals::write_text("table_garbled.txt", "0 0\n1 1x9.5\n");
    CHECK_THROWS(sescan::read_phase_table("table_garbled.txt", period, 2), "table_garbled.txt:2: '1x9.5' is not a number");
    CHECK_THROWS(PhaseTable(std::vector<double>(64, 0.0), period), "do not span one period");

    // Column placement: ck, ckb pairs alternating between in-phase and quadrature
    CHECK_NEAR(sescan::column_place_ps(1, period), 0.0, 1e-12);
    CHECK_NEAR(sescan::column_place_ps(2, period), 625.0, 1e-12);
    CHECK_NEAR(sescan::column_place_ps(3, period), 312.5, 1e-12);
    CHECK_NEAR(sescan::column_place_ps(4, period), 937.5, 1e-12);
    CHECK_NEAR(sescan::column_place_ps(5, period), 0.0, 1e-12);
    CHECK_NEAR(sescan::column_place_ps(8, period), 937.5, 1e-12);
    CHECK(columns_placed(cases + "/table_wrapped.txt", codes));
    CHECK(columns_placed(cases + "/lane_phase.txt", codes));
    CHECK_THROWS(sescan::check_phase_columns(cases + "/lane_phase_swapped.txt", period, codes),
                 "lane_phase_swapped.txt: column 3 at code 0 lies");
    CHECK_THROWS(sescan::check_phase_columns(cases + "/table_scan_swapped.txt", period, codes),
                 "table_scan_swapped.txt: column 5 at code 0 lies");
    CHECK_THROWS(sescan::check_phase_columns(cases + "/table_ragged.txt", period, codes),
                 "table_ragged.txt:4: has 2 columns, not 3");

    // 40 degrees off its place passes, 50 degrees fails
    std::string near_place, off_place;
    for (int code = 0; code < 4; ++code) {
        double ck = code * period / 4;
        near_place += std::to_string(code) + " " + std::to_string(ck) + " " +
                      std::to_string(ck + period / 2 + 40.0 / 360 * period) + "\n";
        off_place += std::to_string(code) + " " + std::to_string(ck) + " " +
                     std::to_string(ck + period / 2 - 50.0 / 360 * period) + "\n";
    }
    signals::write_text("table_near_place.txt", near_place);
    CHECK(columns_placed("table_near_place.txt", 4));
    signals::write_text("table_off_place.txt", off_place);
    CHECK_THROWS(sescan::check_phase_columns("table_off_place.txt", period, 4), "column 2 at code 0 lies -173.6");

    // ------------------------------------------------------------------------
    // Offset to time while the CDR code moves
    // ------------------------------------------------------------------------

    // Scan table nominal except codes 13 (+12 ps) and 14 (-8 ps), CDR table
    // nominal except code 10 (+6 ps). At offset 3 with the CDR on code 10 for
    // two words and 11 and 12 for one each:
    //   (2 * (3 * step + 12 - 6) + (3 * step - 8) + 3 * step) / 4 = 3 * step + 1
    std::vector<double> scan_phase;
    std::vector<double> cdr_phase;
    for (int code = 0; code < codes; ++code) {
        scan_phase.push_back(code * step + (code == 13 ? 12.0 : code == 14 ? -8.0 : 0.0));
        cdr_phase.push_back(code * step + (code == 10 ? 6.0 : 0.0));
    }
    PhaseTable scan_table(scan_phase, period);
    PhaseTable cdr_table(cdr_phase, period);
    std::map<long, long> visited = {{10, 2}, {11, 1}, {12, 1}};
    CHECK_NEAR(sescan::offset_time_ps(scan_table, cdr_table, 3, visited), 3 * step + 1.0, 1e-9);
    CHECK_NEAR(sescan::offset_time_ps(nominal, nominal, 3, visited), 3 * step, 1e-9);
    CHECK_NEAR(sescan::offset_time_ps(nominal, nominal, 3, {{62, 1}, {63, 1}}), 3 * step, 1e-9);
    CHECK_NEAR(sescan::offset_time_ps(nominal, nominal, -5, {{2, 3}}), -5 * step, 1e-9);
    CHECK_THROWS(sescan::offset_time_ps(nominal, nominal, 3, {}), "no CDR codes");

    // ------------------------------------------------------------------------
    // Robust statistics
    // ------------------------------------------------------------------------

    // Nominal table: an edge at 300 ps with sigma 40 ps
    sescan::RobustStatistics plain =
        scan_statistics(edge_counts(nominal, nominal, 300.0, 40.0, {{0, 1}}, 0, 32), nominal, nominal);
    CHECK_NEAR(plain.mean_ps, 300.0, 0.5);
    CHECK_NEAR(plain.q2_ps, 300.0, 0.5);
    CHECK_NEAR(plain.sigma_ps, 40.0, 1.5);
    CHECK_NEAR(plain.q3_ps - plain.q1_ps, 1.349 * 40.0, 2.0);

    // Counting noise that makes the raw CDF fall is pooled
    std::vector<sescan::CdfPoint> dip = {
        {0.0, 0.0, 100}, {10.0, 0.20, 100}, {20.0, 0.30, 100}, {30.0, 0.20, 100}, {40.0, 0.80, 100}, {50.0, 1.0, 100}};
    std::vector<ScanCount> dip_counts;
    for (const auto& point : dip)
        dip_counts.push_back({static_cast<long>(point.time_ps / 10), std::lround(point.probability * 100), 100, {{0, 1}}});
    PhaseTable ten_ps = PhaseTable::nominal(125, period);
    std::vector<sescan::CdfPoint> pooled = sescan::edge_cdf(dip_counts, ten_ps, ten_ps);
    CHECK_NEAR(pooled[2].probability, 0.25, 1e-12);
    CHECK_NEAR(pooled[3].probability, 0.25, 1e-12);
    CHECK_NEAR(sescan::cdf_quantile(pooled, 0.25), 10.0 + 0.05 / 0.05 * 10.0, 1e-9);
    CHECK_NEAR(sescan::cdf_quantile(pooled, 0.5), 30.0 + 0.25 / 0.55 * 10.0, 1e-9);
    CHECK_THROWS(sescan::cdf_quantile(pooled, 1.01), "ends below");
    std::vector<sescan::CdfPoint> high_start = {{0.0, 0.3, 1}, {10.0, 0.9, 1}};
    CHECK_THROWS(sescan::cdf_quantile(high_start, 0.25), "starts above");

    // Design review R3: sine-weighted interpolator, edge on the quadrant
    // boundary at code 16, sigma 50 ps. Read through the table the sigma is
    // right, read in nominal codes it is not.
    for (double amplitude : {4.0, -4.0}) {
        PhaseTable sine = sine_table(amplitude);
        double boundary = sine.time_ps(16) - sine.time_ps(0);
        CHECK_NEAR(boundary, 312.5, 1e-9);
        std::vector<ScanCount> counts = edge_counts(sine, sine, boundary, 50.0, {{0, 1}}, 0, 32);
        sescan::RobustStatistics through_table = scan_statistics(counts, sine, sine);
        sescan::RobustStatistics in_codes = scan_statistics(counts, nominal, nominal);
        CHECK_NEAR(through_table.sigma_ps, 50.0, 3.0);
        CHECK_NEAR(through_table.mean_ps, 312.5, 1.0);
        CHECK(std::fabs(in_codes.sigma_ps - 50.0) > 7.5);
        std::printf("R3, INL %+.0f deg: sigma %.2f ps through the table, %.2f ps in nominal codes\n", amplitude,
                    through_table.sigma_ps, in_codes.sigma_ps);
    }

    // Different scan and CDR tables, CDR parked on several codes and then
    // drifting over a few codes per count as at 200 ppm
    PhaseTable scan_sine = sine_table(4.0);
    PhaseTable cdr_sine = sine_table(-3.0, 5);
    std::vector<std::map<long, long>> visits = {
        {{0, 1}}, {{7, 1}}, {{40, 1}},
        {{0, 10}, {1, 10}, {2, 10}, {3, 10}, {4, 10}, {5, 10}},
        {{5, 10}, {6, 10}, {7, 10}, {8, 10}, {9, 10}, {10, 10}},
        {{13, 10}, {14, 10}, {15, 10}, {16, 10}}};
    for (const auto& visit : visits) {
        std::vector<ScanCount> counts = edge_counts(scan_sine, cdr_sine, 300.0, 50.0, visit, 0, 32);
        sescan::RobustStatistics through_tables = scan_statistics(counts, scan_sine, cdr_sine);
        sescan::RobustStatistics in_codes = scan_statistics(counts, nominal, nominal);
        CHECK_NEAR(through_tables.mean_ps, 300.0, 1.5);
        CHECK_NEAR(through_tables.sigma_ps, 50.0, 3.0);
        CHECK(std::fabs(in_codes.sigma_ps - 50.0) > 5.0);
    }

    // ------------------------------------------------------------------------
    // Counts file
    // ------------------------------------------------------------------------
    std::vector<ScanCount> read = sescan::read_scan_counts(cases + "/counts_moving.txt", 0);
    CHECK(read.size() == 3);
    CHECK(read[1].offset == 1 && read[1].seen == 40 && read[1].total == 100);
    CHECK((read[1].cdr_codes == std::map<long, long>{{10, 2}, {11, 1}, {12, 1}}));
    CHECK((read[0].cdr_codes == std::map<long, long>{{0, 1}}));
    std::vector<ScanCount> parked = sescan::read_scan_counts(cases + "/counts_moving.txt", 9);
    CHECK((parked[0].cdr_codes == std::map<long, long>{{9, 1}}));
    CHECK_THROWS(sescan::read_scan_counts(cases + "/counts_garbled.txt"), "counts_garbled.txt:2: '11;1' is not code:count");
    signals::write_text("counts_over.txt", "0 101 100\n");
    CHECK_THROWS(sescan::read_scan_counts("counts_over.txt"), "counts_over.txt:1: seen must lie");
    signals::write_text("counts_twice.txt", "0 1 100\n0 2 100\n");
    CHECK_THROWS(sescan::read_scan_counts("counts_twice.txt"), "counts_twice.txt:2: offset 0 is listed twice");
    signals::write_text("counts_short.txt", "0 1\n");
    CHECK_THROWS(sescan::read_scan_counts("counts_short.txt"), "counts_short.txt:1: needs offset");

    // CDR codes at and beyond the interpolator's ends
    signals::write_text("counts_ends.txt", "0 1 100 0:1 63:2\n");
    CHECK((sescan::read_scan_counts("counts_ends.txt")[0].cdr_codes == std::map<long, long>{{0, 1}, {63, 2}}));
    CHECK_THROWS(sescan::read_scan_counts(cases + "/counts_code_range.txt"),
                 "counts_code_range.txt:3: CDR code 99 is outside 0 to 63");
    signals::write_text("counts_negative.txt", "0 1 100 -1:1\n");
    CHECK_THROWS(sescan::read_scan_counts("counts_negative.txt"), "counts_negative.txt:1: CDR code -1 is outside");
    signals::write_text("counts_sixteen.txt", "0 1 100 16:1\n");
    CHECK_THROWS(sescan::read_scan_counts("counts_sixteen.txt", 0, 16), ":1: CDR code 16 is outside 0 to 15");
    CHECK_THROWS(sescan::read_scan_counts(cases + "/counts_moving.txt", 64), "the parked CDR code 64 is outside");
    CHECK_THROWS(sescan::read_scan_counts(cases + "/counts_moving.txt", -1), "the parked CDR code -1 is outside");

    // ------------------------------------------------------------------------
    // BER projection
    // ------------------------------------------------------------------------

    // Table values Q(2) = 2.2750e-2, Q(3) = 1.3499e-3, Q(4) = 3.1671e-5,
    // Q(6) = 9.8659e-10
    CHECK_NEAR(sescan::gaussian_q(3.0), 1.3499e-3, 1e-7);
    CHECK_NEAR(sescan::gaussian_q(0.0), 0.5, 1e-15);
    EdgeEstimate narrow_left{0.0, 10.0};
    EdgeEstimate wide_right{100.0, 20.0};
    CHECK_NEAR(sescan::ber_projection(40.0, narrow_left, wide_right), 0.5 * (3.1671e-5 + 1.3499e-3), 1e-8);
    EdgeEstimate wide_left{0.0, 20.0};
    EdgeEstimate narrow_right{100.0, 10.0};
    CHECK_NEAR(sescan::ber_projection(40.0, wide_left, narrow_right), 0.5 * (2.2750e-2 + 9.8659e-10), 1e-6);
    CHECK_NEAR(sescan::ber_projection(60.0, narrow_left, wide_right), 0.5 * (9.8659e-10 + 2.2750e-2), 1e-6);
    CHECK_NEAR(sescan::ber_projection(40.0, narrow_left, wide_right, 1.0), 3.1671e-5 + 1.3499e-3, 1e-8);
    CHECK_THROWS(sescan::ber_projection(40.0, {0.0, 0.0}, wide_right), "sigmas must be positive");
    CHECK_THROWS(sescan::ber_projection(40.0, wide_right, narrow_left), "must follow");
    CHECK_THROWS(sescan::ber_projection(40.0, narrow_left, wide_right, 0.0), "density");

    // A thesis on an embedded probabilistic test instrument in IBM 130 nm
    // CMOS, Section 6.3.6, Eq. 6.6: edges at 0 and 34.9 ns, sigma 524 ps,
    // strobe 2 ns after the first edge, printed result 3.45e-5 (Eq. 6.7).
    // These figures give 3.38e-5, 2 % under the printed value, which needs a
    // sigma of 524.7 ps. The thesis states sigma as 5.4 degrees of the period
    // (518.6 to 528.4 ps after rounding), and 1 ps of sigma moves this BER by
    // 3 %, so 3 % is allowed.
    const double thesis_sigma = 524e-12;
    double thesis_ber = sescan::ber_projection(2e-9, {0.0, thesis_sigma}, {34.9e-9, thesis_sigma});
    std::printf("thesis Eq. 6.6: BER(2 ns) = %.4e against 3.45e-5 printed\n", thesis_ber);
    CHECK(std::fabs(thesis_ber / 3.45e-5 - 1.0) < 0.03);

    return check::summary("scan_statistics");
}
