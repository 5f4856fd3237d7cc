// =============================================================================
// ctrl_logic.cpp    Verilated ladfrac_ctrl behind the loop's logic ports
// =============================================================================

#include "logic.hpp"

#include "Vladfrac_ctrl.h"
#include "verilated.h"

namespace ladfrac {

namespace {

class Verilated : public Logic {
public:
    Verilated() : context_(std::make_unique<VerilatedContext>()), top_(new Vladfrac_ctrl(context_.get())) {}
    ~Verilated() override { top_->final(); }

    std::string name() const override { return "ladfrac_ctrl"; }

    void eval(const LogicInputs& in, LogicOutputs& out) override
    {
        Vladfrac_ctrl& t = *top_;
        t.ref_clk = in.ref_clk;
        t.rst_n = in.rst_n;
        t.psel = in.psel;
        t.penable = in.penable;
        t.pwrite = in.pwrite;
        t.paddr = in.paddr & 63;
        t.pwdata = in.pwdata;
        t.div_clk = in.div_clk;
        t.div_sample = in.div_sample;
        t.sense_q = in.sense_q;
        t.eval();

        out.prdata = t.prdata;
        out.pslverr = t.pslverr;
        out.pd = t.pd;
        out.en = t.en;
        out.dacen = t.dacen;
        out.preset = t.preset;
        out.vsel = t.vsel;
        out.band = t.band;
        out.icp = t.icp;
        out.trim = t.trim;
        out.strim = t.strim;
        out.p = t.p;
        out.next = t.next;
        out.lock = t.lock;
        out.fail = t.fail;
    }

private:
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vladfrac_ctrl> top_;
};

}  // namespace

std::unique_ptr<Logic> make_verilated_logic()
{
    return std::make_unique<Verilated>();
}

}  // namespace ladfrac
