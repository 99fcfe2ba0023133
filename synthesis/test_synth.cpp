// Unit tests of the synthesiser and the verifier, with planted faults that must be caught.
#include <algorithm>
#include <functional>
#include <iostream>
#include <random>
#include <set>

#include "synthesis/cover.hpp"
#include "synthesis/synth.hpp"

using namespace imslice::synth;

static int failures = 0;
#define CHECK(cond, msg)                                                  \
  do {                                                                    \
    if (!(cond)) {                                                        \
      ++failures;                                                         \
      std::cerr << "FAIL line " << __LINE__ << ": " << msg << "\n";       \
    }                                                                     \
  } while (0)

static std::vector<bool> table(int n, const std::function<bool(unsigned)>& f) {
  std::vector<bool> t(1u << n);
  for (unsigned x = 0; x < t.size(); ++x) t[x] = f(x);
  return t;
}
static bool bit(unsigned x, int i) { return x >> i & 1; }

int main() {
  const std::vector<std::string> abc{"a", "b", "c"}, x4{"x1", "x2", "x3", "x4"};
  auto carry = table(3, [](unsigned x) { return (bit(x, 0) + bit(x, 1) + bit(x, 2)) >= 2; });
  std::string why;

  // Thesis Fig. 3.10: disjoint carry trees, ten devices. Fig. 3.13: shared, eight devices, three levels.
  Trees dis = synthesize(carry, abc, Method::Disjoint);
  CHECK(dis.devices.size() == 10, "carry disjoint devices " << dis.devices.size());
  CHECK(verify(dis, carry, &why), "carry disjoint: " << why);
  for (Method m : {Method::KMap, Method::Tabular}) {
    Info info;
    Trees t = synthesize_ex(carry, abc, m, Options{0, false}, &info);
    CHECK(t.devices.size() == 8, method_name(m) << " carry devices " << t.devices.size());
    CHECK(t.levels == 3, method_name(m) << " carry levels " << t.levels);
    CHECK(info.n10 == 2 && info.n01 == 0 && info.n1 == 1 && info.n0 == 1, "carry cell classes");
    CHECK(verify(t, carry, &why), "carry shared: " << why);
  }

  // Thesis Fig. 3.14: Q = x1'x2'x3'x4' + x1(x2+x3+x4): one 01-cell, seven 10-cells, no 1- or 0-cells.
  auto fig314 = table(4, [](unsigned x) {
    bool x1 = bit(x, 0), x2 = bit(x, 1), x3 = bit(x, 2), x4v = bit(x, 3);
    return (!x1 && !x2 && !x3 && !x4v) || (x1 && (x2 || x3 || x4v));
  });
  for (Method m : {Method::KMap, Method::Tabular}) {
    Info info;
    Trees t = synthesize_ex(fig314, x4, m, Options{0, false}, &info);
    CHECK(info.n01 == 1 && info.n10 == 7 && info.n1 == 0 && info.n0 == 0, "fig 3.14 cell classes");
    CHECK(t.devices.size() == 10, "fig 3.14 devices " << t.devices.size());
    CHECK(t.levels == 4, "fig 3.14 levels " << t.levels);
    CHECK(verify(t, fig314, &why), "fig 3.14: " << why);
    // the 01-loop's top pair: x1 from Q, x1' from QB, sources joined (thesis step 2)
    int pair = 0;
    for (auto& a : t.devices)
      for (auto& b : t.devices)
        if (a.var == 0 && !a.negated && a.drain == "Q" && b.var == 0 && b.negated && b.drain == "QB" && a.source == b.source) ++pair;
    CHECK(pair == 1, "fig 3.14: x1/x1' pair for the 01-loop, found " << pair);
  }

  // The cells the layout stage uses.
  auto nand2 = table(2, [](unsigned x) { return bit(x, 0) && bit(x, 1); });
  auto xor2 = table(2, [](unsigned x) { return bit(x, 0) != bit(x, 1); });
  Trees tn = synthesize(nand2, {"a", "b"}, Method::KMap);
  CHECK(tn.devices.size() == 4 && verify(tn, nand2, &why), "nand2: " << tn.devices.size() << " " << why);
  Trees tx = synthesize(xor2, {"a", "b"}, Method::KMap);
  CHECK(tx.devices.size() == 6 && tx.levels == 2 && verify(tx, xor2, &why), "xor2: " << tx.devices.size() << " " << why);

  // ---- planted faults: the verifier must reject each ------------------------------------
  Trees sh = synthesize_ex(carry, abc, Method::KMap, Options{0, false}, nullptr);
  std::string j10;  // the junction of the 10-loops: source of x1 from QB
  for (auto& d : sh.devices)
    if (d.var == 0 && !d.negated && d.drain == "QB") j10 = d.source;
  CHECK(!j10.empty(), "carry shared: no 10-loop junction");
  int branches = 0;
  for (size_t i = 0; i < sh.devices.size(); ++i) {
    if (sh.devices[i].drain != j10) continue;
    ++branches;
    Trees f = sh;  // one branch dropped from the shared 10-loop
    f.devices.erase(f.devices.begin() + i);
    CHECK(!verify(f, carry, &why), "dropped 10-loop branch " << i << " not caught");
  }
  CHECK(branches == 2, "carry 10-loop should have two branches, has " << branches);
  for (size_t i = 0; i < sh.devices.size(); ++i) {
    Trees f = sh;  // every single swapped literal
    f.devices[i].negated = !f.devices[i].negated;
    CHECK(!verify(f, carry, &why), "swapped literal on device " << i << " not caught");
    Trees g = sh;  // every single dropped device
    g.devices.erase(g.devices.begin() + i);
    CHECK(!verify(g, carry, &why), "dropped device " << i << " not caught");
  }
  {  // bridged node: two internal nodes shorted
    std::set<std::string> nodes;
    for (auto& d : sh.devices) for (auto* s : {&d.drain, &d.source}) if (s->at(0) == 'n') nodes.insert(*s);
    int caught = 0, pairs = 0;
    for (auto& a : nodes)
      for (auto& b : nodes) {
        if (a >= b) continue;
        ++pairs;
        Trees f = sh;
        for (auto& d : f.devices) { if (d.drain == b) d.drain = a; if (d.source == b) d.source = a; }
        caught += !verify(f, carry, &why);
      }
    CHECK(pairs > 0 && caught == pairs, "bridged internal nodes caught " << caught << " of " << pairs);
    Trees f = sh;  // bridge Q to an internal node
    f.devices.push_back(Device{0, false, "Q", "Q"});
    CHECK(!verify(f, carry, &why), "drain = source device not caught");
    Trees g = sh;
    for (auto& d : g.devices) if (d.drain == "Q") d.drain = "QB";
    CHECK(!verify(g, carry, &why), "Q tree moved to QB not caught");
  }
  CHECK(!verify(sh, table(3, [&](unsigned x) { return !carry[x]; }), &why), "wrong polarity not caught");

  // ---- cross-check of the two prime generators and cover methods on random cell sets --------
  std::mt19937_64 rng(7);
  for (int k = 0; k < 300; ++k) {
    int m = 1 + k % 5;
    uint64_t cells = rng() & ((m == 6 ? ~0ull : (1ull << (1 << m)) - 1));
    if (!cells) continue;
    auto p1 = cover::kmap_primes(cells, m), p2 = cover::tabular_primes(cells, m);
    std::sort(p1.begin(), p1.end());
    std::sort(p2.begin(), p2.end());
    CHECK(p1 == p2, "prime implicants differ, m=" << m << " cells=" << cells);
    auto c1 = cover::min_covers_bb(cells, m, p1, 8), c2 = cover::min_covers_petrick(cells, m, p1, 8);
    CHECK(!c1.empty() && !c2.empty() && c1[0].size() == c2[0].size(), "minimum cover sizes differ, m=" << m);
    for (auto& c : c2) {
      uint64_t u = 0;
      for (int i : c) u |= cover::cells_of(p1[i], m);
      CHECK((u & cells) == cells && (u & ~cells) == 0, "cover does not cover exactly");
    }
  }

  // ---- bad input --------------------------------------------------------------------------
  auto throws = [](const std::function<void()>& f) {
    try { f(); } catch (const SynthError&) { return true; }
    return false;
  };
  CHECK(throws([] { synthesize(std::vector<bool>(8, true), {"a", "b", "c"}, Method::KMap); }), "constant 1 accepted");
  CHECK(throws([] { synthesize(std::vector<bool>(4, false), {"a", "b"}, Method::Tabular); }), "constant 0 accepted");
  CHECK(throws([] { std::vector<bool> t(128); t[1] = true; synthesize(t, {"a", "b", "c", "d", "e", "f", "g"}, Method::KMap); }), "7 inputs accepted");
  CHECK(throws([] { synthesize(std::vector<bool>(6), {"a"}, Method::KMap); }), "size 6 accepted");
  CHECK(throws([] { parse_expr("a+(b", {}); }), "unbalanced parenthesis accepted");
  CHECK(throws([] { parse_expr("ab+cz", {"a", "b", "c"}); }), "unknown variable accepted");
  CHECK(throws([] { parse_expr("a+a'", {}); }), "constant expression accepted");
  CHECK(throws([] { parse_expr("abcdefg", {}); }), "seven inputs accepted");
  CHECK(throws([] { parse_method("espresso"); }), "unknown method accepted");
  // the three input forms agree
  CHECK(parse_expr("ab+bc+ca", {}).truth == carry, "expr carry");
  CHECK(parse_truth_hex("E8", -1, {}).truth == carry, "hex carry");
  CHECK(parse_minterms("3,5,6,7", -1, {}).truth == carry, "minterms carry");
  CHECK(parse_expr("a^b", {}).truth == xor2, "expr xor");
  CHECK(parse_expr("x1'x2'x3'x4' + x1(x2+x3+x4)", {}).truth == fig314, "expr fig 3.14");

  // ---- CDL --------------------------------------------------------------------------------
  std::string cdl = to_cdl(sh, "maj3_tree", 0.5);
  CHECK(cdl.find(".SUBCKT maj3_tree Q QB F a a_n b b_n c c_n VSS\n") != std::string::npos, "CDL header:\n" << cdl);
  size_t count = 0;
  for (size_t p = 0; (p = cdl.find("sg13_lv_nmos", p)) != std::string::npos; ++p) ++count;
  CHECK(count == 8, "CDL device lines " << count);
  CHECK(cdl.find("w=0.50u l=0.13u") != std::string::npos && cdl.find(".ENDS") != std::string::npos, "CDL sizes");

  if (failures) std::cerr << failures << " check(s) failed\n";
  else std::cout << "test_synth: all checks passed\n";
  return failures ? 1 : 0;
}
