// Known-answer tests for the junction geometry count
#include <dirent.h>
#include <unistd.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

#include "junctions.h"
#include "waveform.h"

using namespace meas;

namespace {

// Scratch folder

std::string folder;

std::string path_of(const std::string& name)
{
    return folder + "/" + name;
}

std::string write_text(const std::string& name, const std::string& text)
{
    const std::string path = path_of(name);
    std::ofstream file(path);
    file << text;
    return path;
}

void remove_folder()
{
    if (folder.empty())
        return;
    if (DIR* dir = opendir(folder.c_str())) {
        while (dirent* entry = readdir(dir)) {
            const std::string name = entry->d_name;
            if (name != "." && name != "..")
                std::remove(path_of(name).c_str());
        }
        closedir(dir);
    }
    rmdir(folder.c_str());
}

// Case runner

int passed = 0;
int failed = 0;

void run_case(const std::string& name, const std::function<std::string()>& body)
{
    std::string detail;
    try {
        detail = body();
    } catch (const std::exception& error) {
        detail = std::string("unexpected error: ") + error.what();
    }
    if (detail.empty()) {
        ++passed;
        std::cout << "ok " << name << "\n";
    } else {
        ++failed;
        std::cout << "FAIL " << name << ": " << detail << "\n";
    }
}

std::string first(const std::vector<std::string>& checks)
{
    for (const std::string& check : checks)
        if (!check.empty())
            return check;
    return "";
}

std::string expect_value(const std::string& text, double expected)
{
    const double value = spice_value(text);
    if (std::fabs(value - expected) <= 1e-12 * std::fabs(expected))
        return "";
    std::ostringstream message;
    message.precision(12);
    message << "'" << text << "' read as " << value << ", expected " << expected;
    return message.str();
}

std::string expect_not_number(const std::string& text)
{
    try {
        spice_value(text);
    } catch (const MeasureError&) {
        return "";
    }
    return "'" + text + "' read as a number";
}

// Command line

struct Command {
    int status;
    std::string out;
    std::string err;
};

Command junctions(const std::vector<std::string>& args)
{
    std::ostringstream out;
    std::ostringstream err;
    const int status = run_junctions(args, out, err);
    return {status, out.str(), err.str()};
}

std::string expect_mention(const std::string& text, const std::string& fragment)
{
    if (text.find(fragment) == std::string::npos)
        return "stderr '" + text + "' does not mention '" + fragment + "'";
    return "";
}

// Counts of a netlist and the stderr fragments expected for it
std::string expect_counts(const std::string& name, const std::string& text, int devices, int without,
                          const std::vector<std::string>& fragments = {})
{
    const Command result = junctions({write_text(name, text)});
    if (result.status != 0)
        return "exit status " + std::to_string(result.status) + ": " + result.err;
    const std::string expected = "junctions.devices = " + std::to_string(devices) +
                                 "\njunctions.without_geometry = " + std::to_string(without) + "\n";
    if (result.out != expected)
        return "printed '" + result.out + "', expected '" + expected + "'";
    std::size_t lines = 0;
    for (char c : result.err)
        lines += c == '\n';
    if (lines != static_cast<std::size_t>(without))
        return std::to_string(lines) + " devices listed on stderr: " + result.err;
    for (const std::string& fragment : fragments)
        if (std::string check = expect_mention(result.err, fragment); !check.empty())
            return check;
    return "";
}

std::string expect_fails(const std::vector<std::string>& args, const std::string& fragment)
{
    const Command result = junctions(args);
    if (result.status == 0)
        return "exit status 0, printed '" + result.out + "'";
    if (!result.out.empty())
        return "figures printed by a failing command: " + result.out;
    return expect_mention(result.err, fragment);
}

std::string expect_netlist_fails(const std::string& name, const std::string& text, const std::string& fragment)
{
    return expect_fails({write_text(name, text)}, fragment);
}

// Netlists

// Geometry of a device with the given fins, written as a netlist would carry it
std::string geometry(double fins, double area_scale = 1.0, double perimeter_scale = 1.0)
{
    char text[160];
    const double area = fin_junction_area * fins * area_scale;
    const double perimeter = fin_junction_perimeter * fins * perimeter_scale;
    std::snprintf(text, sizeof text, "asej=%.4g adej=%.4g psej=%.4g pdej=%.4g", area, area, perimeter, perimeter);
    return text;
}

std::string cell(const std::string& devices)
{
    return "* tail and mirror\n.subckt tail in out bias vdd vss\n" + devices + "Rload out vss 10k\n.ends\n";
}

}  // namespace

