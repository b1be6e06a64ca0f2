* ---------------------------------------------------------------------------
* clock_gen.spice
* Non-overlapping two-phase clock with delayed phases
* ---------------------------------------------------------------------------

.subckt clock_gen CLK PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB STROBE VDD VSS

* ---------------------------------------------------------------------------
* Clock input
* ---------------------------------------------------------------------------

* Short pMOS in the logic are drawn at 0.18 um, because pfet_01v8 at
* 0.15 um leaks about 7 uA over the cell at ff, 125 C.
* Phase 1 is gated by CLK itself and phase 2 and STROBE by clock_n, which
* keeps STROBE within 2.7 ns of the falling CLK edge at slow_cold.
* 1.3 / 2.6 um for two gates
Xn_clock_n        clock_n        CLK            VSS            VSS sky130_fd_pr__nfet_01v8     w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18  ps=3.18
Xp_clock_n        clock_n        CLK            VDD            VDD sky130_fd_pr__pfet_01v8     w=2.6  l=0.18 ad=0.754 as=0.754 pd=5.78  ps=5.78

* ---------------------------------------------------------------------------
* Phase 1
* ---------------------------------------------------------------------------

* Gate and buffer, 2 / 2 um NAND and 2 / 4 um inverter for two drivers
Xna_phase1_n      phase1_n       enable1        phase1_n_stack VSS sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
Xnb_phase1_n      phase1_n_stack CLK            VSS            VSS sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
Xpa_phase1_n      phase1_n       enable1        VDD            VDD sky130_fd_pr__pfet_01v8     w=2    l=0.18 ad=0.58  as=0.58  pd=4.58  ps=4.58
Xpb_phase1_n      phase1_n       CLK            VDD            VDD sky130_fd_pr__pfet_01v8     w=2    l=0.18 ad=0.58  as=0.58  pd=4.58  ps=4.58
Xn_phase1         phase1         phase1_n       VSS            VSS sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
Xp_phase1         phase1         phase1_n       VDD            VDD sky130_fd_pr__pfet_01v8     w=4    l=0.18 ad=1.16  as=1.16  pd=8.58  ps=8.58

* Strobe wait, 0.42 / 0.85 um lvt for about 0.85 ns after PH1
Xn_phase1_late    phase1_late    phase1_n       VSS            VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.85 ad=0.122 as=0.122 pd=1.42  ps=1.42
Xp_phase1_late    phase1_late    phase1_n       VDD            VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.85 ad=0.122 as=0.122 pd=1.42  ps=1.42
Xn_phase1_late_n  phase1_late_n  phase1_late    VSS            VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.85 ad=0.122 as=0.122 pd=1.42  ps=1.42
Xp_phase1_late_n  phase1_late_n  phase1_late    VDD            VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.85 ad=0.122 as=0.122 pd=1.42  ps=1.42

* PH1D hold, 0.42 / 1.4 um lvt for about 1.3 ns after STROBE
Xn_phase1_hold    phase1_hold    phase1_late_n  VSS            VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.4  ad=0.122 as=0.122 pd=1.42  ps=1.42
Xp_phase1_hold    phase1_hold    phase1_late_n  VDD            VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.4  ad=0.122 as=0.122 pd=1.42  ps=1.42
Xn_phase1_hold_n  phase1_hold_n  phase1_hold    VSS            VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.4  ad=0.122 as=0.122 pd=1.42  ps=1.42
Xp_phase1_hold_n  phase1_hold_n  phase1_hold    VDD            VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.4  ad=0.122 as=0.122 pd=1.42  ps=1.42

* PH1D falls after the hold and rises with PH1, 2 / 2 um for two drivers
Xna_phase1d       phase1d        phase1_n       phase1d_stack  VSS sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
Xnb_phase1d       phase1d_stack  phase1_hold_n  VSS            VSS sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
Xpa_phase1d       phase1d        phase1_n       VDD            VDD sky130_fd_pr__pfet_01v8     w=2    l=0.18 ad=0.58  as=0.58  pd=4.58  ps=4.58
Xpb_phase1d       phase1d        phase1_hold_n  VDD            VDD sky130_fd_pr__pfet_01v8     w=2    l=0.18 ad=0.58  as=0.58  pd=4.58  ps=4.58

* ---------------------------------------------------------------------------
* Phase 2
* ---------------------------------------------------------------------------

* The gate pulls up through 0.6 um pMOS, which lets PH2 fall 0.2 ns to
* 0.5 ns after STROBE at the rising CLK edge, so the comparators
* precharge while U is still reset.
Xna_phase2_n      phase2_n       enable2        phase2_n_stack VSS sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
Xnb_phase2_n      phase2_n_stack clock_n        VSS            VSS sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
Xpa_phase2_n      phase2_n       enable2        VDD            VDD sky130_fd_pr__pfet_01v8     w=0.6  l=0.18 ad=0.174 as=0.174 pd=1.78  ps=1.78
Xpb_phase2_n      phase2_n       clock_n        VDD            VDD sky130_fd_pr__pfet_01v8     w=0.6  l=0.18 ad=0.174 as=0.174 pd=1.78  ps=1.78
Xn_phase2         phase2         phase2_n       VSS            VSS sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
Xp_phase2         phase2         phase2_n       VDD            VDD sky130_fd_pr__pfet_01v8     w=4    l=0.18 ad=1.16  as=1.16  pd=8.58  ps=8.58

