#include "layout/geom.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>

#include "tech/tech.hpp"

namespace imslice::layout {
using tech::rule;
using tech::slice_num;

static int nm(double um) { return (int)std::lround(um * 1000.0); }
static int up5(int v) { return (v + 4) / 5 * 5; }  // round up to the 5 nm grid (rule "grid")

Dims dims() {
  Dims d{};
  d.col_pitch = nm(slice_num("column.pitch"));
  d.col_off = nm(slice_num("column.offset"));
  d.trk = nm(slice_num("track.pitch.y"));
  d.height = nm(slice_num("slice.height"));
  d.rail_half = nm(slice_num("rail.width")) / 2;
  d.nwell_y = nm(slice_num("nwell.y"));
  d.nwell_over = nm(slice_num("nwell.overhang"));
  d.psd_y = nm(slice_num("psd.y"));
  d.gate_half = nm(rule("Gat.a")) / 2;
  d.cnt = nm(rule("Cnt.a"));
  d.cnt_act = nm(rule("Cnt.c"));
  d.act_half = d.cnt / 2 + d.cnt_act;
  // Two Activ strips whose end contacts sit on adjacent columns: move each contact out by half
  // the shortfall to Act.b. A contact on the first/last column moves in so that Activ keeps
  // Act.b/2 from the cell edge (cells abut in any order).
  d.brk_shift = up5(std::max(0, (nm(rule("Act.b")) - (d.col_pitch - 2 * d.act_half) + 1) / 2));
  d.edge_shift = up5(std::max(0, nm(rule("Act.b")) / 2 - (d.col_off - d.act_half)));
  // Metal1 strip over diffusion contacts: holds a Via1 at the column centre (V1.a + 2 V1.c) even
  // when the contact is shifted.
  int shift = std::max(d.brk_shift, d.edge_shift);
  d.strip_w = nm(rule("V1.a")) + 2 * nm(rule("V1.c")) + 2 * shift;
  // Horizontal wires: hold Via1 (V1.a + 2 V1.c wide), end caps V1.c1 past the via.
  d.wire_w = nm(rule("V1.a")) + 2 * nm(rule("V1.c"));
  d.wire_end = nm(rule("V1.a")) / 2 + nm(rule("V1.c1"));
  d.pad = d.cnt + 2 * nm(rule("Cnt.d"));
  d.m2_w = nm(rule("Mn.a"));
  d.m2_end = nm(rule("V1.a")) / 2 + nm(rule("Mn.c1"));
  d.pin_half = up5((int)std::ceil(rule("Mn.d") * 1e6 / d.m2_w / 2));  // pin stub meets the Mn.d area
  // nMOS Activ bottom: its (non-rail) contact strip keeps M1.b from the VSS rail.
  int strip_off = d.cnt_act - nm(rule("M1.c1"));  // strip bottom above Activ bottom
  d.nb = d.rail_half + nm(rule("M1.b")) - strip_off;
  d.pt = d.height - d.nb;
  return d;
}

static RowGeom row_common(const Dims& d, int w) {
  RowGeom g{};
  int pitch = d.cnt + nm(rule("Cnt.b"));
  int k = (w - 2 * d.cnt_act - d.cnt) / pitch + 1;
  for (int i = 0; i < k; ++i) g.cont_y.push_back(d.cnt_act + d.cnt / 2 + i * pitch);  // from the outer edge
  g.strip_lo = d.cnt_act - nm(rule("M1.c1"));
  int via_span = nm(rule("V1.a")) + 2 * nm(rule("V1.c1"));
  // strip top: covers the last contact (M1.c1), holds the Via1 (V1.c1) and meets the Metal1 area M1.d
  int area_h = up5((int)std::ceil(rule("M1.d") * 1e6 / d.strip_w));
  g.strip_hi = std::max({g.cont_y.back() + d.cnt / 2 + nm(rule("M1.c1")), g.strip_lo + via_span, g.strip_lo + area_h});
  g.via_y = g.strip_lo + via_span / 2;
  return g;
}

RowGeom nrow_geom(const Dims& d, int w) {
  RowGeom g = row_common(d, w);
  g.bot = d.nb; g.top = d.nb + w;
  for (auto& y : g.cont_y) y += d.nb;
  g.strip_lo += d.nb; g.strip_hi += d.nb; g.via_y += d.nb;
  return g;
}

RowGeom prow_geom(const Dims& d, int w) {  // mirror of the nMOS row about the slice centre
  RowGeom n = nrow_geom(d, w), g = n;
  g.bot = d.height - n.top; g.top = d.height - n.bot;
  for (auto& y : g.cont_y) y = d.height - y;
  g.strip_lo = d.height - n.strip_hi; g.strip_hi = d.height - n.strip_lo; g.via_y = d.height - n.via_y;
  return g;
}

route::Geometry router_geometry(const Dims& d, int wn, int wp) {
  RowGeom n = nrow_geom(d, wn), p = prow_geom(d, wp);
  int m1b = nm(rule("M1.b"));
  // lowest track: its wire clears the nMOS strips by M1.b and its poly pad clears Activ (Gat.d, Cnt.e)
  int ylo = std::max({n.strip_hi + m1b + d.wire_w / 2, n.top + nm(rule("Gat.d")) + d.pad / 2,
                      n.top + nm(rule("Cnt.e")) + d.cnt / 2});
  int yhi = std::min({p.strip_lo - m1b - d.wire_w / 2, p.bot - nm(rule("Gat.d")) - d.pad / 2,
                      p.bot - nm(rule("Cnt.e")) - d.cnt / 2});
  route::Geometry g{};
  g.track_lo = (ylo + d.trk - 1) / d.trk;
  g.track_hi = yhi / d.trk;
  g.n_via_y = n.via_y; g.p_via_y = p.via_y;
  g.track_pitch = d.trk;
  g.m2_space = nm(rule("Mn.b"));
  g.m2_end = d.m2_end;
  g.pin_half = d.pin_half;
  g.vref_track = (int)std::lround(slice_num("vref.track"));
  return g;
}

static void common(Cell& c, const Dims& d, bool psd_full) {
  long W = c.width;
  c.rects.push_back({"prBoundary", 0, 0, W, d.height});
  c.rects.push_back({"Metal1", 0, -d.rail_half, W, d.rail_half});
  c.rects.push_back({"Metal1", 0, d.height - d.rail_half, W, d.height + d.rail_half});
  c.rects.push_back({"Metal1.pin", 0, -d.rail_half, W, d.rail_half});
  c.rects.push_back({"Metal1.pin", 0, d.height - d.rail_half, W, d.height + d.rail_half});
  c.labels.push_back({"Metal1.text", W / 2, 0, "VSS"});
  c.labels.push_back({"Metal1.text", W / 2, d.height, "VDD"});
  c.rects.push_back({"NWell", 0, d.nwell_y, W, d.height + d.nwell_over});
  if (psd_full) c.rects.push_back({"pSD", 0, d.psd_y, W, d.height});
}

// A pin stub centred on the Vref track has its only Via2 access under the block's Vref stripe
// (Metal3, that track, every row): OpenROAD then escapes off the grid 0.20 um from the stripe and
// cannot repair it. Such a stub grows by one track, up or else down, where Mn.b holds to every
// other Metal2 shape (those touching the stub are its own net's) and Mn.b/2 to the cell edge.
static void off_vref_track(Cell& c, const Dims& d) {
  long vy = nm(slice_num("track.pitch.y")) * std::lround(slice_num("vref.track"));
  long sp = nm(rule("Mn.b"));
  auto gap = [](const Rect& a, const Rect& b) {
    long dx = std::max({0L, b.x1 - a.x2, a.x1 - b.x2}), dy = std::max({0L, b.y1 - a.y2, a.y1 - b.y2});
    return std::sqrt((double)dx * dx + (double)dy * dy);
  };
  for (auto& pin : c.rects) {
    if (pin.layer != "Metal2.pin" || (pin.y1 + pin.y2) / 2 != vy) continue;
    Rect stub = pin;
    for (long step : {(long)d.trk, -(long)d.trk}) {
      Rect g = stub;
      (step > 0 ? g.y2 : g.y1) += step;
      if (g.y1 < (sp + 1) / 2 || g.y2 > d.height - (sp + 1) / 2) continue;
      bool ok = true;
      for (auto& o : c.rects)
        if (o.layer == "Metal2" && !(o.x1 == stub.x1 && o.y1 == stub.y1 && o.x2 == stub.x2 && o.y2 == stub.y2) &&
            gap(o, stub) > 0 && gap(o, g) < sp) ok = false;
      if (!ok) continue;
      for (auto& o : c.rects)
        if ((o.layer == "Metal2" || o.layer == "Metal2.pin") && o.x1 == stub.x1 && o.y1 == stub.y1 && o.x2 == stub.x2 && o.y2 == stub.y2)
          o.y1 = g.y1, o.y2 = g.y2;
      break;
    }
  }
}

Cell dcvs_cell(const netlist::Netlist& n, const place::Placement& p, const route::Routing& r, int wn, int wp) {
  Dims d = dims();
  Cell c;
  c.name = n.name;
  c.width = (long)r.width * d.col_pitch;
  c.height = d.height;
  common(c, d, true);
  auto X = [&](int col) { return (long)d.col_off + (long)col * d.col_pitch; };
  auto Y = [&](int t) { return (long)t * d.trk; };
  RowGeom rg[2] = {nrow_geom(d, wn), prow_geom(d, wp)};
  for (int pm = 0; pm < 2; ++pm) {
    const place::Row& row = pm ? p.prow : p.nrow;
    const RowGeom& g = rg[pm];
    std::vector<int> shift(r.width + 2, 0);
    std::vector<int> is_ct(r.width + 2, 0);
    for (auto& it : row.items) if (!it.gate) is_ct[it.col] = 1;
    for (auto& reg : row.regions) {
      if (reg.col_lo > 0 && is_ct[reg.col_lo - 1]) shift[reg.col_lo] = d.brk_shift;
      if (is_ct[reg.col_hi + 1]) shift[reg.col_hi] = -d.brk_shift;
      if (reg.col_lo == 0) shift[0] = std::max(shift[0], d.edge_shift);
      if (reg.col_hi == r.width - 1) shift[reg.col_hi] = std::min(shift[reg.col_hi], -d.edge_shift);
    }
    for (auto& reg : row.regions)
      c.rects.push_back({"Activ", X(reg.col_lo) + shift[reg.col_lo] - d.act_half, g.bot,
                         X(reg.col_hi) + shift[reg.col_hi] + d.act_half, g.top});
    for (auto& it : row.items) {
      long x = X(it.col);
      if (it.gate) {
        std::string sub = it.net + "#" + std::to_string(it.col);  // VREF: one wire per gate
        const auto& nr = r.nets.count(sub) ? r.nets.at(sub) : r.nets.at(it.net);
        long ty = Y(nr.track);
        long y1 = pm ? ty - d.pad / 2 : g.bot - nm(rule("Gat.c"));
        long y2 = pm ? g.top + nm(rule("Gat.c")) : ty + d.pad / 2;
        c.rects.push_back({"GatPoly", x - d.gate_half, y1, x + d.gate_half, y2});
        c.rects.push_back({"GatPoly", x - d.pad / 2, ty - d.pad / 2, x + d.pad / 2, ty + d.pad / 2});
        c.rects.push_back({"Cont", x - d.cnt / 2, ty - d.cnt / 2, x + d.cnt / 2, ty + d.cnt / 2, "gcont:" + it.net});
        continue;
      }
      long xc = x + shift[it.col];
      for (int cy : g.cont_y) c.rects.push_back({"Cont", xc - d.cnt / 2, cy - d.cnt / 2, xc + d.cnt / 2, cy + d.cnt / 2, "dcont:" + it.net});
      long s1 = g.strip_lo, s2 = g.strip_hi;
      if (it.net == "VSS") s1 = 0;
      if (it.net == "VDD") s2 = d.height;
      c.rects.push_back({"Metal1", xc - d.strip_w / 2, s1, xc + d.strip_w / 2, s2});
      if (it.net == "VSS" || it.net == "VDD") continue;
      long ty = Y(r.nets.at(it.net).track);
      long vy = g.via_y;
      c.rects.push_back({"Via1", x - 95, vy - 95, x + 95, vy + 95});
      c.rects.push_back({"Via1", x - 95, ty - 95, x + 95, ty + 95});
      c.rects.push_back({"Metal2", x - d.m2_w / 2, std::min(vy, ty) - d.m2_end, x + d.m2_w / 2, std::max(vy, ty) + d.m2_end});
    }
  }
  bool vref_done = false;
  for (auto& [net, nr] : r.nets) {
    long ty = Y(nr.track);
    c.rects.push_back({"Metal1", X(nr.lo) - d.wire_end, ty - d.wire_w / 2, X(nr.hi) + d.wire_end, ty + d.wire_w / 2, "wire:" + net.substr(0, net.find('#'))});
    if (nr.pin >= 0) {
      long x = X(nr.pin);
      c.rects.push_back({"Via1", x - 95, ty - 95, x + 95, ty + 95});
      c.rects.push_back({"Metal2", x - d.m2_w / 2, ty - d.pin_half, x + d.m2_w / 2, ty + d.pin_half});
      if (net == "VREF" || net.rfind("VREF#", 0) == 0) {
        // VREF pin: the Metal3 stripe on the Vref track across the cell, Via2 down to the stub
        long m3h = nm(rule("Mn.a")) / 2, v2 = nm(rule("Vn.a")) / 2;
        c.rects.push_back({"Via2", x - v2, ty - v2, x + v2, ty + v2, "vref_via2"});
        if (!vref_done) {
          c.rects.push_back({"Metal3", 0, ty - m3h, c.width, ty + m3h, "vref_strap"});
          c.rects.push_back({"Metal3.pin", 0, ty - m3h, c.width, ty + m3h});
          c.labels.push_back({"Metal3.text", x, ty, "VREF"});
          vref_done = true;
        }
        continue;
      }
      c.rects.push_back({"Metal2.pin", x - d.m2_w / 2, ty - d.pin_half, x + d.m2_w / 2, ty + d.pin_half});
      c.labels.push_back({"Metal2.text", x, ty, net});
    }
  }
  off_vref_track(c, d);
  return c;
}

Cell support_cell(const netlist::CellSpec& s) {
  Dims d = dims();
  Cell c;
  c.name = s.name;
  c.width = (long)s.columns * d.col_pitch;
  c.height = d.height;
  if (s.style != "tap") {
    common(c, d, true);  // fill and end caps: rails, NWell and pSD continue through them
    // A cell narrower than NW.a widens its NWell past both edges (it merges with the neighbours').
    long grow = std::max(0L, ((long)nm(rule("NW.a")) - c.width + 1) / 2);
    grow = (grow + 4) / 5 * 5;
    for (auto& r : c.rects)
      if (r.layer == "NWell") { r.x1 -= grow; r.x2 += grow; }
    return c;
  }
  common(c, d, false);
  // Tap: an N+ NWell tie under VDD and a P+ substrate tie over VSS, in the middle column. Every
  // pSD edge of the tap stays inside it and clear of the rows it shares rails with, so mirrored rows
  // whose taps sit at any column offset meet only plain pSD edges (pSD.a/pSD.b/pSD.l):
  //  - the substrate tie's pSD island keeps pSD.b/2 from the VSS edge (the mirrored row's island
  //    keeps as much on its side);
  //  - the NWell tie sits in a hole of the upper pSD that keeps a pSD.a strip to the VDD edge.
  long W = c.width, xm = W / 2;
  long half = d.col_pitch / 2;  // tie Activ is one column wide
  long cnt = d.cnt, ca = d.cnt_act;
  long m1c1 = nm(rule("M1.c1"));
  long act_h = cnt + 2 * ca;
  // substrate tie
  long p1 = nm(rule("pSD.c1"));
  long isl_lo = up5((int)nm(rule("pSD.b")) / 2 + 1);
  long s_lo = isl_lo + p1, s_hi = s_lo + act_h, sc = s_lo + act_h / 2;
  c.rects.push_back({"Activ", xm - half, s_lo, xm + half, s_hi});
  long pw = 2 * (half + p1);  // pSD island: encloses the tie by pSD.c1, meets pSD.a and the area pSD.k
  long ph = std::max({s_hi + p1 - isl_lo, (long)nm(rule("pSD.a")), (long)up5((int)std::ceil(rule("pSD.k") * 1e6 / pw))});
  c.rects.push_back({"pSD", xm - half - p1, isl_lo, xm + half + p1, isl_lo + ph});
  c.rects.push_back({"Cont", xm - cnt / 2, sc - cnt / 2, xm + cnt / 2, sc + cnt / 2});
  c.rects.push_back({"Metal1", xm - cnt / 2 - m1c1, 0, xm + cnt / 2 + m1c1, sc + cnt / 2 + m1c1});
  // NWell tie in a pSD hole: pSD.d1 around the tie, a pSD.a strip above the hole
  long q = nm(rule("pSD.d1"));
  long hole_hi = d.height - nm(rule("pSD.a"));
  long n_hi = hole_hi - q, n_lo = n_hi - act_h, nc = n_lo + act_h / 2;
  c.rects.push_back({"Activ", xm - half, n_lo, xm + half, n_hi});
  c.rects.push_back({"Cont", xm - cnt / 2, nc - cnt / 2, xm + cnt / 2, nc + cnt / 2});
  c.rects.push_back({"Metal1", xm - cnt / 2 - m1c1, nc - cnt / 2 - m1c1, xm + cnt / 2 + m1c1, d.height});
  long hx1 = xm - half - q, hx2 = xm + half + q;
  long hole_lo = std::min(n_lo - q, hole_hi - up5((int)std::ceil(rule("pSD.l") * 1e6 / (hx2 - hx1))));  // pSD.l
  c.rects.push_back({"pSD", 0, d.psd_y, hx1, d.height});
  c.rects.push_back({"pSD", hx2, d.psd_y, W, d.height});
  c.rects.push_back({"pSD", hx1, d.psd_y, hx2, hole_lo});
  c.rects.push_back({"pSD", hx1, hole_hi, hx2, d.height});
  return c;
}

std::string to_text(const Cell& c) {
  std::ostringstream o;
  o << "CELL " << c.name << " " << c.width << " " << c.height << "\n";
  for (auto& r : c.rects)
    o << "R " << r.layer << " " << r.x1 << " " << r.y1 << " " << r.x2 << " " << r.y2 << (r.tag.empty() ? "" : " " + r.tag) << "\n";
  for (auto& l : c.labels) o << "T " << l.layer << " " << l.x << " " << l.y << " " << l.text << "\n";
  return o.str();
}

}  // namespace imslice::layout
