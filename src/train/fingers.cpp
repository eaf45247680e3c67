#include "train/fingers.h"

#include <cmath>
#include <fstream>
#include <sstream>

#include "geom/error.h"

namespace sv::train {

const char* const kInputNames[kInputs] = {"A", "B", "C", "D", "E"};

int Fingers::trim_fingers(int side, int c) const {
  int n = 0;
  for (size_t k = 0; k < trim[side].size(); ++k)
    if (c >> k & 1) n += trim[side][k];
  return n;
}

bool Fingers::operator==(const Fingers& o) const {
  return arch == o.arch && w == o.w && thr[0] == o.thr[0] && thr[1] == o.thr[1] && code[0] == o.code[0] && code[1] == o.code[1] &&
         trim[0] == o.trim[0] && trim[1] == o.trim[1] && finger_wn == o.finger_wn && finger_wt == o.finger_wt &&
         finger_wp == o.finger_wp;
}

static int side_of(const std::string& s, const std::string& where) {
  if (s == "L") return 0;
  if (s == "R") return 1;
  throw Error(where, "side must be L or R, got '" + s + "'");
}

Fingers read_fingers(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw Error(path, "cannot open finger file");
  Fingers f;
  f.trim[0].clear();
  f.trim[1].clear();
  std::array<bool, kInputs> seen{};
  bool seen_t = false;
  std::string line;
  int ln = 0;
  while (std::getline(in, line)) {
    ++ln;
    std::string where = path + ":" + std::to_string(ln);
    if (auto p = line.find('#'); p != std::string::npos) line.erase(p);
    std::istringstream is(line);
    std::string key;
    if (!(is >> key)) continue;
    auto need = [&](bool ok) {
      if (!ok) throw Error(where, "malformed '" + key + "' record");
    };
    if (key == "function") {
      for (auto& x : f.fn_w) need(bool(is >> x));
      need(bool(is >> f.fn_t));
      f.has_fn = true;
    } else if (key == "finger_w") {
      std::string t;
      double v;
      need(bool(is >> t >> v));
      if (t == "N") f.finger_wn = v, f.finger_wt = seen_t ? f.finger_wt : v;
      else if (t == "P") f.finger_wp = v;
      else if (t == "T") f.finger_wt = v, seen_t = true;
      else need(false);
    } else if (key == "bound") {
      std::string t;
      int a, b;
      need(bool(is >> t >> a >> b));
      if (t == "weight") f.wmin = a, f.wmax = b;
      else if (t == "trim") f.tmin = a, f.tmax = b;
      else if (t == "threshold") f.hmin = a, f.hmax = b;
      else need(false);
    } else if (key == "weight") {
      std::string n;
      int v;
      need(bool(is >> n >> v));
      int i = -1;
      for (int k = 0; k < kInputs; ++k)
        if (n == kInputNames[k]) i = k;
      if (i < 0) throw Error(where, "unknown input '" + n + "'");
      f.w[i] = v;
      seen[i] = true;
    } else if (key == "threshold") {
      std::string s;
      int v;
      need(bool(is >> s >> v));
      f.thr[side_of(s, where)] = v;
    } else if (key == "trim") {
      std::string s;
      int k, v;
      need(bool(is >> s >> k >> v));
      int sd = side_of(s, where);
      if (k != int(f.trim[sd].size())) throw Error(where, "trim legs must be listed in order 0,1,2,...");
      f.trim[sd].push_back(v);
    } else if (key == "arch") {
      need(bool(is >> f.arch));
      if (f.arch != "tlff5" && f.arch != "compact") throw Error(where, "arch '" + f.arch + "' is not tlff5 or compact");
    } else if (key == "trimcode") {
      std::string s;
      int v;
      need(bool(is >> s >> v));
      f.code[side_of(s, where)] = v;
    } else {
      throw Error(where, "unknown record '" + key + "'");
    }
  }
  for (int i = 0; i < kInputs; ++i)
    if (!seen[i]) throw Error(path, std::string("no 'weight ") + kInputNames[i] + "' record");
  validate(f, path);
  return f;
}

bool finger_width_ok(double fw, bool pmos) {
  double lo = 0.30, hi = pmos ? 1.24 : 0.87;
  double q = fw / 0.005;
  return fw >= lo - 1e-9 && fw <= hi + 1e-9 && std::fabs(q - std::round(q)) < 1e-6;
}

void validate(const Fingers& f, const std::string& where) {
  if (f.wmin < 1 || f.wmax < f.wmin) throw Error(where, "bad weight bounds");
  // compact: finger_w T is the unit of the trim legs' graded widths; each trim device is checked by the schematic
  const double q = f.finger_wt / 0.005;
  const bool t_ok = f.arch == "compact" ? f.finger_wt > 0 && std::fabs(q - std::round(q)) < 1e-6
                                        : finger_width_ok(f.finger_wt, false);
  if (!finger_width_ok(f.finger_wn, false) || !t_ok || !finger_width_ok(f.finger_wp, true))
    throw Error(where, "finger width out of range (NMOS 0.30..0.87 um, PMOS 0.30..1.24 um, on a 0.005 um grid)");
  for (int i = 0; i < kInputs; ++i)
    if (f.w[i] < f.wmin || f.w[i] > f.wmax)
      throw Error(where, std::string("weight ") + kInputNames[i] + " = " + std::to_string(f.w[i]) +
                             " outside bound [" + std::to_string(f.wmin) + "," + std::to_string(f.wmax) + "]");
  for (int s = 0; s < 2; ++s) {
    if (f.hmin < 0 || f.hmax < f.hmin) throw Error(where, "bad threshold bounds");
    if (f.thr[s] < f.hmin || f.thr[s] > f.hmax) throw Error(where, "threshold fingers outside bound");
    if (f.trim[s].size() < 3) throw Error(where, "at least 3 trim legs per side are required");
    if (f.trim[s].size() > 8) throw Error(where, "at most 8 trim legs per side");
    for (int v : f.trim[s])
      if (v < 1) throw Error(where, "trim leg with no finger");
    int cmax = (1 << f.trim[s].size()) - 1;
    if (f.tmin < 0 || f.tmax > cmax || f.tmax < f.tmin) throw Error(where, "bad trim bounds");
    if (f.code[s] < f.tmin || f.code[s] > f.tmax) throw Error(where, "trim code outside bound");
  }
}

std::string fingers_to_string(const Fingers& f, const std::string& header) {
  std::ostringstream o;
  o << "# Finger counts of a threshold flip-flop cell (format: src/train/fingers.h, docs/train.md).\n";
  if (!header.empty()) {
    std::istringstream h(header);
    std::string l;
    while (std::getline(h, l)) o << "# " << l << "\n";
  }
  if (f.arch != "tlff5") o << "arch " << f.arch << "\n";
  if (f.has_fn) {
    o << "function";
    for (int x : f.fn_w) o << " " << x;
    o << " " << f.fn_t << "\n";
  }
  o << "finger_w N " << f.finger_wn << "\nfinger_w P " << f.finger_wp << "\nfinger_w T " << f.finger_wt << "\n";
  o << "bound weight " << f.wmin << " " << f.wmax << "\nbound threshold " << f.hmin << " " << f.hmax << "\nbound trim " << f.tmin << " " << f.tmax << "\n";
  for (int i = 0; i < kInputs; ++i) o << "weight " << kInputNames[i] << " " << f.w[i] << "\n";
  const char* sn[2] = {"L", "R"};
  for (int s = 0; s < 2; ++s) o << "threshold " << sn[s] << " " << f.thr[s] << "\n";
  for (int s = 0; s < 2; ++s)
    for (size_t k = 0; k < f.trim[s].size(); ++k) o << "trim " << sn[s] << " " << k << " " << f.trim[s][k] << "\n";
  for (int s = 0; s < 2; ++s) o << "trimcode " << sn[s] << " " << f.code[s] << "\n";
  return o.str();
}

void write_fingers(const Fingers& f, const std::string& path, const std::string& header) {
  std::ofstream out(path);
  if (!out) throw Error(path, "cannot write finger file");
  out << fingers_to_string(f, header);
}

}  // namespace sv::train
