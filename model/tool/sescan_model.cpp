// ============================================================================
// sescan_model.cpp               Bit-by-bit link model of the lane
// ============================================================================
#include "sescan/lane_model.hpp"
#include "sescan/link.hpp"
#include "sescan/link_figures.hpp"
#include "sescan/scan_statistics.hpp"

#include "arguments.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <ctime>
#include <map>
#include <memory>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace {

const char* const usage =
    "usage:\n"
    "  sescan_model train PARAMETERS [--trace FILE] [--seed N] [--pattern 7|31] [--ppm X]\n"
    "               [--sj-uipp X] [--sj-mhz X] [--rj-ui X] [--delay-ps X]\n"
    "  sescan_model jtol PARAMETERS [--seed N] [--pattern 7|31] [--bits N] [--sj-uipp X]\n"
    "               [--sj-mhz X]\n"
    "  sescan_model scan PARAMETERS [--seed N] [--pattern 7|31] [--window-log2 N]\n"
    "  sescan_model amplitude PARAMETERS [--seed N] [--pattern 7|31] [--window-log2 N]\n"
    "  sescan_model dac_reach PARAMETERS\n"
    "  sescan_model rate PARAMETERS [--bits N] [--seed N]\n";

using sescan::Link;
using sescan::Phase;
using tool::Arguments;
using tool::UsageError;

using Figures = std::vector<std::pair<std::string, double>>;

const long train_limit_cycles = 400000;  // clk200 cycles, past every sequencer time-out
const long words_after_lock   = 1024;    // clk100 words in the mean CDR code
const long settle_cycles      = 20000;   // loop integrator and 20 SJ periods before counting
const long poll_cycles        = 16;

// ----------------------------------------------------------------------------
// Set-up
// ----------------------------------------------------------------------------

struct Setup {
    sescan::LaneParameters parameters;
    sescan::SourceSettings source;
    std::uint64_t noise_seed = 0;
};

Setup make_setup(const Arguments& arguments)
{
    if (arguments.positional().size() != 1)
        throw UsageError("give exactly one parameter file");
    Setup setup;
    setup.parameters = sescan::read_lane_parameters(arguments.positional()[0]);
    setup.source.ui_ps = setup.parameters.ui_ps;
    setup.source.delay_ps = setup.parameters.source_delay_ps;

    long seed = arguments.integer("seed", 1);
    if (seed < 1)
        throw UsageError("--seed must be positive");
    setup.source.seed = static_cast<std::uint64_t>(seed);
    setup.noise_seed = static_cast<std::uint64_t>(seed) + 0x5e5c0000u;

    long pattern = arguments.integer("pattern", 7);
    if (pattern != 7 && pattern != 31)
        throw UsageError("--pattern must be 7 or 31");
    setup.source.prbs_order = static_cast<int>(pattern);
    setup.source.prbs_seed = pattern == 7 ? 0x7fu : 0x7fffffffu;
    return setup;
}

std::string signed_name(double ppm)
{
    return ppm > 0 ? "plus" : ppm < 0 ? "minus" : "zero";
}

// ----------------------------------------------------------------------------
// Training
// ----------------------------------------------------------------------------

struct Training {
    long cycles = 0;
    Phase phase = Phase::idle;
};

void trace_row(Link& link, std::FILE* trace)
{
    const sescan::LaneControls& controls = link.controls();
    std::fprintf(trace, "%.1f %d %d %d %d %d %d %d\n", link.lane().time_ps() * 1e-3, static_cast<int>(link.phase()),
                 controls.cdr_code, controls.trim[0], controls.trim[1], controls.trim[2], controls.trim[3],
                 controls.trim[4]);
}

// Steps until the sequencer reaches run or fail. A trace row is written
// every clk100 word.
Training train(Link& link, std::FILE* trace)
{
    Training training;
    if (trace)
        std::fprintf(trace, "# time_ns phase cdr_code trim_d0 trim_d1 trim_e0 trim_e1 trim_s\n");
    while (training.cycles < train_limit_cycles) {
        link.step();
        ++training.cycles;
        if (trace && training.cycles % 2 == 0)
            trace_row(link, trace);
        training.phase = link.phase();
        if (training.phase == Phase::run || training.phase == Phase::fail)
            break;
    }
    return training;
}

