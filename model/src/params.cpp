// Parameter file reader: `key = value ...` a line, `#` to the end of a line is a comment.
// Every key of doc/model.md must appear once with its exact count of finite numbers.
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>
#include <vector>

#include "luce/model.hpp"

namespace luce::model {
namespace {

struct Field {
    const char* key;
    std::size_t count;
    double* values;  // nullptr: a word (corner)
};

[[noreturn]] void fail(const std::string& file, int line, const std::string& key, const std::string& what) {
    std::ostringstream os;
    os << file << ":" << line << ": key '" << key << "': " << what;
    throw Error(os.str());
}

std::vector<Field> fields(Params& p) {
    return {
        {"corner", 1, nullptr},
        {"vdd_v", 1, &p.vdd_v},
        {"temp_c", 1, &p.temp_c},
        {"f_ref_hz", 1, &p.f_ref_hz},
        {"ring_f0_hz", kBands, p.ring_f0_hz.data()},
        {"ring_f128_hz", kBands, p.ring_f128_hz.data()},
        {"ring_f255_hz", kBands, p.ring_f255_hz.data()},
        {"dac_table", kCodes, p.dac_table.data()},
        {"kvp_hz_per_v", kBands, p.kvp_hz_per_v.data()},
        {"kvp2_hz_per_v2", kBands, p.kvp2_hz_per_v2.data()},
        {"push_hz_per_v", 1, &p.push_hz_per_v},
        {"drift_hz_per_c", 1, &p.drift_hz_per_c},
        {"div_delay_s", 1, &p.div_delay_s},
        {"icp_up_a", kTrims, p.icp_up_a.data()},
        {"icp_dn_a", kTrims, p.icp_dn_a.data()},
        {"half_ratio", 1, &p.half_ratio},
        {"pfd_delay_s", 1, &p.pfd_delay_s},
        {"pfd_reset_s", 1, &p.pfd_reset_s},
        {"pfd_skew_s", 1, &p.pfd_skew_s},
        {"r_ohm", 1, &p.r_ohm},
        {"cr_f", 1, &p.cr_f},
        {"rref_ohm", 1, &p.rref_ohm},
        {"sabb_flip_s", 1, &p.sabb_flip_s},
        {"sabb_sigma_s", 1, &p.sabb_sigma_s},
        {"ring_l1m_dbc", 1, &p.ring_l1m_dbc},
        {"ring_fc_hz", 1, &p.ring_fc_hz},
        {"vprop_noise_v2_hz", 1, &p.vprop_noise_v2_hz},
        {"cp_noise_a2_hz", 1, &p.cp_noise_a2_hz},
    };
}

std::string trim(const std::string& s) {
    const auto a = s.find_first_not_of(" \t\r");
    if (a == std::string::npos) return "";
    return s.substr(a, s.find_last_not_of(" \t\r") - a + 1);
}

// Reads `fs` from the file; other keys are errors. Returns each key's line.
std::map<std::string, int> read_fields(const std::string& path, std::vector<Field>& fs, std::string* word) {
    std::ifstream in(path);
    if (!in) throw Error(path + ": cannot open the parameter file");
    std::map<std::string, int> seen;  // key -> line
    std::string text;
    int line = 0;
    while (std::getline(in, text)) {
        ++line;
        const auto hash = text.find('#');
        if (hash != std::string::npos) text.erase(hash);
        text = trim(text);
        if (text.empty()) continue;
        const auto eq = text.find('=');
        if (eq == std::string::npos) fail(path, line, trim(text.substr(0, text.find_first_of(" \t"))), "no '=' on the line");
        const std::string key = trim(text.substr(0, eq));
        Field* f = nullptr;
        for (auto& c : fs)
            if (key == c.key) f = &c;
        if (!f) fail(path, line, key, "unknown key");
        if (seen.count(key)) fail(path, line, key, "repeated (first on line " + std::to_string(seen[key]) + ")");
        seen[key] = line;
        std::istringstream vs(text.substr(eq + 1));
        std::vector<std::string> items;
        for (std::string w; vs >> w;) items.push_back(w);
        if (items.size() != f->count)
            fail(path, line, key, std::to_string(items.size()) + " values, needs " + std::to_string(f->count));
        if (!f->values) {
            *word = items[0];
            continue;
        }
        for (std::size_t i = 0; i < items.size(); ++i) {
            const char* s = items[i].c_str();
            char* end = nullptr;
            errno = 0;
            const double v = std::strtod(s, &end);
            if (end == s || *end != '\0' || errno == ERANGE || !std::isfinite(v))
                fail(path, line, key, "value " + std::to_string(i + 1) + " '" + items[i] + "' is not a finite number");
            f->values[i] = v;
        }
    }
    for (const auto& c : fs)
        if (!seen.count(c.key)) fail(path, line, c.key, "missing (end of file)");
    return seen;
}

}  // namespace

Params read_params(const std::string& path) {
    Params p;
    p.file = path;
    auto fs = fields(p);
    const auto lines = read_fields(path, fs, &p.corner);
    // values that would make the model meaningless, named like a format error
    auto positive = [&](const char* key, double v) {
        if (!(v > 0)) fail(path, lines.at(key), key, "must be positive");
    };
    positive("f_ref_hz", p.f_ref_hz);
    positive("r_ohm", p.r_ohm);
    positive("cr_f", p.cr_f);
    positive("half_ratio", p.half_ratio);
    for (int b = 0; b < kBands; ++b) {
        positive("ring_f0_hz", p.ring_f0_hz[b]);
        positive("ring_f255_hz", p.ring_f255_hz[b]);
    }
    if (!(p.dac_table[128] > 0 && p.dac_table[128] < 1)) fail(path, lines.at("dac_table"), "dac_table", "code 128 must lie between 0 and 1");
    return p;
}

DacTable read_dac_table(const std::string& path) {
    // the line `dac_table = v0 ... v255` (other keys are the writer's and ignored here), or, with
    // no such key, a file of exactly 256 numbers
    std::ifstream in(path);
    if (!in) throw Error(path + ": cannot open the DAC table");
    std::vector<std::string> keyed, bare;
    int key_line = 0, line = 0;
    for (std::string text; std::getline(in, text);) {
        ++line;
        const auto hash = text.find('#');
        if (hash != std::string::npos) text.erase(hash);
        const auto eq = text.find('=');
        std::istringstream vs(eq == std::string::npos ? text : text.substr(eq + 1));
        std::vector<std::string> items;
        for (std::string w; vs >> w;) items.push_back(w);
        if (eq == std::string::npos) {
            bare.insert(bare.end(), items.begin(), items.end());
        } else if (trim(text.substr(0, eq)) == "dac_table") {
            if (key_line) fail(path, line, "dac_table", "repeated (first on line " + std::to_string(key_line) + ")");
            key_line = line;
            keyed = items;
        }
    }
    const auto& items = key_line ? keyed : bare;
    const int at = key_line ? key_line : line;
    if (items.size() != std::size_t(kCodes))
        fail(path, at, "dac_table", std::to_string(items.size()) + " values, needs 256");
    DacTable t{};
    for (int i = 0; i < kCodes; ++i) {
        const char* s = items[i].c_str();
        char* end = nullptr;
        errno = 0;
        const double v = std::strtod(s, &end);
        if (end == s || *end != '\0' || errno == ERANGE || !std::isfinite(v))
            fail(path, at, "dac_table", "value " + std::to_string(i + 1) + " '" + items[i] + "' is not a finite number");
        t[i] = v;
    }
    return t;
}

}  // namespace luce::model
