// The parameterised schematic of a threshold flip-flop cell: finger counts in, transistor list / CDL / SPICE out.
// Circuit and node names: docs/train.md.
#pragma once
#include <string>
#include <vector>

#include "train/fingers.h"

namespace sv::train {

struct Device {
  std::string name;
  bool pmos = false;
  std::string d, g, s, b;
  int nf = 1;        // fingers (ng)
  double fw = 0.5;   // width of one finger, um
  bool network = false;  // part of LIN/RIN (the legs between N5B/N6B and NT)
};

std::vector<std::string> cell_pins(const Fingers& f);  // A..E CLK TL<k>.. TR<k>.. Y VDD VSS
std::vector<Device> cell_devices(const Fingers& f);
int total_fingers(const Fingers& f);  // the sum of the devices' fingers (gate slots of the layout)

// Kit-style CDL (M lines), the LVS reference.
std::string cell_cdl(const std::string& cell, const Fingers& f);
// ngspice subcircuit (X lines into the PSP103 model subcircuits). With expose_sense the subcircuit
// '<cell>_sim' gets two extra trailing ports N1 N2 (benches hang the handicap capacitors there).
std::string cell_spice(const std::string& cell, const Fingers& f, bool expose_sense);
// ngspice subcircuit '<cell>_net' holding only LIN and RIN, ports:
// N5B N6B NT LA LB LC LD LE RA RB RC RD RE TL<k>.. TR<k>.. VDD VSS (for the G_L/G_R measurement).
std::string network_spice(const std::string& cell, const Fingers& f);

}  // namespace sv::train