void require_lock(Link& link, const Training& training, const std::string& what)
{
    if (training.phase == Phase::run)
        return;
    int status = link.read_register(sescan::reg::status);
    throw std::runtime_error(what + ": the lane did not reach run within " + std::to_string(training.cycles) +
                             " cycles (phase " + std::to_string(static_cast<int>(training.phase)) +
                             ", fail cause " + std::to_string((status >> 5) & 7) + ", slicer " +
                             std::to_string((status >> 8) & 7) + ")");
}

// Mean of the unwrapped CDR code over clk100 words, and its rms about it
std::pair<double, double> mean_code(Link& link, long words, std::FILE* trace = nullptr)
{
    double sum = 0.0, square = 0.0;
    for (long word = 0; word < words; ++word) {
        link.run(2);
        if (trace)
            trace_row(link, trace);
        double code = static_cast<double>(link.lane().cdr_code_unwrapped());
        sum += code;
        square += code * code;
    }
    double mean = sum / static_cast<double>(words);
    double rms = std::sqrt(std::max(0.0, square / static_cast<double>(words) - mean * mean));
    return {mean, rms};
}

// ----------------------------------------------------------------------------
// train
// ----------------------------------------------------------------------------

Figures command_train(const Arguments& arguments)
{
    Setup setup = make_setup(arguments);
    setup.source.ppm = arguments.number("ppm", 0.0);
    setup.source.sj_uipp = arguments.number("sj-uipp", 0.0);
    setup.source.sj_frequency_hz = arguments.number("sj-mhz", 0.0) * 1e6;
    setup.source.rj_ui_rms = arguments.number("rj-ui", 0.0);
    setup.source.delay_ps = arguments.number("delay-ps", setup.source.delay_ps);

    std::unique_ptr<std::FILE, int (*)(std::FILE*)> trace(nullptr, std::fclose);
    if (arguments.has("trace")) {
        trace.reset(std::fopen(arguments.text("trace").c_str(), "w"));
        if (!trace)
            throw std::runtime_error(arguments.text("trace") + ": cannot be written");
    }

    Link link(setup.parameters, setup.source, setup.noise_seed);
    Training training = train(link, trace.get());
    require_lock(link, training, "train");
    const double lock_ns = link.lane().time_ps() * 1e-3;

    link.lane().check_data(true);
    auto [mean, rms] = mean_code(link, words_after_lock, trace.get());
    if (trace && (std::ferror(trace.get()) || std::fflush(trace.get()) != 0))
        throw std::runtime_error(arguments.text("trace") + ": write failed");
    const sescan::Lane::DataCheck& check = link.lane().data_check();
    double wrapped = std::fmod(std::fmod(mean, 64.0) + 64.0, 64.0);

    Figures figures;
    for (int slicer = 0; slicer < sescan::slicer_count; ++slicer)
        figures.emplace_back(std::string("trim_") + sescan::slicer_names[slicer],
                             link.controls().trim[static_cast<std::size_t>(slicer)]);
    figures.emplace_back("cdr_code", std::fmod(std::round(wrapped), 64.0));
    figures.emplace_back("cdr_code_mean", wrapped);
    figures.emplace_back("cdr_code_rms", rms);
    figures.emplace_back("cdr_phase_error_mean_ps", check.sum_phase_error_ps / static_cast<double>(check.bits));
    figures.emplace_back("lock_ns", lock_ns);
    figures.emplace_back("train_errors", static_cast<double>(check.errors));
    figures.emplace_back("train_bits", static_cast<double>(check.bits));
    figures.emplace_back("eye_centre_delay_ps", link.lane().centre_delay_ps());
    return figures;
}

// ----------------------------------------------------------------------------
// jtol
// ----------------------------------------------------------------------------

// A 32-bit counter of the logic, high half latched by the read of the low half
long read_counter(Link& link, int low_address)
{
    long low = link.read_register(low_address);
    long high = link.read_register(low_address + 1);
    return (high << 16) | low;
}

