// The parameter reader: the made-up file reads; each bad file stops it with a message that names
// the file, the line and the key.
#include <cmath>
#include <cstdio>
#include <fstream>
#include <sys/wait.h>
#include <string>

#include "check.hpp"
#include "luce/model.hpp"

namespace {

using luce::model::Error;

const std::string dir = MODEL_CASES_DIR;

// The reader's message for `file`; fails when the file reads.
std::string message_of(const std::string& file) {
    try {
        luce::model::read_params(dir + "/" + file);
    } catch (const Error& e) {
        return e.what();
    }
    throw check::Failure(file + " was read without an error");
}

// The line on which `key` stands in the file (its last appearance; the last line when absent).
int line_of(const std::string& file, const std::string& key) {
    std::ifstream in(dir + "/" + file);
    int n = 0, at = 0;
    for (std::string s; std::getline(in, s);) {
        ++n;
        if (s.rfind(key + " ", 0) == 0) at = n;
    }
    return at ? at : n;
}

void expect(const std::string& file, const std::string& key) {
    const std::string line = std::to_string(line_of(file, key));
    const std::string m = message_of(file);
    std::fprintf(stderr, "%s\n", m.c_str());
    CHECK(m.find(file) != std::string::npos);
    CHECK(m.find(":" + line + ":") != std::string::npos);
    CHECK(m.find("'" + key + "'") != std::string::npos);
}

}  // namespace

TEST_CASE(params_reads_the_test_file) {
    const auto p = luce::model::read_params(dir + "/made_up.txt");
    CHECK(p.corner == "made_up");
    CHECK_NEAR(p.f_ref_hz, 312.5e6, 1e-3);
    CHECK_NEAR(p.ring_f0_hz[0], 2.726e9, 1);
    CHECK_NEAR(p.dac_table[255], 1.0, 1e-12);
    CHECK_NEAR(p.icp_up_a[8], 99e-6, 1e-12);
    CHECK_NEAR(p.cp_noise_a2_hz, 3.2e-23, 1e-30);  // a value followed by a comment
    CHECK(p.format == 2);
    CHECK_NEAR(p.band_delay_s, 40e-12, 1e-20);
    CHECK_NEAR(p.band_tau_s, 60e-12, 1e-20);
    CHECK_NEAR(p.dac_ring_codes[16], 128, 0);
    CHECK_NEAR(p.dac_dc_table[200], 200 / 255.0, 1e-6);
}

// Format 1 (no params_format): the DC table is the DAC axis, the bands switch at once.
TEST_CASE(params_reads_format_1) {
    const auto p = luce::model::read_params(dir + "/made_up_format1.txt");
    CHECK(p.format == 1);
    CHECK(p.dac_dc_table == p.dac_table);
    CHECK(p.band_delay_s == 0 && p.band_tau_s == 0);
}

TEST_CASE(params_format2_missing_key_fails) { expect("bad_format2_missing.txt", "band_tau_s"); }
TEST_CASE(params_format1_new_key_fails) { expect("bad_format1_new_key.txt", "band_delay_s"); }
TEST_CASE(params_format_value_fails) { expect("bad_format_value.txt", "params_format"); }
// the DAC axis half an LSB off the ring's frequency at code 127
TEST_CASE(params_axis_off_the_ring_fails) { expect("bad_axis_off.txt", "dac_table"); }

// What a command needs: the model bench's file leaves out the keys that only the logic bench
// reads; the agree bench's step file holds the step's keys, the ring at band 9 alone ('-').
TEST_CASE(params_need_bench_reads_without_the_logic_keys) {
    using luce::model::Need;
    const auto p = luce::model::read_params(dir + "/made_up_bench.txt", Need::bench);
    CHECK(p.format == 2 && p.push_hz_per_v == 0 && p.sabb_sigma_s == 0);
    const std::string m = message_of("made_up_bench.txt");  // Need::all
    CHECK(m.find("'push_hz_per_v'") != std::string::npos && m.find("missing") != std::string::npos);
}

TEST_CASE(params_need_step_reads_one_band) {
    using luce::model::Need;
    const auto p = luce::model::read_params(dir + "/made_up_step.txt", Need::step);
    CHECK(p.format == 1);
    CHECK(std::isfinite(p.ring_f0_hz[9]) && std::isnan(p.ring_f0_hz[8]) && std::isnan(p.kvp_hz_per_v[10]));
    CHECK_NEAR(luce::model::ring_hz(p, 9, 0.5), luce::model::ring_hz(p, 9, 0.5), 0);
    bool threw = false;
    try {
        luce::model::ring_hz(p, 8, 0.5);
    } catch (const Error& e) {
        threw = std::string(e.what()).find("band 8 was not run") != std::string::npos;
    }
    CHECK(threw);
    for (Need n : {Need::all, Need::bench}) {
        threw = false;
        try {
            luce::model::read_params(dir + "/made_up_step.txt", n);
        } catch (const Error&) {
            threw = true;
        }
        CHECK(threw);
    }
}

// '-' (a band not run) only in a per-band key
TEST_CASE(params_dash_outside_a_band_key_fails) { expect("bad_dash_key.txt", "r_ohm"); }

TEST_CASE(params_missing_file_fails) {
    const std::string m = message_of("no_such_file.txt");
    CHECK(m.find("no_such_file.txt") != std::string::npos);
}

