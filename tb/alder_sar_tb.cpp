// ==============================================================================
// alder_sar_tb.cpp : self-checking register bench against a binary search
// ==============================================================================

#include <cstdio>
#include <memory>
#include <vector>

#include "Valder_sar.h"
#include "verilated.h"

namespace {

constexpr int BITS      = 10;
constexpr int CODES     = 1 << BITS;
constexpr int MSB_TRIAL = 1 << (BITS - 1);
constexpr int CYCLES    = 13;
constexpr int TRACKING  = 3;
constexpr int REPORTED  = 20;

// ------------------------------------------------------------------------------
// Reference model
// ------------------------------------------------------------------------------
// A textbook binary search with an ideal comparator, stepped once per rising
// edge. Phase is the index of the last edge within the conversion (0 to 12).

struct Expected {
  int sample;
  int eoc;
  int b;
  int dout;
};

class ReferenceModel {
 public:
  void reset() {
    phase_    = CYCLES - TRACKING;
    trial_    = MSB_TRIAL;
    result_   = 0;
    finished_ = false;
  }

  void clock_edge(int held_code) {
    phase_ = (phase_ + 1) % CYCLES;
    if (phase_ == 0) {
      trial_ = MSB_TRIAL;
    } else if (phase_ <= BITS) {
      int tried = BITS - phase_;
      if (held_code < trial_)
        trial_ &= ~(1 << tried);
      if (tried > 0)
        trial_ |= 1 << (tried - 1);
    } else {
      trial_ = MSB_TRIAL;
    }
    finished_ = phase_ == BITS;
    if (finished_)
      result_ = trial_;
  }

  Expected outputs() const {
    Expected expected;
    expected.sample = phase_ >= BITS ? 1 : 0;
    expected.eoc    = finished_ ? 1 : 0;
    expected.b      = trial_;
    expected.dout   = result_;
    return expected;
  }

  int phase() const { return phase_; }

 private:
  int  phase_    = 0;
  int  trial_    = MSB_TRIAL;
  int  result_   = 0;
  bool finished_ = false;
};

// ------------------------------------------------------------------------------
// Bench
// ------------------------------------------------------------------------------

class Bench {
 public:
  explicit Bench(VerilatedContext* context) : dut_(new Valder_sar(context)) {
    dut_->clk   = 0;
    dut_->rst_n = 1;
    dut_->comp  = 0;
    dut_->eval();
  }

  ~Bench() { dut_->final(); }

  // RST_N is pulled low with the clock low, checked before any edge, and
  // released after two edges.
  void reset() {
    dut_->rst_n = 0;
    dut_->eval();
    model_.reset();
    check("reset");
    for (int edge = 0; edge < 2; ++edge) {
      clock();
      check("reset held");
    }
    dut_->rst_n = 1;
    dut_->eval();
    check("reset released");
    last_sample_ = dut_->sample;
    last_eoc_    = dut_->eoc;
    last_dout_   = dut_->dout;
    run_valid_   = false;
  }

  void clock() {
    dut_->clk = 1;
    dut_->eval();
    ++edges_;
    if (dut_->rst_n) {
      model_.clock_edge(held_code_);
      monitor();
    }

    if (previous_sample_ && !dut_->sample)
      held_code_ = input_code_;
    previous_sample_ = dut_->sample;
    dut_->comp = held_code_ >= dut_->b ? 1 : 0;

    // COMP changes and the falling edge come between rising edges, so DOUT
    // must follow neither.
    dut_->clk = 0;
    dut_->eval();
    if (dut_->rst_n) {
      ++checks_;
      if (dut_->dout != last_dout_)
        fail("timing", "DOUT changed from %d to %d between rising edges",
             last_dout_, dut_->dout);
    }
  }

  // One conversion from the first tracking cycle to its EOC edge.
  void convert(int code) {
    input_code_ = code;
    do {
      clock();
      check("conversion");
    } while (model_.phase() != BITS);
    if (dut_->dout != code)
      fail("result", "code %d read %d", code, dut_->dout);
    ++conversions_;
  }

