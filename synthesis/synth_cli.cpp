// `imslice synth ...`: the tree synthesiser's subcommand.
#include <cstring>
#include <fstream>
#include <iostream>
#include <sstream>

#include "synthesis/synth.hpp"
#include "synthesis/synth_cli.hpp"

namespace imslice::synth {

static const char* kUsage =
    "usage: imslice synth (--expr EXPR | --truth-table HEX | --minterms LIST) [options]\n"
    "  --method kmap|tabular|disjoint   (default kmap)\n"
    "  --vars a,b,c      variable order (var 0 first); default: names sorted, or a,b,c... \n"
    "  --nvars N         number of inputs for --truth-table / --minterms\n"
    "  --split K         use variable K (0-based) as x1 (default: try each, keep the best)\n"
    "  --cdl FILE        write the CDL subcircuit   --name NAME (default tree)   --w UM (default 0.5)\n";

int synth_main(int argc, char** argv) {
  std::string expr, hex, mins, method = "kmap", cdl, name = "tree", vars_s;
  int nvars = -1, split = -1, given = 0;
  double w = 0.5;
  try {
    for (int i = 0; i < argc; ++i) {
      std::string a = argv[i];
      if (a == "-h" || a == "--help") { std::cout << kUsage; return 0; }
      if (i + 1 >= argc) throw SynthError("option '" + a + "' needs a value (or is unknown)");
      std::string v = argv[++i];
      auto num = [&](const std::string& s) {
        try { size_t k; int r = std::stoi(s, &k); if (k == s.size()) return r; } catch (...) {}
        throw SynthError("option '" + a + "' wants an integer, got '" + s + "'");
      };
      if (a == "--expr") { expr = v; ++given; }
      else if (a == "--truth-table") { hex = v; ++given; }
      else if (a == "--minterms") { mins = v; ++given; }
      else if (a == "--method") method = v;
      else if (a == "--cdl") cdl = v;
      else if (a == "--name") name = v;
      else if (a == "--vars") vars_s = v;
      else if (a == "--nvars") nvars = num(v);
      else if (a == "--split") split = num(v);
      else if (a == "--w") {
        try { w = std::stod(v); } catch (...) { throw SynthError("option --w wants a number, got '" + v + "'"); }
        if (!(w > 0)) throw SynthError("option --w must be positive");
      } else throw SynthError("unknown option '" + a + "'");
    }
    if (given != 1) throw SynthError("give exactly one of --expr, --truth-table, --minterms");
    Method m = parse_method(method);
    std::vector<std::string> vars;
    if (!vars_s.empty()) {
      std::stringstream ss(vars_s);
      std::string t;
      while (std::getline(ss, t, ',')) vars.push_back(t);
    }
    Function fn = !expr.empty() ? parse_expr(expr, vars)
                  : !hex.empty() ? parse_truth_hex(hex, nvars, vars)
                                 : parse_minterms(mins, nvars, vars);
    Options opt;
    opt.split = split;
    if (split >= (int)fn.names.size()) throw SynthError("--split " + std::to_string(split) + " but the function has " + std::to_string(fn.names.size()) + " inputs");
    std::ofstream cdl_out;
    if (!cdl.empty()) {
      cdl_out.open(cdl);
      if (!cdl_out) throw SynthError("cannot write CDL file '" + cdl + "'");
    }
    Info info;
    Trees t = synthesize_ex(fn.truth, fn.names, m, opt, &info);
    std::cout << "function:";
    for (auto& n : fn.names) std::cout << " " << n;
    std::cout << " (var 0 first), truth table";
    for (size_t x = fn.truth.size(); x-- > 0;) std::cout << (x % 4 == 3 ? " " : "") << fn.truth[x];
    std::cout << " (minterm " << fn.truth.size() - 1 << " first)\nmethod: " << method_name(m);
    if (m != Method::Disjoint) {
      if (info.used_disjoint) std::cout << " (disjoint trees were smaller and were kept)";
      else
        std::cout << ", x1 = " << fn.names[info.split] << "; cells: " << info.n01 << " 01, " << info.n10 << " 10, "
                  << info.n1 << " 1, " << info.n0 << " 0";
    }
    std::cout << "\n" << to_text(t);
    std::cout << "devices: " << t.devices.size() << "\nlevels: " << t.levels << "\n";
    std::string why;
    bool ok = verify(t, fn.truth, &why);
    std::cout << "verify: " << (ok ? "PASS" : "FAIL") << " (" << (ok ? "all " + std::to_string(fn.truth.size()) + " input vectors" : why) << ")\n";
    if (!cdl.empty()) {
      cdl_out << to_cdl(t, name, w);
      std::cout << "cdl: " << cdl << "\n";
    }
    return ok ? 0 : 1;
  } catch (const SynthError& e) {
    std::cerr << "imslice synth: error: " << e.what() << "\n";
    return 2;
  }
}

}  // namespace imslice::synth
