// =============================================================================
// loop.hpp    event-driven synthesiser loop around the control logic
// =============================================================================

#pragma once

#include "logic.hpp"
#include "params.hpp"

#include <cstdint>
#include <deque>
#include <queue>
#include <vector>

namespace ladfrac {

// Switches of the model itself, for runs that take a part out
struct LoopOptions {
    bool cancellation = true;   // false holds the DAC at code 34
    bool dac = true;            // false leaves the DAC out
    bool record = false;        // keep the reference-edge samples
    int pump_sign = 1;          // -1 swaps UP and DN
    double icp_scale = 1;       // scales the pump's and the DAC's charge together
    int force_trim = -1;        // 0..63 holds the DAC trim there
};

struct ApbTransfer {
    bool write = true;
    uint8_t address = 0;
    uint16_t data = 0;
    uint16_t read_data = 0;
    bool error = false;
    bool done = false;
    double time = 0;    // rising edge that completed it
};

class Loop {
public:
    Loop(const Parameters& parameters, Logic& logic, const LoopOptions& options);

    void run_until(double time_s);
    void run_cycles(long cycles) { run_until(time_ + cycles / par_.fref_hz); }

    // APB driver, one transfer at a time in order
    size_t write(uint8_t address, uint16_t data);
    size_t read(uint8_t address);
    const ApbTransfer& transfer(size_t id) const { return transfers_[id]; }
    bool idle() const { return pending_.empty() && apb_phase_ == 0; }
    void finish_transfers(double limit_s);

    void set_word(int n, int f);

    double time() const { return time_; }
    double vctrl() const;
    double vc1() const;
    double phase() const { return phase_; }
    const LogicOutputs& outputs() const { return out_; }
    double frequency() const;   // ring frequency at this instant

    // reference-edge samples (record on)
    std::vector<double> ref_time;      // rising reference edges
    std::vector<double> ref_phase;     // ring phase there, cycles
    std::vector<double> div_time;      // divider edges
    std::vector<int> trim_at_ref;

    long div_edges() const { return div_edges_; }

    // reference edges in lock, and those at which the logic took win low
    long window_samples() const { return window_samples_; }
    long window_misses() const { return window_misses_; }

private:
    enum class Kind {
        ref_rise, ref_fall, pfd_reset, div_rise, div_fall, win_rise, win_fall, win_sample, gate_on, gate_off, code_load,
        up_start, up_stop, dn_start, dn_stop, dac_start, dac_stop
    };
    struct Event {
        double time;
        Kind kind;
        uint64_t order;
        bool operator>(const Event& other) const
        {
            return time != other.time ? time > other.time : order > other.order;
        }
    };
    struct Target {
        double phase;
        Kind kind;     // event scheduled after the delay that follows the crossing
        double delay;
    };

    void schedule(double time, Kind kind);
    void advance(double to);
    double time_to_phase(double target) const;
    double phase_increment(double dt) const;
    double ring_phase(double a, double b, double c, double decay, double dt) const;
    double vctrl_after(double dt) const;
    double current() const;
    double dac_current() const;
    double dac_reference() const;   // pump code that the DAC's reference has reached
    double dac_enable_level() const;
    void follow_dac();
    bool dac_active() const { return charging() && out_.dacen && opt_.dac; }
    void inject(double charge);
    bool charging() const { return out_.en && !out_.pd && !out_.preset; }
    double preset_level() const;
    double preset_tau() const;
    void preset_filter(double dt);
    void handle(Kind kind);
    void evaluate();
    void apb_edge();

    const Parameters& par_;
    Logic& logic_;
    LoopOptions opt_;
    LogicInputs in_;
    LogicOutputs out_;

    double time_ = 0;
    double charge_ = 0;        // C1 vc1 + C2 vctrl
    double across_ = 0;        // vctrl - vc1
    double phase_ = 0;         // ring phase, cycles
    double total_c_, tau_;

    std::priority_queue<Event, std::vector<Event>, std::greater<Event>> events_;
    std::vector<Target> targets_;
    uint64_t order_ = 0;

    bool up_ = false, dn_ = false, reset_pending_ = false;
    bool up_on_ = false, dn_on_ = false, dac_on_ = false;   // currents into vctrl
    bool div_high_ = false;
    bool win_high_ = false;
    int code_ = 34;

    // The DAC's reference relaxes from dac_from_ to dac_to_ (pump codes, 0
    // while the bias is down) since dac_since_, and its outputs rise after
    // dacen went high at dac_enabled_. Each pulse takes both as it starts.
    double dac_from_ = 0, dac_to_ = 0, dac_since_ = 0;
    double dac_enabled_ = 0;
    bool dacen_ = false;
    double dac_pulse_code_ = 0;
    double count_ = 0;          // phase of the last divider terminal count
    long div_edges_ = 0;
    long ref_edges_ = 0;
    long window_samples_ = 0, window_misses_ = 0;

    std::deque<size_t> pending_;
    std::vector<ApbTransfer> transfers_;
    int apb_phase_ = 0;
    size_t apb_current_ = 0;
};

}  // namespace ladfrac
