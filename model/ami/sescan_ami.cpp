// ============================================================================
// sescan_ami.cpp                 IBIS-AMI receiver model of the lane
// ============================================================================
#include "sescan/link.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <deque>
#include <memory>
#include <new>
#include <stdexcept>
#include <string>
#include <vector>

#define AMI_EXPORT extern "C" __attribute__((visibility("default")))

AMI_EXPORT long AMI_Init(double* impulse_matrix, long row_size, long aggressors, double sample_interval,
                         double bit_time, char* AMI_parameters_in, char** AMI_parameters_out,
                         void** AMI_memory_handle, char** msg);
AMI_EXPORT long AMI_GetWave(double* wave, long wave_size, double* clock_times, char** AMI_parameters_out,
                            void* AMI_memory);
AMI_EXPORT long AMI_Close(void* AMI_memory);

namespace {

#include "ctle_tables.inc"

const char* const model_name = "sescan_rx";

constexpr double ui_ps            = 625.0;
constexpr double bit_time_ppm_max = 1000.0;
constexpr double sample_max_ps    = ui_ps / 8;
constexpr int    nesting_max      = 16;
constexpr long   row_size_max     = 1L << 24;

struct Corner {
    const char*   name;
    const double* step;
};
const Corner corners[] = {{"tt", ctle_step_tt}, {"ss", ctle_step_ss}, {"ff", ctle_step_ff}};

class ModelError : public std::runtime_error {
    using std::runtime_error::runtime_error;
};

// ----------------------------------------------------------------------------
// Parameter string
// ----------------------------------------------------------------------------

struct Node {
    bool is_list = false;
    std::string atom;
    std::vector<Node> items;
};

class Parser {
public:
    explicit Parser(const std::string& text) : text_(text) {}

    Node document()
    {
        skip_space();
        if (position_ >= text_.size())
            throw ModelError("the parameter string is empty");
        if (text_[position_] != '(')
            throw ModelError("the parameter string must start with '(' and the model's name");
        Node root = list(0);
        skip_space();
        if (position_ < text_.size())
            throw ModelError("text after the closing ')' at character " + std::to_string(position_ + 1));
        return root;
    }

private:
    void skip_space()
    {
        while (position_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[position_])))
            ++position_;
    }

    Node list(int depth)
    {
        if (depth > nesting_max)
            throw ModelError("the parameter string nests deeper than " + std::to_string(nesting_max) + " levels");
        ++position_;
        Node node;
        node.is_list = true;
        for (;;) {
            skip_space();
            if (position_ >= text_.size())
                throw ModelError("the parameter string ends before a ')'");
            char next = text_[position_];
            if (next == ')') {
                ++position_;
                return node;
            }
            node.items.push_back(next == '(' ? list(depth + 1) : atom());
        }
    }

    Node atom()
    {
        Node node;
        if (text_[position_] == '"') {
            std::size_t end = text_.find('"', position_ + 1);
            if (end == std::string::npos)
                throw ModelError("a quoted value in the parameter string is not closed");
            node.atom = text_.substr(position_ + 1, end - position_ - 1);
            position_ = end + 1;
            return node;
        }
        std::size_t start = position_;
        while (position_ < text_.size() && !std::isspace(static_cast<unsigned char>(text_[position_])) &&
               text_[position_] != '(' && text_[position_] != ')' && text_[position_] != '"')
            ++position_;
        node.atom = text_.substr(start, position_ - start);
        return node;
    }

    const std::string& text_;
    std::size_t position_ = 0;
};

struct Settings {
    const Corner* corner = &corners[0];
    int cdr_code_start   = 0;
};

