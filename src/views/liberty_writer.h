#pragma once

#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "cell/cell.h"
#include "liberty/corner.h"
#include "timing/characterise.h"

namespace gipicap {

struct InputCapacitance {
  double rise = 0, fall = 0, capacitance = 0;  // library capacitance unit
};

struct LibertyCell {
  const CellSpec* cell = nullptr;
  const Corner* corner = nullptr;
  double area = 0;                      // square microns, from the kit's LEF
  std::vector<const ArcResult*> arcs;   // arcs that passed; the others are left out
  std::string provenance;               // the first comment: who wrote it and from which run
  std::map<std::string, InputCapacitance> capacitance;  // every input pin
  std::map<std::string, double> max_capacitance;        // every output pin
};

std::string library_name(const CellSpec& cell, const Corner& corner);

// a header number (load unit value, threshold) as both written files carry it: ten significant digits
std::string header_number(double value);
std::string template_name(const ArcSpec& arc);  // one lu_table_template per arc

// NAME ("TEMPLATE") { index_1 index_2 values } with ten decimals
void write_table(std::ostringstream& out, const std::string& name, const std::string& tmpl, const Table& table,
                 const std::string& indent);

// a whole library holding one cell, with the corner's header
std::string write_liberty(const LibertyCell& input);

// the crossing tables of the written arcs, in Liberty syntax, for the Ceff stage
std::string write_crossings(const LibertyCell& input);

}  // namespace gipicap
