#include "routing/route.hpp"

#include <chrono>
#include <set>
#include <z3++.h>

namespace imslice::route {

static bool is_rail(const std::string& n) { return n == "VDD" || n == "VSS"; }

struct Term { int col; bool pmos, gate; };

static Routing try_width(const netlist::Netlist& n, const place::Placement& p, const Geometry& g, int width, double budget_s) {
  Routing out;
  out.width = width;
  std::map<std::string, std::vector<Term>> terms;
  for (bool pm : {false, true})
    for (auto& it : (pm ? p.prow : p.nrow).items)
      if (!is_rail(it.net)) terms[it.net].push_back({it.col, pm, it.gate});
  for (auto& pin : n.pins) if (!is_rail(pin)) terms[pin];  // pins with no terminal still get a wire
  // VREF reaches every gate from the Metal3 stripe above it: when all its terminals are gates, each
  // gate gets its own short wire "VREF#<col>" on the Vref track with its own Via1/Via2 drop.
  std::set<std::string> pins(n.pins.begin(), n.pins.end());
  if (terms.count("VREF") && g.vref_track >= 0 && terms["VREF"].size() > 1) {
    bool gates = true;
    for (auto& x : terms["VREF"]) gates = gates && x.gate;
    if (gates) {
      for (auto& x : terms["VREF"]) {
        std::string k = "VREF#" + std::to_string(x.col);
        terms[k].push_back(x);
        pins.insert(k);
      }
      terms.erase("VREF");
      pins.erase("VREF");
    }
  }

  z3::context c;
  z3::optimize opt(c);
  z3::params prm(c);
  // deterministic resource limit (z3 rlimit units, about 1e6 per second here), never wall-clock time
  prm.set("rlimit", (unsigned)(budget_s * 1.0e6));
  opt.set(prm);
  std::map<std::string, z3::expr> T, LO, HI, PIN;
  auto I = [&](int v) { return c.int_val(v); };
  for (auto& [net, ts] : terms) {
    T.emplace(net, c.int_const(("t_" + net).c_str()));
    LO.emplace(net, c.int_const(("lo_" + net).c_str()));
    HI.emplace(net, c.int_const(("hi_" + net).c_str()));
    z3::expr t = T.at(net), lo = LO.at(net), hi = HI.at(net);
    opt.add(t >= g.track_lo && t <= g.track_hi);
    if ((net == "VREF" || net.rfind("VREF#", 0) == 0) && g.vref_track >= 0) opt.add(t == g.vref_track);
    opt.add(lo >= 0 && hi <= width - 1 && hi >= lo + 1);  // >= 2 columns: Metal1 area (M1.d)
    for (auto& x : ts) opt.add(lo <= x.col && hi >= x.col);
    if (pins.count(net)) {
      PIN.emplace(net, c.int_const(("p_" + net).c_str()));
      z3::expr pc = PIN.at(net);
      opt.add(pc >= lo && pc <= hi);
    }
  }
  // true/complement pins on adjacent columns; all pin columns distinct
  for (auto& [net, pc] : PIN) {
    if (PIN.count(net + "_N")) opt.add(PIN.at(net + "_N") == pc + 1);
    for (auto& [net2, pc2] : PIN) if (net < net2) opt.add(pc != pc2);
  }
  if (PIN.count(n.q) && PIN.count(n.qb)) opt.add(PIN.at(n.qb) == PIN.at(n.q) + 1);
  // wires on one track may not share a column
  std::vector<std::string> names;
  for (auto& [net, ts] : terms) names.push_back(net);
  for (size_t a = 0; a < names.size(); ++a)
    for (size_t b = a + 1; b < names.size(); ++b) {
      auto &A = names[a], &B = names[b];
      opt.add(z3::implies(T.at(A) == T.at(B), HI.at(A) < LO.at(B) || HI.at(B) < LO.at(A)));
    }
  // per column: GatPoly pads of an nMOS and a pMOS gate, and Metal2 of different nets, stay apart.
  // Spacings in tracks: pads 0.30 tall need Gat.b, Metal2 ends need Mn.b (from the Geometry numbers).
  int tp = g.track_pitch;
  int d_m2 = (2 * g.m2_end + g.m2_space + tp - 1) / tp;             // diff seg vs diff seg
  int d_pin = (g.pin_half + g.m2_end + g.m2_space + tp - 1) / tp;   // pin stub vs diff seg
  int d_pinpin = (2 * g.pin_half + g.m2_space + tp - 1) / tp;
  for (int col = 0; col < width; ++col) {
    std::vector<std::pair<std::string, Term>> here;
    for (auto& [net, ts] : terms) for (auto& x : ts) if (x.col == col) here.push_back({net, x});
    for (auto& [a, ta] : here)
      for (auto& [b, tb] : here) {
        if (a == b || ta.pmos || !tb.pmos) continue;
        if (ta.gate && tb.gate) opt.add(T.at(b) >= T.at(a) + 2);            // poly pads 0.30, Gat.b
        if (!ta.gate && !tb.gate) opt.add(T.at(b) >= T.at(a) + d_m2);       // Metal2 from both rows
      }
    for (auto& [pn, pc] : PIN) {
      for (auto& [a, ta] : here) {
        if (a == pn || ta.gate) continue;
        if (!ta.pmos) opt.add(z3::implies(pc == col, T.at(pn) >= T.at(a) + d_pin));
        else opt.add(z3::implies(pc == col, T.at(pn) <= T.at(a) - d_pin));
      }
      (void)d_pinpin;
    }
  }
  z3::expr cost = I(0);
  for (auto& net : names) cost = cost + (HI.at(net) - LO.at(net));
  opt.minimize(cost);
  auto r = opt.check();
  if (r == z3::unsat) { out.status = "unsat"; return out; }
  z3::model m(c);
  try { m = opt.get_model(); } catch (const z3::exception&) { out.status = "budget"; return out; }
  auto v = [&](const z3::expr& e) { return m.eval(e, true).get_numeral_int(); };
  for (auto& net : names) {
    NetRoute nr{v(T.at(net)), v(LO.at(net)), v(HI.at(net)), PIN.count(net) ? v(PIN.at(net)) : -1};
    out.nets[net] = nr;
  }
  out.status = r == z3::sat ? "sat" : "budget";
  return out;
}

Routing route(const netlist::Netlist& n, const place::Placement& p, const Geometry& g, double budget_s, int extra) {
  auto t0 = std::chrono::steady_clock::now();
  Routing r;
  for (int w = p.width; w <= p.width + extra; ++w) {
    r = try_width(n, p, g, w, budget_s);
    if (r.status == "sat" || (r.status == "budget" && !r.nets.empty())) break;
  }
  r.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
  return r;
}

}  // namespace imslice::route
