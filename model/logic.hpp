// logic: the Verilated digital loop (rtl/periodlock_logic.sv), clocked once a ck250 period.
//
// One call of edge() is one rising edge of clk_i: the inputs (data_i, edge_i, rst_ni and at most one
// register write) are set while clk_i is low and taken at the edge; the outputs are read after it. The
// register write is synchronous (reg_we_i high for that one edge).
#pragma once
#include <cstdint>
#include <memory>

class Vperiodlock_logic;
class VerilatedContext;

namespace linkmodel {

class Logic {
public:
    Logic();
    ~Logic();
    Logic(const Logic&) = delete;
    Logic& operator=(const Logic&) = delete;

    // One clk_i edge with these inputs; a register write if we.
    void edge(uint64_t data40, uint64_t edge40, bool rst_n, bool we = false, unsigned addr = 0, unsigned wdata = 0);
    // Register read (combinational from registers): sets reg_addr_i and evaluates, no clock edge.
    unsigned read_reg(unsigned addr);

    uint64_t rot() const;
    int code() const;
    int lock_state() const;
    bool locked() const;
    bool timeout() const;
    int integ() const;          // signed 16 bits
    unsigned prbs_err() const;
    bool word_en() const;
    // The CTLE's setting 0..3 from the thermometer lines ctle_o (pk1..pk3, ctle_o[0] = pk1): the number of
    // lines high. A line pattern that is not a thermometer (a line high above a low one) is counted so too.
    int ctle() const;
    unsigned ctle_lines() const;   // ctle_o itself, 3 bits

private:
    std::unique_ptr<VerilatedContext> ctx_;
    std::unique_ptr<Vperiodlock_logic> top_;
};

}  // namespace linkmodel
