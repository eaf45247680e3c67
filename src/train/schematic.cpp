#include "train/schematic.h"

#include <cstdio>
#include <sstream>

#include "geom/error.h"

namespace sv::train {

namespace {
// Fixed (untrained) device sizes, um per finger. Inverters use the kit's sg13g2_inv_1 sizes.
// Per-finger widths obey the layout generator's limits (finger_width_ok): NMOS 0.30..0.87 um, PMOS 0.30..1.24 um.
constexpr double kInvN = 0.74, kInvP = 1.12, kPre = 1.0, kFootW = 0.87, kDisW = 0.66;
constexpr int kFootNf = 9, kDisNf = 3;
constexpr int kCompactFootNf = 2;  // the compact circuit's foot (docs/arch.md)
constexpr int kBufferWeight = 2;   // the compact circuit: inputs of this weight or more drive LIN through a buffer
// The compact circuit's sense amplifier (docs/arch.md, "Sizing"): the cross-coupled NMOS M5/M6 set the mismatch
// offset (sigma Vt ~ 1/sqrt(W L)), so they take 3 fingers of the widest NMOS finger; the precharge PMOS (gates on
// CLK, drains on the four nodes that swing every cycle) and the inverters of weight-1 inputs are small, for energy.
constexpr double kCompactXnW = 0.87;
constexpr int kCompactXnNf = 3;
constexpr double kCompactPreNet = 0.30, kCompactPreOut = 0.50;  // precharge of N5B/N6B, of N1/N2
constexpr double kCompactInv1N = 0.30, kCompactInv1P = 0.45;    // the inverter of a weight-1 input
constexpr double kCompactInvN = 0.87, kCompactInvP = 1.24;      // heavier inputs: one finger pair per 3 leg fingers
constexpr int kCompactLegsPerInv = 3;
// Internal clock buffer CLK -> CKN -> CKI (two inverters of sg13g2_inv_1 size): the buffer, not the block's clock
// tree, sets the edge on the foot and the precharge gates, so the race between LIN and RIN does not depend on the CLK
// slew. With the foot on the CLK pin, a 20 ps edge discharged N5B and N6B within 10 ps of each other and the sense
// amplifier's own offset decided the closest minterms, while a 170 ps edge did not (docs/train.md, "Clock buffer").

std::string tl(int k) { return "TL<" + std::to_string(k) + ">"; }
std::string tr(int k) { return "TR<" + std::to_string(k) + ">"; }

std::string um(double v) {
  char b[32];
  std::snprintf(b, sizeof b, "%.3f", v);  // widths are on a 0.005 um grid
  std::string s = b;
  while (s.back() == '0') s.pop_back();
  if (s.back() == '.') s.pop_back();
  return s + "u";
}

std::string header_line(const std::string& name, const std::vector<std::string>& pins) {
  std::string s = ".SUBCKT " + name;
  for (auto& p : pins) s += " " + p;
  return s + "\n";
}
}  // namespace

std::vector<std::string> cell_pins(const Fingers& f) {
  std::vector<std::string> p = {"A", "B", "C", "D", "E", "CLK"};
  for (size_t k = 0; k < f.trim[0].size(); ++k) p.push_back(tl(int(k)));
  for (size_t k = 0; k < f.trim[1].size(); ++k) p.push_back(tr(int(k)));
  p.insert(p.end(), {"Y", "VDD", "VSS"});
  return p;
}

namespace {
// Appends one device: NMOS (bulk VSS) or PMOS (bulk VDD); `net` marks a leg of LIN/RIN.
struct Adder {
  std::vector<Device>& v;
  bool pmos;
  void operator()(std::string nm, std::string d, std::string g, std::string s, int nf, double fw, bool net = false) const {
    v.push_back({std::move(nm), pmos, std::move(d), std::move(g), std::move(s), pmos ? "VDD" : "VSS", nf, fw, net});
  }
};

// The sense amplifier's cross-coupled pair: PMOS M1/M2 on N1/N2, NMOS M5/M6 with their sources on s5/s6.
void cross_coupled(const Adder& n, const Adder& p, const std::string& s5, const std::string& s6, int nnf = 2,
                   double nw = 0.5) {
  p("M1", "N1", "N2", "VDD", 1, kPre);
  p("M2", "N2", "N1", "VDD", 1, kPre);
  n("M5", "N1", "N2", s5, nnf, nw);
  n("M6", "N2", "N1", s6, nnf, nw);
}

// SR latch of two NAND2, N1 and N2 on their bottom NMOS: q = NAND(QB, N1) (set by N1 low), QB = NAND(q, N2).
void sr_latch(const Adder& n, const Adder& p, const std::string& q) {
  p("MQP1", q, "QB", "VDD", 1, kInvP);
  p("MQP2", q, "N1", "VDD", 1, kInvP);
  n("MQN1", q, "QB", "XQ", 1, kInvN);
  n("MQN2", "XQ", "N1", "VSS", 1, kInvN);
  p("MQBP1", "QB", q, "VDD", 1, kInvP);
  p("MQBP2", "QB", "N2", "VDD", 1, kInvP);
  n("MQBN1", "QB", q, "XQB", 1, kInvN);
  n("MQBN2", "XQB", "N2", "VSS", 1, kInvN);
}

std::vector<Device> tlff5_devices(const Fingers& f) {
  std::vector<Device> v;
  Adder n{v, false}, p{v, true};
  auto inv = [&](const std::string& nm, const std::string& out, const std::string& in) {
    n("MN" + nm, out, in, "VSS", 1, kInvN);
    p("MP" + nm, out, in, "VDD", 1, kInvP);
  };
  // Input buffering: r_i = not x_i, l_i = x_i, both from cell-internal inverters (the input pin sees one gate).
  for (int i = 0; i < kInputs; ++i) {
    std::string x = kInputNames[i];
    inv("R" + x, "R" + x, x);
    inv("L" + x, "L" + x, "R" + x);
  }
  // LIN (N5B..NT) and RIN (N6B..NT): one leg per input, a threshold leg, trim legs.
  const double fw = f.finger_wn;
  for (int i = 0; i < kInputs; ++i) {
    std::string x = kInputNames[i];
    n("MWL" + x, "N5B", "L" + x, "NT", f.w[i], fw, true);
    n("MWR" + x, "N6B", "R" + x, "NT", f.w[i], fw, true);
  }
  if (f.thr[0] > 0) n("MTHL", "N5B", "VDD", "NT", f.thr[0], fw, true);
  if (f.thr[1] > 0) n("MTHR", "N6B", "VDD", "NT", f.thr[1], fw, true);
  const double tw = f.finger_wt;
  for (size_t k = 0; k < f.trim[0].size(); ++k) n("MTRL" + std::to_string(k), "N5B", tl(int(k)), "NT", f.trim[0][k], tw, true);
  for (size_t k = 0; k < f.trim[1].size(); ++k) n("MTRR" + std::to_string(k), "N6B", tr(int(k)), "NT", f.trim[1][k], tw, true);
  inv("CK1", "CKN", "CLK");
  inv("CK2", "CKI", "CKN");
  n("MFOOT", "NT", "CKI", "VSS", kFootNf, kFootW);
  // Precharge of the network tops on CLK low, and N5 = not N5B, N6 = not N6B.
  p("MPC5", "N5B", "CKI", "VDD", 1, kPre);
  p("MPC6", "N6B", "CKI", "VDD", 1, kPre);
  inv("N5", "N5", "N5B");
  inv("N6", "N6", "N6B");
  // Sense amplifier: precharge, cross-coupled pair, discharge devices M7/M8 driven by N5/N6.
  p("MPC1", "N1", "CKI", "VDD", 1, kPre);
  p("MPC2", "N2", "CKI", "VDD", 1, kPre);
  cross_coupled(n, p, "X1", "X2");
  n("M7", "X1", "N5", "VSS", kDisNf, kDisW);
  n("M8", "X2", "N6", "VSS", kDisNf, kDisW);
  // SR latch of two NAND2 (active-low set N1, reset N2 on the bottom NMOS), Y = not QB.
  sr_latch(n, p, "Q");
  inv("Y", "Y", "QB");
  return v;
}

// The compact circuit (arch compact, docs/arch.md): a StrongARM-type core. CLK drives the foot and the precharge
// directly (no clock buffer). The legs hang under the latch's cross-coupled NMOS: LIN (N5B..NT) under M5 (output N1),
// RIN (N6B..NT) under M6 (N2); all four nodes precharge high while CLK is low. LIN's legs take the input pins
// themselves, RIN's the one inverter per input (R_i = not x_i), sized by the input's weight (it drives that many
// leg fingers). Each trim bit is ONE finger of graded width. The SR latch of two NAND2 (N1, N2 on their bottom
// NMOS) drives Y itself: Y = NAND(QB, N1), so N1 falling (LIN wins) sets Y = 1, as in tlff5.
std::vector<Device> compact_devices(const Fingers& f) {
  std::vector<Device> v;
  Adder n{v, false}, p{v, true};
  const double fw = f.finger_wn;
  for (int i = 0; i < kInputs; ++i) {
    const std::string x = kInputNames[i];
    // a weight-1 input's inverter is small; a heavier one has one wide finger pair per three leg fingers it drives
    const bool one = f.w[i] == 1;
    const int k = (f.w[i] + kCompactLegsPerInv - 1) / kCompactLegsPerInv;
    const double wn = one ? kCompactInv1N : kCompactInvN, wp = one ? kCompactInv1P : kCompactInvP;
    n("MNR" + x, "R" + x, x, "VSS", k, wn);
    p("MPR" + x, "R" + x, x, "VDD", k, wp);
    // An input of weight >= kBufferWeight drives its LIN legs through a second inverter of the same size
    // (L_i = not R_i), not from the pin: when CLK rises the legs' common source falls and pulls their gates down
    // through the driver, so a pin that drives many leg fingers itself makes the decision depend on the user's
    // driver (seed4's A, 5 fingers: the trim windows with sg13g2_inv_1 drivers and with ideal sources did not
    // overlap; docs/arch.md "Pin drive").
    const bool buf = f.w[i] >= kBufferWeight;
    if (buf) {
      n("MNL" + x, "L" + x, "R" + x, "VSS", k, wn);
      p("MPL" + x, "L" + x, "R" + x, "VDD", k, wp);
    }
    n("MWL" + x, "N5B", buf ? "L" + x : x, "NT", f.w[i], fw, true);
    n("MWR" + x, "N6B", "R" + x, "NT", f.w[i], fw, true);
  }
  if (f.thr[0] > 0) n("MTHL", "N5B", "VDD", "NT", f.thr[0], fw, true);
  if (f.thr[1] > 0) n("MTHR", "N6B", "VDD", "NT", f.thr[1], fw, true);
  for (size_t k = 0; k < f.trim[0].size(); ++k) n("MTRL" + std::to_string(k), "N5B", tl(int(k)), "NT", 1, f.trim[0][k] * f.finger_wt, true);
  for (size_t k = 0; k < f.trim[1].size(); ++k) n("MTRR" + std::to_string(k), "N6B", tr(int(k)), "NT", 1, f.trim[1][k] * f.finger_wt, true);
  n("MFOOT", "NT", "CLK", "VSS", kCompactFootNf, kFootW);
  for (const char* node : {"N5B", "N6B"}) p(std::string("MPC") + node, node, "CLK", "VDD", 1, kCompactPreNet);
  for (const char* node : {"N1", "N2"}) p(std::string("MPC") + node, node, "CLK", "VDD", 1, kCompactPreOut);
  cross_coupled(n, p, "N5B", "N6B", kCompactXnNf, kCompactXnW);
  sr_latch(n, p, "Y");
  return v;
}
}  // namespace

std::vector<Device> cell_devices(const Fingers& f) {
  std::vector<Device> v = f.arch == "compact" ? compact_devices(f) : tlff5_devices(f);
  for (auto& d : v)
    if (!finger_width_ok(d.fw, d.pmos) || d.nf < 1)
      throw Error("device " + d.name + ": finger width " + um(d.fw) + " outside the layout limits (NMOS 0.30..0.87 um, "
                  "PMOS 0.30..1.24 um per finger, 0.005 um grid)");
  return v;
}

int total_fingers(const Fingers& f) {
  int n = 0;
  for (auto& d : cell_devices(f)) n += d.nf;
  return n;
}

static std::string dev_line(const Device& d, bool spice) {
  std::ostringstream o;
  double w = d.fw * d.nf;
  const char* model = d.pmos ? "sg13_lv_pmos" : "sg13_lv_nmos";
  if (!spice) {
    o << d.name << " " << d.d << " " << d.g << " " << d.s << " " << d.b << " " << model << " m=1 w=" << um(w)
      << " l=130.00n ng=" << d.nf << "\n";
  } else {
    // Diffusion area/perimeter estimated at 0.25 um extension per finger side (no layout yet).
    double a = w * 0.25e-12, per = (2 * w + 0.5 * d.nf) * 1e-6;
    o << "X" << d.name << " " << d.d << " " << d.g << " " << d.s << " " << d.b << " " << model << " w=" << um(w)
      << " l=0.13u ng=" << d.nf << " ad=" << a << " as=" << a << " pd=" << per << " ps=" << per << "\n";
  }
  return o.str();
}

std::string cell_cdl(const std::string& cell, const Fingers& f) {
  auto pins = cell_pins(f);
  std::ostringstream o;
  o << "* " << cell << ": clocked threshold-logic flip-flop, generated by `scint-vote schematic` from fingers.txt\n";
  o << "* function [W;T] =";
  for (int x : f.fn_w) o << " " << x;
  o << "; " << f.fn_t << "   trim codes TL=" << f.code[0] << " TR=" << f.code[1] << "\n";
  o << header_line(cell, pins);
  o << "*.PININFO A:I B:I C:I D:I E:I CLK:I";
  for (size_t k = 0; k < f.trim[0].size(); ++k) o << " " << tl(int(k)) << ":I";
  for (size_t k = 0; k < f.trim[1].size(); ++k) o << " " << tr(int(k)) << ":I";
  o << " Y:O VDD:B VSS:B\n";
  for (auto& d : cell_devices(f)) o << dev_line(d, false);
  o << ".ENDS\n";
  return o.str();
}

static std::string spice_pin(std::string p) {  // ngspice node names: TL<0> -> TL_0
  for (auto& c : p)
    if (c == '<') c = '_';
  if (!p.empty() && p.back() == '>') p.pop_back();
  return p;
}

std::string cell_spice(const std::string& cell, const Fingers& f, bool expose_sense) {
  auto pins = cell_pins(f);
  for (auto& p : pins) p = spice_pin(p);
  if (expose_sense) pins.insert(pins.end(), {"N1", "N2"});
  std::ostringstream o;
  o << header_line(cell + (expose_sense ? "_sim" : ""), pins);
  for (auto d : cell_devices(f)) {
    d.g = spice_pin(d.g);
    o << dev_line(d, true);
  }
  o << ".ENDS\n";
  return o.str();
}

std::string network_spice(const std::string& cell, const Fingers& f) {
  std::vector<std::string> pins = {"N5B", "N6B", "NT"};
  for (int i = 0; i < kInputs; ++i) pins.push_back(std::string("L") + kInputNames[i]);
  for (int i = 0; i < kInputs; ++i) pins.push_back(std::string("R") + kInputNames[i]);
  for (size_t k = 0; k < f.trim[0].size(); ++k) pins.push_back(spice_pin(tl(int(k))));
  for (size_t k = 0; k < f.trim[1].size(); ++k) pins.push_back(spice_pin(tr(int(k))));
  pins.insert(pins.end(), {"VDD", "VSS"});
  std::ostringstream o;
  o << header_line(cell + "_net", pins);
  for (auto d : cell_devices(f)) {
    if (!d.network) continue;
    for (int i = 0; i < kInputs; ++i)  // the compact circuit's LIN legs take the input pin itself
      if (d.g == kInputNames[i]) d.g = std::string("L") + kInputNames[i];
    d.g = spice_pin(d.g);
    o << dev_line(d, true);
  }
  o << ".ENDS\n";
  return o.str();
}

}  // namespace sv::train
