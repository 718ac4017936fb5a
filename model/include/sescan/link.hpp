// ============================================================================
// link.hpp                       Lane model closed around the Verilated logic
// ============================================================================
#pragma once

#include "sescan/lane_model.hpp"

#include <cstdint>
#include <functional>
#include <memory>

class Vsescan_logic;

namespace sescan {

// ----------------------------------------------------------------------------
// Register map of sescan_logic
// ----------------------------------------------------------------------------

namespace reg {
constexpr int id                 = 0x00;
constexpr int control            = 0x01;
constexpr int status             = 0x02;
constexpr int cal_timeout        = 0x03;
constexpr int lock_timeout       = 0x04;
constexpr int scan_timeout       = 0x05;
constexpr int cal_config         = 0x06;
constexpr int lock_config        = 0x07;
constexpr int cdr_code           = 0x08;
constexpr int cdr_frequency      = 0x09;
constexpr int trim_first         = 0x0c;
constexpr int prbs_errors_low    = 0x20;
constexpr int prbs_bits_low      = 0x22;
constexpr int scan_control       = 0x24;
constexpr int scan_offset        = 0x25;
constexpr int scan_dac           = 0x26;
constexpr int scan_count_first   = 0x27;
constexpr int scan_code_start    = 0x2b;
constexpr int scan_excursion_min = 0x2c;
constexpr int scan_excursion_max = 0x2d;
constexpr int scan_status        = 0x2e;
constexpr int scan_bin_first     = 0x2f;
constexpr int scan_bins          = 7;  // codes -3 or less, -2 to +2, +3 or more

constexpr int control_restart      = 1 << 0;
constexpr int control_scan_request = 1 << 1;
constexpr int control_skip_cal     = 1 << 2;
constexpr int control_loop_hold    = 1 << 3;
constexpr int control_prbs31       = 1 << 4;
constexpr int control_prbs_clear   = 1 << 5;

constexpr int cdr_code_hold = 1 << 15;

constexpr int status_locked     = 1 << 3;
constexpr int status_cal_fail   = 1 << 4;
constexpr int status_scan_busy  = 1 << 12;
constexpr int status_scan_done  = 1 << 13;
constexpr int status_scan_error = 1 << 15;

constexpr int scan_status_timeout       = 1 << 0;
constexpr int scan_status_start_outside = 1 << 1;
constexpr int scan_status_settle_floor  = 1 << 2;

constexpr int id_value = 0x5e5c;
}  // namespace reg

// Sequencer phases
enum class Phase { idle = 0, calibration = 1, lock = 2, scan = 3, run = 4, fail = 5 };

// ----------------------------------------------------------------------------
// Link
// ----------------------------------------------------------------------------

// One step is one clk200 cycle. The lane makes the word of frame k with the
// controls that the logic drove after its edge k - 1, and the logic's edge k
// captures the word of frame k - 1, because the hold registers load about
// five quarters of a period after their frame ends and clk200 captures them
// 7 T after the frame starts.
class Link {
public:
    Link(const LaneParameters& parameters, const SourceSettings& source, std::uint64_t noise_seed);
    ~Link();
    Link(const Link&) = delete;
    Link& operator=(const Link&) = delete;

    void reset(int cycles = 8);
    void step();
    void run(long cycles);

    // Register access on clk100, while the lane keeps running
    void write_register(int address, int value);
    int read_register(int address);

    const LaneControls& controls() const { return controls_; }
    Phase phase() const;
    bool locked() const;
    bool cal_fail() const;
    int logic_cdr_code() const;

    Lane& lane() { return lane_; }
    long cycles() const { return cycles_; }

    // Called after every step
    void on_step(std::function<void(Link&)> observer) { observer_ = std::move(observer); }

private:
    void clock();
    void read_controls();
    void wait_for_clk100_rise();

    Lane lane_;
    std::unique_ptr<Vsescan_logic> logic_;
    LaneControls controls_;
    std::uint32_t previous_word_ = 0;
    long cycles_ = 0;
    std::function<void(Link&)> observer_;
};

}  // namespace sescan
