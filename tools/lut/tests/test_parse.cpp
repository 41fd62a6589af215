// Reader of ngspice output, log screening and waveform arithmetic, on inputs written here
// (tests/cases/lut) with known answers. Needs no simulator.
#include <cmath>
#include <string>
#include <vector>

#include "check.hpp"
#include "spice.hpp"
#include "wave.hpp"

using namespace lut;

static std::string cases(const std::string& f) { return std::string(LUT_CASES) + "/" + f; }

static void wrdata() {
    Data d = parse_wrdata(read_file(cases("wrdata_dc.txt")), "wrdata_dc.txt");
    CHECK(d.names.size() == 4);
    CHECK(d.rows() == 4);
    CHECK(d.names[0] == "v-sweep");
    CHECK_NEAR(d.col("@nn1[ids]")[3], 2.6286937e-06, 1e-15);
    CHECK_NEAR(d.col("@NN1[GM]")[2], 5.7486153e-06, 1e-15);  // names match in any case
    CHECK_NEAR(d.col("i(vdn)")[1], -4.0164423e-09, 1e-17);
    CHECK_NEAR(d.cols[0][1], 0.1, 1e-12);
    CHECK_THROWS(d.col("@nn2[ids]"));

    CHECK_THROWS(parse_wrdata(read_file(cases("wrdata_short_row.txt")), "short row"));
    CHECK_THROWS(parse_wrdata(read_file(cases("wrdata_nan.txt")), "nan"));
    CHECK_THROWS(parse_wrdata("", "empty"));
    CHECK_THROWS(parse_wrdata(" time v(a)\n", "header only"));
    CHECK_THROWS(parse_wrdata(" 0.0 1.0\n 1.0 2.0\n", "no header"));
    CHECK_THROWS(parse_wrdata(" time v(a)\n 0.0 1.0x\n", "trailing garbage"));
    CHECK_THROWS(parse_wrdata(" time v(a)\n 0.0 1.0 2.0\n", "extra field"));
    CHECK_THROWS(read_file(cases("no_such_file.txt")));
}

static void logs() {
    // Lines as ngspice 45 prints them on this machine.
    CHECK(log_failures("Warning: Model issue on line 35 :\n"
                       "unrecognized parameter (version) - ignored\n"
                       "No. of Data Rows : 8\n")
              .empty());
    CHECK(log_failures("Error: Could not find include file /x/nokit/7nm_TT.pm\n").size() == 1);
    CHECK(log_failures("Warning: singular matrix:  check nodes a and b\n").size() == 1);
    CHECK(log_failures("doAnalyses: TRAN:  Timestep too small; time = 1e-10\n"
                       "tran simulation(s) aborted\n")
              .size() == 2);
    CHECK(log_failures("Warning: Dynamic gmin stepping failed\n").size() == 1);
}

static void waves() {
    // A 1 GHz sine of amplitude 1 sampled every 1 ps to 3.25 ns: rising zero crossings at k ns, falling
    // at k + 0.5 ns; a crossing of 0.5 rises at 1/12 ns.
    std::vector<double> t, v, ramp;
    for (int i = 0; i <= 3250; ++i) {
        t.push_back(i * 1e-12);
        v.push_back(std::sin(2 * 3.14159265358979323846 * 1e9 * t.back()));
        ramp.push_back(2.0 * t.back() / 3e-9);  // slope 2 per 3 ns
    }
    auto up = crossings(t, v, 0.0, Edge::rise);
    auto dn = crossings(t, v, 0.0, Edge::fall);
    CHECK(up.size() == 3);  // 1, 2 and 3 ns; the sample at t = 0 starts on the level
    CHECK(dn.size() == 3);  // 0.5, 1.5, 2.5 ns
    if (up.size() == 3 && dn.size() == 3) {
        CHECK_NEAR(up[0], 1e-9, 1e-15);
        CHECK_NEAR(dn[0], 0.5e-9, 1e-15);
        CHECK_NEAR(dn[2], 2.5e-9, 1e-15);
    }
    auto half = crossings(t, v, 0.5, Edge::rise);
    CHECK(!half.empty() && std::fabs(half[0] - 1e-9 / 12) < 2e-15);
    // Edges are not swapped: the first falling crossing of 0.5 is at 5/12 ns.
    auto halfdn = crossings(t, v, 0.5, Edge::fall);
    CHECK(!halfdn.empty() && std::fabs(halfdn[0] - 5e-9 / 12) < 2e-15);

    // Integral of the ramp over [0.5, 2.5] ns = (2/3e-9)/2 * (2.5^2 - 0.5^2) 1e-18 = 2e-9.
    CHECK_NEAR(integral(t, ramp, 0.5e-9, 2.5e-9), 2e-9, 1e-15);
    CHECK_NEAR(mean(t, ramp, 0.5e-9, 2.5e-9), 1.0, 1e-6);
    CHECK_NEAR(mean(t, v, 0.0, 3e-9), 0.0, 1e-6);  // whole periods of a sine
    // Window ends between samples: [0.2505, 0.7505] ns of the ramp, mean at its centre.
    CHECK_NEAR(mean(t, ramp, 0.2505e-9, 0.7505e-9), 2.0 * 0.5005 / 3, 1e-9);
    CHECK_NEAR(peak(t, v, 0.0, 1e-9), 1.0, 1e-6);
    CHECK_THROWS(integral(t, ramp, -1e-9, 1e-9));
    CHECK_THROWS(integral(t, ramp, 2e-9, 1e-9));
    std::vector<double> bad_t = {0, 1e-12, 1e-12}, bad_v = {0, 1, 0};
    CHECK_THROWS(crossings(bad_t, bad_v, 0.5, Edge::rise));
    // NaN or infinite samples and time running backwards fail (a NaN value used to hide the
    // crossing beside it: 0, NaN, 1 read no rising edge at 0.5).
    const double nan = std::nan("");
    std::vector<double> t4 = {0, 1e-12, 2e-12, 3e-12}, v4 = {0, 0.4, 0.8, 1.0};
    CHECK(crossings(t4, v4, 0.5, Edge::rise).size() == 1);
    CHECK_NEAR(crossings(t4, v4, 0.5, Edge::rise).at(0), 1.25e-12, 1e-24);
    std::vector<double> vn = v4;
    vn[1] = nan;
    CHECK_THROWS(crossings(t4, vn, 0.5, Edge::rise));
    vn[1] = HUGE_VAL;
    CHECK_THROWS(crossings(t4, vn, 0.5, Edge::rise));
    std::vector<double> tn = t4;
    tn[2] = nan;
    CHECK_THROWS(crossings(tn, v4, 0.5, Edge::rise));
    std::vector<double> tb = {0, 2e-12, 1e-12, 3e-12};
    CHECK_THROWS(crossings(tb, v4, 0.5, Edge::rise));
    CHECK_THROWS(crossings(t4, v4, nan, Edge::rise));
    vn[1] = nan;
    CHECK_THROWS(mean(t4, vn, 0, 3e-12));
    CHECK_THROWS(peak(t4, vn, 0, 3e-12));
}

int main() {
    try {
        wrdata();
        logs();
        waves();
    } catch (const std::exception& e) {
        std::cerr << "unexpected error: " << e.what() << "\n";
        return 1;
    }
    if (g_failures) std::cerr << g_failures << " check(s) failed\n";
    return g_failures ? 1 : 0;
}
