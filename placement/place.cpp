#include "placement/place.hpp"

#include <algorithm>
#include <chrono>
#include <cstdlib>
#include <map>
#include <set>
#include <z3++.h>

namespace imslice::place {
using netlist::Netlist;

static bool is_rail(const std::string& n) { return n == "VDD" || n == "VSS"; }

// A diffusion node needs a contact unless exactly two nMOS diffusion terminals touch it and
// nothing else (no gate, no pin, no rail): then the two devices abut and share it uncontacted.
bool needs_contact(const Netlist& n, const std::string& net) {
  if (is_rail(net)) return true;
  if (std::find(n.pins.begin(), n.pins.end(), net) != n.pins.end()) return true;
  int diff = 0;
  for (auto& d : n.devices) {
    if (d.gate == net) return true;
    diff += (d.drain == net) + (d.source == net);
  }
  return diff != 2;
}

static void fill_row(const Netlist& n, const Seq& s, int offset, Row& row) {
  int col = offset;
  std::string prev_right;
  bool open = false;
  for (size_t k = 0; k < s.dev.size(); ++k) {
    auto& d = n.devices[s.dev[k]];
    std::string l = s.flip[k] ? d.source : d.drain, r = s.flip[k] ? d.drain : d.source;
    if (open && prev_right == l) {
      if (needs_contact(n, l)) row.items.push_back({col++, false, l});
    } else {
      if (open) {  // diffusion break: close the previous strip with its own right contact
        row.items.push_back({col++, false, prev_right});
        row.regions.back().col_hi = col - 1;
      }
      row.regions.push_back({col, -1});
      row.items.push_back({col++, false, l});
    }
    row.items.push_back({col++, true, d.gate, s.dev[k]});
    prev_right = r;
    open = true;
    if (k + 1 == s.dev.size()) {
      row.items.push_back({col++, false, r});
      row.regions.back().col_hi = col - 1;
    }
  }
  // A row ending in an uncontacted abut cannot happen: the last right terminal is always contacted.
  row.width = col;
}

static int wiring_of(const Placement& p) {
  std::map<std::string, std::pair<int, int>> span;
  for (const Row* r : {&p.nrow, &p.prow})
    for (auto& it : r->items) {
      if (is_rail(it.net)) continue;
      auto [i, ok] = span.emplace(it.net, std::make_pair(it.col, it.col));
      if (!ok) { i->second.first = std::min(i->second.first, it.col); i->second.second = std::max(i->second.second, it.col); }
    }
  int w = 0;
  for (auto& [k, v] : span) w += v.second - v.first;
  return w;
}

Placement realise(const Netlist& n, const Seq& nseq, const Seq& pseq, int p_offset) {
  Placement p;
  p.nseq = nseq; p.pseq = pseq; p.poff = p_offset;
  fill_row(n, nseq, 0, p.nrow);
  fill_row(n, pseq, p_offset, p.prow);
  p.width = std::max(p.nrow.width, p.prow.width);
  p.wiring = wiring_of(p);
  return p;
}

static void split(const Netlist& n, std::vector<int>& nd, std::vector<int>& pd) {
  for (size_t i = 0; i < n.devices.size(); ++i) (n.devices[i].pmos ? pd : nd).push_back((int)i);
}

// Greedy Euler-path chaining: start at a node of odd remaining degree (else the first node with an
// unused edge), walk unused devices (lowest index first) until stuck, repeat.
static Seq greedy_seq(const Netlist& n, const std::vector<int>& devs) {
  Seq s;
  std::vector<bool> used(n.devices.size(), false);
  auto deg = [&](const std::string& net) {
    int k = 0;
    for (int i : devs) if (!used[i]) k += (n.devices[i].drain == net) + (n.devices[i].source == net);
    return k;
  };
  for (size_t done = 0; done < devs.size();) {
    std::string start;
    for (int i : devs) if (!used[i]) for (auto* net : {&n.devices[i].drain, &n.devices[i].source})
      if (start.empty() && deg(*net) % 2 == 1) start = *net;
    if (start.empty()) for (int i : devs) if (!used[i]) { start = n.devices[i].drain; break; }
    std::string cur = start;
    for (bool moved = true; moved;) {
      moved = false;
      for (int i : devs) {
        if (used[i]) continue;
        auto& d = n.devices[i];
        if (d.drain != cur && d.source != cur) continue;
        bool flip = d.source == cur;  // source on the left
        s.dev.push_back(i);
        s.flip.push_back(flip);
        used[i] = true;
        ++done;
        cur = flip ? d.drain : d.source;
        moved = true;
        break;
      }
    }
  }
  return s;
}

Row realise_row(const Netlist& n, const Seq& s, int offset) {
  Row r;
  if (!s.dev.empty()) fill_row(n, s, offset, r);
  return r;
}

Seq greedy_row(const Netlist& n, const std::vector<int>& devs) { return greedy_seq(n, devs); }

std::string seq_text(const Netlist& n, const Seq& s, char sep) {
  std::string o;
  for (size_t k = 0; k < s.dev.size(); ++k)
    o += (k ? std::string(1, sep) : "") + n.devices[s.dev[k]].name + ":" + (s.flip[k] ? "1" : "0");
  return o;
}

Seq seq_parse(const Netlist& n, const std::vector<std::string>& words) {
  Seq s;
  for (auto& w : words) {
    auto c = w.find(':');
    std::string name = w.substr(0, c);
    int idx = -1;
    for (size_t i = 0; i < n.devices.size(); ++i) if (n.devices[i].name == name) idx = (int)i;
    if (idx < 0 || c == std::string::npos) throw std::runtime_error("placement names unknown device '" + w + "'");
    s.dev.push_back(idx);
    s.flip.push_back(w.substr(c + 1) == "1");
  }
  return s;
}

std::string check(const Netlist& n, const Placement& p) {
  std::vector<int> seen(n.devices.size(), 0);
  for (int pm = 0; pm < 2; ++pm) {
    const Row& row = pm ? p.prow : p.nrow;
    std::map<int, const Item*> at;
    for (auto& it : row.items) {
      if (it.col < 0 || it.col >= p.width) return "item outside the cell at column " + std::to_string(it.col);
      if (at.count(it.col)) return "two items on column " + std::to_string(it.col);
      at[it.col] = &it;
    }
    for (auto& [col, it] : at) {
      if (!it->gate) continue;
      if (it->dev < 0 || it->dev >= (int)n.devices.size()) return "gate without device";
      auto& d = n.devices[it->dev];
      if (d.pmos != (pm == 1)) return d.name + " in the wrong row";
      if (d.gate != it->net) return d.name + " gate column carries " + it->net + ", not " + d.gate;
      seen[it->dev]++;
      std::string side[2];
      for (int k = 0; k < 2; ++k) {
        int c2 = col + (k ? 1 : -1);
        if (!at.count(c2)) return d.name + " has no neighbour on column " + std::to_string(c2);
        const Item* nb = at[c2];
        if (!nb->gate) { side[k] = nb->net; continue; }
        auto& e = n.devices[nb->dev];  // abutting gate: the shared node is uncontacted
        for (auto* x : {&d.drain, &d.source})
          if ((*x == e.drain || *x == e.source) && !needs_contact(n, *x)) side[k] = *x;
        if (side[k].empty()) return d.name + " abuts " + e.name + " without a shareable node";
      }
      if (!((side[0] == d.drain && side[1] == d.source) || (side[0] == d.source && side[1] == d.drain)))
        return d.name + " sits between " + side[0] + " and " + side[1] + ", not its drain/source";
    }
  }
  for (size_t i = 0; i < seen.size(); ++i)
    if (seen[i] != 1) return n.devices[i].name + " placed " + std::to_string(seen[i]) + " times";
  return "";
}

Placement greedy(const Netlist& n) {
  auto t0 = std::chrono::steady_clock::now();
  std::vector<int> nd, pd;
  split(n, nd, pd);
  Placement p = realise(n, greedy_seq(n, nd), greedy_seq(n, pd), 0);
  p.solver = "greedy";
  p.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
  return p;
}

// z3 resource units per second of budget (measured on the build machine: dsl_xor2_x1 spends about
// this many units in one second of search).
static constexpr double kRlimitPerSecond = 1.0e6;

Placement z3_place(const Netlist& n, int bound, double budget_s, int max_tracks) {
  auto t0 = std::chrono::steady_clock::now();
  std::vector<int> nd, pd;
  split(n, nd, pd);
  std::map<std::string, int> nid;
  std::vector<std::string> nets;
  for (auto& d : n.devices)
    for (auto* x : {&d.gate, &d.drain, &d.source})
      if (!nid.count(*x)) { nid[*x] = (int)nets.size(); nets.push_back(*x); }

  z3::context c;
  z3::optimize opt(c);
  z3::params prm(c);
  // Every style stops on z3's deterministic resource count (never wall-clock time), so a rebuild
  // gives the same placement on a loaded machine.
  {
    const char* rl = std::getenv("IMSLICE_RLIMIT");
    prm.set("rlimit", (unsigned)(rl ? std::atof(rl) : budget_s * kRlimitPerSecond));
  }
  opt.set(prm);
  auto I = [&](int v) { return c.int_val(v); };
  // A net whose terminals are all VREF gates is not wired along the row (each gate drops from the
  // Metal3 stripe, see routing/route.hpp): it takes no span in the wiring or the track count.
  auto local_net = [&](const std::string& name) {
    if (name != "VREF") return false;
    for (auto& d : n.devices) if (d.drain == name || d.source == name) return false;
    return true;
  };

  // One row as a sequence of slots: perm[s] = device, flip[s]; returns per-slot left/right/gate net
  // ids and the gate column of each slot and the contact columns (or -1 if uncontacted).
  struct RowVars { std::vector<z3::expr> L, R, G, gcol, lcol, rcol; z3::expr width; };
  auto make_row = [&](const std::vector<int>& devs, const std::string& tag, z3::expr offset) {
    int m = (int)devs.size();
    std::vector<z3::expr> perm, flip;
    RowVars rv{{}, {}, {}, {}, {}, {}, I(0)};
    for (int s = 0; s < m; ++s) {
      perm.push_back(c.int_const((tag + "p" + std::to_string(s)).c_str()));
      flip.push_back(c.bool_const((tag + "f" + std::to_string(s)).c_str()));
      opt.add(perm[s] >= 0 && perm[s] < m);
    }
    z3::expr_vector dv(c);
    for (auto& x : perm) dv.push_back(x);
    if (m > 1) opt.add(z3::distinct(dv));
    for (int s = 0; s < m; ++s) {
      z3::expr l = I(-1), r = I(-1), g = I(-1);
      for (int k = 0; k < m; ++k) {
        auto& d = n.devices[devs[k]];
        z3::expr is = perm[s] == k;
        l = z3::ite(is, z3::ite(flip[s], I(nid[d.source]), I(nid[d.drain])), l);
        r = z3::ite(is, z3::ite(flip[s], I(nid[d.drain]), I(nid[d.source])), r);
        g = z3::ite(is, I(nid[d.gate]), g);
      }
      rv.L.push_back(l); rv.R.push_back(r); rv.G.push_back(g);
    }
    // boundary cost between slot s and s+1: 0 uncontacted abut, 1 shared contact, 2 break.
    std::vector<z3::expr> cost;
    for (int s = 0; s + 1 < m; ++s) {
      z3::expr nc = c.bool_val(false);
      for (auto& [name, id] : nid) if (needs_contact(n, name)) nc = nc || rv.R[s] == id;
      cost.push_back(z3::ite(rv.R[s] == rv.L[s + 1], z3::ite(nc, I(1), I(0)), I(2)));
    }
    z3::expr col = offset + 1;
    for (int s = 0; s < m; ++s) {
      rv.gcol.push_back(col);
      z3::expr lc = (s == 0) ? col - 1 : z3::ite(cost[s - 1] == 0, I(-1), col - 1);
      z3::expr rc = (s + 1 == m) ? col + 1 : z3::ite(cost[s] == 0, I(-1), col + 1);
      rv.lcol.push_back(lc); rv.rcol.push_back(rc);
      if (s + 1 < m) col = col + 1 + cost[s];
    }
    rv.width = col + 2;  // last gate column + right contact + 1
    return rv;
  };
  z3::expr poff = c.int_const("poff");
  opt.add(poff >= 0);
  RowVars nr = make_row(nd, "n", I(0));
  RowVars pr = make_row(pd, "q", poff);
  z3::expr width = c.int_const("width");
  opt.add(width >= nr.width && width >= pr.width && width <= bound);
  // wiring: per routed net, its column span over both rows
  z3::expr wsum = I(0);
  std::vector<std::pair<z3::expr, z3::expr>> spans;
  for (auto& [name, id] : nid) {
    if (is_rail(name) || local_net(name)) continue;
    z3::expr lo = c.int_const(("lo_" + name).c_str()), hi = c.int_const(("hi_" + name).c_str());
    for (RowVars* rv : {&nr, &pr})
      for (size_t s = 0; s < rv->G.size(); ++s) {
        opt.add(z3::implies(rv->G[s] == id, lo <= rv->gcol[s] && hi >= rv->gcol[s]));
        opt.add(z3::implies(rv->L[s] == id && rv->lcol[s] >= 0, lo <= rv->lcol[s] && hi >= rv->lcol[s]));
        opt.add(z3::implies(rv->R[s] == id && rv->rcol[s] >= 0, lo <= rv->rcol[s] && hi >= rv->rcol[s]));
      }
    opt.add(hi >= lo);
    wsum = wsum + (hi - lo);
    spans.push_back({lo, hi});
  }
  // Routability: each routed net owns one horizontal wire, so no column may be crossed by more
  // nets than there are tracks (the router then has a chance; it still decides).
  if (max_tracks > 0)
    for (int x = 0; x < bound; ++x) {
      z3::expr cnt = I(0);
      for (auto& [lo, hi] : spans) cnt = cnt + z3::ite(lo <= x && hi >= x, I(1), I(0));
      opt.add(cnt <= max_tracks);
    }
  // symmetry: the first slot of each row is the lower-numbered of the two end devices is not
  // imposed (ends differ in nets); columns first, wiring second.
  opt.minimize(width);
  opt.minimize(wsum);
  z3::check_result res = opt.check();
  Placement p;
  double secs = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
  bool got = false;
  Seq ns, ps;
  int po = 0;
  if (res == z3::sat || res == z3::unknown) {
    try {
      z3::model m = opt.get_model();
      auto val = [&](const std::string& name) { return m.eval(c.int_const(name.c_str()), true).get_numeral_int(); };
      auto bval = [&](const std::string& name) { return m.eval(c.bool_const(name.c_str()), true).is_true(); };
      for (size_t s = 0; s < nd.size(); ++s) { ns.dev.push_back(nd[val("np" + std::to_string(s))]); ns.flip.push_back(bval("nf" + std::to_string(s))); }
      for (size_t s = 0; s < pd.size(); ++s) { ps.dev.push_back(pd[val("qp" + std::to_string(s))]); ps.flip.push_back(bval("qf" + std::to_string(s))); }
      po = val("poff");
      std::set<int> chk(ns.dev.begin(), ns.dev.end());
      got = chk.size() == nd.size();
    } catch (const z3::exception&) { got = false; }
  }
  if (got) {
    p = realise(n, ns, ps, po);
    p.solver = res == z3::sat ? "z3" : max_tracks > 0 ? "z3(resource limit: best found)" : "z3(budget hit: best found)";
    if (p.width > bound) got = false;
  }
  if (!got) {
    p = greedy(n);
    p.solver = "z3 budget hit -> greedy";
  }
  p.seconds = secs;
  return p;
}

}  // namespace imslice::place
