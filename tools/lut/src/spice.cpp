// ngspice runner and wrdata reader; see spice.hpp.
#include "spice.hpp"

#include <sys/wait.h>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>

namespace fs = std::filesystem;

namespace lut {

namespace {

std::string lower(std::string s) {
    for (char& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return s;
}

std::vector<std::string> split_ws(const std::string& line) {
    std::istringstream in(line);
    std::vector<std::string> out;
    std::string f;
    while (in >> f) out.push_back(f);
    return out;
}

bool parse_number(const std::string& s, double& v) {
    if (s.empty()) return false;
    char* end = nullptr;
    v = std::strtod(s.c_str(), &end);
    return end == s.c_str() + s.size() && std::isfinite(v);
}

// Runs a shell command; returns its exit status, or -1 when it did not exit normally.
int shell(const std::string& cmd) {
    int st = std::system(cmd.c_str());
    if (st == -1 || !WIFEXITED(st)) return -1;
    return WEXITSTATUS(st);
}

}  // namespace

const std::vector<double>& Data::col(const std::string& name) const {
    std::string want = lower(name);
    for (std::size_t k = 0; k < names.size(); ++k)
        if (lower(names[k]) == want) return cols[k];
    throw Error("ngspice output has no vector '" + name + "'");
}

Data parse_wrdata(const std::string& text, const std::string& what) {
    std::istringstream in(text);
    std::string line;
    Data d;
    std::size_t lineno = 0;
    while (std::getline(in, line)) {
        ++lineno;
        auto f = split_ws(line);
        if (f.empty()) continue;  // wrdata separates plots by blank lines; none are expected
        if (d.names.empty()) {
            double v;
            for (const auto& s : f)
                if (parse_number(s, v))
                    throw Error(what + ": line " + std::to_string(lineno) +
                                ": a number where the header of vector names belongs");
            d.names = f;
            d.cols.assign(f.size(), {});
            continue;
        }
        if (f.size() != d.names.size())
            throw Error(what + ": line " + std::to_string(lineno) + ": " +
                        std::to_string(f.size()) + " fields, header has " +
                        std::to_string(d.names.size()));
        for (std::size_t k = 0; k < f.size(); ++k) {
            double v;
            if (!parse_number(f[k], v))
                throw Error(what + ": line " + std::to_string(lineno) + ": '" + f[k] +
                            "' is not a finite number");
            d.cols[k].push_back(v);
        }
    }
    if (d.names.empty()) throw Error(what + ": empty, no header");
    if (d.rows() == 0) throw Error(what + ": header but no data rows");
    return d;
}

std::vector<std::string> log_failures(const std::string& log) {
    // Phrases with which ngspice 45 reports a failed parse, analysis or output. Model-card
    // warnings ("unrecognized parameter ... ignored") are not failures.
    static const char* bad[] = {"error",        "abort",        "timestep too small",
                                "singular",     "could not",    "cannot",
                                "no such file", "not found",    "failed",
                                "fatal",        "unknown",      "no convergence",
                                "too many iterations"};
    std::vector<std::string> out;
    std::istringstream in(log);
    std::string line;
    while (std::getline(in, line)) {
        std::string l = lower(line);
        for (const char* b : bad)
            if (l.find(b) != std::string::npos) {
                out.push_back(line);
                break;
            }
    }
    return out;
}

std::string read_file(const std::string& path) {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw Error("cannot read " + path);
    std::ostringstream s;
    s << in.rdbuf();
    return s.str();
}

void write_file(const std::string& path, const std::string& text) {
    std::ofstream out(path, std::ios::binary | std::ios::trunc);
    if (!out) throw Error("cannot write " + path);
    out << text;
    out.close();
    if (!out) throw Error("cannot write " + path);
}

std::string shell_quote(const std::string& s) {
    std::string q = "'";
    for (char c : s) q += (c == '\'') ? std::string("'\\''") : std::string(1, c);
    return q + "'";
}

std::string Runner::check_available() const {
    if (shell("timeout --version > /dev/null 2>&1") != 0)
        throw Error("coreutils' timeout cannot be run; it bounds each ngspice run");
    fs::create_directories(workdir);
    std::string vfile = workdir + "/ngspice_version.txt";
    int rc = shell(shell_quote(ngspice) + " -v > " + shell_quote(vfile) + " 2>&1");
    if (rc != 0)
        throw Error("ngspice cannot be run ('" + ngspice + " -v' exit status " +
                    std::to_string(rc) + (rc == 127 ? ": not found" : "") + ")");
    std::istringstream in(read_file(vfile));
    std::string line;
    while (std::getline(in, line)) {
        auto k = line.find("ngspice-");
        if (k != std::string::npos) return line.substr(k);
    }
    throw Error("'" + ngspice + " -v' printed no ngspice version");
}

std::string Runner::run(const std::string& name, const std::string& deck,
                        const std::vector<std::string>& outputs) const {
    fs::create_directories(workdir);
    write_file(workdir + "/.spiceinit",
               "* written by tools/lut: one thread, the kit's BSIM-CMG\n"
               "set num_threads=1\n"
               "osdi " + osdi + "\n");
    write_file(workdir + "/" + name + ".sp", deck);
    for (const auto& o : outputs) fs::remove(workdir + "/" + o);
    std::string logpath = workdir + "/" + name + ".log";
    fs::remove(logpath);
    std::string cmd = "cd " + shell_quote(workdir) + " && timeout " + std::to_string(timeout_s) +
                      " " + shell_quote(ngspice) + " -b " + shell_quote(name + ".sp") + " > " +
                      shell_quote(name + ".log") + " 2>&1";
    int rc = shell(cmd);
    std::string log = fs::exists(logpath) ? read_file(logpath) : std::string();
    auto bad = log_failures(log);
    if (rc != 0 || !bad.empty()) {
        std::string msg = "ngspice run '" + name + "' failed (exit status " + std::to_string(rc);
        if (rc == 124) msg += ": timed out after " + std::to_string(timeout_s) + " s";
        if (rc == 127) msg += ": ngspice not found";
        msg += "; log " + logpath + ")";
        for (std::size_t k = 0; k < bad.size() && k < 5; ++k) msg += "\n  " + bad[k];
        throw Error(msg);
    }
    for (const auto& o : outputs)
        if (!fs::exists(workdir + "/" + o))
            throw Error("ngspice run '" + name + "' wrote no " + o + " (log " + logpath + ")");
    return log;
}

}  // namespace lut
