// ============================================================================
// logic_bench.cpp                Logic cases on the link model
// ============================================================================
#include "sescan/lane_codes.hpp"
#include "sescan/lane_model.hpp"
#include "sescan/link.hpp"

#include "Vsescan_logic.h"
#include "verilated.h"

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdarg>
#include <cstdint>
#include <cstdio>
#include <exception>
#include <functional>
#include <memory>
#include <string>
#include <vector>

namespace {

using sescan::LaneControls;
using sescan::LaneParameters;
using sescan::SourceSettings;

// ----------------------------------------------------------------------------
// Registers, as in the logic's datasheet
// ----------------------------------------------------------------------------
namespace address {
constexpr int id                 = 0x00;
constexpr int control            = 0x01;
constexpr int status             = 0x02;
constexpr int scan_timeout       = 0x05;
constexpr int cdr_code           = 0x08;
constexpr int cdr_frequency      = 0x09;
constexpr int lock_early         = 0x0a;
constexpr int lock_late          = 0x0b;
constexpr int trim_first         = 0x0c;
constexpr int prbs_errors_low    = 0x20;
constexpr int prbs_errors_high   = 0x21;
constexpr int prbs_bits_low      = 0x22;
constexpr int prbs_bits_high     = 0x23;
constexpr int scan_control       = 0x24;
constexpr int scan_offset        = 0x25;
constexpr int scan_dac           = 0x26;
constexpr int scan_count_first   = 0x27;
constexpr int scan_code_start    = 0x2b;
constexpr int scan_excursion_min = 0x2c;
constexpr int scan_excursion_max = 0x2d;
constexpr int scan_status        = 0x2e;
constexpr int scan_bin_first     = 0x2f;
constexpr int lock_status        = 0x36;
}  // namespace address

namespace control {
constexpr int start        = 1 << 0;
constexpr int scan_request = 1 << 1;
constexpr int loop_hold    = 1 << 3;
constexpr int prbs31       = 1 << 4;
constexpr int prbs_clear   = 1 << 5;
}  // namespace control

namespace phase {
constexpr int idle        = 0;
constexpr int calibration = 1;
constexpr int lock        = 2;
constexpr int scan        = 3;
constexpr int run         = 4;
constexpr int fail        = 5;
}  // namespace phase

constexpr int id_value            = 0x5e5c;
constexpr int fail_cause_cal      = 2;
constexpr int fail_cause_lock     = 3;
constexpr int scan_start          = 1 << 0;
constexpr int scan_amplitude      = 1 << 1;
constexpr int scan_default_settle = 4;
constexpr int scan_settle_floor   = 4;
constexpr int scan_bins           = 7;  // codes -3 or less, -2 to +2, +3 or more
constexpr int code_hold           = 1 << 15;

namespace scan_flag {
constexpr int timeout       = 1 << 0;
constexpr int start_outside = 1 << 1;
constexpr int settle_floor  = 1 << 2;
}  // namespace scan_flag

struct Status {
    int  phase;
    bool locked;
    bool cal_fail;
    int  fail_cause;
    int  fail_slicer;
    bool prbs_sync;
    bool scan_busy;
    bool scan_done;
    bool scan_error;
    bool lock_noise;
};

Status decode_status(int value)
{
    Status status;
    status.phase       = value & 7;
    status.locked      = (value >> 3) & 1;
    status.cal_fail    = (value >> 4) & 1;
    status.fail_cause  = (value >> 5) & 7;
    status.fail_slicer = (value >> 8) & 7;
    status.prbs_sync   = (value >> 11) & 1;
    status.scan_busy   = (value >> 12) & 1;
    status.scan_done   = (value >> 13) & 1;
    status.scan_error  = (value >> 15) & 1;
    return status;
}

int scan_control_word(bool amplitude, int window_log2, int settle)
{
    return scan_start | (amplitude ? scan_amplitude : 0) | (window_log2 << 2) | (settle << 6);
}

int trim_value(int stored)
{
    return (stored & 0x40) ? -(stored & 0x3f) : (stored & 0x3f);
}

int wrap_code(int code)
{
    code %= sescan::pi_codes;
    return code < 0 ? code + sescan::pi_codes : code;
}

int signed_code(int code)
{
    code = wrap_code(code);
    return code >= sescan::pi_codes / 2 ? code - sescan::pi_codes : code;
}

int signed16(int value)
{
    return value >= 0x8000 ? value - 0x10000 : value;
}

// ----------------------------------------------------------------------------
// Limits
// ----------------------------------------------------------------------------
constexpr long   bring_up_limit      = 400000;  // clk200 cycles
constexpr long   prbs_words          = 16384;
constexpr double word_ns             = 10.0;
constexpr double frame_ns            = 5.0;
constexpr int    loop_latency_words  = 2;
constexpr int    dac_settle_words    = 4;
constexpr double scan_enable_wait_ns = 50.0;

std::string format(const char* pattern, ...) __attribute__((format(printf, 1, 2)));

std::string format(const char* pattern, ...)
{
    char buffer[512];
    va_list arguments;
    va_start(arguments, pattern);
    std::vsnprintf(buffer, sizeof buffer, pattern, arguments);
    va_end(arguments);
    return buffer;
}

// ----------------------------------------------------------------------------
// Checks of one case
// ----------------------------------------------------------------------------
class Case {
public:
    explicit Case(std::string name) : name_(std::move(name)) {}

    bool check(const std::string& name, bool passed, const std::string& detail = "")
    {
        ++checks_;
        if (!passed)
            ++failures_;
        std::printf("check %s.%s: %s%s%s\n", name_.c_str(), name.c_str(), passed ? "pass" : "FAIL",
                    detail.empty() ? "" : "  ", detail.c_str());
        return passed;
    }

    const std::string& name() const { return name_; }
    int checks() const { return checks_; }
    int failures() const { return failures_; }

private:
    std::string name_;
    int checks_ = 0;
    int failures_ = 0;
};

// ----------------------------------------------------------------------------
// Lane closed around the logic
// ----------------------------------------------------------------------------
// Same timing as sescan::Link: frame f is sampled with the pins that the
// logic drove after clk200 edge f - 1, and edge f captures the word of frame
// f - 1. The bench closes the loop itself because a disturbance must change
// what the lane sees on one frame without touching the logic's pins, and the
// lane keeps its instants and thresholds while its controls hold, so edits of
// its parameters would land late.
class Loop {
public:
    Loop(const LaneParameters& parameters, const SourceSettings& source, std::uint64_t seed)
        : lane_(parameters, source, seed), logic_(std::make_unique<Vsescan_logic>())
    {
        logic_->clk200 = 0;
        logic_->rst_n = 0;
        logic_->word = 0;
        logic_->reg_addr = 0;
        logic_->reg_wdata = 0;
        logic_->reg_we = 0;
        logic_->reg_re = 0;
        logic_->eval();

        for (int cycle = 0; cycle < 8; ++cycle)
            step();
        logic_->rst_n = 1;
        for (int cycle = 0; cycle < 8; ++cycle)
            step();
    }

    ~Loop() { logic_->final(); }

    // Called with the index of every frame and the controls the lane will see
    void disturb(std::function<void(long, LaneControls&)> disturbance) { disturbance_ = std::move(disturbance); }
    void observe(std::function<void()> observer) { observer_ = std::move(observer); }

    void step()
    {
        read_pins();
        LaneControls seen = pins_;
        if (disturbance_)
            disturbance_(lane_.frames(), seen);
        std::uint32_t word = lane_.frame(seen);

        logic_->word = previous_word_;
        logic_->clk200 = 1;
        logic_->eval();
        logic_->clk200 = 0;
        logic_->eval();
        previous_word_ = word;
        if (observer_)
            observer_();
    }

    void run(long cycles)
    {
        for (long cycle = 0; cycle < cycles; ++cycle)
            step();
    }

    // Register access on clk100, which rises on every other clk200 edge
    void write_register(int address, int value)
    {
        if (logic_->clk100)
            step();
        logic_->reg_addr = static_cast<std::uint8_t>(address);
        logic_->reg_wdata = static_cast<std::uint16_t>(value);
        logic_->reg_we = 1;
        step();
        logic_->reg_we = 0;
    }

    int read_register(int address)
    {
        if (logic_->clk100)
            step();
        logic_->reg_addr = static_cast<std::uint8_t>(address);
        logic_->reg_re = 1;
        step();
        logic_->reg_re = 0;

        // reg_rdata loads at the next clk100 rise, two clk200 edges on
        step();
        step();
        return logic_->reg_rdata;
    }