int parse_code(const std::string& name, const std::string& value)
{
    std::size_t used = 0;
    long code = -1;
    try {
        code = std::stol(value, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used != value.size() || value.empty() || code < 0 || code >= sescan::pi_codes)
        throw ModelError("parameter " + name + " = '" + value + "' is not an integer from 0 to 63");
    return static_cast<int>(code);
}

Settings read_settings(const char* text)
{
    if (text == nullptr)
        throw ModelError("no parameter string (null pointer)");
    const std::string string(text);
    Node root = Parser(string).document();
    if (root.items.empty() || root.items[0].is_list || root.items[0].atom.empty())
        throw ModelError("the parameter string must start with the model's name after '('");

    Settings settings;
    std::vector<std::string> seen;
    for (std::size_t index = 1; index < root.items.size(); ++index) {
        const Node& item = root.items[index];
        if (!item.is_list || item.items.empty() || item.items[0].is_list)
            throw ModelError("entry " + std::to_string(index) + " of the parameter string is not (name value)");
        const std::string& name = item.items[0].atom;
        if (std::find(seen.begin(), seen.end(), name) != seen.end())
            throw ModelError("parameter " + name + " is given twice");
        seen.push_back(name);
        if (item.items.size() != 2 || item.items[1].is_list)
            throw ModelError("parameter " + name + " needs exactly one value");
        const std::string& value = item.items[1].atom;

        if (name == "corner") {
            settings.corner = nullptr;
            for (const Corner& corner : corners)
                if (value == corner.name)
                    settings.corner = &corner;
            if (settings.corner == nullptr)
                throw ModelError("parameter corner = '" + value + "' is not one of tt, ss and ff");
        } else if (name == "cdr_code_start") {
            settings.cdr_code_start = parse_code(name, value);
        } else {
            throw ModelError("unknown parameter '" + name + "' (the model takes corner and cdr_code_start)");
        }
    }
    return settings;
}

// ----------------------------------------------------------------------------
// Receiver
// ----------------------------------------------------------------------------

// The lane's own pulse and source are not used for decisions here, so the
// parameters carry a clean one-UI pulse and the nominal interpolator.
sescan::LaneParameters lane_parameters()
{
    using sescan::clock_period_ps;
    sescan::LaneParameters parameters;
    parameters.ui_ps = ui_ps;
    parameters.pulse.time = {0.0, 100e-12, 150e-12, 725e-12, 775e-12, 2e-9};
    parameters.pulse.value = {0.0, 0.0, 0.2, 0.2, 0.0, 0.0};
    parameters.pulse_start_ps = 100.0;

    const double places[sescan::slicer_count] = {0.0, clock_period_ps / 2, clock_period_ps / 4,
                                                 3 * clock_period_ps / 4, 0.0};
    for (double place : places) {
        std::vector<double> phases;
        for (int code = 0; code < sescan::pi_codes; ++code)
            phases.push_back(std::fmod(place + code * clock_period_ps / sescan::pi_codes, clock_period_ps));
        parameters.clock_tables.emplace_back(phases, clock_period_ps);
    }
    for (int code = -63; code <= 63; ++code)
        parameters.trim_shift_mv.push_back(code);
    for (int code = 0; code < 128; ++code)
        parameters.dac_threshold_mv.push_back(code - 64);
    return parameters;
}

class Receiver : public sescan::SlicerWaveform {
public:
    Receiver(const Settings& settings, double sample_ps)
        : sample_ps_(sample_ps), parameters_(lane_parameters())
    {
        // Discrete impulse of the CTLE: the step's rise over each sample
        const double* step = settings.corner->step;
        auto step_at = [step](double time_ps) {
            if (time_ps < 0.0)
                return 0.0;
            double position = time_ps / ctle_grid_ps;
            if (position >= ctle_points - 1)
                return step[ctle_points - 1];
            int index = static_cast<int>(position);
            return step[index] + (position - index) * (step[index + 1] - step[index]);
        };
        const int taps = static_cast<int>(std::ceil((ctle_points - 1) * ctle_grid_ps / sample_ps_)) + 1;
        for (int tap = 0; tap < taps; ++tap)
            ctle_.push_back(step_at(tap * sample_ps_) - step_at((tap - 1) * sample_ps_));
        history_.assign(ctle_.size() - 1, 0.0);

        // Calibration needs the transistor lane, so the logic restarts straight into LOCK.
        link_ = std::make_unique<sescan::Link>(parameters_, sescan::SourceSettings(), 1);
        link_->write_register(sescan::reg::cdr_code, settings.cdr_code_start);
        link_->write_register(sescan::reg::control, sescan::reg::control_skip_cal | sescan::reg::control_restart);
        offset_ps_ = link_->lane().time_ps();
        link_->lane().use_waveform(this);
    }

    ~Receiver() override { link_->lane().use_waveform(nullptr); }

    // Every row through the CTLE, cut to the row's length
    void equalise(double* matrix, long row_size, long rows) const
    {
        std::vector<double> row(static_cast<std::size_t>(row_size));
        for (long index = 0; index < rows; ++index) {
            double* data = matrix + index * row_size;
            std::copy(data, data + row_size, row.begin());
            for (long sample = 0; sample < row_size; ++sample) {
                double sum = 0.0;
                long last = std::min<long>(sample, static_cast<long>(ctle_.size()) - 1);
                for (long tap = 0; tap <= last; ++tap)
                    sum += ctle_[static_cast<std::size_t>(tap)] * row[static_cast<std::size_t>(sample - tap)];
                data[sample] = sum;
            }
        }
    }

    void process(double* wave, long size, double* clock_times)
    {
        filter(wave, size);
        samples_.insert(samples_.end(), wave, wave + size);

        const double last_ps = (first_sample_ + static_cast<double>(samples_.size()) - 1) * sample_ps_ + offset_ps_;
        while (frame_bound_ps() < last_ps) {
            link_->step();
            sescan::Lane& lane = link_->lane();
            for (int cycle = 0; cycle < 4; ++cycle)
                for (int slicer : {sescan::slicer_d0, sescan::slicer_d1})
                    clocks_.push_back((lane.instant_ps(slicer, cycle) - offset_ps_ - ui_ps / 2) * 1e-12);
            bits_ += 8;
        }
        drop_old_samples();

        // At most one clock time a UI of this block, so that the caller's
        // buffer of one entry a UI and the terminator is never overrun
        const long limit = static_cast<long>(std::floor(size * sample_ps_ / ui_ps + 1e-6));
        long count = 0;
        while (count < limit && !clocks_.empty()) {
            clock_times[count++] = clocks_.front();
            clocks_.pop_front();
        }
        clock_times[count] = -1.0;
    }

    double voltage_mv(double time_ps) override
    {
        const double position = (time_ps - offset_ps_) / sample_ps_ - static_cast<double>(first_sample_);
        if (time_ps < offset_ps_)
            return 0.0;
        const long index = static_cast<long>(std::floor(position));
        if (index < 0 || index + 1 >= static_cast<long>(samples_.size()))
            throw std::logic_error("sample at " + std::to_string(time_ps - offset_ps_) + " ps is not held");
        const double left = samples_[static_cast<std::size_t>(index)];
        const double right = samples_[static_cast<std::size_t>(index) + 1];
        return 1e3 * (left + (position - static_cast<double>(index)) * (right - left));
    }

    std::string status()
    {
        return "(" + std::string(model_name) + " (phase " + std::to_string(static_cast<int>(link_->phase())) +
               ") (locked " + (link_->locked() ? "1" : "0") + ") (cdr_code " +
               std::to_string(link_->controls().cdr_code) + ") (bits " + std::to_string(bits_) + "))";
    }

private:
    void filter(double* wave, long size)
    {
        const std::size_t held = history_.size();
        std::vector<double> input(held + static_cast<std::size_t>(size));
        std::copy(history_.begin(), history_.end(), input.begin());
        std::copy(wave, wave + size, input.begin() + static_cast<long>(held));
        for (long sample = 0; sample < size; ++sample) {
            const double* newest = input.data() + held + static_cast<std::size_t>(sample);
            double sum = 0.0;
            for (std::size_t tap = 0; tap < ctle_.size(); ++tap)
                sum += ctle_[tap] * *(newest - tap);
            wave[sample] = sum;
        }
        std::copy(input.end() - static_cast<long>(held), input.end(), history_.begin());
    }

    // Latest instant that the next frame can sample: its start follows the
    // code by at most half the interpolator's range, and its last slicer
    // lies less than four and a half clock periods after that.
    double frame_bound_ps()
    {
        using sescan::clock_period_ps;
        const sescan::Lane& lane = link_->lane();
        const double start = 4.0 * clock_period_ps * static_cast<double>(lane.frames()) +
                             parameters_.clock_tables[sescan::slicer_d0].time_ps(lane.cdr_code_unwrapped() + 33);
        return start + 4.5 * clock_period_ps;
    }

    void drop_old_samples()
    {
        using sescan::clock_period_ps;
        const sescan::Lane& lane = link_->lane();
        const double earliest_ps = 4.0 * clock_period_ps * static_cast<double>(lane.frames()) +
                                   parameters_.clock_tables[sescan::slicer_d0].time_ps(lane.cdr_code_unwrapped() - 33) -
                                   offset_ps_ - clock_period_ps;
        const long keep_from = static_cast<long>(std::floor(earliest_ps / sample_ps_)) - first_sample_;
        if (keep_from > 4096) {
            samples_.erase(samples_.begin(), samples_.begin() + keep_from);
            first_sample_ += keep_from;
        }
    }

    double sample_ps_;
    sescan::LaneParameters parameters_;
    std::vector<double> ctle_;
    std::vector<double> history_;
    std::unique_ptr<sescan::Link> link_;
    double offset_ps_ = 0.0;
    std::vector<double> samples_;
    long first_sample_ = 0;
    std::deque<double> clocks_;
    long bits_ = 0;
};

// ----------------------------------------------------------------------------
// Handle
// ----------------------------------------------------------------------------

// The tool may keep the pointers to message and parameters_out until the
// next call, so message is written once, by AMI_Init.
struct Handle {
    std::string message;
    std::string failure;
    std::string parameters_out;
    std::unique_ptr<Receiver> receiver;
};

std::string describe(const Settings& settings, double sample_ps, long row_size)
{
    return std::string(model_name) + ": CTLE at " + settings.corner->name + ", CDR from code " +
           std::to_string(settings.cdr_code_start) + ", " + std::to_string(sample_ps) + " ps a sample, " +
           std::to_string(row_size) + " samples a row; impulse returned through the CTLE";
}

}  // namespace