* PH2D follows PH2 by two stages on both edges, because the non-overlap
* gap already puts PH2D well after the select has settled. 0.65 / 1.3 um
* and 2 / 4 um inverters
Xn_phase2d_n      phase2d_n      phase2         VSS            VSS sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88  ps=1.88
Xp_phase2d_n      phase2d_n      phase2         VDD            VDD sky130_fd_pr__pfet_01v8     w=1.3  l=0.18 ad=0.377 as=0.377 pd=3.18  ps=3.18
Xn_phase2d        phase2d        phase2d_n      VSS            VSS sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
Xp_phase2d        phase2d        phase2d_n      VDD            VDD sky130_fd_pr__pfet_01v8     w=4    l=0.18 ad=1.16  as=1.16  pd=8.58  ps=8.58

* ---------------------------------------------------------------------------
* Non-overlap feedback
* ---------------------------------------------------------------------------

* Each phase waits until the complement of the other delayed phase has
* risen and passed two long lvt inverters. Started from the complement,
* the delay begins with a sharp nMOS pull-down and spreads about 1.2 times
* between slow_cold and fast_hot, against 1.5 times from the true phase
* and 1.4 times with standard devices.
* 0.42 / 4.8 um lvt, about 3 ns a stage
Xn_gap1           gap1           PH1DB          VSS            VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4.8  ad=0.122 as=0.122 pd=1.42  ps=1.42
Xp_gap1           gap1           PH1DB          VDD            VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4.8  ad=0.122 as=0.122 pd=1.42  ps=1.42
Xn_enable2        enable2        gap1           VSS            VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4.8  ad=0.122 as=0.122 pd=1.42  ps=1.42
Xp_enable2        enable2        gap1           VDD            VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4.8  ad=0.122 as=0.122 pd=1.42  ps=1.42

Xn_gap2           gap2           PH2DB          VSS            VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4.8  ad=0.122 as=0.122 pd=1.42  ps=1.42
Xp_gap2           gap2           PH2DB          VDD            VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4.8  ad=0.122 as=0.122 pd=1.42  ps=1.42
Xn_enable1        enable1        gap2           VSS            VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4.8  ad=0.122 as=0.122 pd=1.42  ps=1.42
Xp_enable1        enable1        gap2           VDD            VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4.8  ad=0.122 as=0.122 pd=1.42  ps=1.42

* ---------------------------------------------------------------------------
* Strobe
* ---------------------------------------------------------------------------

* 2 / 2 um NAND, 3 / 7 um driver for seven comparators (about 180 fF)
Xna_strobe_n      strobe_n       phase1_late_n  strobe_n_stack VSS sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
Xnb_strobe_n      strobe_n_stack clock_n        VSS            VSS sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
Xpa_strobe_n      strobe_n       phase1_late_n  VDD            VDD sky130_fd_pr__pfet_01v8     w=2    l=0.18 ad=0.58  as=0.58  pd=4.58  ps=4.58
Xpb_strobe_n      strobe_n       clock_n        VDD            VDD sky130_fd_pr__pfet_01v8     w=2    l=0.18 ad=0.58  as=0.58  pd=4.58  ps=4.58
Xn_STROBE         STROBE         strobe_n       VSS            VSS sky130_fd_pr__nfet_01v8     w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58
Xp_STROBE         STROBE         strobe_n       VDD            VDD sky130_fd_pr__pfet_01v8     w=7    l=0.18 ad=2.03  as=2.03  pd=14.58 ps=14.58

* ---------------------------------------------------------------------------
* Output drivers
* ---------------------------------------------------------------------------

* Each complement is driven one stage earlier than its true phase and
* leads it. The loads below are gate and wire estimates. PH1 and PH2 fall
* at least as fast as with kit-cell drivers, because the DAC levels of
* codes 0 and 7, read at the falling PH2 edge, move with its edge rate.

* PH1 predriver, 1 / 2 um
Xn_ph1_n          ph1_n          phase1         VSS            VSS sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
Xp_ph1_n          ph1_n          phase1         VDD            VDD sky130_fd_pr__pfet_01v8     w=2    l=0.18 ad=0.58  as=0.58  pd=4.58  ps=4.58
* PH1, 4 / 6 um for about 130 fF
Xn_PH1            PH1            ph1_n          VSS            VSS sky130_fd_pr__nfet_01v8     w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
Xp_PH1            PH1            ph1_n          VDD            VDD sky130_fd_pr__pfet_01v8     w=6    l=0.18 ad=1.74  as=1.74  pd=12.58 ps=12.58
* PH1B, 3 / 12 um for about 160 fF
Xn_PH1B           PH1B           phase1         VSS            VSS sky130_fd_pr__nfet_01v8     w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58
Xp_PH1B           PH1B           phase1         VDD            VDD sky130_fd_pr__pfet_01v8     w=12   l=0.18 ad=3.48  as=3.48  pd=24.58 ps=24.58