    // Pins as they sampled the last frame, and its word
    const LaneControls& controls() const { return pins_; }
    std::uint32_t word() const { return previous_word_; }
    int phase() const { return logic_->phase; }
    bool locked() const { return logic_->locked != 0; }
    bool cal_fail() const { return logic_->cal_fail != 0; }
    sescan::Lane& lane() { return lane_; }

private:
    void read_pins()
    {
        pins_.cdr_code = sescan::pi_decode({logic_->pi_cdr_w, logic_->pi_cdr_sgn_i != 0, logic_->pi_cdr_sgn_q != 0});
        pins_.scan_code =
            sescan::pi_decode({logic_->pi_scan_w, logic_->pi_scan_sgn_i != 0, logic_->pi_scan_sgn_q != 0});
        const std::uint64_t tp = logic_->trim_tp_n;
        const std::uint64_t tn = logic_->trim_tn_n;
        for (int slicer = 0; slicer < sescan::slicer_count; ++slicer) {
            sescan::TrimLines lines{static_cast<std::uint8_t>((tp >> (7 * slicer)) & 0x7f),
                                    static_cast<std::uint8_t>((tn >> (7 * slicer)) & 0x7f)};
            pins_.trim[static_cast<std::size_t>(slicer)] = sescan::trim_decode(lines);
        }
        pins_.dac_code = logic_->dac_code;
        pins_.ctle_en = logic_->ctle_en != 0;
        pins_.scan_en = logic_->scan_en != 0;
        pins_.scan_sel = logic_->scan_sel;
    }

    sescan::Lane lane_;
    std::unique_ptr<Vsescan_logic> logic_;
    LaneControls pins_;
    std::uint32_t previous_word_ = 0;
    std::function<void(long, LaneControls&)> disturbance_;
    std::function<void()> observer_;
};

// ----------------------------------------------------------------------------
// One lane with its pins recorded frame by frame
// ----------------------------------------------------------------------------
struct Sample {
    LaneControls controls;  // pins as they sampled this frame
    int  phase;             // after the clk200 edge that follows it
    bool locked;
    long cdr_unwrapped;     // of the pins' CDR code
};

class Trial {
public:
    Trial(const LaneParameters& parameters, const SourceSettings& source, std::uint64_t seed)
        : parameters_(std::make_unique<LaneParameters>(parameters)),
          loop_(std::make_unique<Loop>(*parameters_, source, seed))
    {
        cdr_last_ = loop_->controls().cdr_code;
        cdr_unwrapped_ = cdr_last_;
        loop_->observe([this] {
            int code = loop_->controls().cdr_code;
            cdr_unwrapped_ += signed_code(code - cdr_last_);
            cdr_last_ = code;
            if (recording_)
                samples_.push_back({loop_->controls(), loop_->phase(), loop_->locked(), cdr_unwrapped_});
        });
    }

    Loop& loop() { return *loop_; }
    const LaneParameters& parameters() const { return *parameters_; }

    // Index of the next frame
    long frame() { return loop_->lane().frames(); }

    void record(bool on)
    {
        if (on && !recording_) {
            first_recorded_ = frame();
            samples_.clear();
        }
        recording_ = on;
    }
    const std::vector<Sample>& samples() const { return samples_; }
    long first_recorded() const { return first_recorded_; }
    const Sample& at(long frame) const { return samples_.at(static_cast<std::size_t>(frame - first_recorded_)); }

    void disturb(std::function<void(long, LaneControls&)> disturbance) { loop_->disturb(std::move(disturbance)); }

    int phase() { return loop_->phase(); }
    Status status()
    {
        Status status = decode_status(loop_->read_register(address::status));
        status.lock_noise = loop_->read_register(address::lock_status) & 1;
        return status;
    }

    bool run_until(const std::function<bool()>& done, long limit)
    {
        for (long cycle = 0; cycle < limit; ++cycle) {
            if (done())
                return true;
            loop_->step();
        }
        return done();
    }

    void run_words(long words) { loop_->run(2 * words); }

    // Bring-up after reset: every phase entered, in order
    std::vector<int> bring_up()
    {
        std::vector<int> phases{phase()};
        run_until(
            [&] {
                int now = phase();
                if (now != phases.back())
                    phases.push_back(now);
                return now == phase::run || now == phase::fail;
            },
            bring_up_limit);
        return phases;
    }

    long read32(int low, int high)
    {
        long value = loop_->read_register(low);
        value |= static_cast<long>(loop_->read_register(high)) << 16;
        return value;
    }

    std::array<int, 4> scan_counts()
    {
        std::array<int, 4> counts{};
        for (int n = 0; n < 4; ++n)
            counts[static_cast<std::size_t>(n)] = loop_->read_register(address::scan_count_first + n);
        return counts;
    }

    std::array<int, scan_bins> scan_histogram()
    {
        std::array<int, scan_bins> bins{};
        for (int bin = 0; bin < scan_bins; ++bin)
            bins[static_cast<std::size_t>(bin)] = loop_->read_register(address::scan_bin_first + bin);
        return bins;
    }

    bool wait_scan_done(long limit)
    {
        for (long poll = 0; poll < limit; ++poll) {
            Status now = status();
            if (now.scan_done && !now.scan_busy)
                return true;
        }
        return false;
    }

private:
    std::unique_ptr<LaneParameters> parameters_;
    std::unique_ptr<Loop> loop_;
    bool recording_ = false;
    long first_recorded_ = 0;
    std::vector<Sample> samples_;
    int cdr_last_ = 0;
    long cdr_unwrapped_ = 0;
};

std::string phase_list(const std::vector<int>& phases)
{
    std::string text;
    for (int value : phases)
        text += (text.empty() ? "" : " ") + std::to_string(value);
    return text;
}

bool is_bring_up_order(const std::vector<int>& phases)
{
    std::vector<int> tail = phases;
    if (!tail.empty() && tail.front() == phase::idle)
        tail.erase(tail.begin());
    return tail == std::vector<int>{phase::calibration, phase::lock, phase::run};
}

// ----------------------------------------------------------------------------
// Bench setup
// ----------------------------------------------------------------------------
struct Setup {
    LaneParameters parameters;
    std::uint64_t seed = 1;

