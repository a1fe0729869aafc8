* outbuf + spine: delays, edges, duty share, power at 800 MHz
* cells: outbuf spine detector_front detector_core
.include ../../../../spice/detector.sp
* Stimulus: a 0..vdd square, T = 1.25 ns (800 MHz), 50 % duty, whose 10-90 %
* edges (tfb, 100 ps) stand for the fine line's loaded node b at mid code, into
* a stand-in for the fine line's output inverter (1.8/3.6 um as in its
* schematic, own supply, not counted) with its 2 fF x wire route: node fl is
* outbuf's input as in the line path.
* outbuf drives the converter's spine-driver input (50 fF x wire, as in
* spice/harnix_core.sp) and the spine replica. The spine end drives the
* detector itself (its own supply; trim = 0 so the fb leg is on, ref_rx and
* ref_in held low, thresholds at vdd/2): the load into which the spine end's
* edge is specified. Chain: fl falls -> bo rises -> se rises (outbuf inverts,
* the spine does not).
* Measured on the edges of fl in cycle 4 of 6 (fl falls, then rises); power
* over cycles 4 and 5. Separate supplies: Vdo (outbuf), Vds (spine).
.param T=1.25n tfb=100p
Vdrv vdrv 0 {vdd}
Vdo vdo 0 {vdd}
Vds vds 0 {vdd}
Vdet vdet 0 {vdd}
Vsrc src 0 pulse(0 {vdd} 100p {tfb/0.8} {tfb/0.8} {T/2-tfb/0.8} {T})
XDP fl src vdrv vdrv sky130_fd_pr__pfet_01v8 L=0.15 W=3.6 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
XDN fl src 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.8 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
CFW fl 0 {2f*wire}
XOB fl bo vdo 0 outbuf
CSD bo 0 {50f*wire}
XSP bo se vds 0 spine
Vlo lo 0 0
Vmid mid 0 {vdd/2}
XDET lo lo se lo lo mid mid sgn msgn vdet 0 detector
.option method=trap
.tran 1p {6*T}
.control
run
let vh = v(vdo)[0]/2
let v10 = v(vdo)[0]*0.1
let v90 = v(vdo)[0]*0.9
* edge times chained from one falling edge of fl in cycle 4, so that every
* measure refers to the same edge whatever the delays are
meas tran t_fl_f when v(fl)=$&vh fall=1 td=3.75n
meas tran t_bo_r when v(bo)=$&vh rise=1 td=$&t_fl_f
meas tran t_se_r when v(se)=$&vh rise=1 td=$&t_bo_r
meas tran t_fl_r when v(fl)=$&vh rise=1 td=$&t_fl_f
meas tran t_bo_f when v(bo)=$&vh fall=1 td=$&t_fl_r
meas tran t_se_f when v(se)=$&vh fall=1 td=$&t_bo_f
meas tran t_se_10r when v(se)=$&v10 rise=1 td=$&t_bo_r
meas tran t_se_90r when v(se)=$&v90 rise=1 td=$&t_bo_r
meas tran t_se_90f when v(se)=$&v90 fall=1 td=$&t_bo_f
meas tran t_se_10f when v(se)=$&v10 fall=1 td=$&t_bo_f
meas tran t_bo_10r when v(bo)=$&v10 rise=1 td=$&t_fl_f
meas tran t_bo_90r when v(bo)=$&v90 rise=1 td=$&t_fl_f
meas tran t_bo_90f when v(bo)=$&v90 fall=1 td=$&t_fl_r
meas tran t_bo_10f when v(bo)=$&v10 fall=1 td=$&t_fl_r
meas tran t_fl_90f when v(fl)=$&v90 fall=1 td=3.75n
meas tran t_fl_10f when v(fl)=$&v10 fall=1 td=3.75n
meas tran i_do avg i(Vdo) from=3.75n to=6.25n
meas tran i_ds avg i(Vds) from=3.75n to=6.25n
let outbuf_tpr_ps = (t_bo_r - t_fl_f)*1e12
let outbuf_tpf_ps = (t_bo_f - t_fl_r)*1e12
let outbuf_delay_ps = max(outbuf_tpr_ps, outbuf_tpf_ps)
let spine_tpr_ps = (t_se_r - t_bo_r)*1e12
let spine_tpf_ps = (t_se_f - t_bo_f)*1e12
let spine_delay_ps = max(spine_tpr_ps, spine_tpf_ps)
let spine_end_rise_ps = (t_se_90r - t_se_10r)*1e12
let spine_end_fall_ps = (t_se_10f - t_se_90f)*1e12
let spine_end_rise_err_ps = spine_end_rise_ps - 60
let spine_end_fall_err_ps = spine_end_fall_ps - 60
let bo_rise_ps = (t_bo_90r - t_bo_10r)*1e12
let bo_fall_ps = (t_bo_10f - t_bo_90f)*1e12
let fl_fall_ps = (t_fl_10f - t_fl_90f)*1e12
* duty: fl's low time becomes bo's and se's high time
let lo_fl = t_fl_r - t_fl_f
* the period (.param T; the control block cannot read a .param)
let tper = 1.25e-9
let outbuf_duty_share_pct = ((t_bo_f - t_bo_r) - lo_fl)/tper*100
let chain_duty_share_pct = ((t_se_f - t_se_r) - lo_fl)/tper*100
let outbuf_power_mw = -i_do*v(vdo)[0]*1e3
let spine_power_mw = -i_ds*v(vds)[0]*1e3
let outbuf_spine_power_mw = outbuf_power_mw + spine_power_mw
print outbuf_tpr_ps outbuf_tpf_ps outbuf_delay_ps spine_tpr_ps spine_tpf_ps spine_delay_ps
print spine_end_rise_ps spine_end_fall_ps spine_end_rise_err_ps spine_end_fall_err_ps bo_rise_ps bo_fall_ps fl_fall_ps
print outbuf_duty_share_pct chain_duty_share_pct outbuf_power_mw spine_power_mw outbuf_spine_power_mw
.endc
.end
