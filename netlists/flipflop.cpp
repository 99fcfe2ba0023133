// Style dcvs_ff: master-slave flip-flop of two synthesised clocked DCVS latches (see flipflop.hpp).
#include "netlists/flipflop.hpp"

#include <cctype>
#include <cmath>
#include <functional>
#include <map>
#include <set>

#include "synthesis/synth.hpp"

namespace imslice::netlist {

namespace {

std::string where(const CellSpec& s, const std::string& key) {
  int ln = s.line_of.count(key) ? s.line_of.at(key) : 0;
  return s.file + ":" + std::to_string(ln) + ": " + s.name + ": ";
}

int nm(double um) { return (int)std::lround(um * 1000.0); }

}  // namespace

namespace detail {
// Exhaustive switch-network check of one latch: for every vector of its gate variables exactly one
// of the outputs has a conducting path to VSS, and it is the true output exactly when f = 0.
bool check_latch(const std::vector<Dev>& devs, const std::vector<std::string>& vars,
                 const std::function<bool(const std::map<std::string, bool>&)>& f, const std::string& q,
                 const std::string& qb, std::string* why) {
  for (size_t x = 0; x < (size_t(1) << vars.size()); ++x) {
    std::map<std::string, bool> v;
    for (size_t k = 0; k < vars.size(); ++k) v[vars[k]] = x >> k & 1;
    auto reach = [&](const std::string& from) {
      std::set<std::string> seen{from};
      std::vector<std::string> todo{from};
      while (!todo.empty()) {
        std::string n = todo.back();
        todo.pop_back();
        if (n == "VSS") return true;
        for (auto& d : devs) {
          if (v.at(d.g.var) == d.g.neg) continue;  // device off
          for (auto [a, b] : {std::pair{d.d, d.s}, std::pair{d.s, d.d}})
            if (a == n && seen.insert(b).second) todo.push_back(b);
        }
      }
      return false;
    };
    bool fq = f(v), lq = reach(q), lqb = reach(qb);
    if (lq == lqb || lq == fq) {
      std::string vec;
      for (auto& n : vars) vec += n + "=" + (v[n] ? "1 " : "0 ");
      *why = "at " + vec + "f=" + (fq ? "1" : "0") + " but " + q + (lq ? " pulled low" : " floating") + ", " + qb +
             (lqb ? " pulled low" : " floating");
      return false;
    }
  }
  return true;
}
}  // namespace detail

namespace {
using detail::Dev;
using detail::check_latch;

// Topology sa: a precharged clocked DCVS stage (StrongARM sense amplifier) whose input pair is the
// synthesised tree pair of NEXT, then a symmetric SR latch (Nikolic et al.).
//   While CLK = 0: sb, rb and the tree tops x1, x2 are precharged high; the SR latch holds Q.
//   CLK rises: the tail conducts, the tree of NEXT pulls x1 (f = 1) or x2 (f = 0) down, the
//   cross-coupled pair resolves sb or rb low with no ratio fight (precharge is off).
//   SR latch: Q pulled up by a pMOS gated by sb, pulled down by an nMOS gated by r = !rb; Q_N the
//   mirror; minimum cross-coupled keepers hold Q while sb = rb = 1.
//   An always-on nMOS between x1 and x2 keeps the resolved side connected to a conducting tree
//   when the inputs change while CLK = 1 (the stage is static, not dynamic).
// RESET: an nMOS gated by rst = !RESET_B pulls rb low (the SA goes to its "0" state whatever CLK
// is, so Q and the next evaluation both see a reset); SET: an nMOS gated by set = !SET_B pulls sb
// low, in series with an nMOS gated by RESET_B (reset wins).
void build_sense_amp(const CellSpec& s, Netlist& n, const std::string& next, bool /*uses_q*/,
                     const std::map<std::string, std::string>& letter,
                     std::map<std::string, std::pair<std::string, std::string>>& net_of) {
  auto size = [&](const std::string& k, double dflt) { return nm(s.sizes.count(k) ? s.sizes.at(k) : dflt); };
  const int wn = nm(s.wn), wp = nm(s.wp);
  const int wt = size("wt", 2 * s.wn), wxn = size("wxn", s.wn), wpre = size("wpre", s.wp), wsh = size("wsh", s.wp);
  const int wdn = size("wdn", s.wn), wdp = size("wdp", s.wp), wk = size("wk", s.wp);
  const int wcn = size("wcn", s.wn), wcp = size("wcp", s.wp);
  const int wrs = size("wrs", s.wn);   // async pull-downs on rb / sb (the set pair is two in series: twice as wide)
  auto dev = [&](const std::string& name, bool pm, const std::string& g, const std::string& d, const std::string& src, int w) {
    n.devices.push_back({name, pm, g, d, src, w});
  };
  net_of["q"] = {n.q, n.qb};
  // Synthesised tree pair of NEXT; the 1-tree (f = 1) sits under sb, the 0-tree under rb.
  std::vector<std::string> vars;
  for (auto& p : s.inputs) vars.push_back(letter.at(p));
  if (next.find('q') != std::string::npos) vars.push_back("q");
  synth::Trees t;
  std::vector<bool> truth;
  try {
    auto fn = synth::parse_expr(next, vars);
    truth = fn.truth;
    t = synth::synthesize(truth, vars, synth::parse_method(s.method));
  } catch (const std::exception& e) {
    throw CellError(where(s, "function") + e.what());
  }
  std::string why;
  if (!synth::verify(t, truth, &why)) throw CellError(where(s, "function") + "trees fail verify: " + why);
  auto rn = [&](const std::string& x) {
    if (x == t.qb) return std::string("x1");
    if (x == t.q) return std::string("x2");
    if (x == t.foot) return std::string("tail");
    return "t_" + x;
  };
  int k = 0;
  for (auto& d : t.devices) {
    auto& nets = net_of.at(vars[d.var]);
    dev("MNT" + std::to_string(k++), false, d.negated ? nets.second : nets.first, rn(d.drain), rn(d.source), wn);
  }
  n.levels = t.levels + 2;  // tree + cross-coupled nMOS + tail
  dev("MNCK", false, "CLK", "tail", "VSS", wt);       // clocked foot
  dev("MNX0", false, "rb", "sb", "x1", wxn);          // cross-coupled pair
  dev("MNX1", false, "sb", "rb", "x2", wxn);
  dev("MPX0", true, "rb", "sb", "VDD", wp);
  dev("MPX1", true, "sb", "rb", "VDD", wp);
  dev("MPP0", true, "CLK", "sb", "VDD", wpre);        // precharge while CLK = 0
  dev("MPP1", true, "CLK", "rb", "VDD", wpre);
  dev("MPP2", true, "CLK", "x1", "VDD", wpre);
  dev("MPP3", true, "CLK", "x2", "VDD", wpre);
  dev("MNSH", false, "VDD", "x1", "x2", wsh);         // always on: static while CLK = 1
  dev("MPI0", true, "sb", "s", "VDD", wcp);           // s = !sb, r = !rb
  dev("MNI0", false, "sb", "s", "VSS", wcn);
  dev("MPI1", true, "rb", "r", "VDD", wcp);
  dev("MNI1", false, "rb", "r", "VSS", wcn);
  dev("MPQ0", true, "sb", n.q, "VDD", wdp);           // symmetric SR latch drivers
  dev("MNQ0", false, "r", n.q, "VSS", wdn);
  dev("MPQ1", true, "rb", n.qb, "VDD", wdp);
  dev("MNQ1", false, "s", n.qb, "VSS", wdn);
  dev("MPK0", true, n.qb, n.q, "VDD", wk);            // keepers
  dev("MNK0", false, n.qb, n.q, "VSS", wk);
  dev("MPK1", true, n.q, n.qb, "VDD", wk);
  dev("MNK1", false, n.q, n.qb, "VSS", wk);
  const bool has_r = !s.reset.empty(), has_s = !s.set.empty();
  if (has_r) dev("MNRS", false, "rst", "rb", "VSS", wrs);
  if (has_s) {
    if (has_r) { dev("MNSS", false, "set", "sb", "n_set", 2 * wrs); dev("MNSR", false, s.reset, "n_set", "VSS", 2 * wrs); }
    else dev("MNSS", false, "set", "sb", "VSS", wrs);
  }
}

}  // namespace

Netlist build_flipflop(const CellSpec& s) {
  Netlist n;
  n.name = s.name;
  auto size = [&](const std::string& k, double dflt) { return s.sizes.count(k) ? s.sizes.at(k) : dflt; };
  const int wn = nm(s.wn), wp = nm(s.wp);
  const int wns = nm(size("wns", s.wn)), wps = nm(size("wps", s.wp));   // slave latch (default: as master)
  const int wfoot = nm(size("wfoot", s.wn));                            // shared foot (RESET_B / SET_B)
  const int wcn = nm(size("wcn", s.wn)), wcp = nm(size("wcp", s.wp));   // local clock / reset inverters
  const bool buf = s.sizes.count("wbn") > 0;
  if (buf != (s.sizes.count("wbp") > 0)) throw CellError(where(s, buf ? "wbn" : "wbp") + "output buffer needs both wbn and wbp");
  const bool has_r = !s.reset.empty(), has_s = !s.set.empty();
  if (s.topology != "sa" && s.topology != "ms") throw CellError(where(s, "topology") + "topology must be sa or ms");

  // Data input pins -> synthesiser letters (one letter each; c, m, q, r, s, t are the latch's own).
  static const std::string pool = "abdefghijk";
  if (s.inputs.size() > pool.size()) throw CellError(where(s, "inputs") + "too many inputs");
  std::map<std::string, std::string> letter;     // pin -> letter
  std::map<std::string, std::pair<std::string, std::string>> net_of;  // letter -> (true net, complement net)
  for (size_t i = 0; i < s.inputs.size(); ++i) {
    const std::string& p = s.inputs[i];
    if (p == "CLK" || p == "Q" || p == s.reset || p == s.set) throw CellError(where(s, "inputs") + "'" + p + "' is reserved");
    letter[p] = std::string(1, pool[i]);
    net_of[letter[p]] = {p, p + "_N"};
  }
  letter["Q"] = "q";
  // Rewrite `function` (over pin names and Q) into synthesiser letters, token by token.
  std::string next;
  bool uses_q = false;
  for (size_t i = 0; i < s.function.size();) {
    char ch = s.function[i];
    if (std::isalpha((unsigned char)ch) || ch == '_') {
      size_t j = i;
      while (j < s.function.size() && (std::isalnum((unsigned char)s.function[j]) || s.function[j] == '_')) ++j;
      std::string tok = s.function.substr(i, j - i);
      if (!letter.count(tok)) throw CellError(where(s, "function") + "'" + tok + "' is neither an input nor Q");
      uses_q |= tok == "Q";
      next += letter[tok];
      i = j;
    } else {
      next += ch;
      ++i;
    }
  }

  // Pins, in CDL order: data pairs, CLK, RESET_B, SET_B, Q, Q_N, VDD, VSS.
  for (auto& p : s.inputs) { n.pins.push_back(p); n.pins.push_back(p + "_N"); }
  n.pins.push_back("CLK");
  if (has_r) n.pins.push_back(s.reset);
  if (has_s) n.pins.push_back(s.set);
  n.q = s.outputs.at(0);
  n.qb = s.outputs.at(1);
  n.pins.push_back(n.q);
  n.pins.push_back(n.qb);
  n.pins.push_back("VDD");
  n.pins.push_back("VSS");

  auto dev = [&](const std::string& name, bool pm, const std::string& g, const std::string& d, const std::string& src, int w) {
    n.devices.push_back({name, pm, g, d, src, w});
  };
  if (has_r) { dev("MPR", true, s.reset, "rst", "VDD", wcp); dev("MNR", false, s.reset, "rst", "VSS", wcn); }
  if (has_s) { dev("MPS", true, s.set, "set", "VDD", wcp); dev("MNS", false, s.set, "set", "VSS", wcn); }
  if (s.topology == "sa") {
    build_sense_amp(s, n, next, uses_q, letter, net_of);
    return n;
  }
  // Internal nets: local clock inversion, reset/set inversion, master m/m_n, slave s/s_n.
  const std::string sq = buf ? "s" : n.q, sqb = buf ? "s_n" : n.qb;
  net_of["c"] = {"CLK", "clk_n"};
  net_of["m"] = {"m", "m_n"};
  net_of["t"] = {sq, sqb};           // slave state (its own feedback)
  net_of["q"] = {sq, sqb};           // Q in `function` is the slave state
  net_of["r"] = {s.reset, "rst"};
  net_of["v"] = {s.set, "set"};

  dev("MPC", true, "CLK", "clk_n", "VDD", wcp);   // the one local clock inversion
  dev("MNC", false, "CLK", "clk_n", "VSS", wcn);

  auto latch = [&](const std::string& tag, const std::string& core, std::vector<std::string> vars,
                   const std::string& out, const std::string& outb, int w, int w_p) {
    synth::Trees t;
    std::vector<bool> truth;
    try {
      auto fn = synth::parse_expr(core, vars);
      truth = fn.truth;
      t = synth::synthesize(truth, vars, synth::parse_method(s.method));
    } catch (const std::exception& e) {
      throw CellError(where(s, "function") + tag + " latch: " + e.what());
    }
    std::string why;
    if (!synth::verify(t, truth, &why)) throw CellError(where(s, "function") + tag + " latch trees fail verify: " + why);
    // Core devices, then the asynchronous peel (reset wins): foot -> RESET_B -> SET_B -> VSS.
    std::vector<Dev> devs;
    const std::string foot = (has_r || has_s) ? tag + "_foot" : "VSS";
    auto rn = [&](const std::string& x) {
      if (x == t.q) return out;
      if (x == t.qb) return outb;
      if (x == t.foot) return foot;
      return tag + "_" + x;
    };
    for (auto& d : t.devices) devs.push_back({{vars[d.var], d.negated}, rn(d.drain), rn(d.source), w});
    if (has_r && has_s) {
      devs.push_back({{"r", false}, foot, tag + "_fr", wfoot});
      devs.push_back({{"v", false}, tag + "_fr", "VSS", wfoot});
    } else if (has_r || has_s) {
      devs.push_back({{has_r ? "r" : "v", false}, foot, "VSS", wfoot});
    }
    if (has_r) devs.push_back({{"r", true}, out, "VSS", w});                   // RESET: true output low
    if (has_s) {
      if (has_r) { devs.push_back({{"v", true}, outb, tag + "_sr", w}); devs.push_back({{"r", false}, tag + "_sr", "VSS", w}); }
      else devs.push_back({{"v", true}, outb, "VSS", w});                     // SET: complement low
    }
    // Whole latch checked as a switch network over core variables plus RESET_B / SET_B.
    std::vector<std::string> all = vars;
    if (has_r) all.push_back("r");
    if (has_s) all.push_back("v");
    auto fn_all = [&](const std::map<std::string, bool>& v) {
      if (has_r && !v.at("r")) return false;
      if (has_s && !v.at("v")) return true;
      size_t x = 0;
      for (size_t k = 0; k < vars.size(); ++k) x |= size_t(v.at(vars[k])) << k;
      return (bool)truth[x];
    };
    if (!check_latch(devs, all, fn_all, out, outb, &why)) throw CellError(where(s, "function") + tag + " latch fails the switch check: " + why);
    int k = 0;
    for (auto& d : devs) {
      auto& nets = net_of.at(d.g.var);
      dev((tag == "master" ? "MNM" : "MNL") + std::to_string(k++), false, d.g.neg ? nets.second : nets.first, d.d, d.s, d.w);
    }
    dev(tag == "master" ? "MPM0" : "MPL0", true, outb, out, "VDD", w_p);   // cross-coupled pMOS latch
    dev(tag == "master" ? "MPM1" : "MPL1", true, out, outb, "VDD", w_p);
    n.levels = std::max(n.levels, t.levels + (has_r && has_s ? 2 : (has_r || has_s) ? 1 : 0));
  };
  // Master: open while CLK = 0. Variables: c, data letters, q (if NEXT uses Q), m.
  std::vector<std::string> mv{"c"};
  for (auto& p : s.inputs) mv.push_back(letter[p]);
  if (uses_q) mv.push_back("q");
  mv.push_back("m");
  latch("master", "(!c&(" + next + "))|(c&m)", mv, "m", "m_n", wn, wp);
  // Slave: open while CLK = 1.
  latch("slave", "(c&m)|(!c&t)", {"c", "m", "t"}, sq, sqb, wns, wps);
  if (buf) {  // output inverters: Q = !s_n, Q_N = !s (the latch nodes see only the inverters)
    int wbn = nm(s.sizes.at("wbn")), wbp = nm(s.sizes.at("wbp"));
    dev("MPO0", true, "s_n", n.q, "VDD", wbp);
    dev("MNO0", false, "s_n", n.q, "VSS", wbn);
    dev("MPO1", true, "s", n.qb, "VDD", wbp);
    dev("MNO1", false, "s", n.qb, "VSS", wbn);
  }
  return n;
}

}  // namespace imslice::netlist
