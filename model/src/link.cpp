// ============================================================================
// link.cpp                       Lane model closed around the Verilated logic
// ============================================================================
#include "sescan/link.hpp"

#include "sescan/lane_codes.hpp"

#include "Vsescan_logic.h"
#include "verilated.h"

#include <stdexcept>

namespace sescan {

Link::Link(const LaneParameters& parameters, const SourceSettings& source, std::uint64_t noise_seed)
    : lane_(parameters, source, noise_seed), logic_(std::make_unique<Vsescan_logic>())
{
    logic_->clk200 = 0;
    logic_->rst_n = 0;
    logic_->word = 0;
    logic_->reg_addr = 0;
    logic_->reg_wdata = 0;
    logic_->reg_we = 0;
    logic_->reg_re = 0;
    logic_->eval();
    reset();
}

Link::~Link()
{
    logic_->final();
}

void Link::reset(int cycles)
{
    logic_->rst_n = 0;
    for (int cycle = 0; cycle < cycles; ++cycle)
        step();
    logic_->rst_n = 1;

    // Two clk100 edges through each reset synchroniser
    for (int cycle = 0; cycle < 8; ++cycle)
        step();
}

void Link::clock()
{
    logic_->word = previous_word_;
    logic_->clk200 = 1;
    logic_->eval();
    logic_->clk200 = 0;
    logic_->eval();
}

void Link::read_controls()
{
    controls_.cdr_code = pi_decode({logic_->pi_cdr_w, logic_->pi_cdr_sgn_i != 0, logic_->pi_cdr_sgn_q != 0});
    controls_.scan_code = pi_decode({logic_->pi_scan_w, logic_->pi_scan_sgn_i != 0, logic_->pi_scan_sgn_q != 0});
    const std::uint64_t tp = logic_->trim_tp_n;
    const std::uint64_t tn = logic_->trim_tn_n;
    for (int slicer = 0; slicer < slicer_count; ++slicer) {
        TrimLines lines{static_cast<std::uint8_t>((tp >> (7 * slicer)) & 0x7f),
                        static_cast<std::uint8_t>((tn >> (7 * slicer)) & 0x7f)};
        controls_.trim[static_cast<std::size_t>(slicer)] = trim_decode(lines);
    }
    controls_.dac_code = logic_->dac_code;
    controls_.ctle_en = logic_->ctle_en != 0;
    controls_.scan_en = logic_->scan_en != 0;
    controls_.scan_sel = logic_->scan_sel;
}

void Link::step()
{
    read_controls();
    std::uint32_t word = lane_.frame(controls_);
    clock();
    previous_word_ = word;
    ++cycles_;
    if (observer_)
        observer_(*this);
}

void Link::run(long cycles)
{
    for (long cycle = 0; cycle < cycles; ++cycle)
        step();
}

// clk100 toggles on every rising clk200, so the next edge raises it when it
// rests low.
void Link::wait_for_clk100_rise()
{
    if (logic_->clk100)
        step();
}

void Link::write_register(int address, int value)
{
    wait_for_clk100_rise();
    logic_->reg_addr = static_cast<std::uint8_t>(address);
    logic_->reg_wdata = static_cast<std::uint16_t>(value);
    logic_->reg_we = 1;
    step();
    logic_->reg_we = 0;
}

int Link::read_register(int address)
{
    wait_for_clk100_rise();
    logic_->reg_addr = static_cast<std::uint8_t>(address);
    logic_->reg_re = 1;
    step();
    logic_->reg_re = 0;

    // reg_rdata loads at the next clk100 rise, two clk200 edges on
    step();
    step();
    return logic_->reg_rdata;
}

Phase Link::phase() const
{
    return static_cast<Phase>(logic_->phase);
}

bool Link::locked() const
{
    return logic_->locked != 0;
}

bool Link::cal_fail() const
{
    return logic_->cal_fail != 0;
}

int Link::logic_cdr_code() const
{
    return logic_->cdr_code;
}

}  // namespace sescan
