* startup: whole modulator from a supply ramp, then a reset pulse
.include ../spice/integrator1.spice
.include ../spice/integrator2.spice
.include ../spice/quantizer.spice
.include ../spice/agrelta.spice

* ---------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------
* Supply ramps over 1 us from 0 V with no operating point, fast mode. The
* clock starts after the ramp, so that no pin is driven above the supply.
.param period = 312.5n
.param ramp   = 1u
.param pulse_start = {ramp + 40 * period}
.param pulse_end   = {pulse_start + 2 * period}

VDD  vdd 0 PWL(0 0 {ramp} {vdd})
VRP  vrp_source 0 PWL(0 0 {ramp} {vrefp})
RRP  vrp_source vrefp 10
VRN  vrn_source 0 PWL(0 0 {ramp} {vrefn})
RRN  vrn_source vrefn 10
IBS  vdd ibias 10u

VIP  inp_source 0 PWL(0 0 {ramp} {vdd / 2 + 0.125})
RIP  inp_source inp 1k
VIN  inn_source 0 PWL(0 0 {ramp} {vdd / 2 - 0.125})
RIN  inn_source inn 1k

VCK  clk_source 0 PULSE(0 {vdd} {ramp} 1n 1n {period / 2 - 1n} {period})
RCK  clk_source clk 100
RLP  lp 0 1k
VRS  rst_source 0 PWL(0 0 {ramp} {vdd} {pulse_start} {vdd} {pulse_start + 1n} 0 {pulse_end} 0 {pulse_end + 1n} {vdd})
RRS  rst_source rst_n 1k

* Time-step breakpoints through the comparator decision and the DOUT
* registers, not connected
VBK1 bk1 0 PULSE(0 1 {ramp + period / 2 + 0.5n} 0.25n 0.25n 0.5n {period})
RBK1 bk1 0 1meg
VBK2 bk2 0 PULSE(0 1 {ramp + period / 2 + 2n} 0.5n 0.5n 1n {period})
RBK2 bk2 0 1meg
VBK3 bk3 0 PULSE(0 1 {ramp + 0.3n} 0.25n 0.25n 0.5n {period})
RBK3 bk3 0 1meg
VBK4 bk4 0 PULSE(0 1 {ramp + 1.6n} 0.5n 0.5n 1n {period})
RBK4 bk4 0 1meg

XDUT inp inn vrefp vrefn ibias clk lp rst_n dout0 dout1 dout2 vdd 0 agrelta
CD0  dout0 0 10f
CD1  dout1 0 10f
CD2  dout2 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(dout0) v(dout1) v(dout2) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
tran 3.125n 26u uic
wrdata startup.data v(vdd) v(dout0) v(dout1) v(dout2) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
.endc
.end
