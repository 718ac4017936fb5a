// ============================================================================
// sescan_measure.cpp             Command-line front end of the measurements
// ============================================================================
#include "sescan/bits.hpp"
#include "sescan/eye.hpp"
#include "sescan/phase_table.hpp"
#include "sescan/pulse_model.hpp"
#include "sescan/scan_statistics.hpp"
#include "sescan/waveform.hpp"

#include "arguments.hpp"

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <set>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace {

const char* const usage =
    "usage:\n"
    "  sescan_measure eye WAVE --ui S --t0 S --from S --to S [--bits FILE] [--latency-ui N]\n"
    "                 [--max-latency-ui N] [--threshold V] [--bin S] [--pair N] [--opening FILE]\n"
    "  sescan_measure compare --sent FILE --got FILE [--stride N] [--min-latency N]\n"
    "                 [--max-latency N] [--skip N] [--invert]\n"
    "  sescan_measure superpose --pulse WAVE --bits FILE --ui S --t-start S --out FILE\n"
    "                 [--t-first S] [--v0 V] [--baseline V] [--step S] [--pair N]\n"
    "  sescan_measure scan --table FILE --counts FILE [--cdr-table FILE] [--codes N]\n"
    "                 [--period-ps PS] [--column N] [--cdr-column N] [--cdr-code N]\n"
    "  sescan_measure ber --mu-left T --sigma-left T --mu-right T --sigma-right T --t T\n"
    "                 [--density D]\n";

using tool::Arguments;
using tool::UsageError;

using Figures = std::vector<std::pair<std::string, double>>;

// ----------------------------------------------------------------------------
// Subcommands
// ----------------------------------------------------------------------------

Figures eye(const Arguments& arguments)
{
    if (arguments.positional().size() != 1)
        throw UsageError("eye takes exactly one waveform file");
    sescan::Waveform waveform =
        sescan::read_waveform(arguments.positional()[0], static_cast<int>(arguments.integer("pair", 0)));

    sescan::EyeOptions options;
    options.ui = arguments.number("ui");
    options.t0 = arguments.number("t0");
    options.from = arguments.number("from");
    options.to = arguments.number("to");
    options.threshold = arguments.number("threshold", 0.0);
    options.bin = arguments.number("bin", 1e-12);
    options.max_latency_ui = static_cast<int>(arguments.integer("max-latency-ui", 64));
    if (arguments.has("bits"))
        options.bits = sescan::read_bits(arguments.text("bits"));
    if (arguments.has("latency-ui")) {
        if (!arguments.has("bits"))
            throw UsageError("--latency-ui needs --bits");
        options.latency_ui = static_cast<int>(arguments.integer("latency-ui"));
    }

    sescan::EyeResult result = sescan::measure_eye(waveform, options);

    if (arguments.has("opening")) {
        std::string path = arguments.text("opening");
        std::FILE* file = std::fopen(path.c_str(), "w");
        if (!file)
            throw std::runtime_error(path + ": cannot be written");
        double bin_ps = options.ui * 1e12 / static_cast<double>(result.opening_v.size());
        for (std::size_t j = 0; j < result.opening_v.size(); ++j)
            if (std::isfinite(result.opening_v[j]))
                std::fprintf(file, "%.3f %.4f\n", (static_cast<double>(j) + 0.5) * bin_ps,
                             1e3 * result.opening_v[j]);
        if (std::fclose(file) != 0)
            throw std::runtime_error(path + ": write failed");
    }

    Figures figures = {{"eye_height_mv", 1e3 * result.height_v},
                       {"eye_width_ui", result.width_ui},
                       {"eye_centre_ps", 1e12 * result.centre_s},
                       {"eye_cells", static_cast<double>(result.cells)}};
    if (!options.bits.empty())
        figures.push_back({"eye_latency_ui", static_cast<double>(result.latency_ui)});
    return figures;
}

Figures compare(const Arguments& arguments)
{
    if (!arguments.positional().empty())
        throw UsageError("compare takes no positional argument");
    sescan::Bits sent = sescan::read_bits(arguments.text("sent"));
    sescan::Bits got = sescan::read_bits(arguments.text("got"));

    sescan::CompareOptions options;
    options.stride = static_cast<int>(arguments.integer("stride", 1));
    options.min_latency = static_cast<int>(arguments.integer("min-latency", 0));
    options.max_latency = static_cast<int>(arguments.integer("max-latency", 64));
    options.skip = static_cast<int>(arguments.integer("skip", 0));
    options.allow_inversion = arguments.has("invert");

    sescan::Comparison result = sescan::compare_bits(sent, got, options);
    Figures figures = {{"errors", static_cast<double>(result.errors)},
                       {"bits", static_cast<double>(result.bits)},
                       {"latency", static_cast<double>(result.latency)}};
    if (options.allow_inversion)
        figures.push_back({"inverted", result.inverted ? 1.0 : 0.0});
    return figures;
}

Figures superpose(const Arguments& arguments)
{
    if (!arguments.positional().empty())
        throw UsageError("superpose takes no positional argument");
    sescan::Waveform pulse =
        sescan::read_waveform(arguments.text("pulse"), static_cast<int>(arguments.integer("pair", 0)));
    sescan::Bits bits = sescan::read_bits(arguments.text("bits"));
    std::string out = arguments.text("out");

    sescan::PulseOptions options;
    options.ui = arguments.number("ui");
    options.t_start = arguments.number("t-start");
    options.t_first = arguments.number("t-first", 0.0);
    options.step = arguments.number("step", 1e-12);
    if (arguments.has("baseline"))
        options.baseline = arguments.number("baseline");
    if (arguments.has("v0"))
        options.v0 = arguments.number("v0");

    sescan::Waveform model = sescan::superpose(pulse, bits, options);
    sescan::write_waveform(out, model);
    return {{"superpose_bits", static_cast<double>(bits.size())},
            {"superpose_samples", static_cast<double>(model.time.size())}};
}

Figures scan(const Arguments& arguments)
{
    if (!arguments.positional().empty())
        throw UsageError("scan takes no positional argument");
    double period_ps = arguments.number("period-ps", 1250.0);
    int codes = static_cast<int>(arguments.integer("codes", 64));
    int column = static_cast<int>(arguments.integer("column", 1));
    int cdr_column = static_cast<int>(arguments.integer("cdr-column", column));
    std::string scan_path = arguments.text("table");
    std::string cdr_path = arguments.has("cdr-table") ? arguments.text("cdr-table") : scan_path;

    // Every column placed, not only the one read, so that a swapped pair is seen
    sescan::check_phase_columns(scan_path, period_ps, codes);
    if (cdr_path != scan_path)
        sescan::check_phase_columns(cdr_path, period_ps, codes);
    sescan::PhaseTable scan_table = sescan::read_phase_table(scan_path, period_ps, codes, column);
    sescan::PhaseTable cdr_table = sescan::read_phase_table(cdr_path, period_ps, codes, cdr_column);
    std::vector<sescan::ScanCount> counts =
        sescan::read_scan_counts(arguments.text("counts"), arguments.integer("cdr-code", 0), codes);

    sescan::RobustStatistics result =
        sescan::robust_statistics(sescan::edge_cdf(counts, scan_table, cdr_table));
    return {{"mean_ps", result.mean_ps},
            {"sigma_ps", result.sigma_ps},
            {"q1_ps", result.q1_ps},
            {"q2_ps", result.q2_ps},
            {"q3_ps", result.q3_ps}};
}

Figures ber(const Arguments& arguments)
{
    if (!arguments.positional().empty())
        throw UsageError("ber takes no positional argument");
    sescan::EdgeEstimate left{arguments.number("mu-left"), arguments.number("sigma-left")};
    sescan::EdgeEstimate right{arguments.number("mu-right"), arguments.number("sigma-right")};
    double t = arguments.number("t");
    double density = arguments.number("density", 0.5);
    return {{"ber", sescan::ber_projection(t, left, right, density)}};
}

}  // namespace

