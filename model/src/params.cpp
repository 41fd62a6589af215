// Parameter file reader: `key = value ...` a line, `#` to the end of a line is a comment.
// Every key that the command needs (Need) must appear once with its exact count of finite numbers
// (a per-band key of a step file may hold '-' for a band not run); the keys of format 2 (the
// ring's DAC axis, the band switching time) only with `params_format = 2`, and then all of them.
#include <algorithm>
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

// the keys of format 2, read into `format2` (params_format) and p
std::vector<Field> fields2(Params& p, double* format2) {
    return {
        {"params_format", 1, format2},
        {"dac_dc_table", kCodes, p.dac_dc_table.data()},
        {"dac_ring_band", 1, &p.dac_ring_band},
        {"dac_ring_codes", kRingCodes, p.dac_ring_codes.data()},
        {"dac_ring_hz", kRingCodes, p.dac_ring_hz.data()},
        {"band_delay_s", 1, &p.band_delay_s},
        {"band_tau_s", 1, &p.band_tau_s},
    };
}

std::string trim(const std::string& s) {
    const auto a = s.find_first_not_of(" \t\r");
    if (a == std::string::npos) return "";
    return s.substr(a, s.find_last_not_of(" \t\r") - a + 1);
}

// The per-band keys: a step file may leave a band out of them ('-').
bool band_key(const std::string& key) {
    return key == "ring_f0_hz" || key == "ring_f128_hz" || key == "ring_f255_hz" || key == "kvp_hz_per_v" ||
           key == "kvp2_hz_per_v2";
}

// Reads `fs` from the file; other keys are errors. Returns each key's line and, in *last, the
// file's last line (the caller checks for missing keys); *dashed gets each per-band key (kBands
// values of band_key) that holds a '-' (a band not run: NaN), with its line. A '-' elsewhere is
// an error.
std::map<std::string, int> read_fields(const std::string& path, std::vector<Field>& fs, std::string* word, int* last,
                                       std::map<std::string, int>* dashed) {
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
            if (items[i] == "-") {
                if (!band_key(key))
                    fail(path, line, key, "value " + std::to_string(i + 1) + " is '-': only a per-band key may leave a band out");
                f->values[i] = std::nan("");
                (*dashed)[key] = line;
                continue;
            }
            const char* s = items[i].c_str();
            char* end = nullptr;
            errno = 0;
            const double v = std::strtod(s, &end);
            if (end == s || *end != '\0' || errno == ERANGE || !std::isfinite(v))
                fail(path, line, key, "value " + std::to_string(i + 1) + " '" + items[i] + "' is not a finite number");
            f->values[i] = v;
        }
    }
    *last = line;
    return seen;
}

// The parabola through (0, y0), (x1, y1), (1, y2): y = a + b·x + c·x²
struct Parabola {
    double a = 0, b = 0, c = 0;
    Parabola(double y0, double x1, double y1, double y2) {
        a = y0;
        c = (y1 - y0 - x1 * (y2 - y0)) / (x1 * x1 - x1);
        b = y2 - y0 - c;
    }
    double at(double x) const { return a + x * (b + c * x); }
};

