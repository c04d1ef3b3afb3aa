#pragma once

#include <filesystem>
#include <memory>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "liberty/liberty_parser.h"

namespace gipicap {

class InputError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

struct CornerSpec {
  std::string name;
  std::string section;   // model section of the combined sky130 library
  double vdd = 0;        // V
  double temperature = 0;  // C
  std::string pdk;       // sky130A
  std::string kit;       // sky130_fd_sc_hd
  std::string liberty;   // file name of the kit Liberty
  std::filesystem::path source;
};

CornerSpec read_corner_spec(const std::filesystem::path& toml);

// $PDK_ROOT/<pdk>/libs.ref/<kit>/lib/<liberty>; throws if PDK_ROOT or the kit is missing
std::filesystem::path kit_liberty_path(const CornerSpec& spec);

// farads of one load unit, as capacitive_load_unit (value, "pf" or "ff") in either case; 0 for another unit
double load_unit_farads(double value, const std::string& unit);

// A Liberty unit such as "1ns" or "10ps" against its base ("s", "V"), in base units. Throws
// InputError, naming where and name, on a missing number, another base or an unknown prefix.
double unit_scale(const std::string& where, const std::string& name, const std::string& text,
                  const std::string& base);

struct Thresholds {
  double input_rise = 0, input_fall = 0;    // percent of VDD
  double output_rise = 0, output_fall = 0;
  double slew_lower_rise = 0, slew_upper_rise = 0;
  double slew_lower_fall = 0, slew_upper_fall = 0;
  double slew_derate = 1;
};

struct Corner {
  CornerSpec spec;
  std::filesystem::path kit_path;
  std::string kit_library;              // library name in the kit file

  // UNITS
  std::string time_unit, voltage_unit, current_unit, pulling_resistance_unit, leakage_power_unit;
  double time_unit_seconds = 0;
  double capacitive_load_value = 0;
  std::string capacitive_load_unit;     // "pf" or "ff"
  double capacitance_unit_farads = 0;

  Thresholds thresholds;
  double nom_process = 0, nom_voltage = 0, nom_temperature = 0;
  std::string operating_conditions;
  double process = 0, voltage = 0, temperature = 0;
  std::string tree_type;
  std::vector<std::pair<std::string, double>> voltage_map;
  double default_max_transition = 0;
  std::vector<double> driver_waveform_slews;  // checked to be a straight ramp

  std::shared_ptr<const liberty::Group> kit;  // whole kit library, for the cell grids
};

Corner read_corner(const CornerSpec& spec, const std::filesystem::path& liberty_file);
Corner read_corner(const CornerSpec& spec);

struct Axes {
  std::vector<double> index_1;  // input slew, library time unit
  std::vector<double> index_2;  // load, library capacitance unit
};

// axes of the kit's own delay tables for one arc (pin, related pin, timing type)
Axes delay_axes(const Corner& corner, const std::string& cell, const std::string& pin,
                const std::string& related_pin, const std::string& timing_type);

}  // namespace gipicap
