#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "device/fit.h"
#include "spice/pool.h"

namespace gipicap::device {

// One finger at its drawn size, m fingers in parallel. W and L are the numbers the device
// line carries: micrometres under the combined library's `.option scale=1.0u`, metres with
// a model file that sets no scale.
struct DeviceUnderTest {
  std::string line_model;  // model or subckt name
  bool subckt = false;     // X instance of a subckt, else M instance of a model
  bool p_channel = false;
  double w = 0, l = 0;
  int m = 1;
};

struct DeviceConditions {
  std::string models;   // library as the deck names it, with $PDK_ROOT or $GIPICAP_ROOT
  std::string section;  // tt, ss
  double vdd = 0;       // V
  double temperature = 0;  // C
  std::filesystem::path decks;  // folder of device_lambda.sp, device_diode.sp, device_playback.sp
};

// magnitudes, V and A
struct LambdaPoints {
  double v_ds = 0, i_d = 0;    // Q, V_GS = 0.6 VDD and V_DS = 0.75 VDD
  double v_ds2 = 0, i_d2 = 0;  // Q', V_DS = VDD
};

struct DiodeSweep {
  std::vector<double> v, i;
};

struct DeviceMeasurement {
  LambdaPoints lambda;
  DiodeSweep diode;
};

struct DeviceFit {
  SquareLaw law;
  double r_ds = 0;  // ohm
  DeviceMeasurement measured;
};

struct Playback {
  double simulated = 0, predicted = 0;  // A, at V_GS = V_DS = VDD
  std::string card;
};

// "sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=4", for deck titles and messages
std::string device_name(const DeviceUnderTest& device);
// "xdut d g s b sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=4"
std::string device_line(const DeviceUnderTest& device);

// number of 10 mV steps, rounded up so that the last one lands on vdd
int diode_steps(double vdd);

std::string render_lambda_deck(const DeviceUnderTest& device, const DeviceConditions& conditions);
std::string render_diode_deck(const DeviceUnderTest& device, const DeviceConditions& conditions);
std::string level1_card(const SquareLaw& law, bool p_channel, double temperature);
std::string render_playback_deck(const SquareLaw& law, const DeviceUnderTest& device,
                                 const DeviceConditions& conditions);

// Each throws FitError naming the device and the line when a line is missing, extra, garbled
// or not finite, when the run failed or printed an error, or when a bias is not the one asked for.
LambdaPoints parse_lambda_output(const spice::RunOutput& run, const std::string& device, double vdd);
DiodeSweep parse_diode_output(const spice::RunOutput& run, const std::string& device, double vdd);
double parse_playback_output(const spice::RunOutput& run, const std::string& device, double vdd);

DeviceMeasurement measure_device(const DeviceUnderTest& device, const DeviceConditions& conditions,
                                 const spice::PoolOptions& pool);
DeviceFit fit_device(const DeviceUnderTest& device, const DeviceConditions& conditions,
                     const spice::PoolOptions& pool);
Playback play_back(const SquareLaw& law, const DeviceUnderTest& device, const DeviceConditions& conditions,
                   const spice::PoolOptions& pool);

}  // namespace gipicap::device
