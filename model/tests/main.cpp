// model_tests NAME       runs one case (exit 0 when it passes)
// model_tests --list     prints every case's name
// model_tests --registered NAME...   fails unless NAME... are exactly the cases defined (so that a
//                                   case left out of CMakeLists.txt cannot go unrun)
#include <cstdio>
#include <set>
#include <string>

#include "check.hpp"

int main(int argc, char** argv) {
    auto& cases = check::registry();
    if (argc == 2 && std::string(argv[1]) == "--list") {
        for (const auto& c : cases) std::printf("%s\n", c.name.c_str());
        return 0;
    }
    if (argc >= 2 && std::string(argv[1]) == "--registered") {
        std::set<std::string> defined, listed;
        for (const auto& c : cases) defined.insert(c.name);
        for (int i = 2; i < argc; ++i) listed.insert(argv[i]);
        int bad = 0;
        for (const auto& n : defined)
            if (!listed.count(n)) std::fprintf(stderr, "case %s is not registered with ctest\n", n.c_str()), ++bad;
        for (const auto& n : listed)
            if (!defined.count(n)) std::fprintf(stderr, "ctest names %s, which is not a case\n", n.c_str()), ++bad;
        if (defined.empty()) std::fprintf(stderr, "no cases defined\n"), ++bad;
        return bad == 0 ? 0 : 1;
    }
    if (argc != 2) {
        std::fprintf(stderr, "usage: model_tests NAME | --list | --registered NAME...\n");
        return 2;
    }
    for (const auto& c : cases) {
        if (c.name != argv[1]) continue;
        try {
            c.fn();
        } catch (const std::exception& e) {
            std::fprintf(stderr, "FAIL %s: %s\n", c.name.c_str(), e.what());
            return 1;
        }
        std::fprintf(stderr, "pass %s\n", c.name.c_str());
        return 0;
    }
    std::fprintf(stderr, "no case named %s\n", argv[1]);
    return 1;
}
