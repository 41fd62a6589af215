// Runs that must fail: a deck for the made-up kit 'nokit' (ngspice cannot find its models), an
// ngspice that is not there, and an unknown corner. Each must exit non-zero with a message and
// leave no table behind.
// Usage: test_fail LUT_PROGRAM SCRATCH_DIR
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>

#include "check.hpp"

namespace fs = std::filesystem;

static int run(const std::string& cmd, const std::string& errfile, std::string& err) {
    int rc = std::system((cmd + " 2> '" + errfile + "'").c_str());
    std::ifstream in(errfile);
    std::ostringstream s;
    s << in.rdbuf();
    err = s.str();
    std::cerr << "$ " << cmd << "\n" << err;
    return rc;
}

static int tables(const std::string& dir) {
    int n = 0;
    if (fs::exists(dir))
        for (auto& e : fs::recursive_directory_iterator(dir))
            if (e.path().extension() == ".tsv") ++n;
    return n;
}

int main(int argc, char** argv) {
    if (argc != 3) {
        std::cerr << "usage: test_fail LUT_PROGRAM SCRATCH_DIR\n";
        return 2;
    }
    std::string lut = argv[1], dir = argv[2], err;
    fs::remove_all(dir);
    fs::create_directories(dir);

    // nokit: the deck is written and run; ngspice reports the missing model file.
    std::string out = dir + "/nokit";
    int rc = run("'" + lut + "' --corner tt --kit nokit --out '" + out + "'", dir + "/err1", err);
    CHECK(rc != 0);
    CHECK(err.find("ngspice run 'gmid' failed") != std::string::npos);
    CHECK(err.find("nokit") != std::string::npos);
    CHECK(fs::exists(out + "/tt/work/gmid.sp"));
    CHECK(tables(out) == 0);

    // The stage-delay decks alone fail the same way.
    out = dir + "/nokit_stage";
    rc = run("'" + lut + "' --corner ss --kit nokit --only stage --out '" + out + "'", dir + "/err2", err);
    CHECK(rc != 0);
    CHECK(err.find("failed") != std::string::npos);
    CHECK(tables(out) == 0);

    // No ngspice.
    out = dir + "/nongspice";
    rc = run("'" + lut + "' --corner tt --ngspice /nonexistent/ngspice --out '" + out + "'", dir + "/err3", err);
    CHECK(rc != 0);
    CHECK(err.find("ngspice cannot be run") != std::string::npos);
    CHECK(tables(out) == 0);

    // Unknown corner, and no PDK root.
    out = dir + "/badcorner";
    rc = run("'" + lut + "' --corner xx --out '" + out + "'", dir + "/err4", err);
    CHECK(rc != 0);
    CHECK(err.find("unknown corner") != std::string::npos);
    rc = run("env -u PDK_ROOT '" + lut + "' --corner tt --out '" + out + "'", dir + "/err5", err);
    CHECK(rc != 0);
    CHECK(err.find("PDK_ROOT") != std::string::npos);
    CHECK(tables(out) == 0);

    if (g_failures) std::cerr << g_failures << " check(s) failed\n";
    return g_failures ? 1 : 0;
}
