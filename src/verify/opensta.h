#pragma once

#include <filesystem>
#include <stdexcept>
#include <string>
#include <vector>

#include "net/rc_net.h"

namespace gipicap::verify {

// a request that cannot be written, or OpenSTA's output, which fails as a whole
class OpenStaError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

// One net's driving arc and its receivers, as OpenSTA names them. The script times this arc
// alone, with the instance's other arcs to the pin disabled, so that the pin's slew is its own.
struct StaNet {
  std::string net, instance, related_pin, pin;
  std::vector<std::string> sinks;  // instance/pin or a top-level port, in the net's order
  std::vector<std::string> edges;  // output edges of the arc, rise and fall
};

// the net's driver timed from related_pin on the given output edges, its sinks in the net's order
StaNet sta_net(const net::RcNet& net, const std::string& related_pin, const std::vector<std::string>& edges);

struct StaTiming {
  double delay = 0;  // seconds from the related pin's input threshold
  double slew = 0;   // seconds, as the Liberty transition tables give it
};

struct StaEdge {
  StaTiming driver;
  std::vector<StaTiming> sinks;  // gate delay plus wire delay, in the order of StaNet::sinks
  double ceff = 0;               // farads
};

struct StaResult {
  StaEdge rise, fall;  // by output edge; an edge the arc lacks stays empty
};

struct StaRun {
  std::vector<std::filesystem::path> liberty;  // each one is read
  std::filesystem::path verilog, spef;
  std::filesystem::path folder;  // dcalc.request.tcl and dcalc.log
  std::string design;
  double slew_ns = 0;  // at every driver's related pin
  std::string program = "sta";
  std::filesystem::path script = "sta/dcalc.tcl";
};

// The Tcl that sta/dcalc.tcl sources. Throws OpenStaError on a path or name with a newline,
// brace or backslash, on a name with a blank, and on an empty or duplicated net.
std::string dcalc_request(const StaRun& run, const std::vector<StaNet>& nets);

// Reads "gipicap net=N edge=rise|fall point=driver|sinkK name=value ...". Throws OpenStaError,
// naming the net, edge and point, on a figure that is missing, printed twice, garbled, not
// finite or negative, on a net or point not in the request, on a gipicap line that does not
// parse, on an Error or Warning line and on a non-zero exit status.
std::vector<StaResult> parse_dcalc(const std::string& output, int exit_status, const std::vector<StaNet>& nets);

// Writes the request into run.folder, runs `program -no_init -no_splash -exit script` from the
// current folder without HOME and parses its output, which stays in run.folder/dcalc.log.
std::vector<StaResult> opensta_dcalc(const StaRun& run, const std::vector<StaNet>& nets);

}  // namespace gipicap::verify
