* ---------------------------------------------------------------------------
* reset_driver.spice
* Common-mode reset and loop hold lines
* ---------------------------------------------------------------------------

.subckt reset_driver RST_SYNC_N HOLD_SYNC_N RST RSTB HOLD HOLDB VDD VSS
* RST clamps the OTA outputs to VCMO and presets both CMFBs. inv_2 for the
* clamp and preset gates (about 8 um of n gate, 12 um of p gate)
XINV1 RST_SYNC_N  VSS VSS VDD VDD RST   sky130_fd_sc_hd__inv_2
XINV2 RST         VSS VSS VDD VDD RSTB  sky130_fd_sc_hd__inv_2

* HOLD shorts the integrators and holds the comparator latches. inv_2 for
* about 12 um of n gate, 22 um of p gate and the seven latch resets
XINV3 HOLD_SYNC_N VSS VSS VDD VDD HOLD  sky130_fd_sc_hd__inv_2
XINV4 HOLD        VSS VSS VDD VDD HOLDB sky130_fd_sc_hd__inv_2
.ends reset_driver
