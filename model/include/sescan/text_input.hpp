// ============================================================================
// text_input.hpp                 Strict readers for numeric text files
// ============================================================================
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace sescan {

// Thrown for a missing, empty or garbled input. The message names the file
// and, where there is one, the line.
class InputError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

struct TextLine {
    int number;
    std::vector<std::string> fields;
};

// Blank lines and lines starting with '#' are skipped. A file that cannot be
// opened, or holds no other line, is an InputError.
std::vector<TextLine> read_text_lines(const std::string& path);

[[noreturn]] void input_error(const std::string& path, int line, const std::string& reason);

double parse_number(const std::string& field, const std::string& path, int line);
long   parse_integer(const std::string& field, const std::string& path, int line);

}  // namespace sescan
