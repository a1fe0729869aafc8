* refdrv: reference clock board driver
.subckt refdrv ref_in params: period=1.25n vsup=1.8 cross=0.6625n rs=25

* driver supply
* Kept apart from the core's supply, so that a bench's core power leaves
* the driver out.
Vsup vsup 0 {vsup}

* ideal square
* It starts 103 ps early, so that the port crosses mid-supply at cross at tt.
Vsrc src 0 pulse(0 {vsup} {cross - 103p} 50p 50p {period/2 - 50p} {period})

* pre-driver
* P/N 4:1 so that the port's high time is 50.0 % at tt
XP1 pre src vsup vsup sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=1 m=20
XN1 pre src 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 m=5

* output stage
* 230 / 55 um: 60 ps 10-90 % both ways at the port at tt, with Rs and Cpad
XP2 drv pre vsup vsup sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=1 m=46
XN2 drv pre 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 m=11

* series source resistor, package and pad
* rs above 25 ohm slows the port's edge for the edge-rate cases of the
* detector's trim deck; every other bench keeps 25.
Rs drv ref_in {rs}
Cpad ref_in 0 0.5p
.ends refdrv