    SourceSettings source(int order = 7, double ppm = 0.0) const
    {
        SourceSettings settings;
        settings.ui_ps = parameters.ui_ps;
        settings.delay_ps = parameters.source_delay_ps;
        settings.prbs_order = order;
        settings.ppm = ppm;
        settings.seed = seed;
        return settings;
    }
};

double trim_step_mv(const LaneParameters& parameters)
{
    return parameters.trim_shift_mv[64];
}

// ============================================================================
// Bring-up: calibration, lock and error-free PRBS7 and PRBS31
// ============================================================================
void prbs_window(Trial& trial, Case& result, const std::string& name, int order)
{
    Loop& loop = trial.loop();
    const int prbs = order == 31 ? control::prbs31 : 0;

    loop.write_register(address::control, prbs);
    bool synced = trial.run_until([&] { return trial.status().prbs_sync; }, 256);
    result.check(name + "_sync", synced, "checker in sync within 256 polls");

    bool held = true;
    loop.write_register(address::control, prbs | control::prbs_clear);
    for (long word = 0; word < prbs_words; ++word) {
        loop.run(2);
        held = held && loop.locked();
    }
    long errors = trial.read32(address::prbs_errors_low, address::prbs_errors_high);
    long bits = trial.read32(address::prbs_bits_low, address::prbs_bits_high);
    result.check(name + "_errors", errors == 0, format("%ld errors", errors));
    result.check(name + "_bits", bits >= 16 * prbs_words && bits <= 16 * (prbs_words + 8),
                 format("%ld bits over %ld words", bits, prbs_words));
    result.check(name + "_lock_held", held, "locked through the window");
}

void case_bring_up(const Setup& setup, Case& result)
{
    const double step = trim_step_mv(setup.parameters);

    // PRBS7 lane
    {
        Trial trial(setup.parameters, setup.source(7), setup.seed);
        Loop& loop = trial.loop();
        result.check("id", loop.read_register(address::id) == id_value);

        std::vector<int> phases = trial.bring_up();
        result.check("phase_order", is_bring_up_order(phases), "phases " + phase_list(phases));

        Status status = trial.status();
        result.check("status_run_locked",
                     status.phase == phase::run && status.locked && !status.cal_fail && status.fail_cause == 0,
                     format("phase %d locked %d cal_fail %d cause %d", status.phase, status.locked,
                            status.cal_fail, status.fail_cause));

        bool cancelled = true;
        std::string codes;
        for (int slicer = 0; slicer < sescan::slicer_count; ++slicer) {
            int code = trim_value(loop.read_register(address::trim_first + slicer));
            double residual = setup.parameters.untrimmed_mv[static_cast<std::size_t>(slicer)] + code * step;
            cancelled = cancelled && std::fabs(residual) <= 1.5 * step &&
                        code == loop.controls().trim[static_cast<std::size_t>(slicer)];
            codes += format("%s%s %d (%.1f mV)", codes.empty() ? "" : ", ", sescan::slicer_names[slicer], code,
                            residual);
        }
        result.check("trims_cancel_offsets", cancelled, codes);

        prbs_window(trial, result, "prbs7", 7);

        // Errors must be counted: the CTLE is off for four frames
        loop.write_register(address::control, control::prbs_clear);
        long target = trial.frame() + 8;
        trial.disturb([target](long frame, LaneControls& seen) {
            if (frame >= target && frame < target + 4)
                seen.ctle_en = false;
        });
        trial.run_words(64);
        trial.disturb(nullptr);
        long errors = trial.read32(address::prbs_errors_low, address::prbs_errors_high);
        result.check("prbs7_counts_errors", errors >= 1 && errors <= 32,
                     format("%ld errors in 32 data bits without input", errors));
    }

    // PRBS31 lane
    {
        Trial trial(setup.parameters, setup.source(31), setup.seed);
        std::vector<int> phases = trial.bring_up();
        result.check("prbs31_phase_order", is_bring_up_order(phases), "phases " + phase_list(phases));
        trial.run_words(256);
        result.check("prbs31_not_taken_as_prbs7", !trial.status().prbs_sync, "no PRBS7 sync on PRBS31 data");
        prbs_window(trial, result, "prbs31", 31);
    }
}

// ============================================================================
// Bench loop against the model's own
// ============================================================================
// The bench closes the loop itself, so it must stay in step with sescan::Link.
void case_closure(const Setup& setup, Case& result)
{
    constexpr long words = 4096;
    Trial trial(setup.parameters, setup.source(7), setup.seed);
    sescan::Link link(trial.parameters(), setup.source(7), setup.seed);
    result.check("same_start", trial.frame() == link.lane().frames(),
                 format("%ld and %ld frames after reset", trial.frame(), link.lane().frames()));

    long differing = 0, frames = 0;
    bool running = false;
    long after = 0;
    while (frames < bring_up_limit && after < 2 * words) {
        trial.loop().step();
        link.step();
        ++frames;
        const LaneControls& mine = trial.loop().controls();
        const LaneControls& theirs = link.controls();
        bool same = mine.cdr_code == theirs.cdr_code && mine.scan_code == theirs.scan_code &&
                    mine.trim == theirs.trim && mine.dac_code == theirs.dac_code &&
                    mine.ctle_en == theirs.ctle_en && mine.scan_en == theirs.scan_en &&
                    mine.scan_sel == theirs.scan_sel && trial.phase() == static_cast<int>(link.phase());
        differing += !same;
        running = running || trial.phase() == phase::run;
        after += running;
    }
    result.check("same_pins", running && differing == 0,
                 format("%ld of %ld frames differ, through bring-up and %ld words of RUN", differing, frames, words));
}

// ============================================================================
// Calibration that cannot succeed
// ============================================================================
void case_cal_fail(const Setup& setup, Case& result)
{
    constexpr int failing = sescan::slicer_d1;
    LaneParameters parameters = setup.parameters;
    const double step = trim_step_mv(parameters);
    parameters.untrimmed_mv[failing] = 64 * step + 30.0;

    Trial trial(parameters, setup.source(7), setup.seed);
    Loop& loop = trial.loop();
    std::vector<int> phases = trial.bring_up();
    std::vector<int> expected{phase::calibration, phase::fail};
    std::vector<int> tail = phases;
    if (!tail.empty() && tail.front() == phase::idle)
        tail.erase(tail.begin());
    result.check("phase_order", tail == expected, "phases " + phase_list(phases));
    result.check("cal_fail_pin", loop.cal_fail());

    Status status = trial.status();
    result.check("status_fail", status.phase == phase::fail && status.cal_fail,
                 format("phase %d cal_fail %d", status.phase, status.cal_fail));
    result.check("fail_cause", status.fail_cause == fail_cause_cal, format("cause %d", status.fail_cause));
    result.check("fail_slicer", status.fail_slicer == failing, format("slicer %d", status.fail_slicer));

    int code = trim_value(loop.read_register(address::trim_first + failing));
    result.check("failing_trim_at_end", code == -63, format("trim %d", code));

    bool others = true;
    std::string codes;
    for (int slicer = 0; slicer < sescan::slicer_count; ++slicer) {
        if (slicer == failing)
            continue;
        int value = trim_value(loop.read_register(address::trim_first + slicer));
        double residual = parameters.untrimmed_mv[static_cast<std::size_t>(slicer)] + value * step;
        others = others && std::fabs(residual) <= 1.5 * step;
        codes += format("%s%s %d", codes.empty() ? "" : ", ", sescan::slicer_names[slicer], value);
    }
    result.check("others_trimmed", others, codes);

    // The sequencer stays there and the loop stays still
    trial.record(true);
    trial.run_words(4096);
    trial.record(false);
    bool stayed = true;
    int first_code = trial.samples().front().controls.cdr_code;
    for (const Sample& sample : trial.samples())
        stayed = stayed && sample.phase == phase::fail && !sample.locked && sample.controls.cdr_code == first_code;
    result.check("stays_failed", stayed, "4096 words in FAIL, unlocked, CDR code held");
}

// ============================================================================
// Phase step of 8 codes: loop latency
// ============================================================================
// Two identical lanes see the source step 8 codes later and 8 codes earlier
// from the first frame of a word, as their clocks sit 8 codes before or after
// the code that the logic drives. The first update that uses a stepped word
// moves the two loops half a code apart in opposite directions, so their CDR
// codes part on that update whatever fraction the accumulator held.
void case_phase_step(const Setup& setup, Case& result)
{
    constexpr int step_codes = 8;
    constexpr long settle_words = 4096;
    constexpr long follow_words = 2048;

    Trial later(setup.parameters, setup.source(7), setup.seed);
    Trial earlier(setup.parameters, setup.source(7), setup.seed);
    bool up = is_bring_up_order(later.bring_up()) && is_bring_up_order(earlier.bring_up());
    result.check("both_locked", up && later.loop().locked() && earlier.loop().locked());
    later.run_words(settle_words);
    earlier.run_words(settle_words);

    // A register read returns just after a rising clk100 edge e, and frames
    // e + 2k - 2 start words.
    later.loop().read_register(address::id);
    earlier.loop().read_register(address::id);
    long edge = later.frame() - 1;
    long step_frame = edge + 2 + 16;
    result.check("trials_aligned", earlier.frame() == later.frame());

    for (Trial* trial : {&later, &earlier}) {
        int shift = trial == &later ? -step_codes : step_codes;
        trial->disturb([step_frame, shift](long frame, LaneControls& seen) {
            if (frame < step_frame)
                return;
            seen.cdr_code = wrap_code(seen.cdr_code + shift);
            seen.scan_code = wrap_code(seen.scan_code + shift);
        });
        trial->record(true);
        trial->run_words(follow_words);
        trial->record(false);
    }

    // First frame sampled at parted codes
    bool identical = true;
    long parted = -1;
    for (long frame = later.first_recorded(); frame < later.frame(); ++frame) {
        bool same = later.at(frame).controls.cdr_code == earlier.at(frame).controls.cdr_code;
        if (frame < step_frame)
            identical = identical && same;
        else if (!same) {
            parted = frame;
            break;
        }
    }
    result.check("identical_before_step", identical);

    // The word that holds the step ends 2 frames after it
    long latency_frames = parted < 0 ? -1 : parted - (step_frame + 2);
    double latency_ns = latency_frames * frame_ns;
    result.check("latency", parted >= 0 && latency_ns <= loop_latency_words * word_ns,
                 format("%.0f ns (%.1f word clocks) from the last bit of the first stepped word to the "
                        "first frame at a moved code",
                        latency_ns, latency_ns / word_ns));
    if (parted >= 0) {
        int apart = signed_code(later.at(parted).controls.cdr_code - earlier.at(parted).controls.cdr_code);
        result.check("direction", apart > 0, format("later source minus earlier source: %+d codes", apart));
    } else {
        result.check("direction", false, "codes never parted");
    }

    // Each loop follows its step and locks again
    for (Trial* trial : {&later, &earlier}) {
        bool is_later = trial == &later;
        long moved = trial->samples().back().cdr_unwrapped - trial->at(step_frame).cdr_unwrapped;
        long wanted = is_later ? step_codes : -step_codes;
        std::string name = is_later ? "later" : "earlier";
        result.check(name + "_follows", std::labs(moved - wanted) <= 2,
                     format("moved %+ld codes for %+ld", moved, wanted));
        result.check(name + "_relocked", trial->loop().locked());
    }
}

// ============================================================================
// Frequency offset during a time scan
// ============================================================================
void case_frequency_scan(const Setup& setup, Case& result)
{
    constexpr int window_log2 = 9;
    constexpr long window = 1L << window_log2;
    constexpr double drift = 200e-6 * 16 * sescan::pi_codes / 2;  // codes a word at 200 ppm

    for (double ppm : {200.0, -200.0}) {
        const std::string tag = ppm > 0 ? "plus" : "minus";
        Trial trial(setup.parameters, setup.source(7, ppm), setup.seed);
        Loop& loop = trial.loop();
        bool up = is_bring_up_order(trial.bring_up());
        result.check(tag + "_locked", up && loop.locked());
        trial.run_words(2048);

        // The proportional path can carry part of the offset, so only the sign
        // and the rough size of the integral are judged, on a mean of 256 reads.
        double frequency = 0.0;
        for (int read = 0; read < 256; ++read)
            frequency += signed16(loop.read_register(address::cdr_frequency)) / 256.0;
        double expected = -ppm / 200.0 * drift * 1024;
        result.check(tag + "_frequency", std::fabs(frequency - expected) <= 0.5 * std::fabs(expected),
                     format("mean %.1f units for %.1f", frequency, expected));

        loop.write_register(address::control, control::scan_request);
        bool scanning = trial.run_until([&] { return trial.phase() == phase::scan; }, 64);
        result.check(tag + "_scan_phase", scanning);

        for (int offset : {4, 28}) {
            const std::string name = format("%s_offset%d", tag.c_str(), offset);
            long select_mismatches = loop.lane().scan_select_mismatches();
            loop.write_register(address::scan_offset, offset);
            trial.record(true);
            loop.write_register(address::scan_control, scan_control_word(false, window_log2, scan_default_settle));
            bool done = trial.wait_scan_done(4 * window);
            trial.record(false);
            result.check(name + "_done", done);

            // Scan code = CDR code + offset on every frame once the offset is applied
            long applied = 0, violations = 0;
            long low = 0, high = 0;
            long base = 0;
            bool following = false;
            for (const Sample& sample : trial.samples()) {
                int seen = wrap_code(sample.controls.scan_code - sample.controls.cdr_code);
                if (!following && seen == offset) {
                    following = true;
                    base = sample.cdr_unwrapped;
                }
                if (!following)
                    continue;
                ++applied;
                violations += seen != offset;
                low = std::min(low, sample.cdr_unwrapped - base);
                high = std::max(high, sample.cdr_unwrapped - base);
            }
            result.check(name + "_scan_follows_cdr", following && violations == 0,
                         format("%ld of %ld frames off the offset", violations, applied));
            long select = loop.lane().scan_select_mismatches() - select_mismatches;
            result.check(name + "_scan_sel", select == 0, format("%ld frames with a wrong scan_sel", select));

            // The CDR code really moved during the count
            long travel = ppm > 0 ? -low : high;
            result.check(name + "_cdr_moved", travel >= 0.8 * drift * window,
                         format("%ld codes in %ld frames", ppm > 0 ? low : high, applied));

            // Counts
            std::array<int, 4> counts = trial.scan_counts();
            int transitions = counts[0], later = counts[1];
            result.check(name + "_transitions",
                         transitions >= 0.4 * 8 * window && transitions <= 0.6 * 8 * window,
                         format("%d transitions in %ld words", transitions, window));
            bool agree = offset < 16 ? later <= 0.05 * transitions : later >= 0.95 * transitions;
            result.check(name + "_edge_count", agree && later <= transitions,
                         format("%d of %d at the later bit", later, transitions));
            result.check(name + "_unused_counts", counts[2] == 0 && counts[3] == 0);

            int excursion_low = signed16(loop.read_register(address::scan_excursion_min));
            int excursion_high = signed16(loop.read_register(address::scan_excursion_max));
            bool matches = ppm > 0 ? std::labs(excursion_low - low) <= 3 : std::labs(excursion_high - high) <= 3;
            result.check(name + "_excursion", matches,
                         format("registers %d to %d, pins %ld to %ld", excursion_low, excursion_high, low, high));
        }
    }
}

// ============================================================================
// Lock lost and regained
// ============================================================================
void case_lock_loss(const Setup& setup, Case& result)
{
    Trial trial(setup.parameters, setup.source(7), setup.seed);
    Loop& loop = trial.loop();
    bool up = is_bring_up_order(trial.bring_up());
    trial.run_words(1024);
    Status before = trial.status();
    result.check("locked_before", up && before.locked && before.prbs_sync);

    // Every slicer reads zero, as with the source stopped
    bool quiet = true;
    trial.disturb([&quiet](long, LaneControls& seen) {
        if (!quiet)
            return;
        seen.ctle_en = false;
        seen.trim.fill(63);
        seen.dac_code = 127;
    });
    long start = trial.frame();
    bool lost = trial.run_until([&] { return !loop.locked(); }, 2 * 2048);
    long lost_words = (trial.frame() - start) / 2;
    result.check("lock_lost", lost, format("after %ld words", lost_words));
    trial.run_words(64);
    Status during = trial.status();
    result.check("status_unlocked", !during.locked && !during.prbs_sync,
                 format("locked %d prbs_sync %d", during.locked, during.prbs_sync));

    // Source back
    quiet = false;
    start = trial.frame();
    bool regained = trial.run_until([&] { return loop.locked(); }, 2 * 8192);
    long regained_words = (trial.frame() - start) / 2;
    result.check("lock_regained", regained, format("after %ld words", regained_words));
    trial.disturb(nullptr);

    bool synced = trial.run_until([&] { return trial.status().prbs_sync; }, 256);
    loop.write_register(address::control, control::prbs_clear);
    trial.run_words(4096);
    long errors = trial.read32(address::prbs_errors_low, address::prbs_errors_high);
    long bits = trial.read32(address::prbs_bits_low, address::prbs_bits_high);
    result.check("error_free_after", synced && errors == 0 && bits >= 16 * 4096,
                 format("%ld errors in %ld bits", errors, bits));
    result.check("phase_run", trial.phase() == phase::run, format("phase %d", trial.phase()));
}

// ============================================================================
// Lock time-out and restart
// ============================================================================
// Calibration runs with the CTLE off and needs no input, so the dead input
// is applied only while the CTLE is on. LOCK then waits for its time-out.
void case_lock_timeout(const Setup& setup, Case& result)
{
    constexpr long timeout_words = 0x100 * 16;
    Trial trial(setup.parameters, setup.source(7), setup.seed);
    Loop& loop = trial.loop();

    bool dead = true;
    trial.disturb([&dead](long, LaneControls& seen) {
        if (!dead || !seen.ctle_en)
            return;
        seen.ctle_en = false;
        seen.trim.fill(63);
        seen.dac_code = 127;
    });

    long lock_start = -1, lock_end = -1;
    std::vector<int> phases{trial.phase()};
    trial.run_until(
        [&] {
            int now = trial.phase();
            if (now != phases.back()) {
                phases.push_back(now);
                if (now == phase::lock)
                    lock_start = trial.frame();
                else if (phases[phases.size() - 2] == phase::lock)
                    lock_end = trial.frame();
            }
            return now == phase::run || now == phase::fail;
        },
        bring_up_limit);
    std::vector<int> tail = phases;
    if (!tail.empty() && tail.front() == phase::idle)
        tail.erase(tail.begin());
    result.check("phase_order", tail == std::vector<int>{phase::calibration, phase::lock, phase::fail},
                 "phases " + phase_list(phases));

    Status status = trial.status();
    result.check("fail_cause", status.phase == phase::fail && status.fail_cause == fail_cause_lock && !status.cal_fail,
                 format("phase %d cause %d cal_fail %d", status.phase, status.fail_cause, status.cal_fail));
    long words = lock_start < 0 || lock_end < 0 ? -1 : (lock_end - lock_start) / 2;
    result.check("timeout_length", words >= timeout_words && words <= timeout_words + 32,
                 format("%ld words in LOCK for a time-out of %ld", words, timeout_words));

    // START brings the lane up once the input is back
    dead = false;
    loop.write_register(address::control, control::start);
    trial.disturb(nullptr);
    trial.run_until([&] { return trial.phase() != phase::fail; }, 16);
    std::vector<int> again = trial.bring_up();
    result.check("restart", is_bring_up_order(again) && loop.locked(), "phases " + phase_list(again));
    Status after = trial.status();
    result.check("cause_cleared", after.fail_cause == 0, format("cause %d", after.fail_cause));
}

// ============================================================================
// Votes and edge disagreements counted from the lane's words
// ============================================================================
// An edge between two unequal data bits casts a vote. An edge sample between
// two equal data bits that differs from them is a disagreement.
struct EdgeTally {
    long early = 0;
    long late = 0;
    long equal_pairs = 0;
    long disagreements = 0;
    int  last_bit = -1;
    int  last_edge = 0;

