#include "netlists/netlist.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <set>
#include <sstream>

#include "synthesis/synth.hpp"
#include "tech/tech.hpp"

namespace imslice::netlist {

static std::string where(const CellSpec& s, int line) {
  return s.file + ":" + std::to_string(line) + ": " + (s.name.empty() ? "?" : s.name) + ": ";
}

CellSpec read_cell(const std::string& path) {
  CellSpec s;
  s.file = path;
  std::ifstream in(path);
  if (!in) throw CellError(path + ":0: cannot open cell description");
  std::string raw;
  int lineno = 0;
  std::vector<std::pair<int, std::vector<std::string>>> rows;
  while (std::getline(in, raw)) {
    ++lineno;
    std::string line = raw.substr(0, raw.find('#'));
    std::istringstream ss(line);
    std::vector<std::string> w;
    for (std::string t; ss >> t;) w.push_back(t);
    if (w.empty()) continue;
    if (w[0] == "name" && w.size() == 2) s.name = w[1];
    rows.push_back({lineno, w});
  }
  auto num = [&](int ln, const std::vector<std::string>& w) {
    if (w.size() != 2) throw CellError(where(s, ln) + "'" + w[0] + "' takes exactly one value");
    try {
      size_t used = 0;
      double v = std::stod(w[1], &used);
      if (used != w[1].size() || !(v > 0)) throw std::invalid_argument("x");
      return v;
    } catch (const std::exception&) {
      throw CellError(where(s, ln) + "'" + w[0] + "' needs a positive number, got '" + w[1] + "'");
    }
  };
  for (auto& [ln, w] : rows) {
    const std::string& k = w[0];
    if (s.line_of.count(k)) throw CellError(where(s, ln) + "'" + k + "' given twice");
    s.line_of[k] = ln;
    if (w.size() < 2) throw CellError(where(s, ln) + "'" + k + "' has no value");
    if (k == "name") {
      if (w.size() != 2) throw CellError(where(s, ln) + "name takes one word");
    } else if (k == "style") {
      s.style = w[1];
      static const std::set<std::string> ok{"dcvs", "tap", "fill", "endcap_left", "endcap_right"};
      if (!ok.count(s.style) || w.size() != 2) throw CellError(where(s, ln) + "unknown style '" + w[1] + "'");
    } else if (k == "function") {
      for (size_t i = 1; i < w.size(); ++i) s.function += w[i];
    } else if (k == "inputs") {
      s.inputs.assign(w.begin() + 1, w.end());
    } else if (k == "outputs") {
      s.outputs.assign(w.begin() + 1, w.end());
      if (s.outputs.size() != 2) throw CellError(where(s, ln) + "outputs needs two names (true, complement)");
    } else if (k == "drive") {
      s.drive = (int)num(ln, w);
    } else if (k == "wn") {
      s.wn = num(ln, w);
    } else if (k == "wp") {
      s.wp = num(ln, w);
    } else if (k == "columns") {
      s.columns = (int)num(ln, w);
    } else if (k == "route_budget_s") {
      s.route_budget_s = num(ln, w);
    } else if (k == "budget_s") {
      s.budget_s = num(ln, w);
    } else if (k == "method") {
      s.method = w[1];
    } else {
      throw CellError(where(s, ln) + "unknown key '" + k + "'");
    }
  }
  auto need = [&](const std::string& k) {
    if (!s.line_of.count(k)) throw CellError(where(s, lineno) + "missing '" + k + "'");
  };
  need("name");
  need("style");
  if (s.style == "dcvs") {
    for (auto k : {"function", "inputs", "outputs", "wn", "wp"}) need(k);
    // W must hold one contact: Cnt.a plus Cnt.c on both sides.
    double wmin = tech::rule("Cnt.a") + 2 * tech::rule("Cnt.c");
    if (s.wn < wmin - 1e-9) throw CellError(where(s, s.line_of["wn"]) + "wn below " + std::to_string(wmin));
    if (s.wp < wmin - 1e-9) throw CellError(where(s, s.line_of["wp"]) + "wp below " + std::to_string(wmin));
  } else {
    need("columns");
  }
  return s;
}

static int to_nm(double um) { return (int)std::lround(um * 1000.0); }

Netlist build_netlist(const CellSpec& s) {
  Netlist n;
  n.name = s.name;
  if (s.style != "dcvs") return n;  // tap/fill/endcap: no devices
  synth::Trees t;
  std::vector<bool> truth;
  try {
    auto fn = synth::parse_expr(s.function, s.inputs);
    truth = fn.truth;
    if (fn.names != s.inputs) throw CellError("function variables differ from inputs");
    t = synth::synthesize(truth, s.inputs, synth::parse_method(s.method));
  } catch (const std::exception& e) {
    throw CellError(where(s, s.line_of.at("function")) + e.what());
  }
  std::string why;
  if (!synth::verify(t, truth, &why)) throw CellError(where(s, s.line_of.at("function")) + "trees fail verify: " + why);
  n.q = s.outputs[0];
  n.qb = s.outputs[1];
  n.levels = t.levels;
  for (auto& x : s.inputs) {
    n.pins.push_back(x);
    n.pins.push_back(x + "_N");
  }
  n.pins.push_back(n.q);
  n.pins.push_back(n.qb);
  n.pins.push_back("VDD");
  n.pins.push_back("VSS");
  auto rename = [&](const std::string& net) {
    if (net == t.q) return n.q;
    if (net == t.qb) return n.qb;
    if (net == t.foot) return std::string("VSS");
    return "n_" + net;  // internal tree node
  };
  int wn = to_nm(s.wn), wp = to_nm(s.wp);
  int i = 0;
  for (auto& d : t.devices) {
    std::string g = s.inputs.at(d.var) + (d.negated ? "_N" : "");
    n.devices.push_back({"MN" + std::to_string(i++), false, g, rename(d.drain), rename(d.source), wn});
  }
  // Cross-coupled latch: the pMOS on Q is gated by QB and the other way round.
  n.devices.push_back({"MP0", true, n.qb, n.q, "VDD", wp});
  n.devices.push_back({"MP1", true, n.q, n.qb, "VDD", wp});
  return n;
}

static std::string wstr(int nm) {
  char b[64];
  if (nm >= 1000) std::snprintf(b, sizeof b, "%.3gu", nm / 1000.0);
  else std::snprintf(b, sizeof b, "%.2fn", (double)nm);
  return b;
}

std::string to_cdl(const Netlist& n) {
  std::ostringstream o;
  o << "* " << n.name << ": written by imslice from the netlist stage (not from layout)\n";
  o << ".SUBCKT " << n.name;
  for (auto& p : n.pins) o << " " << p;
  o << "\n*.PININFO";
  for (auto& p : n.pins) {
    const char* dir = (p == "VDD" || p == "VSS") ? "B" : (p == n.q || p == n.qb) ? "O" : "I";
    o << " " << p << ":" << dir;
  }
  o << "\n";
  for (auto& d : n.devices) {
    o << d.name << " " << d.drain << " " << d.gate << " " << d.source << " " << (d.pmos ? "VDD" : "VSS") << " "
      << (d.pmos ? "sg13_lv_pmos" : "sg13_lv_nmos") << " m=1 w=" << wstr(d.w_nm) << " l=" << wstr((int)std::lround(tech::rule("Gat.a") * 1000)) << " ng=1\n";
  }
  o << ".ENDS\n";
  return o.str();
}

}  // namespace imslice::netlist
