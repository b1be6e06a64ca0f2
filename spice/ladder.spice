* ---------------------------------------------------------------------------
* ladder.spice
* Reference string for the DAC levels
* ---------------------------------------------------------------------------

.subckt ladder VREFP VREFN N4 N8 N11 N12 N13 N14 N15 N16 N17 N20 N24 VSS

* ---------------------------------------------------------------------------
* Resistor string
* ---------------------------------------------------------------------------
* 28 equal units of about 893 Ohm, 25 kOhm in all, about 40 uA at 1.0 V.
* Every unit is three parallel branches of three 893 Ohm segments, each a
* separate 5.73 x 14.81 um instance so that mismatch is drawn per segment.
* One segment has about 0.36 % sigma, which gives about 0.12 % per unit.

* Unit 1
XR1_11   VREFN    u1b1a    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR1_12   u1b1a    u1b1b    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR1_13   u1b1b    tap1     VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR1_21   VREFN    u1b2a    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR1_22   u1b2a    u1b2b    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR1_23   u1b2b    tap1     VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR1_31   VREFN    u1b3a    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR1_32   u1b3a    u1b3b    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR1_33   u1b3b    tap1     VSS sky130_fd_pr__res_high_po w=5.73 l=14.81

* Unit 2
XR2_11   tap1     u2b1a    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR2_12   u2b1a    u2b1b    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR2_13   u2b1b    tap2     VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR2_21   tap1     u2b2a    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR2_22   u2b2a    u2b2b    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR2_23   u2b2b    tap2     VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR2_31   tap1     u2b3a    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR2_32   u2b3a    u2b3b    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR2_33   u2b3b    tap2     VSS sky130_fd_pr__res_high_po w=5.73 l=14.81

* Unit 3
XR3_11   tap2     u3b1a    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR3_12   u3b1a    u3b1b    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR3_13   u3b1b    tap3     VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR3_21   tap2     u3b2a    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR3_22   u3b2a    u3b2b    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR3_23   u3b2b    tap3     VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR3_31   tap2     u3b3a    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR3_32   u3b3a    u3b3b    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR3_33   u3b3b    tap3     VSS sky130_fd_pr__res_high_po w=5.73 l=14.81

* Unit 4
XR4_11   tap3     u4b1a    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR4_12   u4b1a    u4b1b    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR4_13   u4b1b    N4       VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR4_21   tap3     u4b2a    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR4_22   u4b2a    u4b2b    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR4_23   u4b2b    N4       VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR4_31   tap3     u4b3a    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR4_32   u4b3a    u4b3b    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR4_33   u4b3b    N4       VSS sky130_fd_pr__res_high_po w=5.73 l=14.81

* Unit 5
XR5_11   N4       u5b1a    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR5_12   u5b1a    u5b1b    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR5_13   u5b1b    tap5     VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR5_21   N4       u5b2a    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR5_22   u5b2a    u5b2b    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR5_23   u5b2b    tap5     VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR5_31   N4       u5b3a    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR5_32   u5b3a    u5b3b    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR5_33   u5b3b    tap5     VSS sky130_fd_pr__res_high_po w=5.73 l=14.81

* Unit 6
XR6_11   tap5     u6b1a    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR6_12   u6b1a    u6b1b    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR6_13   u6b1b    tap6     VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR6_21   tap5     u6b2a    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR6_22   u6b2a    u6b2b    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR6_23   u6b2b    tap6     VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR6_31   tap5     u6b3a    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR6_32   u6b3a    u6b3b    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR6_33   u6b3b    tap6     VSS sky130_fd_pr__res_high_po w=5.73 l=14.81

* Unit 7
XR7_11   tap6     u7b1a    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR7_12   u7b1a    u7b1b    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR7_13   u7b1b    tap7     VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR7_21   tap6     u7b2a    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR7_22   u7b2a    u7b2b    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR7_23   u7b2b    tap7     VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR7_31   tap6     u7b3a    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR7_32   u7b3a    u7b3b    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR7_33   u7b3b    tap7     VSS sky130_fd_pr__res_high_po w=5.73 l=14.81

* Unit 8
XR8_11   tap7     u8b1a    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR8_12   u8b1a    u8b1b    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR8_13   u8b1b    N8       VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR8_21   tap7     u8b2a    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR8_22   u8b2a    u8b2b    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR8_23   u8b2b    N8       VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR8_31   tap7     u8b3a    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR8_32   u8b3a    u8b3b    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR8_33   u8b3b    N8       VSS sky130_fd_pr__res_high_po w=5.73 l=14.81

