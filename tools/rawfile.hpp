// rawfile: reader of ngspice raw files (the output of `write` and of `ngspice -b -r`).
//
// Format, as ngspice 45 writes it: per plot, header lines
//   Title:, Date:, Command:, Plotname:, Flags: real|complex [padded], No. Variables: N, No. Points: P,
//   optional Dimensions: and Option: lines, then Variables: followed by N lines "<tab>i<tab>name<tab>type
//   [key=value ...]", then either "Values:" (ascii: per point "i" and N values, a complex value as "re,im")
//   or "Binary:\n" (per point N doubles, or N pairs of doubles for complex, little endian).
// The scale (time, frequency, sweep) is variable 0. Several plots may follow one another in one file.
// Every departure from that is an error (std::runtime_error naming the file and what is wrong): a missing
// file, an unknown header field or flag, a malformed variable line, No. Points 0, or a data section holding
// fewer bytes or values than No. Points x No. Variables. "unpadded" files (vectors of unequal length) are
// not read.
#pragma once
#include <cstddef>
#include <string>
#include <vector>

namespace raw {

struct Plot {
    std::string title, plotname;
    bool complex = false;
    std::vector<std::string> names;   // as in the file, e.g. "time", "v(out)", "i(vin)"
    std::vector<std::string> types;   // "time", "voltage", "current", "frequency", ...
    size_t points = 0;
    std::vector<std::vector<double>> re, im;  // re[var][point]; im is empty unless complex

    // Variable index by name, case-insensitive; "x" also finds "v(x)" and "v(x)" also finds "x".
    // Throws std::runtime_error if absent.
    int index(const std::string& name) const;
    // The real part of the named vector (index() rules).
    const std::vector<double>& real(const std::string& name) const;
};

// Every plot in the file, in file order.
std::vector<Plot> read(const std::string& path);

// Plot number `which` (0 = first) of the file; throws if the file has fewer plots.
Plot read_plot(const std::string& path, size_t which = 0);

}  // namespace raw
