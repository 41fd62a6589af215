// Readers: raw files in both layouts, wrdata text, and every way an input can be unusable.
#include <cmath>
#include <fstream>
#include <limits>
#include <sstream>

#include "check.hpp"
#include "luce/meas.hpp"
#include "synth.hpp"

using namespace luce::meas;

namespace {

synth::Data sample_data() {
    synth::Data d;
    d.names = {"v(ck)", "v(xdut.fb)", "i(vdd)"};
    for (int p = 0; p < 50; ++p) d.time.push_back(p * 1e-12 + (p % 3) * 1e-14);
    d.cols.resize(3);
    for (int p = 0; p < 50; ++p) {
        d.cols[0].push_back(0.7 * std::sin(p * 0.3) + 1e-13 * p);
        d.cols[1].push_back(0.35 + 1e-3 * p);
        d.cols[2].push_back(-1.25e-4 - 1e-9 * p);
    }
    return d;
}

void expect_same(const Trace& tr, const synth::Data& d) {
    CHECK(tr.time == d.time);
    CHECK(tr.names.size() == d.names.size());
    for (std::size_t k = 0; k < d.names.size(); ++k) {
        CHECK(tr.names[k] == d.names[k]);
        CHECK(tr.values[k] == d.cols[k]);
    }
}

// The file's contents in memory, for garbling.
std::string raw_of(const synth::Data& d, bool binary) { return binary ? synth::raw_binary(d) : synth::raw_ascii(d); }

Trace read_string(const std::string& s, const std::vector<std::string>& wanted = {}) {
    std::istringstream in(s);
    return read_raw(in, "test", wanted);
}

std::string replace_once(std::string s, const std::string& a, const std::string& b) {
    std::size_t p = s.find(a);
    if (p == std::string::npos) throw check::Failure("test input lacks '" + a + "'");
    return s.replace(p, a.size(), b);
}

// Byte offset of point p's value c in a binary raw string.
std::size_t binary_offset(const std::string& s, const synth::Data& d, std::size_t p, std::size_t c) {
    return s.find("Binary:\n") + 8 + (p * (d.names.size() + 1) + c) * sizeof(double);
}

}  // namespace

TEST_CASE(raw_ascii_reads_names_and_values) {
    synth::Scratch sc("raw_ascii");
    synth::Data d = sample_data();
    synth::write(sc.file("a.raw"), synth::raw_ascii(d));
    Trace tr = read_raw(sc.file("a.raw"));
    expect_same(tr, d);
    CHECK(tr.plotname == "Transient Analysis");
}

TEST_CASE(raw_binary_reads_names_and_values) {
    synth::Scratch sc("raw_binary");
    synth::Data d = sample_data();
    synth::write(sc.file("b.raw"), synth::raw_binary(d));
    expect_same(read_raw(sc.file("b.raw")), d);
    expect_same(read_trace(sc.file("b.raw")), d);
}

TEST_CASE(raw_names_any_case_and_aliases) {
    synth::Data d = sample_data();
    for (bool binary : {false, true}) {
        Trace tr = read_string(raw_of(d, binary));
        CHECK(&tr.vec("V(XDUT.FB)") == &tr.values[1]);
        CHECK(&tr.vec("xdut.fb") == &tr.values[1]);  // "x" finds v(x)
        CHECK(&tr.vec("vdd#branch") == &tr.values[2]);
        CHECK(&tr.vec("i(vdd)") == &tr.values[2]);
        CHECK(!tr.has("fb"));
        CHECK_THROWS(tr.vec("v(fb)"), "no vector 'v(fb)'");
    }
}

TEST_CASE(raw_wanted_vectors_in_asked_order) {
    synth::Data d = sample_data();
    for (bool binary : {false, true}) {
        Trace tr = read_string(raw_of(d, binary), {"i(vdd)", "ck"});
        CHECK(tr.names.size() == 2);
        CHECK(tr.names[0] == "i(vdd)");
        CHECK(tr.values[0] == d.cols[2]);
        CHECK(tr.values[1] == d.cols[0]);
        CHECK_THROWS(read_string(raw_of(d, binary), {"ck", "v(xdut.nothere)"}), "no vector 'v(xdut.nothere)'");
    }
}

