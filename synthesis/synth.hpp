// Differential (DCVS / DSL) nMOS tree synthesiser: thesis section 3.3.1 (K-map and tabular methods).
// Public interface used by the other stages. Library target: imslice_synth.
#pragma once
#include <stdexcept>
#include <string>
#include <vector>

namespace imslice::synth {

// nMOS; gate is input variable `var` (0-based) or its complement. drain is the node nearer Q/QB.
struct Device { int var; bool negated; std::string drain, source; };

// foot F is the common source node of both trees (ground, or the clocked/current source later).
// QB's tree (the 1-tree) conducts exactly when f = 1, Q's tree (the 0-tree) exactly when f = 0.
struct Trees {
  int nvars;
  std::vector<std::string> var_names;
  std::vector<Device> devices;
  std::string q = "Q", qb = "QB", foot = "F";
  int levels;  // largest number of devices in series from Q or QB to F
};

enum class Method { KMap, Tabular, Disjoint };

// truth: size 2^n, index bit i = value of var i. Throws SynthError on bad input
// (size not a power of two, n > 6, names count mismatch, constant function).
Trees synthesize(const std::vector<bool>& truth, const std::vector<std::string>& var_names, Method m);
bool verify(const Trees& t, const std::vector<bool>& truth, std::string* why);  // the independent verifier
std::string to_cdl(const Trees& t, const std::string& subckt_name, double w_um);

// ---- extras (not needed by other stages) --------------------------------------------------
struct SynthError : std::runtime_error { using std::runtime_error::runtime_error; };

struct Options {
  int split = -1;              // variable used as "x1" (the top pair); -1 = try each, keep the best
  bool fallback_disjoint = true;  // keep the disjoint trees if the four-step result is larger
};
struct Info {                  // what the four-step construction did (for the CLI and report)
  int split = -1;              // the variable used as x1
  int n01 = 0, n10 = 0, n1 = 0, n0 = 0;   // cell counts in the (n-1)-variable map
  bool used_disjoint = false;  // the disjoint trees were smaller and were kept
};
Trees synthesize_ex(const std::vector<bool>& truth, const std::vector<std::string>& var_names, Method m,
                    const Options& opt, Info* info);
std::string to_text(const Trees& t);          // device list plus every conducting path
Method parse_method(const std::string& s);     // "kmap" | "tabular" | "disjoint", else SynthError
const char* method_name(Method m);

// Input parsing for the CLI (synthesis/expr.cpp). All throw SynthError with a one-line message.
struct Function { std::vector<bool> truth; std::vector<std::string> names; };
// vars: optional explicit variable order (empty = names found, sorted: a<b<..., x1<x2<...<x10).
Function parse_expr(const std::string& expr, const std::vector<std::string>& vars);
Function parse_truth_hex(const std::string& hex, int nvars /* -1 = infer */, const std::vector<std::string>& vars);
Function parse_minterms(const std::string& list, int nvars /* -1 = infer */, const std::vector<std::string>& vars);

}  // namespace imslice::synth
