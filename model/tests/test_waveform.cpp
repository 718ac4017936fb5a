// ============================================================================
// test_waveform.cpp              Waveform reader and linear resampling
// ============================================================================
#include "check.hpp"
#include "signals.hpp"

#include "sescan/text_input.hpp"
#include "sescan/waveform.hpp"

using sescan::read_waveform;

int main()
{
    const std::string cases = SESCAN_CASES;

    // Two vectors as ngspice wrdata writes them
    signals::write_text("two_vectors.txt",
                        " 0.000000e+00  1.000000e-01  0.000000e+00 -2.000000e-01\n"
                        " 1.000000e-10  3.000000e-01  1.000000e-10 -4.000000e-01\n"
                        " 1.000000e-10  5.000000e-01  1.000000e-10 -6.000000e-01\n"
                        " 3.000000e-10  9.000000e-01  3.000000e-10 -1.000000e+00\n");
    sescan::Waveform first = read_waveform("two_vectors.txt", 0);
    sescan::Waveform second = read_waveform("two_vectors.txt", 1);
    CHECK(first.time.size() == 4);
    CHECK_NEAR(first.value[1], 0.3, 1e-15);
    CHECK_NEAR(second.value[1], -0.4, 1e-15);

    // Interpolation, with the later value at a repeated time
    CHECK_NEAR(sescan::value_at(first, 0.5e-10), 0.2, 1e-12);
    CHECK_NEAR(sescan::value_at(first, 1e-10), 0.5, 1e-12);
    CHECK_NEAR(sescan::value_at(first, 2e-10), 0.7, 1e-12);
    CHECK_NEAR(sescan::value_at(second, 2.5e-10), -0.9, 1e-12);
    CHECK_NEAR(sescan::value_at(first, 3e-10), 0.9, 1e-12);
    CHECK_THROWS(sescan::value_at(first, 3.1e-10), "outside");
    CHECK_THROWS(sescan::value_at(first, -1e-12), "outside");

    sescan::Waveform grid = sescan::resample(first, 0.0, 0.75e-10, 5);
    CHECK(grid.time.size() == 5);
    CHECK_NEAR(grid.value[1], 0.25, 1e-12);
    CHECK_NEAR(grid.value[3], 0.75, 1e-12);
    CHECK_NEAR(grid.time[4], 3e-10, 1e-22);

    // Round trip
    sescan::write_waveform("round_trip.txt", grid);
    sescan::Waveform again = read_waveform("round_trip.txt");
    CHECK_NEAR(again.value[3], 0.75, 1e-9);

    // Bad inputs
    CHECK_THROWS(read_waveform(cases + "/wave_garbled.txt"), "wave_garbled.txt:4: 'x0.2' is not a number");
    CHECK_THROWS(read_waveform(cases + "/wave_empty.txt"), "wave_empty.txt: holds no data");
    CHECK_THROWS(read_waveform(cases + "/no_such_file.txt"), "no_such_file.txt: cannot be opened");
    CHECK_THROWS(read_waveform("two_vectors.txt", 2), "no pair 2");

    signals::write_text("ragged.txt", "0 1 0 2\n1e-12 1\n");
    CHECK_THROWS(read_waveform("ragged.txt"), "ragged.txt:2: has 2 columns, not 4");
    signals::write_text("backwards.txt", "0 1\n2e-12 1\n1e-12 1\n");
    CHECK_THROWS(read_waveform("backwards.txt"), "backwards.txt:3: time runs backwards");
    signals::write_text("not_finite.txt", "0 1\n1e-12 nan\n");
    CHECK_THROWS(read_waveform("not_finite.txt"), "not_finite.txt:2:");
    signals::write_text("one_row.txt", "0 1\n");
    CHECK_THROWS(read_waveform("one_row.txt"), "spans no time");

    return check::summary("waveform");
}
