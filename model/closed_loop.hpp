#pragma once

#include <functional>
#include <memory>

#include "loop.hpp"

class Valyramp_ctrl;
class VerilatedContext;

namespace alyramp {

class ClosedLoop {
public:
  explicit ClosedLoop(const Parameters&);
  ~ClosedLoop();
  ClosedLoop(const ClosedLoop&) = delete;
  ClosedLoop& operator=(const ClosedLoop&) = delete;

  Loop& loop() { return loop_; }
  const Loop& loop() const { return loop_; }
  void run_until(double time_s);
  void reset(double duration_s);
  void write_register(unsigned address, unsigned value);
  unsigned read_register(unsigned address);

  bool lock() const;
  bool gate_en() const;
  bool cal() const;
  bool en() const;
  unsigned band() const;

  using Observer = std::function<void(const Event&, const ClosedLoop&)>;
  void set_observer(Observer);

private:
  void evaluate();
  void step(const Event&);
  void run_to_clock_edge();

  Loop loop_;
  std::unique_ptr<VerilatedContext> context_;
  std::unique_ptr<Valyramp_ctrl> logic_;
  Observer observer_;
};

}  // namespace alyramp
