// Geometry of a cell as a list of rectangles on named layers (tech/layers.tech names), in nm.
// layout/write_gds.py turns the list into GDS with klayout.db.
#pragma once
#include <string>
#include <vector>

#include "netlists/netlist.hpp"
#include "placement/place.hpp"
#include "routing/route.hpp"

namespace imslice::layout {

struct Rect { std::string layer; long x1, y1, x2, y2; std::string tag = ""; };  // tag: what it is (for tests)
struct Label { std::string layer; long x, y; std::string text; };
struct Cell { std::string name; long width = 0, height = 0; std::vector<Rect> rects; std::vector<Label> labels; };

struct Dims {              // every number derived from tech/*.tech (see geom.cpp)
  int col_pitch, col_off, trk, height;
  int rail_half, nwell_y, nwell_over, psd_y;
  int gate_half, cnt, cnt_act, act_half, brk_shift, edge_shift, strip_w;
  int nb, pt;              // nMOS Activ bottom, pMOS Activ top
  int wire_w, wire_end, pad, m2_w, m2_end, pin_half;
};
Dims dims();

struct RowGeom { int bot, top, strip_lo, strip_hi, via_y; std::vector<int> cont_y; };
RowGeom nrow_geom(const Dims& d, int w);
RowGeom prow_geom(const Dims& d, int w);
route::Geometry router_geometry(const Dims& d, int wn, int wp);

Cell dcvs_cell(const netlist::Netlist& n, const place::Placement& p, const route::Routing& r, int wn, int wp);
Cell support_cell(const netlist::CellSpec& s);  // tap, fill, endcaps
std::string to_text(const Cell& c);

}  // namespace imslice::layout
