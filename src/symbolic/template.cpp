#include "symbolic/template.h"

namespace sv {

void draw_template(const CellDesc& d, const Tech& t, CellLayout& out) {
  const SiteGeom g(t);
  const Coord W = d.width * g.site_w;
  out.name = d.name;
  out.boundary = Rect(0, 0, W, g.height);
  out.add("prBoundary", out.boundary);

  // Metal1 rails centred on the row edges, drawn to the boundary so abutting rails merge.
  const Coord rw = t.param("rail.width");
  const struct { Coord y; const char* net; } rails[] = {{0, "VSS"}, {g.row_h, "VDD"}, {g.height, "VSS"}};
  for (const auto& r : rails) {
    const Rect rr(0, r.y - rw / 2, W, r.y + rw / 2);
    out.add("Metal1", rr, r.net);  // its pin shape is added with the other pin shapes at the end of the pipeline
    out.label("Metal1.text", r.net, W / 2, r.y);
  }

  // NWell: one region round the VDD rail, over both PMOS strips; past the cell sides by NW.e so that a tie
  // reaching the cell edge is enclosed even with no neighbour.
  const Coord nw_y0 = t.param("nwell.y0");
  out.add("NWell", Rect(-t.rule("NW.e"), nw_y0, W + t.rule("NW.e"), g.mirror2 - nw_y0));

  // pSD bands: over the PMOS strips and over the substrate ties of the VSS rails.
  const Coord ov = t.param("psd.overhang");
  const Rect pband(-ov, t.param("psd.pstrip.y0"), W + ov, t.param("psd.pstrip.y1"));
  out.add("pSD", pband);
  out.add("pSD", pband.mirrored_y(g.mirror2));
  // The band over a VSS rail is the kit's (psd.ptie.y0..y1): a neighbour's N+ diffusion lies just above it. A band
  // that short, psd.overhang past the sides, is below pSD.k in a one-site cell; there it reaches the kit's widest
  // overhang instead, which a neighbour's own band (kit or ours, full width at the same height) covers.
  const Coord ty0 = t.param("psd.ptie.y0"), ty1 = t.param("psd.ptie.y1");
  const double band_um2 = to_um(W + 2 * ov) * to_um(ty1 - ty0);
  const Coord tov = band_um2 < t.rule_value("pSD.k") ? t.param("psd.ptie.overhang.wide") : ov;
  const Rect ptie(-tov, ty0, W + tov, ty1);
  out.add("pSD", ptie);
  out.add("pSD", ptie.mirrored_y(g.mirror2));  // the upper row mirrors the lower one

  // Ties: an Activ strip centred on the rail across the tie's columns, one Cont per column.
  const Coord th = t.param("tie.height"), cw = t.rule("Cnt.a");
  for (const auto& tie : d.ties) {
    const Coord y = tie.rail == Rail::VSS0 ? 0 : tie.rail == Rail::VDD ? g.row_h : g.height;
    out.add("Activ", Rect(tie.col0 * g.site_w, y - th / 2, (tie.col1 + 1) * g.site_w, y + th / 2));
    for (int c = tie.col0; c <= tie.col1; ++c) out.add("Cont", Rect::centered(g.col_x(c), y, cw, cw));
  }
}

}  // namespace sv
