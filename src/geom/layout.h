// A flat cell layout: rectangles and labels on named layers (names from the Tech).
#pragma once
#include <map>
#include <string>
#include <vector>
#include "geom/rect.h"

namespace sv {
struct Shape {
  std::string layer;
  Rect r;
  std::string net;  // the net a conducting shape belongs to, where the generator knows it ("" otherwise)
};
struct Label {
  std::string layer;
  std::string text;
  Coord x = 0, y = 0;
};
struct CellLayout {
  std::string name;
  Rect boundary;  // placement boundary (prBoundary), also the LEF SIZE
  std::vector<Shape> shapes;
  std::vector<Label> labels;
  // antenna data per net, um2, as drawn: gate area (GatPoly over Activ) and source/drain Activ area (LEF)
  std::map<std::string, double> gate_area, diff_area;
  void add(const std::string& layer, const Rect& r, const std::string& net = "") { shapes.push_back({layer, r, net}); }
  void label(const std::string& layer, const std::string& text, Coord x, Coord y) {
    labels.push_back({layer, text, x, y});
  }
};
}  // namespace sv