* PH1D predriver, 1 / 2 um
Xn_ph1d_n         ph1d_n         phase1d        VSS            VSS sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
Xp_ph1d_n         ph1d_n         phase1d        VDD            VDD sky130_fd_pr__pfet_01v8     w=2    l=0.18 ad=0.58  as=0.58  pd=4.58  ps=4.58
* PH1D, 1.5 / 3 um for about 80 fF, kept small so that PH1DB leads it
Xn_PH1D           PH1D           ph1d_n         VSS            VSS sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58
Xp_PH1D           PH1D           ph1d_n         VDD            VDD sky130_fd_pr__pfet_01v8     w=3    l=0.18 ad=0.87  as=0.87  pd=6.58  ps=6.58
* PH1DB, 3 / 12 um for about 210 fF with the gap chain
Xn_PH1DB          PH1DB          phase1d        VSS            VSS sky130_fd_pr__nfet_01v8     w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58
Xp_PH1DB          PH1DB          phase1d        VDD            VDD sky130_fd_pr__pfet_01v8     w=12   l=0.18 ad=3.48  as=3.48  pd=24.58 ps=24.58

* PH2 predriver, 1 / 2 um
Xn_ph2_n          ph2_n          phase2         VSS            VSS sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
Xp_ph2_n          ph2_n          phase2         VDD            VDD sky130_fd_pr__pfet_01v8     w=2    l=0.18 ad=0.58  as=0.58  pd=4.58  ps=4.58
* PH2, 4 / 8 um for about 115 fF
Xn_PH2            PH2            ph2_n          VSS            VSS sky130_fd_pr__nfet_01v8     w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
Xp_PH2            PH2            ph2_n          VDD            VDD sky130_fd_pr__pfet_01v8     w=8    l=0.18 ad=2.32  as=2.32  pd=16.58 ps=16.58
* PH2B, 3 / 9 um for about 160 fF
Xn_PH2B           PH2B           phase2         VSS            VSS sky130_fd_pr__nfet_01v8     w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58
Xp_PH2B           PH2B           phase2         VDD            VDD sky130_fd_pr__pfet_01v8     w=9    l=0.18 ad=2.61  as=2.61  pd=18.58 ps=18.58

* PH2D predriver, 1 / 2 um
Xn_ph2d_n         ph2d_n         phase2d        VSS            VSS sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
Xp_ph2d_n         ph2d_n         phase2d        VDD            VDD sky130_fd_pr__pfet_01v8     w=2    l=0.18 ad=0.58  as=0.58  pd=4.58  ps=4.58
* PH2D, 3 / 7 um for about 180 fF
Xn_PH2D           PH2D           ph2d_n         VSS            VSS sky130_fd_pr__nfet_01v8     w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58
Xp_PH2D           PH2D           ph2d_n         VDD            VDD sky130_fd_pr__pfet_01v8     w=7    l=0.18 ad=2.03  as=2.03  pd=14.58 ps=14.58
* PH2DB, 3 / 10 um for about 200 fF with the gap chain
Xn_PH2DB          PH2DB          phase2d        VSS            VSS sky130_fd_pr__nfet_01v8     w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58
Xp_PH2DB          PH2DB          phase2d        VDD            VDD sky130_fd_pr__pfet_01v8     w=10   l=0.18 ad=2.9   as=2.9   pd=20.58 ps=20.58

* ---------------------------------------------------------------------------
* Wire load estimate
* ---------------------------------------------------------------------------

Cw_clock_n          clock_n          VSS 2f
Cw_phase1_n         phase1_n         VSS 2f
Cw_phase1           phase1           VSS 2f
Cw_phase1_late      phase1_late      VSS 2f
Cw_phase1_late_n    phase1_late_n    VSS 2f
Cw_phase1_hold      phase1_hold      VSS 2f
Cw_phase1_hold_n    phase1_hold_n    VSS 2f
Cw_phase1d          phase1d          VSS 2f
Cw_phase2_n         phase2_n         VSS 2f
Cw_phase2           phase2           VSS 2f
Cw_phase2d_n        phase2d_n        VSS 2f
Cw_phase2d          phase2d          VSS 2f
Cw_gap1             gap1             VSS 2f
Cw_enable2          enable2          VSS 2f
Cw_gap2             gap2             VSS 2f
Cw_enable1          enable1          VSS 2f
Cw_strobe_n         strobe_n         VSS 2f
Cw_ph1_n            ph1_n            VSS 2f
Cw_ph1d_n           ph1d_n           VSS 2f
Cw_ph2_n            ph2_n            VSS 2f
Cw_ph2d_n           ph2d_n           VSS 2f
Cw_phase1_n_stack   phase1_n_stack   VSS 2f
Cw_phase1d_stack    phase1d_stack    VSS 2f
Cw_phase2_n_stack   phase2_n_stack   VSS 2f
Cw_strobe_n_stack   strobe_n_stack   VSS 2f

.ends clock_gen
