// ============================================================================
// arguments.hpp                  Command-line options of the model tools
// ============================================================================
#pragma once

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <map>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

namespace tool {

class UsageError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// ----------------------------------------------------------------------------
// Arguments
// ----------------------------------------------------------------------------

class Arguments {
public:
    Arguments(int argc, char** argv, const std::set<std::string>& valued, const std::set<std::string>& flags)
    {
        for (int i = 2; i < argc; ++i) {
            std::string word = argv[i];
            if (word.rfind("--", 0) != 0) {
                positional_.push_back(word);
                continue;
            }
            std::string name = word.substr(2);
            if (flags.count(name)) {
                values_[name] = "1";
            } else if (valued.count(name)) {
                if (i + 1 >= argc)
                    throw UsageError("--" + name + " needs a value");
                if (!values_.emplace(name, argv[++i]).second)
                    throw UsageError("--" + name + " is given twice");
            } else {
                throw UsageError("unknown option --" + name);
            }
        }
    }

    bool has(const std::string& name) const { return values_.count(name) != 0; }

    const std::vector<std::string>& positional() const { return positional_; }

    std::string text(const std::string& name) const
    {
        auto found = values_.find(name);
        if (found == values_.end())
            throw UsageError("--" + name + " is required");
        return found->second;
    }

    double number(const std::string& name) const
    {
        std::string field = text(name);
        char* end = nullptr;
        errno = 0;
        double value = std::strtod(field.c_str(), &end);
        if (end == field.c_str() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
            throw UsageError("--" + name + " '" + field + "' is not a number");
        return value;
    }

    double number(const std::string& name, double fallback) const { return has(name) ? number(name) : fallback; }

    long integer(const std::string& name) const
    {
        std::string field = text(name);
        char* end = nullptr;
        errno = 0;
        long value = std::strtol(field.c_str(), &end, 10);
        if (end == field.c_str() || *end != '\0' || errno == ERANGE)
            throw UsageError("--" + name + " '" + field + "' is not an integer");
        return value;
    }

    long integer(const std::string& name, long fallback) const { return has(name) ? integer(name) : fallback; }

private:
    std::map<std::string, std::string> values_;
    std::vector<std::string> positional_;
};

}  // namespace tool
