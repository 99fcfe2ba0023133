#include "synthesis/cover.hpp"

#include <algorithm>
#include <map>
#include <vector>
#include <set>

namespace imslice::synth::cover {

uint64_t cells_of(const Cube& c, int m) {
  // enumerate the free variables' values only
  const uint32_t freev = ((1u << m) - 1) & ~c.mask;
  uint64_t s = 0;
  for (uint32_t y = freev;; y = (y - 1) & freev) {
    s |= uint64_t(1) << (c.val | y);
    if (y == 0) break;
  }
  return s;
}

int literals(const Cube& c) { return __builtin_popcount(c.mask); }

std::vector<Cube> kmap_primes(uint64_t cells, int m) {
  // inside[mask << m | val]: the loop (mask, val) lies wholly on the given cells
  const uint32_t full = (1u << m) - 1;
  std::vector<char> inside(size_t(1) << (2 * m), 0);
  for (uint32_t mask = 0; mask <= full; ++mask)
    for (uint32_t val = mask;; val = (val - 1) & mask) {
      inside[mask << m | val] = (cells_of({mask, val}, m) & ~cells) == 0;
      if (val == 0) break;
    }
  std::vector<Cube> out;
  for (uint32_t mask = 0; mask <= full; ++mask)
    for (uint32_t val = mask;; val = (val - 1) & mask) {
      if (inside[mask << m | val]) {
        bool prime = true;
        for (int j = 0; j < m && prime; ++j)
          if (mask >> j & 1) {
            uint32_t b = 1u << j;
            if (inside[(mask & ~b) << m | (val & ~b)]) prime = false;
          }
        if (prime) out.push_back({mask, val});
      }
      if (val == 0) break;
    }
  return out;
}

std::vector<Cube> tabular_primes(uint64_t cells, int m) {
  const uint32_t full = (1u << m) - 1;
  std::set<Cube> column;
  for (uint32_t x = 0; x <= full; ++x)
    if (cells >> x & 1) column.insert({full, x});
  std::set<Cube> primes;
  while (!column.empty()) {
    // group by number of ones, merge neighbours differing in one bit with equal masks
    std::map<int, std::vector<Cube>> groups;
    for (auto& c : column) groups[__builtin_popcount(c.val)].push_back(c);
    std::set<Cube> next, used;
    for (auto& [ones, g] : groups) {
      auto it = groups.find(ones + 1);
      if (it == groups.end()) continue;
      for (auto& a : g)
        for (auto& b : it->second) {
          if (a.mask != b.mask) continue;
          uint32_t d = a.val ^ b.val;
          if (__builtin_popcount(d) != 1) continue;
          next.insert({a.mask & ~d, a.val & ~d});
          used.insert(a);
          used.insert(b);
        }
    }
    for (auto& c : column)
      if (!used.count(c)) primes.insert(c);
    column.swap(next);
  }
  return {primes.begin(), primes.end()};
}

namespace {
struct BB {
  uint64_t cells = 0;
  std::vector<uint64_t> cov;
  int cap = 1;
  long nodes = 0, node_limit = 400000;
  int best = 1 << 30;
  std::set<std::vector<int>> sols;
  std::vector<int> cur;
  void run(uint64_t left) {
    if (++nodes > node_limit && !sols.empty()) return;
    if ((int)cur.size() > best) return;
    if (left == 0) {
      if ((int)cur.size() < best) { best = cur.size(); sols.clear(); }
      if ((int)sols.size() < cap) {
        auto s = cur;
        std::sort(s.begin(), s.end());
        sols.insert(s);
      }
      return;
    }
    if ((int)cur.size() == best) return;  // cannot finish within best
    // lower bound: cells that pairwise need distinct primes (greedy independent set)
    int lb = 0;
    uint64_t rest = left;
    while (rest) {
      int c = __builtin_ctzll(rest);
      uint64_t reach = 0;
      for (auto v : cov)
        if (v >> c & 1) reach |= v;
      rest &= ~reach;
      rest &= ~(uint64_t(1) << c);
      ++lb;
    }
    if ((int)cur.size() + lb > best) return;
    // branch on the uncovered cell with fewest primes
    int bc = -1, bn = 1 << 30;
    for (uint64_t r = left; r; r &= r - 1) {
      int c = __builtin_ctzll(r), k = 0;
      for (auto v : cov) k += v >> c & 1;
      if (k < bn) { bn = k; bc = c; }
    }
    for (int i = 0; i < (int)cov.size(); ++i)
      if (cov[i] >> bc & 1) {
        cur.push_back(i);
        run(left & ~cov[i]);
        cur.pop_back();
      }
  }
};
}  // namespace

std::vector<std::vector<int>> min_covers_bb(uint64_t cells, int m, const std::vector<Cube>& primes, int cap) {
  BB bb;
  bb.cells = cells;
  bb.cap = cap;
  for (auto& p : primes) bb.cov.push_back(cells_of(p, m) & cells);
  bb.run(cells);
  return {bb.sols.begin(), bb.sols.end()};
}

std::vector<std::vector<int>> min_covers_petrick(uint64_t cells, int m, const std::vector<Cube>& primes, int cap) {
  std::vector<uint64_t> cov;
  for (auto& p : primes) cov.push_back(cells_of(p, m) & cells);
  // 1) essential primes: the only prime on some cell
  std::vector<int> essential;
  uint64_t covered = 0;
  for (uint64_t r = cells; r; r &= r - 1) {
    int c = __builtin_ctzll(r), only = -1, k = 0;
    for (int i = 0; i < (int)cov.size(); ++i)
      if (cov[i] >> c & 1) { ++k; only = i; }
    if (k == 1 && std::find(essential.begin(), essential.end(), only) == essential.end()) {
      essential.push_back(only);
      covered |= cov[only];
    }
  }
  uint64_t core = cells & ~covered;
  // 2) Petrick: product over core cells of (sum of primes covering it), expanded with absorption.
  using Term = std::vector<bool>;  // set of chosen primes
  std::vector<std::set<int>> prod{{}};
  bool overflow = false;
  for (uint64_t r = core; r && !overflow; r &= r - 1) {
    int c = __builtin_ctzll(r);
    std::vector<std::set<int>> next;
    for (auto& t : prod) {
      bool already = false;
      for (int i : t) already |= (cov[i] >> c & 1) != 0;
      if (already) { next.push_back(t); continue; }
      for (int i = 0; i < (int)cov.size(); ++i)
        if (cov[i] >> c & 1) {
          auto u = t;
          u.insert(i);
          next.push_back(u);
        }
    }
    // absorption: drop terms that contain another term; keep only a bounded number of shortest
    std::sort(next.begin(), next.end(), [](auto& a, auto& b) { return a.size() != b.size() ? a.size() < b.size() : a < b; });
    next.erase(std::unique(next.begin(), next.end()), next.end());
    std::vector<std::set<int>> kept;
    for (auto& t : next) {
      bool absorbed = false;
      for (auto& k : kept)
        if (std::includes(t.begin(), t.end(), k.begin(), k.end())) { absorbed = true; break; }
      if (!absorbed) kept.push_back(t);
    }
    if (kept.size() > 512) overflow = true;
    prod.swap(kept);
  }
  (void)sizeof(Term);
  if (overflow) {  // cyclic core too large for Petrick: exact branch and bound on the core
    std::vector<int> idx;
    std::vector<Cube> sub;
    for (int i = 0; i < (int)primes.size(); ++i)
      if (cov[i] & core) { idx.push_back(i); sub.push_back(primes[i]); }
    prod.clear();
    for (auto& s : min_covers_bb(core, m, sub, cap)) {
      std::set<int> t;
      for (int j : s) t.insert(idx[j]);
      prod.push_back(t);
    }
  }
  size_t best = 1 << 30;
  for (auto& t : prod) best = std::min(best, t.size());
  std::vector<std::vector<int>> out;
  for (auto& t : prod) {
    if (t.size() != best || (int)out.size() >= cap) continue;
    std::vector<int> s(essential);
    s.insert(s.end(), t.begin(), t.end());
    std::sort(s.begin(), s.end());
    out.push_back(s);
  }
  return out;
}

}  // namespace imslice::synth::cover
