// ============================================================================
// test_bits.cpp                  Bit files and latency search
// ============================================================================
#include "check.hpp"
#include "signals.hpp"

#include "sescan/bits.hpp"

using sescan::Bits;
using sescan::CompareOptions;
using sescan::compare_bits;

namespace {

// Received stream of a slicer that sees sent bit stride*j - latency
Bits receive(const Bits& sent, int stride, int latency, std::size_t count)
{
    Bits received;
    for (std::size_t j = 0; j < count; ++j) {
        long index = static_cast<long>(stride * j) - latency;
        received.push_back(index >= 0 && index < static_cast<long>(sent.size()) ? sent[index] : 1);
    }
    return received;
}

}  // namespace

int main()
{
    const std::string cases = SESCAN_CASES;

    // File formats
    signals::write_text("per_line.txt", "1\n0\n\n1\n1\n");
    signals::write_text("one_string.txt", "# sent\n0110\n1001 11\n");
    CHECK((sescan::read_bits("per_line.txt") == Bits{1, 0, 1, 1}));
    CHECK((sescan::read_bits("one_string.txt") == Bits{0, 1, 1, 0, 1, 0, 0, 1, 1, 1}));
    CHECK_THROWS(sescan::read_bits(cases + "/bits_garbled.txt"), "bits_garbled.txt:2: '01x1' is not a string of 0 and 1");
    CHECK_THROWS(sescan::read_bits(cases + "/wave_empty.txt"), "holds no data");
    CHECK_THROWS(sescan::read_bits(cases + "/no_such_file.txt"), "cannot be opened");

    const Bits sent = signals::prbs7(300);

    // Latency at both ends of the search range, with two bit errors
    for (int latency : {3, 41}) {
        Bits received = receive(sent, 1, latency, 300);
        received[100] ^= 1;
        received[250] ^= 1;
        CompareOptions options;
        options.max_latency = 44;
        sescan::Comparison result = compare_bits(sent, received, options);
        CHECK(result.latency == latency);
        CHECK(result.errors == 2);
        CHECK(result.bits == 300 - latency);
        CHECK(!result.inverted);
    }

    // Half-rate stream on either bit parity
    for (int latency : {7, 10}) {
        Bits received = receive(sent, 2, latency, 140);
        CompareOptions options;
        options.stride = 2;
        options.max_latency = 120;
        sescan::Comparison result = compare_bits(sent, received, options);
        CHECK(result.latency == latency);
        CHECK(result.errors == 0);
        CHECK(result.bits == 140 - (latency + 1) / 2);
    }

    // Inversion only when allowed
    Bits inverted = receive(sent, 1, 5, 300);
    for (int& bit : inverted)
        bit ^= 1;
    CompareOptions plain;
    plain.max_latency = 20;
    CHECK(compare_bits(sent, inverted, plain).errors > 100);
    CompareOptions either = plain;
    either.allow_inversion = true;
    sescan::Comparison flipped = compare_bits(sent, inverted, either);
    CHECK(flipped.inverted);
    CHECK(flipped.latency == 5);
    CHECK(flipped.errors == 0);

    // A short overlap with no error must not beat the full one with one error
    Bits short_sent(sent.begin(), sent.begin() + 64);
    Bits one_error = short_sent;
    one_error[10] ^= 1;
    CompareOptions wide;
    wide.max_latency = 63;
    sescan::Comparison full = compare_bits(short_sent, one_error, wide);
    CHECK(full.latency == 0);
    CHECK(full.errors == 1);
    CHECK(full.bits == 64);

    // Skipped start-up bits
    Bits noisy_start = receive(sent, 1, 4, 300);
    for (int j = 4; j < 20; ++j)
        noisy_start[j] ^= 1;
    CompareOptions skip;
    skip.max_latency = 10;
    skip.skip = 20;
    sescan::Comparison skipped = compare_bits(sent, noisy_start, skip);
    CHECK(skipped.latency == 4);
    CHECK(skipped.errors == 0);
    CHECK(skipped.bits == 280);

    CompareOptions none;
    none.min_latency = 400;
    none.max_latency = 410;
    CHECK_THROWS(compare_bits(sent, sent, none), "never overlap");

    return check::summary("bits");
}
