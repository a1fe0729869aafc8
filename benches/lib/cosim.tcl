# The logic in the lock bench: harnix_ctrl through d_cosim (Verilator), its
# bridges with explicit delays, and the constant inputs. Returns deck text.
# Port order: rtl/harnix_cosim.v (din MSB first: clk rst_n sign
# preset_tap[4:0] preset_fine[5:0] carry_c[5:0]; dout MSB first: strobe rail
# fine[5:0] sel[31:0]). Needs in the calling scope: vdd, cosim (the library's
# path); nodes clk_lgc, sign_q, rstn, ptap*, pfine*, pc* exist in the deck.
set _in [list clk_lgc rstn sign_q [linepath::bus ptap 4 0] [linepath::bus pfine 5 0] [linepath::bus pc 5 0]]
set _in [join $_in]
set _din [lmap n $_in {string cat d_ $n}]
set _out [list strobe rail [linepath::bus fd 5 0] [linepath::bus seld 31 0]]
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
