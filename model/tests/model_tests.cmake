# ============================================================================
# model_tests.cmake              Link model runs on the hand-made lane
# ============================================================================

function(model_test name expected)
    add_test(NAME model_${name} COMMAND sescan_model ${ARGN} WORKING_DIRECTORY ${SESCAN_CASES})
    set_tests_properties(model_${name} PROPERTIES PASS_REGULAR_EXPRESSION "${expected}")
endfunction()

function(model_failure name)
    string(REPLACE ";" "|" arguments "${ARGN}")
    add_test(NAME model_${name}
             COMMAND ${CMAKE_COMMAND} -DTOOL=$<TARGET_FILE:sescan_model> "-DARGUMENTS=${arguments}"
                     -P ${CMAKE_CURRENT_SOURCE_DIR}/tests/expect_failure.cmake
             WORKING_DIRECTORY ${SESCAN_CASES})
endfunction()

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
# Untrimmed thresholds of 12, -8, 5, -15 and 20 mV in 1.2 mV steps, and the
# eye centre 200.5 ps into the UI, which the d0 clock at 40 ps of aperture
# reaches at code 57 of the sine-INL table
model_test(train
    "trim_d0 = -10\ntrim_d1 = 7\ntrim_e0 = -4\ntrim_e1 = 1[23]\ntrim_s = -17\ncdr_code = 57\n"
    train lane.param --trace ${CMAKE_CURRENT_BINARY_DIR}/train_trace.txt)

# The DAC's 4 mV steps reach 252 mV up and 256 mV down, against a 160 mV level
model_test(dac_reach "dac_reach_up_mv = 252\ndac_reach_down_mv = 256\neye_long_run_mv = 160\ndac_reach_margin_mv = 92(\\.0[0-9]*)?\n"
    dac_reach lane.param)
model_test(dac_reach_table "dac_reach_up_mv = 239\\.4[0-9]*\ndac_reach_down_mv = 243\\.2[0-9]*\n"
    dac_reach lane_tables.param)

# At +200 ppm the clocks must move 0.1024 code a word earlier, at -200 ppm
# later, within the SJ and dither of a short run
model_test(jtol
    "jtol_plus_errors = 0\n.*jtol_plus_drift_code_per_word = -0\\.(09[5-9]|10[0-9])[0-9]*\njtol_plus_logic_prbs_errors = 0\njtol_plus_logic_prbs_bits = [1-9][0-9]*\njtol_plus_logic_prbs_unchecked_bits = 0\n.*jtol_minus_drift_code_per_word = 0\\.(09[5-9]|10[0-9])[0-9]*\njtol_minus_logic_prbs_errors = 0\njtol_minus_logic_prbs_bits = [1-9][0-9]*\njtol_minus_logic_prbs_unchecked_bits = 0\njtol_sj_uipp = 0\\.5\njtol_sj_mhz = 1\njtol_errors = 0\njtol_bits = 100000\n"
    jtol lane.param --bits 100000)

# At 0.75 UIpp and 3 MHz the recovered clock slips at -200 ppm. The lane's
# check, which takes the nearest source bit, counts hundreds of errors, the
# logic's checker tens of thousands, and jtol_errors takes the larger count.
model_test(jtol_slip
    "jtol_minus_errors = [1-9][0-9]?[0-9]?\n.*jtol_minus_logic_prbs_errors = [1-9][0-9][0-9][0-9][0-9]+\n.*jtol_sj_uipp = 0\\.75\njtol_sj_mhz = 3\njtol_errors = [1-9][0-9][0-9][0-9][0-9]+\n"
    jtol lane.param --bits 200000 --sj-uipp 0.75 --sj-mhz 3)

# The logic's PRBS31 checker agrees with the source bit for bit
model_test(jtol_prbs31 "jtol_plus_logic_prbs_errors = 0\njtol_plus_logic_prbs_bits = [1-9][0-9]*\n"
    jtol lane.param --bits 50000 --pattern 31)

# The scanned ones and zeros levels against the model's own medians at the
# scan slicer's instants, within one 4 mV DAC step
model_test(amplitude "amplitude_error_mv = [0-3]\\.[0-9]*\n" amplitude lane.param)

