// Small helpers of the command line: numbers with SPICE suffixes, figures on stdout.
#pragma once

#include <string>

#include "luce/model.hpp"

namespace luce::model {

// A command-line mistake (exit 2).
struct Usage : Error {
    using Error::Error;
};

// "50p", "1.5e-12", "0.1%" (× 0.01), "2meg": a finite number or Error naming `what`.
double parse_number(const std::string& s, const std::string& what);
// `name = value` on stdout, one a line
void figure(const std::string& name, double value);

int bench_command(int argc, char** argv);  // luce_model bench PARAMS
int step_command(int argc, char** argv);   // luce_model step PARAMS ...
int gears_command(int argc, char** argv);  // luce_model gears PARAMS (design review R2)

}  // namespace luce::model