Figures command_jtol(const Arguments& arguments)
{
    Setup setup = make_setup(arguments);
    const long bits = arguments.integer("bits", 1000000);
    if (bits < 1)
        throw UsageError("--bits must be positive");
    setup.source.sj_uipp = arguments.number("sj-uipp", 0.5);
    setup.source.sj_frequency_hz = arguments.number("sj-mhz", 1.0) * 1e6;
    if (!(setup.source.sj_uipp >= 0.0) || !std::isfinite(setup.source.sj_uipp))
        throw UsageError("--sj-uipp must not be negative");
    if (!(setup.source.sj_frequency_hz > 0.0) || !std::isfinite(setup.source.sj_frequency_hz))
        throw UsageError("--sj-mhz must be positive");
    setup.source.rj_ui_rms = 0.02;

    // Bits left unchecked by the pipeline to the counters and by the hunt
    // after a switch to PRBS31 (64 on the hand-made lane)
    const long unchecked_allowance = 256;

    Figures figures;
    std::vector<sescan::JitterRun> runs;
    for (double ppm : {200.0, -200.0}) {
        const std::string name = "jtol_" + signed_name(ppm) + "_";
        setup.source.ppm = ppm;
        Link link(setup.parameters, setup.source, setup.noise_seed);
        require_lock(link, train(link, nullptr), name + "run");
        link.run(settle_cycles);

        link.write_register(sescan::reg::control,
                            sescan::reg::control_prbs_clear | (setup.source.prbs_order == 31 ? sescan::reg::control_prbs31 : 0));
        link.lane().reset_data_check();
        link.lane().check_data(true);
        const long first_code = link.lane().cdr_code_unwrapped();
        const long first_cycle = link.cycles();
        while (link.lane().data_check().bits < bits)
            link.step();
        const sescan::Lane::DataCheck check = link.lane().data_check();
        link.lane().check_data(false);
        const double drift = static_cast<double>(link.lane().cdr_code_unwrapped() - first_code) /
                             (static_cast<double>(link.cycles() - first_cycle) / 2);
        const long logic_errors = read_counter(link, sescan::reg::prbs_errors_low);
        const long logic_bits = read_counter(link, sescan::reg::prbs_bits_low);

        // The lane's check takes the source bit nearest each decision, so it
        // cannot see a slip of the recovered clock by a whole UI. The logic's
        // checker sees it as a run of errors, and bits it did not check
        // while out of sync count as errors too.
        const long unchecked = std::max(0L, check.bits - logic_bits);
        const long logic_count = logic_errors + std::max(0L, unchecked - unchecked_allowance);
        const long errors = std::max(check.errors, logic_count);

        double run_peak = check.peak_phase_error_ps / setup.parameters.ui_ps;
        figures.emplace_back(name + "errors", static_cast<double>(check.errors));
        figures.emplace_back(name + "bits", static_cast<double>(check.bits));
        figures.emplace_back(name + "peak_phase_error_ui", run_peak);
        const double mean_ps = check.sum_phase_error_ps / static_cast<double>(check.bits);
        const double rms_ps = std::sqrt(std::max(0.0, check.sum_square_phase_error_ps / static_cast<double>(check.bits) -
                                                          mean_ps * mean_ps));
        figures.emplace_back(name + "mean_phase_error_ui", mean_ps / setup.parameters.ui_ps);
        figures.emplace_back(name + "rms_phase_error_ui", rms_ps / setup.parameters.ui_ps);
        figures.emplace_back(name + "drift_code_per_word", drift);
        figures.emplace_back(name + "logic_prbs_errors", static_cast<double>(logic_errors));
        figures.emplace_back(name + "logic_prbs_bits", static_cast<double>(logic_bits));
        figures.emplace_back(name + "logic_prbs_unchecked_bits", static_cast<double>(unchecked));
        runs.push_back({errors, check.bits, run_peak});
    }
    sescan::JitterRun summary = sescan::jitter_summary(runs);
    figures.emplace_back("jtol_sj_uipp", setup.source.sj_uipp);
    figures.emplace_back("jtol_sj_mhz", setup.source.sj_frequency_hz * 1e-6);
    figures.emplace_back("jtol_errors", static_cast<double>(summary.errors));
    figures.emplace_back("jtol_bits", static_cast<double>(summary.bits));
    figures.emplace_back("jtol_peak_phase_error_ui", summary.peak_phase_error_ui);
    return figures;
}

// ----------------------------------------------------------------------------
// scan
// ----------------------------------------------------------------------------

struct ScanResult {
    double scan_sigma_ps = 0.0;
    double nominal_sigma_ps = 0.0;
    double scan_mean_ps = 0.0;
    double histogram_sigma_ps = 0.0;
    double histogram_mean_ps = 0.0;
    long   crossings = 0;
    long   transitions = 0;
    long   select_mismatches = 0;
};

