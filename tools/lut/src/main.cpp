// lut: writes gm/ID and stage-delay tables of the kit's models for one corner.
// Usage: see usage() below and tools/lut/README.md.
#include <cstdlib>
#include <iostream>
#include <string>

#include "lut.hpp"

namespace {

const char* usage =
    "usage: lut --corner tt|ss|ff [--out DIR] [--work DIR] [--pdk-root DIR] [--kit NAME]\n"
    "           [--ngspice CMD] [--only gmid|stage|starved]\n"
    "Writes DIR/CORNER/*.tsv (default DIR build/lut); decks and logs go to the work folder\n"
    "(default DIR/CORNER/work). PDK_ROOT comes from the environment unless --pdk-root is given.\n";

}  // namespace

int main(int argc, char** argv) {
    try {
        lut::Options o;
        std::string corner, only;
        o.command = "lut";
        for (int i = 1; i < argc; ++i) o.command += std::string(" ") + argv[i];
        if (const char* p = std::getenv("PDK_ROOT")) o.pdk_root = p;
        for (int i = 1; i < argc; ++i) {
            std::string a = argv[i];
            auto val = [&]() -> std::string {
                if (i + 1 >= argc) throw lut::Error(a + " needs a value");
                return argv[++i];
            };
            if (a == "--corner") corner = val();
            else if (a == "--out") o.out = val();
            else if (a == "--work") o.work = val();
            else if (a == "--pdk-root") o.pdk_root = val();
            else if (a == "--kit") o.kit = val();
            else if (a == "--ngspice") o.ngspice = val();
            else if (a == "--only") only = val();
            else if (a == "-h" || a == "--help") {
                std::cout << usage;
                return 0;
            } else throw lut::Error("unknown argument '" + a + "'\n" + usage);
        }
        if (corner.empty()) throw lut::Error(std::string("no --corner given\n") + usage);
        o.corner = lut::corner_by_name(corner);
        if (!only.empty()) {
            if (only != "gmid" && only != "stage" && only != "starved")
                throw lut::Error("--only takes gmid, stage or starved");
            o.gmid = only == "gmid";
            o.stage = only == "stage";
            o.starved = only == "starved";
        }
        lut::run(o);
        std::cerr << "lut: corner " << corner << ": tables in " << o.out << "/" << corner << "\n";
        return 0;
    } catch (const std::exception& e) {
        std::cerr << "lut: " << e.what() << "\n";
        return 1;
    }
}
