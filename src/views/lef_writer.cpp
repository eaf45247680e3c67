#include "views/lef_writer.h"

#include <cstdio>
#include <fstream>
#include <iomanip>
#include <set>
#include <sstream>
#include <tuple>

#include "geom/error.h"

namespace sv {
namespace {
std::string um_str(Coord c) {
  std::ostringstream s;
  s << std::fixed << std::setprecision(3) << to_um(c);
  std::string r = s.str();
  while (r.back() == '0') r.pop_back();
  if (r.back() == '.') r.pop_back();
  return r;
}
// an area in um2 to 4 decimals, as the kit's LEF writes them
std::string area_str(double a) {
  std::ostringstream s;
  s << std::fixed << std::setprecision(4) << a;
  std::string r = s.str();
  while (r.back() == '0') r.pop_back();
  if (r.back() == '.') r.pop_back();
  return r;
}
std::string rect(const Rect& r) {
  return "RECT " + um_str(r.x0) + " " + um_str(r.y0) + " " + um_str(r.x1) + " " + um_str(r.y1) + " ;";
}
const char* cell_class(const CellDesc& d) {
  if (d.mos.empty()) return d.ties.empty() ? "CORE SPACER" : "CORE WELLTAP";
  return "CORE";
}
}  // namespace

std::string lef_pin_name(const std::string& n) {
  std::string s = n;
  for (auto& c : s) {
    if (c == '<') c = '[';
    if (c == '>') c = ']';
  }
  return s;
}

void write_lef(const std::string& path, const std::vector<LefCell>& cells, const Tech& t) {
  std::ostringstream o;
  const Coord sw = t.param("site.width"), h = 2 * t.param("site.row");
  o << "# scint-vote library LEF, written by `scint-vote lef` from the generated layouts; do not edit.\n"
    << "VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n"
    << "SITE CoreSiteDbl\n  CLASS CORE ;\n  SYMMETRY X Y ;\n  SIZE " << um_str(sw) << " BY " << um_str(h)
    << " ;\nEND CoreSiteDbl\n\n";
  for (const auto& c : cells) {
    const CellLayout& l = c.layout;
    const CellDesc& d = c.desc;
    o << "MACRO " << d.name << "\n  CLASS " << cell_class(d) << " ;\n  ORIGIN 0 0 ;\n  FOREIGN " << d.name
      << " 0 0 ;\n  SIZE " << um_str(l.boundary.width()) << " BY " << um_str(l.boundary.height())
      << " ;\n  SYMMETRY X Y ;\n  SITE CoreSiteDbl ;\n";
    for (const auto& p : d.pins) {
      const bool power = p.dir == PinDir::Power, ground = p.dir == PinDir::Ground;
      const char* dir = p.dir == PinDir::Input ? "INPUT" : p.dir == PinDir::Output ? "OUTPUT" : "INOUT";
      o << "  PIN " << lef_pin_name(p.name) << "\n    DIRECTION " << dir << " ;\n    USE "
        << (power ? "POWER" : ground ? "GROUND" : "SIGNAL") << " ;\n";
      if (power || ground) o << "    SHAPE ABUTMENT ;\n";
      // antenna data as the kit's LEF gives it, on the pin's lowest port layer: the gate area an input drives,
      // the diffusion area an output connects (both from the drawn devices)
      std::string port_layer;
      for (const char* layer : {"Metal2", "Metal1"})
        for (const auto& s : l.shapes)
          if (s.layer == std::string(layer) + ".pin" && s.net == p.name) port_layer = layer;
      auto area = [&](const std::map<std::string, double>& m) { auto it = m.find(p.name); return it == m.end() ? 0.0 : it->second; };
      if (p.dir == PinDir::Input && area(l.gate_area) > 0 && !port_layer.empty())
        o << "    ANTENNAMODEL OXIDE1 ;\n      ANTENNAGATEAREA " << area_str(area(l.gate_area)) << " LAYER " << port_layer << " ;\n";
      if (p.dir == PinDir::Output && area(l.diff_area) > 0 && !port_layer.empty())
        o << "    ANTENNADIFFAREA " << area_str(area(l.diff_area)) << " LAYER " << port_layer << " ;\n";
      o << "    PORT\n";
      for (const char* layer : {"Metal1", "Metal2"}) {
        std::vector<Rect> rs;
        for (const auto& s : l.shapes)
          if (s.layer == std::string(layer) + ".pin" && s.net == p.name) rs.push_back(s.r);
        if (rs.empty()) continue;
        o << "      LAYER " << layer << " ;\n";
        for (const auto& r : rs) o << "        " << rect(r) << "\n";
      }
      o << "    END\n  END " << lef_pin_name(p.name) << "\n";
    }
    // everything drawn on a routing layer that is not a pin port is an obstruction
    std::set<std::pair<std::string, std::tuple<Coord, Coord, Coord, Coord>>> ports;
    for (const auto& s : l.shapes)
      if (s.layer == "Metal1.pin" || s.layer == "Metal2.pin")
        ports.insert({s.layer.substr(0, 6), {s.r.x0, s.r.y0, s.r.x1, s.r.y1}});
    std::ostringstream obs;
    for (const char* layer : {"Metal1", "Via1", "Metal2"}) {
      std::vector<Rect> rs;
      for (const auto& s : l.shapes)
        if (s.layer == layer && !ports.count({s.layer, {s.r.x0, s.r.y0, s.r.x1, s.r.y1}})) rs.push_back(s.r);
      if (rs.empty()) continue;
      obs << "    LAYER " << layer << " ;\n";
      for (const auto& r : rs) obs << "      " << rect(r) << "\n";
    }
    if (!obs.str().empty()) o << "  OBS\n" << obs.str() << "  END\n";
    o << "END " << d.name << "\n\n";
  }
  o << "END LIBRARY\n";
  {  // an unchanged library keeps its file (and its time stamp, so that nothing downstream reruns)
    std::ifstream old(path);
    std::stringstream cur;
    cur << old.rdbuf();
    if (old && cur.str() == o.str()) return;
  }
  const std::string tmp = path + ".tmp";
  {
    std::ofstream f(tmp);
    if (!f) throw Error(path, "cannot write LEF");
    f << o.str();
  }
  if (std::rename(tmp.c_str(), path.c_str()) != 0) throw Error(path, "cannot rename " + tmp);
}

}  // namespace sv
