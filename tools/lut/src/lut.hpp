// tools/lut: gm/ID and stage-delay tables extracted from the kit's BSIM-CMG models by ngspice.
#pragma once

#include <string>
#include <vector>

#include "spice.hpp"

namespace lut {

struct Corner {
    std::string name;    // tt, ss, ff
    std::string models;  // file name of the kit's model cards: 7nm_TT.pm ...
    double vdd;          // V
    double temp;         // degrees C
    double cfac;         // capacitor spread of the corner (scales the wire loads)
};

// The specification's corners; throws Error for any other name.
Corner corner_by_name(const std::string& name);

struct Options {
    Corner corner;
    std::string pdk_root;       // kit root ($PDK_ROOT)
    std::string kit = "asap7";  // models under PDK_ROOT/KIT/models/{ngspice,osdi}
    std::string out = "build/lut";
    std::string work;           // default OUT/CORNER/work
    std::string ngspice = "ngspice";
    bool gmid = true, stage = true, starved = true;
    std::string command;        // the command line, quoted into each table's header
    std::string simulator;      // ngspice's version line, set by run()
};

struct Table {
    std::string file;                   // name inside OUT/CORNER
    std::string title;                  // what the table holds, one line
    std::vector<std::string> notes;     // further header lines (conditions, units)
    std::vector<std::string> cols;
    std::vector<std::vector<double>> rows;
};

std::string models_path(const Options& o);
std::string osdi_path(const Options& o);

// Deck builders (pure text) and the measurements that run them.
std::string gmid_deck(const Options& o);
std::vector<Table> gmid_tables(const Options& o, const Runner& r);
std::vector<Table> stage_tables(const Options& o, const Runner& r);
std::vector<Table> starved_tables(const Options& o, const Runner& r);

// Checks every table (rows present, widths equal, numbers finite) and only then writes them
// all, each through a temporary file renamed into place. Throws Error without writing any
// table when one fails its check.
void write_tables(const Options& o, const std::vector<Table>& tables);

// The whole run for one corner. Throws Error on any failure.
void run(const Options& o);

}  // namespace lut