  // RST_N asserted in mid-conversion, between edges.
  void reset_during_conversion(int code, int edges) {
    input_code_ = code;
    while (model_.phase() != edges) {
      clock();
      check("before reset");
    }
    reset();
  }

  void summary() const {
    std::printf("alder_sar bench: %d conversions, %ld checks, %ld failed\n",
                conversions_, checks_, failures_);
  }

 private:
  void check(const char* where) {
    Expected expected = model_.outputs();
    if (!dut_->rst_n) {
      expected.sample = 1;
      expected.eoc    = 0;
      expected.b      = MSB_TRIAL;
      expected.dout   = 0;
    }
    compare(where, "SAMPLE", dut_->sample, expected.sample);
    compare(where, "EOC", dut_->eoc, expected.eoc);
    compare(where, "B", dut_->b, expected.b);
    compare(where, "DOUT", dut_->dout, expected.dout);
  }

  void compare(const char* where, const char* name, int actual, int wanted) {
    ++checks_;
    if (actual != wanted)
      fail(where, "%s is %d, expected %d (phase %d, code %d)", name, actual,
           wanted, model_.phase(), held_code_);
  }

  // Run lengths of SAMPLE and EOC, and DOUT changing only at the reference's
  // last decision, where EOC rises. The first SAMPLE run after a reset is cut
  // short by the reset.
  void monitor() {
    if (run_valid_ && dut_->sample != last_sample_) {
      int wanted = last_sample_ ? TRACKING : CYCLES - TRACKING;
      compare("timing", last_sample_ ? "SAMPLE high run" : "SAMPLE low run",
              sample_run_, wanted);
    }
    if (dut_->sample != last_sample_) {
      run_valid_  = true;
      sample_run_ = 0;
    }
    ++sample_run_;

    ++checks_;
    if (dut_->eoc && last_eoc_)
      fail("timing", "EOC high for more than one cycle");
    ++checks_;
    if (dut_->dout != last_dout_ && model_.phase() != BITS)
      fail("timing", "DOUT changed from %d to %d at phase %d", last_dout_,
           dut_->dout, model_.phase());

    last_sample_ = dut_->sample;
    last_eoc_    = dut_->eoc;
    last_dout_   = dut_->dout;
  }

  template <typename... Args>
  void fail(const char* where, const char* format, Args... args) {
    ++failures_;
    if (failures_ > REPORTED)
      return;
    std::printf("FAIL %s at edge %ld: ", where, edges_);
    std::printf(format, args...);
    std::printf("\n");
  }

  std::unique_ptr<Valder_sar> dut_;
  ReferenceModel              model_;
  int  input_code_      = 0;
  int  held_code_       = 0;
  int  previous_sample_ = 1;
  int  conversions_     = 0;
  long checks_          = 0;
  long failures_        = 0;
  long edges_           = 0;
  int  sample_run_      = 0;
  int  last_sample_     = 1;
  int  last_eoc_        = 0;
  int  last_dout_       = 0;
  bool run_valid_       = false;
};

}  // namespace

// ------------------------------------------------------------------------------
// Conversion order
// ------------------------------------------------------------------------------
// The carry codes and both ends come first, then every other code in a
// scrambled order, so consecutive conversions jump across the range.

static std::vector<int> conversion_order() {
  std::vector<int>  order = {0, 511, 512, 1023, 766, 31, 991, 255};
  std::vector<bool> used(CODES, false);
  for (int code : order)
    used[code] = true;
  for (int index = 0; index < CODES; ++index) {
    int code = (index * 389 + 17) % CODES;
    if (!used[code]) {
      order.push_back(code);
      used[code] = true;
    }
  }
  return order;
}

int main(int argc, char** argv) {
  auto context = std::make_unique<VerilatedContext>();
  context->commandArgs(argc, argv);

  Bench bench(context.get());
  bench.reset();
  for (int code : conversion_order())
    bench.convert(code);

  bench.reset_during_conversion(700, 5);
  bench.convert(700);
  bench.convert(1);

  bench.summary();
  return 0;
}
