#include <cmath>
#include <cstdint>
#include <memory>

#include "verilated.h"
#include "Vliemdll_cosim.h"

#include "ngspice/cmtypes.h"
#include "ngspice/cosim.h"

// d_cosim interface of the bench wrapper built by Verilator. The shim that `ngspice vlnggen` compiles frees its
// VerilatedContext at the end of Cosim_setup, so a model that opens a file or advances time works on freed
// memory; here the context lives as long as the model.

namespace {

constexpr unsigned InputBits = 5;
constexpr unsigned OutputBits = 20;

struct Logic {
    std::unique_ptr<VerilatedContext> context;
    std::unique_ptr<Vliemdll_cosim> model;
    uint32_t reported = 0;
    bool started = false;
};

// port bit 0 is the most significant bit of each vector
void report(co_info *info, Logic &logic)
{
    const uint32_t value = logic.model->digital_out;
    for (unsigned bit = 0; bit < OutputBits; ++bit) {
        const unsigned shift = OutputBits - 1 - bit;
        const uint32_t level = (value >> shift) & 1u;
        if (!logic.started || level != ((logic.reported >> shift) & 1u)) {
            Digital_t output = {level ? ONE : ZERO, STRONG};
            info->out_fn(info, bit, &output);
        }
    }
    logic.reported = value;
    logic.started = true;
}

void accept_input(co_info *info, unsigned int bit, Digital_t *value)
{
    Logic &logic = *static_cast<Logic *>(info->handle);
    if (bit >= InputBits || value->state == UNKNOWN)
        return;
    const uint8_t mask = static_cast<uint8_t>(1u << (InputBits - 1 - bit));
    if (value->state == ONE)
        logic.model->digital_in |= mask;
    else
        logic.model->digital_in &= static_cast<uint8_t>(~mask);
}

// Runs the queued events up to the SPICE time. An output change ends the step early and hands its time back,
// so that SPICE places the output edge where it happened.
void step(co_info *info)
{
    Logic &logic = *static_cast<Logic *>(info->handle);
    const double tick = std::pow(10.0, logic.context->timeprecision());
    uint64_t target = static_cast<uint64_t>(std::llround(info->vtime / tick));
    if (target < logic.context->time())
        target = logic.context->time();

    for (;;) {
        uint64_t next = target;
        if (logic.model->eventsPending() && logic.model->nextTimeSlot() < target)
            next = logic.model->nextTimeSlot();
        logic.context->time(next);
        logic.model->eval();
        if (!logic.started || logic.model->digital_out != logic.reported) {
            report(info, logic);
            if (next < target)
                info->vtime = static_cast<double>(next) * tick;
            return;
        }
        if (next >= target)
            return;
    }
}

void cleanup(co_info *info)
{
    Logic *logic = static_cast<Logic *>(info->handle);
    if (logic == nullptr)
        return;
    logic->model->final();
    delete logic;
    info->handle = nullptr;
}

}  // namespace

extern "C" void Cosim_setup(struct co_info *info)
{
    Logic *logic = new Logic;
    logic->context = std::make_unique<VerilatedContext>();
    logic->model = std::make_unique<Vliemdll_cosim>(logic->context.get());

    info->handle = logic;
    info->in_count = InputBits;
    info->out_count = OutputBits;
    info->inout_count = 0;
    info->in_fn = accept_input;
    info->step = step;
    info->cleanup = cleanup;
    // inputs can give outputs at once, and Verilator moves only when stepped
    info->method = Both;
}