// Format 2: the ring codes are whole, ascending, hold 0, 128 and 255, and the DAC axis meets the
// ring's frequency at each: Q(dac_table[code]) = dac_ring_hz within 1e-6 of it, Q the parabola
// through the ring's codes 0, 128 and 255 at x = 0, dac_dc_table[128], 1 (the bench's
// construction, benches/model.py ring_axis).
void check_format2(const Params& p, const std::map<std::string, int>& lines) {
    const std::string& path = p.file;
    const int lc = lines.at("dac_ring_codes"), lt = lines.at("dac_table");
    if (p.dac_ring_band != std::floor(p.dac_ring_band) || p.dac_ring_band < 0 || p.dac_ring_band >= kBands)
        fail(path, lines.at("dac_ring_band"), "dac_ring_band", "must be a band, 0..15");
    int i0 = -1, i128 = -1, i255 = -1;
    for (int i = 0; i < kRingCodes; ++i) {
        const double c = p.dac_ring_codes[i];
        if (c != std::floor(c) || c < 0 || c >= kCodes) fail(path, lc, "dac_ring_codes", "value " + std::to_string(i + 1) + " is not a code 0..255");
        if (i > 0 && !(c > p.dac_ring_codes[i - 1])) fail(path, lc, "dac_ring_codes", "not ascending at value " + std::to_string(i + 1));
        if (c == 0) i0 = i;
        if (c == 128) i128 = i;
        if (c == 255) i255 = i;
    }
    if (i0 < 0 || i128 < 0 || i255 < 0) fail(path, lc, "dac_ring_codes", "must hold codes 0, 128 and 255");
    for (int i = 0; i < kRingCodes; ++i)
        if (!(p.dac_ring_hz[i] > 0)) fail(path, lines.at("dac_ring_hz"), "dac_ring_hz", "must be positive");
    const double x128 = p.dac_dc_table[128];
    if (!(x128 > 0 && x128 < 1)) fail(path, lines.at("dac_dc_table"), "dac_dc_table", "code 128 must lie between 0 and 1");
    const Parabola q(p.dac_ring_hz[i0], x128, p.dac_ring_hz[i128], p.dac_ring_hz[i255]);
    for (int i = 0; i < kRingCodes; ++i) {
        const int c = int(p.dac_ring_codes[i]);
        const double f = q.at(p.dac_table[c]);
        if (!(std::fabs(f - p.dac_ring_hz[i]) <= 1e-6 * p.dac_ring_hz[i]))
            fail(path, lt, "dac_table", "code " + std::to_string(c) + " gives " + std::to_string(f * 1e-9) +
                 " GHz on the ring's parabola, dac_ring_hz has " + std::to_string(p.dac_ring_hz[i] * 1e-9) +
                 ": the DAC axis does not meet the ring's frequencies");
    }
    if (!(p.band_delay_s >= 0)) fail(path, lines.at("band_delay_s"), "band_delay_s", "must not be negative");
    if (!(p.band_tau_s >= 0)) fail(path, lines.at("band_tau_s"), "band_tau_s", "must not be negative");
}

}  // namespace

Params read_params(const std::string& path, Need need) {
    Params p;
    p.file = path;
    double format2 = 0;
    auto fs = fields(p);
    const std::size_t n1 = fs.size();
    for (const Field& f : fields2(p, &format2)) fs.push_back(f);
    int last = 0;
    std::map<std::string, int> dashed;
    const auto lines = read_fields(path, fs, &p.corner, &last, &dashed);
    // the keys this command may go without: the logic bench's alone (bench), or all but the step's
    static const std::vector<std::string> step_keys = {
        "corner", "vdd_v", "temp_c", "f_ref_hz", "ring_f0_hz", "ring_f128_hz", "ring_f255_hz", "dac_table",
        "kvp_hz_per_v", "kvp2_hz_per_v2", "div_delay_s", "icp_up_a", "icp_dn_a", "half_ratio", "pfd_delay_s",
        "pfd_reset_s", "pfd_skew_s", "r_ohm", "cr_f", "rref_ohm", "sabb_flip_s"};
    auto optional = [&](const std::string& key) {
        if (need == Need::bench) return key == "push_hz_per_v" || key == "drift_hz_per_c" || key == "sabb_sigma_s";
        if (need == Need::step)
            return std::find(step_keys.begin(), step_keys.end(), key) == step_keys.end();
        return false;
    };
    // format 1 (no params_format): the first format's keys, none of format 2's; format 2: all
    const bool two = lines.count("params_format") > 0;
    if (two && format2 != 2) fail(path, lines.at("params_format"), "params_format", "must be 2 (no key: format 1)");
    for (std::size_t i = 0; i < fs.size(); ++i) {
        if (i < n1 || two) {
            if (!lines.count(fs[i].key) && !(i < n1 && optional(fs[i].key)))
                fail(path, last, fs[i].key, "missing (end of file)");
        } else if (lines.count(fs[i].key)) {
            fail(path, lines.at(fs[i].key), fs[i].key, "a key of format 2: needs params_format = 2");
        }
    }
    if (need != Need::step)
        for (const auto& [key, line] : dashed)
            fail(path, line, key, "a band written '-' (not run): this command reads every band");
    p.format = two ? 2 : 1;
    if (!two) p.dac_dc_table = p.dac_table;
    // values that would make the model meaningless, named like a format error (a band not run
    // is left to the loop, which throws when it reaches it)
    auto positive = [&](const char* key, double v) {
        if (lines.count(key) && !std::isnan(v) && !(v > 0)) fail(path, lines.at(key), key, "must be positive");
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
    if (two) check_format2(p, lines);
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