// ----------------------------------------------------------------------------
// Main
// ----------------------------------------------------------------------------

int main(int argc, char** argv)
{
    if (argc < 2) {
        std::fputs(usage, stderr);
        return 2;
    }
    std::string command = argv[1];

    try {
        Figures figures;
        if (command == "eye") {
            figures = eye(Arguments(argc, argv,
                                    {"ui", "t0", "from", "to", "bits", "latency-ui", "max-latency-ui", "threshold",
                                     "bin", "pair", "opening"},
                                    {}));
        } else if (command == "compare") {
            figures = compare(Arguments(argc, argv,
                                        {"sent", "got", "stride", "min-latency", "max-latency", "skip"}, {"invert"}));
        } else if (command == "superpose") {
            figures = superpose(Arguments(argc, argv,
                                          {"pulse", "bits", "ui", "t-start", "t-first", "v0", "baseline", "step",
                                           "pair", "out"},
                                          {}));
        } else if (command == "scan") {
            figures = scan(Arguments(argc, argv,
                                     {"table", "cdr-table", "counts", "codes", "period-ps", "column", "cdr-column",
                                      "cdr-code"},
                                     {}));
        } else if (command == "ber") {
            figures = ber(Arguments(argc, argv,
                                    {"mu-left", "sigma-left", "mu-right", "sigma-right", "t", "density"}, {}));
        } else {
            throw UsageError("unknown command '" + command + "'");
        }

        // Print only once every figure exists
        for (const auto& [name, value] : figures)
            std::printf("%s = %.9g\n", name.c_str(), value);
        return 0;
    } catch (const UsageError& error) {
        std::fprintf(stderr, "error: sescan_measure: %s\n%s", error.what(), usage);
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "error: sescan_measure: %s\n", error.what());
        return 1;
    }
}