double wrap_ps(double value, double period)
{
    value = std::fmod(value, period);
    return value < 0 ? value + period : value;
}

// CDR codes of the last count, weighted by words, from its registers alone:
// the start code, the seven bins of the code relative to it, and the
// excursion. Each outer bin is spread evenly from 3 codes out to the
// excursion's extreme, which is exact for a steady drift. The weights are
// scaled by both spans so that they stay whole numbers.
std::map<long, long> count_codes(Link& link, const std::string& where)
{
    const long start = link.read_register(sescan::reg::scan_code_start);
    auto signed16 = [](int value) { return static_cast<long>(value >= 0x8000 ? value - 0x10000 : value); };
    const long lowest = signed16(link.read_register(sescan::reg::scan_excursion_min));
    const long highest = signed16(link.read_register(sescan::reg::scan_excursion_max));
    std::vector<long> bins;
    for (int bin = 0; bin < sescan::reg::scan_bins; ++bin)
        bins.push_back(link.read_register(sescan::reg::scan_bin_first + bin));

    const long edge = sescan::reg::scan_bins / 2;
    if ((bins.front() > 0 && lowest > -edge) || (bins.back() > 0 && highest < edge))
        throw std::runtime_error(where + ": the code histogram reaches beyond the excursion registers");
    const long below = std::max(1L, -edge - lowest + 1);
    const long above = std::max(1L, highest - edge + 1);

    std::map<long, long> codes;
    for (long bin = 1; bin + 1 < sescan::reg::scan_bins; ++bin)
        if (bins[static_cast<std::size_t>(bin)] > 0)
            codes[start + bin - edge] += bins[static_cast<std::size_t>(bin)] * below * above;
    for (long step = 0; step < below; ++step)
        if (bins.front() > 0)
            codes[start - edge - step] += bins.front() * above;
    for (long step = 0; step < above; ++step)
        if (bins.back() > 0)
            codes[start + edge + step] += bins.back() * below;
    if (codes.empty())
        throw std::runtime_error(where + ": the code histogram is empty");
    return codes;
}

