# ============================================================================
# expect_failure.cmake           Tool run that must fail without figures
# ============================================================================
string(REPLACE "|" ";" arguments "${ARGUMENTS}")
execute_process(COMMAND ${TOOL} ${arguments}
                RESULT_VARIABLE status
                OUTPUT_VARIABLE output
                ERROR_VARIABLE error)

if(status EQUAL 0)
    message(FATAL_ERROR "exited 0 on a bad input\n${output}")
endif()
if(output MATCHES "[A-Za-z_]+ = ")
    message(FATAL_ERROR "printed a figure on a bad input\n${output}")
endif()
if(error STREQUAL "")
    message(FATAL_ERROR "failed without a message")
endif()
if(DEFINED MESSAGE AND NOT error MATCHES "${MESSAGE}")
    message(FATAL_ERROR "failed with another message than '${MESSAGE}'\n${error}")
endif()
message(STATUS "failed as expected: ${error}")
