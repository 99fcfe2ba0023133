#include "placement/place2.hpp"

#include <algorithm>
#include <chrono>
#include <map>
#include <set>
#include <z3++.h>

namespace imslice::place2 {
using netlist::Netlist;

static bool is_rail(const std::string& n) { return n == "VDD" || n == "VSS"; }

Netlist fold(const Netlist& n, int wmax_n, int wmax_p, std::vector<int>* orig) {
  Netlist f = n;
  f.devices.clear();
  if (orig) orig->clear();
  for (size_t i = 0; i < n.devices.size(); ++i) {
    auto& d = n.devices[i];
    int wmax = d.pmos ? wmax_p : wmax_n;
    int k = std::max(1, (d.w_nm + wmax - 1) / wmax);
    if (k == 1) {
      f.devices.push_back(d);
      if (orig) orig->push_back((int)i);
      continue;
    }
    int units = d.w_nm / 5, base = units / k, extra = units % k;  // 5 nm grid, sum = W
    for (int j = 0; j < k; ++j) {
      auto g = d;
      g.name = d.name + "_f" + std::to_string(j);
      g.w_nm = 5 * (base + (j < extra ? 1 : 0));
      f.devices.push_back(g);
      if (orig) orig->push_back((int)i);
    }
  }
  return f;
}

// A row as columns (as place::realise_row), except that two devices whose W differs by more than
// 10 nm never share diffusion: each Activ strip is drawn at one W (a narrower device between wider
// contacts would leave an Activ notch below Act.b, and a narrower contact would shrink the W).
static bool same_w(const Netlist& n, int a, int b) { return std::abs(n.devices[a].w_nm - n.devices[b].w_nm) <= 10; }

static place::Row realise_w(const Netlist& n, const place::Seq& s, int offset) {
  place::Row row;
  int col = offset;
  std::string prev_right;
  bool open = false;
  for (size_t k = 0; k < s.dev.size(); ++k) {
    auto& d = n.devices[s.dev[k]];
    std::string l = s.flip[k] ? d.source : d.drain, r = s.flip[k] ? d.drain : d.source;
    if (open && prev_right == l && same_w(n, s.dev[k - 1], s.dev[k])) {
      if (place::needs_contact(n, l)) row.items.push_back({col++, false, l});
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
  row.width = col;
  return row;
}

static int row_width(const Netlist& n, const std::vector<int>& devs) {
  if (devs.empty()) return 0;
  return realise_w(n, place::greedy_row(n, devs), 0).width;
}

// nets (not rails) touched by both sides of a split
static int cut_nets(const Netlist& n, const std::vector<int>& a, const std::vector<int>& b) {
  auto nets = [&](const std::vector<int>& v) {
    std::set<std::string> s;
    for (int i : v) for (auto* x : {&n.devices[i].gate, &n.devices[i].drain, &n.devices[i].source}) if (!is_rail(*x)) s.insert(*x);
    return s;
  };
  auto A = nets(a), B = nets(b);
  int k = 0;
  for (auto& x : A) k += B.count(x);
  return k;
}

// Split devs into k rows: exhaustive below 15 devices (device 0 fixed in row 0), else a
// deterministic pass of single moves. Score: widest row, then cut nets, then imbalance.
static std::vector<std::vector<int>> split(const Netlist& n, const std::vector<int>& devs, int k) {
  if (k <= 1 || devs.size() < 2) return {devs};
  auto score = [&](const std::vector<int>& side) {
    std::vector<int> a, b;
    for (size_t i = 0; i < devs.size(); ++i) (side[i] ? b : a).push_back(devs[i]);
    if (a.empty() || b.empty()) return 1L << 40;
    int wa = row_width(n, a), wb = row_width(n, b);
    // the row with more VSS terminals sits on the VSS rail; the other row's VSS terminals must be
    // wired down to it, as costly as two nets shared between the rows
    auto vss = [&](const std::vector<int>& r) { int k = 0; for (int d : r) k += (n.devices[d].source == "VSS") + (n.devices[d].drain == "VSS"); return k; };
    int away = std::min(vss(a), vss(b));
    return (long)std::max(wa, wb) * 100000 + (cut_nets(n, a, b) + 2 * away) * 100 + std::abs(wa - wb);
  };
  std::vector<int> best(devs.size(), 0);
  long bs = 1L << 41;
  if (devs.size() < 15) {
    for (long m = 0; m < (1L << (devs.size() - 1)); ++m) {
      std::vector<int> side(devs.size(), 0);
      for (size_t i = 1; i < devs.size(); ++i) side[i] = (m >> (i - 1)) & 1;
      long sc = score(side);
      if (sc < bs) { bs = sc; best = side; }
    }
  } else {
    for (size_t i = 0; i < devs.size(); ++i) best[i] = i >= devs.size() / 2;
    bs = score(best);
    for (bool better = true; better;) {
      better = false;
      for (size_t i = 0; i < devs.size(); ++i) {
        best[i] ^= 1;
        long sc = score(best);
        if (sc < bs) { bs = sc; better = true; } else best[i] ^= 1;
      }
    }
  }
  std::vector<std::vector<int>> rows(2);
  for (size_t i = 0; i < devs.size(); ++i) rows[best[i]].push_back(devs[i]);
  return rows;
}

static int wiring(const Placement& p) {
  std::map<std::string, std::pair<int, int>> span;
  for (auto& r : p.rows)
    for (auto& it : r.row.items) {
      if (is_rail(it.net)) continue;
      auto [i, ok] = span.emplace(it.net, std::make_pair(it.col, it.col));
      if (!ok) { i->second.first = std::min(i->second.first, it.col); i->second.second = std::max(i->second.second, it.col); }
    }
  int w = 0;
  for (auto& [k, v] : span) w += v.second - v.first;
  return w;
}

static void finish(const Netlist& n, Placement& p) {
  p.width = 0;
  for (auto& r : p.rows) {
    r.row = realise_w(n, r.seq, 0);
    r.width_nm = 0;
    for (int d : r.devs) r.width_nm = std::max(r.width_nm, n.devices[d].w_nm);
    p.width = std::max(p.width, r.row.width);
  }
  p.wiring = wiring(p);
}

Placement greedy(const Netlist& n, int n_rows_n) {
  auto t0 = std::chrono::steady_clock::now();
  std::vector<int> nd, pd;
  for (size_t i = 0; i < n.devices.size(); ++i) (n.devices[i].pmos ? pd : nd).push_back((int)i);
  Placement p;
  // nMOS rows bottom-up: the row holding the most VSS terminals sits next to the VSS rail
  auto rows = split(n, nd, n_rows_n);
  auto vss = [&](const std::vector<int>& r) { int k = 0; for (int d : r) k += (n.devices[d].source == "VSS") + (n.devices[d].drain == "VSS"); return k; };
  std::stable_sort(rows.begin(), rows.end(), [&](auto& a, auto& b) { return vss(a) > vss(b); });
  for (auto& r : rows) if (!r.empty()) p.rows.push_back({false, r, place::greedy_row(n, r), {}, 0});
  if (!pd.empty()) p.rows.push_back({true, pd, place::greedy_row(n, pd), {}, 0});
  finish(n, p);
  p.solver = "greedy";
  p.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
  return p;
}

Placement clustered(const Netlist& n, int n_rows_n, int max_cluster) {
  auto t0 = std::chrono::steady_clock::now();
  const int D = (int)n.devices.size();
  std::map<std::string, std::vector<int>> on;  // net -> devices touching it
  for (int i = 0; i < D; ++i)
    for (auto* x : {&n.devices[i].gate, &n.devices[i].drain, &n.devices[i].source})
      if (!is_rail(*x)) {
        auto& v = on[*x];
        if (v.empty() || v.back() != i) v.push_back(i);
      }
  // pair weights, then agglomerate the heaviest pairs first (ties: lower indices first)
  std::map<std::pair<int, int>, double> w;
  for (auto& [net, v] : on)
    for (size_t a = 0; a < v.size(); ++a)
      for (size_t b = a + 1; b < v.size(); ++b) w[{v[a], v[b]}] += 1.0 / (double)(v.size() - 1);
  std::vector<int> grp(D);
  for (int i = 0; i < D; ++i) grp[i] = i;
  std::vector<int> size(D, 1);
  for (;;) {
    std::map<std::pair<int, int>, double> gw;  // group pair weights
    for (auto& [pr, x] : w) {
      int a = grp[pr.first], b = grp[pr.second];
      if (a == b) continue;
      gw[{std::min(a, b), std::max(a, b)}] += x;
    }
    double best = 0;
    std::pair<int, int> bp{-1, -1};
    for (auto& [pr, x] : gw) {
      if (size[pr.first] + size[pr.second] > max_cluster) continue;
      // normalised so that two big groups do not merge just for their many small links
      double s = x / std::min(size[pr.first], size[pr.second]);
      if (s > best + 1e-12) { best = s; bp = pr; }
    }
    if (bp.first < 0) break;
    for (int i = 0; i < D; ++i) if (grp[i] == bp.second) grp[i] = bp.first;
    size[bp.first] += size[bp.second];
  }
  std::vector<int> ids;
  for (int i = 0; i < D; ++i) if (grp[i] == i) ids.push_back(i);
  Placement p;
  if (ids.size() < 2) return p;
  // group order: exhaustive up to 7 groups, else as found; cost = sum over nets of group span
  std::vector<int> order = ids, bo = ids;
  auto span_cost = [&](const std::vector<int>& o) {
    std::map<int, int> pos;
    for (size_t k = 0; k < o.size(); ++k) pos[o[k]] = (int)k;
    long c = 0;
    for (auto& [net, v] : on) {
      int lo = 1 << 30, hi = -1;
      for (int d : v) { lo = std::min(lo, pos[grp[d]]); hi = std::max(hi, pos[grp[d]]); }
      c += hi - lo;
    }
    return c;
  };
  if (ids.size() <= 7) {
    long bc = span_cost(order);
    while (std::next_permutation(order.begin(), order.end())) {
      long c = span_cost(order);
      if (c < bc) { bc = c; bo = order; }
    }
  }
  // rows: nMOS rows bottom-up (the half with more VSS terminals at the bottom), pMOS row on top
  std::vector<RowPlace> rows(n_rows_n + 1);
  for (int r = 0; r <= n_rows_n; ++r) rows[r].pmos = r == n_rows_n;
  auto vss = [&](const std::vector<int>& r) { int k = 0; for (int d : r) k += (n.devices[d].source == "VSS") + (n.devices[d].drain == "VSS"); return k; };
  int col = 0;
  for (int g : bo) {
    std::vector<int> nd, pd;
    for (int i = 0; i < D; ++i) if (grp[i] == g) (n.devices[i].pmos ? pd : nd).push_back(i);
    auto parts = split(n, nd, n_rows_n);
    parts.resize(n_rows_n);
    std::stable_sort(parts.begin(), parts.end(), [&](auto& a, auto& b) { return vss(a) > vss(b); });
    parts.push_back(pd);
    int wblk = 0;
    std::vector<place::Row> seg(parts.size());
    for (size_t r = 0; r < parts.size(); ++r) {
      if (parts[r].empty()) continue;
      auto sq = place::greedy_row(n, parts[r]);
      seg[r] = realise_w(n, sq, col);
      for (size_t k = 0; k < sq.dev.size(); ++k) { rows[r].seq.dev.push_back(sq.dev[k]); rows[r].seq.flip.push_back(sq.flip[k]); }
      for (int d : parts[r]) rows[r].devs.push_back(d);
      wblk = std::max(wblk, seg[r].width - col);
    }
    for (size_t r = 0; r < parts.size(); ++r) {
      for (auto& it : seg[r].items) rows[r].row.items.push_back(it);
      for (auto& rg : seg[r].regions) rows[r].row.regions.push_back(rg);
    }
    col += wblk;
  }
  for (auto& r : rows) {
    r.row.width = col;
    for (int d : r.devs) r.width_nm = std::max(r.width_nm, n.devices[d].w_nm);
  }
  for (auto& r : rows) if (!r.devs.empty()) p.rows.push_back(r);
  p.width = col;
  p.wiring = wiring(p);
  p.solver = "clustered (" + std::to_string(ids.size()) + " groups)";
  p.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
  return p;
}

// z3: per row a permutation with flips; each row is placed from column 0 and shifted later by the
// router's column offset (rows share no diffusion). Minimise the widest row, then the net spans.
Placement z3_place(const Netlist& n, const Placement& bound, unsigned long rlimit) {
  auto t0 = std::chrono::steady_clock::now();
  std::map<std::string, int> nid;
  for (auto& d : n.devices)
    for (auto* x : {&d.gate, &d.drain, &d.source}) if (!nid.count(*x)) nid.emplace(*x, (int)nid.size());
  z3::context c;
  z3::optimize opt(c);
  z3::params prm(c);
  prm.set("rlimit", (unsigned)std::min<unsigned long>(rlimit, 4000000000UL));
  opt.set(prm);
  auto I = [&](int v) { return c.int_val(v); };
  struct RV { std::vector<z3::expr> perm, flip, L, R, G, gcol, lcol, rcol; z3::expr width; };
  std::vector<RV> rv;
  for (size_t r = 0; r < bound.rows.size(); ++r) {
    auto& devs = bound.rows[r].devs;
    int m = (int)devs.size();
    std::string tag = "r" + std::to_string(r) + "_";
    RV x{{}, {}, {}, {}, {}, {}, {}, {}, I(0)};
    z3::expr_vector dv(c);
    for (int s = 0; s < m; ++s) {
      x.perm.push_back(c.int_const((tag + "p" + std::to_string(s)).c_str()));
      x.flip.push_back(c.bool_const((tag + "f" + std::to_string(s)).c_str()));
      opt.add(x.perm[s] >= 0 && x.perm[s] < m);
      dv.push_back(x.perm[s]);
    }
    if (m > 1) opt.add(z3::distinct(dv));
    for (int s = 0; s < m; ++s) {
      z3::expr l = I(-1), rr = I(-1), g = I(-1);
      for (int k = 0; k < m; ++k) {
        auto& d = n.devices[devs[k]];
        z3::expr is = x.perm[s] == k;
        l = z3::ite(is, z3::ite(x.flip[s], I(nid[d.source]), I(nid[d.drain])), l);
        rr = z3::ite(is, z3::ite(x.flip[s], I(nid[d.drain]), I(nid[d.source])), rr);
        g = z3::ite(is, I(nid[d.gate]), g);
      }
      x.L.push_back(l); x.R.push_back(rr); x.G.push_back(g);
    }
    std::vector<z3::expr> cost;
    for (int s = 0; s + 1 < m; ++s) {
      z3::expr nc = c.bool_val(false);
      for (auto& [name, id] : nid) if (place::needs_contact(n, name)) nc = nc || x.R[s] == id;
      cost.push_back(z3::ite(x.R[s] == x.L[s + 1], z3::ite(nc, I(1), I(0)), I(2)));
    }
    z3::expr col = I(1);
    for (int s = 0; s < m; ++s) {
      x.gcol.push_back(col);
      x.lcol.push_back(s == 0 ? col - 1 : z3::ite(cost[s - 1] == 0, I(-1), col - 1));
      x.rcol.push_back(s + 1 == m ? col + 1 : z3::ite(cost[s] == 0, I(-1), col + 1));
      if (s + 1 < m) col = col + 1 + cost[s];
    }
    x.width = col + 2;
    rv.push_back(x);
  }
  z3::expr width = c.int_const("width");
  for (auto& x : rv) opt.add(width >= x.width);
  opt.add(width <= bound.width);
  z3::expr wsum = I(0);
  for (auto& [name, id] : nid) {
    if (is_rail(name)) continue;
    z3::expr lo = c.int_const(("lo_" + name).c_str()), hi = c.int_const(("hi_" + name).c_str());
    for (auto& x : rv)
      for (size_t s = 0; s < x.G.size(); ++s) {
        opt.add(z3::implies(x.G[s] == id, lo <= x.gcol[s] && hi >= x.gcol[s]));
        opt.add(z3::implies(x.L[s] == id && x.lcol[s] >= 0, lo <= x.lcol[s] && hi >= x.lcol[s]));
        opt.add(z3::implies(x.R[s] == id && x.rcol[s] >= 0, lo <= x.rcol[s] && hi >= x.rcol[s]));
      }
    opt.add(hi >= lo);
    wsum = wsum + (hi - lo);
  }
  opt.minimize(width);
  opt.minimize(wsum);
  auto res = opt.check();
  Placement p = bound;
  bool got = false;
  if (res == z3::sat || res == z3::unknown) {
    try {
      z3::model m = opt.get_model();
      for (size_t r = 0; r < bound.rows.size(); ++r) {
        auto& devs = bound.rows[r].devs;
        place::Seq s;
        std::set<int> seen;
        for (size_t k = 0; k < devs.size(); ++k) {
          int v = m.eval(rv[r].perm[k], true).get_numeral_int();
          if (v < 0 || v >= (int)devs.size()) throw z3::exception("bad model");
          s.dev.push_back(devs[v]);
          s.flip.push_back(m.eval(rv[r].flip[k], true).is_true());
          seen.insert(v);
        }
        if (seen.size() != devs.size()) throw z3::exception("bad model");
        p.rows[r].seq = s;
      }
      finish(n, p);
      got = p.width <= bound.width && check(n, p).empty();
    } catch (const z3::exception&) { got = false; }
  }
  if (!got) { p = bound; p.solver = "z3 rlimit hit -> greedy"; }
  else p.solver = res == z3::sat ? "z3" : "z3 (rlimit: best found)";
  auto st = opt.statistics();
  for (unsigned k = 0; k < st.size(); ++k)
    if (st.key(k) == "rlimit count") p.rlimit = (unsigned long)(st.is_uint(k) ? st.uint_value(k) : st.double_value(k));
  p.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
  return p;
}

// Deterministic local search after the solver: move one device to another slot of its row (both
// orientations), keep the move when the widest row does not grow and the net spans shrink; sweeps
// until no move helps or `max_sweeps` is reached. Counts moves, never time.
Placement improve(const Netlist& n, const Placement& start, int max_sweeps) {
  Placement p = start;
  finish(n, p);
  auto score = [&](const Placement& q) { return (long)q.width * 100000 + q.wiring; };
  long best = score(p);
  for (int sweep = 0; sweep < max_sweeps; ++sweep) {
    bool better = false;
    for (size_t r = 0; r < p.rows.size(); ++r) {
      int m = (int)p.rows[r].seq.dev.size();
      for (int i = 0; i < m; ++i)
        for (int j = 0; j < m; ++j)
          for (int f = 0; f < 2; ++f) {
            if (i == j && f == 0) continue;
            Placement q = p;
            auto& s = q.rows[r].seq;
            int d = s.dev[i];
            bool fl = s.flip[i] ^ (f == 1);
            s.dev.erase(s.dev.begin() + i);
            s.flip.erase(s.flip.begin() + i);
            s.dev.insert(s.dev.begin() + j, d);
            s.flip.insert(s.flip.begin() + j, fl);
            q.rows[r].row = realise_w(n, s, 0);
            if (q.rows[r].row.width > p.width) continue;
            finish(n, q);
            long sc = score(q);
            if (sc < best && check(n, q).empty()) { best = sc; p = q; better = true; }
          }
    }
    if (!better) break;
  }
  return p;
}

// Segment moves: a run of 1..max_len consecutive devices of one row, kept or reversed (order and
// orientation), moved to any other slot of its row; kept when the widest row does not grow past the
// start's and the net spans shrink. A run moves a diffusion-sharing chain whole (the series set pair
// with its fingers, an inverter pair), which single-device moves (improve) cannot do without first
// breaking the chain and widening the row. Deterministic: sweeps over (row, start, length, reversal,
// slot) in order, at most max_sweeps; counts moves, never time.
Placement improve_segments(const Netlist& n, const Placement& start, int max_len, int max_sweeps) {
  Placement p = start;
  finish(n, p);
  const int wmax = p.width;
  auto score = [&](const Placement& q) { return (long)q.wiring; };
  long best = score(p);
  for (int sweep = 0; sweep < max_sweeps; ++sweep) {
    bool better = false;
    for (size_t r = 0; r < p.rows.size(); ++r) {
      int m = (int)p.rows[r].seq.dev.size();
      for (int len = 1; len <= std::min(max_len, m - 1); ++len)
        for (int i = 0; i + len <= m; ++i)
          for (int rev = 0; rev < 2; ++rev)
            for (int j = 0; j + len <= m; ++j) {
              if (j == i && !rev) continue;
              Placement q = p;
              auto& s = q.rows[r].seq;
              std::vector<int> sd(s.dev.begin() + i, s.dev.begin() + i + len);
              std::vector<bool> sf(s.flip.begin() + i, s.flip.begin() + i + len);
              s.dev.erase(s.dev.begin() + i, s.dev.begin() + i + len);
              s.flip.erase(s.flip.begin() + i, s.flip.begin() + i + len);
              if (rev) {
                std::reverse(sd.begin(), sd.end());
                std::reverse(sf.begin(), sf.end());
                for (size_t k = 0; k < sf.size(); ++k) sf[k] = !sf[k];
              }
              s.dev.insert(s.dev.begin() + j, sd.begin(), sd.end());
              s.flip.insert(s.flip.begin() + j, sf.begin(), sf.end());
              q.rows[r].row = realise_w(n, s, 0);
              if (q.rows[r].row.width > wmax) continue;
              finish(n, q);
              long sc = score(q);
              if (sc < best && check(n, q).empty()) { best = sc; p = q; better = true; m = (int)p.rows[r].seq.dev.size(); }
            }
    }
    if (!better) break;
  }
  return p;
}

std::string check(const Netlist& n, const Placement& p) {
  std::vector<int> seen(n.devices.size(), 0);
  for (auto& r : p.rows) {
    std::map<int, const place::Item*> at;
    for (auto& it : r.row.items) {
      if (it.col < 0 || it.col >= p.width) return "item outside the cell at column " + std::to_string(it.col);
      if (at.count(it.col)) return "two items on column " + std::to_string(it.col);
      at[it.col] = &it;
    }
    for (auto& [col, it] : at) {
      if (!it->gate) continue;
      auto& d = n.devices.at(it->dev);
      if (d.pmos != r.pmos) return d.name + " in the wrong row";
      if (d.gate != it->net) return d.name + " gate column carries " + it->net;
      seen[it->dev]++;
      std::string side[2];
      for (int k = 0; k < 2; ++k) {
        int c2 = col + (k ? 1 : -1);
        if (!at.count(c2)) return d.name + " has no neighbour on column " + std::to_string(c2);
        const place::Item* nb = at[c2];
        if (!nb->gate) { side[k] = nb->net; continue; }
        auto& e = n.devices[nb->dev];
        for (auto* x : {&d.drain, &d.source})
          if ((*x == e.drain || *x == e.source) && !place::needs_contact(n, *x)) side[k] = *x;
        if (side[k].empty()) return d.name + " abuts " + e.name + " without a shareable node";
      }
      if (!((side[0] == d.drain && side[1] == d.source) || (side[0] == d.source && side[1] == d.drain)))
        return d.name + " sits between " + side[0] + " and " + side[1];
    }
  }
  for (size_t i = 0; i < seen.size(); ++i)
    if (seen[i] != 1) return n.devices[i].name + " placed " + std::to_string(seen[i]) + " times";
  return "";
}

}  // namespace imslice::place2