// A time scan of the edge between d0 and d1 over offsets 1 to 31. With
// park_code at 0 or more the CDR is held there, with the eye centre placed at
// that code by the source's delay. Every count is read from the registers.
ScanResult scan_run(Setup setup, double ppm, int park_code, int window_log2)
{
    setup.source.ppm = ppm;
    setup.source.rj_ui_rms = 0.08;
    const sescan::LaneParameters& parameters = setup.parameters;
    if (park_code >= 0) {
        sescan::Lane probe(parameters, setup.source, 1);
        double sample = parameters.clock_tables[sescan::slicer_d0].time_ps(park_code) +
                        parameters.aperture_ps[sescan::slicer_d0];
        setup.source.delay_ps = wrap_ps(sample - probe.centre_delay_ps(), 2 * parameters.ui_ps);
    }

    Link link(parameters, setup.source, setup.noise_seed);
    const std::string name = park_code >= 0 ? "scan at code " + std::to_string(park_code)
                                            : "scan at " + std::to_string(ppm) + " ppm";
    require_lock(link, train(link, nullptr), name);
    int control = 0;
    if (park_code >= 0) {
        // Loaded and held in one write, so that no vote can move the code
        control = sescan::reg::control_loop_hold;
        link.write_register(sescan::reg::cdr_code, park_code | sescan::reg::cdr_code_hold);
        link.run(poll_cycles);
        int parked = link.read_register(sescan::reg::cdr_code) & 0x3f;
        if (parked != park_code)
            throw std::runtime_error(name + ": the CDR code reads " + std::to_string(parked) + " after the load");
    } else {
        link.run(settle_cycles);
    }
    control |= sescan::reg::control_scan_request;
    link.write_register(sescan::reg::control, control);

    link.lane().record_crossings(true);
    std::vector<sescan::ScanCount> counts;
    for (int offset = 1; offset < 32; ++offset) {
        const std::string where = name + ", offset " + std::to_string(offset);
        link.write_register(sescan::reg::scan_offset, offset);
        link.write_register(sescan::reg::scan_control, 1 | (window_log2 << 2) | (4 << 6));
        int status = 0;
        long polls = 0;
        do {
            link.run(poll_cycles);
            status = link.read_register(sescan::reg::status);
            if (++polls > 20000)
                throw std::runtime_error(where + ": the count never finished");
        } while ((status & sescan::reg::status_scan_busy) || !(status & sescan::reg::status_scan_done));
        if (status & sescan::reg::status_scan_error)
            throw std::runtime_error(where + ": SCAN_STATUS reads " +
                                     std::to_string(link.read_register(sescan::reg::scan_status)));
        if (static_cast<Phase>(status & 7) != Phase::scan)
            throw std::runtime_error(where + ": the sequencer left the scan phase");

        sescan::ScanCount count;
        count.offset = offset;
        count.total = link.read_register(sescan::reg::scan_count_first);
        count.seen = link.read_register(sescan::reg::scan_count_first + 1);
        count.cdr_codes = count_codes(link, where);
        if (count.total <= 0)
            throw std::runtime_error(where + ": no transitions counted");
        counts.push_back(count);
    }
    link.lane().record_crossings(false);

    ScanResult result;
    std::vector<sescan::CdfPoint> cdf =
        sescan::edge_cdf(counts, parameters.clock_tables[sescan::slicer_s], parameters.clock_tables[sescan::slicer_d0]);
    sescan::RobustStatistics statistics = sescan::robust_statistics(cdf);
    result.scan_sigma_ps = statistics.sigma_ps;
    result.scan_mean_ps = statistics.mean_ps;

    // The same counts read in nominal codes, to show what the tables change
    const sescan::PhaseTable nominal = sescan::PhaseTable::nominal(sescan::pi_codes, sescan::clock_period_ps);
    result.nominal_sigma_ps = sescan::robust_statistics(sescan::edge_cdf(counts, nominal, nominal)).sigma_ps;
    for (const sescan::ScanCount& count : counts)
        result.transitions += count.total;

    const std::vector<double>& crossings = link.lane().crossings(0);
    if (crossings.size() < 1000)
        throw std::runtime_error(name + ": only " + std::to_string(crossings.size()) + " zero crossings recorded");
    double sum = 0.0, square = 0.0;
    for (double position : crossings)
        sum += position;
    double mean = sum / static_cast<double>(crossings.size());
    for (double position : crossings)
        square += (position - mean) * (position - mean);
    result.histogram_mean_ps = mean;
    result.histogram_sigma_ps = std::sqrt(square / static_cast<double>(crossings.size()));
    result.crossings = static_cast<long>(crossings.size());
    result.select_mismatches = link.lane().scan_select_mismatches();
    return result;
}

Figures command_scan(const Arguments& arguments)
{
    Setup setup = make_setup(arguments);
    const int window_log2 = static_cast<int>(arguments.integer("window-log2", 12));
    if (window_log2 < 4 || window_log2 > 12)
        throw UsageError("--window-log2 must lie between 4 and 12");

    // The edge sits 16 codes after the CDR code: codes 0 and 48 put it at the
    // start of a quadrant, 8 and 56 in the middle. Each run has its own seeds.
    struct Case {
        std::string name;
        double ppm;
        int park;
    };
    const std::vector<Case> cases = {{"code0", 0.0, 0},   {"code8", 0.0, 8},     {"code48", 0.0, 48},
                                     {"code56", 0.0, 56}, {"plus200", 200.0, -1}, {"minus200", -200.0, -1}};

    Figures figures;
    std::vector<sescan::SigmaPair> sigmas, nominal;
    for (std::size_t index = 0; index < cases.size(); ++index) {
        const Case& run = cases[index];
        Setup seeded = setup;
        seeded.source.seed += 1000 * index;
        seeded.noise_seed += 1000 * index;
        ScanResult result = scan_run(seeded, run.ppm, run.park, window_log2);
        sigmas.push_back({result.scan_sigma_ps, result.histogram_sigma_ps});
        nominal.push_back({result.nominal_sigma_ps, result.histogram_sigma_ps});
        const std::string prefix = "scan_" + run.name + "_";
        figures.emplace_back(prefix + "sigma_ps", result.scan_sigma_ps);
        figures.emplace_back(prefix + "histogram_sigma_ps", result.histogram_sigma_ps);
        figures.emplace_back(prefix + "sigma_error_pct", sescan::sigma_error_pct(sigmas.back()));
        figures.emplace_back(prefix + "mean_ps", result.scan_mean_ps);
        figures.emplace_back(prefix + "histogram_mean_ps", result.histogram_mean_ps);
        figures.emplace_back(prefix + "transitions", static_cast<double>(result.transitions));
        figures.emplace_back(prefix + "select_mismatch_words", static_cast<double>(result.select_mismatches));
    }
    figures.emplace_back("scan_nominal_sigma_error_pct", sescan::worst_sigma_error_pct(nominal));
    figures.emplace_back("scan_sigma_error_pct", sescan::worst_sigma_error_pct(sigmas));
    return figures;
}

