#pragma once

#include <array>
#include <string>

namespace alyramp {

struct Parameters {
  double vdd_v = 0, vmid_v = 0, reference_mhz = 0;
  // latch delay at 100 uA, and its part that grows as 1/sqrt(itune), the ramp nearing its threshold slower
  double ramp_charge_fc = 0, latch_delay_ps = 0, latch_delay_root_ps = 0;
  std::array<double, 16> band_current_ua{};
  double fine_gain_ua_per_v = 0, fine_curvature_ua_per_v2 = 0;
  double tuning_pole1_mhz = 0, tuning_zero_mhz = 0, tuning_pole2_mhz = 0;
  double pump_up_share_n4 = 0, pump_up_share_n5 = 0, pump_up_share_n6 = 0;
  double pump_down_share_n4 = 0, pump_down_share_n5 = 0, pump_down_share_n6 = 0;
  double reset_delay_ps = 0, detector_delay_ps = 0, divider_delay_ps = 0;
  double r1_kohm = 0, c1_pf = 0, c2_pf = 0, r3_kohm = 0, c3_pf = 0;
  double vlow_v = 0, vhigh_v = 0;
  double precharge_kohm = 0;
  double startup_ns = 0;

  // throws std::runtime_error on a missing file, a missing, unknown or repeated name, or a bad value
  static Parameters read(const std::string& path);

  // itune at vmid on a band
  double band_current_a(unsigned band) const;
  // itune from the control voltage seen through the tuning path
  double tune_current_a(unsigned band, double vtune_v) const;
  // t_d(I) = latch_delay + latch_delay_root (sqrt(100 uA / I) - 1)
  double latch_delay_s(double itune_a) const;
  // q / I + t_d(I)
  double half_period_s(double itune_a) const;
  // d(half-period)/dI, negative
  double half_period_slope_s_per_a(double itune_a) const;
  // the itune whose half-period is half_s; throws when none is
  double current_for_half_period_a(double half_s) const;
  double pump_up_share(unsigned ratio) const;
  double pump_down_share(unsigned ratio) const;
};

struct Controls {
  bool en = false, cal = false, sel5 = false, sel6 = false, gate_en = false;
  unsigned band = 0;
};

enum class Signal { ref, fb, phi, up, dn, vlow, vhigh };

struct Event {
  double time_s;
  Signal signal;
  bool level;
};

const char* signal_name(Signal);

class Loop {
public:
  explicit Loop(const Parameters&);

  void set_controls(const Controls&);
  Event next_event();
  double time() const { return time_s_; }
  double vctrl() const { return state_[vctrl_index]; }
  double frequency_hz() const;
  bool level(Signal) const;
  void preset(unsigned band, double vctrl_v);
  void shift_reference(double seconds);
  void stop_reference(bool stopped);
  // the ramp core's dead state (both ramps at 0 V): phi parks high and fb stops until en falls
  void stall_oscillator();
  bool stalled() const { return stalled_; }
  void set_current_scale(double scale);

  // the next event if it comes at or before limit_s; otherwise time moves to limit_s and false is returned
  bool next_event_until(double limit_s, Event& event);

  const Controls& controls() const { return controls_; }
  const Parameters& parameters() const { return parameters_; }
  unsigned ratio() const;
  double itune_a() const;
  double vcp() const { return state_[vcp_index]; }
  double vtune() const { return tune_voltage(parameters_, state_); }

  static constexpr int vcp_index = 0, c1_index = 1, vctrl_index = 2, tune1_index = 3, tune2_index = 4;
  static constexpr int states = 5;
  using State = std::array<double, states>;

  // the control voltage as the V-to-I sees it, after the tuning path's pole, zero and pole
  static double tune_voltage(const Parameters&, const State&);

  // the filter and tuning path after duration_s with a constant pump current
  static State integrate(const Parameters&, const State&, bool cal, double pump_current_a, double duration_s);

private:
  void propagate(double to_s);
  State propagated(double to_s) const;
  double pump_current_a() const;
  double next_reference_edge_s() const;
  void start_half_period();
  void stop_oscillator();

  Parameters parameters_;
  Controls controls_;
  double time_s_ = 0;
  State state_{};
  double current_scale_ = 1;

  double reference_half_s_;
  double reference_offset_s_ = 0;
  long reference_edge_ = 1;
  bool reference_stopped_ = false;

  bool running_ = false;
  bool stalled_ = false;
  double start_time_s_ = -1;
  double half_period_s_ = 0;
  double phi_toggle_s_ = -1;

  unsigned divider_count_ = 0;
  double fb_change_s_ = -1;
  bool fb_next_ = false;

  double up_rise_s_ = -1, dn_rise_s_ = -1, reset_s_ = -1;

  bool ref_ = false, fb_ = false, phi_ = false, up_ = false, dn_ = false, vlow_ = false, vhigh_ = false;
};

}  // namespace alyramp