int main()
{
    char pattern[] = "/tmp/test_junctions.XXXXXX";
    if (!mkdtemp(pattern)) {
        std::cout << "FAIL setup: cannot make a temporary folder\n0 passed, 1 failed\n";
        return 1;
    }
    folder = pattern;

    // Values

    run_case("rule_per_fin", [] {
        if (std::fabs(fin_junction_area - 6.5e-9 * 17e-9) > 1e-22 ||
            std::fabs(fin_junction_perimeter - 2 * (54e-9 - 20e-9) / 2) > 1e-15)
            return std::string("the rule's constants are not 6.5 nm x 17 nm and 2 x 17 nm");
        return std::string();
    });

    run_case("spice_values", [] {
        return first({expect_value("70n", 70e-9), expect_value("2meg", 2e6), expect_value("2MEG", 2e6),
                      expect_value("1.5K", 1.5e3), expect_value("442a", 4.42e-16), expect_value("0.442f", 4.42e-16),
                      expect_value("136n", 1.36e-7), expect_value("3.646e-14", 3.646e-14),
                      expect_value("1.122E-05", 1.122e-5), expect_value("-2.5u", -2.5e-6), expect_value("1m", 1e-3),
                      expect_value(".5p", 0.5e-12), expect_value("5.", 5.0), expect_value("1g", 1e9),
                      expect_value("2t", 2e12), expect_value("1e3k", 1e6), expect_value("330", 330.0)});
    });

    run_case("spice_values_refused", [] {
        return first({expect_not_number("{1.105e-16*4}"), expect_not_number("'4*a'"), expect_not_number("1e"),
                      expect_not_number("e5"), expect_not_number("abc"), expect_not_number("1.2.3"),
                      expect_not_number("0x10"), expect_not_number("nan"), expect_not_number("inf"),
                      expect_not_number("4nm"), expect_not_number(""), expect_not_number("-"),
                      expect_not_number("1e999")});
    });

    // Counts

    run_case("geometry_on_rule", [] {
        // the first device as a netlist writes it, the second with fingers
        const std::string text = cell(
            "Nn1 out in tail vss nmos_lvt l=70n nfin=330 asej=3.646e-14 adej=3.646e-14 psej=1.122e-05 "
            "pdej=1.122e-05 $ tail\n"
            "Np1 out bias vdd vdd pmos_lvt l=20n nfin=4 nf=2 " + geometry(8) + "\n");
        return expect_counts("on_rule.sp", text, 2, 0);
    });

    run_case("parameter_missing", [] {
        const std::string text = cell("Nn1 out in tail vss nmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 "
                                      "psej=6.8e-08\n"
                                      "Nn2 tail bias vss vss nmos_lvt l=20n nfin=2\n");
        return expect_counts("missing.sp", text, 2, 2,
                             {"missing.sp:3: Nn1 in tail: missing pdej\n",
                              "missing.sp:4: Nn2 in tail: missing asej, adej, psej, pdej\n"});
    });

    run_case("perimeter_at_half", [] {
        const std::string text = cell("Nn1 out in tail vss nmos_lvt l=20n nfin=10 " + geometry(10, 1.0, 0.5) + "\n");
        return expect_counts("half.sp", text, 1, 1, {"Nn1 in tail: psej=1.7e-07 against 3.4e-07"});
    });

    run_case("area_and_perimeter_swapped", [] {
        const std::string text =
            cell("Nn1 out in tail vss nmos_lvt l=20n nfin=3 asej=1.02e-07 adej=1.02e-07 psej=3.315e-16 "
                 "pdej=3.315e-16\n");
        return expect_counts("swapped.sp", text, 1, 1, {"asej=1.02e-07 against 3.315e-16", "pdej=3.315e-16"});
    });

    run_case("fingers_multiply", [] {
        // values for nfin alone are half of what two fingers need
        const std::string text = cell("Nn1 out in tail vss nmos_lvt l=20n nfin=4 nf=2 " + geometry(4) + "\n");
        return expect_counts("fingers.sp", text, 1, 1, {"for 8 fins"});
    });

    run_case("within_one_percent", [] {
        const std::string text = cell("Nn1 out in tail vss nmos_lvt l=20n nfin=100 " + geometry(100, 1.009, 0.991) +
                                      "\n"
                                      "Nn2 out in tail vss nmos_lvt l=20n nfin=100 " + geometry(100, 1.0, 1.012) +
                                      "\n");
        return expect_counts("tolerance.sp", text, 2, 1, {"Nn2 in tail: psej="});
    });

    run_case("not_positive", [] {
        const std::string text = cell("Nn1 out in tail vss nmos_lvt l=20n nfin=1 asej=0 adej=1.105e-16 "
                                      "psej=-3.4e-8 pdej=3.4e-8\n");
        return expect_counts("negative.sp", text, 1, 1, {"asej=0 is not positive", "psej=-3.4e-8 is not positive"});
    });

    run_case("continuation_lines", [] {
        // comments and a blank line inside the device, spaces around '=', and its first line reported
        const std::string text = cell("Nn1 out in tail vss nmos_lvt\n"
                                      "+ l=20n nfin = 6 ; six fins\n"
                                      "* area first\n"
                                      "+ ASEJ=6.63e-16 AdEj=6.63e-16\n"
                                      "\n"
                                      "  + psej=2.04e-7 $ perimeter next\n"
                                      "+ pdej=2.04e-7\n"
                                      "Nn2 tail bias vss vss nmos_lvt l=20n\n"
                                      "+ nfin=2 asej=2.21e-16\n");
        return expect_counts("continued.sp", text, 2, 1, {"continued.sp:10: Nn2 in tail: missing adej"});
    });

    run_case("suffixed_values", [] {
        const std::string text = cell("Nn1 out in tail vss nmos_lvt l=20n nfin=4 asej=442a adej=0.442f "
                                      "psej=136n pdej=0.136u\n");
        return expect_counts("suffixed.sp", text, 1, 0);
    });

    run_case("top_level_and_control", [] {
        // a control section's lines are commands, whatever letter they start with
        const std::string text = cell("") +
                                 "Ntop a b c vss nmos_lvt l=20n nfin=1\n"
                                 ".control\nnoise v(out) vin dec 10 1k 1g\n.endc\n.end\nNafter a b c d nmos_lvt\n";
        return expect_counts("top.sp", text, 1, 1, {"Ntop at the top level: missing"});
    });

    run_case("files_add_up", [] {
        const std::string on_rule = write_text("add_a.sp", cell("Nn1 a b c d nmos_lvt nfin=2 " + geometry(2) + "\n"));
        const std::string off_rule = write_text("add_b.sp", cell("Nn1 a b c d nmos_lvt nfin=2\n"));
        const Command result = junctions({on_rule, off_rule, on_rule});
        if (result.status != 0)
            return "exit status " + std::to_string(result.status) + ": " + result.err;
        if (result.out != "junctions.devices = 3\njunctions.without_geometry = 1\n")
            return "printed '" + result.out + "'";
        return expect_mention(result.err, "add_b.sp:3: Nn1 in tail");
    });

    // Failures

    run_case("expression_fails", [] {
        return first({expect_netlist_fails("expression.sp",
                                           cell("Nn1 a b c d nmos_lvt nfin=4 asej={1.105e-16*4} adej=4.42e-16 "
                                                "psej=1.36e-7 pdej=1.36e-7\n"),
                                           "expression.sp:3: Nn1: asej: '{1.105e-16*4}' is not a plain number"),
                      expect_netlist_fails("fins_expression.sp", cell("Nn1 a b c d nmos_lvt nfin={ 2 * k }\n"),
                                           "nfin: '{ 2 * k }'"),
                      expect_netlist_fails("fins_quoted.sp", cell("Nn1 a b c d nmos_lvt nfin='2*k'\n"), "nfin")});
    });

    run_case("missing_file_fails", [] {
        return first({expect_fails({path_of("absent.sp")}, "absent.sp: cannot open netlist"),
                      expect_fails({write_text("present.sp", cell("Nn1 a b c d nmos_lvt nfin=1\n")),
                                    path_of("absent.sp")},
                                   "cannot open"),
                      expect_fails({folder}, "is a folder")});
    });

    run_case("no_devices_fails", [] {
        return first({expect_netlist_fails("passive.sp", cell(""), "no N instances"),
                      expect_netlist_fails("empty.sp", "", "no N instances")});
    });

    run_case("no_fins_fails", [] {
        return first({expect_netlist_fails("no_fins.sp", cell("Nn1 a b c d nmos_lvt l=20n " + geometry(1) + "\n"),
                                           "no_fins.sp:3: Nn1: no nfin"),
                      expect_netlist_fails("half_fin.sp", cell("Nn1 a b c d nmos_lvt nfin=1.5\n"),
                                           "nfin must be a positive whole number"),
                      expect_netlist_fails("zero_fingers.sp", cell("Nn1 a b c d nmos_lvt nfin=2 nf=0\n"),
                                           "nf must be a positive whole number")});
    });

    run_case("garbled_fails", [] {
        return first({expect_netlist_fails("three_nodes.sp", cell("Nn1 a b c nmos_lvt nfin=1\n"),
                                           "needs four nodes and a model"),
                      expect_netlist_fails("stray.sp", cell("Nn1 a b c d nmos_lvt nfin=1 fast\n"),
                                           "'fast' is not a parameter"),
                      expect_netlist_fails("no_value.sp", cell("Nn1 a b c d nmos_lvt nfin=\n"), "'='"),
                      expect_netlist_fails("no_name.sp", cell("Nn1 a b c d nmos_lvt nfin=1 =2\n"), "'='"),
                      expect_netlist_fails("twice.sp", cell("Nn1 a b c d nmos_lvt nfin=1 NFIN=2\n"),
                                           "nfin given twice"),
                      expect_netlist_fails("brace.sp", cell("Nn1 a b c d nmos_lvt nfin={2\n"), "unclosed"),
                      expect_netlist_fails("bad_key.sp", cell("Nn1 a b c d nmos_lvt nfin=1 2x=3\n"),
                                           "'2x=3' is not a parameter"),
                      expect_netlist_fails("lead_plus.sp", "+ nfin=2\nNn1 a b c d nmos_lvt nfin=1\n",
                                           "lead_plus.sp:1: continuation line"),
                      expect_netlist_fails("stray_ends.sp", cell("Nn1 a b c d nmos_lvt nfin=1\n") + ".ends\n",
                                           ".ends without .subckt"),
                      expect_netlist_fails("open_subckt.sp", ".subckt tail a b c d\nNn1 a b c d nmos_lvt nfin=1\n",
                                           "subcircuit tail has no .ends"),
                      expect_netlist_fails("include.sp",
                                           ".include other.sp\n" + cell("Nn1 a b c d nmos_lvt nfin=1\n"),
                                           ".include is not followed")});
    });

    run_case("usage", [] {
        const Command bare = junctions({});
        const Command option = junctions({"--all", path_of("absent.sp")});
        if (bare.status != 2 || option.status != 2)
            return "exit status " + std::to_string(bare.status) + " and " + std::to_string(option.status) +
                   ", expected 2";
        return first({expect_mention(bare.err, "usage: junctions NETLIST"), expect_mention(option.err, "--all")});
    });

    remove_folder();
    std::cout << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}