* Unit 9
XR9_11   N8       u9b1a    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR9_12   u9b1a    u9b1b    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR9_13   u9b1b    tap9     VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR9_21   N8       u9b2a    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR9_22   u9b2a    u9b2b    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR9_23   u9b2b    tap9     VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR9_31   N8       u9b3a    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR9_32   u9b3a    u9b3b    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR9_33   u9b3b    tap9     VSS sky130_fd_pr__res_high_po w=5.73 l=14.81

* Unit 10
XR10_11   tap9     u10b1a   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR10_12   u10b1a   u10b1b   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR10_13   u10b1b   tap10    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR10_21   tap9     u10b2a   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR10_22   u10b2a   u10b2b   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR10_23   u10b2b   tap10    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR10_31   tap9     u10b3a   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR10_32   u10b3a   u10b3b   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR10_33   u10b3b   tap10    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81

* Unit 11
XR11_11   tap10    u11b1a   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR11_12   u11b1a   u11b1b   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR11_13   u11b1b   N11      VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR11_21   tap10    u11b2a   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR11_22   u11b2a   u11b2b   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR11_23   u11b2b   N11      VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR11_31   tap10    u11b3a   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR11_32   u11b3a   u11b3b   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR11_33   u11b3b   N11      VSS sky130_fd_pr__res_high_po w=5.73 l=14.81

* Unit 12
XR12_11   N11      u12b1a   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR12_12   u12b1a   u12b1b   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR12_13   u12b1b   N12      VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR12_21   N11      u12b2a   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR12_22   u12b2a   u12b2b   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR12_23   u12b2b   N12      VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR12_31   N11      u12b3a   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR12_32   u12b3a   u12b3b   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR12_33   u12b3b   N12      VSS sky130_fd_pr__res_high_po w=5.73 l=14.81

* Unit 13
XR13_11   N12      u13b1a   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR13_12   u13b1a   u13b1b   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR13_13   u13b1b   N13      VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR13_21   N12      u13b2a   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR13_22   u13b2a   u13b2b   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR13_23   u13b2b   N13      VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR13_31   N12      u13b3a   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR13_32   u13b3a   u13b3b   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR13_33   u13b3b   N13      VSS sky130_fd_pr__res_high_po w=5.73 l=14.81

* Unit 14
XR14_11   N13      u14b1a   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR14_12   u14b1a   u14b1b   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR14_13   u14b1b   N14      VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR14_21   N13      u14b2a   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR14_22   u14b2a   u14b2b   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR14_23   u14b2b   N14      VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR14_31   N13      u14b3a   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR14_32   u14b3a   u14b3b   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR14_33   u14b3b   N14      VSS sky130_fd_pr__res_high_po w=5.73 l=14.81

* Unit 15
XR15_11   N14      u15b1a   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR15_12   u15b1a   u15b1b   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR15_13   u15b1b   N15      VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR15_21   N14      u15b2a   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR15_22   u15b2a   u15b2b   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR15_23   u15b2b   N15      VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR15_31   N14      u15b3a   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR15_32   u15b3a   u15b3b   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR15_33   u15b3b   N15      VSS sky130_fd_pr__res_high_po w=5.73 l=14.81

* Unit 16
XR16_11   N15      u16b1a   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR16_12   u16b1a   u16b1b   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR16_13   u16b1b   N16      VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR16_21   N15      u16b2a   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR16_22   u16b2a   u16b2b   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR16_23   u16b2b   N16      VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR16_31   N15      u16b3a   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR16_32   u16b3a   u16b3b   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR16_33   u16b3b   N16      VSS sky130_fd_pr__res_high_po w=5.73 l=14.81

* Unit 17
XR17_11   N16      u17b1a   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR17_12   u17b1a   u17b1b   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR17_13   u17b1b   N17      VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR17_21   N16      u17b2a   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR17_22   u17b2a   u17b2b   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR17_23   u17b2b   N17      VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR17_31   N16      u17b3a   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR17_32   u17b3a   u17b3b   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR17_33   u17b3b   N17      VSS sky130_fd_pr__res_high_po w=5.73 l=14.81

* Unit 18
XR18_11   N17      u18b1a   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR18_12   u18b1a   u18b1b   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR18_13   u18b1b   tap18    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR18_21   N17      u18b2a   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR18_22   u18b2a   u18b2b   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR18_23   u18b2b   tap18    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR18_31   N17      u18b3a   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR18_32   u18b3a   u18b3b   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR18_33   u18b3b   tap18    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81