// ----------------------------------------------------------------------------
// dac_reach
// ----------------------------------------------------------------------------

Figures command_dac_reach(const Arguments& arguments)
{
    Setup setup = make_setup(arguments);
    sescan::Lane lane(setup.parameters, setup.source, 1);
    const std::vector<double>& threshold = setup.parameters.dac_threshold_mv;
    double up = threshold.back() - threshold[64];
    double down = threshold[64] - threshold.front();
    double reach = std::min(up, down);
    Figures figures;
    figures.emplace_back("dac_reach_up_mv", up);
    figures.emplace_back("dac_reach_down_mv", down);
    figures.emplace_back("eye_long_run_mv", lane.long_run_mv());
    figures.emplace_back("dac_reach_margin_mv", reach - lane.long_run_mv());
    return figures;
}

// ----------------------------------------------------------------------------
// amplitude
// ----------------------------------------------------------------------------

// Fraction of the ones read as zero (or zeros read as one) by the scan slicer
// at one DAC code, from an amplitude scan of 2^window_log2 words
double amplitude_fraction(Link& link, int code, bool ones, int window_log2)
{
    link.write_register(sescan::reg::scan_dac, code);
    link.write_register(sescan::reg::scan_control, 1 | 2 | (window_log2 << 2) | (4 << 6));
    int status = 0;
    long polls = 0;
    do {
        link.run(poll_cycles);
        status = link.read_register(sescan::reg::status);
        if (++polls > 20000)
            throw std::runtime_error("amplitude scan: DAC code " + std::to_string(code) + " never finished counting");
    } while ((status & sescan::reg::status_scan_busy) || !(status & sescan::reg::status_scan_done));

    const int first = sescan::reg::scan_count_first + (ones ? 0 : 2);
    long total = link.read_register(first);
    long wrong = link.read_register(first + 1);
    if (total <= 0)
        throw std::runtime_error("amplitude scan: no " + std::string(ones ? "ones" : "zeros") + " counted");
    return static_cast<double>(wrong) / static_cast<double>(total);
}

// Threshold (mV) at which half of the ones read as zero, or half of the zeros
// read as one, by bisection over the DAC codes and linear interpolation
// between the two codes either side
double amplitude_level(Link& link, const std::vector<double>& threshold, bool ones, int window_log2)
{
    // Ones: the fraction rises with the code; zeros: it falls.
    int low = ones ? 64 : 0;
    int high = ones ? 127 : 64;
    auto past_half = [&](int code) {
        double fraction = amplitude_fraction(link, code, ones, window_log2);
        return ones ? fraction >= 0.5 : fraction < 0.5;
    };
    if (past_half(low) || !past_half(high))
        throw std::runtime_error(std::string("amplitude scan: the ") + (ones ? "ones" : "zeros") +
                                 " level lies beyond the DAC's reach");
    while (high - low > 1) {
        int middle = (low + high) / 2;
        if (past_half(middle))
            high = middle;
        else
            low = middle;
    }
    double below = amplitude_fraction(link, low, ones, window_log2);
    double above = amplitude_fraction(link, high, ones, window_log2);
    double weight = (0.5 - below) / (above - below);
    return threshold[static_cast<std::size_t>(low)] +
           weight * (threshold[static_cast<std::size_t>(high)] - threshold[static_cast<std::size_t>(low)]);
}

// The input at which half of the recorded levels, each with the slicer's
// Gaussian noise, read above the threshold. This is what the scan finds. A
// plain median of the noise-free levels is ill-defined here, because a PRBS
// puts almost exactly half of the ones on each of two levels.
double noisy_median(const std::vector<double>& values, double noise_mv)
{
    if (values.empty())
        throw std::runtime_error("amplitude scan: no model levels recorded");
    auto [lowest, highest] = std::minmax_element(values.begin(), values.end());
    if (!(noise_mv > 0.0)) {
        std::vector<double> sorted(values);
        std::sort(sorted.begin(), sorted.end());
        const std::size_t middle = sorted.size() / 2;
        return sorted.size() % 2 ? sorted[middle] : 0.5 * (sorted[middle - 1] + sorted[middle]);
    }

    double low = *lowest - 8.0 * noise_mv;
    double high = *highest + 8.0 * noise_mv;
    for (int step = 0; step < 60; ++step) {
        const double middle = 0.5 * (low + high);
        double below = 0.0;
        for (double level : values)
            below += 0.5 * std::erfc((level - middle) / (noise_mv * std::sqrt(2.0)));
        if (below < 0.5 * static_cast<double>(values.size()))
            low = middle;
        else
            high = middle;
    }
    return 0.5 * (low + high);
}

