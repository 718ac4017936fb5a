// ============================================================================
// parameters.cpp                 Key = value parameter file of the model
// ============================================================================
#include "sescan/parameters.hpp"

#include "sescan/text_input.hpp"

#include <fstream>
#include <sstream>

namespace sescan {

ParameterFile::ParameterFile(const std::string& path) : path_(path)
{
    std::size_t slash = path.find_last_of('/');
    folder_ = slash == std::string::npos ? std::string() : path.substr(0, slash + 1);

    std::ifstream stream(path);
    if (!stream)
        input_error(path, 0, "cannot be opened");

    std::string text;
    int number = 0;
    while (std::getline(stream, text)) {
        ++number;
        std::size_t hash = text.find('#');
        if (hash != std::string::npos)
            text.erase(hash);
        if (text.find_first_not_of(" \t\r") == std::string::npos)
            continue;

        std::size_t equals = text.find('=');
        if (equals == std::string::npos)
            input_error(path, number, "is not 'key = value'");
        std::istringstream key_stream(text.substr(0, equals));
        std::string key, extra;
        key_stream >> key;
        if (key.empty() || (key_stream >> extra))
            input_error(path, number, "needs exactly one key before '='");

        Entry entry{number, {}};
        std::istringstream value_stream(text.substr(equals + 1));
        std::string field;
        while (value_stream >> field)
            entry.fields.push_back(field);
        if (entry.fields.empty())
            input_error(path, number, "key '" + key + "' has no value");
        if (!entries_.emplace(key, entry).second)
            input_error(path, number, "key '" + key + "' is given twice");
    }
    if (stream.bad())
        input_error(path, number, "read failed");
    if (entries_.empty())
        input_error(path, 0, "holds no parameter");
}

const ParameterFile::Entry& ParameterFile::entry(const std::string& key)
{
    auto found = entries_.find(key);
    if (found == entries_.end())
        input_error(path_, 0, "key '" + key + "' is missing");
    read_.insert(key);
    return found->second;
}

double ParameterFile::number(const std::string& key)
{
    return numbers(key, 1).front();
}

long ParameterFile::integer(const std::string& key)
{
    const Entry& found = entry(key);
    if (found.fields.size() != 1)
        input_error(path_, found.line, "key '" + key + "' needs one integer");
    return parse_integer(found.fields.front(), path_, found.line);
}

std::vector<double> ParameterFile::numbers(const std::string& key, std::size_t count)
{
    const Entry& found = entry(key);
    if (found.fields.size() != count)
        input_error(path_, found.line, "key '" + key + "' needs " + std::to_string(count) + " number(s), has " +
                                           std::to_string(found.fields.size()));
    std::vector<double> values;
    for (const std::string& field : found.fields)
        values.push_back(parse_number(field, path_, found.line));
    return values;
}

std::string ParameterFile::file(const std::string& key)
{
    const Entry& found = entry(key);
    if (found.fields.size() != 1)
        input_error(path_, found.line, "key '" + key + "' needs one file name");
    const std::string& name = found.fields.front();
    return name.front() == '/' ? name : folder_ + name;
}

void ParameterFile::check_all_read() const
{
    for (const auto& [key, found] : entries_)
        if (!read_.count(key))
            input_error(path_, found.line, "unknown key '" + key + "'");
}

}  // namespace sescan
