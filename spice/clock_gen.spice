* ---------------------------------------------------------------------------
* clock_gen.spice
* Non-overlapping two-phase clock with delayed phases
* ---------------------------------------------------------------------------

.subckt clock_gen CLK PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB STROBE VDD VSS

* ---------------------------------------------------------------------------
* Clock input
* ---------------------------------------------------------------------------

Xclock_in      CLK            VSS VSS VDD VDD clock_n        sky130_fd_sc_hd__inv_2
Xclock_true    clock_n        VSS VSS VDD VDD clock          sky130_fd_sc_hd__inv_2
* One extra stage holds phase 2 on until STROBE has fallen at the rising
* CLK edge, so the comparators precharge while U is still reset.
Xclock_late    clock_n        VSS VSS VDD VDD clock_n_late   sky130_fd_sc_hd__buf_1

* ---------------------------------------------------------------------------
* Phase 1
* ---------------------------------------------------------------------------

Xgate1         clock          enable1 VSS VSS VDD VDD phase1_n sky130_fd_sc_hd__nand2_2
Xinv1          phase1_n       VSS VSS VDD VDD phase1         sky130_fd_sc_hd__inv_2

* PH1D falls four delay cells after PH1 and rises with it, so the bottom
* plates of Cs1 and Cs2 open well after their top plates and after the
* strobe.
Xhold1_a       phase1         VSS VSS VDD VDD hold1_a        sky130_fd_sc_hd__dlygate4sd3_1
Xhold1_b       hold1_a        VSS VSS VDD VDD hold1_b        sky130_fd_sc_hd__dlygate4sd3_1
Xhold1_c       hold1_b        VSS VSS VDD VDD hold1_c        sky130_fd_sc_hd__dlygate4sd3_1
Xhold1_d       hold1_c        VSS VSS VDD VDD phase1_hold    sky130_fd_sc_hd__dlygate4sd3_1
Xmerge1        phase1         phase1_hold VSS VSS VDD VDD phase1d sky130_fd_sc_hd__or2_2

* ---------------------------------------------------------------------------
* Phase 2
* ---------------------------------------------------------------------------

Xgate2         clock_n_late   enable2 VSS VSS VDD VDD phase2_n sky130_fd_sc_hd__nand2_2
Xinv2          phase2_n       VSS VSS VDD VDD phase2         sky130_fd_sc_hd__inv_2

* PH2D rises after the select delay and falls one delay cell after PH2
Xhold2         phase2         VSS VSS VDD VDD phase2_hold    sky130_fd_sc_hd__dlygate4sd1_1
Xselect_a      phase2_hold    VSS VSS VDD VDD select_a       sky130_fd_sc_hd__dlygate4sd3_1
Xselect_b      select_a       VSS VSS VDD VDD select_b       sky130_fd_sc_hd__dlygate4sd3_1
Xselect_c      select_b       VSS VSS VDD VDD select_c       sky130_fd_sc_hd__dlygate4sd3_1
Xmerge2        phase2_hold    select_c VSS VSS VDD VDD phase2d sky130_fd_sc_hd__and2_2

* ---------------------------------------------------------------------------
* Non-overlap feedback
* ---------------------------------------------------------------------------
* Each phase is enabled only after the other delayed phase has been low for
* the gap delay.

Xgap1_a        phase1d        VSS VSS VDD VDD gap1_a         sky130_fd_sc_hd__dlygate4sd3_1
Xgap1_b        gap1_a         VSS VSS VDD VDD gap1_b         sky130_fd_sc_hd__dlygate4sd3_1
Xgap1_c        gap1_b         VSS VSS VDD VDD gap1_c         sky130_fd_sc_hd__dlygate4sd3_1
Xgap1_d        gap1_c         VSS VSS VDD VDD gap1_d         sky130_fd_sc_hd__dlygate4sd3_1
Xgap1_end      gap1_d         phase1d VSS VSS VDD VDD enable2 sky130_fd_sc_hd__nor2_1

Xgap2_a        phase2d        VSS VSS VDD VDD gap2_a         sky130_fd_sc_hd__dlygate4sd3_1
Xgap2_b        gap2_a         VSS VSS VDD VDD gap2_b         sky130_fd_sc_hd__dlygate4sd3_1
Xgap2_c        gap2_b         VSS VSS VDD VDD gap2_c         sky130_fd_sc_hd__dlygate4sd3_1
Xgap2_d        gap2_c         VSS VSS VDD VDD gap2_d         sky130_fd_sc_hd__dlygate4sd3_1
Xgap2_end      gap2_d         phase2d VSS VSS VDD VDD enable1 sky130_fd_sc_hd__nor2_1

* ---------------------------------------------------------------------------
* Strobe
* ---------------------------------------------------------------------------

* One delay cell after PH1, so the top plates have opened before the kickback
Xstrobe_wait   phase1         VSS VSS VDD VDD phase1_late    sky130_fd_sc_hd__dlygate4sd3_1
Xstrobe_gate   clock          phase1_late VSS VSS VDD VDD strobe_n sky130_fd_sc_hd__or2_2
Xstrobe_drv    strobe_n       VSS VSS VDD VDD STROBE         sky130_fd_sc_hd__inv_4

* ---------------------------------------------------------------------------
* Output drivers
* ---------------------------------------------------------------------------
* The complement is taken one stage earlier than the true phase and leads it
* by about one inverter delay.

Xph1_pre       phase1         VSS VSS VDD VDD ph1_n          sky130_fd_sc_hd__inv_2
Xph1_drv       ph1_n          VSS VSS VDD VDD PH1            sky130_fd_sc_hd__inv_8
Xph1b_drv      phase1         VSS VSS VDD VDD PH1B           sky130_fd_sc_hd__inv_8

Xph1d_pre      phase1d        VSS VSS VDD VDD ph1d_n         sky130_fd_sc_hd__inv_2
Xph1d_drv      ph1d_n         VSS VSS VDD VDD PH1D           sky130_fd_sc_hd__inv_8
Xph1db_drv     phase1d        VSS VSS VDD VDD PH1DB          sky130_fd_sc_hd__inv_8

Xph2_pre       phase2         VSS VSS VDD VDD ph2_n          sky130_fd_sc_hd__inv_2
Xph2_drv       ph2_n          VSS VSS VDD VDD PH2            sky130_fd_sc_hd__inv_8
Xph2b_drv      phase2         VSS VSS VDD VDD PH2B           sky130_fd_sc_hd__inv_8

Xph2d_pre      phase2d        VSS VSS VDD VDD ph2d_n         sky130_fd_sc_hd__inv_2
Xph2d_drv      ph2d_n         VSS VSS VDD VDD PH2D           sky130_fd_sc_hd__inv_8
Xph2db_drv     phase2d        VSS VSS VDD VDD PH2DB          sky130_fd_sc_hd__inv_8

.ends clock_gen
