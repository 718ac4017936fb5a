// ============================================================================
// phase_table.cpp                Measured interpolator phase against code
// ============================================================================
#include "sescan/phase_table.hpp"

#include "sescan/text_input.hpp"

#include <cmath>
#include <map>
#include <stdexcept>

namespace sescan {
namespace {

double wrapped_step(double step, double period)
{
    step = std::fmod(step, period);
    if (step > period / 2)
        step -= period;
    if (step <= -period / 2)
        step += period;
    return step;
}

}  // namespace

PhaseTable::PhaseTable(const std::vector<double>& phase_ps, double period_ps) : period_(period_ps)
{
    if (!(period_ps > 0.0))
        throw std::invalid_argument("phase table: period must be positive");
    if (phase_ps.size() < 2)
        throw std::invalid_argument("phase table: needs at least 2 codes");

    unwrapped_.push_back(phase_ps.front());
    for (std::size_t code = 1; code < phase_ps.size(); ++code)
        unwrapped_.push_back(unwrapped_.back() + wrapped_step(phase_ps[code] - phase_ps[code - 1], period_ps));

    double closing = wrapped_step(phase_ps.front() - phase_ps.back(), period_ps);
    double span = unwrapped_.back() + closing - unwrapped_.front();
    if (std::fabs(span - period_ps) > period_ps / 2)
        throw std::invalid_argument("phase table: codes do not span one period");
}

PhaseTable PhaseTable::nominal(int codes, double period_ps)
{
    std::vector<double> phase;
    for (int code = 0; code < codes; ++code)
        phase.push_back(period_ps * code / codes);
    return PhaseTable(phase, period_ps);
}

double PhaseTable::time_ps(long code) const
{
    const long count = static_cast<long>(unwrapped_.size());
    long turns = code / count;
    long index = code % count;
    if (index < 0) {
        index += count;
        turns -= 1;
    }
    return unwrapped_[static_cast<std::size_t>(index)] + static_cast<double>(turns) * period_;
}

PhaseTable read_phase_table(const std::string& path, double period_ps, int codes, int column)
{
    if (column < 1)
        input_error(path, 0, "phase column must be 1 or more");
    if (codes < 2)
        input_error(path, 0, "a table needs at least 2 codes");

    std::map<long, double> phase;
    for (const TextLine& line : read_text_lines(path)) {
        if (line.fields.size() <= static_cast<std::size_t>(column))
            input_error(path, line.number, "has no column " + std::to_string(column));
        for (const std::string& field : line.fields)
            parse_number(field, path, line.number);
        long code = parse_integer(line.fields[0], path, line.number);
        if (code < 0 || code >= codes)
            input_error(path, line.number, "code " + std::to_string(code) + " is outside 0 to " +
                                               std::to_string(codes - 1));
        if (!phase.emplace(code, parse_number(line.fields[static_cast<std::size_t>(column)], path, line.number)).second)
            input_error(path, line.number, "code " + std::to_string(code) + " is listed twice");
    }

    std::vector<double> ordered;
    for (long code = 0; code < codes; ++code) {
        auto found = phase.find(code);
        if (found == phase.end())
            input_error(path, 0, "code " + std::to_string(code) + " is missing");
        ordered.push_back(found->second);
    }
    try {
        return PhaseTable(ordered, period_ps);
    } catch (const std::invalid_argument& error) {
        input_error(path, 0, error.what());
    }
}

double column_place_ps(int column, double period_ps)
{
    if (column < 1)
        throw std::invalid_argument("phase column must be 1 or more");
    const int index = column - 1;
    return (index % 2) * period_ps / 2 + ((index / 2) % 2) * period_ps / 4;
}

void check_phase_columns(const std::string& path, double period_ps, int codes)
{
    const std::vector<TextLine> lines = read_text_lines(path);
    const std::size_t fields = lines.front().fields.size();
    for (const TextLine& line : lines)
        if (line.fields.size() != fields)
            input_error(path, line.number, "has " + std::to_string(line.fields.size()) + " columns, not " +
                                               std::to_string(fields));
    const int columns = static_cast<int>(fields) - 1;

    // Within 45 degrees of its place after column 1, as the lane parameters' reader checks
    const PhaseTable reference = read_phase_table(path, period_ps, codes, 1);
    for (int column = 2; column <= columns; ++column) {
        const PhaseTable table = read_phase_table(path, period_ps, codes, column);
        for (int code = 0; code < codes; ++code) {
            double miss = wrapped_step(table.time_ps(code) - reference.time_ps(code) - column_place_ps(column, period_ps),
                                       period_ps);
            if (std::fabs(miss) > period_ps / 8)
                input_error(path, 0, "column " + std::to_string(column) + " at code " + std::to_string(code) +
                                         " lies " + std::to_string(miss) + " ps from its place after column 1");
        }
    }
}

}  // namespace sescan