// ----------------------------------------------------------------------------
// AMI functions
// ----------------------------------------------------------------------------

long AMI_Init(double* impulse_matrix, long row_size, long aggressors, double sample_interval, double bit_time,
              char* AMI_parameters_in, char** AMI_parameters_out, void** AMI_memory_handle, char** msg)
{
    static char no_handle[] = "sescan_rx: AMI_Init failed: no memory handle to return";
    static char no_memory[] = "sescan_rx: AMI_Init failed: out of memory";
    if (AMI_memory_handle == nullptr) {
        if (msg != nullptr)
            *msg = no_handle;
        return 0;
    }
    Handle* handle = new (std::nothrow) Handle;
    *AMI_memory_handle = handle;
    if (handle == nullptr) {
        if (msg != nullptr)
            *msg = no_memory;
        return 0;
    }
    handle->parameters_out = "(" + std::string(model_name) + ")";

    long result = 1;
    try {
        Settings settings = read_settings(AMI_parameters_in);
        const double sample_ps = sample_interval * 1e12;
        if (!(std::fabs(bit_time * 1e12 - ui_ps) <= ui_ps * bit_time_ppm_max * 1e-6))
            throw ModelError("bit_time " + std::to_string(bit_time) + " s is not 625 ps within 1000 ppm");
        if (!(sample_ps > 0.0 && sample_ps <= sample_max_ps))
            throw ModelError("sample_interval " + std::to_string(sample_interval) + " s is not above 0 and at most UI/8");
        if (impulse_matrix == nullptr || row_size <= 0 || row_size > row_size_max || aggressors < 0 ||
            aggressors > 64)
            throw ModelError("no impulse matrix, or a row size or aggressor count out of range");

        handle->receiver = std::make_unique<Receiver>(settings, sample_ps);
        handle->receiver->equalise(impulse_matrix, row_size, aggressors + 1);
        handle->message = describe(settings, sample_ps, row_size);
    } catch (const std::exception& error) {
        handle->receiver.reset();
        handle->message = std::string(model_name) + ": AMI_Init failed: " + error.what();
        result = 0;
    }
    if (AMI_parameters_out != nullptr)
        *AMI_parameters_out = &handle->parameters_out[0];
    if (msg != nullptr)
        *msg = &handle->message[0];
    return result;
}