* Unit 19
XR19_11   tap18    u19b1a   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR19_12   u19b1a   u19b1b   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR19_13   u19b1b   tap19    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR19_21   tap18    u19b2a   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR19_22   u19b2a   u19b2b   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR19_23   u19b2b   tap19    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR19_31   tap18    u19b3a   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR19_32   u19b3a   u19b3b   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR19_33   u19b3b   tap19    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81

* Unit 20
XR20_11   tap19    u20b1a   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR20_12   u20b1a   u20b1b   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR20_13   u20b1b   N20      VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR20_21   tap19    u20b2a   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR20_22   u20b2a   u20b2b   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR20_23   u20b2b   N20      VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR20_31   tap19    u20b3a   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR20_32   u20b3a   u20b3b   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR20_33   u20b3b   N20      VSS sky130_fd_pr__res_high_po w=5.73 l=14.81

* Unit 21
XR21_11   N20      u21b1a   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR21_12   u21b1a   u21b1b   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR21_13   u21b1b   tap21    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR21_21   N20      u21b2a   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR21_22   u21b2a   u21b2b   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR21_23   u21b2b   tap21    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR21_31   N20      u21b3a   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR21_32   u21b3a   u21b3b   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR21_33   u21b3b   tap21    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81

* Unit 22
XR22_11   tap21    u22b1a   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR22_12   u22b1a   u22b1b   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR22_13   u22b1b   tap22    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR22_21   tap21    u22b2a   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR22_22   u22b2a   u22b2b   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR22_23   u22b2b   tap22    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR22_31   tap21    u22b3a   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR22_32   u22b3a   u22b3b   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR22_33   u22b3b   tap22    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81

* Unit 23
XR23_11   tap22    u23b1a   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR23_12   u23b1a   u23b1b   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR23_13   u23b1b   tap23    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR23_21   tap22    u23b2a   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR23_22   u23b2a   u23b2b   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR23_23   u23b2b   tap23    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR23_31   tap22    u23b3a   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR23_32   u23b3a   u23b3b   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR23_33   u23b3b   tap23    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81

* Unit 24
XR24_11   tap23    u24b1a   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR24_12   u24b1a   u24b1b   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR24_13   u24b1b   N24      VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR24_21   tap23    u24b2a   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR24_22   u24b2a   u24b2b   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR24_23   u24b2b   N24      VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR24_31   tap23    u24b3a   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR24_32   u24b3a   u24b3b   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR24_33   u24b3b   N24      VSS sky130_fd_pr__res_high_po w=5.73 l=14.81

* Unit 25
XR25_11   N24      u25b1a   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR25_12   u25b1a   u25b1b   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR25_13   u25b1b   tap25    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR25_21   N24      u25b2a   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR25_22   u25b2a   u25b2b   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR25_23   u25b2b   tap25    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR25_31   N24      u25b3a   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR25_32   u25b3a   u25b3b   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR25_33   u25b3b   tap25    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81

* Unit 26
XR26_11   tap25    u26b1a   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR26_12   u26b1a   u26b1b   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR26_13   u26b1b   tap26    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR26_21   tap25    u26b2a   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR26_22   u26b2a   u26b2b   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR26_23   u26b2b   tap26    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR26_31   tap25    u26b3a   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR26_32   u26b3a   u26b3b   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR26_33   u26b3b   tap26    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81

* Unit 27
XR27_11   tap26    u27b1a   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR27_12   u27b1a   u27b1b   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR27_13   u27b1b   tap27    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR27_21   tap26    u27b2a   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR27_22   u27b2a   u27b2b   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR27_23   u27b2b   tap27    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR27_31   tap26    u27b3a   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR27_32   u27b3a   u27b3b   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR27_33   u27b3b   tap27    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81

* Unit 28
XR28_11   tap27    u28b1a   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR28_12   u28b1a   u28b1b   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR28_13   u28b1b   VREFP    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR28_21   tap27    u28b2a   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR28_22   u28b2a   u28b2b   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR28_23   u28b2b   VREFP    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR28_31   tap27    u28b3a   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR28_32   u28b3a   u28b3b   VSS sky130_fd_pr__res_high_po w=5.73 l=14.81
XR28_33   u28b3b   VREFP    VSS sky130_fd_pr__res_high_po w=5.73 l=14.81

* ---------------------------------------------------------------------------
* Wire load estimate
* ---------------------------------------------------------------------------
* The DAC taps run to the switch array. Nodes 11 to 17 stay pins for the
* benches, while the comparators take their thresholds from their own string.
Cw_n4  N4  VSS 10f
Cw_n8  N8  VSS 10f
Cw_n12 N12 VSS 10f
Cw_n16 N16 VSS 10f
Cw_n20 N20 VSS 10f
Cw_n24 N24 VSS 10f

.ends ladder