TEST_CASE(params_missing_key_fails) { expect("bad_missing_key.txt", "pfd_skew_s"); }
TEST_CASE(params_wrong_count_fails) { expect("bad_wrong_count.txt", "kvp2_hz_per_v2"); }
TEST_CASE(params_not_a_number_fails) { expect("bad_not_number.txt", "r_ohm"); }
TEST_CASE(params_unknown_key_fails) { expect("bad_unknown_key.txt", "ring_f64_hz"); }
TEST_CASE(params_repeated_key_fails) { expect("bad_repeated_key.txt", "half_ratio"); }
TEST_CASE(params_no_equals_fails) { expect("bad_no_equals.txt", "cr_f"); }
TEST_CASE(params_not_finite_fails) { expect("bad_not_finite.txt", "div_delay_s"); }
TEST_CASE(params_nonpositive_fails) { expect("bad_nonpositive.txt", "cr_f"); }

TEST_CASE(cli_bad_file_exits_nonzero) {
    const std::string cmd = std::string(MODEL_BIN) + " bench " + dir + "/bad_wrong_count.txt 2>&1";
    FILE* f = popen(cmd.c_str(), "r");
    CHECK(f != nullptr);
    std::string text;
    char buf[512];
    while (fgets(buf, sizeof buf, f)) text += buf;
    const int rc = pclose(f);
    std::fprintf(stderr, "%s", text.c_str());
    CHECK(rc != 0);
    const std::string want = "bad_wrong_count.txt:" + std::to_string(line_of("bad_wrong_count.txt", "kvp2_hz_per_v2")) +
                             ": key 'kvp2_hz_per_v2'";
    CHECK(text.find(want) != std::string::npos);
}

namespace {

// stdout of a command and its exit status
std::string run(const std::string& args, int* rc) {
    FILE* f = popen((std::string(MODEL_BIN) + " " + args + " 2>/dev/null").c_str(), "r");
    if (!f) throw check::Failure("cannot run " + args);
    std::string text;
    char buf[512];
    while (fgets(buf, sizeof buf, f)) text += buf;
    *rc = pclose(f);
    return text;
}

int count_of(const std::string& text, const std::string& name) {
    int n = 0;
    for (std::size_t at = 0; (at = text.find("\n" + name + " = ", at)) != std::string::npos; ++at) ++n;
    return n + (text.rfind(name + " = ", 0) == 0);
}

}  // namespace

// The bench on the made-up file: every figure, lock once for each ratio, the transfer's worst
// peaking and least and greatest bandwidth (each with where it lies) once, exit 0.
TEST_CASE(cli_bench_prints_every_figure) {
    int rc = 0;
    const std::string out = run("bench " + dir + "/made_up.txt", &rc);
    std::fprintf(stderr, "%s", out.c_str());
    CHECK(rc == 0);
    CHECK(count_of(out, "lock_us") == 3);
    for (const char* n : {"peaking_db", "peaking_ratio", "peaking_acc_lsb", "peaking_amp_ps", "bw_mhz", "bw_min_mhz",
                          "bw_min_ratio", "bw_min_acc_lsb", "bw_min_amp_ps", "bw_max_mhz", "bw_max_ratio",
                          "bw_max_acc_lsb", "bw_max_amp_ps", "land_err_max_lsb", "relock_us", "jitter_ps",
                          "jitter_ring_ps", "jitter_vprop_ps", "jitter_cp_ps", "jitter_dac_ps"})
        CHECK(count_of(out, n) == 1);
    CHECK(count_of(out, "bw_amp_ps") == 0);
}

// The step command: one error a cycle, peak and settling; a missing option is a usage error.
TEST_CASE(cli_step_prints_errors) {
    int rc = 0;
    const std::string out =
        run("step " + dir + "/made_up.txt --start band=9,acc=0x6500,trim=5 --phase-step 50p --cycles 100", &rc);
    CHECK(rc == 0);
    CHECK(count_of(out, "err_ps_0") == 1 && count_of(out, "err_ps_99") == 1 && count_of(out, "err_ps_100") == 0);
    CHECK(count_of(out, "peak_ps") == 1 && count_of(out, "settle_ns") == 1);
    run("step " + dir + "/made_up.txt --start band=9,acc=0x6500,trim=5 --cycles 100", &rc);
    CHECK(WEXITSTATUS(rc) == 2);
}

// A phase step and then a frequency step (the agree bench's run): the errors before the frequency
// step are the phase step's alone, later ones differ; the agree bench's step file reads at its
// band and fails at another; --freq-from without both steps is a usage error.
TEST_CASE(cli_step_phase_then_frequency) {
    int rc = 0;
    const std::string start = " --start band=9,acc=0x6500,trim=8,f_hz=5.0003e9";
    const std::string one = run("step " + dir + "/made_up_step.txt" + start + " --phase-step 50p --cycles 36 --final 4", &rc);
    CHECK(rc == 0);
    const std::string both = run("step " + dir + "/made_up_step.txt" + start +
                                 " --phase-step 50p --freq-step 1e-3 --freq-from 20 --cycles 36 --final 4", &rc);
    CHECK(rc == 0);
    auto err = [](const std::string& text, int k) {
        const std::string key = "err_ps_" + std::to_string(k) + " = ";
        const auto at = text.find(key);
        if (at == std::string::npos) throw check::Failure("no " + key);
        return std::stod(text.substr(at + key.size()));
    };
    for (int k : {0, 10, 19, 20}) CHECK_NEAR(err(both, k), err(one, k), 0);
    CHECK(err(both, 25) - err(one, 25) > 2);  // the reference 0.1 % faster: fb falls behind
    run("step " + dir + "/made_up_step.txt --start band=8,acc=0x6500,trim=8 --phase-step 50p --cycles 36", &rc);
    CHECK(WEXITSTATUS(rc) == 1);
    run("step " + dir + "/made_up_step.txt" + start + " --phase-step 50p --freq-from 20 --cycles 36", &rc);
    CHECK(WEXITSTATUS(rc) == 2);
}
