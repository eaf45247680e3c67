#include "geom/tech.h"

#include <algorithm>
#include <cstdlib>
#include <fstream>
#include <sstream>

#include "geom/error.h"
#include "geom/rect.h"

namespace sv {

std::string to_string(const Rect& r) {
  std::ostringstream s;
  s << "(" << to_um(r.x0) << "," << to_um(r.y0) << ";" << to_um(r.x1) << "," << to_um(r.y1) << ")";
  return s.str();
}

double union_area_um2(const std::vector<Rect>& rs) {
  std::vector<Coord> xs, ys;
  for (const auto& r : rs) xs.insert(xs.end(), {r.x0, r.x1}), ys.insert(ys.end(), {r.y0, r.y1});
  std::sort(xs.begin(), xs.end());
  xs.erase(std::unique(xs.begin(), xs.end()), xs.end());
  std::sort(ys.begin(), ys.end());
  ys.erase(std::unique(ys.begin(), ys.end()), ys.end());
  double a = 0;
  for (size_t i = 0; i + 1 < xs.size(); ++i)
    for (size_t j = 0; j + 1 < ys.size(); ++j) {
      const Rect cell(xs[i], ys[j], xs[i + 1], ys[j + 1]);
      for (const auto& r : rs)
        if (r.x0 <= cell.x0 && cell.x1 <= r.x1 && r.y0 <= cell.y0 && cell.y1 <= r.y1) {
          a += to_um(cell.width()) * to_um(cell.height());
          break;
        }
    }
  return a;
}

#ifndef SV_DEFAULT_TECH
#define SV_DEFAULT_TECH "tech/sg13g2.tech"
#endif

std::string Tech::default_path() {
  if (const char* e = std::getenv("SV_TECH")) return e;
  return SV_DEFAULT_TECH;
}

Tech Tech::load(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw Error(path, "cannot open technology description");
  Tech t;
  t.path_ = path;
  std::string line;
  int n = 0;
  while (std::getline(in, line)) {
    ++n;
    const std::string where = path + ":" + std::to_string(n);
    if (auto h = line.find('#'); h != std::string::npos) line.erase(h);
    std::istringstream ls(line);
    std::string kind;
    if (!(ls >> kind)) continue;
    if (kind == "layer") {
      LayerSpec l;
      if (!(ls >> l.name >> l.gds_layer >> l.gds_datatype >> l.purpose))
        throw Error(where, "expected: layer NAME GDS DATATYPE PURPOSE");
      if (!t.layers_.emplace(l.name, l).second) throw Error(where, "layer '" + l.name + "' defined twice");
    } else if (kind == "rule" || kind == "param") {
      std::string name;
      double v;
      if (!(ls >> name >> v)) throw Error(where, "expected: " + kind + " NAME VALUE [description]");
      auto& m = kind == "rule" ? t.rules_ : t.params_;
      if (!m.emplace(name, v).second) throw Error(where, kind + " '" + name + "' defined twice");
    } else {
      throw Error(where, "unknown keyword '" + kind + "' (expected layer, rule or param)");
    }
  }
  for (const char* need : {"grid"})
    if (!t.rules_.count(need)) throw Error(path, std::string("missing rule '") + need + "'");
  return t;
}

const LayerSpec& Tech::layer(const std::string& name) const {
  auto it = layers_.find(name);
  if (it == layers_.end()) throw Error(path_, "no layer '" + name + "' in the technology description");
  return it->second;
}
double Tech::rule_value(const std::string& name) const {
  auto it = rules_.find(name);
  if (it == rules_.end()) throw Error(path_, "no rule '" + name + "' in the technology description");
  return it->second;
}
Coord Tech::rule(const std::string& name) const { return um(rule_value(name)); }
double Tech::param_value(const std::string& name) const {
  auto it = params_.find(name);
  if (it == params_.end()) throw Error(path_, "no param '" + name + "' in the technology description");
  return it->second;
}
Coord Tech::param(const std::string& name) const { return um(param_value(name)); }

}  // namespace sv