TEST_CASE(raw_skips_a_plot_without_time) {
    // An operating-point plot before the transient, as `write` of several plots gives.
    synth::Data op;
    op.names = {"v(fb)", "i(vdd)"};
    op.time.assign(1, 0.35);  // the scale of an op plot is its first vector, not time
    op.cols = {{-1e-4}, {0.7}};
    synth::Data d = sample_data();
    for (bool binary : {false, true}) {
        std::string s = binary ? synth::raw_binary(op, "Operating Point") : synth::raw_ascii(op, "Operating Point");
        s = replace_once(s, "\t0\ttime\ttime", "\t0\tv(ck)\tvoltage");
        s += raw_of(d, binary);
        expect_same(read_string(s), d);
        // A file with no transient plot at all is refused.
        std::string only_op = binary ? synth::raw_binary(op, "Operating Point") : synth::raw_ascii(op, "Operating Point");
        only_op = replace_once(only_op, "\t0\ttime\ttime", "\t0\tv(ck)\tvoltage");
        CHECK_THROWS(read_string(only_op), "no transient plot");
    }
}

TEST_CASE(raw_truncated_fails) {
    synth::Data d = sample_data();
    std::string b = raw_of(d, true);
    CHECK_THROWS(read_string(b.substr(0, b.size() - 8)), "truncated binary data: 49 of 50 points");
    CHECK_THROWS(read_string(b.substr(0, b.size() - 3)), "truncated binary data");
    std::string a = raw_of(d, false);
    CHECK_THROWS(read_string(a.substr(0, a.size() / 2)), "truncated ASCII data");
    CHECK_THROWS(read_string(a.substr(0, a.find("\t2\tv(xdut"))), "truncated in the variable list");
    CHECK_THROWS(read_string(a.substr(0, a.find("No. Points"))), "truncated header");
}

TEST_CASE(raw_garbled_fails) {
    synth::Data d = sample_data();
    std::string a = raw_of(d, false), b = raw_of(d, true);
    CHECK_THROWS(read_string(replace_once(a, "No. Variables: 4", "No. Variables: four")), "garbled 'No. Variables");
    CHECK_THROWS(read_string(replace_once(a, "No. Points: 50", "No. Points: 5O")), "garbled 'No. Points");
    CHECK_THROWS(read_string(replace_once(a, "\t2\tv(xdut.fb)", "\t7\tv(xdut.fb)")), "garbled variable line 2");
    CHECK_THROWS(read_string(replace_once(a, "Values:", "Valves:")), "expected 'Values:' or 'Binary:'");
    CHECK_THROWS(read_string(replace_once(a, "Flags: real", "Flags: complex")), "complex data");
    CHECK_THROWS(read_string(replace_once(a, "Date:", "Dart")), "header line 'Dart");
    CHECK_THROWS(read_string(replace_once(a, "Flags: real", "Flags real")), "garbled header line 'Flags real'");
    CHECK_THROWS(read_string("Plotname: x\n"), "not an ngspice raw file");
    CHECK_THROWS(read_string(""), "empty file");
    // A number spoilt in the ASCII values, and a point index out of order.
    std::size_t p = a.find(" 7\t");
    CHECK(p != std::string::npos);
    std::string g = a;
    g[p + 5] = 'x';
    CHECK_THROWS(read_string(g), "garbled number");
    CHECK_THROWS(read_string(replace_once(a, "\n 7\t", "\n 8\t")), "expected point index 7");
    // More points than the header says (a wrong count, or garbage appended).
    CHECK_THROWS(read_string(replace_once(a, "No. Points: 50", "No. Points: 49")), "data after the 49 points");
    CHECK_THROWS(read_string(replace_once(b, "No. Points: 50", "No. Points: 49")), "data after the 49 points");
    // Binary bytes spoilt: a NaN, and a time that runs backwards.
    std::string n = b;
    double nan = std::numeric_limits<double>::quiet_NaN();
    std::memcpy(&n[binary_offset(b, d, 20, 2)], &nan, sizeof nan);
    CHECK_THROWS(read_string(n), "non-finite value at point 20, vector v(xdut.fb)");
    std::string back = b;
    double early = 3e-12;
    std::memcpy(&back[binary_offset(b, d, 30, 0)], &early, sizeof early);
    CHECK_THROWS(read_string(back), "time goes backwards at point 30");
}

TEST_CASE(missing_file_fails) {
    CHECK_THROWS(read_raw("/nonexistent/luce/none.raw"), "cannot open");
    CHECK_THROWS(read_trace("/nonexistent/luce/none.raw"), "cannot open");
    CHECK_THROWS(read_wrdata("/nonexistent/luce/none.txt"), "cannot open");
}

