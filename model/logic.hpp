// =============================================================================
// logic.hpp    ports of the control logic as seen by the loop
// =============================================================================

#pragma once

#include <cstdint>
#include <memory>
#include <string>

namespace ladfrac {

struct LogicInputs {
    bool ref_clk = false;
    bool rst_n = false;
    bool psel = false;
    bool penable = false;
    bool pwrite = false;
    uint8_t paddr = 0;
    uint16_t pwdata = 0;
    bool div_clk = false;
    bool div_sample = false;
    bool sense_q = false;
};

struct LogicOutputs {
    uint16_t prdata = 0;
    bool pslverr = false;
    bool pd = true;
    bool en = false;
    bool dacen = false;
    bool preset = true;
    int vsel = 0;      // bit 1 high gain point, bit 0 low gain point, else search level
    int band = 0;
    int icp = 0;
    int trim = 32;
    int strim = 16;
    int p = 10;
    int next = 34;
    bool lock = false;
    bool fail = false;
};

// The loop sets the inputs and calls eval after each change, as a simulator
// would at an event; the logic updates its outputs in eval.
class Logic {
public:
    virtual ~Logic() = default;
    virtual void eval(const LogicInputs& in, LogicOutputs& out) = 0;
    virtual std::string name() const = 0;
};

// Register addresses
namespace reg {
constexpr uint8_t ctrl = 0x00;
constexpr uint8_t nint = 0x01;
constexpr uint8_t frac = 0x02;
constexpr uint8_t status = 0x03;
constexpr uint8_t band_override = 0x04;
constexpr uint8_t lms_step = 0x05;
constexpr uint8_t fail = 0x06;
constexpr uint8_t icp = 0x10;
constexpr uint8_t trim = 0x20;
}  // namespace reg

std::unique_ptr<Logic> make_standin_logic();
std::unique_ptr<Logic> make_verilated_logic();

}  // namespace ladfrac
