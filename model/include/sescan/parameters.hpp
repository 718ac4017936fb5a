// ============================================================================
// parameters.hpp                 Key = value parameter file of the model
// ============================================================================
#pragma once

#include <map>
#include <set>
#include <string>
#include <vector>

namespace sescan {

// Lines of "key = value", where the value is one or more fields. Blank lines
// and text after '#' are ignored. Keys are case sensitive and may appear
// once. Every getter throws an InputError naming the file and line.
class ParameterFile {
public:
    explicit ParameterFile(const std::string& path);

    const std::string& path() const { return path_; }
    bool has(const std::string& key) const { return entries_.count(key) != 0; }

    double number(const std::string& key);
    long integer(const std::string& key);
    std::vector<double> numbers(const std::string& key, std::size_t count);

    // A file name, taken relative to the parameter file's folder
    std::string file(const std::string& key);

    // Keys present but never read are an error, to catch misspelt keys.
    void check_all_read() const;

private:
    struct Entry {
        int line;
        std::vector<std::string> fields;
    };
    const Entry& entry(const std::string& key);

    std::string path_;
    std::string folder_;
    std::map<std::string, Entry> entries_;
    std::set<std::string> read_;
};

}  // namespace sescan
