// ParamFile: the model's parameters, one plain text file that a bench writes.
//
// Format: one `key = value` a line; `#` starts a comment; blank lines are skipped. Keys are
// lower case letters, digits and underscores, and carry their unit in the name (`_ps`,
// `_ghz`, `_ua`, ...). Values are decimal numbers (no units, no expressions). The file must
// hold every key that the model asks for, and nothing else: a missing key, a key given twice,
// a line without `=`, a value that is not a finite number, or a key that no block reads
// (checked by require_all_used once every block has read its keys) fails with a message that
// names the file, the line and the key. The model has no figure of its own that a bench
// measures: every such figure is a key of this file.
#pragma once

#include <map>
#include <set>
#include <stdexcept>
#include <string>

namespace pasco {

struct ParamError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

class ParamFile {
public:
    // Reads and checks the file's syntax; throws ParamError on any fault.
    static ParamFile load(const std::string& path);
    // The same from text in memory (tests); `name` stands in for the file's name in messages.
    static ParamFile parse(const std::string& text, const std::string& name);

    // The value of `key`; throws ParamError naming the key if it is missing.
    double get(const std::string& key) const;
    // The same, and the value must lie in [lo, hi].
    double get(const std::string& key, double lo, double hi) const;
    bool has(const std::string& key) const { return values_.count(key) != 0; }

    // Throws ParamError listing every key that no get() read (a misspelt or stray key).
    void require_all_used() const;
    // A copy with `key` set (tests and the bandwidth search override a key this way).
    ParamFile with(const std::string& key, double value) const;
    // A copy with every key that starts with `prefix` and ends with `suffix` multiplied by
    // `factor` (the bandwidth analysis's scaled rings: every band table at once); throws
    // ParamError if no key matches.
    ParamFile scaled(const std::string& prefix, const std::string& suffix, double factor) const;
    const std::string& name() const { return name_; }

private:
    std::string name_;
    std::map<std::string, double> values_;
    std::map<std::string, int> lines_;
    mutable std::set<std::string> used_;
};

// Text parsing shared with the scenario file: trims blanks at both ends.
std::string trim(const std::string& s);
// Parses a whole string as a finite double; false if it is not one.
bool parse_number(const std::string& s, double& out);

}  // namespace pasco
