// ============================================================================
// text_input.cpp                 Strict readers for numeric text files
// ============================================================================
#include "sescan/text_input.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace sescan {

void input_error(const std::string& path, int line, const std::string& reason)
{
    std::ostringstream message;
    message << path;
    if (line > 0)
        message << ":" << line;
    message << ": " << reason;
    throw InputError(message.str());
}

std::vector<TextLine> read_text_lines(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        input_error(path, 0, "cannot be opened");

    std::vector<TextLine> lines;
    std::string text;
    int number = 0;
    while (std::getline(file, text)) {
        ++number;
        std::istringstream stream(text);
        TextLine line{number, {}};
        std::string field;
        while (stream >> field)
            line.fields.push_back(field);
        if (line.fields.empty() || line.fields.front()[0] == '#')
            continue;
        lines.push_back(line);
    }
    if (file.bad())
        input_error(path, number, "read failed");
    if (lines.empty())
        input_error(path, 0, "holds no data");
    return lines;
}

double parse_number(const std::string& field, const std::string& path, int line)
{
    const char* begin = field.c_str();
    char* end = nullptr;
    errno = 0;
    double value = std::strtod(begin, &end);
    if (end == begin || *end != '\0')
        input_error(path, line, "'" + field + "' is not a number");
    if (errno == ERANGE || !std::isfinite(value))
        input_error(path, line, "'" + field + "' is out of range");
    return value;
}

long parse_integer(const std::string& field, const std::string& path, int line)
{
    const char* begin = field.c_str();
    char* end = nullptr;
    errno = 0;
    long value = std::strtol(begin, &end, 10);
    if (end == begin || *end != '\0')
        input_error(path, line, "'" + field + "' is not an integer");
    if (errno == ERANGE)
        input_error(path, line, "'" + field + "' is out of range");
    return value;
}

}  // namespace sescan
