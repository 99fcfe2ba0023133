// The independent switch-network verifier. It shares nothing with the synthesiser but the Trees
// type: every nMOS is a switch closed when its gate literal is 1, and for every input vector the
// nodes joined by closed switches are grouped (union-find, undirected, so sneak paths count).
#include <map>
#include <numeric>
#include <sstream>

#include "synthesis/synth.hpp"

namespace imslice::synth {

namespace {
struct Groups {
  std::vector<int> up;
  explicit Groups(int n) : up(n) { std::iota(up.begin(), up.end(), 0); }
  int root(int a) { while (up[a] != a) a = up[a] = up[up[a]]; return a; }
  void join(int a, int b) { up[root(a)] = root(b); }
  bool same(int a, int b) { return root(a) == root(b); }
};

bool fail(std::string* why, const std::string& msg) {
  if (why) *why = msg;
  return false;
}

std::string vec(const Trees& t, size_t x) {
  std::ostringstream o;
  for (int i = 0; i < t.nvars; ++i) o << (i ? " " : "") << t.var_names[i] << "=" << (x >> i & 1);
  return o.str();
}
}  // namespace

bool verify(const Trees& t, const std::vector<bool>& truth, std::string* why) {
  if (t.nvars < 1 || t.nvars > 6) return fail(why, "nvars out of range");
  if ((int)t.var_names.size() != t.nvars) return fail(why, "var_names size differs from nvars");
  if (truth.size() != (size_t(1) << t.nvars)) return fail(why, "truth table size is not 2^nvars");
  if (t.q.empty() || t.qb.empty() || t.foot.empty() || t.q == t.qb || t.q == t.foot || t.qb == t.foot)
    return fail(why, "Q, QB and F must be three distinct named nodes");
  std::map<std::string, int> id;
  auto node = [&](const std::string& s) { return id.emplace(s, (int)id.size()).first->second; };
  const int Q = node(t.q), QB = node(t.qb), F = node(t.foot);
  struct Sw { int var; bool neg; int a, b; };
  std::vector<Sw> sw;
  for (size_t i = 0; i < t.devices.size(); ++i) {
    auto& d = t.devices[i];
    if (d.var < 0 || d.var >= t.nvars) return fail(why, "device " + std::to_string(i) + " has gate variable out of range");
    if (d.drain.empty() || d.source.empty()) return fail(why, "device " + std::to_string(i) + " has an unnamed terminal");
    if (d.drain == d.source) return fail(why, "device " + std::to_string(i) + " has drain = source");
    sw.push_back({d.var, d.negated, node(d.drain), node(d.source)});
  }
  for (size_t x = 0; x < truth.size(); ++x) {
    Groups g(id.size());
    for (auto& s : sw)
      if (((x >> s.var & 1) != 0) != s.neg) g.join(s.a, s.b);
    bool qb_low = g.same(QB, F), q_low = g.same(Q, F);
    if (q_low && qb_low) return fail(why, "both Q and QB pulled down at " + vec(t, x));
    if (g.same(Q, QB)) return fail(why, "Q and QB joined at " + vec(t, x));
    if (qb_low != truth[x])
      return fail(why, std::string("QB ") + (qb_low ? "pulled down" : "not pulled down") + " but f=" + (truth[x] ? "1" : "0") +
                           " at " + vec(t, x));
    if (q_low == truth[x])
      return fail(why, std::string("Q ") + (q_low ? "pulled down" : "not pulled down") + " but f=" + (truth[x] ? "1" : "0") +
                           " at " + vec(t, x));
  }
  if (why) *why = "ok";
  return true;
}

}  // namespace imslice::synth
