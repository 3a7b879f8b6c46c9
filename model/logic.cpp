// logic: see logic.hpp.
#include "logic.hpp"

#include "Vperiodlock_logic.h"
#include "verilated.h"

namespace linkmodel {

Logic::Logic() : ctx_(new VerilatedContext), top_(new Vperiodlock_logic(ctx_.get())) {
    top_->clk_i = 0;
    top_->rst_ni = 0;
    top_->reg_we_i = 0;
    top_->reg_addr_i = 0;
    top_->reg_wdata_i = 0;
    top_->data_i = 0;
    top_->edge_i = 0;
    top_->eval();
}

Logic::~Logic() { top_->final(); }

void Logic::edge(uint64_t data40, uint64_t edge40, bool rst_n, bool we, unsigned addr, unsigned wdata) {
    top_->clk_i = 0;
    top_->data_i = data40 & 0xFFFFFFFFFFull;
    top_->edge_i = edge40 & 0xFFFFFFFFFFull;
    top_->rst_ni = rst_n;
    top_->reg_we_i = we;
    top_->reg_addr_i = addr & 0x1F;
    top_->reg_wdata_i = wdata & 0xFFFF;
    top_->eval();
    top_->clk_i = 1;
    top_->eval();
    top_->reg_we_i = 0;
}

unsigned Logic::read_reg(unsigned addr) {
    top_->reg_addr_i = addr & 0x1F;
    top_->eval();
    return top_->reg_rdata_o;
}

uint64_t Logic::rot() const { return top_->rot_o; }
int Logic::code() const { return top_->code_o; }
int Logic::lock_state() const { return top_->lock_state_o; }
bool Logic::locked() const { return top_->locked_o; }
bool Logic::timeout() const { return top_->timeout_o; }
int Logic::integ() const { return static_cast<int16_t>(top_->integ_o); }
unsigned Logic::prbs_err() const { return top_->prbs_err_o; }
bool Logic::word_en() const { return top_->word_en_o; }
unsigned Logic::ctle_lines() const { return top_->ctle_o & 7u; }
int Logic::ctle() const {
    const unsigned l = ctle_lines();
    return static_cast<int>((l & 1u) + ((l >> 1) & 1u) + ((l >> 2) & 1u));
}

}  // namespace linkmodel
