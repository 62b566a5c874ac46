#include "params.h"

#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace pasco {

std::string trim(const std::string& s) {
    size_t a = 0, b = s.size();
    while (a < b && std::isspace(static_cast<unsigned char>(s[a]))) ++a;
    while (b > a && std::isspace(static_cast<unsigned char>(s[b - 1]))) --b;
    return s.substr(a, b - a);
}

bool parse_number(const std::string& s, double& out) {
    if (s.empty()) return false;
    const char* p = s.c_str();
    char* end = nullptr;
    errno = 0;
    double v = std::strtod(p, &end);
    if (end == p || *end != '\0' || errno == ERANGE || !std::isfinite(v)) return false;
    out = v;
    return true;
}

static bool valid_key(const std::string& k) {
    if (k.empty()) return false;
    for (char c : k)
        if (!(std::islower(static_cast<unsigned char>(c)) || std::isdigit(static_cast<unsigned char>(c)) || c == '_'))
            return false;
    return std::islower(static_cast<unsigned char>(k[0])) != 0;
}

ParamFile ParamFile::load(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw ParamError("parameter file " + path + ": cannot be opened");
    std::stringstream ss;
    ss << in.rdbuf();
    if (in.bad()) throw ParamError("parameter file " + path + ": read error");
    return parse(ss.str(), path);
}

ParamFile ParamFile::parse(const std::string& text, const std::string& name) {
    ParamFile p;
    p.name_ = name;
    std::istringstream in(text);
    std::string line;
    int no = 0;
    while (std::getline(in, line)) {
        ++no;
        std::string body = line.substr(0, line.find('#'));
        body = trim(body);
        if (body.empty()) continue;
        size_t eq = body.find('=');
        std::string where = "parameter file " + name + ", line " + std::to_string(no);
        if (eq == std::string::npos) throw ParamError(where + ": no '=' in \"" + body + "\"");
        std::string key = trim(body.substr(0, eq));
        std::string val = trim(body.substr(eq + 1));
        if (!valid_key(key)) throw ParamError(where + ": \"" + key + "\" is not a key (lower case, digits, '_')");
        double v;
        if (!parse_number(val, v)) throw ParamError(where + ": " + key + " = \"" + val + "\" is not a finite number");
        if (p.values_.count(key))
            throw ParamError(where + ": " + key + " is given twice (first on line " + std::to_string(p.lines_[key]) + ")");
        p.values_[key] = v;
        p.lines_[key] = no;
    }
    if (p.values_.empty()) throw ParamError("parameter file " + name + ": holds no parameter");
    return p;
}

double ParamFile::get(const std::string& key) const {
    auto it = values_.find(key);
    if (it == values_.end()) throw ParamError("parameter file " + name_ + ": missing key " + key);
    used_.insert(key);
    return it->second;
}

double ParamFile::get(const std::string& key, double lo, double hi) const {
    double v = get(key);
    if (v < lo || v > hi) {
        std::ostringstream m;
        m << "parameter file " << name_ << ", line " << lines_.at(key) << ": " << key << " = " << v
          << " is outside [" << lo << ", " << hi << "]";
        throw ParamError(m.str());
    }
    return v;
}

void ParamFile::require_all_used() const {
    std::string stray;
    for (const auto& kv : values_)
        if (!used_.count(kv.first)) stray += (stray.empty() ? "" : ", ") + kv.first + " (line " + std::to_string(lines_.at(kv.first)) + ")";
    if (!stray.empty()) throw ParamError("parameter file " + name_ + ": keys that no block reads: " + stray);
}

ParamFile ParamFile::with(const std::string& key, double value) const {
    ParamFile p = *this;
    p.values_[key] = value;
    if (!p.lines_.count(key)) p.lines_[key] = 0;
    p.used_.clear();
    return p;
}

ParamFile ParamFile::scaled(const std::string& prefix, const std::string& suffix, double factor) const {
    ParamFile p = *this;
    int n = 0;
    for (auto& kv : p.values_) {
        const std::string& k = kv.first;
        if (k.size() >= prefix.size() + suffix.size() && k.compare(0, prefix.size(), prefix) == 0 &&
            k.compare(k.size() - suffix.size(), suffix.size(), suffix) == 0) {
            kv.second *= factor;
            ++n;
        }
    }
    if (n == 0) throw ParamError(name_ + ": no key " + prefix + "..." + suffix + " to scale");
    p.used_.clear();
    return p;
}

}  // namespace pasco