model_test(scan_short "scan_sigma_error_pct = [0-9]\\.[0-9]*\n" scan lane.param --window-log2 8)

# e1's untrimmed threshold of -95 mV lies beyond 63 codes of 1.2 mV, so the
# logic's calibration fails on slicer 3 and the tool stops without figures
model_test(cal_fail "did not reach run .*fail cause 2, slicer 3" train param_cal_fail.param)
model_failure(cal_fail_exit train param_cal_fail.param)

# ----------------------------------------------------------------------------
# Bad inputs
# ----------------------------------------------------------------------------
model_failure(missing_key train param_missing_key.param)
model_failure(garbled_key train param_garbled.param)
model_failure(unknown_key dac_reach param_unknown_key.param)
model_failure(missing_pulse train param_missing_pulse.param)
model_failure(missing_file train no_such.param)
model_failure(bad_pattern train lane.param --pattern 9)
model_failure(two_files train lane.param lane.param)
model_failure(unknown_command lock lane.param)
model_failure(jtol_negative_amplitude jtol lane.param --sj-uipp -0.1)
model_failure(jtol_zero_frequency jtol lane.param --sj-mhz 0)
model_failure(jtol_bad_frequency jtol lane.param --sj-mhz 1x)

# ----------------------------------------------------------------------------
# Jitter tolerance sweep and plot
# ----------------------------------------------------------------------------
find_program(SESCAN_PYTHON NAMES python3 REQUIRED)
set(SESCAN_SCRIPTS ${CMAKE_CURRENT_SOURCE_DIR}/../scripts)
file(COPY ${SESCAN_CASES}/lane.param ${SESCAN_CASES}/lane_pulse.txt ${SESCAN_CASES}/lane_phase.txt
     DESTINATION ${CMAKE_CURRENT_BINARY_DIR}/jtol_run/tt)

# The hand-made lane at 10 MHz: last pass and first failure of the search,
# and no pass among the three points above it
add_test(NAME jtol_sweep
         COMMAND ${SESCAN_PYTHON} ${SESCAN_SCRIPTS}/jtol_sweep.py --tool $<TARGET_FILE:sescan_model>
                 --run ${CMAKE_CURRENT_BINARY_DIR}/jtol_run --out ${CMAKE_CURRENT_BINARY_DIR}/jtol_out
                 --corners tt --frequencies 10 --jobs 1)
set_tests_properties(jtol_sweep PROPERTIES PASS_REGULAR_EXPRESSION "\ntt 10 0\\.6281 0\\.6375 errors [0-9.]+ 11 0\n")

function(script_failure name message)
    string(REPLACE ";" "|" arguments "${ARGN}")
    add_test(NAME ${name}
             COMMAND ${CMAKE_COMMAND} -DTOOL=${SESCAN_PYTHON} "-DARGUMENTS=${arguments}" "-DMESSAGE=${message}"
                     -P ${CMAKE_CURRENT_SOURCE_DIR}/tests/expect_failure.cmake
             WORKING_DIRECTORY ${SESCAN_CASES})
endfunction()

script_failure(jtol_sweep_no_parameters "^error: jtol_sweep: .*/ss/lane\\.param does not exist"
    ${SESCAN_SCRIPTS}/jtol_sweep.py --tool $<TARGET_FILE:sescan_model> --run ${CMAKE_CURRENT_BINARY_DIR}/jtol_run
    --out ${CMAKE_CURRENT_BINARY_DIR}/jtol_none --corners tt,ss)
script_failure(jtol_sweep_three_jobs "^error: jtol_sweep: --jobs must be 1 or 2"
    ${SESCAN_SCRIPTS}/jtol_sweep.py --tool $<TARGET_FILE:sescan_model> --run ${CMAKE_CURRENT_BINARY_DIR}/jtol_run
    --out ${CMAKE_CURRENT_BINARY_DIR}/jtol_none --jobs 3)
script_failure(plot_jtol_short_line "^error: plot_jtol: jtol_curve_short\\.txt:2: needs 8 fields, has 7"
    ${SESCAN_SCRIPTS}/plot_jtol.py jtol_curve_short.txt --output ${CMAKE_CURRENT_BINARY_DIR}/jtol_short.png)
