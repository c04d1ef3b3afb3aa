#pragma once

#include <filesystem>
#include <map>
#include <string>

#include "net/pi.h"
#include "net/rc_net.h"

namespace gipicap::net {

// 50 % crossing times at the driving point in seconds, each timed from the source ramp's own 50 %
struct PiCheck {
  double tree_delay = 0, pi_delay = 0;
};

// ngspice drives the whole tree and, apart, its pi model from one Thevenin source: a
// ramp from 0 to vdd over `ramp` seconds behind r_driver. It runs in folder/w0, which
// keeps deck.sp and deck.log; the template is decks/pi_check.sp, the .spiceinit decks/spiceinit.
PiCheck check_pi(const RcNet& net, const std::map<std::string, double>& pin_capacitance, double r_driver,
                 double ramp, double vdd, const std::filesystem::path& folder,
                 const std::filesystem::path& decks = "decks");

// the same against a given pi model in place of the net's own
PiCheck check_pi(const RcNet& net, const std::map<std::string, double>& pin_capacitance, const PiModel& pi,
                 double r_driver, double ramp, double vdd, const std::filesystem::path& folder,
                 const std::filesystem::path& decks = "decks");

// the deck text, for the tree with the pins added and the given pi model
std::string pi_check_deck(const RcNet& net, const std::map<std::string, double>& pin_capacitance, const PiModel& pi,
                          double r_driver, double ramp, double vdd, const std::filesystem::path& decks);

// Reads the lines "gipicap tree_delay=T" and "gipicap pi_delay=T". Throws std::runtime_error
// on a non-zero exit status, an error line, or a value that is missing, printed twice,
// unknown, empty, garbled or not finite.
PiCheck parse_pi_check(const std::string& output, int exit_status);

}  // namespace gipicap::net
