# The logic in the lock bench: harnix_ctrl through d_cosim (Verilator), its
# bridges with explicit delays, and the constant inputs. Returns deck text.
# Port order: rtl/harnix_cosim.v. din MSB first: clk rst_n sign mon_sign
# alive mon_req t_preset t_offset preset_tap[4:0] preset_fine[5:0]
# carry_c[5:0] trim_ofs[5:0] (units of 4 trim codes) fast; dout MSB first (aux, then codes): strobe trim
# pol lock lol wd_pre tap[4:0] fine[5:0] trim_code[7:0] mon_code[7:0].
# Needs in the calling scope: vdd, cosim (the library's path); nodes clk_lgc,
# rstn, sign_q, mon_sign_q, alive, mreq, tpre, tofs, pt*, pf*, pc*, po*, fast exist
# in the deck.
set _in [list clk_lgc rstn sign_q mon_sign_q alive mreq tpre tofs [linepath::bus pt 4 0] [linepath::bus pf 5 0] [linepath::bus pc 5 0] [linepath::bus po 5 0] fast]
set _in [join $_in]
set _din [lmap n $_in {string cat d_ $n}]
set _out [list strobe trim pol lock lol wdpre [linepath::bus td 4 0] [linepath::bus fd 5 0] [linepath::bus tc 7 0] [linepath::bus mc 7 0]]
set _out [join $_out]
set _dout [lmap n $_out {string cat d_ $n}]
set _t "* --- logic: harnix_ctrl in d_cosim ---\n"
append _t "* inputs at VDD/2 with 10 ps; the logic's clock-to-output 500 ps (a\n"
append _t "* sky130_fd_sc_hd flop and decode at tt); outputs 0/vdd with 15 ps edges.\n"
append _t "Abin \[$_in\] \[[join $_din]\] adcin\n"
append _t ".model adcin adc_bridge(in_low=[expr {$vdd/2}] in_high=[expr {$vdd/2}] rise_delay=10p fall_delay=10p)\n"
append _t "Actl \[[join $_din]\] \[[join $_dout]\] ctrl\n"
append _t ".model ctrl d_cosim simulation=\"$cosim\" delay=500p\n"
append _t "Adac \[[join $_dout]\] \[$_out\] dacout\n"
append _t ".model dacout dac_bridge(out_low=0 out_high=$vdd t_rise=15p t_fall=15p input_load=1f)\n"
set _t
