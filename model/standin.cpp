// =============================================================================
// standin.cpp    small C++ control logic for analog-only model runs
// =============================================================================

#include "logic.hpp"

#include <algorithm>

namespace ladfrac {

namespace {

// Registers, a fixed start-up (preset for 20 reference cycles, then release),
// the MASH 1-1 with its DAC code, and a sign-LMS of the same form as the
// logic's. Band and pump code come from BAND_OVERRIDE and ICP, and the sense
// trim stays at mid code.
class StandIn : public Logic {
public:
    std::string name() const override { return "stand-in"; }

    void eval(const LogicInputs& in, LogicOutputs& out) override
    {
        if (!in.rst_n) {
            *this = StandIn();
        } else {
            if (in.ref_clk && !last_ref_)
                reference_edge(in);
            if (in.div_clk && !last_div_)
                divider_edge(in);
        }
        last_ref_ = in.ref_clk;
        last_div_ = in.div_clk;

        out.pd = !enable_;
        out.en = enable_;
        out.preset = !enable_ || cycles_ < 20;
        out.dacen = enable_ && cycles_ >= 20;
        out.vsel = 0;
        out.band = override_ & 15;
        out.icp = icp_[out.band];
        out.trim = trim_[out.band];
        out.strim = 16;
        out.p = p_;
        out.next = next_;
        out.lock = false;
        out.fail = false;
        out.prdata = read_data_;
        out.pslverr = false;
    }

private:
    void reference_edge(const LogicInputs& in)
    {
        if (enable_)
            cycles_++;
        if (!(in.psel && in.penable))
            return;
        const int a = in.paddr;
        if (!in.pwrite) {
            read_data_ = a >= reg::trim && a < reg::trim + 16 ? trim_[a - reg::trim] : 0;
            return;
        }
        const uint16_t d = in.pwdata;
        if (a == reg::ctrl) {
            enable_ = d & 1;
            lms_ = d & 2;
            if (!enable_)
                cycles_ = 0;
        } else if (a == reg::nint) {
            nint_pending_ = d & 15;
        } else if (a == reg::frac) {
            nint_ = nint_pending_;
            frac_ = d;
        } else if (a == reg::band_override) {
            override_ = d & 31;
        } else if (a == reg::lms_step) {
            if ((d & 15) >= 5 && (d & 15) <= 9)
                step_ = d & 15;
        } else if (a >= reg::icp && a < reg::icp + 16) {
            icp_[a - reg::icp] = std::clamp(d & 31, 1, 31);
        } else if (a >= reg::trim && a < reg::trim + 16) {
            trim_[a - reg::trim] = d & 63;
            trims_[a - reg::trim] = {d & 63, 0};
        }
    }

    // Sign-LMS of one band as the logic computes it. The code moves only
    // when the offset from its centre, in 2^-20 of a code, passes the hold
    // margin, and the offset leaks back by 2^-shift of itself each update.
    // Each position beyond an end moves the level it leaks to by the margin
    // back towards the range.
    struct Trim {
        int position = 32;
        int64_t offset = 0;
    };
    static constexpr int64_t one_code = int64_t(1) << 20;
    static constexpr int64_t hold_margin = 10 * one_code;
    static constexpr int base_shift = 8;

    void update_trim(int band, int64_t correction)
    {
        Trim& t = trims_[band];
        const int shift = base_shift + step_;
        const int64_t rounding = int64_t(1) << (shift - 1);
        const int past_end = t.position > 63 ? t.position - 63 : std::min(t.position, 0);
        const int64_t leak = (t.offset + past_end * hold_margin + rounding) >> shift;
        int64_t sum = t.offset + ((correction * 4096 + rounding) >> shift) - leak;
        if (sum > hold_margin) {
            if (t.position < 67) {
                t.position++;
                sum -= one_code;
            } else {
                sum = hold_margin;
            }
        } else if (sum < -hold_margin) {
            if (t.position > -4) {
                t.position--;
                sum += one_code;
            } else {
                sum = -hold_margin;
            }
        }
        t.offset = sum;
        trim_[band] = std::clamp(t.position, 0, 63);
    }

    // MASH 1-1 on 17 bits with input 2F + 1, and the DAC code 34 - 32 e
    // requantized to 7 bits with first-order error feedback
    void divider_edge(const LogicInputs& in)
    {
        // The sense bit of a pulse reaches the update through two flops and
        // pairs with the error of the same edge, three edges back, as in the
        // logic.
        if (lms_ && cycles_ > 400)
            update_trim(override_ & 15, sense_delayed_[1] ? error_delayed_[2] : -error_delayed_[2]);
        sense_delayed_[1] = sense_delayed_[0];
        sense_delayed_[0] = in.sense_q;
        error_delayed_[2] = error_delayed_[1];
        error_delayed_[1] = error_delayed_[0];
        error_delayed_[0] = (carry2_ << 17) - int(acc1_);

        const uint32_t x = (uint32_t(frac_) << 1) | 1;
        const uint32_t sum1 = acc1_ + x;
        const int c1 = sum1 >> 17;
        const uint32_t sum2 = acc2_ + (sum1 & 0x1ffff);
        const int c2 = sum2 >> 17;
        const int modulus = nint_ + c1 + c2 - carry2_;
        const int err_new = (c2 << 17) - int(sum1 & 0x1ffff);
        const int level = 34 * 4096 - err_new + residue_;

        acc1_ = sum1 & 0x1ffff;
        acc2_ = sum2 & 0x1ffff;
        carry2_ = c2;
        residue_ = level & 4095;
        p_ = modulus;
        next_ = level >> 12;
    }

    bool last_ref_ = false, last_div_ = false;
    bool enable_ = false, lms_ = false;
    long cycles_ = 0;
    int nint_ = 10, nint_pending_ = 10, frac_ = 0;
    int override_ = 0x1d, step_ = 6;
    int icp_[16] = {11, 11, 11, 11, 11, 11, 11, 11, 11, 11, 11, 11, 11, 11, 11, 11};
    int trim_[16] = {32, 32, 32, 32, 32, 32, 32, 32, 32, 32, 32, 32, 32, 32, 32, 32};
    Trim trims_[16];
    uint32_t acc1_ = 0, acc2_ = 0;
    int carry2_ = 0, residue_ = 0;
    bool sense_delayed_[2] = {false, false};
    int error_delayed_[3] = {0, 0, 0};
    int p_ = 10, next_ = 34;
    uint16_t read_data_ = 0;
};

}  // namespace

std::unique_ptr<Logic> make_standin_logic()
{
    return std::make_unique<StandIn>();
}

}  // namespace ladfrac
