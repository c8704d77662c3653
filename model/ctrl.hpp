// ----------------------------------------------------------------------------
// ctrl: the Verilated sb_ctrl as the loop's logic
// ----------------------------------------------------------------------------
#pragma once

#include <memory>

#include "Vsb_ctrl.h"
#include "loop.hpp"
#include "verilated.h"

namespace sb {

class VerilatedCtrl : public Logic {
public:
    VerilatedCtrl() : ctx_(std::make_unique<VerilatedContext>()), top_(std::make_unique<Vsb_ctrl>(ctx_.get())) {}
    ~VerilatedCtrl() override { top_->final(); }

    LogicOut eval(const LogicIn& in) override {
        auto& v = *top_;
        v.rst_n = in.rst_n;
        v.ref_clk = in.ref_clk;
        v.fb_clk = in.fb_clk;
        v.cnt_clk = in.cnt_clk;
        v.upl = in.upl;
        v.dnl = in.dnl;
        v.cnt_bits = in.cnt_bits;
        v.psel = in.psel;
        v.penable = in.penable;
        v.pwrite = in.pwrite;
        v.paddr = in.paddr;
        v.pwdata = in.pwdata;
        v.eval();
        LogicOut o;
        o.prdata = v.prdata;
        o.pready = v.pready;
        o.band = v.band;
        o.p = v.p;
        o.isel = v.isel;
        o.pd = v.pd;
        o.cal = v.cal;
        o.cp_en = v.cp_en;
        o.pfd_rst = v.pfd_rst;
        o.div_rst = v.div_rst;
        o.cnt_en = v.cnt_en;
        o.cnt_clr = v.cnt_clr;
        o.lock = v.lock;
        o.cal_done = v.cal_done;
        o.cal_err = v.cal_err;
        o.ref_lost = v.ref_lost;
        return o;
    }

private:
    std::unique_ptr<VerilatedContext> ctx_;
    std::unique_ptr<Vsb_ctrl> top_;
};

}  // namespace sb
