// boret_ctrl as Verilated, seen through the loop's Logic interface
#include "Vboret_ctrl.h"
#include "verilated.h"

#include "loop.h"

namespace model {

namespace {

class VerilatedLogic : public Logic {
public:
    VerilatedLogic() : top(&context) {}

    void eval(bool clk, const LogicInputs& in) override
    {
        top.clk = clk;
        top.rst_n = in.rst_n;
        top.fb = in.fb;
        top.inwin = in.inwin;
        top.dc_hi = in.dc_hi;
        top.trip_p = in.trip_p;
        top.trip_n = in.trip_n;
        top.fire_p = in.fire_p;
        top.fire_n = in.fire_n;
        top.we = in.we;
        top.addr = in.addr & 0xf;
        top.wdata = in.wdata & 0xff;
        top.eval();
    }

    Codes outputs() const override
    {
        Codes codes;
        codes.en = top.en;
        codes.cal = top.cal;
        codes.vsel = top.vsel;
        codes.pfd_en = top.pfd_en;
        codes.arm = top.arm;
        codes.band = top.band;
        codes.m = top.m;
        codes.trim = top.trim;
        codes.tp = top.tp;
        codes.tn = top.tn;
        codes.irq = top.irq;
        return codes;
    }

    int rdata() const override { return top.rdata; }

private:
    VerilatedContext context;
    mutable Vboret_ctrl top;
};

}  // namespace

std::unique_ptr<Logic> make_logic()
{
    return std::make_unique<VerilatedLogic>();
}

}  // namespace model
