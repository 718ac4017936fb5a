# ============================================================================
# tool_tests.cmake               Command-line runs on the case files
# ============================================================================

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
tool_test(ber_thesis "ber = 3\\.3[0-9]*e-05"
    ber --mu-left 0 --sigma-left 524e-12 --mu-right 34.9e-9 --sigma-right 524e-12 --t 2e-9)

tool_test(compare_half_rate "errors = 1\nbits = 15\nlatency = 3\n"
    compare --sent bits_sent.txt --got bits_half_rate.txt --stride 2 --max-latency 20)

tool_test(scan_moving "mean_ps = 22\\.53[0-9]*\nsigma_ps = 16\\.84[0-9]*\n"
    scan --table table_wrapped.txt --counts counts_moving.txt --cdr-table table_wrapped.txt)

# The scan slicer's column of a full interpolator table against d_ck
tool_test(scan_lane_table "mean_ps = 26\\.297[0-9]*\nsigma_ps = 15\\.673[0-9]*\n"
    scan --table lane_phase.txt --column 5 --cdr-column 1 --counts counts_moving.txt)

tool_test(superpose_pulse "superpose_bits = 127\n"
    superpose --pulse pulse_cursor.txt --bits bits_prbs7.txt --ui 625e-12 --t-start 2e-9 --v0 -0.25
              --out ${CMAKE_CURRENT_BINARY_DIR}/model_wave.txt)
set_tests_properties(tool_superpose_pulse PROPERTIES FIXTURES_SETUP model_wave)

tool_test(eye_model "eye_height_mv = 300\neye_width_ui = 0\\.96\neye_centre_ps = 175\neye_cells = [0-9]+\neye_latency_ui = 2\n"
    eye ${CMAKE_CURRENT_BINARY_DIR}/model_wave.txt --ui 625e-12 --t0 0 --from 6.25e-9 --to 75e-9
        --bits bits_prbs7.txt)
set_tests_properties(tool_eye_model PROPERTIES FIXTURES_REQUIRED model_wave)

# ----------------------------------------------------------------------------
# Bad inputs
# ----------------------------------------------------------------------------
# As tool_failure, and stderr must begin with "error:" and match message
function(tool_failure_message name message)
    string(REPLACE ";" "|" arguments "${ARGN}")
    add_test(NAME tool_${name}
             COMMAND ${CMAKE_COMMAND} -DTOOL=$<TARGET_FILE:sescan_measure> "-DARGUMENTS=${arguments}"
                     "-DMESSAGE=^error: sescan_measure: ${message}"
                     -P ${CMAKE_CURRENT_SOURCE_DIR}/tests/expect_failure.cmake
             WORKING_DIRECTORY ${SESCAN_CASES})
endfunction()

tool_failure(eye_garbled eye wave_garbled.txt --ui 625e-12 --t0 0 --from 0 --to 4e-12)
tool_failure(eye_empty eye wave_empty.txt --ui 625e-12 --t0 0 --from 0 --to 4e-12)
tool_failure(eye_missing eye no_such_file.txt --ui 625e-12 --t0 0 --from 0 --to 4e-12)
tool_failure(compare_garbled compare --sent bits_sent.txt --got bits_garbled.txt)
tool_failure(scan_missing_code scan --table table_missing_code.txt --counts counts_moving.txt)
tool_failure(scan_garbled scan --table table_wrapped.txt --counts counts_garbled.txt)
tool_failure(ber_no_sigma ber --mu-left 0 --mu-right 34.9e-9 --sigma-right 524e-12 --t 2e-9)
tool_failure(ber_bad_number ber --mu-left 0 --sigma-left 5x --mu-right 1 --sigma-right 1 --t 0.5)
tool_failure(unknown_option compare --sent bits_sent.txt --got bits_sent.txt --strid 2)

# A CDR code beyond the interpolator, which the phase table would wrap to 35
tool_failure_message(scan_code_range "counts_code_range\\.txt:3: CDR code 99 is outside 0 to 63"
    scan --table table_wrapped.txt --counts counts_code_range.txt)
tool_failure_message(scan_parked_code_range "counts_moving\\.txt: the parked CDR code 64 is outside 0 to 63"
    scan --table table_wrapped.txt --counts counts_moving.txt --cdr-code 64)

# s_ck and sq_ck swapped: column 5 is read, but column 7 is out of place too
tool_failure_message(scan_swapped_columns "table_scan_swapped\\.txt: column 5 at code 0 lies [0-9.-]+ ps from its place"
    scan --table table_scan_swapped.txt --column 5 --cdr-column 1 --counts counts_moving.txt)
tool_failure_message(scan_swapped_cdr_table "lane_phase_swapped\\.txt: column 3 at code 0 lies"
    scan --table lane_phase.txt --cdr-table lane_phase_swapped.txt --counts counts_moving.txt)
tool_failure_message(scan_ragged_table "table_ragged\\.txt:4: has 2 columns, not 3"
    scan --table table_ragged.txt --counts counts_moving.txt)
