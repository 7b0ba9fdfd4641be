// Loop logic harness
#include <cstdint>

#include "Vfuslo_logic.h"
#include "verilated.h"

namespace {

struct Harness {
    VerilatedContext context;
    Vfuslo_logic logic{&context, "fuslo_logic"};
};

Vfuslo_logic& logic_of(void* handle)
{
    return static_cast<Harness*>(handle)->logic;
}

}  // namespace

extern "C" {

void* harness_create()
{
    auto* harness = new Harness;
    auto& logic = harness->logic;
    logic.ref_clk = 0;
    logic.rst_n = 1;
    logic.bb_up = 0;
    logic.div8 = 0;
    logic.wr = 0;
    logic.addr = 0;
    logic.wdata = 0;
    logic.eval();
    return harness;
}

void harness_destroy(void* handle)
{
    auto* harness = static_cast<Harness*>(handle);
    harness->logic.final();
    delete harness;
}

void harness_reset(void* handle, int rst_n)
{
    auto& logic = logic_of(handle);
    logic.rst_n = rst_n ? 1 : 0;
    logic.eval();
}

void harness_bus(void* handle, int wr, int addr, int wdata)
{
    auto& logic = logic_of(handle);
    logic.wr = wr ? 1 : 0;
    logic.addr = addr & 0xf;
    logic.wdata = wdata & 0xff;
    logic.eval();
}

void harness_ref_clk(void* handle, int level, int bb_up)
{
    auto& logic = logic_of(handle);
    logic.bb_up = bb_up ? 1 : 0;
    logic.ref_clk = level ? 1 : 0;
    logic.eval();
}

void harness_div8(void* handle, int level)
{
    auto& logic = logic_of(handle);
    logic.div8 = level ? 1 : 0;
    logic.eval();
}

// Fill coarse, inter, fine count, fine_integer, div_rst, lock, cal_fail, rdata, fine_th
void harness_read(void* handle, int32_t* values)
{
    auto& logic = logic_of(handle);
    uint32_t fine_th = logic.fine_th;
    values[0] = logic.coarse;
    values[1] = logic.inter;
    values[2] = __builtin_popcount(fine_th);
    values[3] = logic.fine_integer;
    values[4] = logic.div_rst;
    values[5] = logic.lock;
    values[6] = logic.cal_fail;
    values[7] = logic.rdata;
    values[8] = static_cast<int32_t>(fine_th);
}

}
