#include "cellgen/pipeline.h"

#include <algorithm>
#include <iostream>
#include <map>
#include <set>

#include "cellgen/devices.h"
#include "geom/error.h"
#include "route/grid_router.h"
#include "symbolic/template.h"

namespace sv {
namespace {
// Edge-to-edge distance of two rectangles (0 when they touch or overlap).
Coord spacing(const Rect& a, const Rect& b) {
  const Coord dx = std::max<Coord>({0, a.x0 - b.x1, b.x0 - a.x1});
  const Coord dy = std::max<Coord>({0, a.y0 - b.y1, b.y0 - a.y1});
  if (dx == 0) return dy;
  if (dy == 0) return dx;
  return std::max(dx, dy);  // corner-to-corner: the kit's space checks are projection-based (Euclidean >= this)
}

struct ViaGeom {
  Coord via, m1_w, m1_h, m2_w, m2_h, m1_wire, m2_wire;
  explicit ViaGeom(const Tech& t)
      : via(t.rule("V1.a")),
        m1_w(via + 2 * t.rule("V1.c")), m1_h(via + 2 * t.rule("V1.c1")),
        m2_w(via + 2 * t.rule("M2.c1")), m2_h(std::max(t.rule("M2.a"), via + 2 * t.rule("M2.c"))),
        m1_wire(t.rule("M1.a")), m2_wire(t.rule("M2.a")) {}
};

// Wires and vias of routed nets: Metal1 along columns, Metal2 along tracks, Via1 with its pads.
void draw_routes(const std::vector<RoutedNet>& res, const RouteGrid& g, const TrackGrid& tg, const ViaGeom& vg,
                 const std::vector<std::string>& routed, CellLayout& out) {
  for (std::size_t n = 0; n < res.size(); ++n) {
    const std::string& net = routed[n];
    for (auto [a, b] : res[n].edges) {
      const Coord xa = tg.x(g.x(a)), ya = tg.y(g.y(a)), xb = tg.x(g.x(b)), yb = tg.y(g.y(b));
      if (g.layer(a) != g.layer(b)) {
        out.add("Via1", Rect::centered(xa, ya, vg.via, vg.via), net);
        out.add("Metal1", Rect::centered(xa, ya, vg.m1_w, vg.m1_h), net);
        out.add("Metal2", Rect::centered(xa, ya, vg.m2_w, vg.m2_h), net);
      } else if (g.layer(a) == 0) {
        out.add("Metal1", Rect(xa, ya, xb, yb).grown(vg.m1_wire / 2), net);
      } else {
        out.add("Metal2", Rect(xa, ya, xb, yb).grown(vg.m2_wire / 2), net);  // half-width end extension: square corners
      }
    }
  }
}

// Two shapes of one net closer than the spacing rule but not touching (a via pad one track from the net's own
// gate pad, say) break the rule as surely as two nets would: join them with a bridge as wide as their overlap.
void close_same_net_gaps(CellLayout& out, const std::string& layer, Coord space) {
  std::map<std::string, std::vector<Rect>> by_net;
  for (const auto& s : out.shapes)
    if (s.layer == layer && !s.net.empty()) by_net[s.net].push_back(s.r);
  for (const auto& [net, rs] : by_net)
    for (std::size_t i = 0; i < rs.size(); ++i)
      for (std::size_t j = i + 1; j < rs.size(); ++j) {
        const Rect &a = rs[i], &b = rs[j];
        const Coord ox0 = std::max(a.x0, b.x0), ox1 = std::min(a.x1, b.x1);
        const Coord oy0 = std::max(a.y0, b.y0), oy1 = std::min(a.y1, b.y1);
        if (ox1 > ox0 && oy0 > oy1 && oy0 - oy1 < space) out.add(layer, Rect(ox0, oy1, ox1, oy0), net);  // vertical gap
        if (oy1 > oy0 && ox0 > ox1 && ox0 - ox1 < space) out.add(layer, Rect(ox1, oy0, ox0, oy1), net);  // horizontal gap
      }
}

}  // namespace

void add_pin_shapes(const CellDesc& d, CellLayout& out) {
  const std::size_t n = out.shapes.size();
  for (std::size_t i = 0; i < n; ++i) {
    const Shape s = out.shapes[i];
    const PinDesc* pin = s.net.empty() ? nullptr : d.pin(s.net);
    if (!pin) continue;
    const bool supply = pin->dir == PinDir::Power || pin->dir == PinDir::Ground;
    // Supplies are pins on their Metal1 (rails and what joins them). A signal pin is its Metal2 only: the block
    // router lands a Via2 there; its Metal1 stays an obstruction, or the router would drop a Via1 of its own onto
    // the cell's via pads (seen in the block: V1.a, V1.b, M2.c1).
    if (supply && s.layer == "Metal1") out.add("Metal1.pin", s.r, s.net);
    if (!supply && s.layer == "Metal2") out.add("Metal2.pin", s.r, s.net);
  }
}

CellLayout generate_cell(const CellDesc& d, const Tech& t, const GenOptions& o) {
  CellLayout out;
  draw_template(d, t, out);
  const SiteGeom site(t);
  TrackGrid tg;
  tg.site = &site;
  tg.pitch = t.param("route.pitch");
  tg.nx = d.width;
  tg.ny = static_cast<int>(site.height / tg.pitch) + 1;
  if ((tg.ny - 1) * tg.pitch != site.height) throw Error(t.path(), "route.pitch does not divide the site height");

  DeviceResult dev = draw_devices(d, t, tg, out);
  // the rails are fixed Metal1 of VDD / VSS
  const Coord rw = t.param("rail.width");
  const Coord W = d.width * site.site_w;
  for (Coord y : {Coord(0), site.row_h, site.height})
    dev.fixed_m1.push_back({y == site.row_h ? "VDD" : "VSS", Rect(-site.site_w, y - rw / 2, W + site.site_w, y + rw / 2)});

  // ---- the routing problem
  RouteProblem p;
  p.grid.nx = tg.nx;
  p.grid.ny = tg.ny;
  p.owner.assign(p.grid.size(), kFree);
  const ViaGeom vg(t);
  const Coord m1_space = t.rule("M1.b"), m1_wide_space = t.rule("M1.e");
  const Coord wide = t.rule("M1.e.width");  // the rails are such lines
  std::map<std::string, int> net_index;
  std::vector<std::string> routed;  // signal nets with two or more terminals
  std::map<std::string, std::vector<const GridTerminal*>> by_net;
  for (const auto& term : dev.terminals) by_net[term.net].push_back(&term);
  // A supply net with a grid terminal (a gate tied to VDD or VSS) is routed to its rails as well: the rails count
  // as one more terminal, reached through a Metal1 stub from the rail to an access row of any free column.
  auto is_supply = [](const std::string& n) { return n == "VDD" || n == "VSS"; };
  // A signal pin is also routed up to a Metal2 point, where the block router lands a Via2 from Metal3 (the
  // cell's Metal2 is mostly its own wiring, so pins are not left to be reached on Metal1 alone).
  auto is_signal_pin = [&](const std::string& n) {
    const PinDesc* pd = d.pin(n);
    return pd && pd->dir != PinDir::Power && pd->dir != PinDir::Ground;
  };
  for (const auto& [net, ts] : by_net)
    if (ts.size() >= 2 || is_supply(net) || is_signal_pin(net)) {
      net_index[net] = static_cast<int>(routed.size());
      routed.push_back(net);
    }
  struct RailAccess { int row; Coord rail_y; };
  const int ny = tg.ny;
  const auto row_of = [&](const char* param) { return static_cast<int>(t.param(param) / tg.pitch); };
  const std::map<std::string, std::vector<RailAccess>> rail_access = {
      {"VSS", {{row_of("rail.access.vss"), 0}, {ny - 1 - row_of("rail.access.vss"), site.height}}},
      {"VDD", {{row_of("rail.access.vdd"), site.row_h}, {ny - 1 - row_of("rail.access.vdd"), site.row_h}}}};

  for (int y = 0; y < tg.ny; ++y)
    for (int x = 0; x < tg.nx; ++x) {
      // Metal1: who may put a via pad here, judged against every fixed Metal1 shape
      const Rect pad = Rect::centered(tg.x(x), tg.y(y), vg.m1_w, vg.m1_h);
      std::set<std::string> near;
      for (const auto& s : dev.fixed_m1) {
        const bool is_wide = std::min(s.r.width(), s.r.height()) > wide;
        if (pad.overlaps(s.r) || spacing(pad, s.r) < (is_wide ? m1_wide_space : m1_space)) near.insert(s.net);
      }
      int& o1 = p.owner[p.grid.id(x, y, 0)];
      if (near.size() > 1) o1 = kBlocked;
      else if (near.size() == 1) o1 = net_index.count(*near.begin()) ? net_index[*near.begin()] : kBlocked;
      // Metal2: not on the VSS rail tracks (the power grid's via stacks land there), not where a via pad would come
      // closer than half the Metal2 space to the cell edge
      int& o2 = p.owner[p.grid.id(x, y, 1)];
      // (the VDD track stays open: Metal2 crosses it to join the two rows)
      const bool rail_track = tg.y(y) == 0 || tg.y(y) == site.height;
      const bool edge = tg.x(x) - vg.m2_w / 2 < t.rule("M2.b") / 2 || W - (tg.x(x) + vg.m2_w / 2) < t.rule("M2.b") / 2;
      if (rail_track || edge) o2 = kBlocked;
    }
  for (const auto& net : routed) {
    RouteNet rn{net, {}};
    for (const GridTerminal* term : by_net[net]) {
      std::vector<int> nodes;
      for (auto [col, row] : term->points) {
        const int v = p.grid.id(col, row, 0);
        if (p.owner[v] != net_index[net])
          throw Error(d.file, "net '" + net + "': terminal at column " + std::to_string(col) + " row " +
                                  std::to_string(row) + " is crowded by another net's Metal1");
        nodes.push_back(v);
      }
      rn.terminals.push_back(nodes);
    }
    if (is_signal_pin(net)) {
      std::vector<int> nodes;
      for (int v = p.grid.id(0, 0, 1); v < p.grid.size(); ++v)
        if (p.owner[v] == kFree) nodes.push_back(v);
      rn.any_of.push_back(static_cast<int>(rn.terminals.size()));
      rn.widen_any_of = true;
      rn.terminals.push_back(nodes);
    }
    if (is_supply(net)) {
      std::vector<int> nodes;
      for (const auto& ra : rail_access.at(net))
        for (int x = 0; x < tg.nx; ++x) {
          const int v = p.grid.id(x, ra.row, 0);
          if (p.owner[v] == kFree || p.owner[v] == net_index[net]) nodes.push_back(v);
        }
      // the access points stay open to other nets: the router charges a conflict if both take one
      if (nodes.empty()) throw Error(d.file, "net '" + net + "': no free column to reach its rail from a gate");
      rn.terminals.push_back(nodes);
    }
    p.nets.push_back(rn);
  }
  const auto& g = p.grid;
  // the routing graph, for debugging: a mark on every grid point some net may use
  if (o.debug_grid)
    for (int v = 0; v < g.size(); ++v) {
      if (p.owner[v] == kBlocked) continue;
      const Coord s = um(g.layer(v) == 0 ? 0.04 : 0.08);
      out.add(g.layer(v) == 0 ? "RouteDebug.m1" : "RouteDebug.m2", Rect::centered(tg.x(g.x(v)), tg.y(g.y(v)), s, s));
    }
  RouteStats st;
  std::vector<RoutedNet> res;
  try {
    res = route(p, &st);
  } catch (const RouteCongestion& e) {
    if (o.debug_grid) draw_routes(e.last, p.grid, tg, vg, routed, out);  // where the nets still compete
    throw RouteFailure(Error(d.file, e.what()), out);
  } catch (const Error& e) {
    throw RouteFailure(Error(d.file, e.what()), out);
  }
  if (o.verbose)
    std::cerr << d.name << ": routed " << routed.size() << " nets in " << st.iterations << " iteration(s), "
              << st.wirelength << " grid steps, " << st.vias << " vias (negotiation schedule " << st.schedule << ")\n";

  // ---- draw the routes (and the rail stubs of supply nets that use a rail access point)
  for (const auto& net : routed) {
    if (!is_supply(net)) continue;
    std::set<int> used;  // access points a wire actually starts from (every access point is in the tree)
    for (auto [a, b] : res[net_index[net]].edges) { used.insert(a); used.insert(b); }
    for (int v : used)
      for (const auto& ra : rail_access.at(net))
        if (g.layer(v) == 0 && g.y(v) == ra.row)
          out.add("Metal1", Rect(tg.x(g.x(v)), tg.y(ra.row), tg.x(g.x(v)), ra.rail_y).grown(vg.m1_wire / 2, 0), net);
  }
  draw_routes(res, p.grid, tg, vg, routed, out);
  close_same_net_gaps(out, "Metal1", t.rule("M1.b"));
  close_same_net_gaps(out, "Metal2", t.rule("M2.b"));

  // ---- pins: one label per signal pin, on the terminal the pin is named after (a gate pad for inputs); the pin
  // shapes (a signal's Metal2, a supply's Metal1: add_pin_shapes) are the LEF port
  for (const auto& pin : d.pins) {
    const bool supply = pin.dir == PinDir::Power || pin.dir == PinDir::Ground;
    if (!supply) {
      auto it = by_net.find(pin.name);
      if (it == by_net.end())
        throw Error(d.file + ":" + std::to_string(pin.line), "pin " + pin.name + " reaches no device terminal");
      const GridTerminal* best = it->second.front();
      for (const GridTerminal* term : it->second)
        if (term->gate == (pin.dir == PinDir::Input) && best->gate != (pin.dir == PinDir::Input)) best = term;
      out.label("Metal1.text", pin.name, (best->m1.x0 + best->m1.x1) / 2, (best->m1.y0 + best->m1.y1) / 2);
    }
  }
  add_pin_shapes(d, out);
  return out;
}

}  // namespace sv
