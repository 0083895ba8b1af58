// C interface to the Verilated mamvo_ctrl, one global instance, for the model's ctypes calls.

#include <memory>

#include "Vmamvo_ctrl.h"
#include "verilated.h"

namespace {

std::unique_ptr<VerilatedContext> context;
std::unique_ptr<Vmamvo_ctrl> control;

}  // namespace

// Verilator's evaluation of the design itself, which Vmamvo_ctrl::eval() wraps. The wrapper adds a lock of the
// garbage list and a flush of the message queue of threaded models at every call, about a fifth of a ramp's
// time; this design holds neither garbage nor threads. The model's first eval() must still go through the
// wrapper, which runs the initial blocks and settles. The name follows Verilator 5's generated code.
void Vmamvo_ctrl___024root___eval(Vmamvo_ctrl___024root* vlSelf);

namespace {

// DIVIDER COUNT
// EXT = 00 counts 16 + P, 01 counts 8 + P[2:0], 11 counts 4 + P[1:0]; a code the map never gives
// reads as 0.
int divider_ratio() {
  int p = control->p;
  switch (control->ext) {
    case 0: return 16 + p;
    case 1: return p < 8 ? 8 + p : 0;
    case 3: return p < 4 ? 4 + p : 0;
    default: return 0;
  }
}

// CLOCK EDGES
// No process runs on DIVCLK's falling edge, and REF's falling edge only loads the lock detector's sample of
// the DIVCLK count, which no DIVCLK process reads. So a falling edge is only set on its pin, and evaluated
// with the next edge: a rising edge of the other clock, or just before the next rising edge of its own. A
// cycle then takes two or three evaluations in place of four, with the same state after each rising edge.
bool ref_fall_pending = false;
bool div_fall_pending = false;

void evaluate() {
  Vmamvo_ctrl___024root___eval(control->rootp);
  ref_fall_pending = false;
  div_fall_pending = false;
}

// Falling edges set but not yet evaluated
void settle() {
  if (ref_fall_pending || div_fall_pending) evaluate();
}

// REF's falling edge, if a rising edge left one to come
void ref_fall() {
  if (control->ref_clk) {
    control->ref_clk = 0;
    ref_fall_pending = true;
  }
}

void ref_rise() {
  ref_fall();
  if (ref_fall_pending) evaluate();
  control->ref_clk = 1;
  evaluate();
}

void ref_cycle() {
  ref_rise();
  ref_fall();
}

void div_cycle() {
  if (div_fall_pending) evaluate();
  control->div_clk = 1;
  evaluate();
  control->div_clk = 0;
  div_fall_pending = true;
}

}  // namespace

extern "C" {

int ctrl_outputs(void) {
  return control->band | control->icp << 6 | control->cpen << 12 | control->force_vctrl << 13 |
         control->fsel << 14 | control->en << 16 | control->locked << 17 | control->lol << 18 |
         control->error << 19;
}

void ctrl_reset(int rst_n) {
  settle();
  control->rst_n = rst_n ? 1 : 0;
  evaluate();
}

void ctrl_init(void) {
  const bool fresh = !control;
  if (fresh) {
    context = std::make_unique<VerilatedContext>();
    control = std::make_unique<Vmamvo_ctrl>(context.get());
  }
  control->ref_clk = 0;
  control->div_clk = 0;
  control->psel = 0;
  control->penable = 0;
  control->pwrite = 0;
  control->paddr = 0;
  control->pwdata = 0;
  // The reset is asynchronous, so it must fall to act.
  control->rst_n = 1;
  // A new model's first evaluation runs its initial blocks and settles
  if (fresh) control->eval();
  evaluate();
  control->rst_n = 0;
  evaluate();
  for (int cycle = 0; cycle < 4; cycle++) {
    ref_cycle();
    div_cycle();
  }
  // Two edges of each clock then carry the release through the synchronisers, so that both
  // domains are out of reset on return.
  control->rst_n = 1;
  evaluate();
  for (int cycle = 0; cycle < 2; cycle++) {
    ref_cycle();
    div_cycle();
  }
}

int ctrl_ref_edge(void) {
  ref_cycle();
  return ctrl_outputs();
}

// The lock detector samples DIVCLK's count on REF's falling edge, so a loop that places DIVCLK edges
// between the two REF edges calls them apart.
int ctrl_ref_rise(void) {
  ref_rise();
  return ctrl_outputs();
}

void ctrl_ref_fall(void) {
  ref_fall();
}

int ctrl_div_edge(void) {
  div_cycle();
  return divider_ratio();
}

int ctrl_div_run(int count, int *ratios) {
  for (int cycle = 0; cycle < count; cycle++) {
    div_cycle();
    ratios[cycle] = divider_ratio();
  }
  return 0;
}

void ctrl_apb_write(int address, unsigned int data) {
  settle();
  control->psel = 1;
  control->penable = 0;
  control->pwrite = 1;
  control->paddr = address & 0x3f;
  control->pwdata = data;
  ref_cycle();
  control->penable = 1;
  ref_cycle();
  control->psel = 0;
  control->penable = 0;
  control->pwrite = 0;
  evaluate();
}

unsigned int ctrl_apb_read(int address) {
  settle();
  control->psel = 1;
  control->penable = 0;
  control->pwrite = 0;
  control->paddr = address & 0x3f;
  ref_cycle();
  control->penable = 1;
  evaluate();
  unsigned int data = control->prdata;
  ref_cycle();
  control->psel = 0;
  control->penable = 0;
  evaluate();
  return data;
}

}  // extern "C"
