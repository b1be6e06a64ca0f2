* ---------------------------------------------------------------------------
* reset_driver.spice
* Reset lines for the integrator reset gates
* ---------------------------------------------------------------------------

.subckt reset_driver RST_N RST RSTB VDD VSS
* inv_2 for about 16 small gates and their wiring on each line
XINV1 RST_N VSS VSS VDD VDD RST  sky130_fd_sc_hd__inv_2
XINV2 RST   VSS VSS VDD VDD RSTB sky130_fd_sc_hd__inv_2
.ends reset_driver