    void add(std::uint32_t word)
    {
        for (int j = 0; j < 4; ++j) {
            int d0 = (word >> j) & 1, d1 = (word >> (4 + j)) & 1;
            int e0 = (word >> (8 + j)) & 1, e1 = (word >> (12 + j)) & 1;
            if (last_bit >= 0)
                edge(last_bit, last_edge, d0);
            edge(d0, e0, d1);
            last_bit = d1;
            last_edge = e1;
        }
    }

    void edge(int earlier, int middle, int later)
    {
        if (earlier != later) {
            early += middle == earlier;
            late += middle == later;
        } else {
            ++equal_pairs;
            disagreements += middle != earlier;
        }
    }

    long votes() const { return early + late; }

    std::string describe() const
    {
        return format("%ld disagreements, %.3f of %ld votes and %.3f of %ld equal pairs", disagreements,
                      votes() > 0 ? static_cast<double>(disagreements) / static_cast<double>(votes()) : 0.0,
                      votes(),
                      equal_pairs > 0 ? static_cast<double>(disagreements) / static_cast<double>(equal_pairs) : 0.0,
                      equal_pairs);
    }
};

constexpr long lock_window_words = 256;  // LOCK_CONFIG at reset

// ============================================================================
// Noise only: lock never declared
// ============================================================================
// The lane sees the CTLE off from reset, so calibration runs as usual and
// LOCK sees only the slicers' noise at their calibrated trims. In the second
// trial every slicer's threshold then moves by the same 2 trim steps, as an
// offset that all of them share would move it. Noise passes the vote
// balance test, which the last window's sums must show, so only the edge
// test can refuse it.
void case_noise_only(const Setup& setup, Case& result)
{
    constexpr long timeout_words = 0x100 * 16;
    for (int shift : {0, 2}) {
        const std::string tag = shift == 0 ? "calibrated" : "offset";
        Trial trial(setup.parameters, setup.source(7), setup.seed);
        Loop& loop = trial.loop();
        trial.disturb([shift](long, LaneControls& seen) {
            if (!seen.ctle_en)
                return;
            seen.ctle_en = false;
            for (int& trim : seen.trim)
                trim = std::min(63, trim + shift);
        });

        EdgeTally tally;
        bool ever_locked = false;
        long lock_start = -1, lock_end = -1;
        std::vector<int> phases{trial.phase()};
        for (long cycle = 0; cycle < bring_up_limit; ++cycle) {
            loop.step();
            int now = trial.phase();
            ever_locked = ever_locked || loop.locked();
            if (now == phase::lock)
                tally.add(loop.word());
            if (now != phases.back()) {
                if (now == phase::lock)
                    lock_start = trial.frame();
                else if (phases.back() == phase::lock)
                    lock_end = trial.frame();
                phases.push_back(now);
            }
            if (now == phase::run || now == phase::fail)
                break;
        }
        std::vector<int> tail = phases;
        if (!tail.empty() && tail.front() == phase::idle)
            tail.erase(tail.begin());
        result.check(tag + "_phase_order", tail == std::vector<int>{phase::calibration, phase::lock, phase::fail},
                     "phases " + phase_list(phases));
        result.check(tag + "_never_locked", !ever_locked, "in LOCK: " + tally.describe());

        Status status = trial.status();
        result.check(tag + "_fail_cause",
                     status.phase == phase::fail && status.fail_cause == fail_cause_lock && !status.cal_fail &&
                         status.lock_noise && !status.locked,
                     format("phase %d cause %d cal_fail %d lock_noise %d locked %d", status.phase,
                            status.fail_cause, status.cal_fail, status.lock_noise, status.locked));
        long words = lock_start < 0 || lock_end < 0 ? -1 : (lock_end - lock_start) / 2;
        result.check(tag + "_timeout_length", words >= timeout_words && words <= timeout_words + 32,
                     format("%ld words in LOCK for a time-out of %ld", words, timeout_words));

        long early = loop.read_register(address::lock_early);
        long late = loop.read_register(address::lock_late);
        long votes = early + late;
        result.check(tag + "_balance_alone_passes", votes >= lock_window_words && std::labs(early - late) <= votes / 8,
                     format("last window: early %ld late %ld, |E - L| %ld against %ld", early, late,
                            std::labs(early - late), votes / 8));
    }
}

// ============================================================================
// Signal lost in RUN
// ============================================================================
// The lane loses its input (CTLE off at the lane) at four points spread over
// a lock window. Lock must drop within 3 windows: the window that holds the
// loss may still pass, the next two fail, and the verdict takes 2 more
// words. It must stay dropped over 48 windows of noise, through which the
// sequencer stays in RUN and the loop's frequency is held at zero, and come
// back with the input. Without the hold the frequency reached its limit in
// such an outage and the loop spun on when the input returned.
void case_signal_lost(const Setup& setup, Case& result)
{
    constexpr long lost_limit = 3 * lock_window_words + 4;
    constexpr long noise_words = 48 * lock_window_words;
    constexpr long regain_limit = 8192;

    Trial trial(setup.parameters, setup.source(7), setup.seed);
    Loop& loop = trial.loop();

    // Bring-up, noting the start of LOCK, from which the detector's windows run
    long lock_start = -1;
    std::vector<int> phases{trial.phase()};
    trial.run_until(
        [&] {
            int now = trial.phase();
            if (now != phases.back()) {
                phases.push_back(now);
                if (now == phase::lock)
                    lock_start = trial.frame();
            }
            return now == phase::run || now == phase::fail;
        },
        bring_up_limit);
    trial.run_words(1024);
    result.check("locked_before", is_bring_up_order(phases) && lock_start >= 0 && loop.locked(),
                 "phases " + phase_list(phases));

    EdgeTally signal;
    for (long frame = 0; frame < 2 * 16 * lock_window_words; ++frame) {
        loop.step();
        signal.add(loop.word());
    }
    result.check("signal_agrees", loop.locked() && signal.disagreements <= signal.votes() / 8,
                 "16 windows locked: " + signal.describe());

    bool quiet = false;
    trial.disturb([&quiet](long, LaneControls& seen) {
        if (quiet)
            seen.ctle_en = false;
    });

    EdgeTally noise;
    long worst = 0;
    bool lost = true, stayed_unlocked = true, stayed_run = true, flagged = true, held = true, regained = true;
    std::string lost_words, regained_words, frequencies;
    for (long point : {16L, 80L, 144L, 208L}) {
        trial.run_until([&] { return ((trial.frame() - lock_start) / 2) % lock_window_words == point; },
                        4 * lock_window_words);
        quiet = true;
        long start = trial.frame();
        bool dropped = trial.run_until([&] { return !loop.locked(); }, 2 * (lost_limit + 64));
        long words = (trial.frame() - start) / 2;
        lost = lost && dropped && words <= lost_limit;
        worst = std::max(worst, words);
        lost_words += format("%s%ld", lost_words.empty() ? "" : ", ", words);

        for (long frame = 0; frame < 2 * noise_words; ++frame) {
            loop.step();
            noise.add(loop.word());
            stayed_unlocked = stayed_unlocked && !loop.locked();
            stayed_run = stayed_run && trial.phase() == phase::run;
        }
        int frequency = signed16(loop.read_register(address::cdr_frequency));
        held = held && frequency == 0;
        frequencies += format("%s%d", frequencies.empty() ? "" : ", ", frequency);
        Status during = trial.status();
        flagged = flagged && during.lock_noise && !during.locked && !during.prbs_sync;

        quiet = false;
        start = trial.frame();
        bool back = trial.run_until([&] { return loop.locked(); }, 2 * regain_limit);
        regained = regained && back;
        regained_words += format("%s%ld", regained_words.empty() ? "" : ", ", (trial.frame() - start) / 2);
        trial.run_words(256);
    }
    result.check("lock_lost", lost,
                 format("after %s words (worst %.2f windows) for a limit of %ld", lost_words.c_str(),
                        static_cast<double>(worst) / lock_window_words, lost_limit));
    result.check("stays_unlocked", stayed_unlocked, format("%ld words of noise: ", 4 * noise_words) + noise.describe());
    result.check("stays_in_run", stayed_run);
    result.check("status_noise", flagged, "LOCK_NOISE set, LOCKED and PRBS_SYNC clear after each loss");
    result.check("frequency_held", held, "CDR_FREQUENCY " + frequencies + " at the end of each outage");
    result.check("lock_regained", regained, "after " + regained_words + " words");

    trial.disturb(nullptr);
    Status after = trial.status();
    bool synced = trial.run_until([&] { return trial.status().prbs_sync; }, 256);
    loop.write_register(address::control, control::prbs_clear);
    trial.run_words(4096);
    long errors = trial.read32(address::prbs_errors_low, address::prbs_errors_high);
    long bits = trial.read32(address::prbs_bits_low, address::prbs_bits_high);
    result.check("error_free_after", synced && errors == 0 && bits >= 16 * 4096 && !after.lock_noise,
                 format("%ld errors in %ld bits, lock_noise %d", errors, bits, after.lock_noise));
}

// ============================================================================
// Amplitude scan counts
// ============================================================================
// DAC codes 127 and 0 lie beyond both levels of the eye and 64 is zero, so the
// scan slicer must read every one as zero, every zero as one and agree with
// the data slicer.
void case_amplitude_scan(const Setup& setup, Case& result)
{
    constexpr int window_log2 = 8;
    constexpr int bits = 8 << window_log2;
    Trial trial(setup.parameters, setup.source(7), setup.seed);
    Loop& loop = trial.loop();
    bool up = is_bring_up_order(trial.bring_up());
    result.check("locked", up && loop.locked());

    loop.write_register(address::control, control::scan_request);
    for (int dac : {127, 64, 0}) {
        const std::string name = format("dac%d", dac);
        loop.write_register(address::scan_dac, dac);
        loop.write_register(address::scan_control, scan_control_word(true, window_log2, scan_default_settle));
        bool done = trial.wait_scan_done(1024);
        std::array<int, 4> counts = trial.scan_counts();
        int ones = counts[0], ones_low = counts[1], zeros = counts[2], zeros_high = counts[3];
        bool balanced = ones + zeros == bits && ones >= 0.4 * bits && ones <= 0.6 * bits;
        bool expected = dac == 127 ? ones_low == ones && zeros_high == 0
                        : dac == 0 ? ones_low == 0 && zeros_high == zeros
                                   : ones_low == 0 && zeros_high == 0;
        result.check(name, done && balanced && expected,
                     format("ones %d (%d read as zero), zeros %d (%d read as one) in %d bits", ones, ones_low,
                            zeros, zeros_high, bits));
    }
}

// ============================================================================
// DAC settling and scan_en waits
// ============================================================================
// The first counted frame after an event on the pins is found by taking the
// DAC as unsettled from the event on and searching for the shortest span that
// changes the counts. On an unsettled frame the lane sees DAC code 127 or 0,
// so the scan slicer reads all zeros or all ones. Both are tried, so a frame
// whose d0 bits are all ones or all zeros is still seen.
struct ScanPlan {
    int  settle = scan_default_settle;
    int  window_log2 = 4;
    std::array<int, 2> dac{{72, 56}};
};

struct ScanOutcome {
    bool ok = false;
    long scan_enable_frame = -1;            // first frame sampled with scan_en high in SCAN
    std::array<long, 2> dac_frame{{-1, -1}};  // first frame sampled at each count's DAC code
    std::array<std::array<int, 4>, 2> counts{};
    std::array<int, 2> scan_status{{-1, -1}};
    bool dac_held = true;                   // dac_code still from the change to the count's end
};

// sign: +1 reads zeros, -1 ones, 0 nothing; frames from and to included
ScanOutcome scan_trial(const Setup& setup, const ScanPlan& plan, long from, long to, int sign)
{
    ScanOutcome outcome;
    Trial trial(setup.parameters, setup.source(7), setup.seed);
    Loop& loop = trial.loop();
    if (!is_bring_up_order(trial.bring_up()))
        return outcome;
    trial.run_words(256);

    trial.disturb([&](long frame, LaneControls& seen) {
        if (sign != 0 && frame >= from && frame <= to)
            seen.dac_code = sign > 0 ? 127 : 0;
    });

    loop.write_register(address::scan_dac, plan.dac[0]);
    trial.record(true);
    loop.write_register(address::control, control::scan_request);
    for (std::size_t count = 0; count < 2; ++count) {
        if (count > 0)
            loop.write_register(address::scan_dac, plan.dac[count]);
        loop.write_register(address::scan_control, scan_control_word(true, plan.window_log2, plan.settle));
        if (!trial.wait_scan_done(1024))
            return outcome;
        outcome.counts[count] = trial.scan_counts();
        outcome.scan_status[count] = loop.read_register(address::scan_status);
    }
    trial.record(false);

    // Events on the pins
    const std::vector<Sample>& samples = trial.samples();
    int dac = samples.front().controls.dac_code;
    bool enabled = samples.front().controls.scan_en;
    std::size_t next = 0;
    for (std::size_t index = 0; index < samples.size(); ++index) {
        const LaneControls& controls = samples[index].controls;
        long frame = trial.first_recorded() + static_cast<long>(index);
        if (controls.scan_en && !enabled && outcome.scan_enable_frame < 0)
            outcome.scan_enable_frame = frame;
        enabled = controls.scan_en;
        if (controls.dac_code != dac) {
            if (next < 2 && controls.dac_code == plan.dac[next])
                outcome.dac_frame[next++] = frame;
            else
                outcome.dac_held = false;
            dac = controls.dac_code;
        }
    }
    outcome.ok = outcome.scan_enable_frame >= 0 && next == 2;
    return outcome;
}

struct Wait {
    bool measured = false;
    bool probe_seen = false;
    bool same_events = true;
    long first_counted = -1;  // frames after the event
};

// event: 0 scan_en, 1 and 2 the DAC changes of the two counts
Wait first_counted_frame(const Setup& setup, const ScanPlan& plan, const ScanOutcome& base, int event)
{
    constexpr long span_limit = 96;
    Wait wait;
    long origin = event == 0 ? base.scan_enable_frame : base.dac_frame[static_cast<std::size_t>(event - 1)];
    std::size_t count = event == 2 ? 1 : 0;

    auto changed = [&](long span) {
        for (int sign : {1, -1}) {
            ScanOutcome probe = scan_trial(setup, plan, origin, origin + span, sign);
            if (!probe.ok || probe.scan_enable_frame != base.scan_enable_frame ||
                probe.dac_frame != base.dac_frame)
                wait.same_events = false;
            if (probe.counts[count] != base.counts[count])
                return true;
        }
        return false;
    };

    wait.probe_seen = changed(span_limit);
    if (!wait.probe_seen)
        return wait;
    long low = -1, high = span_limit;  // changed(low) false, changed(high) true
    while (high - low > 1) {
        long middle = (low + high) / 2;
        if (changed(middle))
            high = middle;
        else
            low = middle;
    }
    wait.first_counted = high;
    wait.measured = true;
    return wait;
}

// The first counted sample after each of the first two DAC code changes
void check_dac_waits(const Setup& setup, const ScanPlan& plan, const ScanOutcome& base, const std::string& note,
                     Case& result)
{
    for (int event : {1, 2}) {
        Wait wait = first_counted_frame(setup, plan, base, event);
        std::string name = format("dac_wait_%d", event);
        result.check(name + "_probe", wait.probe_seen && wait.same_events,
                     "forced decisions reach the counts, events unchanged");
        double elapsed = wait.first_counted * frame_ns;
        result.check(name, wait.measured && elapsed >= dac_settle_words * word_ns,
                     format("first counted sample %.0f ns after dac_code changed (%ld frames)%s", elapsed,
                            wait.first_counted, note.c_str()));
    }
}

void case_scan_waits(const Setup& setup, Case& result)
{
    // Default settle: the DAC wait after both changes
    ScanPlan plan;
    ScanOutcome base = scan_trial(setup, plan, 0, -1, 0);
    result.check("scan_runs", base.ok, "two amplitude counts with their DAC changes on the pins");
    if (!base.ok)
        return;
    result.check("dac_held_while_counting", base.dac_held, "dac_code changes only at a count's start");

    check_dac_waits(setup, plan, base, "", result);

    // No settle: the scan_en wait alone holds the count off
    ScanPlan bare = plan;
    bare.settle = 0;
    ScanOutcome quick = scan_trial(setup, bare, 0, -1, 0);
    result.check("bare_scan_runs", quick.ok);
    if (!quick.ok)
        return;
    Wait wait = first_counted_frame(setup, bare, quick, 0);
    result.check("scan_en_wait_probe", wait.probe_seen && wait.same_events,
                 "forced decisions reach the counts, events unchanged");
    double elapsed = wait.first_counted * frame_ns;
    result.check("scan_en_wait", wait.measured && elapsed >= scan_enable_wait_ns,
                 format("first counted sample %.0f ns after scan_en rose (%ld frames), settle 0", elapsed,
                        wait.first_counted));
}

// ============================================================================
// Scan count time-out on a live link
// ============================================================================
// A count that outlasts SCAN_TIMEOUT must end with DONE and its flag and send
// the lane back to RUN with the loop tracking, while a host that only stays
// in SCAN is left alone.
void case_scan_timeout(const Setup& setup, Case& result)
{
    constexpr int  timeout_units = 8;
    constexpr long timeout_words = 16 * timeout_units;
    constexpr long after_words   = 2048;
    constexpr double drift = 200e-6 * 16 * sescan::pi_codes / 2;  // codes a word at 200 ppm

    Trial trial(setup.parameters, setup.source(7, 200.0), setup.seed);
    Loop& loop = trial.loop();
    bool up = is_bring_up_order(trial.bring_up());
    trial.run_words(2048);
    bool synced = trial.run_until([&] { return trial.status().prbs_sync; }, 256);
    result.check("locked", up && loop.locked() && synced);

    loop.write_register(address::scan_timeout, timeout_units);
    loop.write_register(address::control, control::prbs_clear);

    // A stay without a count outlasts the time-out
    loop.write_register(address::control, control::scan_request);
    trial.run_words(4 * timeout_words);
    Status staying = trial.status();
    result.check("stay_allowed", staying.phase == phase::scan && !staying.scan_error,
                 format("phase %d scan_error %d after %ld words in SCAN", staying.phase, staying.scan_error,
                        4 * timeout_words));

    // A count of 4096 words does not
    loop.write_register(address::scan_offset, 16);
    long start = trial.frame();
    loop.write_register(address::scan_control, scan_control_word(false, 12, scan_default_settle));
    bool left = trial.run_until([&] { return trial.phase() != phase::scan; }, 2 * (timeout_words + 64));
    long words = (trial.frame() - start) / 2;
    result.check("timeout_length", left && words >= timeout_words && words <= timeout_words + 16,
                 format("count ended %ld words after START for a time-out of %ld", words, timeout_words));

    trial.run_words(4);
    Status ended = trial.status();
    int flags = loop.read_register(address::scan_status);
    result.check("host_told", ended.scan_done && !ended.scan_busy && ended.scan_error && flags == scan_flag::timeout,
                 format("done %d busy %d scan_error %d SCAN_STATUS 0x%x", ended.scan_done, ended.scan_busy,
                        ended.scan_error, flags));
    result.check("back_in_run", ended.phase == phase::run && ended.fail_cause == 0 && !loop.controls().scan_en &&
                                    loop.controls().dac_code == 64,
                 format("phase %d cause %d scan_en %d dac_code %d", ended.phase, ended.fail_cause,
                        loop.controls().scan_en, loop.controls().dac_code));

    // The loop keeps tracking, and SCAN_REQUEST alone does not bring the lane back
    trial.record(true);
    trial.run_words(after_words);
    trial.record(false);
    long travel = trial.samples().front().cdr_unwrapped - trial.samples().back().cdr_unwrapped;
    result.check("loop_tracks", travel >= 0.8 * drift * after_words,
                 format("CDR code moved %ld codes in %ld words", -travel, after_words));
    bool stayed = true;
    for (const Sample& sample : trial.samples())
        stayed = stayed && sample.phase == phase::run && sample.locked;
    result.check("stays_in_run", stayed, "RUN and locked while SCAN_REQUEST is still set");

    long errors = trial.read32(address::prbs_errors_low, address::prbs_errors_high);
    long bits = trial.read32(address::prbs_bits_low, address::prbs_bits_high);
    long checked = 4 * timeout_words + words + after_words;
    result.check("no_errors", errors == 0 && bits >= 16 * (checked - 16),
                 format("%ld errors in %ld bits, through the stay, the count and %ld words after", errors, bits,
                        after_words));

    // Clearing and setting SCAN_REQUEST re-arms the scan
    loop.write_register(address::control, 0);
    loop.write_register(address::control, control::scan_request);
    bool again = trial.run_until([&] { return trial.phase() == phase::scan; }, 64);
    loop.write_register(address::scan_control, scan_control_word(false, 4, scan_default_settle));
    bool done = trial.wait_scan_done(256);
    Status next = trial.status();
    flags = loop.read_register(address::scan_status);
    result.check("rearmed", again && done && !next.scan_error && flags == 0,
                 format("scan %d done %d scan_error %d SCAN_STATUS 0x%x", again, done, next.scan_error, flags));
}

// ============================================================================
// Settle floor
// ============================================================================
// A settle of 0 must run as the floor of 4 words, with the same counts as a
// settle of 4, and be flagged.
void case_settle_floor(const Setup& setup, Case& result)
{
    ScanPlan floor;
    floor.settle = scan_settle_floor;
    ScanPlan bare = floor;
    bare.settle = 0;
    ScanOutcome reference = scan_trial(setup, floor, 0, -1, 0);
    ScanOutcome quick = scan_trial(setup, bare, 0, -1, 0);
    result.check("scans_run", reference.ok && quick.ok);
    if (!reference.ok || !quick.ok)
        return;

    result.check("flagged", quick.scan_status[0] == scan_flag::settle_floor &&
                                quick.scan_status[1] == scan_flag::settle_floor && reference.scan_status[0] == 0 &&
                                reference.scan_status[1] == 0,
                 format("SCAN_STATUS 0x%x and 0x%x at settle 0, 0x%x and 0x%x at settle 4", quick.scan_status[0],
                        quick.scan_status[1], reference.scan_status[0], reference.scan_status[1]));
    result.check("same_as_floor", quick.counts == reference.counts && quick.dac_frame == reference.dac_frame,
                 "counts and DAC changes as with a settle of 4");

    check_dac_waits(setup, bare, quick, ", settle 0", result);
}

// ============================================================================
// START outside SCAN, and DONE on leaving SCAN
// ============================================================================
void case_start_outside(const Setup& setup, Case& result)
{
    Trial trial(setup.parameters, setup.source(7), setup.seed);
    Loop& loop = trial.loop();
    bool up = is_bring_up_order(trial.bring_up());
    result.check("locked", up && loop.locked());

    // A finished count, then the host leaves SCAN
    loop.write_register(address::control, control::scan_request);
    bool scanning = trial.run_until([&] { return trial.phase() == phase::scan; }, 64);
    loop.write_register(address::scan_control, scan_control_word(false, 6, scan_default_settle));
    bool done = trial.wait_scan_done(512);
    Status finished = trial.status();
    result.check("count_done", scanning && done && !finished.scan_error);

    loop.write_register(address::control, 0);
    bool running = trial.run_until([&] { return trial.phase() == phase::run; }, 64);
    trial.run_words(4);
    Status left = trial.status();
    result.check("done_cleared", running && !left.scan_done && !left.scan_busy && !left.scan_error,
                 format("done %d busy %d scan_error %d after leaving SCAN", left.scan_done, left.scan_busy,
                        left.scan_error));

    // START in RUN
    loop.write_register(address::scan_offset, 20);
    loop.write_register(address::scan_dac, 100);
    loop.write_register(address::scan_control, scan_control_word(false, 6, scan_default_settle));
    trial.run_words(64);
    Status refused = trial.status();
    int flags = loop.read_register(address::scan_status);
    result.check("flagged", refused.scan_done && !refused.scan_busy && refused.scan_error &&
                                flags == scan_flag::start_outside,
                 format("done %d busy %d scan_error %d SCAN_STATUS 0x%x", refused.scan_done, refused.scan_busy,
                        refused.scan_error, flags));
    const LaneControls& pins = loop.controls();
    result.check("lane_untouched", refused.phase == phase::run && !pins.scan_en && pins.dac_code == 64 &&
                                       pins.scan_code == pins.cdr_code,
                 format("phase %d scan_en %d dac_code %d scan offset %d", refused.phase, pins.scan_en,
                        pins.dac_code, wrap_code(pins.scan_code - pins.cdr_code)));

    // The next START in SCAN clears the flag
    loop.write_register(address::control, control::scan_request);
    scanning = trial.run_until([&] { return trial.phase() == phase::scan; }, 64);
    loop.write_register(address::scan_dac, 64);
    loop.write_register(address::scan_control, scan_control_word(false, 6, scan_default_settle));
    done = trial.wait_scan_done(512);
    Status cleared = trial.status();
    flags = loop.read_register(address::scan_status);
    result.check("cleared_by_start", scanning && done && !cleared.scan_error && flags == 0,
                 format("done %d scan_error %d SCAN_STATUS 0x%x", done, cleared.scan_error, flags));
}

// ============================================================================
// Window shortened during a count
// ============================================================================
void case_window_shortened(const Setup& setup, Case& result)
{
    constexpr int  window_log2 = 12;
    constexpr long window = 1L << window_log2;
    Trial trial(setup.parameters, setup.source(7), setup.seed);
    Loop& loop = trial.loop();
    bool up = is_bring_up_order(trial.bring_up());
    loop.write_register(address::control, control::scan_request);
    bool scanning = trial.run_until([&] { return trial.phase() == phase::scan; }, 64);
    result.check("scan_phase", up && scanning);

    loop.write_register(address::scan_offset, 4);
    long start = trial.frame();
    loop.write_register(address::scan_control, scan_control_word(false, window_log2, scan_default_settle));
    trial.run_words(256);
    loop.write_register(address::scan_control, (4 << 2) | (scan_default_settle << 6));
    bool done = trial.wait_scan_done(4 * window);
    long words = (trial.frame() - start) / 2;
    result.check("window_held", done && words >= window && words <= window + 64,
                 format("count ended %ld words after START for a window of %ld, shortened to 16 after 256", words,
                        window));

    std::array<int, 4> counts = trial.scan_counts();
    std::array<int, scan_bins> bins = trial.scan_histogram();
    long counted = 0;
    for (int value : bins)
        counted += value;
    result.check("counts_whole", counts[0] >= 0.4 * 8 * window && counts[0] <= 0.6 * 8 * window && counted == window,
                 format("%d transitions, %ld words in the histogram", counts[0], counted));
}

// ============================================================================
// Parked CDR code, loaded and held in one write
// ============================================================================
void case_park_code(const Setup& setup, Case& result)
{
    constexpr int window_log2 = 8;
    for (auto [code, ppm] : {std::pair<int, double>{8, 200.0}, std::pair<int, double>{56, -200.0}}) {
        const std::string name = format("code%d", code);
        Trial trial(setup.parameters, setup.source(7, ppm), setup.seed);
        Loop& loop = trial.loop();
        bool up = is_bring_up_order(trial.bring_up());
        trial.run_words(256);

        loop.write_register(address::cdr_code, code | code_hold);
        long loaded = trial.frame();
        trial.record(true);
        trial.run_words(1024);
        long off = 0, frames = 0;
        for (const Sample& sample : trial.samples()) {
            if (trial.first_recorded() + frames++ < loaded + 2 * loop_latency_words)
                continue;
            off += sample.controls.cdr_code != code;
        }
        int read = loop.read_register(address::cdr_code);
        int control_bits = loop.read_register(address::control);
        result.check(name + "_parked", up && off == 0 && (read & 0x3f) == code && (read & code_hold) &&
                                           (control_bits & control::loop_hold),
                     format("CDR_CODE reads 0x%04x, CONTROL 0x%x, %ld frames off code %d", read, control_bits, off,
                            code));

        // A count at the parked code sees it alone
        loop.write_register(address::control, control::loop_hold | control::scan_request);
        bool scanning = trial.run_until([&] { return trial.phase() == phase::scan; }, 64);
        loop.write_register(address::scan_offset, 16);
        loop.write_register(address::scan_control, scan_control_word(false, window_log2, scan_default_settle));
        bool done = trial.wait_scan_done(1024);
        trial.record(false);
        int start = loop.read_register(address::scan_code_start);
        std::array<int, scan_bins> bins = trial.scan_histogram();
        off = 0;
        frames = 0;
        for (const Sample& sample : trial.samples())
            if (trial.first_recorded() + frames++ >= loaded + 2 * loop_latency_words)
                off += sample.controls.cdr_code != code;
        result.check(name + "_scanned", scanning && done && start == code && bins[3] == (1 << window_log2) &&
                                            bins[0] + bins[1] + bins[2] + bins[4] + bins[5] + bins[6] == 0 && off == 0,
                     format("start code %d, %d of %d words at it, %ld frames off", start, bins[3],
                            1 << window_log2, off));
    }
}

// ============================================================================
// Code histogram against the pins
// ============================================================================
// At 200 ppm the code moves 6.4 codes in a 64-word window, so every bin on
// one side is filled. The pins' codes are binned from the first word that
// the count can take, which follows the offset's arrival by the settle time,
// the pipeline and the word of the change.
void case_scan_histogram(const Setup& setup, Case& result)
{
    constexpr int  window_log2 = 6;
    constexpr long window = 1L << window_log2;
    constexpr int  offset = 4;
    constexpr long lead_words = scan_default_settle + 4 + 1;

    for (double ppm : {200.0, -200.0}) {
        const std::string tag = ppm > 0 ? "plus" : "minus";
        Trial trial(setup.parameters, setup.source(7, ppm), setup.seed);
        Loop& loop = trial.loop();
        bool up = is_bring_up_order(trial.bring_up());
        trial.run_words(2048);
        loop.write_register(address::control, control::scan_request);
        bool scanning = trial.run_until([&] { return trial.phase() == phase::scan; }, 64);

        loop.write_register(address::scan_offset, offset);
        trial.record(true);
        loop.write_register(address::scan_control, scan_control_word(false, window_log2, scan_default_settle));
        bool done = trial.wait_scan_done(4 * window);
        trial.record(false);
        result.check(tag + "_done", up && scanning && done);

        std::array<int, scan_bins> bins = trial.scan_histogram();
        long counted = 0;
        for (int value : bins)
            counted += value;
        result.check(tag + "_words", counted == window, format("%ld words in the bins for %ld", counted, window));

        // Pins' codes over the count
        std::array<long, scan_bins> pins{};
        const std::vector<Sample>& samples = trial.samples();
        std::size_t first = samples.size();
        for (std::size_t index = 0; index < samples.size(); ++index)
            if (wrap_code(samples[index].controls.scan_code - samples[index].controls.cdr_code) == offset) {
                first = index;
                break;
            }
        std::size_t from = first + 2 * lead_words;
        bool inside = from + 2 * window <= samples.size();
        if (inside)
            for (long word = 0; word < window; ++word) {
                long relative = samples[from + 2 * word].cdr_unwrapped - samples[from].cdr_unwrapped;
                ++pins[static_cast<std::size_t>(std::clamp(relative, -3L, 3L) + 3)];
            }

        long worst = 0;
        std::string text;
        for (int bin = 0; bin < scan_bins; ++bin) {
            std::size_t at = static_cast<std::size_t>(bin);
            worst = std::max(worst, std::labs(bins[at] - pins[at]));
            text += format("%s%d/%ld", text.empty() ? "" : " ", bins[at], pins[at]);
        }
        result.check(tag + "_bins_match_pins", inside && worst <= 3,
                     format("registers/pins from -3: %s, worst %ld words", text.c_str(), worst));
    }
}

}  // namespace

