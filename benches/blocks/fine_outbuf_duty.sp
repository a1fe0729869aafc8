fine_line + outbuf duty deck: each block's share of high time at one code, 800 MHz, real loads
* cells: fine_line outbuf spine clkinv_pulse tspc_dff_pl div8 tspc_dffr clkinv
*
* The fine line at code `code` is driven by an inverter of the coarse line's
* output-stage size (1.0/2.0, din = !src) from a 50 % square with 75 ps
* ramps; its output carries the fine register's pulse generator and six
* latches and outbuf, as in the core. outbuf drives the converter's spine
* driver input (50 fF x wire), the spine replica (the detector's fb input as
* 20 fF) and the alive divider. Shares are the change of high time a block
* makes, % of T, read over cycle 5: din's high time becomes fout's low time
* and clk_out's high time (both blocks invert). fout's 10-90 % edges are
* the ones outbuf's input sees.

.param tper=1.25n code=28
Vdd vdd 0 {vdd}
Vsrc src 0 pulse(0 {vdd} {tper/2} 75p 75p {tper/2-75p} {tper})

* driver: the coarse line's output-stage inverter, 2 fF of route
XD1 din src 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD2 din src vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwin din 0 '2e-15*wire'

* fine code bits
Vf5 f5 0 {vdd*(floor(code/32)-2*floor(code/64))}
Vf4 f4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vf3 f3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vf2 f2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vf1 f1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vf0 f0 0 {vdd*(floor(code/1)-2*floor(code/2))}
Xfl din f5 f4 f3 f2 f1 f0 fout vdd 0 fine_line

* the fine register's pulse generator and latches on fout, data low
Xfp fout fp fpb vdd 0 clkinv_pulse
Xq0 0 fp fpb q0 vdd 0 tspc_dff_pl
Xq1 0 fp fpb q1 vdd 0 tspc_dff_pl
Xq2 0 fp fpb q2 vdd 0 tspc_dff_pl
Xq3 0 fp fpb q3 vdd 0 tspc_dff_pl
Xq4 0 fp fpb q4 vdd 0 tspc_dff_pl
Xq5 0 fp fpb q5 vdd 0 tspc_dff_pl

* outbuf, the converter's spine driver input, the spine replica, alive
Xob fout clk_out vdd 0 outbuf
Cconv clk_out 0 '50e-15*wire'
Xsp clk_out spine_end vdd 0 spine
Cfb spine_end 0 20f
Vrst rst 0 pwl(0 {vdd} 2.9n {vdd} 2.95n 0)
Xad clk_out rst a8 a8p vdd 0 div8
Xat an a8 rst alive vdd 0 tspc_dffr
Xai alive an vdd 0 clkinv

.option method=trap
.tran 1p 9n 0 5p
.control
run
let vh = v(vdd)[0]/2
meas tran a_r when v(din)=$&vh rise=1 td=5n
meas tran a_f when v(din)=$&vh fall=1 td=$&a_r
meas tran a_r2 when v(din)=$&vh rise=1 td=$&a_f
meas tran b_f when v(fout)=$&vh fall=1 td=$&a_r
meas tran b_r when v(fout)=$&vh rise=1 td=$&a_f
meas tran c_r when v(clk_out)=$&vh rise=1 td=$&b_f
meas tran c_f when v(clk_out)=$&vh fall=1 td=$&b_r
let v10 = v(vdd)[0]*0.1
let v90 = v(vdd)[0]*0.9
meas tran b_90f when v(fout)=$&v90 fall=1 td=$&a_r
meas tran b_10f when v(fout)=$&v10 fall=1 td=$&a_r
meas tran b_10r when v(fout)=$&v10 rise=1 td=$&a_f
meas tran b_90r when v(fout)=$&v90 rise=1 td=$&a_f
let fout_rise_ps = (b_90r - b_10r)*1e12
let fout_fall_ps = (b_10f - b_90f)*1e12
let tp = a_r2 - a_r
let fine_tpf_ps = (b_f - a_r)*1e12
let fine_tpr_ps = (b_r - a_f)*1e12
let outbuf_tpr_ps = (c_r - b_f)*1e12
let outbuf_tpf_ps = (c_f - b_r)*1e12
let din_high_pct = (a_f - a_r)/tp*100
let fine_share_pct = ((b_r - b_f) - (a_f - a_r))/tp*100
let outbuf_share_pct = ((c_f - c_r) - (b_r - b_f))/tp*100
let path_share_pct = fine_share_pct + outbuf_share_pct
print fout_rise_ps fout_fall_ps fine_tpf_ps fine_tpr_ps outbuf_tpr_ps outbuf_tpf_ps din_high_pct fine_share_pct outbuf_share_pct path_share_pct
.endc
.end
