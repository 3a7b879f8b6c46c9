# periodlock: the logic's pin sides (IO_CONSTRAINTS in flow/config.mk), as the block sits in the slice:
# the deserialisers' words, ck250 and the reset come in on the left (from deser5 and div5), the rotators'
# code lines and the CTLE's peaking lines leave at the bottom (the rotators and the front end lie below),
# the register bus and the status outputs face the port's control logic at the top, and the PRBS word
# leaves on the right (towards the port's
# transmit side).
proc pl_port_names { patterns } {
  set names {}
  foreach p [get_ports $patterns] { lappend names [get_name $p] }
  return $names
}
set_io_pin_constraint -region left:*   -pin_names [pl_port_names {clk_i rst_ni data_i[*] edge_i[*]}]
set_io_pin_constraint -region bottom:* -pin_names [pl_port_names {rot_o[*] ctle_o[*]}]
set_io_pin_constraint -region top:*    -pin_names [pl_port_names {reg_we_i reg_addr_i[*] reg_wdata_i[*] \
  reg_rdata_o[*] code_o[*] lock_state_o[*] locked_o timeout_o integ_o[*] prbs_err_o[*] word_en_o}]
set_io_pin_constraint -region right:*  -pin_names [pl_port_names {prbs_o[*]}]