long AMI_GetWave(double* wave, long wave_size, double* clock_times, char** AMI_parameters_out, void* AMI_memory)
{
    Handle* handle = static_cast<Handle*>(AMI_memory);
    if (handle == nullptr)
        return 0;
    try {
        if (!handle->receiver)
            throw ModelError("no receiver: " + (handle->failure.empty() ? handle->message : handle->failure));
        if (wave == nullptr || clock_times == nullptr || wave_size < 0)
            throw ModelError("no wave or clock_times, or a negative wave_size");
        handle->receiver->process(wave, wave_size, clock_times);
        handle->parameters_out = handle->receiver->status();
    } catch (const std::exception& error) {
        std::string text = error.what();
        std::replace(text.begin(), text.end(), '"', '\'');
        if (handle->receiver)
            handle->failure = std::string(model_name) + ": AMI_GetWave failed: " + text;
        handle->parameters_out = "(" + std::string(model_name) + " (error \"AMI_GetWave failed: " + text + "\"))";
        handle->receiver.reset();
        if (clock_times != nullptr)
            clock_times[0] = -1.0;
        if (AMI_parameters_out != nullptr)
            *AMI_parameters_out = &handle->parameters_out[0];
        return 0;
    }
    if (AMI_parameters_out != nullptr)
        *AMI_parameters_out = &handle->parameters_out[0];
    return 1;
}

long AMI_Close(void* AMI_memory)
{
    delete static_cast<Handle*>(AMI_memory);
    return 1;
}