Figures command_amplitude(const Arguments& arguments)
{
    Setup setup = make_setup(arguments);
    const int window_log2 = static_cast<int>(arguments.integer("window-log2", 10));
    if (window_log2 < 4 || window_log2 > 12)
        throw UsageError("--window-log2 must lie between 4 and 12");

    Link link(setup.parameters, setup.source, setup.noise_seed);
    require_lock(link, train(link, nullptr), "amplitude scan");
    link.write_register(sescan::reg::control, sescan::reg::control_scan_request);

    link.lane().record_levels(true);
    double ones = amplitude_level(link, setup.parameters.dac_threshold_mv, true, window_log2);
    double zeros = amplitude_level(link, setup.parameters.dac_threshold_mv, false, window_log2);
    link.lane().record_levels(false);
    double model_ones = noisy_median(link.lane().levels(1), setup.parameters.noise_mv_rms);
    double model_zeros = noisy_median(link.lane().levels(0), setup.parameters.noise_mv_rms);

    Figures figures;
    figures.emplace_back("amplitude_ones_mv", ones);
    figures.emplace_back("amplitude_zeros_mv", zeros);
    figures.emplace_back("model_ones_mv", model_ones);
    figures.emplace_back("model_zeros_mv", model_zeros);
    figures.emplace_back("amplitude_error_mv", std::max(std::fabs(ones - model_ones), std::fabs(zeros - model_zeros)));
    return figures;
}

// ----------------------------------------------------------------------------
// rate
// ----------------------------------------------------------------------------

Figures command_rate(const Arguments& arguments)
{
    Setup setup = make_setup(arguments);
    const long bits = arguments.integer("bits", 4000000);
    if (bits < 8)
        throw UsageError("--bits must be at least 8");
    Link link(setup.parameters, setup.source, setup.noise_seed);
    require_lock(link, train(link, nullptr), "rate");

    // Processor time of this thread, so other jobs on the machine do not count
    const long cycles = bits / 8;
    std::clock_t start = std::clock();
    link.run(cycles);
    double seconds = static_cast<double>(std::clock() - start) / CLOCKS_PER_SEC;

    Figures figures;
    figures.emplace_back("rate_bits", static_cast<double>(cycles * 8));
    figures.emplace_back("rate_seconds", seconds);
    figures.emplace_back("rate_bits_per_second", static_cast<double>(cycles * 8) / seconds);
    return figures;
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
        if (command == "train") {
            figures = command_train(Arguments(
                argc, argv, {"trace", "seed", "pattern", "ppm", "sj-uipp", "sj-mhz", "rj-ui", "delay-ps"}, {}));
        } else if (command == "jtol") {
            figures = command_jtol(Arguments(argc, argv, {"seed", "pattern", "bits", "sj-uipp", "sj-mhz"}, {}));
        } else if (command == "scan") {
            figures = command_scan(Arguments(argc, argv, {"seed", "pattern", "window-log2"}, {}));
        } else if (command == "amplitude") {
            figures = command_amplitude(Arguments(argc, argv, {"seed", "pattern", "window-log2"}, {}));
        } else if (command == "dac_reach") {
            figures = command_dac_reach(Arguments(argc, argv, {}, {}));
        } else if (command == "rate") {
            figures = command_rate(Arguments(argc, argv, {"seed", "bits"}, {}));
        } else {
            throw UsageError("unknown command '" + command + "'");
        }

        // Print only once every figure exists
        for (const auto& [name, value] : figures)
            std::printf("%s = %.9g\n", name.c_str(), value);
        return 0;
    } catch (const UsageError& error) {
        std::fprintf(stderr, "sescan_model: %s\n%s", error.what(), usage);
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "sescan_model: %s\n", error.what());
        return 1;
    }
}
