// The model's Verilated luce_ipath against Icarus, code for code from the load (design review H8).
// tests/rtl/replay.sh runs luce_ipath under Icarus from reset, through some cycles, to a load and a
// fixed decision pattern after it, and writes the DAC's code each cycle (ctest runs it first, as
// the fixture model.ipath_replay_icarus). This case resets the Verilated luce_ipath through the
// model's LogicPort, loads the same preset as the model's step runs do, applies the same decisions
// and compares every code: the transistor loop's logic runs from reset and the model's from the
// load, so any state that the load does not set (the delta-sigma's LFSR and error register, a
// reset that never asserted) shows here as a different code.
#include <cstdio>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include "check.hpp"
#include "logic.hpp"

namespace {

struct Replay {
    int preset = -1, gear = -1, f_lock = -1, load_code = -1, n_end = -1;
    std::vector<int> bb, code;
};

Replay read_replay(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw check::Failure("cannot read " + path + " (tests/rtl/replay.sh writes it)");
    Replay r;
    std::string line;
    int no = 0;
    while (std::getline(in, line)) {
        ++no;
        if (line.empty() || line[0] == '#') continue;
        std::istringstream is(line);
        std::string key;
        is >> key;
        int* slot = key == "preset" ? &r.preset : key == "gear" ? &r.gear : key == "f_lock" ? &r.f_lock
                  : key == "load_code" ? &r.load_code : key == "end" ? &r.n_end : nullptr;
        int a = 0, b = 0;
        std::string rest;
        if (slot) {
            if (!(is >> a) || (is >> rest)) throw check::Failure(path + ":" + std::to_string(no) + ": bad line");
            *slot = a;
        } else {
            std::istringstream is2(line);
            if (!(is2 >> a >> b) || (is2 >> rest) || (a != 0 && a != 1) || b < 0 || b > 255 || r.n_end >= 0)
                throw check::Failure(path + ":" + std::to_string(no) + ": bad line");
            r.bb.push_back(a);
            r.code.push_back(b);
        }
    }
    if (r.preset < 0 || r.gear < 0 || r.f_lock < 0 || r.load_code < 0 || r.n_end < 0)
        throw check::Failure(path + ": a setting or the end line is missing");
    if (r.n_end != static_cast<int>(r.code.size()) || r.code.empty())
        throw check::Failure(path + ": " + std::to_string(r.code.size()) + " codes, the end line says " +
                             std::to_string(r.n_end));
    return r;
}

}  // namespace

TEST_CASE(ipath_replays_icarus_from_the_load) {
    const Replay r = read_replay(REPLAY_FILE);
    auto logic = luce::model::make_ipath(9, 8, 1);
    logic->reset();
    // the first decision is retimed on the falling edge that load() ends with
    logic->bb(r.bb[0]);
    logic->load(static_cast<std::uint16_t>(r.preset), r.gear != 0, r.f_lock, false);
    int bad = 0, first = -1;
    if (logic->out().dac != r.load_code) bad++, first = 0;
    for (std::size_t i = 0; i < r.code.size(); ++i) {
        logic->clk(true);  // applies r.bb[i]
        const int d = logic->out().dac;
        if (d != r.code[i]) {
            if (first < 0) first = static_cast<int>(i) + 1;
            if (bad < 5)
                std::fprintf(stderr, "  cycle %zu after the load: model %d, Icarus %d\n", i + 1, d, r.code[i]);
            bad++;
        }
        if (i + 1 < r.code.size()) logic->bb(r.bb[i + 1]);
        logic->clk(false);
    }
    std::fprintf(stderr, "  %zu codes after the load (and the load's own): %d differ\n", r.code.size(), bad);
    if (bad) throw check::Failure(std::to_string(bad) + " codes differ from Icarus, the first at cycle " +
                                  std::to_string(first) + " after the load");
}

// Every Verilated reset asserts (design review H8): Verilator starts every signal at 0, where a
// reset that only lowers rst_n would leave the accumulator at 0 and the DAC at code 0 instead of
// 128.0 and 128. Checked at once after reset(), before any edge of ref, and again after a run.
TEST_CASE(verilated_resets_assert) {
    auto ip = luce::model::make_ipath(9, 8, 1);
    ip->reset();
    CHECK(ip->acc() == 0x8000);
    CHECK(ip->out().dac == 128);
    ip->load(0x2345, true, 7, false);
    for (int i = 0; i < 50; ++i) {
        ip->bb(i % 3 == 0);
        ip->clk(true);
        ip->clk(false);
    }
    CHECK(ip->acc() != 0x8000);
    ip->reset();
    CHECK(ip->acc() == 0x8000);
    CHECK(ip->out().dac == 128);
    CHECK(!ip->out().gear);

    auto ctrl = luce::model::make_ctrl();
    ctrl->reset();
    CHECK(ctrl->out().dac == 128);
    CHECK(ctrl->acc() == 0x8000);
}
