// Axis-aligned rectangles, the only shape the generator draws.
#pragma once
#include <algorithm>
#include <string>
#include <vector>
#include "geom/units.h"

namespace sv {
struct Rect {
  Coord x0 = 0, y0 = 0, x1 = 0, y1 = 0;
  Rect() = default;
  Rect(Coord a, Coord b, Coord c, Coord d)
      : x0(std::min(a, c)), y0(std::min(b, d)), x1(std::max(a, c)), y1(std::max(b, d)) {}
  Coord width() const { return x1 - x0; }
  Coord height() const { return y1 - y0; }
  bool empty() const { return x1 <= x0 || y1 <= y0; }
  bool overlaps(const Rect& o) const { return x0 < o.x1 && o.x0 < x1 && y0 < o.y1 && o.y0 < y1; }
  Rect grown(Coord d) const { return Rect(x0 - d, y0 - d, x1 + d, y1 + d); }
  Rect grown(Coord dx, Coord dy) const { return Rect(x0 - dx, y0 - dy, x1 + dx, y1 + dy); }
  Rect mirrored_y(Coord axis2) const { return Rect(x0, axis2 - y1, x1, axis2 - y0); }  // about y = axis2/2
  Rect unite(const Rect& o) const {
    return Rect(std::min(x0, o.x0), std::min(y0, o.y0), std::max(x1, o.x1), std::max(y1, o.y1));
  }
  bool operator==(const Rect& o) const { return x0 == o.x0 && y0 == o.y0 && x1 == o.x1 && y1 == o.y1; }
  static Rect centered(Coord cx, Coord cy, Coord w, Coord h) {
    return Rect(cx - w / 2, cy - h / 2, cx - w / 2 + w, cy - h / 2 + h);
  }
};
std::string to_string(const Rect& r);
// Area of the union of rectangles (overlaps counted once), in um2: coordinate compression over the edges.
double union_area_um2(const std::vector<Rect>& rs);
}  // namespace sv
