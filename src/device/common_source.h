#pragma once

#include <filesystem>
#include <string>

#include "device/fit.h"
#include "device/measure.h"
#include "spice/pool.h"

namespace gipicap::device {

constexpr double kCommonSourceFrequency = 10e3;  // Hz, the one point of the .ac

struct FittedGroup {
  std::string cell, corner, pin, side;
  double vdd = 0;  // V, as the .devices file gives it
  DeviceUnderTest device;
  SquareLaw law;
};

// One group of a written .devices file. Throws FitError naming the file when it cannot be read,
// lacks the pin or the group or holds either twice, when the group failed its fit, or when a
// figure is missing, doubled, garbled or not finite.
FittedGroup read_fitted_group(const std::filesystem::path& devices, const std::string& pin, const std::string& side);

// Step C7 at mid-supply, n-channel; V, A, S and ohm
struct CommonSourcePrediction {
  double vdd = 0;
  double v_g = 0;  // VDD/2, and V_GS with the source at ground
  double v_d = 0;  // VDD/2, which R_D is chosen to give
  double i_d = 0;  // (k/2)(V_GS - Vt)^2 (1 + lambda V_DS)
  double r_d = 0;  // (VDD - V_D)/I_D
  double g_m = 0;  // sqrt(2 k I_D (1 + lambda V_DS)) = k (V_GS - Vt)(1 + lambda V_DS)
  double r_o = 0;  // (1/lambda + V_DS)/I_D, infinite for lambda = 0
  double a_v = 0;  // -g_m (r_o || R_D)
};

// throws FitError with the figures when V_G is not above Vt or a parameter is not usable
CommonSourcePrediction predict_common_source(const SquareLaw& law, double vdd);

struct CommonSourceRun {
  double v_g = 0, v_d = 0, i_d = 0, g_m = 0;  // .op; g_m from the simulator's own op-point
  double frequency = 0, gain = 0;             // .ac, |v(d)| for 1 V at the gate
  double phase = 0;                           // degrees
  double a_v = 0;                             // gain cos(phase)
};

// "@m.xdut.msky130_fd_pr__nfet_01v8[gm]" or "@mdut[gm]"
std::string op_point_vector(const DeviceUnderTest& device, const std::string& quantity);

std::string render_common_source_deck(const DeviceUnderTest& device, const DeviceConditions& conditions,
                                      const CommonSourcePrediction& prediction);

// Throws FitError naming the device and the figure when a line or a figure is missing, doubled,
// garbled or not finite, when the run failed or printed an error, or when the gate bias or the
// frequency is not the one set.
CommonSourceRun parse_common_source_output(const spice::RunOutput& run, const std::string& device, double v_g);

CommonSourceRun run_common_source(const DeviceUnderTest& device, const DeviceConditions& conditions,
                                  const CommonSourcePrediction& prediction, const spice::PoolOptions& pool);

// The generated file beside the .devices file, in Liberty syntax, with the first comment given.
std::string write_common_source(const FittedGroup& fitted, const CommonSourcePrediction& prediction,
                                const CommonSourceRun& run, const std::string& provenance);

}  // namespace gipicap::device
