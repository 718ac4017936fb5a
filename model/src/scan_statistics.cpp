// ============================================================================
// scan_statistics.cpp            Edge CDF, robust statistics, BER projection
// ============================================================================
#include "sescan/scan_statistics.hpp"

#include "sescan/text_input.hpp"

#include <algorithm>
#include <cmath>
#include <set>
#include <stdexcept>

namespace sescan {

// ----------------------------------------------------------------------------
// Scan counts
// ----------------------------------------------------------------------------

std::vector<ScanCount> read_scan_counts(const std::string& path, long default_cdr_code, int codes)
{
    if (codes < 2)
        input_error(path, 0, "the interpolator needs at least 2 codes");
    if (default_cdr_code < 0 || default_cdr_code >= codes)
        input_error(path, 0, "the parked CDR code " + std::to_string(default_cdr_code) + " is outside 0 to " +
                                 std::to_string(codes - 1));

    std::vector<ScanCount> counts;
    std::set<long> offsets;
    for (const TextLine& line : read_text_lines(path)) {
        if (line.fields.size() < 3)
            input_error(path, line.number, "needs offset, seen and total");

        ScanCount count;
        count.offset = parse_integer(line.fields[0], path, line.number);
        count.seen = parse_integer(line.fields[1], path, line.number);
        count.total = parse_integer(line.fields[2], path, line.number);
        if (count.total <= 0 || count.seen < 0 || count.seen > count.total)
            input_error(path, line.number, "seen must lie between 0 and a positive total");
        if (!offsets.insert(count.offset).second)
            input_error(path, line.number, "offset " + line.fields[0] + " is listed twice");

        // CDR code histogram
        for (std::size_t i = 3; i < line.fields.size(); ++i) {
            const std::string& field = line.fields[i];
            std::size_t colon = field.find(':');
            if (colon == std::string::npos)
                input_error(path, line.number, "'" + field + "' is not code:count");
            long code = parse_integer(field.substr(0, colon), path, line.number);
            long words = parse_integer(field.substr(colon + 1), path, line.number);

            // PhaseTable::time_ps would wrap such a code into the table without complaint
            if (code < 0 || code >= codes)
                input_error(path, line.number, "CDR code " + std::to_string(code) + " is outside 0 to " +
                                                   std::to_string(codes - 1));
            if (words <= 0)
                input_error(path, line.number, "'" + field + "' has no positive count");
            if (!count.cdr_codes.emplace(code, words).second)
                input_error(path, line.number, "CDR code " + std::to_string(code) + " is listed twice");
        }
        if (count.cdr_codes.empty())
            count.cdr_codes[default_cdr_code] = 1;
        counts.push_back(count);
    }
    return counts;
}

double offset_time_ps(const PhaseTable& scan, const PhaseTable& cdr, long offset,
                      const std::map<long, long>& cdr_codes)
{
    double sum = 0.0;
    double words = 0.0;
    for (const auto& [code, count] : cdr_codes) {
        if (count < 0)
            throw std::invalid_argument("offset time: negative count at CDR code " + std::to_string(code));
        sum += static_cast<double>(count) * (scan.time_ps(code + offset) - cdr.time_ps(code));
        words += static_cast<double>(count);
    }
    if (!(words > 0.0))
        throw std::invalid_argument("offset time: no CDR codes at offset " + std::to_string(offset));
    return sum / words;
}

// ----------------------------------------------------------------------------
// CDF
// ----------------------------------------------------------------------------

std::vector<CdfPoint> edge_cdf(const std::vector<ScanCount>& counts, const PhaseTable& scan,
                               const PhaseTable& cdr)
{
    if (counts.size() < 2)
        throw std::invalid_argument("edge CDF: needs at least 2 scan offsets");

    std::vector<CdfPoint> cdf;
    for (const ScanCount& count : counts) {
        if (count.total <= 0)
            throw std::invalid_argument("edge CDF: no transitions at offset " + std::to_string(count.offset));
        cdf.push_back({offset_time_ps(scan, cdr, count.offset, count.cdr_codes),
                       static_cast<double>(count.seen) / static_cast<double>(count.total),
                       static_cast<double>(count.total)});
    }
    std::stable_sort(cdf.begin(), cdf.end(),
                     [](const CdfPoint& a, const CdfPoint& b) { return a.time_ps < b.time_ps; });

    // Pool adjacent violators
    struct Block {
        double probability;
        double weight;
        std::size_t points;
    };
    std::vector<Block> blocks;
    for (const CdfPoint& point : cdf) {
        blocks.push_back({point.probability, point.weight, 1});
        while (blocks.size() > 1 && blocks[blocks.size() - 2].probability > blocks.back().probability) {
            Block last = blocks.back();
            blocks.pop_back();
            Block& previous = blocks.back();
            double weight = previous.weight + last.weight;
            previous.probability = (previous.probability * previous.weight + last.probability * last.weight) / weight;
            previous.weight = weight;
            previous.points += last.points;
        }
    }
    std::size_t index = 0;
    for (const Block& block : blocks)
        for (std::size_t k = 0; k < block.points; ++k)
            cdf[index++].probability = block.probability;
    return cdf;
}

double cdf_quantile(const std::vector<CdfPoint>& cdf, double level)
{
    if (cdf.empty())
        throw std::invalid_argument("quantile: empty CDF");
    if (cdf.front().probability > level)
        throw std::invalid_argument("quantile: the scan starts above level " + std::to_string(level));

    for (std::size_t i = 0; i < cdf.size(); ++i) {
        if (cdf[i].probability < level)
            continue;
        if (i == 0)
            return cdf[0].time_ps;
        const CdfPoint& low = cdf[i - 1];
        const CdfPoint& high = cdf[i];
        double fraction = (level - low.probability) / (high.probability - low.probability);
        return low.time_ps + fraction * (high.time_ps - low.time_ps);
    }
    throw std::invalid_argument("quantile: the scan ends below level " + std::to_string(level));
}

RobustStatistics robust_statistics(const std::vector<CdfPoint>& cdf)
{
    RobustStatistics result{};
    result.q1_ps = cdf_quantile(cdf, 0.25);
    result.q2_ps = cdf_quantile(cdf, 0.50);
    result.q3_ps = cdf_quantile(cdf, 0.75);
    result.mean_ps = result.q1_ps + (result.q3_ps - result.q1_ps) / 2;
    result.sigma_ps = (result.q3_ps - result.q1_ps) / 1.35;
    return result;
}

// ----------------------------------------------------------------------------
// BER projection
// ----------------------------------------------------------------------------

double gaussian_q(double x)
{
    return 0.5 * std::erfc(x / std::sqrt(2.0));
}

double ber_projection(double t, const EdgeEstimate& left, const EdgeEstimate& right, double transition_density)
{
    if (!(left.sigma > 0.0) || !(right.sigma > 0.0))
        throw std::invalid_argument("BER: edge sigmas must be positive");
    if (!(right.mean > left.mean))
        throw std::invalid_argument("BER: the right edge must follow the left edge");
    if (!(transition_density > 0.0) || transition_density > 1.0)
        throw std::invalid_argument("BER: transition density must lie in (0, 1]");

    return transition_density *
           (gaussian_q((t - left.mean) / left.sigma) + gaussian_q((right.mean - t) / right.sigma));
}

}  // namespace sescan
