#include "closed_loop.hpp"

#include <stdexcept>

#include "Valyramp_ctrl.h"
#include "verilated.h"

namespace alyramp {

namespace {

// a register access that sees no clock edge in this long is a bench error
constexpr double clock_wait_limit_s = 1e-6;

}  // namespace

ClosedLoop::ClosedLoop(const Parameters& parameters)
    : loop_(parameters), context_(std::make_unique<VerilatedContext>()) {
  logic_ = std::make_unique<Valyramp_ctrl>(context_.get(), "alyramp_ctrl");
  logic_->reg_addr = 0;
  logic_->reg_wdata = 0;
  logic_->reg_write = 0;

  // start from a cleared logic, with the reset released at time zero
  logic_->rst_n = 0;
  evaluate();
  logic_->rst_n = 1;
  evaluate();
}

ClosedLoop::~ClosedLoop() {
  logic_->final();
}

void ClosedLoop::evaluate() {
  logic_->clk_ref = loop_.level(Signal::ref);
  logic_->fb = loop_.level(Signal::fb);
  logic_->phi = loop_.level(Signal::phi);
  logic_->up = loop_.level(Signal::up);
  logic_->dn = loop_.level(Signal::dn);
  logic_->vlow = loop_.level(Signal::vlow);
  logic_->vhigh = loop_.level(Signal::vhigh);
  logic_->eval();

  Controls controls;
  controls.en = logic_->en;
  controls.cal = logic_->cal;
  controls.sel5 = logic_->sel5;
  controls.sel6 = logic_->sel6;
  controls.gate_en = logic_->gate_en;
  controls.band = logic_->band & 15u;
  const Controls& now = loop_.controls();
  if (controls.en != now.en || controls.cal != now.cal || controls.sel5 != now.sel5 || controls.sel6 != now.sel6 ||
      controls.gate_en != now.gate_en || controls.band != now.band)
    loop_.set_controls(controls);
}

void ClosedLoop::step(const Event& event) {
  evaluate();
  if (observer_) observer_(event, *this);
}

void ClosedLoop::run_until(double time_s) {
  Event event{};
  while (loop_.next_event_until(time_s, event)) step(event);
}

void ClosedLoop::run_to_clock_edge() {
  const double limit = loop_.time() + clock_wait_limit_s;
  Event event{};
  for (;;) {
    if (!loop_.next_event_until(limit, event)) throw std::runtime_error("closed loop: no reference edge for 1 us");
    step(event);
    if (event.signal == Signal::ref && event.level) return;
  }
}

void ClosedLoop::reset(double duration_s) {
  logic_->rst_n = 0;
  evaluate();
  run_until(loop_.time() + duration_s);
  logic_->rst_n = 1;
  evaluate();
}

void ClosedLoop::write_register(unsigned address, unsigned value) {
  logic_->reg_addr = address & 3u;
  logic_->reg_wdata = value & 255u;
  logic_->reg_write = 1;
  evaluate();
  run_to_clock_edge();
  logic_->reg_write = 0;
  evaluate();
}

unsigned ClosedLoop::read_register(unsigned address) {
  logic_->reg_addr = address & 3u;
  evaluate();
  run_to_clock_edge();
  return logic_->reg_rdata;
}

bool ClosedLoop::lock() const { return logic_->lock; }
bool ClosedLoop::gate_en() const { return logic_->gate_en; }
bool ClosedLoop::cal() const { return logic_->cal; }
bool ClosedLoop::en() const { return logic_->en; }
unsigned ClosedLoop::band() const { return logic_->band & 15u; }

void ClosedLoop::set_observer(Observer observer) {
  observer_ = std::move(observer);
}

}  // namespace alyramp
