// Bring-up harness on the Verilated model
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <memory>

#include <sys/resource.h>

#include "Vbringup_top.h"
#include "bringup.h"
#include "verilated.h"

namespace {

const double RESET_US = 0.1;
const int RESET_CYCLES = 8;

std::unique_ptr<VerilatedContext> context;
std::unique_ptr<Vbringup_top> top;
double us_per_step;

double now_us() { return static_cast<double>(context->time()) * us_per_step; }

[[noreturn]] void stopped(const char *why) {
  std::printf("harness: %s at %.3f us\n", why, now_us());
  std::fflush(stdout);
  std::exit(BRINGUP_MODEL_STOPPED);
}

// Run to the next time slot that holds an event
void advance() {
  if (!top->eventsPending()) stopped("the model has no event left");
  context->time(top->nextTimeSlot());
  top->eval();
  if (context->gotError()) stopped("the model stopped with an error");
  if (context->gotFinish()) stopped("the model finished");
}

// Run until clk_logic changes to LEVEL
void edge(int level) {
  while (top->clk_logic == level) advance();
  while (top->clk_logic != level) advance();
}

void cycle() {
  edge(1);
  edge(0);
}

double cpu_seconds() {
  rusage usage{};
  getrusage(RUSAGE_SELF, &usage);
  return usage.ru_utime.tv_sec + usage.ru_stime.tv_sec + 1e-6 * (usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
}

}  // namespace

// Every access starts and ends just after a falling edge of clk_logic, so the port is
// launched half a cycle before the rising edge that samples it.
extern "C" void platform_write(unsigned address, uint8_t data) {
  top->reg_addr = address & 0xfu;
  top->reg_wdata = data;
  top->reg_write = 1;
  top->eval();
  cycle();
  top->reg_write = 0;
  top->eval();
}

extern "C" uint8_t platform_read(unsigned address) {
  top->reg_addr = address & 0xfu;
  top->eval();
  cycle();
  return top->reg_rdata;
}

extern "C" void platform_wait_cycles(unsigned cycles) {
  for (unsigned count = 0; count < cycles; count++) cycle();
}

extern "C" void platform_wait_us(double us) {
  const double end = now_us() + us;
  while (now_us() < end) cycle();
}

extern "C" double platform_time_us(void) { return now_us(); }

int main(int argc, char **argv) {
  const char *rate = nullptr;
  for (int index = 1; index < argc; index++)
    if (argv[index][0] != '+') rate = argv[index];
  if (rate == nullptr) {
    std::printf("usage: %s +params=FILE 10|9p6875\n", argv[0]);
    return BRINGUP_USAGE;
  }

  context = std::make_unique<VerilatedContext>();
  context->commandArgs(argc, argv);
  top = std::make_unique<Vbringup_top>(context.get(), "top");
  us_per_step = std::pow(10.0, context->timeprecision() + 6);

  // Hold reset, then release it away from a clock edge
  top->rst_n = 0;
  top->reg_addr = 0;
  top->reg_wdata = 0;
  top->reg_write = 0;
  top->eval();
  if (context->gotError() || context->gotFinish()) stopped("the model stopped while reading its parameters");
  while (now_us() < RESET_US) advance();
  edge(0);
  top->rst_n = 1;
  top->eval();
  platform_wait_cycles(RESET_CYCLES);

  int status = bringup(rate);

  const int assertions = static_cast<int>(top->assertions);
  std::printf("model_assertions = %d\n", assertions);
  if (assertions != 0) {
    std::printf("harness: the model raised %d assertions\n", assertions);
    if (status == BRINGUP_PASS) status = BRINGUP_ASSERTIONS;
  }
  top->final();
  std::printf("cpu_s = %.3f\n", cpu_seconds());
  std::printf("bringup: %s\n", status == BRINGUP_PASS ? "PASS" : "FAIL");
  return status;
}
