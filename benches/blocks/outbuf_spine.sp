* outbuf + spine: delays, spine-end edge, duty share, power at 800 MHz
* cells: outbuf spine
* Stimulus: 0..vdd square, T = 1.25 ns, 60 ps 10-90 % edges, into a 1 um / 0.42 um
* inverter standing for the fine line's output stage (own supply, not counted);
* drvn/drvp (um) are that 0.42/1 inverter (the fine line's own output inverter,
* 1.8/3.6, is stronger: outbuf is then faster, see doc/notes/outbuf.md).
* outbuf drives the converter's spine-driver input (50 fF x wire) and the spine
* replica; the spine end drives the detector's fb input (5 fF x wire).
* outbuf (Vdo) and spine (Vds) have their own supplies for the power figures.
* Measured on one rising and the next falling edge of fl in cycle 4 of 6.
.param T=1.25n r60=75p
.param drvn=0.42 drvp=1
Vdrv vdrv 0 {vdd}
Vdo vdo 0 {vdd}
Vds vds 0 {vdd}
Vsrc src 0 pulse(0 {vdd} 100p {r60} {r60} {T/2-r60} {T})
XDP fl src vdrv vdrv sky130_fd_pr__pfet_01v8 L=0.15 W={drvp} nf=1
XDN fl src 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W={drvn} nf=1
XOB fl bo vdo 0 outbuf
CSD bo 0 {50f*wire}
XSP bo se vds 0 spine
CFB se 0 {5f*wire}
.option method=trap
.tran 1p {6*T}
.control
run
let vh = v(vdo)[0]/2
let v10 = v(vdo)[0]*0.1
let v90 = v(vdo)[0]*0.9
* edge times chained from one rising edge of fl in cycle 4, so every
* measure refers to the same edge whatever the delays are
meas tran t_fl_r when v(fl)=$&vh rise=1 td=3.75n
meas tran t_bo_r when v(bo)=$&vh rise=1 td=$&t_fl_r
meas tran t_se_r when v(se)=$&vh rise=1 td=$&t_bo_r
meas tran t_fl_f when v(fl)=$&vh fall=1 td=$&t_fl_r
meas tran t_bo_f when v(bo)=$&vh fall=1 td=$&t_fl_f
meas tran t_se_f when v(se)=$&vh fall=1 td=$&t_bo_f
meas tran t_se_10r when v(se)=$&v10 rise=1 td=$&t_bo_r
meas tran t_se_90r when v(se)=$&v90 rise=1 td=$&t_bo_r
meas tran t_se_90f when v(se)=$&v90 fall=1 td=$&t_bo_f
meas tran t_se_10f when v(se)=$&v10 fall=1 td=$&t_bo_f
meas tran t_fl_10r when v(fl)=$&v10 rise=1 td=3.75n
meas tran t_fl_90r when v(fl)=$&v90 rise=1 td=$&t_fl_10r
let ob_r = t_bo_r - t_fl_r
let ob_f = t_bo_f - t_fl_f
let sp_r = t_se_r - t_bo_r
let sp_f = t_se_f - t_bo_f
let se_er = t_se_90r - t_se_10r
let se_ef = t_se_10f - t_se_90f
let fl_er = t_fl_90r - t_fl_10r
let hi_fl = t_fl_f - t_fl_r
let hi_bo = t_bo_f - t_bo_r
let hi_se = t_se_f - t_se_r
meas tran i_do avg i(Vdo) from=3.75n to=6.25n
meas tran i_ds avg i(Vds) from=3.75n to=6.25n
let outbuf_tpr_ps = ob_r*1e12
let outbuf_tpf_ps = ob_f*1e12
let outbuf_delay_ps = max(ob_r, ob_f)*1e12
let spine_tpr_ps = sp_r*1e12
let spine_tpf_ps = sp_f*1e12
let spine_delay_ps = max(sp_r, sp_f)*1e12
let spine_end_rise_ps = se_er*1e12
let spine_end_fall_ps = se_ef*1e12
let fl_edge_ps = fl_er*1e12
let outbuf_duty_share_pct = (hi_bo - hi_fl)/1.25e-9*100
let chain_duty_share_pct = (hi_se - hi_fl)/1.25e-9*100
let outbuf_power_mw = -i_do*v(vdo)[0]*1e3
let spine_power_mw = -i_ds*v(vds)[0]*1e3
let outbuf_spine_power_mw = outbuf_power_mw + spine_power_mw
print outbuf_tpr_ps outbuf_tpf_ps outbuf_delay_ps spine_tpr_ps spine_tpf_ps spine_delay_ps
print spine_end_rise_ps spine_end_fall_ps fl_edge_ps outbuf_duty_share_pct chain_duty_share_pct outbuf_power_mw spine_power_mw outbuf_spine_power_mw
.endc
.end