// ============================================================================
// Main
// ============================================================================
int main(int argc, char** argv)
{
    const std::string parameter_file = argc > 1 ? argv[1] : SESCAN_LOGIC_CASES "/lane.param";

    struct Entry {
        const char* name;
        void (*run)(const Setup&, Case&);
    };
    const Entry entries[] = {
        {"closure", case_closure},             {"bring_up", case_bring_up},
        {"cal_fail", case_cal_fail},
        {"phase_step", case_phase_step},       {"frequency_scan", case_frequency_scan},
        {"lock_loss", case_lock_loss},         {"lock_timeout", case_lock_timeout},
        {"noise_only", case_noise_only},       {"signal_lost", case_signal_lost},
        {"amplitude_scan", case_amplitude_scan}, {"scan_waits", case_scan_waits},
        {"scan_timeout", case_scan_timeout},     {"settle_floor", case_settle_floor},
        {"start_outside", case_start_outside},   {"window_shortened", case_window_shortened},
        {"park_code", case_park_code},           {"scan_histogram", case_scan_histogram},
    };

    std::vector<Case> cases;
    try {
        Setup setup;
        setup.parameters = sescan::read_lane_parameters(parameter_file);
        for (const Entry& entry : entries) {
            cases.emplace_back(entry.name);
            entry.run(setup, cases.back());
        }
    } catch (const std::exception& error) {
        std::fprintf(stderr, "logic_bench: %s\n", error.what());
        return 2;
    }

    int failures = 0;
    for (const Case& result : cases) {
        std::printf("case %s: %d checks, %d failed\n", result.name().c_str(), result.checks(), result.failures());
        failures += result.failures();
    }
    std::printf("failures = %d\n", failures);
    std::printf("cases = %zu\n", cases.size());
    return 0;
}
