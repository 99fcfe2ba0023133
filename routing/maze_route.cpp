#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <chrono>
#include <climits>
#include <queue>
#include <set>

#include "routing/grid_route.hpp"

namespace imslice::groute {

Solution maze(const Problem& p, int max_rounds) {
  auto t0 = std::chrono::steady_clock::now();
  const int N = (int)p.nets.size(), T = (int)p.terms.size(), V = p.n_nodes + T;
  std::vector<std::vector<int>> inc(V);
  for (int i = 0; i < (int)p.edges.size(); ++i) { inc[p.edges[i].a].push_back(i); inc[p.edges[i].b].push_back(i); }
  std::vector<std::vector<char>> eok(p.edges.size(), std::vector<char>(N, 0));
  for (int i = 0; i < (int)p.edges.size(); ++i) for (int n : p.edges[i].nets) eok[i][n] = 1;
  std::vector<std::vector<int>> confl(p.n_nodes);
  for (auto [a, b] : p.conflicts) { confl[a].push_back(b); confl[b].push_back(a); }
  std::vector<int> pin_of_net(N, -1);
  for (size_t k = 0; k < p.pins.size(); ++k) pin_of_net[p.pins[k].net] = (int)k;
  std::vector<std::vector<int>> terms(N);
  for (int t = 0; t < T; ++t) terms[p.terms[t].net].push_back(p.n_nodes + t);
  // pin columns: pairs get adjacent columns; chosen per round from the routed trees
  std::vector<int> partner(p.pins.size(), -1), side(p.pins.size(), 0);
  for (auto [i, j] : p.pin_pairs) { partner[i] = j; partner[j] = i; side[j] = 1; }
  std::vector<double> hist(p.n_nodes, 0.0);
  std::vector<std::vector<int>> tree_edges(N);
  std::vector<int> occ_count(p.n_nodes, 0);                // nets on node
  std::vector<std::vector<int>> node_users(p.n_nodes);
  Solution out;
  std::vector<int> pin_edge(p.pins.size(), -1);
  auto is_cut = [&](int i) { return !p.edges[i].wire; };
  double pres = std::getenv("IMSLICE_MAZE_PRES0") ? std::atof(std::getenv("IMSLICE_MAZE_PRES0")) : 0.5;
  const double pres_mul = std::getenv("IMSLICE_MAZE_PMUL") ? std::atof(std::getenv("IMSLICE_MAZE_PMUL")) : 1.6;
  const double pres_max = std::getenv("IMSLICE_MAZE_PMAX") ? std::atof(std::getenv("IMSLICE_MAZE_PMAX")) : 1000.0;
  int best_over = 1 << 30, best_round = 0;
  const bool classic = std::getenv("IMSLICE_MAZE_MODE") && std::atoi(std::getenv("IMSLICE_MAZE_MODE")) == 1;
  // rounds without a new fewest-overuse count before giving up (selective rounds are cheap but
  // change little each: 30 is where the cells that route at all have long converged)
  const int patience = std::getenv("IMSLICE_MAZE_PATIENCE") ? std::atoi(std::getenv("IMSLICE_MAZE_PATIENCE")) : classic ? 60 : 30;
  const double hist_step = std::getenv("IMSLICE_MAZE_HIST") ? std::atof(std::getenv("IMSLICE_MAZE_HIST")) : 1.0;
  std::vector<std::vector<char>> pin_trees(p.pins.size());
  // IMSLICE_MAZE_MODE=1: the first router (additive costs, every net rerouted each round); else
  // PathFinder costs (base + history) x (1 + present x sharers), history grown by the number of
  // clashes, and after round 1 only the nets on an overused node ripped up and rerouted
  const bool mult = !classic, selective = !classic;
  std::vector<char> dirty(N, 1);
  for (int round = 1; round <= max_rounds; ++round) {
    out.rounds = round;
    for (int nn = 0; nn < N; ++nn) {
      int n = (nn + round) % N;  // a different net first each round (deterministic)
      // selective rip-up: after the first round only the nets on an overused node are rerouted
      // (with pins chosen after routing every net is redone: its pin path is part of the round)
      if (selective && round > 1 && !p.pin_col.empty() && !dirty[n]) continue;
      // rip up
      for (int i : tree_edges[n])
        for (int v : {p.edges[i].a, p.edges[i].b})
          if (v < p.n_nodes) { auto& u = node_users[v]; auto it = std::find(u.begin(), u.end(), n); if (it != u.end()) u.erase(it); }
      tree_edges[n].clear();
      if (terms[n].empty()) continue;
      std::vector<char> in_tree(V, 0);
      in_tree[terms[n][0]] = 1;
      auto node_cost = [&](int v) {
        if (v >= p.n_nodes) return 0.0;
        int others = 0;
        for (int u : node_users[v]) if (u != n) ++others;
        for (int w : confl[v]) for (int u : node_users[w]) if (u != n) ++others;
        if (mult) return (1.0 + hist[v]) * (1.0 + pres * others);
        return 1.0 + hist[v] + pres * others * 20.0;
      };
      // targets: remaining terminals, then the pin (any Metal2 edge of the pin's candidate set)
      std::vector<int> todo(terms[n].begin() + 1, terms[n].end());
      int pin = pin_of_net[n];
      bool pin_needed = pin >= 0;
      std::set<int> pin_targets;  // vertex ids: a Metal2 node that ends a candidate pin edge
      std::vector<int> used_edges;
      auto dijkstra = [&](const std::vector<char>& target) -> int {
        // state: vertex * 2 + (entered by a cut)
        std::vector<double> dist(2 * V, 1e300);
        std::vector<int> prev(2 * V, -1), pedge(2 * V, -1);
        using Q = std::pair<double, int>;
        std::priority_queue<Q, std::vector<Q>, std::greater<Q>> q;
        for (int v = 0; v < V; ++v) if (in_tree[v]) { dist[2 * v] = 0; q.push({0, 2 * v}); }
        while (!q.empty()) {
          auto [d, s] = q.top(); q.pop();
          if (d > dist[s]) continue;
          int v = s / 2;
          bool cut_in = s % 2;
          if (target[v] && !in_tree[v]) {
            // walk back
            for (int x = s; prev[x] >= 0; x = prev[x]) { used_edges.push_back(pedge[x]); }
            return v;
          }
          for (int i : inc[v]) {
            if (!eok[i][n]) continue;
            if (cut_in && is_cut(i)) continue;  // no cut straight after a cut: the node needs a wire
            int w = p.edges[i].a == v ? p.edges[i].b : p.edges[i].a;
            double nd = d + p.edges[i].cost + node_cost(w);
            int s2 = 2 * w + (is_cut(i) ? 1 : 0);
            if (nd < dist[s2]) { dist[s2] = nd; prev[s2] = s; pedge[s2] = i; q.push({nd, s2}); }
          }
        }
        return -1;
      };
      bool fail = false;
      while (!todo.empty()) {
        std::vector<char> target(V, 0);
        for (int t : todo) target[t] = 1;
        used_edges.clear();
        int got = dijkstra(target);
        if (got < 0) { fail = true; break; }
        for (int i : used_edges) { tree_edges[n].push_back(i); in_tree[p.edges[i].a] = in_tree[p.edges[i].b] = 1; }
        todo.erase(std::find(todo.begin(), todo.end(), got));
      }
      if (fail) { out.status = "net " + p.nets[n] + " cannot reach all its terminals"; return out; }
      if (pin >= 0 && !p.pin_col.empty()) {
        // the pin's column is fixed: reach a Metal2 node there that starts a candidate pin edge,
        // unless the tree already holds one
        auto& P = p.pins[pin];
        std::set<int> te(tree_edges[n].begin(), tree_edges[n].end());
        int chosen = -1;
        for (size_t j = 0; j < P.edges.size(); ++j) if (P.col[j] == p.pin_col[pin] && te.count(P.edges[j])) chosen = P.edges[j];
        if (chosen < 0) {
          std::vector<char> target(V, 0);
          std::vector<std::vector<int>> at(V);
          for (size_t j = 0; j < P.edges.size(); ++j) {
            int e = P.edges[j];
            if (P.col[j] != p.pin_col[pin] || !eok[e][n]) continue;
            target[p.edges[e].a] = target[p.edges[e].b] = 1;
            at[p.edges[e].a].push_back(e);
            at[p.edges[e].b].push_back(e);
          }
          used_edges.clear();
          int got = dijkstra(target);
          if (got < 0) { out.status = "pin " + p.nets[n] + " cannot reach column " + std::to_string(p.pin_col[pin]); return out; }
          for (int i : used_edges) { tree_edges[n].push_back(i); in_tree[p.edges[i].a] = in_tree[p.edges[i].b] = 1; }
          double bc = 1e300;
          for (int e : at[got]) {
            int o = p.edges[e].a == got ? p.edges[e].b : p.edges[e].a;
            double cc = in_tree[o] ? 0 : node_cost(o);
            if (cc < bc) { bc = cc; chosen = e; }
          }
          tree_edges[n].push_back(chosen);
          in_tree[p.edges[chosen].a] = in_tree[p.edges[chosen].b] = 1;
        }
        pin_edge[pin] = chosen;
        pin_needed = false;
      }
      if (pin_needed) {
        // distances from the tree to every Metal2 edge start of this pin (the pair is chosen below)
        pin_trees[pin] = in_tree;
      }
      for (int i : tree_edges[n])
        for (int v : {p.edges[i].a, p.edges[i].b})
          if (v < p.n_nodes) { auto& u = node_users[v]; if (std::find(u.begin(), u.end(), n) == u.end()) u.push_back(n); }
    }
    // pins: for each pin (pairs jointly) the cheapest Metal2 edge reachable from its net's tree
    for (size_t k = 0; k < p.pins.size() && p.pin_col.empty() && !std::getenv("IMSLICE_MAZE_NOPINS"); ++k) {
      if (side[k] == 1) continue;  // done with its partner
      std::vector<int> group{(int)k};
      if (partner[k] >= 0) group.push_back(partner[k]);
      // per pin: cost to reach each candidate edge (start vertex a, then the edge)
      std::vector<std::vector<double>> cost(group.size());
      std::vector<std::vector<std::vector<int>>> path(group.size());
      for (size_t g = 0; g < group.size(); ++g) {
        int pk = group[g], n = p.pins[pk].net;
        for (int i : tree_edges[n])
          for (int v : {p.edges[i].a, p.edges[i].b})
            if (v < p.n_nodes) { auto& u = node_users[v]; auto it = std::find(u.begin(), u.end(), n); if (it != u.end()) u.erase(it); }
        auto& in_tree = pin_trees[pk];
        auto node_cost = [&](int v) {
          if (v >= p.n_nodes) return 0.0;
          int others = 0;
          for (int u : node_users[v]) if (u != n) ++others;
          for (int w : confl[v]) for (int u : node_users[w]) if (u != n) ++others;
          if (mult) return (1.0 + hist[v]) * (1.0 + pres * others);
        return 1.0 + hist[v] + pres * others * 20.0;
        };
        std::vector<double> dist(2 * V, 1e300);
        std::vector<int> prev(2 * V, -1), pedge(2 * V, -1);
        using Q = std::pair<double, int>;
        std::priority_queue<Q, std::vector<Q>, std::greater<Q>> q;
        for (int v = 0; v < V; ++v) if (in_tree[v]) { dist[2 * v] = 0; q.push({0, 2 * v}); }
        while (!q.empty()) {
          auto [d, st] = q.top(); q.pop();
          if (d > dist[st]) continue;
          int v = st / 2;
          for (int i : inc[v]) {
            if (!eok[i][n]) continue;
            if ((st % 2) && is_cut(i)) continue;
            int w = p.edges[i].a == v ? p.edges[i].b : p.edges[i].a;
            double nd = d + p.edges[i].cost + node_cost(w);
            int s2 = 2 * w + (is_cut(i) ? 1 : 0);
            if (nd < dist[s2]) { dist[s2] = nd; prev[s2] = st; pedge[s2] = i; q.push({nd, s2}); }
          }
        }
        if (std::getenv("IMSLICE_MAZE_DBG")) {
          int fin = 0; for (int x = 0; x < 2 * V; ++x) fin += dist[x] < 1e299;
          int st = 0; for (int v = 0; v < V; ++v) st += in_tree[v];
          fprintf(stderr, "pin %s: tree %d vertices, %d states reached:", p.nets[n].c_str(), st, fin);
          for (int x = 0; x < 2 * p.n_nodes; ++x) if (dist[x] < 1e299) fprintf(stderr, " %d%s", x / 2, x % 2 ? "c" : "");
          fprintf(stderr, "\n");
        }
        auto& P = p.pins[pk];
        cost[g].assign(P.edges.size(), 1e300);
        path[g].assign(P.edges.size(), {});
        for (size_t j = 0; j < P.edges.size(); ++j) {
          int e = P.edges[j];
          if (!eok[e][n]) continue;
          int a = p.edges[e].a, b = p.edges[e].b;
          bool in_a = in_tree[a], in_b = in_tree[b];
          std::set<int> te(tree_edges[n].begin(), tree_edges[n].end());
          if (te.count(e)) { cost[g][j] = 0; continue; }
          double best = 1e300; int bs = -1;
          for (int x : {a, b}) for (int f : {0, 1}) if (dist[2 * x + f] < best) { best = dist[2 * x + f]; bs = 2 * x + f; }
          if (bs < 0) continue;
          int other = bs / 2 == a ? b : a;
          cost[g][j] = best + p.edges[e].cost + (in_a && in_b ? 0 : node_cost(other));
          std::vector<int> pe;
          for (int x = bs; prev[x] >= 0; x = prev[x]) pe.push_back(pedge[x]);
          pe.push_back(e);
          path[g][j] = pe;
        }
        for (int i : tree_edges[n])
          for (int v : {p.edges[i].a, p.edges[i].b})
            if (v < p.n_nodes) { auto& u = node_users[v]; if (std::find(u.begin(), u.end(), n) == u.end()) u.push_back(n); }
      }
      // choose: single pin -> cheapest; pair -> cheapest with column(partner) = column + 1
      double best = 1e300;
      int bj = -1, bj2 = -1;
      auto& P0 = p.pins[group[0]];
      for (size_t j = 0; j < P0.edges.size(); ++j) {
        if (cost[0][j] >= 1e299) continue;
        if (group.size() == 1) { if (cost[0][j] < best) { best = cost[0][j]; bj = (int)j; } continue; }
        auto& P1 = p.pins[group[1]];
        for (size_t j2 = 0; j2 < P1.edges.size(); ++j2) {
          if (cost[1][j2] >= 1e299 || P1.col[j2] != P0.col[j] + 1) continue;
          // the two pin edges may not be the same nodes
          if (cost[0][j] + cost[1][j2] < best) { best = cost[0][j] + cost[1][j2]; bj = (int)j; bj2 = (int)j2; }
        }
      }
      if (bj < 0) {
        out.status = "pin " + p.nets[P0.net] + " unreachable (";
        for (size_t g = 0; g < group.size(); ++g) {
          std::set<int> cols;
          for (size_t j = 0; j < cost[g].size(); ++j) if (cost[g][j] < 1e299) cols.insert(p.pins[group[g]].col[j]);
          out.status += p.nets[p.pins[group[g]].net] + " round " + std::to_string(round) + " columns";
          for (int c : cols) out.status += " " + std::to_string(c);
          out.status += "; ";
        }
        out.status += ")";
        return out;
      }
      for (size_t g = 0; g < group.size(); ++g) {
        int j = g == 0 ? bj : bj2, pk = group[g], n = p.pins[pk].net;
        pin_edge[pk] = p.pins[pk].edges[j];
        for (int i : path[g][j]) {
          if (std::find(tree_edges[n].begin(), tree_edges[n].end(), i) == tree_edges[n].end()) tree_edges[n].push_back(i);
          for (int v : {p.edges[i].a, p.edges[i].b})
            if (v < p.n_nodes) { auto& u = node_users[v]; if (std::find(u.begin(), u.end(), n) == u.end()) u.push_back(n); }
        }
      }
    }
    // overuse: a node with two nets, or conflicting nodes with different nets
    int over = 0;
    std::fill(dirty.begin(), dirty.end(), 0);
    for (int v = 0; v < p.n_nodes; ++v) {
      int clash = (int)node_users[v].size() - 1;
      for (int w : confl[v])
        for (int a : node_users[v]) for (int b : node_users[w]) if (a != b) { ++clash; dirty[b] = 1; }
      if (clash > 0) {
        ++over;
        hist[v] += mult ? hist_step * clash : hist_step;
        for (int a : node_users[v]) dirty[a] = 1;
      }
    }
    bool last = round == max_rounds || (over > 0 && round - std::min(best_round, round) > patience && over >= best_over);
    if (std::getenv("IMSLICE_MAZE_OVER") && last) {
      for (int v = 0; v < p.n_nodes; ++v) {
        std::string who;
        for (int a : node_users[v]) who += p.nets[a] + " ";
        bool bad = node_users[v].size() > 1;
        for (int w : confl[v]) for (int a : node_users[v]) for (int b : node_users[w]) if (a != b) bad = true;
        int K = 13, C = p.n_nodes / 3 / K;
        if (bad) fprintf(stderr, "over: node %d L%d trk %d col %d users %s\n", v, v / (K * C), (v / C) % K, v % C, who.c_str());
      }
    }
    if (over == 0) {
      out.ok = true;
      out.status = "maze: legal after " + std::to_string(round) + " rounds";
      break;
    }
    if (std::getenv("IMSLICE_MAZE_TRACE")) std::fprintf(stderr, "round %d over %d\n", round, over);
    pres = std::min(pres * pres_mul, pres_max);
    // stop early when the overuse has not fallen for 60 rounds (deterministic: counts rounds)
    if (over < best_over) { best_over = over; best_round = round; }
    if (round - best_round > patience) break;
    {  // name the nets on this round's overused nodes, most nodes first (ties: net order)
      std::vector<int> per(N, 0);
      for (int v = 0; v < p.n_nodes; ++v) {
        bool bad = node_users[v].size() > 1;
        for (int w : confl[v]) for (int a : node_users[v]) for (int b : node_users[w]) if (a != b) bad = true;
        if (bad) for (int a : node_users[v]) per[a]++;
      }
      std::vector<int> ord;
      for (int i = 0; i < N; ++i) if (per[i]) ord.push_back(i);
      std::stable_sort(ord.begin(), ord.end(), [&](int a, int b) { return per[a] > per[b]; });
      std::string who;
      for (size_t k = 0; k < ord.size() && k < 8; ++k) who += (k ? ", " : "") + p.nets[ord[k]] + " " + std::to_string(per[ord[k]]);
      if (ord.size() > 8) who += ", ...";
      out.status = "maze: " + std::to_string(over) + " nodes still overused (nets on them, nodes each: " + who + ")";
    }
  }
  out.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
  out.overused = out.ok ? 0 : best_over;
  if (!out.ok) return out;
  out.node_net.assign(p.n_nodes, -1);
  out.edge_net.assign(p.edges.size(), -1);
  out.cost = 0;
  for (int n = 0; n < N; ++n)
    for (int i : tree_edges[n]) {
      out.edge_net[i] = n;
      out.cost += p.edges[i].cost;
      for (int v : {p.edges[i].a, p.edges[i].b}) if (v < p.n_nodes) out.node_net[v] = n;
    }
  out.pin_edge = pin_edge;
  return out;
}

}  // namespace imslice::groute
