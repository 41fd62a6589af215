// luce_model: the Luce loop model's command.
//   luce_model bench PARAMS                       bandwidth, peaking, lock and relock time, jitter
//   luce_model step PARAMS --start band=B,acc=A,trim=T[,f_hz=F][,ratio=N]
//              (--phase-step S | --freq-step X | --phase-step S --freq-step X --freq-from K)
//              --cycles N [--final M] [--lsb-scale K | --lsb-vary]
//   luce_model gears PARAMS                       lock time, bandwidth, peaking against F (R2)
// Figures go to stdout as `name = number`; everything else to stderr. Exit 1 when a run fails,
// 2 on a command-line mistake.
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <string>

#include "cli.hpp"
#include "luce/model.hpp"

namespace luce::model {

double parse_number(const std::string& s, const std::string& what) {
    const char* c = s.c_str();
    char* end = nullptr;
    errno = 0;
    double v = std::strtod(c, &end);
    if (end == c || errno == ERANGE) throw Error(what + ": '" + s + "' is not a number");
    std::string suf(end);
    for (auto& ch : suf) ch = char(std::tolower(ch));
    if (suf == "%") v *= 1e-2;
    else if (suf == "f") v *= 1e-15;
    else if (suf == "p") v *= 1e-12;
    else if (suf == "n") v *= 1e-9;
    else if (suf == "u") v *= 1e-6;
    else if (suf == "m") v *= 1e-3;
    else if (suf == "k") v *= 1e3;
    else if (suf == "meg") v *= 1e6;
    else if (suf == "g") v *= 1e9;
    else if (!suf.empty()) throw Error(what + ": '" + s + "' has an unknown suffix");
    if (!std::isfinite(v)) throw Error(what + ": '" + s + "' is not finite");
    return v;
}

void figure(const std::string& name, double value) {
    std::printf("%s = %.6g\n", name.c_str(), value);
    std::fflush(stdout);
}

}  // namespace luce::model

int main(int argc, char** argv) {
    const std::string usage =
        "usage: luce_model bench PARAMS\n"
        "       luce_model step PARAMS --start band=B,acc=A,trim=T[,f_hz=F][,ratio=N]\n"
        "                  (--phase-step S | --freq-step X | --phase-step S --freq-step X --freq-from K)\n"
        "                  --cycles N [--final M] [--lsb-scale K | --lsb-vary]\n"
        "       luce_model gears PARAMS\n";
    if (argc < 3) {
        std::fputs(usage.c_str(), stderr);
        return 2;
    }
    const std::string cmd = argv[1];
    try {
        if (cmd == "bench") return luce::model::bench_command(argc, argv);
        if (cmd == "step") return luce::model::step_command(argc, argv);
        if (cmd == "gears") return luce::model::gears_command(argc, argv);
    } catch (const luce::model::Usage& e) {
        std::fprintf(stderr, "luce_model: %s\n%s", e.what(), usage.c_str());
        return 2;
    } catch (const luce::model::Error& e) {
        std::fprintf(stderr, "luce_model: %s\n", e.what());
        return 1;
    } catch (const std::exception& e) {
        std::fprintf(stderr, "luce_model: %s\n", e.what());
        return 1;
    }
    std::fputs(usage.c_str(), stderr);
    return 2;
}
