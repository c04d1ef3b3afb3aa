#pragma once

#include <string>
#include <vector>

namespace gipicap::device {

struct Transistor {
  std::string name, drain, gate, source, body, model;
  double w = 0, l = 0;  // metres, as the simulator sees them
  int m = 1;
};

// X lines of .subckt CELL in the netlist text (with + continuation lines), in file order;
// throws std::runtime_error on a missing subckt or a device line it cannot read
std::vector<Transistor> read_transistors(const std::string& netlist_text, const std::string& cell);

struct Group {
  std::string pin;                 // the output port, e.g. "Q"
  bool p_channel = false;          // from the model name (pfet / nfet)
  std::string side;                // "pull_up" for p-channel, "pull_down" for n-channel
  std::string model;
  double w = 0, l = 0;             // metres, one finger
  int fingers = 0;                 // the m to simulate: sum of each device's m
  std::vector<std::string> names;  // devices of the group, in file order
};

// Every transistor with drain or source on one of the outputs, grouped by pin, model, W and L.
// Groups come in the order of the outputs, then pull_up before pull_down, then model, W, L.
// A device between two outputs is listed under both.
std::vector<Group> output_groups(const std::vector<Transistor>& transistors, const std::vector<std::string>& outputs);

}  // namespace gipicap::device
