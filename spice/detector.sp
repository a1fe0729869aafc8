* detector: sampling phase detector (front and drawn core)

.subckt detector ref_rx ref_in fb trim pol vth vmon sign mon_sign vdd vss

* input buffers, trim and polarity muxes, ramp and sampler clocks
Xfront ref_rx ref_in fb trim pol qramp chg_b rst qdrv saclk vdd vss detector_front

* ramp, hold capacitor, replica ramp and both comparators
Xcore chg_b rst qdrv qramp saclk vth vmon sign mon_sign vdd vss detector_core

.ends detector
