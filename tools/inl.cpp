// inl: steps, monotonicity, DNL and INL of the rotator's code-to-phase table.
//   inl TABLE [--period-ps 400] [--codes 64] [--column rise|fall]
// TABLE: the file that rottable writes (benches/rotator/table.sh's rotator_table.txt): '#' comment lines,
// then exactly `codes` lines "code rise_ps fall_ps" for the codes 0 .. codes-1 in order. The column (the
// rising crossing unless --column fall) is read as the phase p[c] in ps over one period; see rotator.hpp
// for the definitions. Prints
//   monotonic_steps = N   of the `codes` steps, wrap from the last code to the first included (+ period),
//                         those whose phase moves forward
//   max_step_ps = X       largest step, wrap included;  max_step_code = c (the step from c to c + 1)
//   min_step_ps = X       smallest step
//   dnl_ps = X            largest |step - period / codes|
//   inl_ps = X            largest |p[c] - c x period / codes| after the mean offset is removed;
//   inl_code = c, inl_signed_ps = X  where it is, and its sign
//   span_ps = X           p[last] - p[0]
// and exits 0; on any error (missing, truncated or garbled table) prints a message on stderr, prints no
// figure, and exits 1 (2 for a usage error).
#include <cstdio>
#include <exception>
#include <string>
#include <vector>

#include "cli.hpp"
#include "rotator.hpp"

static const char* usage = "usage: inl TABLE [--period-ps 400] [--codes 64] [--column rise|fall]\n";

static int run(int argc, char** argv) {
    cli::Args args(argc, argv, {"period-ps", "codes", "column"});
    if (args.positional.size() != 1) throw cli::Usage("one TABLE file needed");
    const double period = args.number("period-ps", 400);
    const unsigned long codes = args.whole("codes", 64);
    const std::string column = args.text("column", "rise");
    if (column != "rise" && column != "fall") throw cli::Usage("--column must be rise or fall");
    if (!(period > 0) || codes < 2 || codes > 4096) throw cli::Usage("--period-ps must be positive and --codes 2 .. 4096");

    std::vector<rot::TableRow> rows = rot::read_table(args.positional[0], static_cast<int>(codes));
    std::vector<double> p;
    for (const rot::TableRow& r : rows) p.push_back(column == "rise" ? r.rise_ps : r.fall_ps);
    rot::Linearity l = rot::linearity(p, period);
    std::printf("monotonic_steps = %d\nmax_step_ps = %.4f\nmax_step_code = %d\nmin_step_ps = %.4f\ndnl_ps = %.4f\n"
                "inl_ps = %.4f\ninl_code = %d\ninl_signed_ps = %.4f\nspan_ps = %.4f\n",
                l.monotonic, l.max_step, l.max_step_at, l.min_step, l.dnl, l.inl, l.inl_at, l.inl_signed, l.span);
    return 0;
}

int main(int argc, char** argv) {
    try {
        return run(argc, argv);
    } catch (const cli::Usage& e) {
        std::fprintf(stderr, "inl: %s\n%s", e.what(), usage);
        return 2;
    } catch (const std::exception& e) {
        std::fprintf(stderr, "inl: %s\n", e.what());
        return 1;
    }
}