TEST_CASE(wrdata_layouts) {
    synth::Scratch sc("wrdata");
    synth::Data d = sample_data();
    // Pairs with names.
    synth::write(sc.file("n.txt"), synth::wrdata(d, true));
    Trace tn = read_trace(sc.file("n.txt"));
    expect_same(tn, d);
    // Pairs without names: vectors are "1", "2", "3".
    synth::write(sc.file("p.txt"), synth::wrdata(d, false));
    Trace tp = read_trace(sc.file("p.txt"), {"3", "1"});
    CHECK(tp.values[0] == d.cols[2] && tp.values[1] == d.cols[0]);
    // Two columns.
    synth::Data one = d;
    one.names = {"v(ck)"};
    one.cols = {d.cols[0]};
    synth::write(sc.file("two.txt"), synth::wrdata(one, false));
    Trace t2 = read_wrdata(sc.file("two.txt"), {"1"});
    CHECK(t2.time == d.time && t2.values[0] == d.cols[0]);
    // One time column (wr_singlescale), no names: column 2 differs from time, so not pairs.
    std::ostringstream s;
    s.precision(17);
    for (std::size_t p = 0; p < d.time.size(); ++p) s << d.time[p] << " " << d.cols[0][p] << " " << d.cols[1][p] << " " << d.cols[2][p] << "\n";
    synth::write(sc.file("s.txt"), s.str());
    Trace ts = read_wrdata(sc.file("s.txt"));
    CHECK(ts.values.size() == 3 && ts.values[2] == d.cols[2]);
    // A named column that is absent.
    CHECK_THROWS(read_trace(sc.file("n.txt"), {"v(nothere)"}), "no vector 'v(nothere)'");
}

TEST_CASE(wrdata_garbled_fails) {
    synth::Data d = sample_data();
    std::string good = synth::wrdata(d, true);
    auto rd = [](const std::string& s) {
        std::istringstream in(s);
        return read_wrdata(in, "test");
    };
    CHECK(rd(good).time.size() == 50);
    std::string bad = good;
    bad[bad.find("e-12") + 1] = 'q';
    CHECK_THROWS(rd(bad), "garbled number");
    // The last line cut short after three of its six numbers.
    std::string cut = good.substr(0, good.rfind('\n', good.size() - 2) + 1) + " 1e-9 0.1 1e-9\n";
    CHECK_THROWS(rd(cut), "has 3 columns, not 6");
    CHECK_THROWS(rd(good + "\n 1 2 3 4 5 6\n"), "several data blocks");
    CHECK_THROWS(rd(" time v(ck)\n"), "no data");
    CHECK_THROWS(rd("0 1\n2e-12 1\n1e-12 1\n"), "time goes backwards");
    CHECK_THROWS(rd("time v(a) time v(b)\n0 1 0 2\n1e-12 1 2e-12 2\n"), "time columns differ");
}

// Files written by ngspice itself (tests/cases/meas/clocks.cir): the three layouts agree.
TEST_CASE(ngspice_files_agree) {
    const std::string dir = MEAS_CASES_DIR;
    Trace a = read_raw(dir + "/clocks_ascii_raw.txt");
    Trace b = read_raw(dir + "/clocks_binary_raw.dat");
    Trace w = read_trace(dir + "/clocks_wrdata.txt");
    CHECK(a.names.size() == 5);
    CHECK(a.names[3] == "v(xdut.x)" && a.names[4] == "i(vck)");
    CHECK(a.time.size() == b.time.size() && a.time.size() == w.time.size() && a.time.size() > 100);
    CHECK_NEAR(a.time.back(), 2.4e-9, 1e-15);
    // ASCII carries 16 significant digits; binary and wrdata are compared to it at that precision.
    for (std::size_t p = 0; p < a.time.size(); ++p) {
        CHECK_NEAR(b.time[p], a.time[p], 1e-23);
        CHECK_NEAR(w.time[p], a.time[p], 5e-17);  // wrdata prints 9 digits
        for (const char* n : {"v(ck)", "ref", "fb"}) {
            CHECK_NEAR(b.vec(n)[p], a.vec(n)[p], 1e-15);
            CHECK_NEAR(w.vec(n)[p], a.vec(n)[p], 1e-8);
        }
        CHECK_NEAR(b.vec("i(vck)")[p], a.vec("vck#branch")[p], 1e-18);
    }
    // What the sources make: ck 200 ps, fb 7 ps after ref.
    std::vector<double> ck = crossings(b.time, b.vec("ck"), 0.35, Slope::rising);
    CHECK_NEAR(period(ck).period, 200e-12, 1e-16);
    Phase ph = phase(crossings(b.time, b.vec("ref"), 0.35, Slope::rising),
                     crossings(b.time, b.vec("fb"), 0.35, Slope::rising), b.time.front(), b.time.back(), 2);
    CHECK_NEAR(ph.spe, 7e-12, 1e-16);
}
