// ngspice runner and output reader for tools/lut.
//
// A deck is written into a work folder beside a .spiceinit that loads the kit's BSIM-CMG OSDI
// and keeps ngspice on one thread; ngspice runs in batch mode with its log in DECK.log. A run
// counts as failed when ngspice cannot be started, exits non-zero, prints an error into its log
// (ngspice can abort an analysis and still exit 0), or leaves an expected output file missing.
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace lut {

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// Columns of an ngspice `wrdata` file written with wr_vecnames and wr_singlescale set:
// a header line of vector names (the scale first) and one row of numbers a point.
struct Data {
    std::vector<std::string> names;
    std::vector<std::vector<double>> cols;  // cols[k][row]

    std::size_t rows() const { return cols.empty() ? 0 : cols[0].size(); }
    // The column of a vector by its name as ngspice wrote it (case-insensitive); throws if absent.
    const std::vector<double>& col(const std::string& name) const;
};

// Parses wrdata text. Throws Error on an empty file, a missing header, a row whose width
// differs from the header's, a field that is not a finite number, or no rows at all.
Data parse_wrdata(const std::string& text, const std::string& what);

// Lines of an ngspice log that report a failed run (errors, aborted analyses, time steps too
// small, singular matrices, missing files). Empty when the log shows none.
std::vector<std::string> log_failures(const std::string& log);

struct Runner {
    std::string ngspice = "ngspice";  // command (looked up in PATH unless it holds a '/')
    std::string osdi;                 // path of bsimcmg.osdi, written into .spiceinit
    std::string workdir;              // decks, logs and wrdata files go here
    int timeout_s = 300;              // a run that takes longer fails

    // Writes DECK.sp, runs it and returns the log text. outputs: files (relative to workdir)
    // that the deck must write; each is removed before the run and must exist after it.
    std::string run(const std::string& name, const std::string& deck,
                    const std::vector<std::string>& outputs) const;
    // Throws Error unless `ngspice -v` and coreutils' `timeout` can be started; returns the
    // version line that ngspice prints ("ngspice-45 : Circuit level simulation program").
    std::string check_available() const;
};

std::string read_file(const std::string& path);
void write_file(const std::string& path, const std::string& text);
std::string shell_quote(const std::string& s);

}  // namespace lut
