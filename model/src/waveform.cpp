// ============================================================================
// waveform.cpp                   Sampled waveforms, wrdata input, resampling
// ============================================================================
#include "sescan/waveform.hpp"

#include "sescan/text_input.hpp"

#include <algorithm>
#include <cstdio>
#include <stdexcept>

namespace sescan {

Waveform read_waveform(const std::string& path, int pair)
{
    if (pair < 0)
        input_error(path, 0, "column pair " + std::to_string(pair) + " does not exist");

    const std::vector<TextLine> lines = read_text_lines(path);
    const std::size_t columns = lines.front().fields.size();
    const std::size_t time_column = 2 * static_cast<std::size_t>(pair);
    if (columns < time_column + 2)
        input_error(path, lines.front().number,
                    "has " + std::to_string(columns) + " columns, no pair " + std::to_string(pair));

    Waveform waveform;
    for (const TextLine& line : lines) {
        if (line.fields.size() != columns)
            input_error(path, line.number, "has " + std::to_string(line.fields.size()) +
                                               " columns, not " + std::to_string(columns));
        for (const std::string& field : line.fields)
            parse_number(field, path, line.number);

        double time = parse_number(line.fields[time_column], path, line.number);
        double value = parse_number(line.fields[time_column + 1], path, line.number);
        if (!waveform.time.empty() && time < waveform.time.back())
            input_error(path, line.number, "time runs backwards");
        waveform.time.push_back(time);
        waveform.value.push_back(value);
    }
    if (waveform.time.size() < 2 || waveform.time.back() <= waveform.time.front())
        input_error(path, 0, "spans no time");
    return waveform;
}

void write_waveform(const std::string& path, const Waveform& waveform)
{
    std::FILE* file = std::fopen(path.c_str(), "w");
    if (!file)
        throw std::runtime_error(path + ": cannot be written");
    for (std::size_t i = 0; i < waveform.time.size(); ++i)
        std::fprintf(file, "%.9e %.9e\n", waveform.time[i], waveform.value[i]);
    if (std::fclose(file) != 0)
        throw std::runtime_error(path + ": write failed");
}

double value_at(const Waveform& waveform, double time)
{
    const std::vector<double>& t = waveform.time;
    if (t.empty() || time < t.front() || time > t.back())
        throw std::out_of_range("time " + std::to_string(time) + " s is outside the waveform");

    auto upper = std::upper_bound(t.begin(), t.end(), time);
    if (upper == t.end())
        return waveform.value.back();
    std::size_t right = static_cast<std::size_t>(upper - t.begin());
    std::size_t left = right - 1;
    double span = t[right] - t[left];
    if (span <= 0.0)
        return waveform.value[right];
    double fraction = (time - t[left]) / span;
    return waveform.value[left] + fraction * (waveform.value[right] - waveform.value[left]);
}

Waveform resample(const Waveform& waveform, double first, double step, std::size_t count)
{
    if (!(step > 0.0))
        throw std::invalid_argument("resample step must be positive");

    Waveform result;
    result.time.reserve(count);
    result.value.reserve(count);
    for (std::size_t i = 0; i < count; ++i) {
        double time = first + static_cast<double>(i) * step;
        result.time.push_back(time);
        result.value.push_back(value_at(waveform, time));
    }
    return result;
}

}  // namespace sescan
