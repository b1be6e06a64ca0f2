* ---------------------------------------------------------------------------
* reset_driver.spice
* Reset lines from the synchronised reset
* ---------------------------------------------------------------------------

.subckt reset_driver RST_SYNC_N RST RSTB VDD VSS
* inv_2 for the integrators' reset and clamp gates (about 16 um of n gate
* on RST and 28 um of p gate on RSTB) and the seven latch resets
XINV1 RST_SYNC_N VSS VSS VDD VDD RST  sky130_fd_sc_hd__inv_2
XINV2 RST        VSS VSS VDD VDD RSTB sky130_fd_sc_hd__inv_2
.ends reset_driver
