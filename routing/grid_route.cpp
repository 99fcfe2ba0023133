#include "routing/grid_route.hpp"

#include <chrono>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <map>
#include <z3++.h>

namespace imslice::groute {

Solution solve(const Problem& p, unsigned rlimit, unsigned long rlimit_total) {
  auto t0 = std::chrono::steady_clock::now();
  Solution out;
  const int N = (int)p.nets.size(), T = (int)p.terms.size(), V = p.n_nodes + T;
  z3::context c;
  z3::solver s(c);
  z3::params prm(c);
  prm.set("rlimit", rlimit);
  s.set(prm);

  // per vertex: allowed nets; per (net, vertex): used bool
  std::vector<std::vector<int>> vnets(V);
  for (int v = 0; v < p.n_nodes; ++v) vnets[v] = p.node_nets[v];
  for (int t = 0; t < T; ++t) vnets[p.n_nodes + t] = {p.terms[t].net};
  std::vector<std::map<int, z3::expr>> U(V);
  auto used = [&](int n, int v) -> z3::expr {
    auto it = U[v].find(n);
    return it == U[v].end() ? c.bool_val(false) : it->second;
  };
  std::vector<int> root(N, -1);
  for (int t = 0; t < T; ++t)
    if (root[p.terms[t].net] < 0) root[p.terms[t].net] = p.n_nodes + t;
  for (int v = 0; v < V; ++v)
    for (int n : vnets[v]) {
      if (v >= p.n_nodes) U[v].emplace(n, c.bool_val(true));
      else U[v].emplace(n, c.bool_const(("u" + std::to_string(n) + "_" + std::to_string(v)).c_str()));
    }
  // edges
  std::vector<std::vector<int>> inc(V);
  for (int i = 0; i < (int)p.edges.size(); ++i) { inc[p.edges[i].a].push_back(i); inc[p.edges[i].b].push_back(i); }
  std::vector<std::map<int, z3::expr>> E(p.edges.size());
  for (int i = 0; i < (int)p.edges.size(); ++i)
    for (int n : p.edges[i].nets) {
      if (!U[p.edges[i].a].count(n) || !U[p.edges[i].b].count(n)) continue;
      z3::expr e = c.bool_const(("e" + std::to_string(n) + "_" + std::to_string(i)).c_str());
      s.add(z3::implies(e, used(n, p.edges[i].a) && used(n, p.edges[i].b)));
      E[i].emplace(n, e);
    }
  auto eused = [&](int n, int i) -> z3::expr {
    auto it = E[i].find(n);
    return it == E[i].end() ? c.bool_val(false) : it->second;
  };
  // one net per node
  for (int v = 0; v < p.n_nodes; ++v) {
    auto& L = vnets[v];
    for (size_t a = 0; a < L.size(); ++a)
      for (size_t b = a + 1; b < L.size(); ++b) s.add(!(used(L[a], v) && used(L[b], v)));
  }
  // spacing conflicts: a net on v and any net on w means the same net on w
  auto occ = [&](int w) {
    z3::expr o = c.bool_val(false);
    for (int n : vnets[w]) o = o || used(n, w);
    return o;
  };
  const char* dbg = std::getenv("IMSLICE_GR_DBG");
  auto off = [&](const char* what) { return dbg && std::strstr(dbg, what); };
  if (!off("noconf")) for (auto [v, w] : p.conflicts) {
    z3::expr ow = occ(w), ov = occ(v);
    for (int n : vnets[v]) s.add(z3::implies(used(n, v) && ow, used(n, w)));
    for (int n : vnets[w]) s.add(z3::implies(used(n, w) && ov, used(n, v)));
  }
  // area: a node that needs a wire has one of its own net
  for (int v = 0; v < p.n_nodes; ++v) {
    if (!p.node_needs_wire[v] || off("noarea")) continue;
    for (int n : vnets[v]) {
      z3::expr any = c.bool_val(false);
      for (int i : inc[v]) if (p.edges[i].wire) any = any || eused(n, i);
      s.add(z3::implies(used(n, v), any));
    }
  }
  // connectivity, Boolean: every used grid node of a net has a used edge of that net, every
  // terminal of a net with more than one terminal (or a pin) has one. Whether the used edges join
  // all terminals is checked after each solve; a net found in pieces gets a cut clause (some edge
  // must leave the piece) and is solved again.
  std::vector<int> nterm(N, 0);
  for (int t = 0; t < T; ++t) nterm[p.terms[t].net]++;
  std::vector<char> has_pin(N, 0);
  for (auto& pin : p.pins) has_pin[pin.net] = 1;
  // grid nodes: two used edges (no dangling wire) unless the node ends the chosen pin edge
  std::vector<std::vector<std::pair<int, int>>> pin_ends(p.n_nodes);  // (pin, candidate) ending here
  for (size_t k = 0; k < p.pins.size(); ++k)
    for (size_t j = 0; j < p.pins[k].edges.size(); ++j) {
      auto& e = p.edges[p.pins[k].edges[j]];
      pin_ends[e.a].push_back({(int)k, (int)j});
      pin_ends[e.b].push_back({(int)k, (int)j});
    }
  std::vector<std::pair<int, z3::expr>> deg_rules;  // filled once the pin selectors exist
  for (int v = 0; v < V; ++v)
    for (int n : vnets[v]) {
      if (v >= p.n_nodes && nterm[n] < 2 && !has_pin[n]) continue;
      z3::expr_vector ev(c);
      for (int i : inc[v]) if (E[i].count(n)) ev.push_back(E[i].at(n));
      if (ev.empty()) { if (v < p.n_nodes) s.add(!used(n, v)); else s.add(c.bool_val(false)); continue; }
      if (v >= p.n_nodes) { s.add(z3::atleast(ev, 1)); continue; }
      s.add(z3::implies(used(n, v), z3::atleast(ev, 1)));
      deg_rules.push_back({v, z3::implies(used(n, v), z3::atleast(ev, 2))});
      deg_rules.back().first = v * 1000 + n;
    }
  // pins: one Metal2 edge each; pairs on adjacent columns
  std::vector<std::vector<z3::expr>> sel(p.pins.size());
  std::vector<z3::expr> pcol;
  for (size_t k = 0; k < p.pins.size(); ++k) {
    if (off("nopins")) break;
    auto& pin = p.pins[k];
    z3::expr_vector sv(c);
    z3::expr col = c.int_val(0);
    for (size_t j = 0; j < pin.edges.size(); ++j) {
      z3::expr b = c.bool_const(("pin" + std::to_string(k) + "_" + std::to_string(j)).c_str());
      s.add(z3::implies(b, eused(pin.net, pin.edges[j])));
      sel[k].push_back(b);
      sv.push_back(b);
      col = col + z3::ite(b, c.int_val(pin.col[j]), c.int_val(0));
    }
    if (off("pindbg")) { int k2 = 0; for (size_t j = 0; j < pin.edges.size(); ++j) k2 += E[pin.edges[j]].count(pin.net); fprintf(stderr, "pin %s: %zu edges, %d allowed\n", p.nets[pin.net].c_str(), pin.edges.size(), k2); }
    if (sv.empty()) { out.status = "pin " + p.nets[pin.net] + " has no Metal2 edge"; return out; }
    std::vector<int> w(sv.size(), 1);
    s.add(z3::pbeq(sv, w.data(), 1));
    pcol.push_back(col);
  }
  for (auto& [key, rule] : deg_rules) {
    int v = key / 1000, n = key % 1000;
    z3::expr endpin = c.bool_val(false);
    for (auto [k, j] : pin_ends[v]) if (p.pins[k].net == n && k < (int)sel.size() && j < (int)sel[k].size()) endpin = endpin || sel[k][j];
    s.add(endpin || rule);
  }
  if (!off("nopins") && !off("nopairs")) for (auto [i, j] : p.pin_pairs) s.add(pcol[j] == pcol[i] + 1);
  // cost: pseudo-Boolean sum of edge weights and coupled neighbour pairs
  z3::expr_vector cb(c);
  std::vector<int> cw;
  for (int i = 0; i < (int)p.edges.size(); ++i)
    for (auto& [n, e] : E[i]) if (p.edges[i].cost) { cb.push_back(e); cw.push_back(p.edges[i].cost); }
  z3::expr_vector coupv(c);
  for (auto [v, w] : p.neighbours)
    for (auto [a, b] : p.opposite) {
      z3::expr x = (used(a, v) && used(b, w)) || (used(b, v) && used(a, w));
      if (x.is_false()) continue;
      z3::expr k = c.bool_const(("cp" + std::to_string(coupv.size())).c_str());
      s.add(k == x);
      coupv.push_back(k);
      cb.push_back(k);
      cw.push_back(p.coupling_cost);
    }

  auto cut_pieces = [&](const z3::model& m) {  // returns the number of cut clauses added
    int added = 0;
    std::vector<std::vector<int>> adj(V);
    for (int n = 0; n < N; ++n) {
      std::vector<char> in(V, 0);
      std::vector<std::vector<int>> nb(V);
      bool any = false;
      for (int i = 0; i < (int)p.edges.size(); ++i) {
        auto it = E[i].find(n);
        if (it == E[i].end() || !m.eval(it->second, true).is_true()) continue;
        nb[p.edges[i].a].push_back(p.edges[i].b);
        nb[p.edges[i].b].push_back(p.edges[i].a);
        any = true;
      }
      if (!any) continue;
      std::vector<int> comp(V, -1);
      int nc = 0;
      std::vector<int> need;  // components holding a terminal
      for (int t = 0; t < T; ++t) {
        if (p.terms[t].net != n) continue;
        int v0 = p.n_nodes + t;
        if (comp[v0] < 0) {
          std::vector<int> st{v0};
          comp[v0] = nc;
          while (!st.empty()) {
            int x = st.back(); st.pop_back();
            for (int y : nb[x]) if (comp[y] < 0) { comp[y] = nc; st.push_back(y); }
          }
          need.push_back(nc++);
        }
      }
      // a used pin edge outside every terminal's piece is a piece of its own; cuts it causes hold
      // only while that pin edge is the chosen one
      int nt_pieces = (int)need.size();
      z3::expr cond = c.bool_val(true);
      for (size_t k = 0; k < p.pins.size(); ++k) {
        if (p.pins[k].net != n) continue;
        for (size_t j = 0; j < sel[k].size(); ++j) {
          if (!m.eval(sel[k][j], true).is_true()) continue;
          int v0 = p.edges[p.pins[k].edges[j]].a;
          if (comp[v0] >= 0) continue;
          std::vector<int> st{v0};
          comp[v0] = nc;
          while (!st.empty()) {
            int x = st.back(); st.pop_back();
            for (int y : nb[x]) if (comp[y] < 0) { comp[y] = nc; st.push_back(y); }
          }
          need.push_back(nc++);
          cond = cond && sel[k][j];
        }
      }
      if (need.size() < 2) continue;
      for (int k : need) {
        z3::expr leave = c.bool_val(false);
        for (int i = 0; i < (int)p.edges.size(); ++i) {
          bool ia = comp[p.edges[i].a] == k, ib = comp[p.edges[i].b] == k;
          if (ia != ib) leave = leave || eused(n, i);
        }
        // terminals in several pieces: unconditional; otherwise only while the pin stays put
        if (nt_pieces > 1 && k < nt_pieces) s.add(leave);
        else s.add(z3::implies(cond, leave));
        ++added;
      }
    }
    return added;
  };

  z3::model best(c);
  bool have = false;
  unsigned long spent = 0;
  int bound = -1;
  for (;;) {
    auto r = s.check();
    ++out.rounds;
    auto st = s.statistics();
    for (unsigned k = 0; k < st.size(); ++k)
      if (st.key(k) == "rlimit count") spent = (unsigned long)(st.is_uint(k) ? st.uint_value(k) : st.double_value(k));
    if (off("trace")) fprintf(stderr, "round %d: %s, rlimit count %lu, cost bound %d\n", out.rounds, r == z3::sat ? "sat" : r == z3::unsat ? "unsat" : "unknown", spent, bound);
    if (r == z3::sat) {
      z3::model m = s.get_model();
      if (cut_pieces(m) > 0) {
        if (spent >= rlimit_total) { out.status = have ? "best found (rlimit)" : "no solution within rlimit"; break; }
        continue;  // same bound, with the new cuts
      }
      best = m;
      have = true;
      int cost = 0;
      for (unsigned k = 0; k < cb.size(); ++k) if (best.eval(cb[(int)k], true).is_true()) cost += cw[k];
      out.cost = cost;
      bound = cost - 1;
      if (bound < 0) { out.status = "optimal"; break; }
      s.add(z3::pble(cb, cw.data(), bound));
      if (spent >= rlimit_total) { out.status = "best found (rlimit)"; break; }
      continue;
    }
    if (r == z3::unsat) out.status = have ? "optimal" : "unsat";
    else out.status = have ? "best found (rlimit)" : "no solution within rlimit";
    break;
  }
  out.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
  if (!have) return out;
  out.ok = true;
  out.coupling = 0;
  for (unsigned k = 0; k < coupv.size(); ++k) out.coupling += best.eval(coupv[(int)k], true).is_true();
  out.node_net.assign(p.n_nodes, -1);
  for (int v = 0; v < p.n_nodes; ++v)
    for (auto& [n, u] : U[v]) if (best.eval(u, true).is_true()) out.node_net[v] = n;
  out.edge_net.assign(p.edges.size(), -1);
  for (int i = 0; i < (int)p.edges.size(); ++i)
    for (auto& [n, e] : E[i]) if (best.eval(e, true).is_true()) out.edge_net[i] = n;
  for (size_t k = 0; k < p.pins.size(); ++k)
    for (size_t j = 0; j < sel[k].size(); ++j)
      if (best.eval(sel[k][j], true).is_true()) out.pin_edge.push_back(p.pins[k].edges[j]);
  return out;
}

}  // namespace imslice::groute
