// The four-step K-map / tabular construction of thesis section 3.3.1, and the plain disjoint trees.
//
// Conventions (thesis): x1 is the split variable s. In the (n-1)-variable map over the other
// variables, a cell P is a 1-cell (0-cell) if f = 1 (0) for both values of x1, a 10-cell if
// f(x1=1,P) = 1 and f(x1=0,P) = 0, a 01-cell if the reverse. Each loop (cube) becomes a series
// branch; literals run from top (next to Q/QB) to bottom (next to F) in ascending variable index.
// Branches are stored as a trie rooted at F, so branches with a common lower part share devices.
// 01-branches end at a node J01 fed by x1 from Q and x1-bar from QB (sources joined, step 2);
// 10-branches end at J10 fed by x1-bar from Q and x1 from QB (step 3); 1-branches end at QB and
// 0-branches at Q (step 4). Two branches of different cell types always differ in a literal
// above the node they share, so no path through a shared node conducts between different outputs.
#include "synthesis/synth.hpp"

#include <algorithm>
#include <functional>
#include <map>
#include <set>
#include <sstream>

#include "synthesis/cover.hpp"

namespace imslice::synth {
using cover::Cube;

namespace {

struct Lit { int var; bool neg; };

// Trie of series branches rooted at F. Nodes are ints: 0 = F, then terminals and internal nodes.
struct Builder {
  int nn = 1;  // node count; node 0 is F
  struct T { int at, var; bool neg; int up; };
  std::vector<T> trie;  // trie edges: (lower node, literal) -> upper node
  struct E { int var; bool neg; int drain, source; };
  std::vector<E> devs;
  std::vector<int> terms;  // Q, QB and the junction nodes: branches end there
  int node(const std::string&) { return nn++; }
  int terminal(const std::string& n) { int id = node(n); terms.push_back(id); return id; }
  bool is_term(int id) const { return std::find(terms.begin(), terms.end(), id) != terms.end(); }
  // literals given bottom (F side) first
  void add(const std::vector<Lit>& lits, int terminal) {
    int at = 0;
    for (size_t i = 0; i < lits.size(); ++i) {
      bool last = i + 1 == lits.size();
      const T* hit = nullptr;
      for (auto& e : trie)
        if (e.at == at && e.var == lits[i].var && e.neg == lits[i].neg) { hit = &e; break; }
      if (hit) {
        if (last && hit->up != terminal)
          throw std::logic_error("synth: branch ends on a shared internal node");
        at = hit->up;
        if (!last && is_term(at)) {
          if (at == terminal) return;  // absorbed by a larger loop of the same type
          throw std::logic_error("synth: branch runs through another tree's terminal");
        }
        continue;
      }
      int up = last ? terminal : node("");
      trie.push_back({at, lits[i].var, lits[i].neg, up});
      devs.push_back({lits[i].var, lits[i].neg, up, at});
      at = up;
    }
  }
};

std::vector<Lit> branch(const Cube& c, const std::vector<int>& vars, bool from_top = false) {
  // cube over local variables; vars[j] = global index. Bottom first = descending global index.
  std::vector<Lit> out;
  for (int j = 0; j < (int)vars.size(); ++j)
    if (c.mask >> j & 1) out.push_back({vars[j], !(c.val >> j & 1)});
  std::sort(out.begin(), out.end(), [&](const Lit& a, const Lit& b) { return from_top ? a.var < b.var : a.var > b.var; });
  return out;
}

int longest(const Builder& b, int from) {
  // devices only ever point from a node to a lower node: relax longest distances to F
  std::vector<int> dist(b.nn, -1000000);
  dist[0] = 0;
  for (bool changed = true; changed;) {
    changed = false;
    for (auto& d : b.devs)
      if (dist[d.source] + 1 > dist[d.drain]) { dist[d.drain] = dist[d.source] + 1; changed = true; }
  }
  return dist[from];
}

// Choose, among the minimum covers, the one adding fewest devices (then fewest levels).
// With `private_top`, each cover may instead be built as its own trie hanging from the terminal
// (branches share their upper parts; its internal nodes are shared with nothing else).
void place_cover(Builder& b, uint64_t cells, int m, const std::vector<int>& vars, int terminal,
                 Method meth, const std::vector<int>& tops, bool from_top = false, bool private_top = false) {
  if (!cells) return;
  auto primes = meth == Method::Tabular ? cover::tabular_primes(cells, m) : cover::kmap_primes(cells, m);
  auto covers = meth == Method::Tabular ? cover::min_covers_petrick(cells, m, primes, 24)
                                        : cover::min_covers_bb(cells, m, primes, 24);
  if (covers.empty()) throw std::logic_error("synth: no cover found");
  Builder best;
  std::pair<int, int> bestk{1 << 30, 1 << 30};
  for (auto& cv : covers) {
    std::vector<Cube> cs;
    for (int i : cv) cs.push_back(primes[i]);
    // thesis: branches of smaller loops (more literals) are constructed first
    std::stable_sort(cs.begin(), cs.end(), [](const Cube& a, const Cube& c) { return cover::literals(a) > cover::literals(c); });
    Builder t = b;
    for (auto& c : cs) t.add(branch(c, vars, from_top), terminal);
    int lv = 0;
    for (int top : tops) lv = std::max(lv, longest(t, top));
    std::pair<int, int> k{(int)t.devs.size(), lv};
    if (k < bestk) { bestk = k; best = t; }
    if (!private_top) continue;
    Builder r;  // node 0 stands for the terminal while building
    int f = r.terminal("F");
    for (auto& c : cs) r.add(branch(c, vars, true), f);
    Builder u = b;
    std::vector<int> id(r.nn);
    for (int i = 1; i < r.nn; ++i) id[i] = (int)i == f ? 0 : u.node("");
    id[0] = terminal;
    for (auto& d : r.devs) u.devs.push_back({d.var, d.neg, id[d.source], id[d.drain]});
    lv = 0;
    for (int top : tops) lv = std::max(lv, longest(u, top));
    k = {(int)u.devs.size(), lv};
    if (k < bestk) { bestk = k; best = u; }
  }
  b = best;
}

Trees finish(const Builder& b, const std::vector<std::string>& names, int q, int qb) {
  Trees t;
  t.nvars = names.size();
  t.var_names = names;
  // rename: terminals keep names, internal nodes n1, n2... in order of appearance
  std::map<int, std::string> nm{{0, "F"}, {q, "Q"}, {qb, "QB"}};
  int k = 0;
  auto name = [&](int id) {
    auto it = nm.find(id);
    if (it != nm.end()) return it->second;
    return nm[id] = "n" + std::to_string(++k);
  };
  for (auto& d : b.devs) {
    std::string dr = name(d.drain), so = name(d.source);
    t.devices.push_back({d.var, d.neg, dr, so});
  }
  t.levels = std::max(longest(b, q), longest(b, qb));
  return t;
}

// One tree alone (disjoint construction), as the smaller of two tries: branches sharing their
// lower parts (rooted at F) or their upper parts (rooted at the output). Node 0 = F, 1 = output.
Builder single(uint64_t cells, int n, const std::string& out) {
  std::vector<int> vars(n);
  for (int i = 0; i < n; ++i) vars[i] = i;
  Builder low;
  int o = low.terminal(out);
  place_cover(low, cells, n, vars, o, Method::KMap, {o});
  Builder r;  // rooted at the output: node 0 is the output while building
  int f = r.terminal("F");
  place_cover(r, cells, n, vars, f, Method::KMap, {f}, true);
  Builder high;
  high.terminal(out);
  auto id = [&](int k) { return k == 0 ? 1 : k == f ? 0 : k; };
  for (int k = 2; k < r.nn; ++k) high.node("");
  for (auto& d : r.devs) high.devs.push_back({d.var, d.neg, id(d.source), id(d.drain)});
  auto key = [&](const Builder& b) { return std::make_pair(b.devs.size(), longest(b, 1)); };
  return key(high) < key(low) ? high : low;
}

Trees disjoint(const std::vector<bool>& f, const std::vector<std::string>& names) {
  int n = names.size();
  uint64_t ones = 0, zeros = 0;
  for (size_t x = 0; x < f.size(); ++x) (f[x] ? ones : zeros) |= uint64_t(1) << x;
  // no branch is shared between the 1- and the 0-tree; they meet only at F
  Builder one = single(ones, n, "QB"), zero = single(zeros, n, "Q");
  Builder all = one;
  int q = all.terminal("Q");
  std::map<int, int> remap{{0, 0}, {1, q}};
  for (int i = 2; i < zero.nn; ++i) remap[i] = all.node("");
  for (auto& d : zero.devs) all.devs.push_back({d.var, d.neg, remap[d.drain], remap[d.source]});
  return finish(all, names, q, 1);
}

Trees four_step(const std::vector<bool>& f, const std::vector<std::string>& names, Method meth, int s, bool priv, Info* info) {
  int n = names.size(), m = n - 1;
  std::vector<int> vars;
  for (int i = 0; i < n; ++i)
    if (i != s) vars.push_back(i);
  // step 1: classify the cells of the (n-1)-variable map
  uint64_t c01 = 0, c10 = 0, c1 = 0, c0 = 0;
  for (uint32_t p = 0; p < (1u << m); ++p) {
    uint32_t x = 0;
    for (int j = 0; j < m; ++j)
      if (p >> j & 1) x |= 1u << vars[j];
    bool f0 = f[x], f1 = f[x | (1u << s)];
    uint64_t bit = uint64_t(1) << p;
    if (f1 && f0) c1 |= bit;
    else if (!f1 && !f0) c0 |= bit;
    else if (f1) c10 |= bit;
    else c01 |= bit;
  }
  if (info) {
    info->split = s;
    info->n01 = __builtin_popcountll(c01);
    info->n10 = __builtin_popcountll(c10);
    info->n1 = __builtin_popcountll(c1);
    info->n0 = __builtin_popcountll(c0);
  }
  Builder b;
  int q = b.terminal("Q"), qb = b.terminal("QB");
  const uint64_t all = m == 6 ? ~uint64_t(0) : (uint64_t(1) << (1u << m)) - 1;
  auto junction = [&](uint64_t cells, bool ten) {
    if (!cells) return;
    // a loop covering the whole map: the x1 pair sits directly on F
    int j = cells == all ? 0 : b.terminal("J");
    // 01: x1 from Q, x1-bar from QB. 10: x1-bar from Q, x1 from QB.
    b.devs.push_back({s, ten, q, j});
    b.devs.push_back({s, !ten, qb, j});
    if (j) place_cover(b, cells, m, vars, j, meth, {q, qb}, false, priv);
  };
  junction(c01, false);  // step 2
  junction(c10, true);   // step 3
  place_cover(b, c1, m, vars, qb, meth, {q, qb}, false, priv);  // step 4
  place_cover(b, c0, m, vars, q, meth, {q, qb}, false, priv);
  return finish(b, names, q, qb);
}

}  // namespace

Trees synthesize_ex(const std::vector<bool>& truth, const std::vector<std::string>& var_names, Method m,
                    const Options& opt, Info* info) {
  size_t sz = truth.size();
  int n = 0;
  while ((size_t(1) << n) < sz) ++n;
  if (sz == 0 || (size_t(1) << n) != sz) throw SynthError("truth table size " + std::to_string(sz) + " is not a power of two");
  if (n > 6) throw SynthError("function has " + std::to_string(n) + " inputs; at most 6 are supported");
  if (n == 0) throw SynthError("constant function: it has no trees");
  if ((int)var_names.size() != n)
    throw SynthError("got " + std::to_string(var_names.size()) + " variable names for " + std::to_string(n) + " inputs");
  bool any1 = false, any0 = false;
  for (bool v : truth) (v ? any1 : any0) = true;
  if (!any1 || !any0) throw SynthError(std::string("constant function (always ") + (any1 ? "1" : "0") + "): it has no trees");
  if (opt.split >= n) throw SynthError("split variable " + std::to_string(opt.split) + " out of range");
  Trees dis = disjoint(truth, var_names);
  if (m == Method::Disjoint) {
    if (info) *info = Info{};
    return dis;
  }
  Trees best;
  Info bi;
  bool have = false;
  for (int s = 0; s < n; ++s) {
    if (opt.split >= 0 && s != opt.split) continue;
    for (bool priv : {false, true}) {
    Info in;
    Trees t = four_step(truth, var_names, m, s, priv, &in);
    if (!have || t.devices.size() < best.devices.size() ||
        (t.devices.size() == best.devices.size() && t.levels < best.levels)) {
      best = t;
      bi = in;
      have = true;
    }
    }
  }
  if (opt.fallback_disjoint && dis.devices.size() < best.devices.size()) {
    best = dis;
    bi.used_disjoint = true;
  }
  if (info) *info = bi;
  return best;
}

Trees synthesize(const std::vector<bool>& truth, const std::vector<std::string>& var_names, Method m) {
  return synthesize_ex(truth, var_names, m, Options{}, nullptr);
}

Method parse_method(const std::string& s) {
  if (s == "kmap") return Method::KMap;
  if (s == "tabular") return Method::Tabular;
  if (s == "disjoint") return Method::Disjoint;
  throw SynthError("unknown method '" + s + "' (use kmap, tabular or disjoint)");
}

const char* method_name(Method m) {
  switch (m) {
    case Method::KMap: return "kmap";
    case Method::Tabular: return "tabular";
    default: return "disjoint";
  }
}

static std::string gate_name(const Trees& t, const Device& d) {
  return t.var_names.at(d.var) + (d.negated ? "_n" : "");
}

std::string to_cdl(const Trees& t, const std::string& subckt_name, double w_um) {
  std::ostringstream o;
  o << "* " << subckt_name << ": DCVS/DSL nMOS tree pair from imslice synth, " << t.devices.size()
    << " devices, " << t.levels << " levels\n";
  o << "* QB is pulled down when f = 1 (1-tree), Q when f = 0 (0-tree); F is the common foot\n";
  o << ".SUBCKT " << subckt_name << " " << t.q << " " << t.qb << " " << t.foot;
  for (auto& v : t.var_names) o << " " << v << " " << v << "_n";
  o << " VSS\n";
  char w[32];
  snprintf(w, sizeof w, "%.2fu", w_um);
  int i = 0;
  for (auto& d : t.devices)
    o << "MN" << i++ << " " << d.drain << " " << gate_name(t, d) << " " << d.source << " VSS sg13_lv_nmos m=1 w=" << w
      << " l=0.13u ng=1\n";
  o << ".ENDS\n";
  return o.str();
}

std::string to_text(const Trees& t) {
  std::ostringstream o;
  auto lit = [&](const Device& d) { return t.var_names.at(d.var) + (d.negated ? "'" : ""); };
  std::map<std::string, std::vector<const Device*>> down;
  for (auto& d : t.devices) down[d.drain].push_back(&d);
  for (auto [title, top] : {std::pair<std::string, std::string>{"1-tree (pulls " + t.qb + " low when f=1)", t.qb},
                            {"0-tree (pulls " + t.q + " low when f=0)", t.q}}) {
    o << title << ":\n";
    std::vector<std::string> path{top};
    std::function<void(const std::string&)> walk = [&](const std::string& n) {
      if (n == t.foot) {
        o << "  ";
        for (auto& p : path) o << p;
        o << "\n";
        return;
      }
      for (auto* d : down[n]) {
        path.push_back(" -" + lit(*d) + "- " + d->source);
        walk(d->source);
        path.pop_back();
      }
    };
    walk(top);
  }
  o << "devices (gate: drain -> source):\n";
  for (auto& d : t.devices) o << "  " << lit(d) << ": " << d.drain << " -> " << d.source << "\n";
  return o.str();
}

}  // namespace imslice::synth
