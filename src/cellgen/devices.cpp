#include "cellgen/devices.h"

#include <algorithm>
#include <set>

#include "geom/error.h"

namespace sv {
namespace {
struct Half {  // lower row (n0, p0) or upper row (n1, p1)
  bool upper;
};
bool is_upper(Strip s) { return s == Strip::P1 || s == Strip::N1; }
bool is_p(Strip s) { return s == Strip::P0 || s == Strip::P1; }

std::string at(const CellDesc& d, const MosDesc& m) { return d.file + ":" + std::to_string(m.line); }
}  // namespace

DeviceResult draw_devices(const CellDesc& d, const Tech& t, const TrackGrid& tg, CellLayout& out) {
  const SiteGeom& g = *tg.site;
  DeviceResult res;
  const Coord cnt = t.rule("Cnt.a"), cnt_sp = t.rule("Cnt.b"), cnt_enc = t.rule("Cnt.c");
  const Coord m1w = t.rule("M1.a"), m1_end = t.rule("M1.c1");
  const Coord gl = t.param("gate.length"), gext = t.rule("Gat.c");
  const Coord pad_enc = t.rule("Cnt.d");
  const Coord pad_y = t.param("gate.pad.y");
  const Coord via_w = t.rule("V1.a"), v1_enc = t.rule("V1.c");
  // Metal1 pad length meeting the area rule at the via-pad width, rounded up to an even number of grid steps
  const Coord two_grid = 2 * t.rule("grid");
  const Coord min_len_m1 =
      (um(t.rule_value("M1.d") / to_um(via_w + 2 * v1_enc)) + two_grid - 1) / two_grid * two_grid;
  const Coord min_len_strip = (um(t.rule_value("M1.d") / to_um(m1w)) + two_grid - 1) / two_grid * two_grid;
  if (pad_y % tg.pitch != 0) throw Error(t.path(), "gate.pad.y must lie on a routing track");
  const int pad_row = static_cast<int>(pad_y / tg.pitch);

  // lower-row Activ y-range of a device of width w in strip s (upper strips are mirrored afterwards)
  auto activ_y = [&](const MosDesc& m) {
    Rect r = is_p(m.strip) ? Rect(0, t.param("strip.p.y1") - m.w, 1, t.param("strip.p.y1"))
                           : Rect(0, t.param("strip.n.y0"), 1, t.param("strip.n.y0") + m.w);
    return r;
  };
  auto place = [&](bool upper, const Rect& r) { return g.in_row(upper, r); };
  const Coord min_w = cnt + 2 * cnt_enc;

  // gate columns per half: column -> (net, device line) to catch two nets on one gate column
  std::map<std::pair<bool, int>, std::pair<std::string, const MosDesc*>> gate_net;
  std::map<std::pair<bool, int>, std::pair<Coord, Coord>> gate_span;  // lower-row y-range the poly must cover
  std::set<std::pair<Strip, int>> diff_done;
  std::map<std::pair<bool, int>, Strip> diff_cols;  // half, column -> strip of a diffusion column
  std::set<std::pair<bool, int>> strap_right;       // gate pads joined to the pad two columns to the right
  // antenna data: each diffusion column's Activ between its gates, each finger's gate over Activ, per net
  std::map<std::string, std::vector<Rect>> diff_rects, gate_rects;

  for (const auto& m : d.mos) {
    if (m.w < min_w)
      throw Error(at(d, m), m.name + ": finger width leaves no room for a contact");
    const bool up = is_upper(m.strip);
    const Rect ay = activ_y(m);
    // Activ: one rectangle from the first to the last diffusion column
    const Coord ax0 = g.col_x(m.col) - cnt / 2 - cnt_enc, ax1 = g.col_x(m.last_col()) + cnt / 2 + cnt_enc;
    out.add("Activ", place(up, Rect(ax0, ay.y0, ax1, ay.y1)));
    // contacts: as many as fit, centred in the Activ height
    const int ncnt = static_cast<int>((m.w - 2 * cnt_enc - cnt) / (cnt + cnt_sp)) + 1;
    const Coord stack = ncnt * cnt + (ncnt - 1) * cnt_sp;
    const Coord cy0 = ay.y0 + (m.w - stack) / 2 / t.rule("grid") * t.rule("grid");
    for (int k = 0; k <= m.fingers; ++k) {
      const int col = m.col + 2 * k;
      const std::string& net = m.diff_net(k);
      const Coord dx0 = k == 0 ? ax0 : g.col_x(col - 1) + gl / 2, dx1 = k == m.fingers ? ax1 : g.col_x(col + 1) - gl / 2;
      diff_rects[net].push_back(place(up, Rect(dx0, ay.y0, dx1, ay.y1)));
      if (k < m.fingers) gate_rects[m.g].push_back(place(up, Rect(g.col_x(col + 1) - gl / 2, ay.y0, g.col_x(col + 1) + gl / 2, ay.y1)));
      diff_cols[{up, col}] = m.strip;
      if (!diff_done.insert({m.strip, col}).second) continue;  // shared with the neighbouring device
      for (int c = 0; c < ncnt; ++c) {
        const Coord y0 = cy0 + c * (cnt + cnt_sp);
        out.add("Cont", place(up, Rect(g.col_x(col) - cnt / 2, y0, g.col_x(col) + cnt / 2, y0 + cnt)));
      }
      // Metal1 over the contacts; supply diffusions run on to their own rail, signal ones to the grid rows
      Coord y0 = cy0 - m1_end, y1 = cy0 + stack + m1_end;
      const bool to_vss = !is_p(m.strip) && net == "VSS", to_vdd = is_p(m.strip) && net == "VDD";
      if (net == "VSS" || net == "VDD") {
        if (!to_vss && !to_vdd)
          throw Error(at(d, m), m.name + ": a " + net + " diffusion in strip " + to_string(m.strip) +
                              " has no rail of its own to reach (NMOS strips sit by VSS, PMOS by VDD)");
        if (to_vss) y0 = 0; else y1 = g.row_h;
        const Rect r = place(up, Rect(g.col_x(col) - m1w / 2, y0, g.col_x(col) + m1w / 2, y1));
        out.add("Metal1", r, net);
        res.fixed_m1.push_back({net, r});
        continue;
      }
      // grid rows inside the Activ; if none, the nearest row towards the gate band
      std::vector<int> rows;
      for (int row = 0; row < tg.ny; ++row)
        if (tg.y(row) >= ay.y0 && tg.y(row) <= ay.y1) rows.push_back(row);
      if (rows.empty()) {
        const int row = is_p(m.strip) ? static_cast<int>(ay.y0 / tg.pitch) : static_cast<int>((ay.y1 + tg.pitch - 1) / tg.pitch);
        rows.push_back(row);
      }
      y0 = std::min(y0, tg.y(rows.front()) - min_len_m1 / 2);
      y1 = std::max(y1, tg.y(rows.back()) + min_len_m1 / 2);
      // a strip the router only touches with Metal1 wires keeps its own width: it alone must meet M1.d
      if (y1 - y0 < min_len_strip) {
        if (is_p(m.strip)) y0 = y1 - min_len_strip; else y1 = y0 + min_len_strip;
      }
      const Rect r = place(up, Rect(g.col_x(col) - m1w / 2, y0, g.col_x(col) + m1w / 2, y1));
      out.add("Metal1", r, net);
      res.fixed_m1.push_back({net, r});
      GridTerminal term{net, {}, r, false};
      for (int row : rows) term.points.emplace_back(col, up ? tg.ny - 1 - row : row);
      res.terminals.push_back(term);
    }
    // gates: poly across the Activ with end caps; extended to the pad in the gate band below
    for (int f = 0; f < m.fingers; ++f) {
      const int col = m.col + 2 * f + 1;
      auto key = std::make_pair(up, col);
      auto it = gate_net.find(key);
      if (it != gate_net.end() && it->second.first != m.g)
        throw Error(at(d, m), m.name + ": gate column " + std::to_string(col) + " already carries net '" +
                                  it->second.first + "' (" + it->second.second->name + "); one gate net per column and row");
      gate_net[key] = {m.g, &m};
      if (f + 1 < m.fingers) strap_right.insert(key);
      auto& span = gate_span.try_emplace(key, std::make_pair(pad_y, pad_y)).first->second;
      span.first = std::min(span.first, ay.y0 - gext);
      span.second = std::max(span.second, ay.y1 + gext);
    }
  }

  // gate pads: GatPoly square round a Cont, Metal1 pad long enough for the Metal1 area rule. The pads of one
  // multi-finger device are joined by a GatPoly strap along the gate band, so they form one terminal.
  const Coord pad = cnt + 2 * pad_enc;
  std::map<std::pair<bool, int>, std::size_t> term_of;  // pad -> index in res.terminals
  for (const auto& [key, gn] : gate_net) {
    const auto [up, col] = key;
    auto dc = diff_cols.find(key);
    if (dc != diff_cols.end())
      throw Error(d.file + ":" + std::to_string(gn.second->line),
                  gn.second->name + ": gate column " + std::to_string(col) + " is a diffusion column in strip " +
                      to_string(dc->second) + "; the gate pad would touch its Metal1 (align the device columns)");
    const Coord x = g.col_x(col);
    const auto span = gate_span[key];
    out.add("GatPoly", place(up, Rect(x - gl / 2, span.first, x + gl / 2, span.second)));
    out.add("GatPoly", place(up, Rect::centered(x, pad_y, pad, pad)));
    out.add("Cont", place(up, Rect::centered(x, pad_y, cnt, cnt)));
    const Rect m1 = place(up, Rect::centered(x, pad_y, via_w + 2 * v1_enc, min_len_m1));
    out.add("Metal1", m1, gn.first);
    res.fixed_m1.push_back({gn.first, m1});
    const std::pair<int, int> point{col, up ? tg.ny - 1 - pad_row : pad_row};
    auto left = term_of.find({up, col - 2});
    if (left != term_of.end() && strap_right.count({up, col - 2})) {
      res.terminals[left->second].points.push_back(point);
      term_of[key] = left->second;
      out.add("GatPoly", place(up, Rect(g.col_x(col - 2), pad_y - pad / 2, x, pad_y + pad / 2)));
    } else {
      term_of[key] = res.terminals.size();
      res.terminals.push_back({gn.first, {point}, m1, true});
    }
  }
  for (const auto& [net, rs] : gate_rects) out.gate_area[net] = union_area_um2(rs);
  for (const auto& [net, rs] : diff_rects) out.diff_area[net] = union_area_um2(rs);
  return res;
}

}  // namespace sv
