// The finger-count file of a threshold flip-flop cell (cells/<cell>/fingers.txt), read by the schematic generator,
// the trainer and (later) the layout generator. Format: one record per line, '#' starts a comment.
//   function W_A W_B W_C W_D W_E T   reference threshold function [W;T]: Y = (sum W_i x_i >= T)
//   finger_w N|P|T UM                width of one finger (um) of the leg NMOS (N) / generic PMOS (P) / trim-leg
//                                    NMOS (T, default = N); NMOS 0.30..0.87 um, PMOS 0.30..1.24 um, 0.005 um grid
//   bound weight|threshold|trim MIN MAX  bounds of a weight / threshold-leg finger count, of a trim code
//   weight A..E N                    fingers of input i's leg (the same count on the LIN and RIN side)
//   threshold L|R N                  fingers of the always-on threshold leg of LIN / RIN
//   trim L|R K N                     trim leg K of side L/R has N fingers, gated by pin TL<K> / TR<K>
//   trimcode L|R C                   trained setting of TL / TR (bit K of C drives TL<K>)
//   arch tlff5|compact               the circuit (default tlff5, the library cells' circuit; compact: the
//                                    StrongARM-type core of docs/arch.md). In compact, trim leg K is ONE finger of
//                                    width N x finger_w T (graded widths, each 0.30..0.87 um)
#pragma once
#include <array>
#include <string>
#include <vector>

namespace sv::train {

constexpr int kInputs = 5;
extern const char* const kInputNames[kInputs];  // "A".."E"

struct Fingers {
  std::string arch = "tlff5";       // circuit: "tlff5" or "compact"
  std::array<int, kInputs> fn_w{};  // reference function weights
  int fn_t = 0;                     // reference function threshold
  bool has_fn = false;
  double finger_wn = 0.5, finger_wp = 0.5, finger_wt = 0.5;  // um per finger: legs N, PMOS P, trim legs T
  int wmin = 1, wmax = 8, tmin = 0, tmax = 7, hmin = 0, hmax = 16;  // h: threshold legs
  std::array<int, kInputs> w{};     // trained / current weight fingers
  int thr[2] = {1, 1};              // threshold leg fingers, [0]=L [1]=R
  std::vector<int> trim[2];         // fingers of each trim leg
  int code[2] = {0, 0};             // trim code per side

  int trim_fingers(int side, int c) const;  // fingers switched on by code c
  int trim_fingers(int side) const { return trim_fingers(side, code[side]); }
  bool operator==(const Fingers& o) const;
};

// A per-finger width allowed by the layout generator: NMOS 0.30..0.87 um, PMOS 0.30..1.24 um, 0.005 um grid.
bool finger_width_ok(double um, bool pmos);

Fingers read_fingers(const std::string& path);
void write_fingers(const Fingers& f, const std::string& path, const std::string& header = "");
std::string fingers_to_string(const Fingers& f, const std::string& header = "");
// Checks the bounds and the structure; throws sv::Error naming the file.
void validate(const Fingers& f, const std::string& where);

}  // namespace sv::train
