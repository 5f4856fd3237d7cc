// =============================================================================
// loop.cpp    loop filter, ring, divider, PFD and DAC between events
// =============================================================================

#include "loop.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

namespace ladfrac {

static constexpr double never = std::numeric_limits<double>::infinity();
static constexpr int reset_cycles = 4;

// 1 - exp(-x), accurate for small x
static double rise(double x) { return -std::expm1(-x); }

Loop::Loop(const Parameters& parameters, Logic& logic, const LoopOptions& options)
    : par_(parameters), logic_(logic), opt_(options)
{
    total_c_ = par_.c1_f + par_.c2_f;
    tau_ = par_.r_ohm * par_.c1_f * par_.c2_f / total_c_;

    // A run starts at rest, with the filter at the preset level.
    in_.rst_n = false;
    evaluate();
    charge_ = total_c_ * preset_level();
    across_ = 0;

    // A run starts with the DAC's reference settled, and with its outputs
    // settled if dacen is already high.
    dac_from_ = dac_to_;
    if (dacen_)
        dac_enabled_ = -never;
    schedule(0.5 / par_.fref_hz, Kind::ref_rise);
}

// ----------------------------------------------------------------------------
// Filter and ring between events
// ----------------------------------------------------------------------------

double Loop::vc1() const { return (charge_ - par_.c2_f * across_) / total_c_; }
double Loop::vctrl() const { return vc1() + across_; }

double Loop::frequency() const
{
    if (!out_.en || out_.pd)
        return 0;
    return par_.vco_hz_at(out_.band, vctrl());
}

double Loop::preset_level() const
{
    return (out_.vsel & 2) ? par_.vpre_high_v : (out_.vsel & 1) ? par_.vpre_low_v : par_.vpre_search_v;
}

double Loop::preset_tau() const
{
    return charge_ / total_c_ < preset_level() ? par_.preset_tau_rise_s : par_.preset_tau_fall_s;
}

// The preset switches short R, so vctrl and vc1 share the filter's charge,
// and the bias's buffer takes both towards the level. A time constant of
// zero snaps them there.
void Loop::preset_filter(double dt)
{
    across_ = 0;
    const double level = preset_level();
    const double tau = preset_tau();
    const double left = tau > 0 ? std::exp(-dt / tau) : 0;
    charge_ = total_c_ * (level + (charge_ / total_c_ - level) * left);
}

// Charge into vctrl: UP sources and DN sinks, each a delay behind its PFD
// output, and the DAC sources its code from a delay after the gate opens to
// a delay after it closes.
double Loop::current() const
{
    if (!charging())
        return 0;
    const int icp = out_.icp;
    double i = 0;
    if (up_on_)
        i += opt_.pump_sign * par_.pump_up_a(icp);
    if (dn_on_)
        i -= opt_.pump_sign * par_.pump_dn_a(icp);
    if (dac_on_ && dac_active())
        i += dac_current();
    return opt_.icp_scale * i;
}

double Loop::dac_current() const
{
    const int trim = opt_.force_trim >= 0 ? opt_.force_trim : out_.trim;
    const double unit = par_.dac_unit16_a * dac_pulse_code_ / 16.0 * par_.dac_gain(trim);
    return unit * (code_ + par_.dac_inl_lsb[code_ - 1]);
}

// ----------------------------------------------------------------------------
// DAC reference and enable
// ----------------------------------------------------------------------------

// The DAC's unit follows the pump code through the mirrors that carry it from
// the pump, which settle with dac_code_tau_s, and en steers its outputs with
// dac_enable_tau_s. The bias's pd cuts the reference.
double Loop::dac_reference() const
{
    const double tau = par_.dac_code_tau_s;
    if (tau <= 0)
        return dac_to_;
    return dac_to_ + (dac_from_ - dac_to_) * std::exp(-(time_ - dac_since_) / tau);
}

double Loop::dac_enable_level() const
{
    if (!dacen_)
        return 0;
    const double tau = par_.dac_enable_tau_s;
    return tau > 0 ? rise((time_ - dac_enabled_) / tau) : 1;
}

void Loop::follow_dac()
{
    const double target = out_.pd ? 0 : out_.icp;
    if (target != dac_to_) {
        dac_from_ = dac_reference();
        dac_to_ = target;
        dac_since_ = time_;
    }
    if (out_.dacen && !dacen_)
        dac_enabled_ = time_;
    dacen_ = out_.dacen;
}

// A switch edge's charge lands on C2 at once, since R passes none of it to C1
// in that instant.
void Loop::inject(double charge)
{
    charge_ += charge;
    across_ += charge / par_.c2_f;
}

// With a constant current I into vctrl, vctrl - vc1 relaxes with tau towards
// I tau / C2 while the total charge ramps, so
//   vctrl(t) = A + B t + C exp(-t/tau)
// and the ring's quadratic f(vctrl) integrates in closed form. Under the
// preset, vctrl relaxes towards the level in the same form.
double Loop::phase_increment(double dt) const
{
    if (!out_.en || out_.pd || dt <= 0)
        return 0;
    if (out_.preset) {
        const double level = preset_level();
        const double tau = preset_tau();
        if (!(tau > 0))
            return ring_phase(level, 0, 0, 1, dt);
        return ring_phase(level, 0, charge_ / total_c_ - level, tau, dt);
    }
    const double i = current();
    const double settled = i * tau_ / par_.c2_f;
    const double A = charge_ / total_c_ + settled * par_.c1_f / total_c_;
    const double B = i / total_c_;
    const double C = (across_ - settled) * par_.c1_f / total_c_;
    return ring_phase(A, B, C, tau_, dt);
}

// Ring phase over dt with vctrl(t) = a + b t + c exp(-t/decay)
double Loop::ring_phase(double a, double b, double c, double decay, double dt) const
{
    const double* fit = par_.vco_fit[out_.band];
    const double x = dt / decay;
    const double e1 = decay * rise(x);
    const double e2 = 0.5 * decay * rise(2 * x);
    const double te = decay * decay * (rise(x) - x * std::exp(-x));

    const double v1 = a * dt + b * dt * dt / 2 + c * e1;
    const double v2 = a * a * dt + b * b * dt * dt * dt / 3 + c * c * e2 + a * b * dt * dt + 2 * a * c * e1 +
                      2 * b * c * te;
    return fit[0] * dt + fit[1] * v1 + fit[2] * v2;
}

// vctrl dt from now, with no event between
double Loop::vctrl_after(double dt) const
{
    if (charging()) {
        const double i = current();
        const double settled = i * tau_ / par_.c2_f;
        const double across = settled + (across_ - settled) * std::exp(-dt / tau_);
        const double charge = charge_ + i * dt;
        return (charge - par_.c2_f * across) / total_c_ + across;
    }
    if (out_.preset) {
        const double level = preset_level();
        const double tau = preset_tau();
        return tau > 0 ? level + (charge_ / total_c_ - level) * std::exp(-dt / tau) : level;
    }
    return vctrl();
}

void Loop::advance(double to)
{
    const double dt = to - time_;
    if (dt < 0)
        throw std::logic_error("loop: time ran backwards");
    if (dt == 0)
        return;
    if (charging()) {
        phase_ += phase_increment(dt);
        const double i = current();
        const double settled = i * tau_ / par_.c2_f;
        across_ = settled + (across_ - settled) * std::exp(-dt / tau_);
        charge_ += i * dt;
    } else {
        phase_ += phase_increment(dt);
        if (out_.preset)
            preset_filter(dt);
    }
    time_ = to;
}

// Time from now at which the ring phase reaches target (Newton, bracketed)
double Loop::time_to_phase(double target) const
{
    const double need = target - phase_;
    if (need <= 0)
        return 0;
    const double f0 = frequency();
    if (f0 <= 0)
        return never;
    double low = 0, high = never;
    double dt = need / f0;
    for (int iteration = 0; iteration < 60; iteration++) {
        const double error = phase_increment(dt) - need;
        if (error > 0)
            high = dt;
        else
            low = dt;
        if (std::fabs(error) < 1e-12)
            return dt;

        // slope is the frequency at the trial time
        const double slope = par_.vco_hz_at(out_.band, vctrl_after(dt));
        double next = slope > 0 ? dt - error / slope : -1;
        if (!(next > low && next < high))
            next = std::isinf(high) ? 2 * dt : 0.5 * (low + high);
        dt = next;
    }
    return dt;
}

// ----------------------------------------------------------------------------
// Events
// ----------------------------------------------------------------------------

void Loop::schedule(double time, Kind kind)
{
    events_.push(Event{time, kind, order_++});
}

void Loop::run_until(double end)
{
    while (true) {
        const double fixed = events_.empty() ? never : events_.top().time;

        // nearest divider-count target
        auto nearest = targets_.end();
        for (auto it = targets_.begin(); it != targets_.end(); ++it)
            if (nearest == targets_.end() || it->phase < nearest->phase)
                nearest = it;
        double crossing = never;
        if (nearest != targets_.end())
            crossing = time_ + time_to_phase(nearest->phase);

        if (std::min(fixed, crossing) > end) {
            advance(end);
            return;
        }
        if (crossing < fixed) {
            advance(crossing);
            phase_ = std::max(phase_, nearest->phase);
            const Target target = *nearest;
            targets_.erase(nearest);
            if (target.kind == Kind::div_rise) {
                count_ = target.phase;
                targets_.push_back({count_ + 1, Kind::gate_off, par_.gate_off_s});
                targets_.push_back({count_ + double(par_.div_high_periods), Kind::div_fall, par_.div_fall_s});
                targets_.push_back({count_ + double(par_.win_high_periods), Kind::win_fall, par_.win_fall_s});
                targets_.push_back({count_ + 4, Kind::code_load, 0});
                schedule(time_ + par_.gate_on_s, Kind::gate_on);
            }
            schedule(time_ + target.delay, target.kind);
            continue;
        }
        const Event event = events_.top();
        events_.pop();
        advance(event.time);
        handle(event.kind);
    }
}

void Loop::evaluate()
{
    const bool was_en = out_.en && !out_.pd;
    logic_.eval(in_, out_);
    out_.band = std::clamp(out_.band, 0, bands - 1);
    out_.trim = std::clamp(out_.trim, 0, 63);
    if (out_.preset)
        preset_filter(0);

    // The divider restarts its count when the ring starts.
    const bool is_en = out_.en && !out_.pd;
    if (is_en && !was_en) {
        targets_.clear();
        count_ = std::floor(phase_);
        targets_.push_back({count_ + std::clamp(out_.p, 6, 16), Kind::div_rise, par_.div_rise_s});
    }
    if (!is_en)
        targets_.clear();
    follow_dac();
}

void Loop::handle(Kind kind)
{
    const double tref = 1 / par_.fref_hz;
    switch (kind) {
    case Kind::ref_rise:
        ref_edges_++;
        in_.ref_clk = true;
        schedule(time_ + par_.win_sample_s, Kind::win_sample);
        if (out_.lock) {
            window_samples_++;
            window_misses_ += !in_.div_sample;
        }
        if (apb_phase_ == 2) {
            ApbTransfer& t = transfers_[apb_current_];
            t.read_data = out_.prdata;
            t.error = out_.pslverr;
            t.done = true;
            t.time = time_;
        }
        evaluate();
        if (apb_phase_ == 2) {
            apb_phase_ = 0;
            in_.psel = in_.penable = false;
        }
        if (charging() && !reset_pending_) {
            up_ = true;
            schedule(time_ + par_.up_delay_s, Kind::up_start);
            if (dn_) {
                reset_pending_ = true;
                schedule(time_ + par_.pfd_reset_s, Kind::pfd_reset);
            }
        }
        if (opt_.record) {
            ref_time.push_back(time_);
            ref_phase.push_back(phase_);
            trim_at_ref.push_back(out_.trim);
        }
        schedule(time_ + par_.ref_duty * tref, Kind::ref_fall);
        schedule(time_ + tref, Kind::ref_rise);
        break;

    case Kind::ref_fall: {
        in_.ref_clk = false;
        evaluate();
        const double threshold = par_.sense_threshold16_v - (out_.strim - 16) * par_.sense_step_v;
        in_.sense_q = across_ > threshold;
        if (ref_edges_ >= reset_cycles)
            in_.rst_n = true;
        apb_edge();
        evaluate();
        break;
    }

    case Kind::pfd_reset:
        up_ = dn_ = false;
        reset_pending_ = false;
        schedule(time_ + par_.up_delay_s, Kind::up_stop);
        schedule(time_ + par_.dn_delay_s, Kind::dn_stop);
        break;

    case Kind::up_start:
        up_on_ = true;
        break;

    case Kind::up_stop:
        up_on_ = false;
        break;

    case Kind::dn_start:
        dn_on_ = true;
        if (charging())
            inject(opt_.pump_sign * opt_.icp_scale * par_.pump_edge16_c * out_.icp / 16.0);
        break;

    case Kind::dn_stop:
        dn_on_ = false;
        break;

    case Kind::div_rise:
        div_edges_++;
        div_high_ = true;
        in_.div_clk = true;
        schedule(time_ + par_.win_rise_s, Kind::win_rise);
        if (opt_.record)
            div_time.push_back(time_);
        if (charging() && !reset_pending_) {
            dn_ = true;
            schedule(time_ + par_.dn_delay_s, Kind::dn_start);
            if (up_) {
                reset_pending_ = true;
                schedule(time_ + par_.pfd_reset_s, Kind::pfd_reset);
            }
        }
        evaluate();
        targets_.push_back({count_ + std::clamp(out_.p, 6, 16), Kind::div_rise, par_.div_rise_s});
        break;

    case Kind::div_fall:
        div_high_ = false;
        in_.div_clk = false;
        evaluate();
        break;

    case Kind::win_rise:
        win_high_ = true;
        break;

    case Kind::win_fall:
        win_high_ = false;
        break;

    case Kind::win_sample:
        in_.div_sample = win_high_;
        evaluate();
        break;

    case Kind::gate_on:
        schedule(time_ + par_.dac_pulse_at(par_.dac_on_s, vctrl()), Kind::dac_start);
        break;

    case Kind::gate_off:
        schedule(time_ + par_.dac_pulse_at(par_.dac_off_s, vctrl()), Kind::dac_stop);
        break;

    // The out switches' charge goes with the code, as only the selected
    // groups' switches move.
    case Kind::dac_start:
        dac_on_ = true;
        dac_pulse_code_ = dac_reference() * dac_enable_level();
        if (dac_active())
            inject(opt_.icp_scale * par_.dac_pulse_at(par_.dac_close34_c, vctrl()) * code_ / 34.0);
        break;

    case Kind::dac_stop:
        dac_on_ = false;
        if (dac_active())
            inject(opt_.icp_scale * par_.dac_pulse_at(par_.dac_open34_c, vctrl()) * code_ / 34.0);
        break;

    case Kind::code_load:
        code_ = opt_.cancellation ? std::clamp(out_.next, 1, dac_codes) : 34;
        break;
    }
}

// ----------------------------------------------------------------------------
// APB driver
// ----------------------------------------------------------------------------

// Inputs change at the falling reference edge, half a cycle from the rising
// edges that sample them.
void Loop::apb_edge()
{
    if (apb_phase_ == 1) {
        in_.penable = true;
        apb_phase_ = 2;
        return;
    }
    // The logic releases its reset through two flops, so the bus waits for
    // reset_cycles more edges.
    if (apb_phase_ == 0 && !pending_.empty() && ref_edges_ >= 2 * reset_cycles) {
        apb_current_ = pending_.front();
        pending_.pop_front();
        const ApbTransfer& t = transfers_[apb_current_];
        in_.psel = true;
        in_.penable = false;
        in_.pwrite = t.write;
        in_.paddr = t.address;
        in_.pwdata = t.data;
        apb_phase_ = 1;
    }
}

size_t Loop::write(uint8_t address, uint16_t data)
{
    transfers_.push_back(ApbTransfer{true, address, data, 0, false, false});
    pending_.push_back(transfers_.size() - 1);
    return transfers_.size() - 1;
}

size_t Loop::read(uint8_t address)
{
    transfers_.push_back(ApbTransfer{false, address, 0, 0, false, false});
    pending_.push_back(transfers_.size() - 1);
    return transfers_.size() - 1;
}

void Loop::finish_transfers(double limit_s)
{
    const double tref = 1 / par_.fref_hz;
    const double end = time_ + limit_s;
    while (!idle()) {
        if (time_ > end)
            throw std::runtime_error("loop: APB transfers did not finish");
        run_until(time_ + tref);
    }
}

void Loop::set_word(int n, int f)
{
    write(reg::nint, static_cast<uint16_t>(n));
    write(reg::frac, static_cast<uint16_t>(f));
}

}  // namespace ladfrac
