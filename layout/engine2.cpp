#include "layout/engine2.hpp"

#include <algorithm>
#include <array>
#include <chrono>
#include <cstdio>
#include <cstdlib>
#include <cmath>
#include <functional>
#include <map>
#include <set>
#include <sstream>

#include "placement/place2.hpp"
#include "routing/grid_route.hpp"
#include "tech/tech.hpp"

namespace imslice::engine2 {
using layout::Cell;
using layout::Rect;
using netlist::Netlist;
using tech::rule;
using tech::slice_num;

static long nm(double um) { return std::lround(um * 1000.0); }
static long up5(long v) { return (v + 4) / 5 * 5; }

// ---- numbers, all from tech/*.tech ----------------------------------------------------------
struct R {
  long col, off, trk, H, rail;
  long m1b, m1h, m1pad, m2b, m2h, m2end, v1h;          // Metal1 / Metal2 / Via1
  long ph, ppad, gatb, gatc, gatd, cnte, cntf, ch, cntc, cntb, m1c1, m1d_h;  // GatPoly, Cont
  long actb, n_lo, n_hi, p_lo, p_hi, cont_lo, cont_hi, pedge, brk, nedge;
  long nwell_y, nwell_over, psd_y;
  int K;
};

static R numbers() {
  R r{};
  r.col = nm(slice_num("column.pitch"));
  r.off = nm(slice_num("column.offset"));
  r.trk = nm(slice_num("track.pitch.y"));
  r.H = nm(slice_num("slice.height"));
  r.rail = nm(slice_num("rail.width")) / 2;
  r.K = (int)(r.H / r.trk) + 1;
  r.m1b = nm(rule("M1.b"));
  r.v1h = nm(rule("V1.a")) / 2;
  r.m1h = r.v1h + nm(rule("V1.c"));                  // Metal1 wire half width: holds Via1 (V1.c)
  r.m1pad = r.v1h + nm(rule("V1.c1"));               // Metal1 pad half length over a cut (V1.c1)
  r.m2b = nm(rule("Mn.b"));
  r.m2end = r.v1h + nm(rule("Mn.c1"));               // Metal2 end cap past Via1 (Mn.c1)
  // Metal2 wire width: a two-node wire (one track pitch plus both end caps) meets Mn.d
  r.m2h = std::max(nm(rule("Mn.a")), up5((long)std::ceil(rule("Mn.d") * 1e6 / (r.trk + 2 * r.m2end)))) / 2;
  r.m2h = up5(r.m2h);
  r.ph = nm(rule("Gat.a")) / 2;
  r.ch = nm(rule("Cnt.a")) / 2;
  r.ppad = r.ch + nm(rule("Cnt.d"));
  r.gatb = nm(rule("Gat.b"));
  r.gatc = nm(rule("Gat.c"));
  r.gatd = nm(rule("Gat.d"));
  r.cnte = nm(rule("Cnt.e"));
  r.cntf = nm(rule("Cnt.f"));
  r.cntc = nm(rule("Cnt.c"));
  r.cntb = nm(rule("Cnt.b"));
  r.m1c1 = nm(rule("M1.c1"));
  r.m1d_h = up5((long)std::ceil(rule("M1.d") * 1e6 / (2 * r.m1h)));  // strip length meeting M1.d
  r.actb = nm(rule("Act.b"));
  r.nwell_y = nm(slice_num("nwell.y"));
  r.nwell_over = nm(slice_num("nwell.overhang"));
  r.psd_y = nm(slice_num("psd.y"));
  // Activ regions: nMOS below the NWell edge by NW.d, pMOS inside by NW.c; towards the rails a
  // gate end cap (Gat.c) keeps Gat.b/2 from the mirrored row's, and Activ Act.b/2.
  long edge = std::max(r.actb / 2, r.gatc + r.gatb / 2);
  r.n_lo = edge;
  r.n_hi = r.nwell_y - nm(rule("NW.d"));
  r.p_lo = r.nwell_y + nm(rule("NW.c"));
  r.p_hi = r.H - edge;
  // diffusion contacts: their Metal1 strip keeps M1.b from the rails
  r.cont_lo = r.rail + r.m1b + r.m1c1;
  r.cont_hi = r.H - r.cont_lo;
  long act_half = r.ch + r.cntc;
  // pMOS Activ at a cell edge keeps NW.c from it (the NWell ends at the edge next to an empty
  // site): the end contact moves inwards, as far as Cnt.f to the next gate allows.
  r.pedge = up5(std::max(0L, nm(rule("NW.c")) - (r.off - act_half)));
  if (r.col - r.ph - (r.off + r.pedge + r.ch) < r.cntf - 0 && false) r.pedge = 0;
  r.nedge = up5(std::max(0L, r.actb / 2 - (r.off - act_half)));
  r.brk = up5(std::max(0L, (r.actb - (r.col - 2 * act_half) + 1) / 2));
  return r;
}

struct Box { long x1, y1, x2, y2; };
static bool overlap(const Box& a, const Box& b) { return a.x1 < b.x2 && b.x1 < a.x2 && a.y1 < b.y2 && b.y1 < a.y2; }
static long dist(const Box& a, const Box& b) {  // Euclidean distance between rectangles (0 if touching/overlapping)
  long dx = std::max({0L, b.x1 - a.x2, a.x1 - b.x2}), dy = std::max({0L, b.y1 - a.y2, a.y1 - b.y2});
  return (long)std::ceil(std::sqrt((double)dx * dx + (double)dy * dy));
}

enum Layer { POLY = 0, M1 = 1, M2 = 2 };

struct Band { bool pmos; long bot, top; int row; std::vector<long> conts; long node_y; };

struct Fixed { int layer; Box b; int net; int term; };  // layer: POLY, M1, or -1 Activ, -2 diffusion Cont

// ---- band plan: y of each row's Activ -------------------------------------------------------
// Candidates snap each band next to a track (gate contacts there) or centre it on one; the plan
// with gate access for every row and the most free tracks wins.
static std::vector<std::vector<long>> plan_bands(const R& r, const std::vector<std::pair<bool, long>>& rows) {
  int n = (int)rows.size();
  std::vector<std::vector<long>> cand(n);
  for (int i = 0; i < n; ++i) {
    long h = rows[i].second, lo = rows[i].first ? r.p_lo : r.n_lo, hi = (rows[i].first ? r.p_hi : r.n_hi) - h;
    std::set<long> s{lo, hi};
    for (int k = 0; k < r.K; ++k) {
      long y = k * r.trk;
      for (long b : {y + r.ppad + r.gatd, y + r.ch + r.cnte, y - r.ppad - r.gatd - h, y - r.ch - r.cnte - h, y - h / 2})
        s.insert(up5(std::max(b, b)));
    }
    for (long b : s) if (b >= lo && b <= hi) cand[i].push_back(b);
  }
  long gap_min = 2 * r.gatc + r.gatb;  // facing gate end caps
  long access = std::max(r.ppad + r.gatd, r.ch + r.cnte);
  long m1lo = r.rail + r.m1b + r.m1h, m1hi = r.H - m1lo;  // a Metal1 pad clears the rails
  std::vector<std::pair<long, std::vector<long>>> scored;
  std::vector<long> cur(n);
  auto has_node = [&](long bot, long top) {  // a track inside the contact span
    long lo = std::max(bot + r.cntc, r.cont_lo) + r.ch, hi = std::min(top - r.cntc, r.cont_hi) - r.ch;
    for (int k = 0; k < r.K; ++k) if (k * r.trk >= lo && k * r.trk <= hi) return true;
    return false;
  };
  // gate contacts: a band reaches a track in the gap below or above it. A track serves the lower
  // band if its pad clears the upper band's gate end cap by Gat.b, and the other way round; two
  // bands sharing a gap need tracks a pad plus Gat.b apart.
  long endcap_clear = r.gatc + r.gatb + r.ppad;
  std::function<void(int)> rec = [&](int i) {
    if (i == n) {
      auto top = [&](int j) { return cur[j] + rows[j].second; };
      // per band and side: usable tracks (y)
      std::vector<std::array<std::vector<long>, 2>> acc(n);
      long total = 0;
      for (int j = 0; j < n; ++j) {
        for (int sd = 0; sd < 2; ++sd) {
          long lo, hi;
          if (sd == 0) { lo = j ? top(j - 1) + endcap_clear : m1lo; hi = cur[j] - access; }
          else { lo = top(j) + access; hi = j + 1 < n ? cur[j + 1] - endcap_clear : m1hi; }
          for (int k = 0; k < r.K; ++k) if (k * r.trk >= lo && k * r.trk <= hi) acc[j][sd].push_back(k * r.trk);
          total += acc[j][sd].size();
        }
      }
      // choose a side per band so that shared gaps hold both
      bool ok = false;
      for (int m = 0; m < (1 << n) && !ok; ++m) {
        bool good = true;
        for (int j = 0; j < n && good; ++j) if (acc[j][(m >> j) & 1].empty()) good = false;
        for (int j = 0; j + 1 < n && good; ++j) {
          if (!((m >> j) & 1) || ((m >> (j + 1)) & 1)) continue;  // j above, j+1 below: they share gap j
          long ylo = acc[j][1].front(), yhi = acc[j + 1][0].back();
          if (yhi - ylo < 2 * r.ppad + r.gatb) good = false;
        }
        ok = good;
      }
      if (!ok) return;
      long free_tracks = 0;
      for (int k = 0; k < r.K; ++k) {
        long y = k * r.trk;
        bool inband = false;
        for (int j = 0; j < n; ++j) if (y > cur[j] - access && y < top(j) + access) inband = true;
        free_tracks += !inband && y >= m1lo && y <= m1hi;
      }
      scored.push_back({-(total * 10 + free_tracks * 15), cur});
      return;
    }
    for (long b : cand[i]) {
      if (i && b - (cur[i - 1] + rows[i - 1].second) < gap_min) continue;
      if (!has_node(b, b + rows[i].second)) continue;
      cur[i] = b;
      rec(i + 1);
    }
  };
  rec(0);
  std::stable_sort(scored.begin(), scored.end(), [](auto& a, auto& b) { return a.first < b.first; });
  std::vector<std::vector<long>> out;
  for (auto& [s, v] : scored) {
    if (out.size() >= 8) break;
    out.push_back(v);
  }
  return out;
}

// ---- one attempt: placement + band plan + columns -> routed cell ----------------------------
struct Attempt {
  bool ok = false;
  Cell cell;
  std::string status, why;
  groute::Solution sol;
  int columns = 0;
  bool pin_access = false;  // routed, but its pins fail the pin-access pattern (tried again with other pin columns)
};

static Attempt attempt(const netlist::CellSpec& spec, const Netlist& n, const place2::Placement& pl,
                       const std::vector<long>& bots, int C, unsigned rlimit, int pin_variant) {
  (void)spec;
  R r = numbers();
  Attempt at;
  at.columns = C;
  auto X = [&](int c) { return r.off + c * r.col; };
  auto Y = [&](int k) { return k * r.trk; };
  const int K = r.K;
  long W = C * r.col;
  // nets
  std::map<std::string, int> nid;
  std::vector<std::string> nets;
  auto net_of = [&](const std::string& s) {
    auto it = nid.find(s);
    if (it != nid.end()) return it->second;
    nid[s] = (int)nets.size();
    nets.push_back(s);
    return (int)nets.size() - 1;
  };
  for (auto& p : n.pins) net_of(p);
  for (auto& d : n.devices) { net_of(d.gate); net_of(d.drain); net_of(d.source); }
  std::vector<Fixed> fx;
  std::vector<std::vector<int>> term_cols;  // columns a terminal touches (for net boxes)
  int nterm = 0;
  auto add_term = [&](int layer, Box b, int net, std::vector<int> cols) {
    fx.push_back({layer, b, net, nterm++});
    term_cols.push_back(cols);
  };
  std::vector<int> allc(C);
  for (int c = 0; c < C; ++c) allc[c] = c;
  add_term(M1, {0, -r.rail, W, r.rail}, net_of("VSS"), allc);
  add_term(M1, {0, r.H - r.rail, W, r.H + r.rail}, net_of("VDD"), allc);
  Cell& cell = at.cell;
  cell.name = n.name;
  cell.width = W;
  cell.height = r.H;
  std::vector<Band> bands;
  for (size_t i = 0; i < pl.rows.size(); ++i) {
    auto& row = pl.rows[i];
    Band b{row.pmos, bots[i], bots[i] + row.width_nm, (int)i, {}, -1};
    // contacts: one on a track inside the span, the rest at Cont pitch from it
    long lo = std::max(b.bot + r.cntc, r.cont_lo) + r.ch, hi = std::min(b.top - r.cntc, r.cont_hi) - r.ch;
    for (int k = 0; k < K; ++k) if (Y(k) >= lo && Y(k) <= hi) { b.node_y = Y(k); break; }
    if (b.node_y < 0) { at.why = "row " + std::to_string(i) + " has no track in its contact span"; return at; }
    long pitch = 2 * r.ch + r.cntb;
    for (long y = b.node_y; y >= lo; y -= pitch) b.conts.push_back(y);
    for (long y = b.node_y + pitch; y <= hi; y += pitch) b.conts.push_back(y);
    std::sort(b.conts.begin(), b.conts.end());
    bands.push_back(b);
    // Activ per region, contact shifts at breaks and cell edges (as v1)
    std::vector<int> is_ct(C + 2, 0);
    std::vector<long> shift(C + 2, 0);
    for (auto& it : row.row.items) if (!it.gate) is_ct[it.col] = 1;
    long eshift = row.pmos ? std::max(r.pedge, r.nedge) : r.nedge;
    for (auto& reg : row.row.regions) {
      if (reg.col_lo > 0 && is_ct[reg.col_lo - 1]) shift[reg.col_lo] = r.brk;
      if (is_ct[reg.col_hi + 1]) shift[reg.col_hi] = -r.brk;
      if (reg.col_lo == 0) shift[0] = std::max(shift[0], eshift);
      if (reg.col_hi == C - 1) shift[reg.col_hi] = std::min(shift[reg.col_hi], -eshift);
    }
    long ah = r.ch + r.cntc;
    // each Activ strip at its own W (its widest device; place2 never lets devices of different W
    // share one), inside the band, centred on the contact track where the band allows
    std::vector<int> reg_of(C + 2, -1);
    std::vector<std::pair<long, long>> ry;
    for (size_t g = 0; g < row.row.regions.size(); ++g) {
      auto& reg = row.row.regions[g];
      long w = 0;
      for (auto& it : row.row.items)
        if (it.col >= reg.col_lo && it.col <= reg.col_hi) {
          reg_of[it.col] = (int)g;
          if (it.gate) w = std::max<long>(w, n.devices[it.dev].w_nm);
        }
      long y1 = std::clamp(up5(b.node_y - w / 2), b.bot, b.top - w);
      ry.push_back({y1, y1 + w});
      Box a{X(reg.col_lo) + shift[reg.col_lo] - ah, y1, X(reg.col_hi) + shift[reg.col_hi] + ah, y1 + w};
      fx.push_back({-1, a, -1, -1});
      cell.rects.push_back({"Activ", a.x1, a.y1, a.x2, a.y2});
    }
    for (auto& it : row.row.items) {
      int net = net_of(it.net);
      if (it.gate) {
        Box g{X(it.col) - r.ph, b.bot - r.gatc, X(it.col) + r.ph, b.top + r.gatc};
        add_term(POLY, g, net, {it.col});
        cell.rects.push_back({"GatPoly", g.x1, g.y1, g.x2, g.y2});
        continue;
      }
      long xc = X(it.col) + shift[it.col];
      auto [ay1, ay2] = ry.at(reg_of[it.col]);
      long clo = std::max(ay1 + r.cntc, r.cont_lo) + r.ch, chi = std::min(ay2 - r.cntc, r.cont_hi) - r.ch;
      std::vector<long> cs;
      for (long y : b.conts) if (y >= clo && y <= chi) cs.push_back(y);
      if (cs.empty()) {
        if (clo > chi) { at.why = "row " + std::to_string(i) + ": an Activ strip too narrow for a contact"; return at; }
        cs.push_back(std::clamp(b.node_y, clo, chi));
      }
      for (long y : cs) {
        Box cb{xc - r.ch, y - r.ch, xc + r.ch, y + r.ch};
        fx.push_back({-2, cb, net, -1});
        cell.rects.push_back({"Cont", cb.x1, cb.y1, cb.x2, cb.y2, "dcont:" + it.net});
      }
      long y1 = cs.front() - r.ch - r.m1c1, y2 = cs.back() + r.ch + r.m1c1;
      y1 = std::min(y1, b.node_y - r.m1h);
      y2 = std::max(y2, b.node_y + r.m1h);
      if (y2 - y1 < r.m1d_h) {  // M1.d: grow away from the nearer rail
        if (b.pmos) y1 = y2 - r.m1d_h; else y2 = y1 + r.m1d_h;
      }
      Box bar{xc - r.m1h, y1, xc + r.m1h, y2};
      add_term(M1, bar, net, {it.col});
      cell.rects.push_back({"Metal1", bar.x1, bar.y1, bar.x2, bar.y2, "strip:" + it.net});
    }
  }
  // ---- grid nodes -----------------------------------------------------------------------------
  const int NN = 3 * K * C;
  auto id = [&](int L, int k, int c) { return (L * K + k) * C + c; };
  auto pad = [&](int L, int k, int c) -> Box {
    long x = X(c), y = Y(k);
    if (L == POLY) return {x - r.ppad, y - r.ppad, x + r.ppad, y + r.ppad};
    if (L == M1) return {x - r.m1pad, y - r.m1h, x + r.m1pad, y + r.m1h};
    return {x - r.m2h, y - r.m2end, x + r.m2h, y + r.m2end};
  };
  long spc[3] = {r.gatb, r.m1b, r.m2b};
  // which nets a shape on layer L may carry, and which terminals it touches
  const int ANY = -1, NONE = -2;
  auto judge = [&](int L, const Box& b, std::vector<int>* terms) {
    int only = ANY;
    auto restrict_to = [&](int net) {
      if (only == NONE) return;
      if (only == ANY) only = net;
      else if (only != net) only = NONE;
    };
    for (auto& f : fx) {
      if (L == POLY && f.layer == -1) {  // Activ: Gat.d for poly, Cnt.e for a contact on it
        if (overlap(b, f.b) || dist(b, f.b) < r.gatd) return NONE;
        continue;
      }
      if (L == POLY && f.layer == -2) { if (dist(b, f.b) < r.cntf) return NONE; continue; }
      if (f.layer != L) continue;
      if (overlap(b, f.b)) { restrict_to(f.net); if (terms && f.term >= 0) terms->push_back(f.term); }
      else if (dist(b, f.b) < spc[L]) restrict_to(f.net);
    }
    return only;
  };
  groute::Problem P;
  P.n_nodes = NN;
  P.nets = nets;
  P.node_nets.assign(NN, {});
  P.node_needs_wire.assign(NN, 0);
  // net boxes: columns a net may use (its terminals +- 2, pins anywhere within)
  std::vector<int> nlo(nets.size(), C), nhi(nets.size(), -1);
  for (auto& f : fx)
    if (f.term >= 0)
      for (int c : term_cols[f.term]) { nlo[f.net] = std::min(nlo[f.net], c); nhi[f.net] = std::max(nhi[f.net], c); }
  for (size_t i = 0; i < nets.size(); ++i) {
    if (nhi[i] < 0) { nlo[i] = 0; nhi[i] = C - 1; }
    nlo[i] = 0;  // the maze router needs no box; kept for a z3 model, where it bounds the size
    nhi[i] = C - 1;
  }
  std::vector<std::vector<int>> node_terms(NN);
  auto nets_for = [&](int only, int c) {
    std::vector<int> v;
    if (only == NONE) return v;
    for (int i = 0; i < (int)nets.size(); ++i)
      if ((only == ANY || only == i) && c >= nlo[i] && c <= nhi[i]) v.push_back(i);
    return v;
  };
  for (int L = 0; L < 3; ++L)
    for (int k = 0; k < K; ++k)
      for (int c = 0; c < C; ++c) {
        int v = id(L, k, c);
        Box b = pad(L, k, c);
        // nothing of ours crosses the top/bottom cell edge but the rails (mirrored rows abut there)
        if (L == M2 && (b.y1 < r.m2b / 2 || b.y2 > r.H - r.m2b / 2)) continue;
        if (L == POLY && (b.y1 < r.gatb / 2 || b.y2 > r.H - r.gatb / 2)) continue;
        int only = judge(L, b, &node_terms[v]);
        P.node_nets[v] = nets_for(only, c);
        P.node_needs_wire[v] = (L != POLY) && node_terms[v].empty();
      }
  // ---- edges ----------------------------------------------------------------------------------
  struct EG { int L; int v, w; Box wire; };
  std::vector<EG> geo;  // geometry of each edge (for drawing)
  auto common_nets = [&](int v, int w, int only) {
    std::vector<int> out;
    for (int a : P.node_nets[v])
      if ((only == ANY || only == a) && std::find(P.node_nets[w].begin(), P.node_nets[w].end(), a) != P.node_nets[w].end())
        out.push_back(a);
    return out;
  };
  auto add_edge = [&](int L, int v, int w, Box wire, int cost, bool is_wire, bool check) {
    int only = check ? judge(L, wire, nullptr) : ANY;
    if (only == NONE) return;
    auto ns = common_nets(v, w, only);
    if (ns.empty()) return;
    P.edges.push_back({v, w, cost, is_wire, ns});
    geo.push_back({L, v, w, wire});
  };
  for (int k = 0; k < K; ++k)
    for (int c = 0; c < C; ++c) {
      long x = X(c), y = Y(k);
      if (c + 1 < C) add_edge(M1, id(M1, k, c), id(M1, k, c + 1), {x, y - r.m1h, X(c + 1), y + r.m1h}, 4, true, true);
      // Metal2 straps: horizontal Metal2 between column centres (its ends are node pads)
      if (c + 1 < C) add_edge(M2, id(M2, k, c), id(M2, k, c + 1), {x, y - r.m2h, X(c + 1), y + r.m2h}, 5, true, false);
      if (k + 1 < K) {
        add_edge(M1, id(M1, k, c), id(M1, k + 1, c), {x - r.m1h, y, x + r.m1h, Y(k + 1)}, 4, true, true);
        add_edge(M2, id(M2, k, c), id(M2, k + 1, c), {x - r.m2h, y, x + r.m2h, Y(k + 1)}, 3, true, false);
        add_edge(POLY, id(POLY, k, c), id(POLY, k + 1, c), {x - r.ph, y, x + r.ph, Y(k + 1)}, 6, true, true);
      }
      add_edge(-3, id(M1, k, c), id(M2, k, c), {x - r.v1h, y - r.v1h, x + r.v1h, y + r.v1h}, 2, false, false);   // Via1
      add_edge(-4, id(POLY, k, c), id(M1, k, c), {x - r.ch, y - r.ch, x + r.ch, y + r.ch}, 2, false, false);    // Cont
    }
  // access edges: a node touching a terminal's fixed shape
  for (int v = 0; v < NN; ++v)
    for (int t : node_terms[v]) {
      int tn = -1;
      for (auto& f : fx) if (f.term == t) tn = f.net;
      if (std::find(P.node_nets[v].begin(), P.node_nets[v].end(), tn) == P.node_nets[v].end()) continue;
      P.edges.push_back({v, NN + t, 0, true, {tn}});
      geo.push_back({-5, v, NN + t, {}});
    }
  P.terms.assign(nterm, {});
  for (auto& f : fx) if (f.term >= 0) P.terms[f.term] = {f.net};
  // spacing conflicts between nodes of one layer
  for (int L = 0; L < 3; ++L)
    for (int k = 0; k < K; ++k)
      for (int c = 0; c < C; ++c)
        for (int dk = 0; dk <= 2; ++dk)
          for (int dc = -1; dc <= 1; ++dc) {
            if (dk == 0 && dc <= 0) continue;
            int k2 = k + dk, c2 = c + dc;
            if (k2 >= K || c2 < 0 || c2 >= C) continue;
            if (dist(pad(L, k, c), pad(L, k2, c2)) < spc[L]) P.conflicts.push_back({id(L, k, c), id(L, k2, c2)});
          }
  // pins on Metal2 edges; true/complement on adjacent columns; Y and Y_N switch oppositely; VREF
  // (DSL) as the template says: a Metal3 stripe on the Vref track, Via2 down to a Metal2 node there
  const int vref_k = (int)std::lround(slice_num("vref.track"));
  std::map<std::string, int> pin_of;
  for (auto& p : n.pins) {
    if (p == "VDD" || p == "VSS") continue;
    groute::Pin pin{nid[p], {}, {}};
    for (size_t i = 0; i < P.edges.size(); ++i)
      if (geo[i].L == M2 && geo[i].w - geo[i].v == C) {
        int k1 = (geo[i].v / C) % K;
        if (p == "VREF" && k1 != vref_k && k1 + 1 != vref_k) continue;  // reaches the Metal3 Vref track
        pin.edges.push_back((int)i);
        pin.col.push_back(geo[i].v % C);
      }
    pin_of[p] = (int)P.pins.size();
    P.pins.push_back(pin);
  }
  for (auto& [p, i] : pin_of)
    if (pin_of.count(p + "_N")) P.pin_pairs.push_back({i, pin_of[p + "_N"]});
  if (!n.q.empty() && !n.qb.empty() && pin_of.count(n.q) && pin_of.count(n.qb)) {
    if (n.qb != n.q + "_N") P.pin_pairs.push_back({pin_of[n.q], pin_of[n.qb]});
    P.opposite.push_back({nid[n.q], nid[n.qb]});
  }
  for (int L : {M1, M2})
    for (int k = 0; k < K; ++k)
      for (int c = 0; c < C; ++c) {
        if (c + 1 < C) P.neighbours.push_back({id(L, k, c), id(L, k, c + 1)});
        if (k + 1 < K && L == M1) P.neighbours.push_back({id(L, k, c), id(L, k + 1, c)});
      }
  {  // a terminal nothing can reach makes the problem unsat: say which
    std::vector<int> acc(nterm, 0);
    for (auto& e : P.edges) if (e.b >= NN) acc[e.b - NN]++;
    for (auto& f : fx)
      if (f.term >= 0 && !acc[f.term]) {
        at.why = "no grid node reaches the " + std::string(f.layer == POLY ? "gate" : "strip") + " of " + nets[f.net] +
                 " at x " + std::to_string(f.b.x1) + " y " + std::to_string(f.b.y1) + ".." + std::to_string(f.b.y2);
        return at;
      }
  }
  if (const char* dn = std::getenv("IMSLICE_V2_NET")) {  // debug: where may this net go
    int q = nid.count(dn) ? nid[dn] : -1;
    for (int L = 2; L >= 0; --L) {
      std::fprintf(stderr, "%s layer %d\n", dn, L);
      for (int k = K - 1; k >= 0; --k) {
        for (int c = 0; c < C; ++c) {
          int v = id(L, k, c);
          bool ok = std::find(P.node_nets[v].begin(), P.node_nets[v].end(), q) != P.node_nets[v].end();
          std::fprintf(stderr, "%c", !node_terms[v].empty() ? (ok ? 'T' : 't') : ok ? 'o' : '.');
        }
        std::fprintf(stderr, "\n");
      }
    }
  }
  // pin columns, fixed before routing: each pin near its net's terminals, a pair on columns c, c+1
  // (variant 1 and 2 move every pair one column left / right)
  if (pin_variant >= 0) {
    std::vector<double> mean(nets.size(), 0.0), cnt(nets.size(), 0.0);
    for (auto& f : fx)
      if (f.term >= 0 && term_cols[f.term].size() == 1) { mean[f.net] += term_cols[f.term][0]; cnt[f.net] += 1; }
    for (size_t i = 0; i < nets.size(); ++i) mean[i] = cnt[i] > 0 ? mean[i] / cnt[i] : (C - 1) / 2.0;
    P.pin_col.assign(P.pins.size(), -1);
    int shift = pin_variant == 1 ? -1 : pin_variant == 2 ? 1 : 0;
    for (auto [i, j] : P.pin_pairs) {
      double m = (mean[P.pins[i].net] + mean[P.pins[j].net] - 1) / 2.0;
      int c = std::clamp((int)std::lround(m) + shift, 0, C - 2);
      P.pin_col[i] = c;
      P.pin_col[j] = c + 1;
    }
    for (size_t k = 0; k < P.pins.size(); ++k)
      if (P.pin_col[k] < 0) P.pin_col[k] = std::clamp((int)std::lround(mean[P.pins[k].net]), 0, C - 1);
  }
  // The router: the negotiated maze router. IMSLICE_ROUTER=z3 runs the z3 model of the same problem
  // instead (routing/grid_route.cpp; it does not reach a connected solution within its rlimit on
  // these cells yet, see reports/cells.md).
  const char* which = std::getenv("IMSLICE_ROUTER");
  if (which && std::string(which) == "z3") at.sol = groute::solve(P, rlimit, 6UL * rlimit);
  else at.sol = groute::maze(P, std::getenv("IMSLICE_MAZE_ROUNDS") ? std::atoi(std::getenv("IMSLICE_MAZE_ROUNDS")) : 400);
  at.status = at.sol.status;
  if (!at.sol.ok) { at.why = "router: " + at.sol.status; return at; }
  // ---- draw ------------------------------------------------------------------------------------
  auto& S = at.sol;
  std::vector<char> via(NN, 0), cont(NN, 0);
  for (size_t i = 0; i < P.edges.size(); ++i) {
    if (S.edge_net[i] < 0) continue;
    if (geo[i].L == -3) via[geo[i].v] = via[geo[i].w] = 1;
    if (geo[i].L == -4) cont[geo[i].v] = cont[geo[i].w] = 1;
  }
  struct NR { int L; Box b; int net; };
  std::vector<NR> drawn;
  for (int L = 0; L < 3; ++L)
    for (int k = 0; k < K; ++k)
      for (int c = 0; c < C; ++c) {
        int v = id(L, k, c), net = S.node_net[v];
        if (net < 0) continue;
        long x = X(c), y = Y(k);
        if (L == POLY) drawn.push_back({POLY, cont[v] ? pad(POLY, k, c) : Box{x - r.ph, y - r.ph, x + r.ph, y + r.ph}, net});
        if (L == M1) {
          Box b = (via[v] || cont[v]) ? pad(M1, k, c) : Box{x - r.m1h, y - r.m1h, x + r.m1h, y + r.m1h};
          // on a contact strip moved off the column (cell edge, diffusion break) the pad spans the
          // strip too, so the two never meet in a narrow neck (M1.a)
          for (int t : node_terms[v])
            for (auto& f : fx)
              if (f.term == t && f.layer == M1 && f.b.x2 - f.b.x1 < W) { b.x1 = std::min(b.x1, f.b.x1); b.x2 = std::max(b.x2, f.b.x2); }
          drawn.push_back({M1, b, net});
        }
        if (L == M2) drawn.push_back({M2, pad(M2, k, c), net});
        if (L == M1 && via[v]) cell.rects.push_back({"Via1", x - r.v1h, y - r.v1h, x + r.v1h, y + r.v1h});
        if (L == POLY && cont[v])
          cell.rects.push_back({"Cont", x - r.ch, y - r.ch, x + r.ch, y + r.ch, "gcont:" + nets[net]});
      }
  for (size_t i = 0; i < P.edges.size(); ++i) {
    int net = S.edge_net[i];
    if (net < 0) continue;
    auto& g = geo[i];
    if (g.L == M1 || g.L == M2 || g.L == POLY) drawn.push_back({g.L, g.wire, net});
    if (g.L == -5) {  // access: join the node to its terminal's shape
      int v = g.v, L = v / (K * C);
      if (L != POLY) continue;  // Metal1 nodes overlap their strip or rail already
      const Fixed* f = nullptr;
      for (auto& q : fx) if (q.term == g.w - NN) f = &q;
      long x = X(v % C), y = Y((v / C) % K);
      long y1 = std::min(y, f->b.y2), y2 = std::max(y, f->b.y1);
      if (y1 < y2) drawn.push_back({POLY, {x - r.ph, y1, x + r.ph, y2}, net});
    }
  }
  // same-net shapes closer than their spacing are joined (no notch, no same-net gap)
  for (auto& f : fx) if (f.layer == M1 || f.layer == POLY) drawn.push_back({f.layer, f.b, f.net});
  for (int L = 0; L < 3; ++L) {
    std::vector<NR*> v;
    for (auto& d : drawn) if (d.L == L) v.push_back(&d);
    std::vector<NR> add;
    for (size_t a = 0; a < v.size(); ++a)
      for (size_t b = a + 1; b < v.size(); ++b) {
        if (v[a]->net != v[b]->net) continue;
        const Box &A = v[a]->b, &B = v[b]->b;
        if (overlap(A, B)) continue;
        long ox1 = std::max(A.x1, B.x1), ox2 = std::min(A.x2, B.x2), oy1 = std::max(A.y1, B.y1), oy2 = std::min(A.y2, B.y2);
        if (ox1 < ox2 && oy2 <= oy1 && oy1 - oy2 < spc[L]) add.push_back({L, {ox1, oy2, ox2, oy1}, v[a]->net});
        if (oy1 < oy2 && ox2 <= ox1 && ox1 - ox2 < spc[L]) add.push_back({L, {ox2, oy1, ox1, oy2}, v[a]->net});
      }
    for (auto& a : add) drawn.push_back(a);
  }
  const char* lname[3] = {"GatPoly", "Metal1", "Metal2"};
  size_t nfixed = 0;
  for (auto& f : fx) if (f.layer == M1 || f.layer == POLY) ++nfixed;
  (void)nfixed;
  for (auto& d : drawn) cell.rects.push_back({lname[d.L], d.b.x1, d.b.y1, d.b.x2, d.b.y2, d.L == M1 ? "wire:" + nets[d.net] : ""});
  // Pins: the routed Metal2 edge (two tracks), stretched along its column one track at a time
  // until it holds a Via2 landing on two Metal3 tracks that are not the Vref track, where Mn.b holds
  // to every other Metal2 shape (a same-net shape may be met, not nearly met) and Mn.b/2 to the
  // cell's top and bottom edge (mirrored rows abut there). A pin with one track beside the Vref
  // track left OpenROAD one landing under the Vref stripe and one shared with its complement on the
  // next column (Via2 pads 0.19 apart): its detailed router stalled on such cells. Pins grow no
  // further than that: longer pins beside the complement's add coupling (FO4 +8 % on maj3_x1).
  std::vector<NR> pinbox;
  for (size_t k = 0; k < P.pins.size() && k < S.pin_edge.size(); ++k) {
    auto& g = geo[S.pin_edge[k]];
    long x = X(g.v % C);
    int k1 = (int)((g.v / C) % K), k2 = (int)((g.w / C) % K);
    if (k1 > k2) std::swap(k1, k2);
    pinbox.push_back({M2, {x - r.m2h, Y(k1) - r.m2end, x + r.m2h, Y(k2) + r.m2end}, P.pins[k].net});
  }
  long edge_lo = (r.m2b + 1) / 2, edge_hi = r.H - (r.m2b + 1) / 2;
  auto landings = [&](const Box& b) {
    int n = 0;
    for (int k = 1; k + 1 < K; ++k)
      if (k != vref_k && Y(k) - r.m2end >= b.y1 && Y(k) + r.m2end <= b.y2) ++n;
    return n;
  };
  auto free_for = [&](size_t k, const Box& b) {
    if (b.y1 < edge_lo || b.y2 > edge_hi) return false;
    auto ok = [&](const Box& o, int onet) {
      long d = dist(b, o);
      return onet == pinbox[k].net ? (d == 0 || d >= r.m2b) : d >= r.m2b;
    };
    for (auto& d : drawn) if (d.L == M2 && !ok(d.b, d.net)) return false;
    for (size_t j = 0; j < pinbox.size(); ++j) if (j != k && !ok(pinbox[j].b, pinbox[j].net)) return false;
    return true;
  };
  auto beside = [&](size_t k, const Box& b) {  // other nets' Metal2 run length along b, one column either side
    long run = 0;
    Box w{b.x1 - r.col, b.y1, b.x2 + r.col, b.y2};
    auto add = [&](const Box& o, int onet) {
      if (onet != pinbox[k].net && overlap(w, o)) run += std::min(w.y2, o.y2) - std::max(w.y1, o.y1);
    };
    for (auto& d : drawn) if (d.L == M2) add(d.b, d.net);
    for (size_t j = 0; j < pinbox.size(); ++j) if (j != k) add(pinbox[j].b, pinbox[j].net);
    return run;
  };
  for (bool grew = true; grew;) {  // one track per pin and round, so that no pin takes a shared gap first
    grew = false;
    for (size_t k = 0; k < pinbox.size(); ++k) {
      if (nets[pinbox[k].net] == "VREF" || landings(pinbox[k].b) >= 2) continue;  // VREF: Metal3 stripe below
      Box up = pinbox[k].b, dn = pinbox[k].b;
      up.y2 += r.trk;
      dn.y1 -= r.trk;
      bool u = free_for(k, up) && landings(up) > landings(pinbox[k].b);
      bool d = free_for(k, dn) && landings(dn) > landings(pinbox[k].b);
      if (u && d && beside(k, dn) < beside(k, up)) u = false;  // the side with less other-net metal alongside
      if (u) { pinbox[k].b = up; grew = true; }
      else if (d) { pinbox[k].b = dn; grew = true; }
    }
  }
  // Pin access as OpenROAD meets it in a block with a Vref stripe (views/check_pin_access.py says
  // the same of the LEF): every pin holds a Via2 landing off the Vref track, and the pins the
  // router cannot leave along Metal2 (boxed in: lengthened one track up or down, or jogged from a
  // landing to the next column, they come within Mn.b of other Metal2 or of the cell edge) must
  // take their Via2 all at once. A Via2 may be long along Metal3 or across it (the kit has both);
  // across is out on the tracks beside the Vref track (its Metal3 end cap within Mn.b of the
  // stripe). dcvs_maj3_x4 once left C and C_N boxed in with one landing each on the same track of
  // neighbouring columns (Metal3 pads 0.19 apart, Mn.b 0.21): with a Vref stripe OpenROAD's
  // detailed router made no progress in 10 minutes in the every-cell block, and in a six-cell
  // block it ended with a Metal3 spacing violation between the two nets right there. Such an
  // attempt fails here, and the next pin columns, band plan or column count is tried.
  {
    long cut = nm(rule("Vn.a")) / 2, side = nm(rule("Mn.c")), endc = nm(rule("Mn.c1"));
    long stripe_h = nm(rule("Mn.a")) / 2, vref_y = Y(vref_k);
    long jx = cut + nm(rule("Vn.c1")), jy = std::max(nm(rule("Mn.a")) / 2, cut + nm(rule("Vn.c")));  // Metal2 jog, Via2 end cap
    struct Opt { long x, y; Box pad; };
    // Metal2 the router may add to pin k: Mn.b from every other Metal2 shape except its own net's
    // shapes touching the pin (one polygon with it, as the LEF shows them), Mn.b/2 from the edges
    auto esc_free = [&](size_t k, const Box& b) {
      if (b.y1 < edge_lo || b.y2 > edge_hi || b.x1 < edge_lo || b.x2 > W - edge_lo) return false;
      for (auto& d : drawn)
        if (d.L == M2 && !(d.net == pinbox[k].net && dist(d.b, pinbox[k].b) == 0) && dist(b, d.b) < r.m2b) return false;
      for (size_t j = 0; j < pinbox.size(); ++j) if (j != k && dist(b, pinbox[j].b) < r.m2b) return false;
      return true;
    };
    std::vector<std::vector<Opt>> opts(pinbox.size());
    std::vector<char> boxed(pinbox.size(), 0);
    std::string bad;
    for (size_t k = 0; k < pinbox.size(); ++k) {
      if (nets[pinbox[k].net] == "VREF") continue;
      const Box& b = pinbox[k].b;
      long x = (b.x1 + b.x2) / 2;
      Box up = b, dn = b;
      up.y2 += r.trk;
      dn.y1 -= r.trk;
      bool esc = esc_free(k, up) || esc_free(k, dn);
      int nland = 0;
      for (int t = 1; t + 1 < K; ++t) {
        long y = Y(t);
        if (t == vref_k || y - r.m2end < b.y1 || y + r.m2end > b.y2) continue;
        ++nland;
        for (Box jog : {Box{x - r.col - jx, y - jy, x, y + jy}, Box{x, y - jy, x + r.col + jx, y + jy}})  // to the next column
          esc = esc || esc_free(k, jog);
        for (auto [hx, hy] : {std::pair<long, long>{cut + endc, cut + side}, {cut + side, cut + endc}})
          if (std::labs(y - vref_y) - hy - stripe_h >= r.m2b) opts[k].push_back({x, y, {x - hx, y - hy, x + hx, y + hy}});
      }
      boxed[k] = !esc;
      if (nland == 0) bad += " " + nets[pinbox[k].net] + " (no Via2 landing off the Vref track)";
    }
    auto clash = [&](const Opt& a, const Opt& b) { return dist(a.pad, b.pad) < r.m2b; };
    std::vector<char> seen(pinbox.size(), 0);
    for (size_t k = 0; k < pinbox.size() && bad.empty(); ++k) {
      if (!boxed[k] || seen[k]) continue;
      std::vector<size_t> group, todo{k};  // boxed pins linked by clashing options
      while (!todo.empty()) {
        size_t q = todo.back();
        todo.pop_back();
        if (seen[q]) continue;
        seen[q] = 1;
        group.push_back(q);
        for (size_t j = 0; j < pinbox.size(); ++j) {
          if (j == q || !boxed[j] || seen[j]) continue;
          bool linked = false;
          for (auto& a : opts[q]) for (auto& o : opts[j]) linked = linked || clash(a, o);
          if (linked) todo.push_back(j);
        }
      }
      std::vector<size_t> pick(group.size(), 0);  // every choice of one option per pin, in turn
      bool found = false, any = true;
      for (size_t g : group) any = any && !opts[g].empty();
      while (any && !found) {
        bool ok = true;
        for (size_t a = 0; a < group.size() && ok; ++a)
          for (size_t c = a + 1; c < group.size() && ok; ++c)
            ok = !clash(opts[group[a]][pick[a]], opts[group[c]][pick[c]]);
        found = ok;
        size_t i = 0;
        while (i < group.size() && ++pick[i] == opts[group[i]].size()) pick[i++] = 0;
        if (i == group.size()) break;
      }
      if (!found) {
        bad += " {";
        for (size_t g : group) bad += (g == group[0] ? "" : " ") + nets[pinbox[g].net];
        bad += "}";
      }
    }
    if (!bad.empty()) {
      at.why = "pin access: boxed-in pins without a Via2 pattern off the Vref track:" + bad;
      at.pin_access = true;
      return at;
    }
  }
  for (size_t k = 0; k < pinbox.size(); ++k) {
    const Box& b = pinbox[k].b;
    auto& g = geo[S.pin_edge[k]];
    long y1 = Y((g.v / C) % K), y2 = Y((g.w / C) % K);
    if (nets[pinbox[k].net] == "VREF") {  // the slice template's Vref: a Metal3 stripe on its track, Via2 down
      long x = X(g.v % C), ty = Y(vref_k), m3h = nm(rule("Mn.a")) / 2, v2 = nm(rule("Vn.a")) / 2;
      cell.rects.push_back({"Via2", x - v2, ty - v2, x + v2, ty + v2, "vref_via2"});
      cell.rects.push_back({"Metal3", 0, ty - m3h, W, ty + m3h, "vref_strap"});
      cell.rects.push_back({"Metal3.pin", 0, ty - m3h, W, ty + m3h});
      cell.labels.push_back({"Metal3.text", x, ty, "VREF"});
      continue;
    }
    cell.rects.push_back({"Metal2", b.x1, b.y1, b.x2, b.y2});
    cell.rects.push_back({"Metal2.pin", b.x1, b.y1, b.x2, b.y2});
    cell.labels.push_back({"Metal2.text", b.x1 + r.m2h, (y1 + y2) / 2, nets[P.pins[k].net]});
  }
  // boundary, rails, wells (as every logic cell)
  cell.rects.push_back({"prBoundary", 0, 0, W, r.H});
  cell.rects.push_back({"Metal1", 0, -r.rail, W, r.rail});
  cell.rects.push_back({"Metal1", 0, r.H - r.rail, W, r.H + r.rail});
  cell.rects.push_back({"Metal1.pin", 0, -r.rail, W, r.rail});
  cell.rects.push_back({"Metal1.pin", 0, r.H - r.rail, W, r.H + r.rail});
  cell.labels.push_back({"Metal1.text", W / 2, 0, "VSS"});
  cell.labels.push_back({"Metal1.text", W / 2, r.H, "VDD"});
  cell.rects.push_back({"NWell", 0, r.nwell_y, W, r.H + r.nwell_over});
  cell.rects.push_back({"pSD", 0, r.psd_y, W, r.H});
  at.ok = true;
  return at;
}


// ---- spreading: extra columns go between Activ regions, so that each region sits under/over the
// other rows' items of its nets (shorter wires, fewer horizontal runs crossing the cell). Order in
// every row is kept; per row an isotonic (pool-adjacent-violators) fit of each region's offset to
// the median of where its nets sit in the other rows, a few passes over the rows.
static place2::Placement spread(const place2::Placement& z, int C) {
  place2::Placement p = z;
  if (C <= z.width) return p;
  auto is_rail = [](const std::string& s) { return s == "VDD" || s == "VSS"; };
  for (int pass = 0; pass < 4; ++pass)
    for (size_t r = 0; r < p.rows.size(); ++r) {
      auto& row = p.rows[r].row;
      int m = (int)row.regions.size();
      if (m == 0) continue;
      // where each net sits in the other rows
      std::map<std::string, std::vector<int>> at;
      for (size_t o = 0; o < p.rows.size(); ++o)
        if (o != r)
          for (auto& it : p.rows[o].row.items) if (!is_rail(it.net)) at[it.net].push_back(it.col);
      std::vector<double> want(m, 0.0);
      std::vector<int> len(m), gap(m, 0);
      for (int i = 0; i < m; ++i) {
        auto& g = row.regions[i];
        len[i] = g.col_hi - g.col_lo + 1;
        if (i + 1 < m) gap[i] = row.regions[i + 1].col_lo - g.col_hi - 1;
        std::vector<double> d;
        for (auto& it : row.items)
          if (it.col >= g.col_lo && it.col <= g.col_hi && at.count(it.net))
            for (int c : at[it.net]) d.push_back(c - (it.col - g.col_lo));
        std::sort(d.begin(), d.end());
        want[i] = d.empty() ? g.col_lo : d[d.size() / 2];
      }
      // y_i = x_i - prefix_i must be non-decreasing, 0 <= y <= C - width of the packed row
      std::vector<double> pre(m, 0.0);
      int packed = 0;
      for (int i = 0; i < m; ++i) { pre[i] = packed; packed += len[i] + (i + 1 < m ? std::min(gap[i], 0) + 0 : 0); }
      // keep the original gaps as minimum gaps (touching regions stay touching at least)
      packed = 0;
      for (int i = 0; i < m; ++i) { pre[i] = packed; packed += len[i] + (i + 1 < m ? gap[i] : 0); }
      std::vector<double> val, wt;
      std::vector<int> cnt;
      for (int i = 0; i < m; ++i) {
        val.push_back(want[i] - pre[i]); wt.push_back(1); cnt.push_back(1);
        while (val.size() > 1 && val[val.size() - 2] > val.back()) {
          double v = (val[val.size() - 2] * wt[wt.size() - 2] + val.back() * wt.back()) / (wt[wt.size() - 2] + wt.back());
          double w2 = wt[wt.size() - 2] + wt.back();
          int c2 = cnt[cnt.size() - 2] + cnt.back();
          val.pop_back(); wt.pop_back(); cnt.pop_back();
          val.back() = v; wt.back() = w2; cnt.back() = c2;
        }
      }
      std::vector<int> x(m);
      int k = 0;
      int slack = C - packed;
      for (size_t b = 0; b < val.size(); ++b)
        for (int j = 0; j < cnt[b]; ++j, ++k) x[k] = (int)pre[k] + std::clamp((int)std::lround(val[b]), 0, slack);
      for (int i = 1; i < m; ++i) x[i] = std::max(x[i], x[i - 1] + len[i - 1] + gap[i - 1]);
      // shift items and regions
      std::vector<int> shift(m);
      for (int i = 0; i < m; ++i) shift[i] = x[i] - row.regions[i].col_lo;
      for (auto& it : row.items)
        for (int i = 0; i < m; ++i)
          if (it.col >= row.regions[i].col_lo && it.col <= row.regions[i].col_hi) { it.col += shift[i]; break; }
      for (int i = 0; i < m; ++i) { row.regions[i].col_lo += shift[i]; row.regions[i].col_hi += shift[i]; }
      row.width = C;
    }
  p.width = C;
  return p;
}

// Search budget (counts, never time): an attempt that ends with more than kHopeless overused nodes
// tries no other pin columns, and an option whose every attempt at one column count did gets no
// wider column counts; z3 orders rows only for netlists of at most kZ3Devices devices (folded).
static const int kHopeless = 20;
static const int kZ3Devices = 30;

Result build(const netlist::CellSpec& spec, const Netlist& n0, int greedy_v1_columns) {
  auto t0 = std::chrono::steady_clock::now();
  Result res;
  R r = numbers();
  unsigned rl = spec.rlimit > 0 ? (unsigned)spec.rlimit : 20000000U;
  // Row heights: one nMOS row holds up to the whole nMOS region; two rows share it. Devices wider
  // than the row fold into fingers.
  long n_room = r.n_hi - r.n_lo, p_room = std::min(r.p_hi, r.cont_hi + r.cntc) - r.p_lo;
  struct Opt { int nrows; long wn_max; };
  std::vector<Opt> opts;
  long wmax_dev = 0;
  for (auto& d : n0.devices) if (!d.pmos) wmax_dev = std::max<long>(wmax_dev, d.w_nm);
  long wp_max = p_room - (r.ppad + r.gatd) - r.trk / 2;
  // two nMOS rows first (unfolded, then folded in 2, 3, 4), then one row
  for (int f = 1; f <= 4; ++f) opts.push_back({2, up5((wmax_dev + f - 1) / f)});
  for (int f = 1; f <= 4; ++f) opts.push_back({1, up5((wmax_dev + f - 1) / f)});
  (void)n_room;
  std::ostringstream log;
  Attempt best;
  place2::Placement bestp;
  Netlist bestn;
  int tries = 0;
  // pass 0: options within the v1 single-row greedy width; pass 1 (only when pass 0 found nothing):
  // wider options too, each still bounded by the greedy placement of its own folded netlist
  bool beyond = false;
  int bestg = 0;
  for (int pass = 0; pass < 2 && !best.ok; ++pass)
  for (auto& o : opts) {
    if (std::getenv("IMSLICE_V2_ROWS") && std::atoi(std::getenv("IMSLICE_V2_ROWS")) != o.nrows) continue;
    if (spec.nrows > 0 && spec.nrows != o.nrows) continue;
    if (std::getenv("IMSLICE_V2_WN") && std::atol(std::getenv("IMSLICE_V2_WN")) != o.wn_max) continue;
    std::vector<int> orig;
    Netlist n = place2::fold(n0, (int)o.wn_max, (int)wp_max, &orig);
    auto g = place2::greedy(n, o.nrows);
    if (std::getenv("IMSLICE_V2_LOG"))
      std::fprintf(stderr, "option %d n rows, wn_max %ld, wp_max %ld: greedy %d columns (bound %d)\n", o.nrows, o.wn_max, wp_max, g.width, greedy_v1_columns);
    if ((g.width > greedy_v1_columns) != (pass == 1)) continue;  // the v1 greedy bound (pass 0), the rest (pass 1)
    if (best.ok && g.width >= best.columns + best.columns / 4) continue;  // folds that only widen the rows
    beyond = pass == 1;
    {  // rows that leave no band plan (too wide for the slice) are dropped before any solver runs
      std::vector<std::pair<bool, long>> grows;
      for (auto& row : g.rows) grows.push_back({row.pmos, row.width_nm});
      if (plan_bands(r, grows).empty()) { log << o.nrows << "n rows (wn_max " << o.wn_max << "): no band plan; "; continue; }
    }
    place2::Placement z, cl;  // cl: the clustered rows, cands[2] when there is one
    std::vector<place2::Placement> cands;
    if (spec.placer == "segments") {
      // `placer segments`: the greedy order, the single-device local search, then segment moves (a
      // diffusion-sharing run of devices moved whole, place2::improve_segments); no z3, no clustered
      // rows. Measured on sdff_rs: the other placements leave 10-70 nodes overused at 57-91 columns,
      // the segment moves take the async devices (set/reset inverters, series set pair) out of the
      // tree's columns to the SR latch's, and the cell routes at the local search's width.
      auto ts = std::chrono::steady_clock::now();
      z = place2::improve_segments(n, place2::improve(n, g, 20), 6, 50);
      z.solver = "greedy + local search + segment moves";
      z.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - ts).count();
      cands = {z, z};
    } else {
      // z3 orders rows of up to kZ3Devices devices; past that it spends its whole rlimit without a
      // model (measured: the 44-device register, 20e6 units, 13 s) and the greedy order is kept
      z = (int)n.devices.size() <= kZ3Devices ? place2::z3_place(n, g, rl) : g;
      if ((int)n.devices.size() > kZ3Devices) z.solver = "greedy (" + std::to_string(n.devices.size()) + " devices: z3 not run)";
      // candidates: the solver's placement packed to the left, then (if it routes nowhere) the
      // local search's, whose extra columns are spread between the Activ strips
      cands.push_back(z);
      auto zi = place2::improve(n, z, 20);
      if (zi.width <= z.width && zi.wiring < z.wiring) { zi.solver = z.solver + " + local search"; cands.push_back(zi); }
      else { cands.push_back(z); cands.back().solver = z.solver + " (spread)"; }
      // large netlists: groups of connected devices stacked in their own columns (place2::clustered)
      cl = place2::clustered(n, o.nrows, 16);
      if (!cl.rows.empty() && cl.rows.size() == z.rows.size()) cands.push_back(cl);
    }
    if (best.ok && std::min(z.width, cands[1].width) >= best.columns) continue;
    std::vector<std::pair<bool, long>> rows;
    for (auto& row : z.rows) rows.push_back({row.pmos, row.width_nm});
    auto plans = plan_bands(r, rows);
    if (plans.empty()) { log << o.nrows << "n rows (wn_max " << o.wn_max << "): no band plan; "; continue; }
    if (std::getenv("IMSLICE_V2_LOG")) std::fprintf(stderr, "placer %s, %d columns, wiring %d (greedy %d, wiring %d), rlimit %lu, %.1f s\n", z.solver.c_str(), z.width, z.wiring, g.width, g.wiring, z.rlimit, z.seconds);
    if (std::getenv("IMSLICE_V2_LOG"))
      for (auto& row : z.rows) {
        std::fprintf(stderr, "row %s:", row.pmos ? "p" : "n");
        for (auto& it : row.row.items) std::fprintf(stderr, " %s%s", it.gate ? "[" : "", (it.net + (it.gate ? "]" : "")).c_str());
        std::fprintf(stderr, "\n");
      }
    log << o.nrows << "n rows: " << plans.size() << " plans; ";
    bool done = false;
    // routing columns past the placement: up to 2 for small cells, a quarter more for large ones
    int w0 = std::min(z.width, cands[1].width);
    int max_extra = std::max(2, w0 / 4);
    if (cands.size() > 2) max_extra = std::max(max_extra, cl.width - w0 + std::max(2, cl.width / 8));
    int option_over = 1 << 30;  // fewest overused nodes at this option's previous column count
    for (int extra = 0; extra <= max_extra && !done; extra += std::max(1, max_extra / 4)) {
      int C = w0 + extra;
      // a few more columns do not rescue a placement whose every attempt was far from legal
      if (option_over > kHopeless && option_over < (1 << 30)) { log << "(option left: " << option_over << " overused) "; break; }
      int c_over = 1 << 30;
      if (std::getenv("IMSLICE_V2_COLS") && std::atoi(std::getenv("IMSLICE_V2_COLS")) != C) continue;
      if (best.ok && C >= best.columns) break;
      for (int ci = 0; ci < (int)cands.size() && !done; ++ci) {
      if (std::getenv("IMSLICE_V2_CAND") && std::atoi(std::getenv("IMSLICE_V2_CAND")) != ci) continue;
      if (ci == 0 && C < z.width) continue;
      if (ci == 1 && C == z.width && cands[1].wiring == z.wiring) continue;  // nothing new to try
      if (ci == 2 && C < cl.width) continue;
      place2::Placement zs = ci == 0 ? z : spread(cands[ci], C);
      auto cplans = plans;
      if (ci == 2) {
        std::vector<std::pair<bool, long>> crows;
        for (auto& row : cl.rows) crows.push_back({row.pmos, row.width_nm});
        cplans = plan_bands(r, crows);
      }
      for (auto& pb : cplans) {
        if (std::getenv("IMSLICE_V2_PLAN") && std::atol(std::getenv("IMSLICE_V2_PLAN")) != pb[0] * 10000 + pb[1]) continue;
        ++tries;
        Attempt a;
        for (int pv : {0, 1, 2, -1}) {  // pin columns fixed first (three variants), then chosen after routing
          if (std::getenv("IMSLICE_V2_PV") && std::atoi(std::getenv("IMSLICE_V2_PV")) != pv) continue;
          a = attempt(spec, n, zs, pb, C, rl, pv);
          if (a.ok) break;
          log << "(pins " << pv << ": " << a.why << ") ";
          // other pin columns only when routing came close (a failure before routing counts as far)
          int ov = a.pin_access ? 1 : a.sol.overused > 0 ? a.sol.overused : (1 << 29);  // routed, pins boxed in: close
          c_over = std::min(c_over, ov);
          if (ov > kHopeless) break;
        }
        log << C << " cols [";
        for (long b : pb) log << b << " ";
        log << "] " << a.sol.seconds << "s "  << (a.ok ? "routed" : a.why) << "; ";
        if (a.ok) { best = a; bestp = cands[ci]; bestp.solver = cands[ci].solver; bestp.seconds = z.seconds + (ci == 2 ? cl.seconds : 0); bestn = n; bestg = g.width; done = true; break; }
      }
      }
      option_over = c_over;
    }
  }
  double secs = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
  if (std::getenv("IMSLICE_V2_LOG")) std::fprintf(stderr, "%s: %s\n", n0.name.c_str(), log.str().c_str());
  if (!best.ok) { res.error = n0.name + ": engine v2 found no routed layout (" + log.str() + ")"; return res; }
  res.ok = true;
  res.cell = best.cell;
  int nn = 0, np = 0, fingers = (int)bestn.devices.size();
  for (auto& d : n0.devices) (d.pmos ? np : nn)++;
  std::ostringstream js;
  js << "{\"cell\": \"" << n0.name << "\", \"engine\": \"v2\", \"nmos\": " << nn << ", \"pmos\": " << np << ", \"fingers\": " << fingers
     << ", \"levels\": " << n0.levels << ", \"rows\": " << bestp.rows.size()
     // the bound: the v1 single-row greedy width; beyond it (rows of several W, which v1 draws at one
     // W and so cannot lay out as they are), the greedy width of the netlist as placed (folded)
     << ", \"greedy_columns\": " << (beyond ? bestg : greedy_v1_columns) << ", \"greedy_v1_columns\": " << greedy_v1_columns
     << ", \"beyond_v1_bound\": " << (beyond ? "true" : "false") << ", \"greedy_wiring\": 0"
     << ", \"placed_columns\": " << bestp.width << ", \"placed_wiring\": " << bestp.wiring << ", \"placer\": \"" << bestp.solver
     << "\", \"place_rlimit\": " << bestp.rlimit << ", \"place_seconds\": " << bestp.seconds
     << ", \"route_status\": \"" << best.status << "\", \"route_cost\": " << best.sol.cost << ", \"route_coupling\": " << best.sol.coupling
     << ", \"route_rounds\": " << best.sol.rounds << ", \"route_seconds\": " << best.sol.seconds << ", \"attempts\": " << tries
     << ", \"solver_seconds\": " << secs << ", \"rlimit\": " << rl
     << ", \"columns\": " << best.columns << ", \"width_um\": " << best.cell.width / 1000.0 << ", \"height_um\": " << best.cell.height / 1000.0 << "}\n";
  res.json = js.str();
  return res;
}

}  // namespace imslice::engine2
