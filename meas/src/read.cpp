// Readers for ngspice's raw files (ASCII and binary) and wrdata text columns.
// Raw file layout (ngspice 45, `write`): header lines "Key: value" (Title, Date, Plotname, Flags,
// No. Variables, No. Points, optional Dimensions/Command/Option), then "Variables:" and one line
// per vector "<index> <name> <type>", then "Values:" (per point: index, then one number per
// vector, whitespace separated) or "Binary:" (per point: one little-endian double per vector).
// Several plots may follow one another; the first whose scale is time is read.
#include "luce/meas.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdint>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <sstream>

namespace luce::meas {
namespace {

std::string lower(std::string s) {
    for (char& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return s;
}

std::string trim(const std::string& s) {
    std::size_t a = 0, b = s.size();
    while (a < b && std::isspace(static_cast<unsigned char>(s[a]))) ++a;
    while (b > a && std::isspace(static_cast<unsigned char>(s[b - 1]))) --b;
    return s.substr(a, b - a);
}

std::vector<std::string> split_ws(const std::string& s) {
    std::vector<std::string> out;
    std::istringstream is(s);
    std::string tok;
    while (is >> tok) out.push_back(tok);
    return out;
}

// Strict number: the whole token, finite.
bool parse_double(const std::string& tok, double& x) {
    if (tok.empty()) return false;
    char* end = nullptr;
    x = std::strtod(tok.c_str(), &end);
    return end == tok.c_str() + tok.size() && std::isfinite(x);
}

bool parse_count(const std::string& tok, long& n) {
    if (tok.empty() || tok.size() > 12) return false;
    for (char c : tok)
        if (!std::isdigit(static_cast<unsigned char>(c))) return false;
    n = std::strtol(tok.c_str(), nullptr, 10);
    return true;
}

// Candidate spellings a requested name may take in a file (lower case).
std::vector<std::string> aliases(const std::string& name) {
    std::string n = lower(trim(name));
    std::vector<std::string> out{n};
    const bool paren = n.find('(') != std::string::npos;
    if (!paren) out.push_back("v(" + n + ")");
    if (n.size() > 3 && n.compare(0, 2, "i(") == 0 && n.back() == ')')
        out.push_back(n.substr(2, n.size() - 3) + "#branch");
    const std::string br = "#branch";
    if (n.size() > br.size() && n.compare(n.size() - br.size(), br.size(), br) == 0)
        out.push_back("i(" + n.substr(0, n.size() - br.size()) + ")");
    return out;
}

// Index in `names` of `want`: an exact match (any case) first, then the aliases. npos if absent.
std::size_t find_name(const std::vector<std::string>& names, const std::string& want) {
    for (const std::string& a : aliases(want))
        for (std::size_t k = 0; k < names.size(); ++k)
            if (lower(names[k]) == a) return k;
    return std::string::npos;
}

[[noreturn]] void missing(const std::string& label, const std::string& want,
                          const std::vector<std::string>& names) {
    std::string msg = label + ": no vector '" + want + "'; present:";
    std::size_t shown = 0;
    for (const std::string& n : names) {
        if (++shown > 24) {
            msg += " ...";
            break;
        }
        msg += " " + n;
    }
    throw Error(msg);
}

// Map wanted names to vector indices (all when wanted is empty).
std::vector<std::size_t> select(const std::string& label, const std::vector<std::string>& names,
                                const std::vector<std::string>& wanted) {
    std::vector<std::size_t> idx;
    if (wanted.empty()) {
        for (std::size_t k = 0; k < names.size(); ++k) idx.push_back(k);
        return idx;
    }
    for (const std::string& w : wanted) {
        std::size_t k = find_name(names, w);
        if (k == std::string::npos) missing(label, w, names);
        idx.push_back(k);
    }
    return idx;
}

void check_time(const std::string& label, const std::vector<double>& t) {
    if (t.size() < 2) throw Error(label + ": fewer than two time points");
    for (std::size_t k = 1; k < t.size(); ++k)
        if (!(t[k] >= t[k - 1]))
            throw Error(label + ": time goes backwards at point " + std::to_string(k) + " (garbled data)");
}

// Whitespace tokens from a stream, buffered.
class Tokens {
public:
    explicit Tokens(std::istream& in) : in_(in), buf_(1 << 20) {}
    bool next(std::string& tok) {
        tok.clear();
        for (;;) {
            if (pos_ == len_ && !fill()) return !tok.empty();
            char c = buf_[pos_];
            if (std::isspace(static_cast<unsigned char>(c))) {
                ++pos_;
                if (!tok.empty()) return true;
            } else {
                tok.push_back(c);
                ++pos_;
            }
        }
    }
    // Give back the unread part of the buffer (for a following plot's header).
    std::string rest_of_buffer() const { return std::string(buf_.data() + pos_, len_ - pos_); }

private:
    bool fill() {
        in_.read(buf_.data(), static_cast<std::streamsize>(buf_.size()));
        len_ = static_cast<std::size_t>(in_.gcount());
        pos_ = 0;
        return len_ > 0;
    }
    std::istream& in_;
    std::vector<char> buf_;
    std::size_t pos_ = 0, len_ = 0;
};

struct Header {
    std::string plotname, flags;
    long nvars = -1, npoints = -1;
    std::vector<std::string> names, types;
    bool binary = false;
};

// Reads one plot's header. Returns false at a clean end of input (nothing but whitespace).
bool read_header(std::istream& in, const std::string& label, Header& h) {
    std::string line;
    bool started = false;
    long lineno = 0;
    while (std::getline(in, line)) {
        ++lineno;
        if (!line.empty() && line.back() == '\r') line.pop_back();
        std::string tl = trim(line);
        if (tl.empty()) continue;
        if (!started && tl.compare(0, 6, "Title:") != 0)
            throw Error(label + ": not an ngspice raw file (expected 'Title:', read '" + tl.substr(0, 40) + "')");
        started = true;
        std::size_t colon = tl.find(':');
        if (colon == std::string::npos)
            throw Error(label + ": garbled header line '" + tl.substr(0, 60) + "'");
        std::string key = lower(trim(tl.substr(0, colon)));
        std::string val = trim(tl.substr(colon + 1));
        if (key == "plotname") {
            h.plotname = val;
        } else if (key == "flags") {
            h.flags = lower(val);
        } else if (key == "no. variables") {
            if (!parse_count(val, h.nvars)) throw Error(label + ": garbled 'No. Variables: " + val + "'");
        } else if (key == "no. points") {
            if (!parse_count(val, h.npoints)) throw Error(label + ": garbled 'No. Points: " + val + "'");
        } else if (key == "variables") {
            if (h.nvars < 1) throw Error(label + ": 'Variables:' before a valid 'No. Variables:'");
            std::vector<std::string> first = split_ws(val);  // some writers put the first on this line
            for (long k = 0; k < h.nvars; ++k) {
                std::vector<std::string> f;
                if (k == 0 && !first.empty()) {
                    f = first;
                } else {
                    if (!std::getline(in, line)) throw Error(label + ": truncated in the variable list");
                    f = split_ws(line);
                }
                long idx = -1;
                if (f.size() < 3 || !parse_count(f[0], idx) || idx != k)
                    throw Error(label + ": garbled variable line " + std::to_string(k) + " '" + trim(line) + "'");
                h.names.push_back(f[1]);
                h.types.push_back(lower(f[2]));
            }
            if (!std::getline(in, line)) throw Error(label + ": truncated after the variable list");
            if (!line.empty() && line.back() == '\r') line.pop_back();
            std::string d = trim(line);
            if (d == "Values:") h.binary = false;
            else if (d == "Binary:") h.binary = true;
            else throw Error(label + ": expected 'Values:' or 'Binary:', read '" + d.substr(0, 40) + "'");
            if (h.npoints < 0) throw Error(label + ": no 'No. Points:' line");
            if (h.flags.find("complex") != std::string::npos)
                throw Error(label + ": complex data (an AC plot?); only real transient data is read");
            if (h.flags.find("real") == std::string::npos)
                throw Error(label + ": flags '" + h.flags + "' are not 'real'");
            return true;
        } else if (key == "title" || key == "date" || key == "command" || key == "option" ||
                   key == "dimensions") {
            // kept for nothing
        } else {
            throw Error(label + ": unknown header line '" + tl.substr(0, 60) + "'");
        }
    }
    if (started) throw Error(label + ": truncated header (no 'Variables:')");
    return false;
}

}  // namespace

namespace {

// Reads plots until the first transient one; `seen` plots came before this stream's start.
Trace read_plots(std::istream& in, const std::string& label, const std::vector<std::string>& wanted, int seen) {
    for (int plot = seen;; ++plot) {
        Header h;
        if (!read_header(in, label, h)) {
            if (plot == 0) throw Error(label + ": empty file");
            throw Error(label + ": no transient plot (no plot whose scale is time)");
        }
        const bool transient = lower(h.names[0]) == "time";
        const std::size_t nv = static_cast<std::size_t>(h.nvars);
        const std::size_t np = static_cast<std::size_t>(h.npoints);
        Trace tr;
        tr.source = label;
        tr.plotname = h.plotname;
        std::vector<std::string> vnames(h.names.begin() + 1, h.names.end());
        std::vector<std::size_t> keep;  // indices into the file's columns (1-based: column 0 is time)
        if (transient) {
            if (nv < 2) throw Error(label + ": a time scale and no vector");
            for (std::size_t k : select(label, vnames, wanted)) keep.push_back(k + 1);
            for (std::size_t c : keep) tr.names.push_back(h.names[c]);
            tr.values.assign(keep.size(), {});
            const std::size_t guess = std::min<std::size_t>(np, 1u << 22);  // a garbled count grows as read
            tr.time.reserve(guess);
            for (auto& v : tr.values) v.reserve(guess);
        }
        std::vector<double> row(nv);
        if (h.binary) {
            const std::uint16_t one = 1;
            char low = 0;
            std::memcpy(&low, &one, 1);
            if (low != 1) throw Error(label + ": binary raw files are read on little-endian hosts only");
            const std::size_t rows_per_chunk = std::max<std::size_t>(1, (std::size_t{1} << 22) / (nv * sizeof(double)));
            std::vector<char> chunk(rows_per_chunk * nv * sizeof(double));
            std::size_t done = 0;
            while (done < np) {
                std::size_t n = std::min(rows_per_chunk, np - done);
                in.read(chunk.data(), static_cast<std::streamsize>(n * nv * sizeof(double)));
                std::size_t got = static_cast<std::size_t>(in.gcount());
                if (got != n * nv * sizeof(double))
                    throw Error(label + ": truncated binary data: " + std::to_string(done + got / (nv * sizeof(double))) +
                                " of " + std::to_string(np) + " points");
                for (std::size_t r = 0; r < n; ++r) {
                    std::memcpy(row.data(), chunk.data() + r * nv * sizeof(double), nv * sizeof(double));
                    for (std::size_t c = 0; c < nv; ++c)
                        if (!std::isfinite(row[c]))
                            throw Error(label + ": non-finite value at point " + std::to_string(done + r) +
                                        ", vector " + h.names[c] + " (garbled data)");
                    if (transient) {
                        tr.time.push_back(row[0]);
                        for (std::size_t k = 0; k < keep.size(); ++k) tr.values[k].push_back(row[keep[k]]);
                    }
                }
                done += n;
            }
        } else {
            // ASCII: read exactly np points token by token, then hand the rest back to the stream.
            Tokens tok(in);
            std::string s;
            for (std::size_t p = 0; p < np; ++p) {
                long idx = -1;
                if (!tok.next(s))
                    throw Error(label + ": truncated ASCII data: " + std::to_string(p) + " of " + std::to_string(np) + " points");
                if (!parse_count(s, idx) || static_cast<std::size_t>(idx) != p)
                    throw Error(label + ": garbled ASCII data: expected point index " + std::to_string(p) + ", read '" + s.substr(0, 30) + "'");
                for (std::size_t c = 0; c < nv; ++c) {
                    if (!tok.next(s))
                        throw Error(label + ": truncated ASCII data in point " + std::to_string(p) + " of " + std::to_string(np));
                    if (!parse_double(s, row[c]))
                        throw Error(label + ": garbled number '" + s.substr(0, 30) + "' at point " + std::to_string(p) + ", vector " + h.names[c]);
                }
                if (transient) {
                    tr.time.push_back(row[0]);
                    for (std::size_t k = 0; k < keep.size(); ++k) tr.values[k].push_back(row[keep[k]]);
                }
            }
            // Whatever follows must be another plot's header or nothing.
            std::string rest = tok.rest_of_buffer();
            std::string more;
            {
                std::ostringstream os;
                os << rest << in.rdbuf();
                more = os.str();
            }
            std::string mt = trim(more);
            if (!mt.empty() && mt.compare(0, 6, "Title:") != 0)
                throw Error(label + ": data after the " + std::to_string(np) + " points of 'No. Points' (garbled, or a wrong count): '" + mt.substr(0, 30) + "'");
            if (transient) {
                check_time(label, tr.time);
                return tr;
            }
            std::istringstream next(more);
            return read_plots(next, label, wanted, plot + 1);  // a later plot
        }
        if (transient) {
            // Anything after the data must be another plot (ignored) or nothing.
            std::string tail(6, '\0');
            in.read(&tail[0], 6);
            std::size_t got = static_cast<std::size_t>(in.gcount());
            tail.resize(got);
            if (got > 0 && tail != std::string("Title:").substr(0, got) && !trim(tail).empty())
                throw Error(label + ": data after the " + std::to_string(np) + " points of 'No. Points' (garbled, or a wrong count)");
            check_time(label, tr.time);
            return tr;
        }
    }
}

}  // namespace

Trace read_raw(std::istream& in, const std::string& label, const std::vector<std::string>& wanted) {
    return read_plots(in, label, wanted, 0);
}

Trace read_raw(const std::string& path, const std::vector<std::string>& wanted) {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw Error(path + ": cannot open");
    return read_raw(in, path, wanted);
}

Trace read_wrdata(std::istream& in, const std::string& label, const std::vector<std::string>& wanted) {
    std::vector<std::string> header;
    std::vector<std::vector<double>> cols;
    std::string line;
    long lineno = 0;
    bool data_seen = false, gap = false;
    while (std::getline(in, line)) {
        ++lineno;
        std::vector<std::string> f = split_ws(line);
        if (f.empty()) {
            if (data_seen) gap = true;
            continue;
        }
        double x;
        if (!data_seen && header.empty() && !parse_double(f[0], x)) {
            header = f;  // wr_vecnames
            continue;
        }
        if (gap) throw Error(label + ": several data blocks (a sweep?) at line " + std::to_string(lineno));
        if (cols.empty()) {
            if (f.size() < 2) throw Error(label + ": line " + std::to_string(lineno) + " has fewer than two columns");
            cols.assign(f.size(), {});
        }
        if (f.size() != cols.size())
            throw Error(label + ": line " + std::to_string(lineno) + " has " + std::to_string(f.size()) +
                        " columns, not " + std::to_string(cols.size()) + " (truncated or garbled)");
        for (std::size_t c = 0; c < f.size(); ++c) {
            if (!parse_double(f[c], x))
                throw Error(label + ": garbled number '" + f[c].substr(0, 30) + "' at line " + std::to_string(lineno));
            cols[c].push_back(x);
        }
        data_seen = true;
    }
    if (!data_seen) throw Error(label + ": no data");
    if (!header.empty() && header.size() != cols.size())
        throw Error(label + ": " + std::to_string(header.size()) + " names for " + std::to_string(cols.size()) + " columns");
    // Layout: pairs (time value time value ...) or one time column (wr_singlescale).
    bool pairs;
    if (!header.empty()) {
        std::size_t ntime = 0;
        for (const std::string& n : header) ntime += lower(n) == "time";
        pairs = ntime > 1 || cols.size() == 2;
        if (lower(header[0]) != "time") throw Error(label + ": first column is '" + header[0] + "', not time");
    } else {
        pairs = cols.size() % 2 == 0;
        for (std::size_t c = 2; pairs && c < cols.size(); c += 2) pairs = cols[c] == cols[0];
    }
    Trace tr;
    tr.source = label;
    tr.time = cols[0];
    std::vector<std::size_t> vcols;
    if (pairs) {
        if (cols.size() % 2 != 0) throw Error(label + ": odd column count for (time value) pairs");
        for (std::size_t c = 1; c < cols.size(); c += 2) {
            if (cols[c - 1] != cols[0]) throw Error(label + ": time columns differ (garbled data)");
            vcols.push_back(c);
        }
    } else {
        for (std::size_t c = 1; c < cols.size(); ++c) vcols.push_back(c);
    }
    std::vector<std::string> names;
    for (std::size_t k = 0; k < vcols.size(); ++k)
        names.push_back(header.empty() ? std::to_string(k + 1) : header[vcols[k]]);
    std::vector<std::size_t> idx;
    if (wanted.empty()) {
        for (std::size_t k = 0; k < names.size(); ++k) idx.push_back(k);
    } else {
        for (const std::string& w : wanted) {
            std::size_t k = find_name(names, w);
            long num = 0;
            if (k == std::string::npos && parse_count(trim(w), num) && num >= 1 &&
                static_cast<std::size_t>(num) <= names.size())
                k = static_cast<std::size_t>(num - 1);
            if (k == std::string::npos) missing(label, w, names);
            idx.push_back(k);
        }
    }
    for (std::size_t k : idx) {
        tr.names.push_back(names[k]);
        tr.values.push_back(cols[vcols[k]]);
    }
    check_time(label, tr.time);
    return tr;
}

Trace read_wrdata(const std::string& path, const std::vector<std::string>& wanted) {
    std::ifstream in(path);
    if (!in) throw Error(path + ": cannot open");
    return read_wrdata(in, path, wanted);
}

Trace read_trace(const std::string& path, const std::vector<std::string>& wanted) {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw Error(path + ": cannot open");
    char head[6] = {0};
    in.read(head, 6);
    if (in.gcount() == 6 && std::string(head, 6) == "Title:") {
        in.clear();
        in.seekg(0);
        return read_raw(in, path, wanted);
    }
    in.close();
    return read_wrdata(path, wanted);
}

const std::vector<double>& Trace::vec(const std::string& name) const {
    std::size_t k = find_name(names, name);
    if (k == std::string::npos) missing(source, name, names);
    return values[k];
}

bool Trace::has(const std::string& name) const { return find_name(names, name) != std::string::npos; }

}  // namespace luce::meas
